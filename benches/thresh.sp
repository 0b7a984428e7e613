TILLER thresh: decision threshold against V_MPP, pump code stepped through it at fixed light
.param light_uw=20
.include lib/pvcell.inc
.include lib/conditions.inc
.include lib/codesteps.inc

* clock, power-down and pump enable
Vclock clock_src 0 pulse(0 {vdd} 1u 10n 10n 990n 2u)
Vpd pd_src 0 0
Vpump_en pump_en_src 0 {vdd}
* pair phase as mppt_ctrl drives it: toggled 170 ns after every CLK fall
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

Xpump_en pump_en_src 0 0 vctrl vctrl pump_en sky130_fd_sc_hd__buf_1
Xdut vin_pin vout 0 clk pd pump_en code0 code1 code2 code3 code4 code5 code6 phase above vctrl clk_ctrl tiller
Xabove above 0 0 vctrl vctrl above_b sky130_fd_sc_hd__buf_1

.save v(cell) v(above) v(phase)
* the steps at which D_I at 20 uW has converged (TILLER design, "Time step")
.tran 1n {sweep_stop} 0 10n
.control
set num_threads=1
run
set wr_singlescale
wrdata thresh.dat v(cell) v(above) v(phase)
.endc
.end
