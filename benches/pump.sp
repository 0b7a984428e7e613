TILLER pump: restart from V_OC with supply ripple
.param vdd=1.5
.param light_uw=100
.include $ROOT/benches/lib/conditions.inc
.include $ROOT/benches/lib/pvcell.inc

* cell and input capacitor, preset to V_OC
Xcell vin 0 pvcell iph={iph}
XCin vin 0 sky130_fd_pr__cap_mim_m3_1 w=1000 l=1000
.ic v(vin)={voc}

* storage at vdd with a 100 mV, 1 MHz square ripple in series
Rstore vout store 1
Cstore store ripple 1u
Vripple ripple 0 pulse(-0.05 0.05 0.25u 20n 20n 480n 1u)
.ic v(store)={vdd-0.05}

* control supply and its load
* The 7 uA control load is a kit NMOS mirrored from a bench reference, so it stays a device on vctrl.
Xsel vin vout vctrl 0 selector
XMload vctrl nload 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMloadref nload nload 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Iloadref vbench nload 7u
Vbench vbench 0 {vdd}
Cctrl vctrl 0 2p

* clock and enable
Vclk clksrc 0 pulse(0 {vdd} 0.5u 10n 10n 990n 2u)
Rclk clksrc clk 1k
Ven ensrc 0 {vdd}
Ren ensrc en 1k
* pair phase as mppt_ctrl drives it: toggled 170 ns after every CLK fall
Vphase phase_src 0 pulse(0 {vdd} 1.68u 10n 10n 1.99u 4u)
Rphase phase_src phase 1k
Xcg clk phase en ph1 ph2 blank1 blank2 sample strobe vctrl 0 clockgen
* next-stage loads, estimate
Cblank1 blank1 0 30f
Cblank2 blank2 0 30f
Csample sample 0 30f
Cstrobe strobe 0 10f

* pump at code 127
Xpump vin vout vctrl vctrl vctrl vctrl vctrl vctrl vctrl ph1 ph2 vctrl 0 pump

* 2 ns steps resolve the top-plate overshoot of each transfer
.tran 2n 30u 0 2n

* peaks
* The worst 1.8 V device voltages are the top switch to vout (top plate against its grounded gate in
* phase 2), the top plate against ground at the well devices, the bottom switches' gates against a
* bottom plate that undershoots at the start of phase 1, and the supplies themselves.
.meas tran over0 max par('v(xpump.top0)-v(vctrl)')
.meas tran over1 max par('v(xpump.top1)-v(vctrl)')
.meas tran over2 max par('v(xpump.top2)-v(vctrl)')
.meas tran over3 max par('v(xpump.top3)-v(vctrl)')
.meas tran over4 max par('v(xpump.top4)-v(vctrl)')
.meas tran over5 max par('v(xpump.top5)-v(vctrl)')
.meas tran over6 max par('v(xpump.top6)-v(vctrl)')
.meas tran tg0 max par('v(xpump.top0)-v(xpump.gout0)')
.meas tran ts0 max par('v(xpump.top0)')
.meas tran gb0 max par('v(xpump.gnd0)-v(xpump.bot0)')
.meas tran bb0 max par('v(xpump.gbot0)-v(xpump.bot0)')
.meas tran wg0 max par('v(xpump.well0)-v(xpump.gin0)')
.meas tran ti0 max par('v(xpump.top0)-v(vin)')
.meas tran tg1 max par('v(xpump.top1)-v(xpump.gout1)')
.meas tran ts1 max par('v(xpump.top1)')
.meas tran gb1 max par('v(xpump.gnd1)-v(xpump.bot1)')
.meas tran bb1 max par('v(xpump.gbot1)-v(xpump.bot1)')
.meas tran wg1 max par('v(xpump.well1)-v(xpump.gin1)')
.meas tran ti1 max par('v(xpump.top1)-v(vin)')
.meas tran tg2 max par('v(xpump.top2)-v(xpump.gout2)')
.meas tran ts2 max par('v(xpump.top2)')
.meas tran gb2 max par('v(xpump.gnd2)-v(xpump.bot2)')
.meas tran bb2 max par('v(xpump.gbot2)-v(xpump.bot2)')
.meas tran wg2 max par('v(xpump.well2)-v(xpump.gin2)')
.meas tran ti2 max par('v(xpump.top2)-v(vin)')
.meas tran tg3 max par('v(xpump.top3)-v(xpump.gout3)')
.meas tran ts3 max par('v(xpump.top3)')
.meas tran gb3 max par('v(xpump.gnd3)-v(xpump.bot3)')
.meas tran bb3 max par('v(xpump.gbot3)-v(xpump.bot3)')
.meas tran wg3 max par('v(xpump.well3)-v(xpump.gin3)')
.meas tran ti3 max par('v(xpump.top3)-v(vin)')
.meas tran tg4 max par('v(xpump.top4)-v(xpump.gout4)')
.meas tran ts4 max par('v(xpump.top4)')
.meas tran gb4 max par('v(xpump.gnd4)-v(xpump.bot4)')
.meas tran bb4 max par('v(xpump.gbot4)-v(xpump.bot4)')
.meas tran wg4 max par('v(xpump.well4)-v(xpump.gin4)')
.meas tran ti4 max par('v(xpump.top4)-v(vin)')
.meas tran tg5 max par('v(xpump.top5)-v(xpump.gout5)')
.meas tran ts5 max par('v(xpump.top5)')
.meas tran gb5 max par('v(xpump.gnd5)-v(xpump.bot5)')
.meas tran bb5 max par('v(xpump.gbot5)-v(xpump.bot5)')
.meas tran wg5 max par('v(xpump.well5)-v(xpump.gin5)')
.meas tran ti5 max par('v(xpump.top5)-v(vin)')
.meas tran tg6 max par('v(xpump.top6)-v(xpump.gout6)')
.meas tran ts6 max par('v(xpump.top6)')
.meas tran gb6 max par('v(xpump.gnd6)-v(xpump.bot6)')
.meas tran bb6 max par('v(xpump.gbot6)-v(xpump.bot6)')
.meas tran wg6 max par('v(xpump.well6)-v(xpump.gin6)')
.meas tran ti6 max par('v(xpump.top6)-v(vin)')
.meas tran vctrlmax max v(vctrl)
.meas tran voutmax max v(vout)
.meas tran top_over_mv param='1000*max(max(max(max(max(max(over0,over1),over2),over3),over4),over5),over6)'
.meas tran device_max_v param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(tg0,ts0),gb0),bb0),wg0),ti0),tg1),ts1),gb1),bb1),wg1),ti1),tg2),ts2),gb2),bb2),wg2),ti2),tg3),ts3),gb3),bb3),wg3),ti3),tg4),ts4),gb4),bb4),wg4),ti4),tg5),ts5),gb5),bb5),wg5),ti5),tg6),ts6),gb6),bb6),wg6),ti6),vctrlmax),voutmax)'

.end
