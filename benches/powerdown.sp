TILLER powerdown: current from the storage with PD held high
.param light_uw=20
.param t_pd=1
.param code_start=48
.include lib/macro.inc
.ic v(xdut.vin_core)={voc} v(vin_pin)={voc} v(cell)={voc}
.save i(vstore) v(vctrl)
.tran 50n 40u 0 50n
.meas tran storage_a avg i(vstore) from=20u to=40u
.meas tran current_na param='-storage_a*1e9'
.control
set num_threads=1
.endc
.end
