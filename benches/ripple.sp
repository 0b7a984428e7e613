TILLER ripple: threshold shift under a 100 mV, 1 MHz square on the storage, against a clean run
.param light_uw=20
.include lib/pvcell.inc
.include lib/conditions.inc
.include lib/codesteps.inc

* Ripple phase in eighths of its 1 us period, counted from the CLK rise that starts a pump pair.
* The shift changes with the phase, so CI runs the phase that was worst at each corner in the
* eight-phase sweep (make ripple-phases); the corner is known here only by its supply. Phase 4 was
* the worst at typical. slow_cold and fast_hot find no threshold even without ripple, so they have
* not been swept and run phase 0. A ripple_phase of 0 to 7 set from outside overrides it.
.param ripple_phase = -1
.param worst_phase = {vdd < 1.45 ? 0 : (vdd > 1.55 ? 0 : 4)}
.param phase_used = {ripple_phase < 0 ? worst_phase : ripple_phase}
.param ripple_delay = {1u + 125n*phase_used}

* clock, power-down and pump enable
Vclock clock_src 0 pulse(0 {vdd} 1u 10n 10n 990n 2u)
Vpd pd_src 0 0
Vpump_en pump_en_src 0 {vdd}
* pair phase as mppt_ctrl drives it: toggled 170 ns after every CLK fall
Vphase phase_src 0 pulse(0 {vdd} 2.18u 10n 10n 1.99u 4u)

* cell, storage and clock
* The storage node is driven through 1 ohm with no storage capacitor, so the square of plus and
* minus 50 mV reaches V_OUT whole and the selector passes it to V_CTRL. The clean run holds the
* source flat; the second run alters in the square. Two runs of one macro cost about half of two
* macros in one run, whose solver steps are the union of both.
Xcell cell 0 pvcell iph={iph}
Rcell_wire cell vin_pin 0.5
Vstore store_src 0 pulse({vdd} {vdd} {ripple_delay} 10n 10n 490n 1u)
Rstore store_src vout 1
Cstore_wire vout 0 10p
Rclock clock_src clk 1k
Rpd pd_src pd 1k
Rphase phase_src phase 1k

Xpump_en pump_en_src 0 0 vctrl vctrl pump_en sky130_fd_sc_hd__buf_1
Xdut vin_pin vout 0 clk pd pump_en code0 code1 code2 code3 code4 code5 code6 phase above vctrl clk_ctrl tiller
Xabove above 0 0 vctrl vctrl above_b sky130_fd_sc_hd__buf_1

.csparam ripple_delay={ripple_delay}
.csparam vhigh={vdd + 0.05}
.csparam vlow={vdd - 0.05}
.save v(cell) v(above) v(phase)
* the steps at which D_I at 20 uW has converged (TILLER design, "Time step")
.tran 1n {sweep_stop} 0 10n
.control
set num_threads=1
run
set wr_singlescale
wrdata ripple_clean.dat v(cell) v(above) v(phase)
let square = vector(7)
let square[0] = vlow
let square[1] = vhigh
let square[2] = ripple_delay
let square[3] = 10n
let square[4] = 10n
let square[5] = 490n
let square[6] = 1u
alter @vstore[pulse] = square
run
wrdata ripple.dat v(cell) v(above) v(phase)
.endc
.end
