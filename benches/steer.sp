TILLER steer: code steps from V_IN 12% off V_MPP
.param light_uw=20 side=1
.param t_pd=1.2u
* code whose ideal pump equilibrium holds V_IN 12% off V_MPP, clamped to the array
.param v_start = {vmpp*(1+0.12*side)}
.param i_start = {iph - 6.03p*(exp(v_start/0.0715) - 1)}
.param code_start = {max(1, min(127, floor(i_start/(1e6*4.72p*(v_start - vdd/2)) + 0.5)))}
.include lib/macro.inc
* C_IN starts at the same point, so the low side at 100 uW, which even the highest code cannot hold
* 12% below V_MPP, still starts there
.ic v(xdut.vin_core)={v_start} v(vin_pin)={v_start} v(cell)={v_start}
.save v(cell) v(valid) v(taken) v(decision) v(pd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
* the steps at which D_I at 20 uW has converged (TILLER design, "Time step")
.tran 1n 112u 0 10n
.control
set num_threads=1
run
set wr_singlescale
wrdata steer.dat v(cell) v(valid) v(taken) v(decision) v(pd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
.endc
.end
