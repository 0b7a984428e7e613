Comparator offset and delay
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/comparator.spice

.param vdd=1.5
.param vcm=0.25
.param tclk=4u

Vctrl vctrl 0 {vdd}

* clock, 250 kHz through 1 kohm
Vclk sclk 0 pulse(0 {vdd} 1u 10n 10n {tclk/2-10n} {tclk})
Rclk sclk clk 1k

* inn fixed; inp: +5 mV, -5 mV from 8 us (delay edge at 9 us), then a 0.2 mV staircase
* from -3 mV that steps in every precharge from 16 us
Vinn sinn 0 {vcm}
Binp sinp 0 v = time < 8u ? {vcm+5m} : (time < 16u ? {vcm-5m} : {vcm-3m} + 0.2m*floor((time-16u)/{tclk}))
Rinn sinn inn 1k
Rinp sinp inp 1k

Xdut inp inn clk out vctrl 0 comparator
* next stage input as load
Cload out 0 5f

.csparam vcm_v={vcm}

.control
set num_threads=1
tran 2n 180u 0 4n
meas tran tfall when v(out)=0.75 fall=1 from=8u
meas tran tdel when v(clk)=0.75 rise=1 from=8u
let delay_ns = (tfall - tdel)*1e9
meas tran tflip when v(out)=0.75 rise=1 from=16u
meas tran dflip find v(inp) when v(out)=0.75 rise=1 from=16u
let offset_mv = (dflip - vcm_v)*1000
echo "delay_ns = $&delay_ns"
echo "offset_mv = $&offset_mv"
.endc
.end
