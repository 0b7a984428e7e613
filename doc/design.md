# TILLER design

Figures marked "CI run" come from the clean-clone CI run of commit 28c38f6, the run behind the
results table of the README.

## How the loop decides

At the maximum power point dP/dV = 0, which during a monotonic ramp of V_IN is the same as
|dV_IN/V_IN| = |dI_IN/I_IN| (the simplified ripple-correlation condition of Shim et al., "Fully
Integrated Low-Power Energy Harvesting System With Simplified Ripple Correlation Control for
System-on-a-Chip Applications", section II.B, equation (3)). The pump takes charge from V_IN once
every two clocks. For the rest of the pair the cell charges C_IN and the flying capacitor, so V_IN
ramps up while the cell current falls, and all of that current flows into capacitance:
I_IN = C_TOT dV_IN/dt. The chain therefore senses the current without a resistor in the power
path.

| stage | output |
|---|---|
| inverting buffer | 2 V_CM - V_IN |
| D_V, tau_D1 = 2.5 us | V_REF + tau_D1 dV_IN/dt, a scaled copy of I_IN |
| D_I, tau_D2 = 10 us | V_REF - tau_D1 tau_D2 d2V_IN/dt2, a scaled copy of dI_IN/dt |
| divider V | K_V r_V with r_V = (V_DV - V_REF)/V_IN |
| divider I | K_I r_I with r_I = (V_DI - V_REF)/(V_DV - V_REF) |

The scale C_TOT cancels in r_I, and at the MPP r_I/tau_D2 = r_V/tau_D1, so K_V = 4 K_I makes the
two divider outputs equal there. Above V_MPP the current falls faster than the voltage rises,
divider I wins and the comparator says "above", which steps the code up (more C_F, lower V_IN).
A ratio error e moves the decision point by about e/(2 + V_MPP/A) of V_MPP (e/14.6 at 20 uW).

## Timing

One pump cycle is two clocks (4 us), and t = 0 is the CLK rise that starts a pair. mppt_ctrl runs
on CLK delayed by about 170 ns and toggles `phase` at each of its falling edges, so phase is high
from 1.17 to 3.17 us. The clock generator decodes the rest from CLK and phase with kit gates and
poly-RC delays. The edges below are from a scratch run of the clock generator alone (models at
tt, ss and ff, 1.5 V, typical resistors, phase from a source); they moved by less than 20 ns
between the three.

| signal | high, us (typical) | what it does |
|---|---|---|
| ph2 | 0.13 to 1.01 | transfer: C_F stacked on V_IN into V_OUT |
| ph1 | 1.17 to 4.10 | C_F from V_IN to ground; ends 100 ns after the holds open |
| blank1 | 0.01 to 1.78 | D_V parked; released 0.6 us after phase rises, once the phase-1 charge sharing and the buffer have settled |
| blank2 | 0.01 to 3.19 | D_I parked; released when phase falls |
| sample | 3.36 to 4.005 | the holds of D_V, D_I and the filtered V_IN track, and open at the CLK rise |
| strobe | 2.01 to 3.01 | the comparator decides at 2 us on the levels held at the last CLK rise |

mppt_ctrl reads the latched decision at the fall of its clock that ends a high phase, and four
decisions make a vote: three or four "above" step the code up, none or one step it down.

## Sensing chain

Each differentiator parks on its own summing node. While parked, the OTA closes on its own input,
its output is cut from the held output node, and C_FB and a 0.5 pF hold capacitor keep that node
where the window left it. The summing node follows the OTA input through R_S, which keeps the
large C_S out of the unity-gain loop. At release the OTA output joins the held node again. These
details make that release clean, and each was found in a transient (see Design failures):

- D_V's Miller capacitor ends on the held output, so stage 1 already sits where the output returns
  to. D_I's ends on the OTA output instead. On the held node, D_I's large input pair loads the
  parked loop (26 to 32 degrees), and the 20 x 20 um capacitor that it needed there made the loop
  cross over near 0.9 MHz.
- R_F is at most 3 Mohm of high_po. The poly's own capacitance (about 0.14 fF per kohm at
  w = 0.35 um) turns a 30 Mohm R_F into an RC line of about 130 us, so tau comes from C_S (1 pF
  for D_V, 3.3 pF for D_I). R_F runs from the held output and a small CMOS switch splits it while
  parked: the output-side part (fsw of R_F) floats at the held level and the sum-side part at the
  summing node, so at release the poly's charge moves mostly inside the line. With R_F from the
  OTA output, parked at V_REF, that charge was drawn through the held output and the summing node,
  and D_V recovered from its release so slowly that D_I read 2.2 times its value at 20 uW (CI run
  of c2a56ee). fsw is
  0.4 in D_V and 0.2 in D_I, set in the sense bench (Design failures, "Sensing chain, fourth pass").
- The park and output switches are driven break-before-make from a poly-RC delay of about 5 ns
  and four kit gates, so the OTA never drives its own input and the held node at once.
- The D_V park ends 0.6 us after phase rises, and its delay RC is emptied while phase is low, so
  every cycle starts it from zero.

D_V and D_I run from their own third section of the analog rail (3 kohm into 250 pF of MOS
capacitance, about 9 mV of drop), apart from the buffer and the bias, so that their load steps
do not reach the two differentiators.

The switches in series with R_F do not meet the rule that a switch stays under 1% of the
resistance in series with it at slow_cold. The split switch (0.42/0.15 NMOS with a 0.42/0.35
LVT PMOS) measures 941 kohm at V_REF (0.565 V on a 1.33 V rail), and that is why D_V reads 41 to
58% high at slow_cold. Switches of 2/0.15 LVT NMOS with 2/0.35 LVT PMOS measure at most
40.8 kohm from 0.56 to 1.05 V and brought D_V within -0.95 to +2.9% at every corner, but the
charge they leave at D_V's release does not scale with the signal, and D_I then read -116% at
typical, 20 uW (Design failures, "Sensing chain, fifth pass"). So the small switches stay until
a switch with less charge for its conductance is found. Note also that the simulator applies
about 0.035 fF/um of poly capacitance to res_high_po at w = 0.35 um (an AC run of one 500 um
resistor read 17.4, 21.4 and 13.6 fF at typical, slow_cold and fast_hot), a quarter of what the
kit's parameter files suggest. C_k is still sized from the larger figure.

| cell | tau | C_S | R_F | R_F C_FB | R_S | input R | OTA pair, mirror | C_C, ends on |
|---|---|---|---|---|---|---|---|---|
| D_V | 2.5 us | 1 pF | 2.5 Mohm, fsw 0.4 | 0.5 us | 20 kohm | 1 kohm | 8/1, 8/1 LVT | 6 x 6 um, held output |
| D_I | 10 us | 3.3 pF | 3 Mohm, fsw 0.2 | 1.2 us | 60 kohm | 10 kohm | 40/2, 4/6 LVT | 8 x 8 um, OTA output |

The 1 mV forced into D_I's park path moves D_I by 1.005 and 1.03 mV at 20 and 100 uW (sense bench,
typical, CI run), where a park off the summing node would multiply it by C_S/C_FB.

## Signal levels

From the sense bench at typical in the CI run, with the pump at the code that holds the bench
cell near V_MPP and the last cycles of a 24-cycle run. The ideal D_V is tau_D1 times the
fitted slope of V_IN, the ideal D_I comes from the cell current's slope and curvature.

| light | D_V - V_REF | ideal | D_I - V_REF | ideal | D_V slope at D_I's release | ideal |
|---|---|---|---|---|---|---|
| 20 uW | 25.5 mV | 25.6 mV | 3.16 mV | 3.05 mV | -0.36 mV/us | -0.27 mV/us |
| 100 uW | 104.9 mV | 100.3 mV | 40.9 mV | 59.8 mV | -3.78 mV/us | -3.90 mV/us |

The 50 uW point has not been run in the sense bench. D_I reads 1.04 times its ideal at 20 uW
and 0.68 times at 100 uW (the last cycle shown; the row takes the worst of the last six), and it
reaches 90% of its converged value in 6 pump cycles. At 100 uW most of the shortfall is the
chain's timing itself: a first-order model of the chain with these release edges, fed with the
simulated V_IN, reads 34 mV there, because D_I averages a curvature that grows over its window
and D_V is still climbing from its held value (Design failures, "Sensing chain, fourth pass").

## Reference

V_REF comes from an NMOS diode at 200 nA and is copied onto the V_REF line by a flipped follower
with 2 uA of pull-up: XMf1r shifts the diode down by one V_SG, XMf1 shifts it back up and XMf2
shunts. A scratch deck with ideal bias currents put its output conductance at 110 to 200 uS at
1 kHz (the plan aimed at 300 uS). V_REF is 0.43, 0.50 and 0.56 V at fast_hot, typical and
slow_cold (startup bench, signoff sim of an earlier state of this design), and it moves by 2.2 uV
at 20 uW and 14 uV at 100 uW inside the sensed window (sense bench, typical, CI run).

## Decision core

Each divider has two V-I converters and the seven-MOSFET, one-resistor current divider of the
reference paper (section II.C). A converter is a five-transistor amplifier that holds the top of a
poly resistor at the input pin while the bottom sits on the reference pin, so the resistor carries
only the difference. A 20 nA bleed keeps its pass device conducting at zero input and is taken off
its copy again. The amplifier's load is shorter than the pass devices, so that both have the same
V_SG at zero input, where the numerator signal is smallest. In the core, Q1 carries I_NUM, Q2 the
fixed 200 nA I_BIAS, Q3 I_DEN and Q4 (two copies of Q3) the output, so I_OUT = 2 I_NUM
I_BIAS/I_DEN. The follower that the loop through y waits on carries the fixed I_BIAS, which keeps
the loop stable over the whole input range.

| divider | num | den | R_NUM | R_DEN | R_OUT | output at the 20 uW MPP |
|---|---|---|---|---|---|---|
| V | D_V - V_REF | V_IN | 2 Mohm | 5 Mohm (copy 1/2) | 1.7 Mohm | 101 mV |
| I | D_I - V_REF | D_V - V_REF | 0.25 Mohm | 0.5 Mohm | 0.95 Mohm | 113 mV |

Divider I's output resistor would be 1.06 Mohm for the ideal ratio, and 0.848 Mohm balances the
two dividers on ideal inputs at the 20 uW MPP, because they differ by about 25% there. It is
0.95 Mohm, set in the whole circuit at typical: at 0.848 Mohm the loop took no step toward
V_MPP from 12% above it at 20 uW (Design failures). On the ideal inputs divider I now reads
11.7% high at typical, 10.7% at slow_cold and 8.9% at fast_hot (divider bench, CI run), and this
trim stands in for the chain's D_I error. Most of the remaining transfer error
(divider_transfer) is the translinear core's factor, which falls by half over divider I's
numerator range for a reason not yet found.

The comparator has a PMOS-input preamp with a gain of about 3.5 on the analog rail, an equalizer
that clears its memory after each decision, and a PMOS-input StrongARM with an SR latch on V_CTRL.
Its offset is found by bisection in its bench.

## Offsets from the kit's matching constants

The constants come from `models_global.spice` of the kit (sigma of a pair's threshold difference
is the constant times sqrt(2/WL)): 3.36, 5.46, 5.86 and 10.89 mV um for nfet_01v8, nfet_01v8_lvt,
pfet_01v8 and pfet_01v8_lvt. The signals are those at the 20 uW MPP.

| contributor | devices | sigma | signal | share |
|---|---|---|---|---|
| D_I OTA | pair 40/2 LVT NMOS 0.86 mV, mirror 4/6 LVT PMOS 3.1 mV x 0.4 | 1.5 mV | 3.05 mV | 50% |
| divider I numerator converter | pair 8/2 LVT NMOS 1.9 mV, load 2/3.2 LVT PMOS 6.1 mV, copies 2/4 LVT PMOS 5.4 mV (about 3 nA of the 20 nA bleed, 0.75 mV at the input) | 6 mV | 3.05 mV | about 200% |
| D_V OTA and divider V numerator | 2.7 and 3.5 mV; 1.9 and 6 mV | 7.7 mV | 25.6 mV | 30% |
| comparator | measured over 8 samples (comparator bench, CI run) | 2.4 mV | 100 mV | 2.4% |

Only the comparator meets its 11%. The D_I path and both dividers are an order of magnitude off,
so threshold_mismatch cannot pass with these sizes. The converters need loads of about 100 um2
of standard-VT PMOS and larger signals, which is the next step after the chain converges.

## Current budget

The control current measured by the steady bench is the current that the selector passes into
V_CTRL: 11.96 uA at typical and 1.6 V, against 13 uA (CI run). The analog part, from the cells'
bias ratios, is about 10 uA (bias and V_REF 2.6, buffer 2.3, D_V 1.4, D_I 1.4, dividers 2.0,
comparator 0.4); the rest is the clock generator, the pump drivers, the logic buffers and the
selector. The CI run of commit c466228 gave 15.2 uA. Which of the changes since (the
differentiators' switch drive, D_I's Miller capacitor, the divider's bleeds) saved the 3.3 uA has
not been broken down.

## What is not working yet

At typical the loop steps toward V_MPP from 12% off on both sides at 20 and 100 uW, the
threshold lies at +0.59, -0.95 and -2.7% of V_MPP at 20, 50 and 100 uW, and the first decision
after a wake-up is right (CI run), but the corners decide on one side whatever V_IN is. At slow_cold D_V
reads 41 to 58% high and D_I up to 5 times its value, because D_V's release transient has not
settled by the sample (CI run). After a wake-up V_CM settles with a time constant of about 13 us, so D_V
reads low and creeps through the first decisions, and at 100 uW from below the held D_I reads
-3 to -5 mV where it should be about +8 mV (scratch copies of the wake runs, typical): divider I
sits near 1 mV at the first decision. A
faster start of V_CM that keeps its filtering of the string's noise is the next step, then the
corners of D_V's settling, then the converter offsets. Divider I's output resistor is still the
whole-circuit trim set while D_I read 2.2 times its value at 20 uW (CI run of c2a56ee).
`signoff/pending` lists every
row with its figure from the CI run.
