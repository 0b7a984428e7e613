Divider DC transfer
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/divider.spice

.param vdd=1.5
.param vref=0.40

* supplies
Vctrl vctrl 0 {vdd}
Vdrop vctrl vdda 0.05

* bench-only 100 nA sinks through kit mirrors, one per divider
Iref vdda nref 200n
XBN1 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN1b nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2 ibv nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN3 ibi nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* divider V: num against vref, den against vss, inputs through 2 kohm
Vvnum svnum 0 {vref+0.1}
Vvref svref 0 {vref}
Vvden svden 0 1.0
Rvnum svnum vnum 2k
Rvref svref vvref 2k
Rvden svden vden 2k
Xdivv vnum vvref vden 0 ibv outv vdda 0 divider rnum=4e6 rden=12e6 rout=4e6 numcopy=2 dencopy=8

* divider I: num and den against vref
Vinum sinum 0 {vref+0.02}
Viref siref 0 {vref}
Viden siden 0 {vref+0.1}
Rinum sinum inum 2k
Riref siref iref 2k
Riden siden iden 2k
Xdivi inum iref iden iref ibi outi vdda 0 divider rnum=1.5e6 rden=8e6 rout=4.9e6 numcopy=1 dencopy=1

* comparator inputs as loads
Cloadv outv 0 20f
Cloadi outi 0 20f

.csparam vref={vref}

.control
set num_threads=1

* Working range: the input ranges of each divider, and only the ratios the loop can meet
* (r_V 0.017 to 0.4, r_I 0.04 to 0.8). Gain is fitted as the midrange of out/ratio, which
* minimises the worst relative error.
let vn1 = vref + 0.020
let vn2 = vref + 0.300
dc vvnum $&vn1 $&vn2 0.01 vvden 0.75 1.2001 0.075
let x = (v(vnum) - v(vvref))/v(vden)
let q = v(outv)/x
let ok = (x ge 0.017) * (x le 0.40)
let qmax = vecmax(q*ok)
let qmin = vecmin(q*ok + (1 - ok)*1e9)
let gain = (qmax + qmin)/2
let err_v = 100*(qmax - qmin)/(qmax + qmin)
let npts_v = mean(ok)*length(ok)
set gv = "$&gain"
set ev = "$&err_v"
set nv = "$&npts_v"

let in1 = vref + 0.002
let in2 = vref + 0.100
let id1 = vref + 0.020
let id2 = vref + 0.3001
dc vinum $&in1 $&in2 0.004 viden $&id1 $&id2 0.04
let x = (v(inum) - v(iref))/(v(iden) - v(iref))
let q = v(outi)/x
let ok = (x ge 0.04) * (x le 0.80)
let qmax = vecmax(q*ok)
let qmin = vecmin(q*ok + (1 - ok)*1e9)
let gain_i = (qmax + qmin)/2
let err_i = 100*(qmax - qmin)/(qmax + qmin)
let npts_i = mean(ok)*length(ok)

let gain = $gv
let err_v = $ev
let npts_v = $nv
let transfer_err_pct = err_v
if err_i > err_v
  let transfer_err_pct = err_i
end
if npts_v < 20
  let transfer_err_pct = 999
end
if npts_i < 20
  let transfer_err_pct = 999
end
echo "gain = $&gain"
echo "gain_i = $&gain_i"
echo "transfer_err_v_pct = $&err_v"
echo "transfer_err_i_pct = $&err_i"
echo "transfer_err_pct = $&transfer_err_pct"
.endc
.end
