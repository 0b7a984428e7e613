TILLER start-up: selector and bias from a storage ramp with the cell at V_OC
.param vdd=1.5
.param ramp_us=1
.param light_uw=100
.include $ROOT/benches/lib/conditions.inc
.include $ROOT/benches/lib/pvcell.inc
.param tcheck={(ramp_us+20)*1u}
.param tend={(ramp_us+300)*1u}

* cell and input capacitor at V_OC
Xcell vin 0 pvcell iph={iph}
XCin vin 0 sky130_fd_pr__cap_mim_m3_1 w=1000 l=1000
.ic v(vin)={voc}

* storage ramped to vdd
Vstore supply 0 pwl(0 0 {ramp_us*1u} {vdd})
Rstore supply vout 1
Cstore vout 0 1u

* selector and the control load
* The 7 uA control load is a kit NMOS mirrored from a bench reference, so it stays a device on vctrl.
Xsel vin vout vctrl 0 selector
XMload vctrl nload 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMloadref nload nload 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Iloadref vbench nload 7u
Vbench vbench 0 {vdd}
Cctrl vctrl 0 2p

* analog rail, 10 kohm and 500 pF
XRrail1 vctrl vdda1 0 sky130_fd_pr__res_high_po w=1 l=18.5
XCrail1 0 vdda1 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=300
XRrail2 vdda1 vdda 0 sky130_fd_pr__res_high_po w=1 l=9.2
XCrail2 0 vdda 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=300

* bias with each current into a diode-connected PMOS
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
Xbias vdda 0 pd ib_buf ib_dv ib_di ib_divv ib_divi ib_cmp vref vcm bias
Vsbuf sbuf ib_buf 0
Vsdv sdv ib_dv 0
Vsdi sdi ib_di 0
Vsdivv sdivv ib_divv 0
Vsdivi sdivi ib_divi 0
Vscmp scmp ib_cmp 0
XMdbuf sbuf sbuf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMddv sdv sdv vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMddi sdi sdi vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMddivv sdivv sdivv vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMddivi sdivi sdivi vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdcmp scmp scmp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* buffer and reference loads, estimate
Cvref vref 0 2p
Cvcm vcm 0 2p

* Long enough for the 100 us ramp, since .tran is read before the appended ramp_us. Every node
* starts from zero (uic) except the preset C_IN. Nothing switches, so the step is left free
* beyond the ramp's own breakpoints.
.tran 0.2u 410u 0 2u uic

* bias 20 us after the ramp against its final value
.meas tran ibuf1 find i(Vsbuf) at={tcheck}
.meas tran ibuf2 find i(Vsbuf) at={tend}
.meas tran idv1 find i(Vsdv) at={tcheck}
.meas tran idv2 find i(Vsdv) at={tend}
.meas tran idi1 find i(Vsdi) at={tcheck}
.meas tran idi2 find i(Vsdi) at={tend}
.meas tran idivv1 find i(Vsdivv) at={tcheck}
.meas tran idivv2 find i(Vsdivv) at={tend}
.meas tran idivi1 find i(Vsdivi) at={tcheck}
.meas tran idivi2 find i(Vsdivi) at={tend}
.meas tran icmp1 find i(Vscmp) at={tcheck}
.meas tran icmp2 find i(Vscmp) at={tend}
.meas tran vref1 find v(vref) at={tcheck}
.meas tran vref2 find v(vref) at={tend}
* A dead reference would also be steady, so each current must be at least 20 nA and V_REF at least 0.3 V.
.meas tran bias_up param='(abs(ibuf1-ibuf2)<0.2*abs(ibuf2))*(abs(idv1-idv2)<0.2*abs(idv2))*(abs(idi1-idi2)<0.2*abs(idi2))*(abs(idivv1-idivv2)<0.2*abs(idivv2))*(abs(idivi1-idivi2)<0.2*abs(idivi2))*(abs(icmp1-icmp2)<0.2*abs(icmp2))*(abs(vref1-vref2)<0.1*vref2)*(min(min(min(min(abs(ibuf2),abs(idv2)),abs(idi2)),abs(idivv2)),min(abs(idivi2),abs(icmp2)))>20n)*(vref2>0.3)'

* selector with its load
.meas tran vctrl1 find v(vctrl) at={tcheck}
.meas tran vout1 find v(vout) at={tcheck}
.meas tran vin1 find v(vin) at={tcheck}
.meas tran selector_up param='(max(vout1,vin1)-vctrl1<0.1)'
.meas tran selector_drop_mv param='1000*(max(vout1,vin1)-vctrl1)'
.control
set num_threads=1
.endc
.end
