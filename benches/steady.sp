TILLER steady: pump efficiency and control current while tracking near the MPP code
.param light_uw=100
.param t_pd=1.2u
.param i_mpp = {iph - 6.03p*(exp(vmpp/0.0715) - 1)}
.param code_start = {floor(i_mpp/(1e6*4.72p*(vmpp - vdd/2)) + 0.5)}
.include lib/macro.inc
.save v(cell) v(vout) v(vctrl) i(vstore)
.tran 20n 60u 0 20n
.control
run
set wr_singlescale
* P_IN from the cell model on its terminal voltage, P_OUT into the storage source
let p_in = v(cell)*({iph} - 6.03p*(exp((v(cell) + 5*{iph})/0.0715) - 1))
let p_out = -{vdd}*i(vstore)
meas tran p_in_avg avg p_in from=44u to=60u
meas tran p_out_avg avg p_out from=44u to=60u
let efficiency = 100*p_out_avg/p_in_avg
echo efficiency_pct = $&efficiency
.endc
.end
