* Two-stage Miller OTA
.subckt ota inp inn out hold ibias vdda vss stage2=1 ccw=6.5
* hold is tied to nothing inside. The differentiator holds its output by parking C_S and R_F, so the
* loop stays closed through C_FB and stage 1 never runs open.

* bias mirror, 100 nA in from the bias sink
XMb ibias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt tail ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 300 nA tail
XMl out ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w={12*stage2} l=4 nf=1 ad={3.48*stage2} as={3.48*stage2} pd={2*(12*stage2+0.29)} ps={2*(12*stage2+0.29)}  $ 600 nA second stage for each unit of stage2

* input pair
* LVT with the well on the tail, so that 0.65 V common mode still leaves the tail source in
* saturation at 1.35 V.
XMp1 s1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ gm/ID 21, weak inversion, 40 um2 for offset
XMp2 d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMn1 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ short gate keeps the mirror pole well above the GBW
XMn2 s1 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The loop-gain bench opens this link (alter) and bridges it with its probe. About 3 kohm,
* negligible against the stage-1 output resistance.
XRlink s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=2

* second stage and compensation
XMo out s2 vss vss sky130_fd_pr__nfet_01v8 w={8*stage2} l=2 nf=1 ad={2.32*stage2} as={2.32*stage2} pd={2*(8*stage2+0.29)} ps={2*(8*stage2+0.29)}  $ same current density as XMn1 keeps the systematic offset down
XRz s2 cz vss sky130_fd_pr__res_high_po w=0.35 l=120  $ above 1/gm of XMo, puts the zero in the left half plane
XCc out cz sky130_fd_pr__cap_mim_m3_1 w={ccw} l={ccw}  $ 0.09 pF at the default

* wire estimate
Cw_out out vss 5f
.ends ota
