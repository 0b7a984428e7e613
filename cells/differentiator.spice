* Differentiator with blank and hold, out = V_REF - tau d(in)/dt
.subckt differentiator in out blank hold vref ibias vdda vss tau=5u

* R_F*C_FB, shorter for D_V so that its release step settles before D_I releases
.param first={tau < 7e-6}
.param tfb={first ? 0.9e-6 : 1.2e-6}

* Release delay, D_V only. The pump's phase-1 charge sharing still moves V_IN, and the buffer still
* lags it by about 14 mV, when blank1 falls at 1.2 us. Parking C_S until about 1.8 us keeps that step
* out of C_FB. D_I gets a plain wire-sized resistor.
.param delay_l={first ? 1500 : 2}
XRdl blank bdl vss sky130_fd_pr__res_high_po w=0.35 l={delay_l}  $ 1.4 Mohm with 0.5 pF, 0.6 us to the inverter threshold
XCdl bdl vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XMdlp bdn bdl vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long channel, little crowbar current on the slow edge
XMdln bdn bdl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdlq bdn vss vss vdda vdda bdq sky130_fd_sc_hd__inv_1

* switch drive: parked while blank, hold or the delayed blank is high
Xpark blank hold bdq vss vss vdda vdda parkb sky130_fd_sc_hd__nor3_1
Xpark_inv parkb vss vss vdda vdda park sky130_fd_sc_hd__inv_1

* input capacitor, 1 pF
XCs in cs sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* C_S inner plate
* When parked the inner plate moves from the summing node to V_REF, so C_S follows the transfer step
* without charging C_FB and the summing node never sees V_REF directly. The two switches inject
* opposite charge into cs. A dummy of half the width cancels the series switch on the summing node.
XMcs cs parkb sum vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ Ron*C_S about 15 ns
XMcsd sum park sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcr cs park vref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* feedback resistor, tau/C_S in five units (about 1 kohm/um)
* When parked its inner end moves to V_REF like C_S, so R_F keeps its current and body charge while
* C_FB alone holds the output.
XRf1 out rf1 vss sky130_fd_pr__res_high_po w=0.35 l={tau*2e8}
XRf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l={tau*2e8}
XRf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l={tau*2e8}
XRf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l={tau*2e8}
XRf5 rf4 rfs vss sky130_fd_pr__res_high_po w=0.35 l={tau*2e8}
XMrs rfs parkb sum vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrsd sum park sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrr rfs park vref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* feedback capacitor, 0.18 pF for D_V and 0.12 pF for D_I
XCfb out sum sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*tfb/tau)-0.15} l={sqrt(500*tfb/tau)-0.15}

Xamp vref sum out vss ibias vdda vss ota

* wire estimate
Cw_out out vss 5f
.ends differentiator
