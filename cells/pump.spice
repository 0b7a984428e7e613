* 2x charge pump with a 7-bit binary flying-capacitor array
.subckt pump vin vout c0 c1 c2 c3 c4 c5 c6 ph1 ph2 vctrl vss

* segment 0, 1 unit
* Sizes per unit at slow_cold: top to vin 0.8 um LVT (14.6 kohm at V_SG = 1.0 V), bottom to
* ground 0.4 um (5 kohm), bottom to vin 0.6 um LVT (19.5 kohm), top to vout 1.2 um (3.1 kohm),
* so R_on*C is 93 ns in phase 1 and 107 ns in phase 2 for each switch pair.
* The top switch to vout carries only a seventh of the phase-2 resistance, which keeps the top
* plate within 0.2 V of vout while the bottom plate lifts, even on a restart from V_OC.
XCf0_0 top0 bot0 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
* bottom plate to substrate, estimate of 3% (the kit MIM model has none)
Cbot0 bot0 vss 0.1416p
XMin0 top0 gin0 vin well0 sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMgnd0 bot0 gnd0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbot0 bot0 gbot0 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMout0 top0 gout0 vout vout sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* well of the top switch follows the higher of vin and the top plate
* Each segment's well and gate nets carry estimated junction and wire capacitance. With only the
* devices' own few fF on them, ngspice stalled above 20 ns steps in the pump drivers.
XMwa0 well0 top0 vin well0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMwb0 well0 vin top0 well0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cwell0 well0 vss 3f
* drivers, gated by the code bit
* The top-switch gates swing to vout so that they stay off while the top plate sits at vout.
* The bottom switch to vin has a weak pull-down, so it turns on tens of ns after the top switch
* to vout and the plate lifts against a closed path.
Xon1_0 ph1 c0 vss vss vctrl vctrl on1_0 sky130_fd_sc_hd__and2_1
Xon2_0 ph2 c0 vss vss vctrl vctrl on2_0 sky130_fd_sc_hd__and2_1
Xgin0 on1_0 vss vss vout vout gin0 sky130_fd_sc_hd__inv_1
Xgnd0 on1_0 vss vss vctrl vctrl gnd0 sky130_fd_sc_hd__buf_1
Xgout0 on2_0 vss vss vout vout gout0 sky130_fd_sc_hd__inv_1
XMgbotp0 gbot0 on2_0 vctrl vctrl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgbotn0 gbot0 on2_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cwg0 gin0 vss 2f
Cwgo0 gout0 vss 2f
Cwgb0 gbot0 vss 2f
Cwgn0 gnd0 vss 2f

* segment 1, 2 units
XCf1_0 top1 bot1 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf1_1 top1 bot1 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
Cbot1 bot1 vss 0.2832p
XMin1 top1 gin1 vin well1 sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMgnd1 bot1 gnd1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMbot1 bot1 gbot1 vin vin sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMout1 top1 gout1 vout vout sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMwa1 well1 top1 vin well1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMwb1 well1 vin top1 well1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cwell1 well1 vss 4f
Xon1_1 ph1 c1 vss vss vctrl vctrl on1_1 sky130_fd_sc_hd__and2_1
Xon2_1 ph2 c1 vss vss vctrl vctrl on2_1 sky130_fd_sc_hd__and2_1
Xgin1 on1_1 vss vss vout vout gin1 sky130_fd_sc_hd__inv_1
Xgnd1 on1_1 vss vss vctrl vctrl gnd1 sky130_fd_sc_hd__buf_1
Xgout1 on2_1 vss vss vout vout gout1 sky130_fd_sc_hd__inv_1
XMgbotp1 gbot1 on2_1 vctrl vctrl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgbotn1 gbot1 on2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cwg1 gin1 vss 3f
Cwgo1 gout1 vss 3f
Cwgb1 gbot1 vss 3f
Cwgn1 gnd1 vss 3f

* segment 2, 4 units
XCf2_0 top2 bot2 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf2_1 top2 bot2 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf2_2 top2 bot2 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf2_3 top2 bot2 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
Cbot2 bot2 vss 0.5664p
XMin2 top2 gin2 vin well2 sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMgnd2 bot2 gnd2 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMbot2 bot2 gbot2 vin vin sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMout2 top2 gout2 vout vout sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=2 ad=1.39 as=1.39 pd=10.8 ps=10.8
XMwa2 well2 top2 vin well2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMwb2 well2 vin top2 well2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cwell2 well2 vss 5f
Xon1_2 ph1 c2 vss vss vctrl vctrl on1_2 sky130_fd_sc_hd__and2_1
Xon2_2 ph2 c2 vss vss vctrl vctrl on2_2 sky130_fd_sc_hd__and2_1
Xgin2 on1_2 vss vss vout vout gin2 sky130_fd_sc_hd__inv_1
Xgnd2 on1_2 vss vss vctrl vctrl gnd2 sky130_fd_sc_hd__buf_1
Xgout2 on2_2 vss vss vout vout gout2 sky130_fd_sc_hd__inv_1
XMgbotp2 gbot2 on2_2 vctrl vctrl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgbotn2 gbot2 on2_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cwg2 gin2 vss 4f
Cwgo2 gout2 vss 4f
Cwgb2 gbot2 vss 4f
Cwgn2 gnd2 vss 4f

* segment 3, 8 units
XCf3_0 top3 bot3 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf3_1 top3 bot3 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf3_2 top3 bot3 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf3_3 top3 bot3 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf3_4 top3 bot3 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf3_5 top3 bot3 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf3_6 top3 bot3 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf3_7 top3 bot3 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
Cbot3 bot3 vss 1.133p
XMin3 top3 gin3 vin well3 sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.35 nf=2 ad=1.86 as=1.86 pd=14 ps=14
XMgnd3 bot3 gnd3 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMbot3 bot3 gbot3 vin vin sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 nf=2 ad=1.39 as=1.39 pd=10.8 ps=10.8
XMout3 top3 gout3 vout vout sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 nf=3 ad=2.78 as=2.78 pd=20.9 ps=20.9
XMwa3 well3 top3 vin well3 sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMwb3 well3 vin top3 well3 sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
Cwell3 well3 vss 7f
Xon1_3 ph1 c3 vss vss vctrl vctrl on1_3 sky130_fd_sc_hd__and2_1
Xon2_3 ph2 c3 vss vss vctrl vctrl on2_3 sky130_fd_sc_hd__and2_1
Xgin3 on1_3 vss vss vout vout gin3 sky130_fd_sc_hd__inv_2
Xgnd3 on1_3 vss vss vctrl vctrl gnd3 sky130_fd_sc_hd__buf_2
Xgout3 on2_3 vss vss vout vout gout3 sky130_fd_sc_hd__inv_2
XMgbotp3 gbot3 on2_3 vctrl vctrl sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgbotn3 gbot3 on2_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cwg3 gin3 vss 5f
Cwgo3 gout3 vss 5f
Cwgb3 gbot3 vss 5f
Cwgn3 gnd3 vss 5f

* segment 4, 16 units
XCf4_0 top4 bot4 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf4_1 top4 bot4 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf4_2 top4 bot4 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf4_3 top4 bot4 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf4_4 top4 bot4 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf4_5 top4 bot4 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf4_6 top4 bot4 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf4_7 top4 bot4 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf4_8 top4 bot4 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf4_9 top4 bot4 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf4_10 top4 bot4 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf4_11 top4 bot4 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf4_12 top4 bot4 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf4_13 top4 bot4 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf4_14 top4 bot4 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf4_15 top4 bot4 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
Cbot4 bot4 vss 2.266p
XMin4 top4 gin4 vin well4 sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.35 nf=4 ad=3.71 as=3.71 pd=27.9 ps=27.9
XMgnd4 bot4 gnd4 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 nf=2 ad=1.86 as=1.86 pd=14 ps=14
XMbot4 bot4 gbot4 vin vin sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 nf=3 ad=2.78 as=2.78 pd=20.9 ps=20.9
XMout4 top4 gout4 vout vout sky130_fd_pr__pfet_01v8 w=19.2 l=0.15 nf=5 ad=5.57 as=5.57 pd=41.3 ps=41.3
XMwa4 well4 top4 vin well4 sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMwb4 well4 vin top4 well4 sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Cwell4 well4 vss 9f
Xon1_4 ph1 c4 vss vss vctrl vctrl on1_4 sky130_fd_sc_hd__and2_1
Xon2_4 ph2 c4 vss vss vctrl vctrl on2_4 sky130_fd_sc_hd__and2_1
Xgin4 on1_4 vss vss vout vout gin4 sky130_fd_sc_hd__inv_2
Xgnd4 on1_4 vss vss vctrl vctrl gnd4 sky130_fd_sc_hd__buf_2
Xgout4 on2_4 vss vss vout vout gout4 sky130_fd_sc_hd__inv_2
XMgbotp4 gbot4 on2_4 vctrl vctrl sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMgbotn4 gbot4 on2_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cwg4 gin4 vss 6f
Cwgo4 gout4 vss 6f
Cwgb4 gbot4 vss 6f
Cwgn4 gnd4 vss 6f

* segment 5, 32 units
XCf5_0 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_1 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_2 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_3 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_4 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_5 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_6 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_7 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_8 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_9 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_10 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_11 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_12 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_13 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_14 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_15 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_16 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_17 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_18 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_19 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_20 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_21 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_22 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_23 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_24 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_25 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_26 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_27 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_28 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_29 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_30 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf5_31 top5 bot5 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
Cbot5 bot5 vss 4.531p
XMin5 top5 gin5 vin well5 sky130_fd_pr__pfet_01v8_lvt w=25.6 l=0.35 nf=7 ad=7.42 as=7.42 pd=55.3 ps=55.3
XMgnd5 bot5 gnd5 vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=4 ad=3.71 as=3.71 pd=27.9 ps=27.9
XMbot5 bot5 gbot5 vin vin sky130_fd_pr__pfet_01v8_lvt w=19.2 l=0.35 nf=5 ad=5.57 as=5.57 pd=41.3 ps=41.3
XMout5 top5 gout5 vout vout sky130_fd_pr__pfet_01v8 w=38.4 l=0.15 nf=10 ad=11.1 as=11.1 pd=82.6 ps=82.6
XMwa5 well5 top5 vin well5 sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMwb5 well5 vin top5 well5 sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
Cwell5 well5 vss 12f
Xon1_5 ph1 c5 vss vss vctrl vctrl on1_5 sky130_fd_sc_hd__and2_1
Xon2_5 ph2 c5 vss vss vctrl vctrl on2_5 sky130_fd_sc_hd__and2_1
Xgin5 on1_5 vss vss vout vout gin5 sky130_fd_sc_hd__inv_4
Xgnd5 on1_5 vss vss vctrl vctrl gnd5 sky130_fd_sc_hd__buf_4
Xgout5 on2_5 vss vss vout vout gout5 sky130_fd_sc_hd__inv_4
XMgbotp5 gbot5 on2_5 vctrl vctrl sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMgbotn5 gbot5 on2_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cwg5 gin5 vss 7f
Cwgo5 gout5 vss 7f
Cwgb5 gbot5 vss 7f
Cwgn5 gnd5 vss 7f

* segment 6, 64 units
XCf6_0 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_1 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_2 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_3 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_4 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_5 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_6 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_7 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_8 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_9 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_10 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_11 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_12 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_13 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_14 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_15 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_16 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_17 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_18 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_19 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_20 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_21 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_22 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_23 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_24 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_25 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_26 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_27 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_28 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_29 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_30 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_31 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_32 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_33 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_34 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_35 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_36 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_37 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_38 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_39 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_40 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_41 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_42 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_43 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_44 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_45 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_46 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_47 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_48 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_49 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_50 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_51 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_52 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_53 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_54 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_55 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_56 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_57 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_58 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_59 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_60 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_61 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_62 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
XCf6_63 top6 bot6 sky130_fd_pr__cap_mim_m3_1 w=48.45 l=48.45
Cbot6 bot6 vss 9.062p
XMin6 top6 gin6 vin well6 sky130_fd_pr__pfet_01v8_lvt w=51.2 l=0.35 nf=13 ad=14.8 as=14.8 pd=110 ps=110
XMgnd6 bot6 gnd6 vss vss sky130_fd_pr__nfet_01v8 w=25.6 l=0.15 nf=7 ad=7.42 as=7.42 pd=55.3 ps=55.3
XMbot6 bot6 gbot6 vin vin sky130_fd_pr__pfet_01v8_lvt w=38.4 l=0.35 nf=10 ad=11.1 as=11.1 pd=82.6 ps=82.6
XMout6 top6 gout6 vout vout sky130_fd_pr__pfet_01v8 w=76.8 l=0.15 nf=20 ad=22.3 as=22.3 pd=165 ps=165
XMwa6 well6 top6 vin well6 sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.35 nf=2 ad=1.86 as=1.86 pd=14 ps=14
XMwb6 well6 vin top6 well6 sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.35 nf=2 ad=1.86 as=1.86 pd=14 ps=14
Cwell6 well6 vss 16f
Xon1_6 ph1 c6 vss vss vctrl vctrl on1_6 sky130_fd_sc_hd__and2_1
Xon2_6 ph2 c6 vss vss vctrl vctrl on2_6 sky130_fd_sc_hd__and2_1
Xgin6 on1_6 vss vss vout vout gin6 sky130_fd_sc_hd__inv_4
Xgnd6 on1_6 vss vss vctrl vctrl gnd6 sky130_fd_sc_hd__buf_4
Xgout6 on2_6 vss vss vout vout gout6 sky130_fd_sc_hd__inv_4
XMgbotp6 gbot6 on2_6 vctrl vctrl sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 nf=2 ad=1.86 as=1.86 pd=14 ps=14
XMgbotn6 gbot6 on2_6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cwg6 gin6 vss 8f
Cwgo6 gout6 vss 8f
Cwgb6 gbot6 vss 8f
Cwgn6 gnd6 vss 8f

* port wiring, estimate
Cwvin vin vss 100f
Cwvout vout vss 100f
Cwph1 ph1 vss 20f
Cwph2 ph2 vss 20f
Cwc0 c0 vss 5f
Cwc1 c1 vss 5f
Cwc2 c2 vss 5f
Cwc3 c3 vss 5f
Cwc4 c4 vss 5f
Cwc5 c5 vss 5f
Cwc6 c6 vss 5f
.ends pump
