* Analog divider: out = rout*I_BIAS*I_NUM/I_DEN, PMOS translinear current divider
*
* Each input is converted as a difference only. Two local loops force the ends of one
* resistor to the input pin and its reference pin, so the resistor carries exactly
* (num - numref)/R and no pedestal current is ever subtracted. The top pass device is
* numcopy (dencopy) units wide and its copy one unit, so the core sees I_R/numcopy.
*
* The core is the stacked loop of the reference paper (section II.C): Q1 (vdda to gate x,
* I_BIAS), Q2 (source x, gate y, I_NUM), Q3 (source z, gate y, I_DEN) and Q4 (vdda to
* gate z, I_OUT). Every loop device sits in its own well tied to its source, so there is
* no body effect and I_OUT = I_BIAS*I_NUM/I_DEN. The LVT subthreshold slope still grows
* with V_SG, which leaves an error of about 4.7% per unit of
* ln(I_DEN/I_BIAS)*ln(I_NUM/I_DEN). We therefore put I_BIAS in the middle of the I_DEN
* range and make I_NUM = I_DEN near the middle of the ratio range.
*
* Ratios are set by width, in units of 8 um at L = 6 um. The kit's continuous models use
* mult= only for the mismatch draw, and they switch parameter bins at W = 7 um and at
* L = 4 and 8 um, so every ratioed pair stays inside one bin.
*
* Divider V: rnum=4e6 numcopy=2 rden=12e6 dencopy=8 rout=4e6, out = 0.41 V * r_V.
* Divider I: rnum=1.5e6 numcopy=1 rden=8e6 dencopy=1 rout=4.9e6, out = 0.21 V * r_I.
.subckt divider num numref den denref ibias out vdda vss rnum=4e6 rden=12e6 rout=4e6 numcopy=2 dencopy=8

* bias: 100 nA diode, 20 nA into three units, 6.7 nA copies
XMPB ibias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=6 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPN nbias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNB nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNC nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMND nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Every loop amplifier takes its tail from a copy of its own converter current, so its
* balanced output sits near where the pass device needs it and the systematic offset
* does not grow at small signals. A 1 nA floor in each top amplifier keeps the loops
* alive at zero input, and the bottom amplifier follows through its copy of the pass gate.
* The numerator pass device, its copies and the top loads are standard-VT. With LVT at
* 1 nA and fast_hot, V_SG fell to leakage level, the load diode ran at a V_SD under 4 U_T
* and the top loop lost its gain at small inputs. The denominator keeps LVT because at
* den = 1.2 V a standard pass device leaves its saturation region and its copy drifts.
* PMOS-fed tails pass through a 100 nA limiter: without it a second operating point
* exists (pass gate low, tail copy far above what the load can source).

* Each pass device has a MIM capacitor from drain to gate. Both resistor ends are fed by
* current sources, so the resistor common mode sees only capacitance and the top and bottom
* loops together made an undamped double integrator that oscillated with held inputs. The
* drain-gate capacitor splits the poles of each loop and damps that mode.

* numerator, top end (nfet_lvt pair keeps 0.1 V of tail headroom at 0.42 V)
XNAF nat nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAT nat ngb vss vss sky130_fd_pr__nfet_01v8 w=8 l=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNA1 nal na nat vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNA2 nga num nat vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNA3 nal nal vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNA4 nga nal vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNMA na nga vdda vdda sky130_fd_pr__pfet_01v8 w={8*numcopy} l=6 nf=1 ad={2.32*numcopy} as={2.32*numcopy} pd={2*(8*numcopy+0.29)} ps={2*(8*numcopy+0.29)}
XNMC inum nga vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

XNCM na nga sky130_fd_pr__cap_mim_m3_1 w=14 l=14

XNR na nb vss sky130_fd_pr__res_high_po w=0.35 l={rnum*0.35/325}

* numerator, bottom end
XNBL nbl2 ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=6 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNBT nbt nga nbl2 vdda sky130_fd_pr__pfet_01v8 w=8 l=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB1 nbl nb nbt vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB2 ngb numref nbt vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB3 nbl nbl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB4 ngb nbl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNMB nb ngb vss vss sky130_fd_pr__nfet_01v8 w=16 l=6 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNCN nb ngb sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* denominator, top end
XDAF dat nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDAL dal2 ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=6 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XDAC dam dga dal2 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDAD dam dam vss vss sky130_fd_pr__nfet_01v8 w=8 l=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDAT dat dam vss vss sky130_fd_pr__nfet_01v8 w=8 l=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDA1 dal da dat vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDA2 dga den dat vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDA3 dal dal vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDA4 dga dal vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDMA da dga vdda vdda sky130_fd_pr__pfet_01v8_lvt w={8*dencopy} l=6 nf=1 ad={2.32*dencopy} as={2.32*dencopy} pd={2*(8*dencopy+0.29)} ps={2*(8*dencopy+0.29)}
XDMC iden dga vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dencopy 1 runs the den amplifiers at the full converter current, so the caps grow
XDCM da dga sky130_fd_pr__cap_mim_m3_1 w={dencopy < 2 ? 22 : 14} l={dencopy < 2 ? 22 : 14}

XDR da db vss sky130_fd_pr__res_high_po w=0.35 l={rden*0.35/325}

* denominator, bottom end
* The sink is wide and short because with denref on vss it runs in triode, a few mV up.
XDBL dbl2 ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=6 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XDBT dbt dga dbl2 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDB1 dbl db dbt vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDB2 dgb denref dbt vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDB3 dbl dbl vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDB4 dgb dbl vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDMB db dgb vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XDCN db dgb sky130_fd_pr__cap_mim_m3_1 w={dencopy < 2 ? 22 : 14} l={dencopy < 2 ? 22 : 14}

* input currents into the core
XNI1 inum inum vss vss sky130_fd_pr__nfet_01v8 w=8 l=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNI2 b inum vss vss sky130_fd_pr__nfet_01v8 w=8 l=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XND1 iden iden vss vss sky130_fd_pr__nfet_01v8 w=8 l=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XND2 c iden vss vss sky130_fd_pr__nfet_01v8 w=8 l=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIB y nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* translinear core, 6.7 nA bias
* I_BIAS sits 0.2 neper below the middle I_DEN, where the slope term and the
* remaining drain term cancel at the middle of the den range.
* Qc1 and Qc4 give Q1 and Q4 drain voltages that differ only by a V_SG difference, and
* the remaining drain mismatch of the loop moves only with ln(I_NUM/I_DEN).
XQ1 y1 x vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQC1 y y y1 y1 sky130_fd_pr__pfet_01v8_lvt w=8 l=4.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ2 b y x x sky130_fd_pr__pfet_01v8_lvt w=8 l=4.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ3 c y z z sky130_fd_pr__pfet_01v8_lvt w=8 l=4.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ4 d z vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQC4 out y d d sky130_fd_pr__pfet_01v8_lvt w=8 l=4.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* x and z held by flipped followers; standard-VT devices leave Q2 and Q3 0.4 V of V_SD
XME x b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF z c vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* b and c caps put the follower loops well below the x and z poles (Q1 and Q4 gates),
* and the y cap does the same for the bias loop through Q1
XCB b vdda sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCC c vdda sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCY y vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* output
XRO out vss vss sky130_fd_pr__res_high_po w=0.35 l={rout*0.35/325}
* wire estimate
CWO out vss 5f
.ends divider
