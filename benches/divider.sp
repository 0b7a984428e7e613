Divider transfer, settling, start-up, balance at the 20 uW MPP and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/divider.spice

.param vref=0.5
.param vdv=0.026
.param vdi={4*0.026*0.026/0.9}
.param vin=0.9

* supplies, one analog rail per divider so each current is read alone
Vctrl vctrl 0 {vdd}
Vdav vctrl vddv 0.05
Vdai vctrl vddi 0.05

* bench-only 100 nA sinks through kit mirrors, the reference released at 1 us
Iref vctrl nref dc 100n pwl(0 0 1u 0 1.2u 100n)
XBN1 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2 ibv nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN3 ibi nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CBN nref 0 50f

* held levels through 2 kohm, 20 uW MPP first
* At 40 us D_I steps by +20% (D_V held), at 60 us D_V steps by +10%.
Vsref sref 0 {vref}
Vsdv sdv 0 pwl(0 {vref+vdv} 60u {vref+vdv} 60.02u {vref+1.1*vdv})
Vsdi sdi 0 pwl(0 {vref+vdi} 50u {vref+vdi} 50.02u {vref+1.2*vdi})
Vsvin svin 0 {vin}
Rref sref ref 2k
Rdv sdv dv 2k
Rdi sdi di 2k
Rvin svin vinf 2k

* as in rcc_core
Xdivv dv ref vinf 0 ibv outv vddv 0 divider rnum=2e6 rden=5e6 rout=1.7e6 dencopy=2
Xdivi di ref dv ref ibi outi vddi 0 divider rnum=0.25e6 rden=0.5e6 rout=0.95e6 dencopy=1

* comparator preamp gates and wiring
Cloadv outv 0 110f
Cloadi outi 0 110f

.control
set num_threads=1
save v(outv) v(outi) i(vdav) i(vdai) v(dv) v(di) v(ref) v(vinf)

* start-up, balance and settling in one run
tran 100n 70u
meas tran ov0 find v(outv) at=39.5u
meas tran oi0 find v(outi) at=39.5u
meas tran iv0 find i(vdav) at=39.5u
meas tran ii0 find i(vdai) at=39.5u
meas tran oi2 find v(outi) at=59.5u
meas tran ov3 find v(outv) at=69.5u
meas tran oi3 find v(outi) at=69.5u

* Settling times come from the last sample outside 1%, so a missing crossing cannot fail a measure.
let t = time
let late = (abs(v(outv)/ov0 - 1) gt 0.01)*(t gt 1e-6)*(t lt 39.5e-6)
let startv = vecmax(late*t)
let late = (abs(v(outi)/oi0 - 1) gt 0.01)*(t gt 1e-6)*(t lt 39.5e-6)
let starti = vecmax(late*t)
let late = (abs(v(outi)/oi2 - 1) gt 0.01)*(t gt 50e-6)*(t lt 59.5e-6)
let settle2 = vecmax(late*t)
let late = (abs(v(outv)/ov3 - 1) gt 0.01)*(t gt 60e-6)*(t lt 69.5e-6)
let settle3v = vecmax(late*t)
let late = (abs(v(outi)/oi3 - 1) gt 0.01)*(t gt 60e-6)*(t lt 69.5e-6)
let settle3i = vecmax(late*t)
let startup_us = (startv - 1e-6)*1e6
if starti gt startv
  let startup_us = (starti - 1e-6)*1e6
end
* still outside 1% at the end of a window means not settled at all
if startup_us gt 38
  let startup_us = 999
end
let settle_ns = (settle2 - 50e-6)*1e9
if (settle3v - 60e-6)*1e9 gt settle_ns
  let settle_ns = (settle3v - 60e-6)*1e9
end
if (settle3i - 60e-6)*1e9 gt settle_ns
  let settle_ns = (settle3i - 60e-6)*1e9
end
if settle_ns gt 9000
  let settle_ns = 99999
end
let mpp_balance_pct = 100*(oi0 - ov0)/ov0
let supply_na = 1e9*abs(iv0)
if abs(ii0) gt abs(iv0)
  let supply_na = 1e9*abs(ii0)
end
set sb = "$&startup_us"
set ss = "$&settle_ns"
set sm = "$&mpp_balance_pct"
set sc = "$&supply_na"

* DC transfer over the working range
* Divider V: D_V - V_REF 10 to 200 mV, V_IN 0.75 to 1.25 V, r_V 0.015 to 0.2.
dc vsdv 0.51 0.70 0.01 vsvin 0.75 1.26 0.1
let x = (v(dv) - v(ref))/v(vinf)
let q = v(outv)/x
let ok = (x ge 0.015) * (x le 0.20)
let qmax = vecmax(q*ok)
let qmin = vecmin(q*ok + (1 - ok)*1e9)
let gain_v = (qmax + qmin)/2
let err_v = 100*(qmax - qmin)/(qmax + qmin)
let npts_v = mean(ok)*length(ok)
set gv = "$&gain_v"
set ev = "$&err_v"
set nv = "$&npts_v"

* Divider I: D_I - V_REF 1 to 100 mV, D_V - V_REF 10 to 200 mV, r_I 0.05 to 1.2.
dc vsdi 0.501 0.601 0.005 vsdv 0.51 0.711 0.02
let x = (v(di) - v(ref))/(v(dv) - v(ref))
let q = v(outi)/x
let ok = (x ge 0.05) * (x le 1.2)
let qmax = vecmax(q*ok)
let qmin = vecmin(q*ok + (1 - ok)*1e9)
let gain_i = (qmax + qmin)/2
let err_i = 100*(qmax - qmin)/(qmax + qmin)
let npts_i = mean(ok)*length(ok)

let gain_v = $gv
let err_v = $ev
let npts_v = $nv
let transfer_err_pct = err_v
if err_i gt err_v
  let transfer_err_pct = err_i
end
if (npts_v lt 20) | (npts_i lt 20)
  let transfer_err_pct = 999
end
echo "gain_v = $&gain_v"
echo "gain_i = $&gain_i"
echo "transfer_err_v_pct = $&err_v"
echo "transfer_err_i_pct = $&err_i"
echo "transfer_err_pct = $&transfer_err_pct"
echo "startup_us = $sb"
echo "settle_ns = $ss"
echo "mpp_balance_pct = $sm"
echo "supply_na = $sc"
.endc
.end
