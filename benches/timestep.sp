TILLER timestep: held D_I at 20 uW with the pump code held, against the largest time step
.param tmax=10n
.include lib/pvcell.inc
.include lib/conditions.inc
* after the conditions, whose own light level would otherwise stand
.param light_uw=20
* the code whose ideal pump equilibrium holds V_IN 4.5% below V_MPP, where D_I is a few mV
.func code_for(v) {max(1,min(127,floor((iph-6.03p*(exp(v/0.0715)-1))/(1e6*4.72p*(v-vdd/2))+0.5)))}
.func bit(c,k) {floor(c/2^k)-2*floor(c/2^(k+1))}
.param code = {code_for(vmpp*0.955)}
.ic v(xdut.vin_core)={vmpp*0.955} v(vin_pin)={vmpp*0.955} v(cell)={vmpp*0.955}

* clock, power-down, pump enable and pair phase
Vclock clock_src 0 pulse(0 {vdd} 1u 10n 10n 990n 2u)
Vpd pd_src 0 0
Vpump_en pump_en_src 0 {vdd}
Vphase phase_src 0 pulse(0 {vdd} 2.18u 10n 10n 1.99u 4u)

* cell, storage and clock
Xcell cell 0 pvcell iph={iph}
Rcell_wire cell vin_pin 0.5
Vstore store_src 0 {vdd}
Rstore store_src vout 1
Cstore vout 0 1u
Rclock clock_src clk 1k
Rpd pd_src pd 1k
Rphase phase_src phase 1k

* held code through kit buffers
Vcode0 code_src0 0 {bit(code,0)*vdd}
Vcode1 code_src1 0 {bit(code,1)*vdd}
Vcode2 code_src2 0 {bit(code,2)*vdd}
Vcode3 code_src3 0 {bit(code,3)*vdd}
Vcode4 code_src4 0 {bit(code,4)*vdd}
Vcode5 code_src5 0 {bit(code,5)*vdd}
Vcode6 code_src6 0 {bit(code,6)*vdd}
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

.save v(cell) v(xdut.di_held) v(xdut.vref)
.tran 1n 160u 0 {tmax}
.meas tran di_mv avg par('1e3*(v(xdut.di_held) - v(xdut.vref))') from=120u to=160u
.meas tran vin_v avg v(cell) from=120u to=160u
.control
set num_threads=1
.endc
.end
