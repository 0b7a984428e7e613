* TILLER harvester, analog top level (mppt_ctrl sits beside it on V_CTRL)
.subckt tiller vin vout vss clk pd pump_en code0 code1 code2 code3 code4 code5 code6 phase above vctrl clk_ctrl

* pad and input capacitor
Rpad vin vin_core sky130_fd_pr__res_generic_m4 w=20 l=400
* 2 nF: m3_1 and m3_2 stacked over the same area, 555 units of 30 x 30 um each
XCin1 vin_core vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=555
XCin2 vin_core vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=555
* bottom plate (M3 over field) to substrate, about 1% estimated
Cin_bottom vin_core vss 10p

* supply selection and analog rail
Xselector vin_core vout vctrl vss selector
* Two RC sections of 6 and 3 kohm, each into 500 pF of thin-oxide NMOS gate (about 8.4 fF/um2 in
* inversion), take the 1 MHz supply ripple down by about 45 dB. One section was not enough,
* because the chain gains about 22 from its supply to D_I. About 8 uA leave a 75 mV drop.
XRrail1 vctrl vdda1 vss sky130_fd_pr__res_high_po w=1 l=18.5
XMrail1 vss vdda1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 m=300 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRrail2 vdda1 vdda vss sky130_fd_pr__res_high_po w=1 l=9.2
XMrail2 vss vdda vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 m=300 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* D_V and D_I have a third section of 3 kohm and 250 pF to themselves, so that the load steps of
* the buffer and the bias do not reach them. It drops about 9 mV.
XRrail3 vdda vdda_diff vss sky130_fd_pr__res_high_po w=1 l=9.2
XMrail3 vss vdda_diff vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 m=150 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* bias
Xbias vdda vss pd ib_buf ib_dv ib_di ib_divv ib_divi ib_cmp vref vcm bias

* sensing chain
Xbuffer vin_core vcm buffered ib_buf vdda vss buffer
Xdv buffered dv dv_drive dv blank1 vref ib_dv vdda_diff vss differentiator tau=2.5u cs=1p tfb=0.5u ch=0.5p rs=20k rin=1k n2=3 wi=8 li=1 wm=8 lm=1 cc=6 rz=100 fsw=0.4
Xdi dv di di_drive di_drive blank2 vref ib_di vdda_diff vss differentiator tau=10u cs=3.3p tfb=1.2u ch=0.5p rs=60k rin=10k n2=3 wi=40 li=2 wm=4 lm=6 cc=8 rz=300 fsw=0.2

* V_IN mean for the voltage-ratio divider: 330 kohm and 30 pF, 10 us
XRvin vin_core vin_filtered vss sky130_fd_pr__res_high_po w=0.5 l=507
XMvin vss vin_filtered vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 m=18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sample-and-holds
Xsample_dv dv dv_held sample vdda vss sample
Xsample_di di di_held sample vdda vss sample
Xsample_vin vin_filtered vin_held sample vdda vss sample

* decision core
Xcore dv_held di_held vin_held vref ib_divv ib_divi ib_cmp strobe above vdda vctrl vss rcc_core

* timing and pump
Xclockgen clk phase pump_en ph1 ph2 blank1 blank2 sample strobe vctrl vss clockgen
Xpump vin_core vout code0 code1 code2 code3 code4 code5 code6 ph1 ph2 vctrl vss pump

* controller clock
* mppt_ctrl runs on CLK delayed by about 170 ns, so that its inputs are read and its outputs move
* after the clock generator and the pump drivers have switched. In co-simulation an Icarus event
* on a CLK edge landed in steps that the analog solver then took back, which Icarus cannot do.
* phase then rises before the 200 ns blank delay ends, which keeps blank2 free of a gap.
XRclkc clk clk_rc vss sky130_fd_pr__res_high_po w=0.35 l=1800
XCclkc clk_rc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMclkcp clk_rcn clk_rc vctrl vctrl sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclkcn clk_rcn clk_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xclkc clk_rcn vss vss vctrl vctrl clk_ctrl sky130_fd_sc_hd__inv_1

* wire estimates
Cw_vref vref vss 20f
Cw_vcm vcm vss 10f
Cw_dv dv vss 10f
Cw_di di vss 10f
Cw_blank1 blank1 vss 15f
Cw_blank2 blank2 vss 15f
Cw_sample sample vss 20f
Cw_strobe strobe vss 10f
Cw_above above vss 5f
Cw_clk_ctrl clk_ctrl vss 10f
.ends tiller
