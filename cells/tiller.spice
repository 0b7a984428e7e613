* TILLER harvester, analog top level (mppt_ctrl sits beside it on V_CTRL)
.subckt tiller vin vout vss clk pd pump_en code0 code1 code2 code3 code4 code5 code6 pair above vctrl

* pad and input capacitor
Rpad vin vin_core sky130_fd_pr__res_generic_m4 w=20 l=400
* 2 nF: m3_1 and m3_2 stacked over the same area, 555 units of 30 x 30 um each
XCin1 vin_core vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=555
XCin2 vin_core vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30 mult=555
* bottom plate (M3 over field) to substrate, about 1% estimated
Cin_bottom vin_core vss 10p

* supply selection and analog rail
Xselector vin_core vout vctrl vss selector
* 10 kohm: 31 squares of 325 ohm at w = 1 um
XRrail vctrl vdda vss sky130_fd_pr__res_high_po w=1 l=30.5
* 500 pF of thin-oxide NMOS gate, about 8.4 fF/um2 in inversion
XMrail vss vdda vss vss sky130_fd_pr__nfet_01v8 w=40 l=40 mult=37 ad=11.6 as=11.6 pd=80.6 ps=80.6

* bias
Xbias vdda vss pd ib_buf ib_dv ib_di ib_divv ib_divi vref vcm bias

* sensing chain
Xbuffer vin_core vcm buffered vss ib_buf vdda vss buffer
Xdv buffered dv blank1 blank1 vref ib_dv vdda vss differentiator tau=5u
Xdi dv di blank2 blank2 vref ib_di vdda vss differentiator tau=10u

* V_IN mean for the voltage-ratio divider: 330 kohm and 30 pF, 10 us
XRvin vin_core vin_filtered vss sky130_fd_pr__res_high_po w=0.5 l=507
XMvin vss vin_filtered vss vss sky130_fd_pr__nfet_01v8 w=30 l=30 mult=4 ad=8.7 as=8.7 pd=60.6 ps=60.6

* sample-and-holds
Xsample_dv dv dv_held sample vdda vss sample
Xsample_di di di_held sample vdda vss sample
Xsample_vin vin_filtered vin_held sample vdda vss sample

* decision core
Xcore dv_held di_held vin_held vref ib_divv ib_divi strobe above vdda vctrl vss rcc_core

* timing and pump
Xclockgen clk pump_en pair ph1 ph2 blank1 blank2 sample strobe vctrl vss clockgen
Xpump vin_core vout code0 code1 code2 code3 code4 code5 code6 ph1 ph2 vctrl vss pump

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
.ends tiller
