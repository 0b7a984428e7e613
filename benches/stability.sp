Loop gain of the inverting buffer and both differentiators
.param vdd=1.5
.param light_uw=20
.include lib/conditions.inc

* control supply and filtered analog rail
Vdd vctrl 0 {vdd}
XRrail vctrl vdda 0 sky130_fd_pr__res_high_po w=1 l=30
* The kit MOSFET subcircuit ignores mult=, so m= sets the count here.
XCrail vdda 0 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=368

* input node at V_MPP
Vcell cell 0 {vmpp}
Rpad cell vin 5
XCin vin 0 sky130_fd_pr__cap_mim_m3_1 w=1000 l=1000

Vpd pd 0 0
Xbias vdda 0 pd ib_buf ib_dv ib_di ib_divv ib_divi vref vcm bias
Rdivv ib_divv vdda 4meg
Rdivi ib_divi vdda 4meg

* chain under test in the sensing state (blank and hold low)
Xbuf vin vcm vbuf 0 ib_buf vdda 0 buffer
Xdv vbuf dv 0 0 vref ib_dv vdda 0 differentiator tau=5u
Xdi dv di 0 0 vref ib_di vdda 0 differentiator tau=10u
Xshv dv dvh 0 vdda 0 sample
Xshi di dih 0 vdda 0 sample
* divider inputs, estimate
Cdv dv 0 50f
Cdi di 0 50f

* Tian probes at the stage-1 link of each OTA: the control block opens the link, and a replica of it
* in series with a 0 V source bridges it, with a current source at the junction
XRrb xbuf.xamp.s1 probeb 0 sky130_fd_pr__res_high_po w=0.35 l=2
Vpb xbuf.xamp.s2 probeb dc 0 ac 0
Ipb 0 probeb dc 0 ac 0
XRrv xdv.xamp.s1 probev 0 sky130_fd_pr__res_high_po w=0.35 l=2
Vpv xdv.xamp.s2 probev dc 0 ac 0
Ipv 0 probev dc 0 ac 0
XRri xdi.xamp.s1 probei 0 sky130_fd_pr__res_high_po w=0.35 l=2
Vpi xdi.xamp.s2 probei dc 0 ac 0
Ipi 0 probei dc 0 ac 0

.control
set num_threads=1
alter @r.xbuf.xamp.xrlink.rbody[r] = 1e12
alter @r.xdv.xamp.xrlink.rbody[r] = 1e12
alter @r.xdi.xamp.xrlink.rbody[r] = 1e12
op
echo vref_v = $&v(vref)
echo vcm_v = $&v(vcm)
echo vbuf_v = $&v(vbuf)
echo dv_v = $&v(dv)
echo di_v = $&v(di)

* buffer
alter @vpb[acmag] = 1
ac dec 20 100 100meg
let tv = -v(probeb)/v(xbuf.xamp.s2)
alter @vpb[acmag] = 0
alter @ipb[acmag] = 1
ac dec 20 100 100meg
let iq = -i(vpb)
let ti = (1 - iq)/iq
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tl)
let tph = 57.29578*cph(tl)
meas ac fc when tdb=0 fall=1
meas ac phc find tph when tdb=0 fall=1
meas ac dc_gain_db find tdb at=100
let pm = 180 + phc
echo buffer_pm_deg = $&pm
echo buffer_fc_hz = $&fc
echo buffer_t0_db = $&dc_gain_db
alter @ipb[acmag] = 0

* diff_v
alter @vpv[acmag] = 1
ac dec 20 100 100meg
let tv = -v(probev)/v(xdv.xamp.s2)
alter @vpv[acmag] = 0
alter @ipv[acmag] = 1
ac dec 20 100 100meg
let iq = -i(vpv)
let ti = (1 - iq)/iq
let tl = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(tl)
let tph = 57.29578*cph(tl)
meas ac fc when tdb=0 fall=1
meas ac phc find tph when tdb=0 fall=1
meas ac dc_gain_db find tdb at=100
let pm = 180 + phc
echo diff_v_pm_deg = $&pm
echo diff_v_fc_hz = $&fc
echo diff_v_t0_db = $&dc_gain_db
alter @ipv[acmag] = 0

* diff_i
alter @vpi[acmag] = 1
ac dec 20 100 100meg
let tv = -v(probei)/v(xdi.xamp.s2)
alter @vpi[acmag] = 0
alter @ipi[acmag] = 1
ac dec 20 100 100meg
let iq = -i(vpi)
let ti = (1 - iq)/iq
let tl = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tdb = db(tl)
let tph = 57.29578*cph(tl)
meas ac fc when tdb=0 fall=1
meas ac phc find tph when tdb=0 fall=1
meas ac dc_gain_db find tdb at=100
let pm = 180 + phc
echo diff_i_pm_deg = $&pm
echo diff_i_fc_hz = $&fc
echo diff_i_t0_db = $&dc_gain_db
alter @ipi[acmag] = 0
.endc
.end
