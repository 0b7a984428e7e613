TILLER wake: power-down release to the first valid decision, V_IN 8% or more off V_MPP
.param light_uw=20 side=1
.param t_pd=4u
* code whose ideal equilibrium holds V_IN 11% off V_MPP at the first decision, clamped to the array
.param v_aim = {vmpp*(1+0.11*side)}
.param i_aim = {iph - 6.03p*(exp(v_aim/0.0715) - 1)}
.param code_start = {max(1, min(127, floor(i_aim/(1e6*4.72p*(v_aim - vdd/2)) + 0.5)))}
.include lib/macro.inc
* the cell has held C_IN at V_OC through power-down
.ic v(xdut.vin_core)={voc} v(vin_pin)={voc} v(cell)={voc}
.save v(cell) v(valid) v(taken) v(decision) v(pd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(xdut.xcore.divider_v_out) v(xdut.xcore.divider_i_out)
* the steps at which D_I at 20 uW has converged (TILLER design, "Time step")
.tran 1n 60u 0 10n
.control
set num_threads=1
run
set wr_singlescale
wrdata wake.dat v(cell) v(valid) v(taken) v(decision) v(pd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(xdut.xcore.divider_v_out) v(xdut.xcore.divider_i_out)
.endc
.end
