# TILLER design

Figures marked "CI run" come from the clean-clone CI run of commit 9335cbf, the run behind the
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

## Time step

Every whole-circuit deck and the sense bench cap the transient step at 10 ns and give ngspice a
1 ns print step, which also sets the first step after each breakpoint. D_I at 20 uW is a
few mV, and it is made of release kicks and held levels that depend on how finely the solver
resolves each switch edge and the recovery after it, so a coarse step moves D_I by as much as its
own size. The step was chosen by halving it until the held D_I at 20 uW moved by less than a
tenth of itself. The runs are scratch copies of the decks of commit 7876b20 at typical with only
the largest step changed (D_I - V_REF in mV):

| run | 50 ns | 20 ns | 10 ns | 5 ns | 2.5 ns |
|---|---|---|---|---|---|
| code held at 40, 20 uW, V_IN 4.5% below V_MPP (whole circuit, held D_I over 160 to 200 us) | 2.10 | 3.09 | 4.44 | 4.54 | |
| sense bench, 20 uW (D_I at the sample) | | 3.89 | 5.22 | 5.02 | 5.17 |
| steer, 20 uW from below (held D_I over 80 to 100 us, with xtrtol=7) | 0.40 | | 3.21 | 3.04 | |

All of these ran with a 1 ns print step. From 10 to 5 ns D_I moves by 2 to 6%, and from 20 to
10 ns by 30 to 45%. The print step matters too: with 10 ns for both steps the steer deck's D_I
before VALID came 13% above the 5 ns run's, and its third vote went the other way (3 steps toward
V_MPP instead of 2), while a 1 or 2 ns print step kept D_I within 6.5% and gave 2, as the 5 ns run
does, at no extra CPU time (scratch steer runs, typical). A 20 ns step with a
reltol of 1e-4 came within 3% of the converged sense figure but cost twice the CPU time of the
10 ns step, and gear integration or a trtol of 1 at 20 ns did not converge (3.44 and 4.67 mV in
the sense bench). The 10 ns step costs about 1.5 times the CPU time of the 50 ns step with three runs at once
(steer, 276 against 188 s), and about 2.8 times in the CI run with eight at once (CI time). `make timestep` reruns a held-code case at 20, 10 and 5 ns
(`benches/timestep.sp`, the code whose ideal equilibrium is 4.5% below V_MPP). On the circuits
of commit 7876b20 it read 2.94, 4.34 and 4.29 mV, with V_IN 5.7% below V_MPP.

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
  of c2a56ee). fsw is 0.4 in D_V and 0.2 in D_I, set in the sense bench (Design failures,
  "Sensing chain, fourth pass"). At the 10 ns step D_V's split was swept again from 0.35 to 0.55
  at the three corners, and 0.4 still keeps the worst D_I error over them smallest (Design
  failures, "Sensing chain at the 10 ns step").
- The park and output switches are driven break-before-make from a poly-RC delay of about 5 ns
  and four kit gates, so the OTA never drives its own input and the held node at once.
- The D_V park ends 0.6 us after phase rises, and its delay RC is emptied while phase is low, so
  every cycle starts it from zero.

D_V and D_I run from their own third section of the analog rail (3 kohm into 250 pF of MOS
capacitance, about 9 mV of drop), apart from the buffer and the bias, so that their load steps
do not reach the two differentiators.

The switches in series with R_F do not meet the rule that a switch stays under 1% of the
resistance in series with it at slow_cold. The split switch (0.42/0.15 NMOS with a 0.42/0.35
LVT PMOS) measures 941 kohm at V_REF (0.565 V on a 1.33 V rail), and that is why D_V reads 14 to
28% high at slow_cold (CI run). Switches of 2/0.15 LVT NMOS with 2/0.35 LVT PMOS measure at most
40.8 kohm from 0.56 to 1.05 V and brought D_V within -0.95 to +2.9% at every corner, but the
charge they leave at D_V's release does not scale with the signal, and D_I then read -116% at
typical, 20 uW (Design failures, "Sensing chain, fifth pass"), and -355% at the 10 ns step. So the small switches stay until
a switch with less charge for its conductance is found. Note also that the simulator applies
about 0.035 fF/um of poly capacitance to res_high_po at w = 0.35 um (an AC run of one 500 um
resistor read 17.4, 21.4 and 13.6 fF at typical, slow_cold and fast_hot), a quarter of what the
kit's parameter files suggest. C_k is still sized from the larger figure.

| cell | tau | C_S | R_F | R_F C_FB | R_S | input R | OTA pair, mirror | C_C, ends on |
|---|---|---|---|---|---|---|---|---|
| D_V | 2.5 us | 1 pF | 2.5 Mohm, fsw 0.4 | 0.5 us | 20 kohm | 1 kohm | 8/1, 8/1 LVT | 6 x 6 um, held output |
| D_I | 10 us | 3.3 pF | 3 Mohm, fsw 0.2 | 1.2 us | 60 kohm | 10 kohm | 40/2, 4/6 LVT | 8 x 8 um, OTA output |

The 1 mV forced into D_I's park path moves D_I by 1.005 and 0.87 mV at 20 and 100 uW (sense bench,
typical, CI run), where a park off the summing node would multiply it by C_S/C_FB.

## Signal levels

From the sense bench at typical in the CI run. The bench sets the pump code from the pump
equation at each corner, which leaves V_IN 1.2% below V_MPP at 20 uW and 3.0% below at 100 uW,
because the pump draws a little more than the ideal equation. The ideal D_V is the measured tau_D1
(2.55 us, from copies of R_F and C_S in the same deck) times the fitted slope of V_IN, and the
ideal D_I comes from the cell current's slope and curvature with the measured tau_D2 (10.2 us).

| light | D_V - V_REF | ideal | D_I - V_REF | ideal | D_V slope at D_I's release | ideal |
|---|---|---|---|---|---|---|
| 20 uW | 25.7 mV | 26.1 mV | 5.22 mV | 3.17 mV | -0.58 mV/us | -0.28 mV/us |
| 100 uW | 105.3 mV | 102.3 mV | 47.3 mV | 62.2 mV | -4.35 mV/us | -3.97 mV/us |

The bench also prints each deterministic error at D_I. At 20 uW and typical, D_V's slope error
at D_I's release is worth +3.1 mV at D_I, the summing node stands 1.16 mV off V_REF, the release
step times 1 + C_S/C_FB is -2.8 mV and D_I's pull on D_V is 0.37 mV, against a signal of 3.2 mV.
Each should be under 0.3 mV, and only V_REF's curvature (0.03 mV) and the rail (0.08 mV) are. D_I
reaches 90% of its converged value in 5 pump cycles at 20 uW and 6 at 100 uW. These are the
figures at the 10 ns step. At the old 20 ns step the same bench read D_I at 3.89 mV (20 uW), which
looked far better than it was.

## Reference

V_REF comes from an NMOS diode at 200 nA and is copied onto the V_REF line by a flipped follower
with 2 uA of pull-up: XMf1r shifts the diode down by one V_SG, XMf1 shifts it back up and XMf2
shunts. A scratch deck with ideal bias currents put its output conductance at 110 to 200 uS at
1 kHz (the plan aimed at 300 uS). V_REF is 0.43, 0.50 and 0.56 V at fast_hot, typical and
slow_cold (startup bench, signoff sim of an earlier state of this design), and it moves by 2.0 uV
at 20 uW and 18.4 uV at 100 uW inside the sensed window (sense bench, typical, CI run).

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

A source-coupled NMOS core was tried against the divider_transfer row. Its device came from
the gm/ID sweep in `doc/tables/gmid_core.csv` (nfet_01v8 stays between 26.8 and 24.5 from 2 to
200 nA at typical, where both PMOS types fall to 17 to 19), and it brought the transfer error to
6.0 to 12.6%, but it settled and started too slowly to land (Design failures, "Divider, fourth
pass").

## Threshold and ripple benches

The thresh bench steps the pump code through four values whose ideal equilibrium holds V_IN at
+10, +3, -3 and -10% of V_MPP, 24 us apart after a 41 us first step, and counts the decisions of
the last 12 us of each step against the cycle-mean V_IN of the window each decision rests on. The
threshold is interpolated where the share of "above" crosses one half, so a threshold outside
plus and minus 10% gives no figure. Four steps instead of six keep the sweep at 113 us, which
pays for the 10 ns step. The array limits the low side: at 100 uW and fast_hot code 127 holds
V_IN only about 2% below V_MPP. Note that each step leaves V_IN settling with a time constant near
15 us at 20 uW, and that settling has a curvature of its own that D_I reads, so the first
decisions of a step lean toward "below" (Design failures, "Threshold sweep at slow_cold").

The ripple bench runs the same sweep twice on one macro, first clean and then with a square of
plus and minus 50 mV at 1 MHz on the storage node, which is driven through 1 ohm without its
capacitor so that V_CTRL carries the ripple whole. The square is locked to the pump cycle, so its
phase matters. `make ripple-phases` sweeps eight phases, and the deck picks each corner's worst
phase by its supply. The sweep at typical (`signoff sim signoff/tiller.toml ripple --corner
typical --at ripple_phase=0,...,7` on commit 984756f) gave these shifts, in % of V_MPP, where
"none" means that the rippled run took one side over the whole sweep, then from +15 to -15% at
a 50 ns step:

| phase, eighths of 1 us | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| 20 uW | 2.97 | 1.24 | none | 5.02 | none | none | none | 9.16 |
| 100 uW | 2.52 | 2.57 | 1.20 | 0.71 | none | none | 3.09 | none |

Phase 4 (the square rising 1.5 us after a pair's CLK rise) gives no threshold at either light,
so CI runs it at typical. At slow_cold and fast_hot the clean runs find no threshold either, so
the sweep was not run there and those corners run phase 0 until the chain decides right there.
The spread over the phases is far larger than the review's 0.3 to 0.7% estimate for the filtered
rail, which points at the paths on V_CTRL (the sample and delay gate drivers and the comparator
latch) rather than at the analog rail.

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
V_CTRL: 12.37 uA at typical and 1.6 V, against 13 uA (CI run). The CI run of commit 9e8a39f gave
12.15 uA with the same circuits at the 50 ns step, and that of commit 28c38f6 11.96 uA. The third
rail section draws no current of its own, and the difference has not been broken down. The analog part, from the cells'
bias ratios, is about 10 uA (bias and V_REF 2.6, buffer 2.3, D_V 1.4, D_I 1.4, dividers 2.0,
comparator 0.4); the rest is the clock generator, the pump drivers, the logic buffers and the
selector. The CI run of commit c466228 gave 15.2 uA. Which of the changes since (the
differentiators' switch drive, D_I's Miller capacitor, the divider's bleeds) saved the 3.3 uA has
not been broken down.

## What is not working yet

At typical and 100 uW the loop steps toward V_MPP from 12% off on both sides and tracks at 98.4%
(CI run). At 20 uW from below it takes only two of its first four steps toward V_MPP, then holds
and steps away, so function_typical is not met. The threshold at typical lies at -2.14% of V_MPP
at 100 uW and -6.09% at 50 uW, and at 20 uW every decision says "above" from +9 to -10.6%. These
figures come from the 10 ns step. The 50 ns step that the decks had before read D_I at 20 uW at
about half its converged value, and the typical figures it gave (a main function met from both
sides, thresholds within 2.3%) do not hold.

The cause is D_I's accuracy. At 20 uW and typical D_I reads 5.2 mV against 3.2 mV, and its
deterministic errors are of its own size, D_V's slope at D_I's release (twice its ideal) the
largest. That slope comes from D_V's release kick, whose balance between R_F's own charge, the
switch charge and the charge shared between the parked OTA output and the held output moves with
the corner. Three attempts at the 10 ns step did not land (Design failures, "Sensing chain at the
10 ns step"). D_V's split at 0.45 met the main function and the thresholds at typical, but the
three corners choose 0.40. Larger hold capacitors and split switches under 1% of R_F each moved
the error between the corners without shrinking it. The next step is a release that does not rest
on that balance, for example a parked OTA output held at its output's level.

At slow_cold the loop does not settle. Every vote steps the code down, from 67 at VALID to 53 at
the end of the settle run, so track_corners has no figure there. At slow_cold D_V reads 14 to 28%
high, because the switch that splits R_F has 941 kohm of on-resistance at V_REF, and the corners'
decisions still take one side in most runs. fast_hot finds a threshold at 20 uW (-0.69%) and none
at 50 and 100 uW.

Fifteen of 24 mismatch samples find a threshold, from -9.5 to +6.0% of V_MPP (CI run). That is
what the offsets from the kit's constants predict, since the D_I path and divider I's numerator
converter are far over their 11% share. No ripple run finds a threshold: only the clean run at
typical, 100 uW has one, and its rippled run decides the wrong way round. A source-coupled NMOS
divider core brought divider_transfer to 6.0 to 12.6% but settled and started too slowly to land,
and a V_CM follower that starts V_CM within 20 us stopped the whole circuit's operating point at
slow_cold (Design failures). `signoff/pending` lists every row with its figure from the CI run.
