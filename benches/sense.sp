Sensing chain on the bench cell with the pump at a fixed code
.param vdd=1.5
.param light_uw=20
.include lib/conditions.inc
.include lib/pvcell.inc
.param code = {31*(light_uw==20) + 58*(light_uw==50) + 85*(light_uw==100)}
.param cycles=24
.param tstop={cycles*4u}

* supplies, storage and the two-section analog rail
Vctrl vctrl 0 {vdd}
Vstore store 0 {vdd}
Rstore store vout 1
Cstore vout 0 1u
XRrail1 vctrl vdda1 0 sky130_fd_pr__res_high_po w=1 l=18.5
XCrail1 0 vdda1 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=300
XRrail2 vdda1 vdda 0 sky130_fd_pr__res_high_po w=1 l=9.2
XCrail2 0 vdda 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=300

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
Xdv vbuf dv dv_drive dv blank1 vref ib_dv vdda 0 differentiator tau=2.5u cs=1p tfb=0.5u ch=0.5p rs=20k rin=1k n2=3 wi=8 li=1 wm=8 lm=1 cc=6 rz=100 fsw=0.4
Vpark vref vref_di dc 0
Xdi dv di di_drive di_drive blank2 vref_di ib_di vdda 0 differentiator tau=10u cs=3.3p tfb=1.2u ch=0.5p rs=60k rin=10k n2=3 wi=40 li=2 wm=4 lm=6 cc=8 rz=300 fsw=0.2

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

.ic v(vin)={vmpp} v(vinf)={vmpp} v(vdda)={vdd-0.07} v(vdda1)={vdd-0.05} v(vout)={vdd}
.tran 5n {tstop} 0 20n

.control
set num_threads=1
set wr_singlescale
run
linearize v(vin) v(dv) v(di) v(vref) v(sample) v(blank1) v(blank2)
wrdata sense.dat v(vin) v(dv) v(di) v(vref) v(sample) v(blank1) v(blank2)

* 1 mV forced into D_I's park path, over the first half of the run
alter vpark dc = -1m
tran 5n 48u 0 20n
linearize v(di) v(vref) v(sample)
wrdata park.dat v(di) v(vref) v(sample)
.endc
.end
