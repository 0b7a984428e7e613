* Pump phases, parks, sample and strobe from CLK and the pair phase
.subckt clockgen clk phase en ph1 ph2 blank1 blank2 sample strobe vctrl vss

* pair phase
* phase comes from mppt_ctrl, which toggles it about 170 ns after every CLK fall, so it is high
* from 1.2 us to 3.2 us of the pair and steady across every CLK rise. An analog divide-by-two here
* raced through or stalled whenever ngspice took steps of 10 ns or more.
Xphasen phase vss vss vctrl vctrl pfn sky130_fd_sc_hd__inv_1
Xenb en vss vss vctrl vctrl enb sky130_fd_sc_hd__inv_1

* transfer clock and strobe
Xa clk pfn vss vss vctrl vctrl a sky130_fd_sc_hd__and2_1
Xstrobe clk phase vss vss vctrl vctrl strobei sky130_fd_sc_hd__and2_1

* Each delay is a poly RC into an L = 1 inverter, so it tracks R and C more than the MOS corner,
* and the slow edge draws little crowbar current. The kit model puts half of the poly capacitance
* (about 18 fF per mm of resistor) on each end, which is why the MIM capacitors are small.

* a delayed by 100 ns, end of phase 1
Xr100 a r100 vss sky130_fd_pr__res_high_po w=0.35 l=2150
Xc100 r100 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XMp100 x100 r100 vctrl vctrl sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn100 x100 r100 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xq100 x100 vss vss vctrl vctrl q sky130_fd_sc_hd__inv_1

* q delayed by 30 ns, start of phase 2
Xr130 q r130 vss sky130_fd_pr__res_high_po w=0.35 l=1080
Xc130 r130 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XMp130 x130 r130 vctrl vctrl sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn130 x130 r130 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xq130 x130 vss vss vctrl vctrl q2 sky130_fd_sc_hd__inv_1

* a delayed by 500 ns, bridges the parks from the CLK fall to the phase rise
Xr500 a r500 vss sky130_fd_pr__res_high_po w=0.35 l=4300
Xc500 r500 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMp500 x500 r500 vctrl vctrl sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn500 x500 r500 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xq500 x500 vss vss vctrl vctrl d500 sky130_fd_sc_hd__inv_1

* phase delayed by about 600 ns, end of the D_V park
* The phase-1 charge sharing and the buffer's settling after it last about 0.5 us, so D_V is released
* that long after phase rises, not at a fixed time after the CLK fall. The RC is slower than the
* 2 us gap between phase pulses, so XMr600 empties it while phase is low and every delay starts
* from zero.
Xr600 phase r600 vss sky130_fd_pr__res_high_po w=0.35 l=4100
Xc600 r600 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMr600 r600 pfn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp600 x600 r600 vctrl vctrl sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn600 x600 r600 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xq600 x600 vss vss vctrl vctrl phase_late_b sky130_fd_sc_hd__buf_1
Xrise phase phase_late_b vss vss vctrl vctrl prise sky130_fd_sc_hd__and2_1

* CLK delayed by 250 ns, start of the sample
Xr250 clk r250 vss sky130_fd_pr__res_high_po w=0.35 l=2600
Xc250 r250 vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XMp250 x250 r250 vctrl vctrl sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn250 x250 r250 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xq250 x250 vss vss vctrl vctrl clkd sky130_fd_sc_hd__inv_1

* outputs
* The holds track from 250 ns after the mid-pair CLK fall and open at the CLK rise that ends the
* pair. Phase 1 ends 100 ns after that rise and phase 2 starts 30 ns later, so C_F never leaves
* V_IN while a hold is closed.
Xsample clk clkd phase vss vss vctrl vctrl samplei sky130_fd_sc_hd__nor3_1
Xph2 a q2 en vss vss vctrl vctrl ph2i sky130_fd_sc_hd__and3_1
Xph1 q enb vss vss vctrl vctrl ph1i sky130_fd_sc_hd__nor2_1
Xblank1 a d500 prise enb vss vss vctrl vctrl blank1i sky130_fd_sc_hd__or4_1
* D_I stays parked while phase is high and is released about 170 ns after the mid-pair CLK fall
Xblank2 a d500 phase enb vss vss vctrl vctrl blank2i sky130_fd_sc_hd__or4_1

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
