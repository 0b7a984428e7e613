* Analog divider: out = rout*I_BIAS*I_NUM/I_DEN, PMOS translinear current divider
*
* Each input is converted as a difference only. Two local loops force the ends of one
* resistor to the input pin and its reference pin, so the resistor carries exactly
* (num - numref)/R and no pedestal current is ever subtracted. The pass device at the top
* end is numcopy (dencopy) units and the copy one unit, so the core sees I_R/numcopy. Ratios are set by width because the
* kit's continuous models take mult= for the mismatch draw only and do not scale the current.
*
* The core is the stacked loop of the reference paper (section II.C): Q1 (vdda to gate x,
* I_BIAS), Q2 (source x, gate y, I_NUM), Q3 (source z, gate y, I_DEN), Q4 (vdda to gate z,
* I_OUT). Every loop device sits in its own well tied to its source, so
* I_OUT = I_BIAS*I_NUM/I_DEN without body effect. The sky130 LVT subthreshold slope still
* grows with V_SG, which leaves an error of about 4.7% per (ln(I_DEN/I_BIAS)*ln(I_NUM/I_DEN)),
* so I_BIAS sits at the middle of the I_DEN range and I_NUM = I_DEN near the middle ratio.
*
* Divider V: rnum=4e6 numcopy=2 rden=12e6 dencopy=8 rout=4e6, out = 0.48 V * r_V.
* Divider I: rnum=1.5e6 numcopy=1 rden=8e6 dencopy=1 rout=4.5e6, out = 0.24 V * r_I.
.subckt divider num numref den denref ibias out vdda vss rnum=4e6 rden=12e6 rout=4e6 numcopy=2 dencopy=8

* bias: diode on the ibias pin, 20 nA copies (1/5)
XMPB ibias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPN nbias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Every loop amplifier takes its tail from a copy of its own converter current, so its
* balanced output sits exactly where the pass device needs it and the systematic offset
* does not grow at small signals. A 1 nA floor keeps the loops alive at zero input.

* numerator, top end (nfet_lvt pair keeps 0.1 V of tail headroom at 0.42 V)
XNAF nat nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNAT nat ngb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA1 nal na nat vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNA2 nga num nat vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNA3 nal nal vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNA4 nga nal vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCA nga vdda sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XNMA na nga vdda vdda sky130_fd_pr__pfet_01v8_lvt w={2*numcopy} l=4 nf=1 ad={0.58*numcopy} as={0.58*numcopy} pd={2*(2*numcopy+0.29)} ps={2*(2*numcopy+0.29)}
XNMC inum nga vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XNR na nb vss sky130_fd_pr__res_high_po w=0.35 l={rnum*0.35/325}

* numerator, bottom end
XNBF nbt ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNBT nbt nga vdda vdda sky130_fd_pr__pfet_01v8_lvt w={numcopy} l=4 nf=1 ad={0.29*numcopy} as={0.29*numcopy} pd={2*(numcopy+0.29)} ps={2*(numcopy+0.29)}
XNB1 nbl nb nbt vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB2 ngb numref nbt vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB3 nbl nbl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB4 ngb nbl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCB ngb vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XNMB nb ngb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* denominator, top end; tails at half the converter current
XDAF dat nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDAC dam dga vdda vdda sky130_fd_pr__pfet_01v8_lvt w={dencopy} l=4 nf=1 ad={0.29*dencopy} as={0.29*dencopy} pd={2*(dencopy+0.29)} ps={2*(dencopy+0.29)}
XDAD dam dam vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDAT dat dam vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDA1 dal da dat vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDA2 dga den dat vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDA3 dal dal vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDA4 dga dal vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDCA dga vdda sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XDMA da dga vdda vdda sky130_fd_pr__pfet_01v8_lvt w={2*dencopy} l=4 nf=1 ad={0.58*dencopy} as={0.58*dencopy} pd={2*(2*dencopy+0.29)} ps={2*(2*dencopy+0.29)}
XDMC iden dga vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XDR da db vss sky130_fd_pr__res_high_po w=0.35 l={rden*0.35/325}

* denominator, bottom end
* The sink is wide and short because with denref on vss it runs in triode, a few mV up.
XDBF dbt ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDBT dbt dga vdda vdda sky130_fd_pr__pfet_01v8_lvt w={dencopy} l=4 nf=1 ad={0.29*dencopy} as={0.29*dencopy} pd={2*(dencopy+0.29)} ps={2*(dencopy+0.29)}
XDB1 dbl db dbt vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDB2 dgb denref dbt vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDB3 dbl dbl vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDB4 dgb dbl vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDCB dgb vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XDMB db dgb vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* translinear core, 10 nA bias
* W/L 1 and L 4 keep the gate load of node y near 0.2 pF, so the loop settles in about a
* microsecond at 10 nA. Qc1 and Qc4 give Q1 and Q4 the same drain voltage within one
* V_SG difference, and the rest of the drain mismatch only moves with ln(I_NUM/I_DEN).
XMIB y nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ1 y1 x vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQC1 y y y1 y1 sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ2 b y x x sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ3 c y z z sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ4 d z vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQC4 out y d d sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* x and z held by flipped followers; standard-VT devices leave Q2 and Q3 0.4 V of V_SD
XME x b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF z c vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB b vdda sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCC c vdda sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* input currents into the core
XNI1 inum inum vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI2 b inum vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND1 iden iden vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND2 c iden vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output
XRO out vss vss sky130_fd_pr__res_high_po w=0.35 l={rout*0.35/325}
* wire estimate
CWO out vss 5f
.ends divider
