* Sample-and-hold, track while sample is high
.subckt sample in out sample vdda vss

* sample inverter
XMip sampleb sample vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMin sampleb sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* transmission gate
XMsn in sample out vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsp in sampleb out vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ LVT passes 1.2 V at slow_cold

* half-size dummies on the hold side
XMdn out sampleb out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdp out sample out vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold capacitor, 0.25 pF
XCh out vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1

* wire estimate
Cw_out out vss 5f
.ends sample
