* Two-stage Miller OTA
.subckt ota inp inn out hold ibias vdda vss
* hold is not used: the differentiator holds its state by isolating C_S and R_F, so the loop never opens

* bias mirror, 100 nA in from the bias sink
XMb ibias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt tail ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 300 nA tail
XMl out ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 600 nA second stage

* input pair
* LVT with the well on the tail, so that 0.65 V common mode still leaves the tail source in
* saturation at 1.35 V.
XMp1 s1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ gm/ID 21, weak inversion, 40 um2 for offset
XMp2 d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMn1 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror pole near 10 MHz
XMn2 s1 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The loop-gain bench opens this link (alter) and bridges it with its probe. About 3 kohm,
* negligible against the stage-1 output resistance.
XRlink s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=2

* second stage and compensation
XMo out s2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4x XMn1 at 4x the current, same density keeps the systematic offset down
XRz s2 cz vss sky130_fd_pr__res_high_po w=0.35 l=120  $ above 1/gm of XMo, puts the zero in the left half plane
XCc out cz sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5  $ 0.12 pF, GBW near 5 MHz

* wire estimate
Cw_out out vss 5f
.ends ota
