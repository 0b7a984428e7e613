* Pump phases, blanks, sample and strobe from CLK and the pair phase
.subckt clockgen clk phase en ph1 ph2 blank1 blank2 sample strobe vctrl vss

* pair phase
* phase comes from mppt_ctrl, which toggles it about 170 ns after every CLK fall, so it is high
* from 1.2 us to 3.2 us of the pair and steady across every CLK rise. An analog divide-by-two here raced through or
* stalled whenever ngspice took steps of 10 ns or more, and kept every bench at 5 ns steps.
Xphasen phase vss vss vctrl vctrl pfn sky130_fd_sc_hd__inv_1
Xenb en vss vss vctrl vctrl enb sky130_fd_sc_hd__inv_1

* transfer clock and strobe
Xa clk pfn vss vss vctrl vctrl a sky130_fd_sc_hd__and2_1
Xan a vss vss vctrl vctrl an sky130_fd_sc_hd__inv_1
Xstrobe clk phase vss vss vctrl vctrl strobei sky130_fd_sc_hd__and2_1

* delay of a by 100 ns
* Each delay is a poly RC into an L = 1 inverter, so it tracks R and C more than the MOS corner, and
* the slow edge draws little crowbar current. The kit model puts half of the poly capacitance
* (about 18 fF per mm of resistor) on each end, which is why the MIM capacitors are small.
Xr100 a r100 vss sky130_fd_pr__res_high_po w=0.35 l=2150
Xc100 r100 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XMp100 x100 r100 vctrl vctrl sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn100 x100 r100 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xq100 x100 vss vss vctrl vctrl q sky130_fd_sc_hd__inv_1

* delay of q by 30 ns, start of phase 2
Xr130 q r130 vss sky130_fd_pr__res_high_po w=0.35 l=1080
Xc130 r130 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XMp130 x130 r130 vctrl vctrl sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn130 x130 r130 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xq130 x130 vss vss vctrl vctrl q2 sky130_fd_sc_hd__inv_1

* delay of a by 30 ns, non-overlap before phase 1
Xr30 a r30 vss sky130_fd_pr__res_high_po w=0.35 l=540
Xc30 r30 vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XMp30 x30 r30 vctrl vctrl sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn30 x30 r30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xq30 x30 vss vss vctrl vctrl n30 sky130_fd_sc_hd__inv_1

* delay of a by 200 ns, blank1 tail
Xr200 a r200 vss sky130_fd_pr__res_high_po w=0.35 l=2150
Xc200 r200 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMp200 x200 r200 vctrl vctrl sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn200 x200 r200 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xq200 x200 vss vss vctrl vctrl d200 sky130_fd_sc_hd__inv_1

* outputs
Xsample an q vss vss vctrl vctrl samplei sky130_fd_sc_hd__nor2_1
Xph2 a q2 en vss vss vctrl vctrl ph2i sky130_fd_sc_hd__and3_1
Xph1 a n30 enb vss vss vctrl vctrl ph1i sky130_fd_sc_hd__nor3_1
Xblank1 q d200 enb vss vss vctrl vctrl blank1i sky130_fd_sc_hd__or3_1
* phase arrives about 170 ns after the CLK fall, before d200 ends, and D_I is released when it falls
Xblank2 q d200 phase enb vss vss vctrl vctrl blank2i sky130_fd_sc_hd__or4_1

Xbph1 ph1i vss vss vctrl vctrl ph1 sky130_fd_sc_hd__buf_2
Xbph2 ph2i vss vss vctrl vctrl ph2 sky130_fd_sc_hd__buf_2
Xbblank1 blank1i vss vss vctrl vctrl blank1 sky130_fd_sc_hd__buf_2
Xbblank2 blank2i vss vss vctrl vctrl blank2 sky130_fd_sc_hd__buf_2
Xbsample samplei vss vss vctrl vctrl sample sky130_fd_sc_hd__buf_2
Xbstrobe strobei vss vss vctrl vctrl strobe sky130_fd_sc_hd__buf_2

* port wiring, estimate
Cwclk clk vss 5f
Cwen en vss 5f
Cwphase phase vss 10f
Cwph1 ph1 vss 20f
Cwph2 ph2 vss 20f
Cwblank1 blank1 vss 10f
Cwblank2 blank2 vss 10f
Cwsample sample vss 10f
Cwstrobe strobe vss 10f
.ends clockgen
