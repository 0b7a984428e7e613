Comparator offset, delay and supply current at the divider outputs' common mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/comparator.spice

.param vdd=1.5
.param vcm=0.1
.param vd=0
.param step=0

* supplies, the analog rail as it comes out of its filter
Vctrl vctrl 0 {vdd}
Vdda vdda 0 {vdd-0.05}

* bias block sink, 100 nA
* The reference branch has its own source. supply_na therefore holds the 100 nA that the
* comparator's diode draws from vdda, but not the bench's mirror input.
Vbias vbias 0 {vdd}
Iref vbias nref 100n
XMref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* strobe through 1 kohm, 10 ns edges, high for 1 us from 0.5 us in every 4 us
* Both edges and the 40 ns after a rising edge (20 ns after a falling one) come in 0.5 ns
* pieces, which forces time points through the regeneration and the reset. With a plain
* pulse the solver stepped across them and came out with wrong decisions (10 ns steps at
* fast_hot) or a latch flipped during the reset (typical).
Vclk sclk 0 pwl(
+ 0n 0 500n 0 500.5n {0.05*vdd} 501n {0.1*vdd} 501.5n {0.15*vdd} 502n {0.2*vdd} 502.5n {0.25*vdd} 503n {0.3*vdd} 503.5n {0.35*vdd} 504n {0.4*vdd}
+ 504.5n {0.45*vdd} 505n {0.5*vdd} 505.5n {0.55*vdd} 506n {0.6*vdd} 506.5n {0.65*vdd} 507n {0.7*vdd} 507.5n {0.75*vdd} 508n {0.8*vdd} 508.5n {0.85*vdd} 509n {0.9*vdd}
+ 509.5n {0.95*vdd} 510n {vdd} 510.5n {vdd} 511n {vdd} 511.5n {vdd} 512n {vdd} 512.5n {vdd} 513n {vdd} 513.5n {vdd} 514n {vdd}
+ 514.5n {vdd} 515n {vdd} 515.5n {vdd} 516n {vdd} 516.5n {vdd} 517n {vdd} 517.5n {vdd} 518n {vdd} 518.5n {vdd} 519n {vdd}
+ 519.5n {vdd} 520n {vdd} 520.5n {vdd} 521n {vdd} 521.5n {vdd} 522n {vdd} 522.5n {vdd} 523n {vdd} 523.5n {vdd} 524n {vdd}
+ 524.5n {vdd} 525n {vdd} 525.5n {vdd} 526n {vdd} 526.5n {vdd} 527n {vdd} 527.5n {vdd} 528n {vdd} 528.5n {vdd} 529n {vdd}
+ 529.5n {vdd} 530n {vdd} 530.5n {vdd} 531n {vdd} 531.5n {vdd} 532n {vdd} 532.5n {vdd} 533n {vdd} 533.5n {vdd} 534n {vdd}
+ 534.5n {vdd} 535n {vdd} 535.5n {vdd} 536n {vdd} 536.5n {vdd} 537n {vdd} 537.5n {vdd} 538n {vdd} 538.5n {vdd} 539n {vdd}
+ 539.5n {vdd} 540n {vdd} 1500n {vdd} 1500.5n {0.95*vdd} 1501n {0.9*vdd} 1501.5n {0.85*vdd} 1502n {0.8*vdd} 1502.5n {0.75*vdd} 1503n {0.7*vdd} 1503.5n {0.65*vdd}
+ 1504n {0.6*vdd} 1504.5n {0.55*vdd} 1505n {0.5*vdd} 1505.5n {0.45*vdd} 1506n {0.4*vdd} 1506.5n {0.35*vdd} 1507n {0.3*vdd} 1507.5n {0.25*vdd} 1508n {0.2*vdd} 1508.5n {0.15*vdd}
+ 1509n {0.1*vdd} 1509.5n {0.05*vdd} 1510n 0 1510.5n 0 1511n 0 1511.5n 0 1512n 0 1512.5n 0 1513n 0 1513.5n 0
+ 1514n 0 1514.5n 0 1515n 0 1515.5n 0 1516n 0 1516.5n 0 1517n 0 1517.5n 0 1518n 0 1518.5n 0
+ 1519n 0 1519.5n 0 1520n 0 4000n 0) r=0
Rclk sclk clk 1k

* Divider outputs, each 3 Mohm from its source as in the divider, so kickback lands as it
* would there. inp sits vd above inn, and in the delay run it steps by -step, +step, -step
* between strobes.
Vinn sinn 0 {vcm}
Vinp sinp 0 pwl(0 {vcm+vd-step} 2u {vcm+vd-step} 2.05u {vcm+vd+step} 6u {vcm+vd+step} 6.05u {vcm+vd-step})
Rinn sinn inn 3meg
Rinp sinp inp 3meg
Cinn inn 0 10f
Cinp inp 0 10f

Xdut inp inn clk out ibias vdda vctrl 0 comparator

* next stage
Xnext out 0 0 vctrl vctrl above sky130_fd_sc_hd__buf_1

.control
set num_threads=1
option reltol=1e-4
let h = @vctrl[dc]/2
set half = "$&h"

* Offset search. Each step starts from the operating point at a fixed input and decides
* twice, at 0.5 and 4.5 us; the second decision counts, so that it sees the kick of the
* first one as in steady operation. Both ends must decide their own way, so that a dead
* comparator cannot look like an offset at the end of the range.
foreach cm 0.1 0.35
  alterparam vcm = $cm
  set low = -0.02
  set high = 0.02
  set ok = 1
  set count = 0
  while $count < 13
    if $count = 0
      set try = $low
    else
      if $count = 1
        set try = $high
      else
        let mid = ($low + $high)/2
        set try = "$&mid"
      end
    end
    alterparam vd = $try
    reset
    save out
    tran 2n 5u 0 10n
    let vend = v(out)[length(v(out)) - 1]
    if (vend > 0.2*$half) & (vend < 1.8*$half)
      echo "Error: no decision at vd = $try V, out = $&vend V"
      set ok = 0
      break
    end
    if $count = 0
      if vend > $half
        echo "Error: out = 1 with inp 20 mV below inn"
        set ok = 0
        break
      end
    else
      if $count = 1
        if vend < $half
          echo "Error: out = 0 with inp 20 mV above inn"
          set ok = 0
          break
        end
      else
        if vend > $half
          set high = $try
        else
          set low = $try
        end
      end
    end
    destroy all
    let next = $count + 1
    set count = "$&next"
  end
  if $ok = 1
    let offset = 500*($low + $high)
    echo "offset_mv = $&offset"
    if $cm = 0.1
      set trip = "$&offset"
    end
  end
end

* Delay and supply current at 100 mV, 1 mV either side of the trip point, so that a
* mismatch sample is timed at the same overdrive: inp -1 mV, then +1 mV (rising decision at
* 4.5 us), then -1 mV (falling decision at 8.5 us). Delays run from the middle of the
* strobe's source edge. The rising run also checks that out held its 0 through the reset.
alterparam vcm = 0.1
let vdtrip = $trip/1000
alterparam vd = $&vdtrip
alterparam step = 1m
reset
save out vctrl#branch vdda#branch
tran 2n 9.5u 0 10n
let rise = 1
let fall = 1
meas tran rise when v(out)=$half rise=1 from=4.5u to=5.5u
meas tran fall when v(out)=$half fall=1 from=8.5u to=9.5u
let delay = 1e9*(rise - 4.505e-6)
let delayfall = 1e9*(fall - 8.505e-6)
if delayfall > delay
  let delay = delayfall
end
echo "delay_ns = $&delay"
meas tran ictrl avg i(vctrl) from=4.4u to=8.4u
meas tran idda avg i(vdda) from=4.4u to=8.4u
let supply = -1e9*(ictrl + idda)
echo "supply_na = $&supply"
.endc
.end
