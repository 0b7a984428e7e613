* Clocked comparator: PMOS-input StrongARM with an SR latch, out = 1 when inp > inn
.subckt comparator inp inn clk out vctrl vss

* clock inverter
XI1 clkb clk vctrl vctrl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tail, on while clk is high
XT tail clkb vctrl vctrl sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, lvt for headroom at a 0.1 to 0.5 V common mode; 20 um2 each for offset
XP1 x1 inp tail vctrl sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2 x2 inn tail vctrl sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* regeneration
XP3 o1 o2 x1 vctrl sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 o2 o1 x2 vctrl sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5 o1 o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN6 o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to vss while clk is low
XR1 o1 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR2 o2 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR3 x1 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR4 x2 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SR latch of two NOR2: o2 high (inp above) sets, o1 high resets, both low holds
XA1 na1 o1 vctrl vctrl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2 out qb na1 vctrl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA3 out o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA4 out qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1 nb1 o2 vctrl vctrl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2 qb out nb1 vctrl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB3 qb o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB4 qb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimate
CWO out vss 5f
.ends comparator
