TILLER steady: pump efficiency and control current while tracking near the MPP code
.param light_uw=100
.param t_pd=1.2u
.param i_mpp = {iph - 6.03p*(exp(vmpp/0.0715) - 1)}
.param code_start = {floor(i_mpp/(1e6*4.72p*(vmpp - vdd/2)) + 0.5)}
.include lib/macro.inc

* cell power and the net power into the storage, control current included
Bp_in p_in 0 v = v(cell)*(v(cell) - v(vin_pin))/0.5
Bp_out p_out 0 v = {vdd}*i(vstore)

* start from charged rails, so that the operating point does not have to find them
.ic v(xdut.vin_core)={vmpp} v(vin_pin)={vmpp} v(cell)={vmpp} v(vout)={vdd} v(vctrl)={vdd}
+ v(xdut.vdda1)={vdd-0.05} v(xdut.vdda)={vdd-0.08}

* Control current is what the selector passes into V_CTRL: its pass device and its start-up pair.
.save v(p_in) v(p_out) v(vctrl)
.save @m.xdut.xselector.xmpass.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xselector.xmstarta.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xselector.xmstartb.msky130_fd_pr__pfet_01v8[id]
* the steps at which D_I at 20 uW has converged (TILLER design, "Time step")
.tran 1n 60u 0 10n
.meas tran p_in_avg avg v(p_in) from=44u to=60u
.meas tran p_out_avg avg v(p_out) from=44u to=60u
* More power out than in means a false solution (a slow_cold run once settled with the analog rail at
* 4.3 V), so such a run reports -1 and fails.
.meas tran efficiency_pct param='p_out_avg < p_in_avg ? 100*p_out_avg/p_in_avg : -1'
.meas tran pass_a avg @m.xdut.xselector.xmpass.msky130_fd_pr__pfet_01v8[id] from=44u to=60u
.meas tran start_a avg @m.xdut.xselector.xmstarta.msky130_fd_pr__pfet_01v8[id] from=44u to=60u
.meas tran startb_a avg @m.xdut.xselector.xmstartb.msky130_fd_pr__pfet_01v8[id] from=44u to=60u
.meas tran control_ua param='1e6*(pass_a + start_a + startb_a)'
.control
set num_threads=1
.endc
.end
