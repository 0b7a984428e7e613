* Analog divider: out = 2 rout I_BIAS I_NUM/I_DEN, V-I converters into a PMOS translinear divider
.subckt divider num numref den denref ibias out vdda vss rnum=1e6 rden=1e6 rout=1.7e6 dencopy=1

* bias: 100 nA diode, 200 nA core bias, 50 nA amplifier tails, 20 nA bleeds
XMPB ibias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPN nbias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTN tn nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTD td nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* numerator converter
* The amplifier holds the top of R_NUM at num, so R_NUM carries (num - numref)/R_NUM into numref.
* A 20 nA bleed keeps the pass device conducting at zero input, which keeps its loop fast and its
* V_SG next to the amplifier's diode, and the same bleed is taken off its copy.
* The load runs 25 nA against the pass device's 20 nA bleed, so it is 3.2 um long to the pass
* device's 4 um: equal V_SG at zero input leaves no systematic offset where the signal is smallest.
XAN1 an an vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=3.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAN2 gn an vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=3.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAN3 an rn tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XAN4 gn num tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPN1 rn gn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN2 inum gn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN1 rn nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN2 inum nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN gn rn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRN rn numref vss sky130_fd_pr__res_high_po w=0.35 l={rnum/975}

* denominator converter
XAD1 ad ad vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAD2 gd ad vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAD3 ad rd td vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XAD4 gd den td vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPD1 rd gd vdda vdda sky130_fd_pr__pfet_01v8_lvt w={2*dencopy} l=2 nf=1 ad={0.58*dencopy} as={0.58*dencopy} pd={2*(2*dencopy+0.29)} ps={2*(2*dencopy+0.29)}
XMPD2 iden gd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD1 rd nbias vss vss sky130_fd_pr__nfet_01v8 w={dencopy} l=4 nf=1 ad={0.29*dencopy} as={0.29*dencopy} pd={2*(dencopy+0.29)} ps={2*(dencopy+0.29)}
XMBD2 iden nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD gd rd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRD rd denref vss sky130_fd_pr__res_high_po w=0.35 l={rden/975}

* converter currents turned into sinks for the core
XMNN1 inum inum vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNN2 y inum vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND1 iden iden vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND2 c iden vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* translinear divider, seven MOSFETs and one resistor
* V_SG(Q1) + V_SG(Q2) = V_SG(Q3) + V_SG(Q4), and Q4 is two copies of Q3, so
* I_OUT = 2 I_NUM I_BIAS/I_DEN.
* Q2 and Q3 sit in wells tied to their own sources, so no body effect enters the loop. ME and MF
* are flipped followers that give Q2 and Q3 their currents. The fixed I_BIAS runs in Q2, so the
* follower that the loop through y waits on has the same speed at every input.
XQ1 y x vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQ2 b y x x sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQ3 c y z z sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQ4a out z vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQ4b out z vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XME x b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF z c vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIB b nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XRO out vss vss sky130_fd_pr__res_high_po w=0.35 l={rout/975}

* loop compensation
* Each follower's high-gain node (b, c) carries a capacitor that puts its loop below the pole at
* its low-gain node (x, z), and y is slower again than the follower at b.
XCB b vdda sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCC c vdda sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCY y vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* start-up
* From power-up y sits at vdda, Q2 is off and b is pulled to ground, and I_NUM alone would take
* tens of us to walk y down. XMSU pulls y down only while b is near ground. Running, b sits about
* 0.35 V below y, where this long device with its well on vdda passes well under 1 nA.
XMSU vss b y vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
CWO out vss 5f
CWY y vss 5f
.ends divider
