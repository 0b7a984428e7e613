TILLER ripple: threshold shift under 100 mV, 1 MHz square ripple on the storage, against a clean run
.param light_uw=20
* codes whose ideal pump equilibrium holds V_IN at V_MPP +6, +2, -2 and -6 %, clamped to the array
.func code_for(v) {max(1,min(127,floor((iph-6.03p*(exp(v/0.0715)-1))/(1e6*4.72p*(v-vdd/2))+0.5)))}
.func bit(c,k) {floor(c/2^k)-2*floor(c/2^(k+1))}
.param code_step0 = {code_for(vmpp*1.06)}
.param code_step1 = {code_for(vmpp*1.02)}
.param code_step2 = {code_for(vmpp*0.98)}
.param code_step3 = {code_for(vmpp*0.94)}
.include lib/pvcell.inc
.include lib/conditions.inc

* clock, power-down and pump enable
Vclock clock_src 0 pulse(0 {vdd} 1u 10n 10n 990n 2u)
Vpd pd_src 0 0
Vpump_en pump_en_src 0 {vdd}
* pair phase as mppt_ctrl drives it: toggled 170 ns after every CLK fall
Vphase phase_src 0 pulse(0 {vdd} 2.18u 10n 10n 1.99u 4u)
* code steps of 24 us after a 41.2 us first step, 200 ns after a pair's CLK rise as mppt_ctrl
* moves the code, so that no step falls inside a sensed window
Vcode0 code_src0 0 pwl(0 {bit(code_step0,0)*vdd}
+ 41.2u {bit(code_step0,0)*vdd} 41.21u {bit(code_step1,0)*vdd}
+ 65.2u {bit(code_step1,0)*vdd} 65.21u {bit(code_step2,0)*vdd}
+ 89.2u {bit(code_step2,0)*vdd} 89.21u {bit(code_step3,0)*vdd}
+ )
Vcode1 code_src1 0 pwl(0 {bit(code_step0,1)*vdd}
+ 41.2u {bit(code_step0,1)*vdd} 41.21u {bit(code_step1,1)*vdd}
+ 65.2u {bit(code_step1,1)*vdd} 65.21u {bit(code_step2,1)*vdd}
+ 89.2u {bit(code_step2,1)*vdd} 89.21u {bit(code_step3,1)*vdd}
+ )
Vcode2 code_src2 0 pwl(0 {bit(code_step0,2)*vdd}
+ 41.2u {bit(code_step0,2)*vdd} 41.21u {bit(code_step1,2)*vdd}
+ 65.2u {bit(code_step1,2)*vdd} 65.21u {bit(code_step2,2)*vdd}
+ 89.2u {bit(code_step2,2)*vdd} 89.21u {bit(code_step3,2)*vdd}
+ )
Vcode3 code_src3 0 pwl(0 {bit(code_step0,3)*vdd}
+ 41.2u {bit(code_step0,3)*vdd} 41.21u {bit(code_step1,3)*vdd}
+ 65.2u {bit(code_step1,3)*vdd} 65.21u {bit(code_step2,3)*vdd}
+ 89.2u {bit(code_step2,3)*vdd} 89.21u {bit(code_step3,3)*vdd}
+ )
Vcode4 code_src4 0 pwl(0 {bit(code_step0,4)*vdd}
+ 41.2u {bit(code_step0,4)*vdd} 41.21u {bit(code_step1,4)*vdd}
+ 65.2u {bit(code_step1,4)*vdd} 65.21u {bit(code_step2,4)*vdd}
+ 89.2u {bit(code_step2,4)*vdd} 89.21u {bit(code_step3,4)*vdd}
+ )
Vcode5 code_src5 0 pwl(0 {bit(code_step0,5)*vdd}
+ 41.2u {bit(code_step0,5)*vdd} 41.21u {bit(code_step1,5)*vdd}
+ 65.2u {bit(code_step1,5)*vdd} 65.21u {bit(code_step2,5)*vdd}
+ 89.2u {bit(code_step2,5)*vdd} 89.21u {bit(code_step3,5)*vdd}
+ )
Vcode6 code_src6 0 pwl(0 {bit(code_step0,6)*vdd}
+ 41.2u {bit(code_step0,6)*vdd} 41.21u {bit(code_step1,6)*vdd}
+ 65.2u {bit(code_step1,6)*vdd} 65.21u {bit(code_step2,6)*vdd}
+ 89.2u {bit(code_step2,6)*vdd} 89.21u {bit(code_step3,6)*vdd}
+ )

* cell, storage with the ripple source in series, and clock
* The clean run holds the ripple source at 0 V; the second run alters it to a 100 mV, 1 MHz
* square wave. Two runs of one macro cost about half of two macros in one run, whose solver
* steps are the union of both.
Xcell cell 0 pvcell iph={iph}
Rcell_wire cell vin_pin 0.5
Vstore store_src ripple {vdd}
Vripple ripple 0 pulse(0 0 250n 10n 10n 490n 1)
Rstore store_src vout 1
Cstore vout 0 1u
Rclock clock_src clk 1k
Rpd pd_src pd 1k
Rphase phase_src phase 1k

* code steps through kit buffers, as mppt_ctrl drives them
Xcode0 code_src0 0 0 vctrl vctrl code0 sky130_fd_sc_hd__buf_1
Xcode1 code_src1 0 0 vctrl vctrl code1 sky130_fd_sc_hd__buf_1
Xcode2 code_src2 0 0 vctrl vctrl code2 sky130_fd_sc_hd__buf_1
Xcode3 code_src3 0 0 vctrl vctrl code3 sky130_fd_sc_hd__buf_1
Xcode4 code_src4 0 0 vctrl vctrl code4 sky130_fd_sc_hd__buf_1
Xcode5 code_src5 0 0 vctrl vctrl code5 sky130_fd_sc_hd__buf_1
Xcode6 code_src6 0 0 vctrl vctrl code6 sky130_fd_sc_hd__buf_1
Xpump_en pump_en_src 0 0 vctrl vctrl pump_en sky130_fd_sc_hd__buf_1
Xdut vin_pin vout 0 clk pd pump_en code0 code1 code2 code3 code4 code5 code6 phase above vctrl clk_ctrl tiller
Xabove above 0 0 vctrl vctrl above_b sky130_fd_sc_hd__buf_1

.ic v(xdut.vin_core)={vmpp*1.06} v(vin_pin)={vmpp*1.06} v(cell)={vmpp*1.06}
.save v(cell) v(above) v(phase)
.tran 50n 113.2u 0 50n
.control
set num_threads=1
run
set wr_singlescale
wrdata ripple_clean.dat v(cell) v(above) v(phase)
alter @vripple[pulse] = [ 0 0.1 250n 10n 10n 490n 1u ]
run
wrdata ripple.dat v(cell) v(above) v(phase)
.endc
.end
