Divider DC transfer
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/divider.spice

* which = 1: divider V (den against vss), which = 2: divider I (den against vref)
.param vdd=1.5
.param which=2
.param vref=0.40
.param rnum={which==1 ? 4e6 : 2e6}
.param rden={which==1 ? 12e6 : 4e6}
.param rout={which==1 ? 3e6 : 2.25e6}
.param denref={which==1 ? 0 : vref}

* supplies
Vctrl vctrl 0 {vdd}
Vdrop vctrl vdda 0.04

* inputs through 2 kohm
Vnum snum 0 {vref+0.05}
Vnumref snumref 0 {vref}
Vden sden 0 {denref+0.2}
Vdenref sdenref 0 {denref}
Rnum snum num 2k
Rnumref snumref numref 2k
Rden sden den 2k
Rdenref sdenref denref 2k

* bench-only 100 nA sink through a kit mirror
Iref vdda nref 100n
XBN1 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2 ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xdut num numref den denref ibias out vdda 0 divider rnum={rnum} rden={rden} rout={rout}
* comparator input as load
Cload out 0 10f

.csparam which={which}
.csparam vref={vref}
.csparam denref={denref}

.control
set num_threads=1
if which = 1
  let nlo = 0.020
  let nhi = 0.300
  let dlo = 0.75
  let dhi = 1.2
  let dstep = 0.075
  let rlo = 0.017
  let rhi = 0.40
else
  let nlo = 0.002
  let nhi = 0.100
  let dlo = 0.020
  let dhi = 0.300
  let dstep = 0.040
  let rlo = 0.04
  let rhi = 0.80
end
let n1 = vref + nlo
let n2 = vref + nhi
let d1 = denref + dlo
let d2 = denref + dhi + 1e-4
dc vnum $&n1 $&n2 0.001 vden $&d1 $&d2 $&dstep

* points inside the working range of the ratio
let x = (v(num) - v(numref))/(v(den) - v(denref))
let q = v(out)/x
let ok = (x ge rlo) * (x le rhi)
let qmax = vecmax(q*ok)
let qmin = vecmin(q*ok + (1 - ok)*1e9)

* Gain is fitted as the midrange of out/ratio, which minimises the worst relative error.
let gain = (qmax + qmin)/2
let err = 100*(qmax - qmin)/(qmax + qmin)
echo "gain = $&gain"
echo "transfer_err_pct = $&err"
.endc
.end
