TILLER settle: tracking from clock 100 on, from four codes below the ideal MPP code
.param light_uw=100
.param t_pd=1.2u
* ideal MPP code from the pump equation I_IN = 2 f_P C_F (2 V_IN - V_OUT)
.param i_mpp = {iph - 6.03p*(exp(vmpp/0.0715) - 1)}
.param code_start = {floor(i_mpp/(1e6*4.72p*(vmpp - vdd/2)) + 0.5) - 4}
.include lib/macro.inc
.save v(cell) v(valid) v(taken) v(decision) v(pd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
.csparam light_uw={light_uw}
* the steps at which D_I at 20 uW has converged (TILLER design, "Time step")
* six votes past clock 100, so that a loop still walking one way shows
.tran 1n 300u 0 10n
.control
set num_threads=1
run
set wr_singlescale
* the light level goes into the waveform file, since the track rows do not set it
let light = 0*v(cell) + light_uw
wrdata settle.dat v(cell) v(valid) v(taken) v(decision) v(pd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) light
.endc
.end
