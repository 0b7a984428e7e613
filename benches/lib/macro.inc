* Whole-circuit harness: cell, storage, clock, the analog top level and mppt_ctrl in Icarus.
* Expects .param light_uw, code_start, t_pd (power-down release) and vdd.

.include pvcell.inc
.include conditions.inc

* cell, storage and clock
Xcell cell 0 pvcell iph={iph}
Rcell_wire cell vin_pin 0.5
Vstore store_src 0 {vdd}
Rstore store_src vout 1
Cstore vout 0 1u
Vclock clock_src 0 pulse(0 {vdd} 1u 10n 10n 990n 2u)
Rclock clock_src clk 1k

* control pins through 1 kohm
* reset spans the first CLK rise and fall, so both edge domains of mppt_ctrl take it
Vreset reset_src 0 pwl(0 0 2.5u 0 2.51u {vdd})
Rreset reset_src rst_n 1k
Vpd pd_src 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd + 10n} 0)
Rpd pd_src pd 1k
Vload load_src 0 pwl(0 {vdd} 3.5u {vdd} 3.51u 0)
Rload load_src load 1k
.param bit0 = {code_start - 2*floor(code_start/2)}
.param bit1 = {floor(code_start/2) - 2*floor(code_start/4)}
.param bit2 = {floor(code_start/4) - 2*floor(code_start/8)}
.param bit3 = {floor(code_start/8) - 2*floor(code_start/16)}
.param bit4 = {floor(code_start/16) - 2*floor(code_start/32)}
.param bit5 = {floor(code_start/32) - 2*floor(code_start/64)}
.param bit6 = {floor(code_start/64)}
Vcode0 code_in0 0 {bit0*vdd}
Vcode1 code_in1 0 {bit1*vdd}
Vcode2 code_in2 0 {bit2*vdd}
Vcode3 code_in3 0 {bit3*vdd}
Vcode4 code_in4 0 {bit4*vdd}
Vcode5 code_in5 0 {bit5*vdd}
Vcode6 code_in6 0 {bit6*vdd}

* XSPICE lowers trtol to 1 by default, which shortens every analog time step. The logic runs on
* clock edges that are breakpoints anyway.
.option xtrtol=7

* the macro
Xdut vin_pin vout 0 clk pd pump_en code0 code1 code2 code3 code4 code5 code6 phase above vctrl clk_ctrl tiller

* mppt_ctrl: every signal passes a kit buffer on V_CTRL
Xin_clk clk_ctrl 0 0 vctrl vctrl clk_b sky130_fd_sc_hd__buf_1
Xin_rst rst_n 0 0 vctrl vctrl rst_b sky130_fd_sc_hd__buf_1
Xin_pd pd 0 0 vctrl vctrl pd_b sky130_fd_sc_hd__buf_1
Xin_load load 0 0 vctrl vctrl load_b sky130_fd_sc_hd__buf_1
Xin_c6 code_in6 0 0 vctrl vctrl code_in6_b sky130_fd_sc_hd__buf_1
Xin_c5 code_in5 0 0 vctrl vctrl code_in5_b sky130_fd_sc_hd__buf_1
Xin_c4 code_in4 0 0 vctrl vctrl code_in4_b sky130_fd_sc_hd__buf_1
Xin_c3 code_in3 0 0 vctrl vctrl code_in3_b sky130_fd_sc_hd__buf_1
Xin_c2 code_in2 0 0 vctrl vctrl code_in2_b sky130_fd_sc_hd__buf_1
Xin_c1 code_in1 0 0 vctrl vctrl code_in1_b sky130_fd_sc_hd__buf_1
Xin_c0 code_in0 0 0 vctrl vctrl code_in0_b sky130_fd_sc_hd__buf_1
Xin_above above 0 0 vctrl vctrl above_b sky130_fd_sc_hd__buf_1
Ain [clk_b rst_b pd_b load_b code_in6_b code_in5_b code_in4_b code_in3_b code_in2_b code_in1_b code_in0_b above_b]
+ [d_clk d_rst d_pd d_load d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_above] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
Alogic [d_clk d_rst d_pd d_load d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_above]
+ [d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_phase d_pump_en d_valid d_decision d_taken] mppt_ctrl
.model mppt_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mppt_ctrl.vvp"]
Aout [d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_phase d_pump_en d_valid d_decision d_taken]
+ [c6_l c5_l c4_l c3_l c2_l c1_l c0_l phase_l pump_en_l valid_l decision_l taken_l] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Xout_c6 c6_l 0 0 vctrl vctrl code6 sky130_fd_sc_hd__buf_1
Xout_c5 c5_l 0 0 vctrl vctrl code5 sky130_fd_sc_hd__buf_1
Xout_c4 c4_l 0 0 vctrl vctrl code4 sky130_fd_sc_hd__buf_1
Xout_c3 c3_l 0 0 vctrl vctrl code3 sky130_fd_sc_hd__buf_1
Xout_c2 c2_l 0 0 vctrl vctrl code2 sky130_fd_sc_hd__buf_1
Xout_c1 c1_l 0 0 vctrl vctrl code1 sky130_fd_sc_hd__buf_1
Xout_c0 c0_l 0 0 vctrl vctrl code0 sky130_fd_sc_hd__buf_1
Xout_phase phase_l 0 0 vctrl vctrl phase sky130_fd_sc_hd__buf_1
Xout_pump pump_en_l 0 0 vctrl vctrl pump_en sky130_fd_sc_hd__buf_1
Xout_valid valid_l 0 0 vctrl vctrl valid sky130_fd_sc_hd__buf_1
Xout_decision decision_l 0 0 vctrl vctrl decision sky130_fd_sc_hd__buf_1
Xout_taken taken_l 0 0 vctrl vctrl taken sky130_fd_sc_hd__buf_1
Cw_valid valid 0 5f
Cw_decision decision 0 5f
Cw_taken taken 0 5f
