* Inverting unity-gain buffer around V_CM
.subckt buffer vin vcm out ibias vdda vss

* input and feedback resistors, 1 Mohm each
XRi1 vin ri1 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRi2 ri1 ri2 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRi3 ri2 ri3 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRi4 ri3 ri4 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRi5 ri4 sum vss sky130_fd_pr__res_high_po w=0.35 l=200
XRf1 out rf1 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRf5 rf4 sum vss sky130_fd_pr__res_high_po w=0.35 l=200

* equal bypass capacitors keep the ratio where the poly capacitance matters
XCi vin sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCf out sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

Xamp vcm sum out out ibias vdda vss ota cc=6 rz=150 n2=6

* wire estimate
Cw_out out vss 5f
.ends buffer
