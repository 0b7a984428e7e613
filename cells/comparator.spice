* Clocked comparator: preamp and PMOS-input StrongARM with an SR latch, out = 1 when inp > inn
.subckt comparator inp inn clk out ibias vdda vctrl vss

* bias diode, 100 nA from the bias block's sink
XPB ibias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* preamp tail, 200 nA
XPT1 ptail ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPT2 ptail ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* preamp input pair
* The pair's well sits on vdda, not on ptail. The body effect lifts V_SG by about 0.15 V,
* which keeps the pair out of triode with the inputs at 50 mV and fast_hot.
XPA1 pa1 inp ptail vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPA2 pa2 inn ptail vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* preamp loads, three diode units and two cross-coupled units a side
* The cross-coupled units cancel two thirds of the diode conductance for a difference
* only, which gives a gain near 4 while the common mode sees all of it.
XLD1 pa1 pa1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLD2 pa1 pa1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLD3 pa1 pa1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLX1 pa1 pa2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLX2 pa1 pa2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLD4 pa2 pa2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLD5 pa2 pa2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLD6 pa2 pa2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLX3 pa2 pa1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLX4 pa2 pa1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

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
* The tail is weak on purpose. With w=2 l=0.5 the whole decision fell inside the 10 ns clock
* edge, about 2 ns long at fast_hot; now the pair integrates for about 10 ns.
XT tail clkb vctrl vctrl sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, LVT because the preamp holds its gates near 0.4 V
* A standard-VT pair took 75 ns to decide at typical. pa1 below pa2 means inp was the
* higher input, and XP2 then wins.
XP1 x1 pa2 tail vctrl sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2 x2 pa1 tail vctrl sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* regeneration
* The mismatch of XP3 and XP4 reaches the input divided by about 18, so they are wide, not
* long. At l=0.5 the division fell to about 5.
XP3 o1 o2 x1 vctrl sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP4 o2 o1 x2 vctrl sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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

* preamp equalizer, closed from the decision until the reset
* A large input drives the preamp to about 0.3 V between pa1 and pa2, and without the
* equalizer a 20 mV input still moved the trip point by 6 mV one strobe later.
XQ1 eq o1b vctrl vctrl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ2 eq o2b vctrl vctrl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ3 eq o1b nq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ4 nq o2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQS pa1 eq pa2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SR latch of two NOR2: o2 high (inp above) sets, o1 high resets, both low holds
XA1 na1 o1d vctrl vctrl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2 out qb na1 vctrl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA3 out o1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA4 out qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1 nb1 o2d vctrl vctrl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2 qb out nb1 vctrl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB3 qb o2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB4 qb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimates
CWinp inp vss 5f
CWinn inn vss 5f
CWclk clk vss 5f
CWibias ibias vss 5f
CWout out vss 5f
.ends comparator
