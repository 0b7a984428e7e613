* Two-stage Miller OTA with an LVT NMOS input pair
.subckt ota inp inn out comp ibias vdda vss wi=8 li=1 wm=8 lm=1 w2=4 n2=3 cc=5 rz=60

* bias, 100 nA in from the bias sink
XMb ibias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbp nb ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbn nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3

* input pair and mirror
XMi1 d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w={wi} l={li} nf=1 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
XMi2 s1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w={wi} l={li} nf=1 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
XMm1 d1 d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w={wm} l={lm} nf=1 ad={0.29*wm} as={0.29*wm} pd={2*wm+0.58} ps={2*wm+0.58}
XMm2 s1 d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w={wm} l={lm} nf=1 ad={0.29*wm} as={0.29*wm} pd={2*wm+0.58} ps={2*wm+0.58}

* second stage
XMo od s1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w={w2} l=0.5 nf=1 ad={0.29*w2} as={0.29*w2} pd={2*w2+0.58} ps={2*w2+0.58}
XMs od nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={3*n2}

* compensation
* The Miller capacitor ends on its own pin. A parked differentiator ties it to its held output, so
* the stage-1 state already fits the output it returns to at release.
XRz s1 cz vss sky130_fd_pr__res_high_po w=0.35 l={rz}
XCc cz comp sky130_fd_pr__cap_mim_m3_1 w={cc} l={cc}

* The stability bench opens this link and bridges it with its probe.
XRlink od out vss sky130_fd_pr__res_high_po w=0.35 l=0.5

* wire estimate
Cw_out out vss 5f
.ends ota

