* Inverting unity-gain buffer around V_CM
.subckt buffer vin vcm out hold ibias vdda vss

* input and feedback resistors, 1 Mohm each, interleaved units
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

* The input pair and resistor parasitics put a pole near 1 MHz at the summing node, so both
* resistors get an equal bypass capacitor that keeps the divider ratio at high frequency.
XCi vin sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCf out sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* The buffer drives C_S of D_V (1 pF) and must settle the phase-1 step of V_IN before D_V releases,
* so its second stage runs at 900 nA.
Xamp vcm sum out hold ibias vdda vss ota stage2=1.5

* wire estimate
Cw_out out vss 5f
.ends buffer
