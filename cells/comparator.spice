* Clocked comparator: PMOS-input StrongARM with an SR latch, out = 1 when inp > inn
.subckt comparator inp inn clk out pbias vdda vctrl vss

* preamp on the analog rail
* The divider outputs are megohm nodes. A StrongARM pair hung on them directly kicked them by
* several hundred mV at each strobe, and they had not recovered by the next one. The preamp
* takes the kick on its own low-impedance loads instead. Its 100 nA tail mirrors the
* divider's bias diode (pbias). The loads are wide LVT diodes near 0.3 V, so the input pair
* keeps its drain-source voltage with the inputs only 10 to 30 mV above ground.
XPT ptail pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=6 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPA1 pa1 inp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 20, weak inversion
XPA2 pa2 inn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNA1 pa1 pa1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ gm/ID 28, V_GS 0.30 V at 50 nA
XNA2 pa2 pa2 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* clock inverter, and a slower pair of inverters for the resets
* The tail must turn off before the resets pull o1 and o2 down. With one shared clkb the
* resets won at the falling clk edge, the loser rose through the still-open tail and the
* latch took a second, wrong decision during precharge.
XI1 clkb clk vctrl vctrl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI3 clkm clkb vctrl vctrl sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI4 clkm clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI5 rst clkm vctrl vctrl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI6 rst clkm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tail, on while clk is high
XT tail clkb vctrl vctrl sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, small to keep the kick on the preamp loads down; a larger inn-side current
* (pa1 high) means inp was the higher input
XP1 x1 pa2 tail vctrl sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 x2 pa1 tail vctrl sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* regeneration
XP3 o1 o2 x1 vctrl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 o2 o1 x2 vctrl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 o1 o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1 o1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2 o2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* reset to vss while clk is low
XR1 o1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2 o2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR3 x1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR4 x2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The latch hangs on two inverters, not on o1 and o2. A latch gate loads its driver by
* an amount that depends on the latch state, and on o1 and o2 that alone moved the trip
* point by more than 1 mV and made the decisions alternate.
XD1 o1b o1 vctrl vctrl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2 o1b o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD3 o2b o2 vctrl vctrl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD4 o2b o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE1 o1d o1b vctrl vctrl sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XE2 o1d o1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE3 o2d o2b vctrl vctrl sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XE4 o2d o2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SR latch of two NOR2: o2 high (inp above) sets, o1 high resets, both low holds
XA1 na1 o1d vctrl vctrl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2 out qb na1 vctrl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA3 out o1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA4 out qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1 nb1 o2d vctrl vctrl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2 qb out nb1 vctrl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB3 qb o2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB4 qb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimate
CWO out vss 5f
.ends comparator
