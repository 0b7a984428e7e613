* Differentiator parked on its own summing node, out = V_REF - tau d(in)/dt
.subckt differentiator in out drive comp park vref ibias vdda vss tau=2.5u cs=1p tfb=0.7u ch=2p rs=1k rin=1k n2=3
+ wi=8 li=1 wm=8 lm=1 cc=6 rz=100 fsw=0.3

* R_F stays at 3 Mohm or less. The poly's own capacitance (about 0.14 fF per kohm) turns a larger
* R_F into an RC line slower than the loop, so tau comes from C_S instead. R_F is not xhigh_po:
* that model's voltage coefficient turns negative at large voltages, and a slow_cold run settled
* with D_V's R_F units at hundreds of volts.
.param rf={tau/cs}
.param la={fsw*rf/5/975 - 0.247}
.param lb={(1-fsw)*rf/5/975 - 0.247}
.param cpar={0.138e-15*(rf/975 - 2.47)}
.param ck={cpar/6}
.param cfb={tfb/rf - ck}
.param sidecs={(sqrt(0.58 + 8e15*cs) - 0.76)/4}
.param sideck={(sqrt(0.58 + 8e15*ck) - 0.76)/4}
.param sidefb={(sqrt(0.58 + 8e15*cfb) - 0.76)/4}
.param sidech={(sqrt(0.58 + 8e15*ch) - 0.76)/4}

* switch drive, break-before-make
* park_on rises and out_on falls only after park has passed the poly-RC delay (about 5 ns), so
* the park and output switches never conduct together at either edge.
XRdelay park parkr vss sky130_fd_pr__res_high_po w=0.35 l=100
XCdelay parkr vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xbufd parkr vss vss vdda vdda parkd sky130_fd_sc_hd__buf_1
Xpon park parkd vss vss vdda vdda park_on sky130_fd_sc_hd__and2_1
Xponb park parkd vss vss vdda vdda park_onb sky130_fd_sc_hd__nand2_1
Xoon park parkd vss vss vdda vdda out_on sky130_fd_sc_hd__nor2_1
Xoonb park parkd vss vss vdda vdda out_onb sky130_fd_sc_hd__or2_1

* input resistor and capacitor
* For D_I the input resistor keeps C_S off D_V's output at D_V's loop crossover.
XRin in cin vss sky130_fd_pr__res_high_po w=0.35 l={rin/975}
XCs cin sum sky130_fd_pr__cap_mim_m3_1 w={sidecs} l={sidecs}

* feedback resistor in ten units, split by a switch that opens while parked
* Parked, the out-side part (fsw of R_F) floats at the held output and the sum-side part at the
* summing node. At release the poly's own charge then moves mostly inside R_F instead of being
* drawn through the held output and the summing node. fsw is set in the sense bench from D_I at
* 20 and 100 uW (TILLER design, "Sensing chain"); the plain line reads high at 20 uW, and an even
* split reads low.
XRf1 out rf1 vss sky130_fd_pr__res_high_po w=0.35 l={la}
XRf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l={la}
XRf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l={la}
XRf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l={la}
XRf5 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l={la}
XMfn rf5 out_on rf5s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfp rf5 out_onb rf5s vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRf6 rf5s rf6 vss sky130_fd_pr__res_high_po w=0.35 l={lb}
XRf7 rf6 rf7 vss sky130_fd_pr__res_high_po w=0.35 l={lb}
XRf8 rf7 rf8 vss sky130_fd_pr__res_high_po w=0.35 l={lb}
XRf9 rf8 rf9 vss sky130_fd_pr__res_high_po w=0.35 l={lb}
XRf10 rf9 sum vss sky130_fd_pr__res_high_po w=0.35 l={lb}

* The poly's own capacitance makes R_F look like R_F in parallel with -C_par/6. This capacitor
* cancels it, so the loop sees C_FB alone.
XCk out sum sky130_fd_pr__cap_mim_m3_1 w={sideck} l={sideck}

* feedback capacitor, and the hold capacitor that keeps the output step small at release
XCfb out sum sky130_fd_pr__cap_mim_m3_1 w={sidefb} l={sidefb}
XCh out vss sky130_fd_pr__cap_mim_m3_1 w={sidech} l={sidech}

* summing node to the OTA input
* While parked the OTA closes on its own input and the summing node follows through this resistor,
* so a large C_S stays outside the unity-gain loop. The summing node then lags by R_s C_S times the
* input slope, which returns at release as a gain error of R_s C_S/(R_F C_FB).
XRs sum inn vss sky130_fd_pr__res_high_po w=0.35 l={rs/975}

* park switch, unity gain
XMos drive park_on inn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMosd inn park_onb inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output switch
XMon drive out_on out vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMop drive out_onb out vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* The Miller capacitor ends on comp: the held output (D_V), so that stage 1 already fits the
* output it returns to, or the OTA output (D_I), for a faster loop.
Xamp vref inn drive comp ibias vdda vss ota wi={wi} li={li} wm={wm} lm={lm} cc={cc} rz={rz} n2={n2}

* wire estimate
Cw_out out vss 5f
Cw_sum sum vss 2f
Cw_drive drive vss 3f
.ends differentiator
