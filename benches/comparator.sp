Comparator offset and delay
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/comparator.spice

* At the default reltol of 1e-3 the solver error on the 1.5 V internal swings is as large
* as the 1 mV input and decisions come out wrong, so this deck tightens reltol.
.option reltol=1e-4

.param vdd=1.5
.param vcm=0.10
.param tclk=4u

Vctrl vctrl 0 {vdd}
Vdda vdda 0 {vdd-0.05}

* preamp bias as in rcc_core: the divider's 100 nA PMOS diode, sunk by a kit NMOS mirror
Iref vdda nref 100n
XMref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink pbias nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdiode pbias pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=6 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* clock, 250 kHz through 1 kohm, 10 ns edges, evaluation from 1 us in every period
Vclk sclk 0 pulse(0 {vdd} 1u 10n 10n {tclk/2-10n} {tclk})
Rclk sclk clk 1k

* inn fixed; inp: -5 mV (defines the latch), +1 mV, -1 mV, -5 mV, then a staircase from
* -2 mV that moves by 0.1 mV in each precharge from 16 us
Vinn sinn 0 {vcm}
Binp sinp 0 v = time < 4u ? {vcm-5m} : (time < 8u ? {vcm+1m} : (time < 12u ? {vcm-1m} : (time < 16u ? {vcm-5m} : {vcm-2m} + 0.1m*floor((time-16u)/{tclk}))))
Rinn sinn inn 1k
Rinp sinp inp 1k
* divider output nodes as sources
Cinn inn 0 20f
Cinp inp 0 20f

Xdut inp inn clk out pbias vdda vctrl 0 comparator
* next stage input as load
Cload out 0 5f

.tran 1n 180u 0 10n

* delays from the clock source edge at 5 us (+1 mV) and 9 us (-1 mV)
.meas tran trise when v(out)={vdd/2} rise=1 from=4.9u
.meas tran tfall when v(out)={vdd/2} fall=1 from=8.9u
.meas tran delay_ns param='max(trise-5.005u, tfall-9.005u)*1e9'

* offset: the staircase value at the first evaluation that sets out
.meas tran tflip when v(out)={vdd/2} rise=1 from=16u
.meas tran offset_mv param='-2 + 0.1*floor((tflip-17u)/4u)'

* supply current of the comparator and its preamp, less the bench's own reference branch
.meas tran ictrl avg i(vctrl) from=20u to=100u
.meas tran ianalog avg i(vdda) from=20u to=100u
.meas tran supply_na param='-(ictrl + ianalog)*1e9 - 200'
.end
