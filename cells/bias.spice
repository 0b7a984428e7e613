* Self-biased subthreshold current reference with V_REF and V_CM
.subckt bias vdda vss pd ib_buf ib_dv ib_di ib_divv ib_divi ib_cmp vref vcm

* power-down inverter
XMinvp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* beta-multiplier core, 100 nA a branch
XM1 vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 21, moderate inversion for mirror matching
XM2 vgp vgn rs vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 8x XM1, gm/ID 26, dVGS about 85 mV
XRS1 rs s1 vss sky130_fd_pr__res_high_po w=0.35 l=215.0
XRS2 s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=215.0
XRS3 s2 s3 vss sky130_fd_pr__res_high_po w=0.35 l=215.0
XRS4 s3 vss vss sky130_fd_pr__res_high_po w=0.35 l=215.0
XM3 vgp vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ LVT keeps headroom at 1.35 V
XM4 vgn vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down clamps
XMpdn vgn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdp vgp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
XMsu1 su1 pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsu2 st vgn su1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ strong at vgn = 0, about 1 nA once running
XMs2 st vgn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4x XM1
XMs3 vgp st vgn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs4 st pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* current sinks
XMo1 ib_buf vgn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo2 ib_dv vgn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo3 ib_di vgn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo4 ib_divv vgn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo5 ib_divi vgn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo6 ib_cmp vgn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* V_CM
* A PTAT current into a resistor keeps V_CM within about 10% over the corners, and 0.75 V at
* 0 C leaves the buffer output 0.35 V at the highest V_IN there.
XM5 vcm vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCM1 vcm cm1 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM2 cm1 cm2 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM3 cm2 cm3 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM4 cm3 cm4 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM5 cm4 cm5 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM6 cm5 cm6 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM7 cm6 cm7 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM8 cm7 cm8 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM9 cm8 cm9 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM10 cm9 cm10 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM11 cm10 cm11 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM12 cm11 cm12 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM13 cm12 cm13 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM14 cm13 cm14 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM15 cm14 cm15 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM16 cm15 cm16 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM17 cm16 cm17 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM18 cm17 cm18 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM19 cm18 cm19 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM20 cm19 cm20 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM21 cm20 cm21 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM22 cm21 cm22 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM23 cm22 cm23 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM24 cm23 cm24 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM25 cm24 cm25 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM26 cm25 cm26 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM27 cm26 cm27 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM28 cm27 cm28 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM29 cm28 cm29 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM30 cm29 cm30 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM31 cm30 cm31 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM32 cm31 cm32 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM33 cm32 cm33 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM34 cm33 cm34 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM35 cm34 cm35 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM36 cm35 cm36 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM37 cm36 cm37 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM38 cm37 cm38 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM39 cm38 cm39 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCM40 cm39 vss vss sky130_fd_pr__res_high_po w=0.35 l=200

* V_REF
* The NMOS diode sets the level, since NMOS threshold spreads far less than LVT PMOS. A flipped
* follower copies it onto the V_REF line at about 150 uS: XMf1r shifts the diode down by one V_SG,
* XMf1 shifts it back up, and XMf2 shunts whatever the line gets beyond the 2 uA of XMip. The shunt
* gain is low on purpose (XRa), so that the 20 pF line stays the dominant pole.
XM7 vrd vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XM6 vrd vrd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2  $ gm/ID about 24, V_GS near 0.5 V
XMf1r vrd vg vg vrd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsg vg vgn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMf1 vref vg fa vref sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5  $ five replicas at about five times the current
XRa fa vss vss sky130_fd_pr__res_high_po w=0.35 l=550
XMf2 vref fa vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=5.8 pd=48 ps=48  $ 1.5 uA at V_GS near 0.39 V
XMip vref vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20

* decoupling
* The kit MOSFET subcircuit ignores mult=, so m= sets the count here.
XCref vss vref vss vss sky130_fd_pr__pfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=14  $ 20 pF, charged by XMip within 7 us of PD release
* V_CM only drives gates, so 1.4 pF is enough and it settles within 10 us of PD release
XCcm vss vcm vss vss sky130_fd_pr__pfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 1.4 pF

* wire estimate
Cw_ib_buf ib_buf vss 5f
Cw_ib_dv ib_dv vss 5f
Cw_ib_di ib_di vss 5f
Cw_ib_divv ib_divv vss 5f
Cw_ib_divi ib_divi vss 5f
Cw_ib_cmp ib_cmp vss 5f
Cw_vref vref vss 5f
Cw_vcm vcm vss 5f
.ends bias
