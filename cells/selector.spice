* Control supply from the higher of vin and vout
.subckt selector vin vout vctrl vss

* well at the higher of vin and vout
XMwella well vin vout well sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwellb well vout vin well sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass device from vout, 0.4 kohm at slow_cold, 3 mV at 7 uA
XMpass vctrl gate vout well sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2

* start-up pair
* It only has to lift vctrl until the comparator runs. With vin at V_OC it carries almost nothing.
XMstarta vctrl vin vout well sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMstartb vctrl vout vin well sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator bias from vout
* The comparator runs from vout, not vctrl, so that a sagging vctrl cannot stop the decision that
* restores it.
XMbiasp nbias nbias vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbiasn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* common-gate comparator, vout against vin
* The sink on the vout side is twice the reference one, so that gate goes low once vout is about
* 25 mV above vin.
XMref ref ref vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrefsink ref nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsense above ref vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsensesink1 above nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsensesink2 above nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pass gate drive
* The inverter runs from the well, not vout, so that while vout is still below vin its high output
* keeps the pass device off instead of opening vctrl onto an empty storage capacitor.
Xgate above vss vss well well gate sky130_fd_sc_hd__inv_1
* The keeper latches the decision. At slow_cold the comparator runs on a few nA and its reference
* node lags a supply ramp by several us, which otherwise flips it back and drops vctrl.
XMkeep above gate vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMgateoff gate vout vin well sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* port wiring, estimate
Cwvin vin vss 20f
Cwvout vout vss 20f
Cwvctrl vctrl vss 50f
.ends selector
