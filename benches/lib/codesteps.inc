* Code sweep through the decision threshold at fixed light, for thresh and ripple.
* Four codes whose ideal pump equilibrium holds V_IN at V_MPP +10, +3, -3 and -10 %, clamped to
* the array. The code steps every 24 us after a 41.2 us first step, 200 ns after a pair's CLK rise
* as mppt_ctrl moves it, so that no step falls inside a sensed window.
.func code_for(v) {max(1,min(127,floor((iph-6.03p*(exp(v/0.0715)-1))/(1e6*4.72p*(v-vdd/2))+0.5)))}
.func bit(c,k) {floor(c/2^k)-2*floor(c/2^(k+1))}
.param code_step0 = {code_for(vmpp*1.10)}
.param code_step1 = {code_for(vmpp*1.03)}
.param code_step2 = {code_for(vmpp*0.97)}
.param code_step3 = {code_for(vmpp*0.90)}
.param sweep_stop = 113.2u

* the macro's first V_IN, at the first step
.ic v(xdut.vin_core)={vmpp*1.10} v(vin_pin)={vmpp*1.10} v(cell)={vmpp*1.10}

.subckt codestep out vdd=1.5 c0=1 c1=1 c2=1 c3=1 k=0
Vstep out 0 pwl(0 {bit(c0,k)*vdd}
+ 41.2u {bit(c0,k)*vdd} 41.21u {bit(c1,k)*vdd}
+ 65.2u {bit(c1,k)*vdd} 65.21u {bit(c2,k)*vdd}
+ 89.2u {bit(c2,k)*vdd} 89.21u {bit(c3,k)*vdd}
+ )
.ends codestep

* bits through kit buffers, as mppt_ctrl drives them
Xstep0 code_src0 codestep vdd={vdd} c0={code_step0} c1={code_step1} c2={code_step2} c3={code_step3} k=0
Xstep1 code_src1 codestep vdd={vdd} c0={code_step0} c1={code_step1} c2={code_step2} c3={code_step3} k=1
Xstep2 code_src2 codestep vdd={vdd} c0={code_step0} c1={code_step1} c2={code_step2} c3={code_step3} k=2
Xstep3 code_src3 codestep vdd={vdd} c0={code_step0} c1={code_step1} c2={code_step2} c3={code_step3} k=3
Xstep4 code_src4 codestep vdd={vdd} c0={code_step0} c1={code_step1} c2={code_step2} c3={code_step3} k=4
Xstep5 code_src5 codestep vdd={vdd} c0={code_step0} c1={code_step1} c2={code_step2} c3={code_step3} k=5
Xstep6 code_src6 codestep vdd={vdd} c0={code_step0} c1={code_step1} c2={code_step2} c3={code_step3} k=6
Xcode0 code_src0 0 0 vctrl vctrl code0 sky130_fd_sc_hd__buf_1
Xcode1 code_src1 0 0 vctrl vctrl code1 sky130_fd_sc_hd__buf_1
Xcode2 code_src2 0 0 vctrl vctrl code2 sky130_fd_sc_hd__buf_1
Xcode3 code_src3 0 0 vctrl vctrl code3 sky130_fd_sc_hd__buf_1
Xcode4 code_src4 0 0 vctrl vctrl code4 sky130_fd_sc_hd__buf_1
Xcode5 code_src5 0 0 vctrl vctrl code5 sky130_fd_sc_hd__buf_1
Xcode6 code_src6 0 0 vctrl vctrl code6 sky130_fd_sc_hd__buf_1
