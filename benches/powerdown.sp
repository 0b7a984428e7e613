TILLER powerdown: current from the storage with PD held high
.param light_uw=20
.param t_pd=1
.param code_start=48
.include lib/macro.inc
.ic v(xdut.vin_core)={voc} v(vin_pin)={voc} v(cell)={voc}
.save i(vstore) v(vctrl)
* the steps at which D_I at 20 uW has converged (TILLER design, "Time step")
.tran 1n 40u 0 10n
.meas tran storage_a avg i(vstore) from=20u to=40u
.meas tran current_na param='-storage_a*1e9'
.control
set num_threads=1
.endc
.end
