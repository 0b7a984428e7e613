Sensing chain on the bench cell with the pump at a fixed code
.param vdd=1.5
.param light_uw=20
.include lib/conditions.inc
.include lib/pvcell.inc
.param code = {31*(light_uw==20) + 58*(light_uw==50) + 85*(light_uw==100)}
.param cycles=24
.param tstop={cycles*4u}

* supplies and storage
Vctrl vctrl 0 {vdd}
Vstore store 0 {vdd}
Rstore store vout 1
Cstore vout 0 1u
XRrail vctrl vdda 0 sky130_fd_pr__res_high_po w=1 l=30
* The kit MOSFET subcircuit ignores mult=, so m= sets the count here.
XCrail vdda 0 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=368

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

* bias and chain
Xbias vdda 0 0 ib_buf ib_dv ib_di ib_divv ib_divi vref vcm bias
Rdivv ib_divv vdda 4meg
Rdivi ib_divi vdda 4meg
Xbuf vin vcm vbuf 0 ib_buf vdda 0 buffer
Xdv vbuf dv blank1 blank1 vref ib_dv vdda 0 differentiator tau=5u
Xdi dv di blank2 blank2 vref ib_di vdda 0 differentiator tau=10u

* filtered V_IN, 10 us
XRf vin vinf 0 sky130_fd_pr__res_high_po w=0.35 l=1000
XCf vinf 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* sample-and-holds with divider inputs, estimate
Xshv dv dvh sample vdda 0 sample
Xshi di dih sample vdda 0 sample
Xshf vinf vinh sample vdda 0 sample
Cdvh dvh 0 50f
Cdih dih 0 50f
Cvinh vinh 0 50f

.ic v(vin)={vmpp} v(vinf)={vmpp} v(vdda)={vdd-0.04} v(vout)={vdd}
.tran 5n {tstop} {tstop-12u} 20n

.control
set num_threads=1
run
set wr_singlescale
linearize v(vin) v(dv) v(di) v(vref) v(sample)
wrdata sense.dat v(vin) v(dv) v(di) v(vref) v(sample)
.endc
.end
