Sensing chain on the bench cell with the pump at a fixed code
.param vdd=1.5
.param light_uw=20
.include lib/conditions.inc
.include lib/pvcell.inc
* the code whose ideal pump equilibrium holds V_IN at V_MPP with V_OUT at vdd
.func code_for(v) {max(1,min(127,floor((iph-6.03p*(exp(v/0.0715)-1))/(1e6*4.72p*(v-vdd/2))+0.5)))}
.param code = {code_for(vmpp)}
.param cycles=24
.param tstop={cycles*4u}

* supplies, storage and the analog rail, with its own last section for D_V and D_I
Vctrl vctrl 0 {vdd}
Vstore store 0 {vdd}
Rstore store vout 1
Cstore vout 0 1u
XRrail1 vctrl vdda1 0 sky130_fd_pr__res_high_po w=1 l=18.5
XCrail1 0 vdda1 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=300
XRrail2 vdda1 vdda 0 sky130_fd_pr__res_high_po w=1 l=9.2
XCrail2 0 vdda 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=300
XRrail3 vdda vdda_diff 0 sky130_fd_pr__res_high_po w=1 l=9.2
XCrail3 0 vdda_diff 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=150

* cell and input capacitor
Xcell vin 0 pvcell iph={iph}
XCin vin 0 sky130_fd_pr__cap_mim_m3_1 w=1000 l=1000

* clock
Vclk clksrc 0 pulse(0 {vdd} 0 10n 10n 990n 2u)
Rclk clksrc clk 1k
* pair phase as mppt_ctrl drives it: toggled 170 ns after every CLK fall
Vphase phase_src 0 pulse(0 {vdd} 1.18u 10n 10n 1.99u 4u)
Rphase phase_src phase 1k
Xclk clk phase vctrl ph1 ph2 blank1 blank2 sample strobe vctrl 0 clockgen

* pump at a fixed code
Vc0 c0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
Vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vc3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vc4 c4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vc5 c5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vc6 c6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
Xpump vin vout c0 c1 c2 c3 c4 c5 c6 ph1 ph2 vctrl 0 pump

* bias; the divider and comparator currents run into diodes as they would in the core
Xbias vdda 0 0 ib_buf ib_dv ib_di ib_divv ib_divi ib_cmp vref vcm bias
XMdivv ib_divv ib_divv vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdivi ib_divi ib_divi vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcmp ib_cmp ib_cmp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* chain
* The second run moves D_I's reference, and so its park node, 1 mV above V_REF through Vpark.
Xbuf vin vcm vbuf ib_buf vdda 0 buffer
Xdv vbuf dv dv_drive dv blank1 vref ib_dv vdda_diff 0 differentiator tau={tau1} cs={cs1} tfb={tfb1} ch=0.5p rs=20k rin=1k n2=3 wi=8 li=1 wm=8 lm=1 cc=6 rz=100 fsw={fsw1}
Vpark vref vref_di dc 0
Xdi dv di di_drive di_drive blank2 vref_di ib_di vdda_diff 0 differentiator tau={tau2} cs={cs2} tfb={tfb2} ch=0.5p rs=60k rin=10k n2=3 wi=40 li=2 wm=4 lm=6 cc=8 rz=300 fsw={fsw2}

* tau references
* Copies of each R_F line and C_S, measured in this run, so that the ideal D_V and D_I follow
* the resistor and capacitor corners. R_F carries a fixed 0.1 V and C_S a 40 mV/us ramp.
.param tau1=2.5u cs1=1p fsw1=0.4 tfb1=0.5u tau2=10u cs2=3.3p fsw2=0.2 tfb2=1.2u
.csparam release_gain={1 + tau2/tfb2}
Vrf1 rf1_top 0 dc 0.1
XRf1 rf1_top 0 0 rfline rf={tau1/cs1} fsw={fsw1}
Vrf2 rf2_top 0 dc 0.1
XRf2 rf2_top 0 0 rfline rf={tau2/cs2} fsw={fsw2}
Vcs1 cs1_top 0 pwl(0 0.3 10u 0.3 20u 0.7)
XCs1 cs1_top 0 sky130_fd_pr__cap_mim_m3_1 w={(sqrt(0.58 + 8e15*cs1) - 0.76)/4} l={(sqrt(0.58 + 8e15*cs1) - 0.76)/4}
Vcs2 cs2_top 0 pwl(0 0.3 10u 0.3 20u 0.7)
XCs2 cs2_top 0 sky130_fd_pr__cap_mim_m3_1 w={(sqrt(0.58 + 8e15*cs2) - 0.76)/4} l={(sqrt(0.58 + 8e15*cs2) - 0.76)/4}

* R_F as the differentiator draws it, ten units in two groups
.subckt rfline a b body rf=2.5meg fsw=0.4
XR1 a n1 body sky130_fd_pr__res_high_po w=0.35 l={fsw*rf/5/975 - 0.247}
XR2 n1 n2 body sky130_fd_pr__res_high_po w=0.35 l={fsw*rf/5/975 - 0.247}
XR3 n2 n3 body sky130_fd_pr__res_high_po w=0.35 l={fsw*rf/5/975 - 0.247}
XR4 n3 n4 body sky130_fd_pr__res_high_po w=0.35 l={fsw*rf/5/975 - 0.247}
XR5 n4 n5 body sky130_fd_pr__res_high_po w=0.35 l={fsw*rf/5/975 - 0.247}
XR6 n5 n6 body sky130_fd_pr__res_high_po w=0.35 l={(1-fsw)*rf/5/975 - 0.247}
XR7 n6 n7 body sky130_fd_pr__res_high_po w=0.35 l={(1-fsw)*rf/5/975 - 0.247}
XR8 n7 n8 body sky130_fd_pr__res_high_po w=0.35 l={(1-fsw)*rf/5/975 - 0.247}
XR9 n8 n9 body sky130_fd_pr__res_high_po w=0.35 l={(1-fsw)*rf/5/975 - 0.247}
XR10 n9 b body sky130_fd_pr__res_high_po w=0.35 l={(1-fsw)*rf/5/975 - 0.247}
.ends rfline

* filtered V_IN, 10 us, as in the top level
XRf vin vinf 0 sky130_fd_pr__res_high_po w=0.5 l=507
XCf 0 vinf 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=18

* sample-and-holds with the divider inputs, estimate
Xshv dv dvh sample vdda 0 sample
Xshi di dih sample vdda 0 sample
Xshf vinf vinh sample vdda 0 sample
Cdvh dvh 0 50f
Cdih dih 0 50f
Cvinh vinh 0 50f

.ic v(vin)={vmpp} v(vinf)={vmpp} v(vdda_diff)={vdd-0.08} v(vdda)={vdd-0.07} v(vdda1)={vdd-0.05} v(vout)={vdd}
* the steps at which D_I at 20 uW has converged (TILLER design, "Time step")
.tran 1n {tstop} 0 10n

.control
set num_threads=1
set wr_singlescale
run
let release_gain_column = 0*v(vin) + release_gain
linearize v(vin) v(dv) v(di) v(vref) v(sample) v(blank1) v(blank2) v(xdi.sum) v(vdda_diff) i(vrf1) i(vrf2) i(vcs1) i(vcs2) release_gain_column
wrdata sense.dat v(vin) v(dv) v(di) v(vref) v(sample) v(blank1) v(blank2) v(xdi.sum) v(vdda_diff) i(vrf1) i(vrf2) i(vcs1) i(vcs2) release_gain_column

* 1 mV forced into D_I's park path, over the first half of the run
alter vpark dc = -1m
tran 1n 48u 0 10n
linearize v(di) v(vref) v(sample)
wrdata park.dat v(di) v(vref) v(sample)
.endc
.end
