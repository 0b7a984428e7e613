* Differentiator with blank and hold, out = V_REF - tau d(in)/dt
.subckt differentiator in out blank hold vref ibias vdda vss tau=5u tfb=1.2u

* control inverters
XMbp blankb blank vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbn blankb blank vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhp holdb hold vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input capacitor, 1 pF
XCs in cs sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* C_S inner plate
* In the blank the inner plate moves from the summing node to V_REF, so C_S follows the transfer step
* without charging C_FB and the summing node never sees V_REF directly. Each switch has a half-size
* dummy on the side that stays at virtual ground.
XMcs cs blankb sum vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ Ron*C_S about 15 ns
XMcsd sum blank sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcr cs blank vref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcrd cs blankb cs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* feedback resistor, tau/C_S in five units (about 1 kohm/um)
* In the hold both ends are opened, so R_F neither discharges C_FB nor moves the charge on its own
* body capacitance, and the output keeps the last value through C_FB.
XMro out holdb rfo vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRf1 rfo rf1 vss sky130_fd_pr__res_high_po w=0.35 l={tau*2e8}
XRf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l={tau*2e8}
XRf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l={tau*2e8}
XRf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l={tau*2e8}
XRf5 rf4 rfs vss sky130_fd_pr__res_high_po w=0.35 l={tau*2e8}
XMrs rfs holdb sum vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrsd sum hold sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* feedback capacitor, R_F*C_FB = tfb (0.2 pF for D_V, 0.1 pF for D_I at 1 us)
XCfb out sum sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*tfb/tau)-0.15} l={sqrt(500*tfb/tau)-0.15}

Xamp vref sum out vss ibias vdda vss ota

* wire estimate
Cw_out out vss 5f
.ends differentiator
