# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures come from the
bench or scratch run named in the entry, at typical unless a corner is given.

## Bias

- **The slow corner stopped with "Pclm not positive".** A pfet_01v8 of L = 20 um is outside the
  model's range at ss. We keep L at 10 um or less.
- **V_REF spread from 0.23 to 0.53 V over the corners.** It came from an LVT PMOS diode, whose
  threshold spreads widely. An NMOS diode fed with 100 nA gives 0.36 to 0.46 V.
- **The start-up pull-up drew about 100 nA while the reference ran.** The long PMOS stack was
  never turned off. Its gate now follows the NMOS gate line, which leaves about 1 nA.
- **The supply current read about 1 uA high right after PD release.** This was an artefact of
  trapezoidal integration on the start-up edge. With `method=gear` the same run gives 397 nA.

## OTA and differentiators

- **Loop phase margin of 31 and 13 degrees in the differentiators.** A 0.12 pF feedback
  capacitor put the feedback zero at the loop crossover. A larger C_FB moved the zero below it.
- **39 mV of D_V output offset at fast_hot.** The second stage had L = 0.5 um against L = 4 um in
  the mirror, so their thresholds differed. Matching the second stage to the mirror (W = 4,
  L = 2) left 3.4 mV.
- **The stability bench printed a phase margin of exactly 180 degrees.** A probe node named `pi`
  shadowed the constant inside the control block. The probe nodes were renamed.
- **The buffer rang although the stability bench gave it 69 degrees.** Its second pole (about
  20 uS into 1.3 pF) sat near the crossover, and a transient showed a damping ratio of about 0.35
  with 4 dB of closed-loop peaking. The loop-gain bench breaks the loop at a point that hides part
  of that pole. This is open: the transient is the figure to trust until the bench is mended.

## Sensing chain: three attempts at D_I

The sense rows compare D_V and D_I at the sample instant with tau_D1 dV_IN/dt and
tau_D1 tau_D2 d2V_IN/dt2 from the same run's V_IN. D_V meets its 5% at typical. D_I does not come
near its 35% in any of three attempts, so the rows stay open and the sensing scheme has to change.

1. **First cut (sense bench, typical).** D_V read -10 mV against +51 mV at 20 uW, and D_I sat
   300 to 400 mV off. The blank switch shorted the summing node to V_REF with C_S still attached,
   so C_S dumped its charge into V_REF every cycle. The OTA hold left stage 1 open-loop through
   the blank, so it ran to a rail and kicked the held node at release. Kit decoupling written
   with `mult=` was a single unit, so V_REF had 1.4 pF instead of 40 pF (see below).
2. **Second cut (sense bench, typical).** C_S and R_F are now parked at V_REF during the blank,
   the OTA hold was dropped, the loop stays closed, and D_V's release moved to 1.85 us because
   V_IN is still moving from the phase-1 charge sharing at 1.2 us. D_V then met its row
   (-1.9% at 20 uW, +1.6% at 100 uW), but D_I read -44.6 mV against +3.0 mV at 20 uW and -184 mV
   against +69 mV at 100 uW. At the other corners D_V was 14% off.
3. **Third attempt (chain replay decks with a recorded V_IN, typical).** A faster buffer, a
   monotonic buffer settle and a shorter R_F C_FB halved the D_I error (-19 mV at 20 uW, -89 mV at
   100 uW) and cost the D_V loop its phase margin (40 degrees).

The cause is the same in all three. D_V holds its output through the transfer and must then
settle a real step of the cell current (about 2.5% at 20 uW, 10% at 100 uW). D_I differentiates
D_V again with tau_D2 = 10 us, so the slope that D_V still has when D_I is released 1.15 us later
reaches D_I multiplied by 10 us. With about 2 MHz of OTA bandwidth in the circuit the best D_V
time constant is about 0.6 us, which leaves roughly twice the allowed D_I error at 20 uW even for
an ideal loop (linear estimate, not a run). Passing would take a time constant near 0.3 us,
released by 1.6 us, or about 2.5 uA in the D_V OTA. The parked R_F also pushes 10 to 40 nA into
V_REF during the blank, which moves D_I by about 2.5 mV at 20 uW.

The scheme changed afterwards (the second chain below), keeping the 4 us pump cycle.

## Divider and comparator

- **Standard PMOS would not turn on.** A pfet_01v8 needs about 0.9 V of V_SG at 10 to 30 nA, more
  than a 1.35 V rail leaves. Every analog PMOS is a pfet_01v8_lvt.
- **+3.4 mV of V-I converter error at a 2 mV input.** The finite-gain errors of the two end loops
  added. Each loop amplifier now takes a copy of its own converter current as its tail, and the
  error fell to 0.22 mV at 5 mV.
- **Mirror ratios off by 45% and drifting with current.** Ratios were set by different widths in
  weak inversion. They are now made from one unit device.
- **The first translinear core missed its transfer by 43% (divider bench).** It was an NMOS
  source-coupled loop whose devices sat at drain voltages from 0.2 to 1 V, so drain-induced
  barrier lowering broke the translinear product. The fix is recorded with the divider's second
  cut below.
- **The comparator hung metastable for microseconds.** Its bench ran with the default time step,
  which skipped over the regeneration. The bench now limits the step.
- **Comparator decisions came out wrong at the default tolerance.** With reltol = 1e-3 the solver
  error on the 1.5 V internal swings is as large as a 1 mV input. The comparator bench runs at
  reltol = 1e-4. Two real faults turned up on the way: the latch loaded o1 and o2 unequally
  depending on its state (two inverters now stand in front of it), and the resets overlapped the
  tail at the falling clock edge (the resets now come from a delayed clock).
- **The StrongARM kicked the divider outputs by several hundred mV (rcc_core threshold run).** The
  divider outputs are megohm nodes, and the input pair's source swings by about 1 V at every
  strobe. With 0.5 pF added on each output the kick was smaller but had not decayed by the next
  strobe. A preamp on the analog rail now takes the kick on its own loads, biased from the
  divider's 100 nA diode. Its first loads were standard NMOS diodes at 0.62 V, which left the
  PMOS input pair with no drain-source voltage and inverted the decision. Wide LVT diodes at
  0.3 V fixed that.
- **Divider V oscillated at about 140 kHz with constant inputs (rcc_core threshold run).** Its
  translinear core had -10 to -17 degrees of margin: the x and z gates sat below the follower
  crossover with 32 fF on b and c. 288 fF on b and c and 200 fF on y give 65 to 79 degrees at all
  corners.
- **Divider I's numerator converter oscillated with held inputs.** Both resistor ends were driven
  by current sources, so the common mode saw only capacitance and the two loops formed an
  undamped double integrator. Drain-to-gate MIM capacitors on each pass device damp it.
- **Divider V's denominator loop had 3 degrees of margin.** The 12 Mohm resistor's end
  capacitance put a pole near 44 kHz. The same drain-to-gate capacitor fixed it.
- **The dividers settle in 10 to 20 us, not 1.5 us, and do not start cleanly from zero.** Their
  loop crossovers are 15 to 100 kHz at nA currents. This is open. The sampled inputs change little
  from cycle to cycle while tracking, so the loop still sees the right ratios, but the wake rows
  suffer.

## Kit and simulator

- **Capacitors and MOS devices written with `mult=` were a single unit.** The kit's device
  subcircuits use `mult` only in the mismatch term. `m=` multiplies, and every array now uses it.
  C_IN, the rail capacitor and the bias decoupling were all wrong before.
- **Width ratios were off by up to 60%.** The kit's parameter bins change at W = 7 um and at L = 4
  and 8 um. Ratioed devices now stay in one bin, with a unit of 8 um at L = 6 um.
- **BSIM4 stopped at ss with "Pclm not positive"** for W = 0.42 um, L = 20 um. Lengths stay at
  12 um or less.
- **The clock generator's divide-by-two skipped or doubled toggles at time steps above 5 ns.**
  ngspice crossed the clock edge in one step, so the toggle loop raced through. A latch pair with
  an RC non-overlap worked at 2 and 5 ns steps only, which made a 110 us whole-circuit run take
  15 CPU minutes. The pair phase now comes from mppt_ctrl, which counts clocks anyway, and the
  clock generator only decodes it. A scratch run of the clock generator with the phase from a
  source kept every edge within 15 ns of its place at 10, 20 and 50 ns steps at all three corners,
  and the benches now run at 20 ns steps.
- **The co-simulated controller voided runs with "time reversal in Icarus Shim VPI".** ngspice
  advanced Icarus on a CLK edge, then took back the analog step around it, which Icarus cannot
  follow. Moving the decision read to the middle of phase 1 did not help, and neither did a zero
  or a 10 ns output delay of d_cosim. Clocking mppt_ctrl from CLK delayed by about 170 ns (a poly
  RC in the top level) cut a 60 us wake run from 12 reversals to 2. The remaining ones still void
  the run under signoff, and this is open.
- **mppt_ctrl's falling-edge registers stayed unknown in co-simulation.** The bench released
  RST_N at 0.5 us, before the first CLK edge, and the asynchronous reset never saw an edge of its
  own, so phase started as X and never toggled. The benches now hold RST_N low across the first
  CLK rise and fall. A reset test that fails on any unknown output is still to be written.
- **A measure in a deck did not see a row's parameter.** signoff reads `{0.12*side}` but not
  `{1 + 0.12*side}` as using `side`, because the expression holds spaces. Expressions that use a
  row's parameter are written without spaces.

## Pump, clock generator and selector

- **RC delays came out 2.5 to 3.5 times too long.** An L = 4 um detector slewed slowly, and
  res_high_po puts about 18 fF per mm of poly capacitance on its ends. An L = 1 um detector and
  MIMs resized for the poly capacitance fixed it.
- **V_CTRL fell to 0 V during a 1 us ramp at slow_cold (startup bench).** The pass-gate inverter,
  powered from V_OUT, opened V_CTRL onto the empty storage, and the nA-biased comparator's
  reference lagged and flipped the decision back. The inverter now runs from the switched well and
  a keeper PMOS holds the pass gate.
- **The startup bench's operating point was singular at slow_cold** with the storage at 0 V. It
  starts from `uic`.
- **The pump bench missed the worst top-plate excursion.** Its measure started at 1 us, after the
  restart transfer. Measured from 0, typical top_over_mv rose from 103 to 147 mV.

## Sensing chain, second design

Each entry names the run; "scratch" decks were run with plain ngspice on a copy of a signoff
run's netlist, at typical.

- **A 30 Mohm R_F for D_I gave 11% of the wanted D_I.** The poly's own capacitance is about
  0.14 fF per kohm at w = 0.35 um, so the resistor was an RC line of about 130 us, and at every
  park it emptied. R_F now stays at 3 Mohm or less and tau comes from C_S.
- **The held D_V dropped by 30% at release (scratch, ideal buffer).** The OTA's Miller capacitor
  sat on the OTA output, which the park drives to V_REF, so at release stage 1 had to swing with
  it and pulled the held node down through the loop. The Miller capacitor now ends on the held
  node (a `comp` pin of the OTA), and the release step fell to about 2 mV of 26.
- **The held D_V followed D_I's summing node while parked.** D_I's 10 pF input capacitor was
  larger than everything else on the floating node. C_S for D_I is now 3.3 pF behind 10 kohm, and
  D_V has a 0.5 pF hold capacitor.
- **D_V read a transient instead of the slope at D_I's release (scratch).** The buffer still
  carried the phase-1 charge-sharing step, with a 1 mV tail, when D_V was released at 1.55 us.
  The release moved to 0.6 us after phase rises.
- **The D_V release time drifted from 1.8 to 1.56 us over eight cycles (clock generator
  scratch).** Its RC was slower than the gap between phase pulses and never emptied. An NMOS now
  empties it while phase is low.
- **The parked loops had 20 to 38 degrees (stability bench).** With C_S on the OTA output in
  unity gain, the second stage could not drive it. R_S between the summing node and the OTA input
  takes C_S out of the loop; with 20 and 60 kohm and larger Miller capacitors every state has 51
  degrees or more at all three corners. The cost is a gain error of R_S C_S/(R_F C_FB).
- **Floating R_F at both ends while parked made D_I worse (sense, typical).** A floating RC line
  does not keep its gradient, it evens out, and the line's charge stepped the summing node at
  release. R_F is tied to the OTA output again.
- **D_I converges in about 16 pump cycles (sense, typical).** Each window restarts the D_I loop
  from rest, and with a 0.8 us window and a loop time constant of about 1.5 us a window moves it by
  only 10 to 20% of the remaining error. This is open, and it is what the function, threshold and
  wake rows miss by.
- **D_I reads 1.9 times its value at 20 uW and 0.7 times at 100 uW (sense, typical).** After
  three recorded attempts at the release schedule (D_I windows from 2.4, 2.8 and 3.19 us, each at
  20 and 100 uW, scratch) the best was the present one. sense_di stays listed.
- **The analog rail and the bias took 11 us to come up after a 1 us ramp at slow_cold, and V_REF's
  40 pF another 10 us (startup).** V_REF has 20 pF now and is driven by a 1.2 uA follower.
- **Cutting control current broke D_I (whole signoff run).** The buffer's second stage at 1.2 uA
  instead of 1.8, the V_REF follower at 1.2 uA instead of 2 and a 7 um Miller capacitor for D_V
  (to keep 45 degrees) turned D_I to -1.2 mV against +3.05 mV at 20 uW and -3.6 mV against
  +59.7 mV at 100 uW. The slower buffer and D_V left a release transient larger than the slope.
  The currents went back, and control_current stays listed at 15.2 uA.
- **"Timestep too small" in a pump driver stopped a steer run at 88 us.** Gear integration cured
  that run but stopped two others in the cell model and a gate, so it was taken out again. The
  failing steer run passed once the chain changed; the cause is not found.

## Sensing chain, third pass

"Scratch" decks were run with plain ngspice on a copy of a signoff run's netlist, at typical;
"sense" is `signoff sim ... sense --corner typical`.

- **D_I converged over 16 pump cycles because its OTA was slow, not because of its window
  (scratch).** With the 20 x 20 um Miller capacitor on the held node the D_I loop crossed over
  near 0.9 MHz. The capacitor now ends on the OTA output (the differentiator's `drive` and
  `comp` ports) and is 8 x 8 um; D_V keeps it on the held node. D_I reaches 90% in 9 to 10 cycles
  (sense) and the D_I loop has 53 degrees at typical and 48 at fast_hot (stability).
- **D_I read about 0.23 D_V on top of its signal (scratch, 20, 50 and 100 uW).** A fit of D_I
  against D_V and the true slope over the three light levels gave a gain of 0.28 on the signal and
  0.23 on D_V. The cause was R_F's own poly capacitance (about 0.14 fF/um), charged from the held
  output while parked and dumped into the summing node at release. R_F in xhigh_po, 7.5 times
  shorter for the same resistance, took D_V's slope at D_I's release from -0.62 to -0.23 mV/us
  against -0.27 ideal at 20 uW (sense), but that model failed (below), and R_F is high_po again.
- **The park and output switches overlapped for a few ns at each edge (scratch).** Both were
  driven from one inverter pair, so the OTA output briefly drove the held node and its own input
  at once. A poly-RC delay and four kit gates now drive them break-before-make.
- **A kit delay cell (dlygate4sd3_1) printed "Fatal" model lines at slow_cold.** It was dropped
  for the poly-RC delay above.
- **Doubling tau_D2 made D_I worse (scratch).** D_I fell further behind its ideal value, because
  the loop's feedback factor at release falls with it.
- **The threshold sweeps stepped the code inside the sensed window (thresh, scratch).** The deck
  moved the code in the middle of phase 1, and D_I jumped by up to 440 mV. The steps now fall
  200 ns after a pair's CLK rise, as mppt_ctrl moves the code, with a 17.2 us lead-in before the
  first.
- **The first decisions after wake followed D_I's start-up (wake, steer).** VALID now rises 20
  clocks after the synchroniser instead of 16.
- **R_F in xhigh_po failed twice (whole signoff runs).** First, its voltage-coefficient
  expression overflowed at the operating point ("out of range for ^") in 11 runs; a 10 Tohm
  shunt on every node cured those, but a shunt of 1 Tohm stopped steady at slow_cold with
  "Timestep too small" and one of 10 Tohm stopped a wake run at fast_hot. Then a steady run at
  slow_cold printed an efficiency of 360%: its analog rail had climbed to 4.3 V, and a scratch
  rerun with every node saved showed D_V's ten R_F units at -1025 to +780 V. The model's
  resistance turns negative at large voltages across a unit, and the solver settled there. R_F
  is high_po again, with its poly capacitance and the kick it gives D_I, and no shunt is set.
- **The clean macro of the ripple deck did not repeat the thresh run (whole signoff run, typical,
  100 uW).** Its V_IN followed the thresh run's within 1 mV, but it said "above" at every
  decision, where the thresh run turned at +1.4%. A scratch rerun with the comparator nodes saved
  showed the comparator deciding cleanly on what it was given, and divider I at 116 mV against
  2.9 mV at 23 us and 319 mV against 266 mV at 27 us. D_I at 100 uW is set mostly by D_V's
  release transient (D_V's slope at D_I's release is -2.0 mV/us against -3.9 ideal), and the
  second macro's edges move the solver's steps through that transient. This is open with D_I.
  The ripple deck now runs one macro twice, clean and then with the ripple altered in, which
  also cuts its cost: 3.1 minutes a run at typical (`signoff sim`), against 5.7 minutes a run
  for the two-macro deck in the whole signoff run before.
- **A wake run at fast_hot (20 uW, from above) stopped at 56 us with "Timestep too small" at the
  bench cell's node (whole signoff run).** The cell was a B-source exponential, which Newton can
  overshoot. The same deck ran with rshunt at 0, 1 and 100 Tohm, and with the cell as a diode
  element (fixed at 27 C, the same law within 0.02%) at 10 Tohm (scratch). The bench cell is now
  that diode.
- **D_I reads 0.67 of its value at 20 uW and 0.40 at 100 uW (sense, typical).** Probing the
  100 uW run showed two causes. At release the summing node moves by about -1 mV (1.44 mV of OTA
  offset and 0.29 mV across R_S while parked, against 0.6 to 0.9 mV while sensing), and the held
  output moves by that times 1 + C_S/C_FB, about 9.3, from 24.0 to 13.1 mV within 0.3 us. The
  pull of the OTA output toward its parked level (24 to 9 mV in 100 ns) is mostly recovered, but
  its dip of the summing node kicks D_V through C_S by about 2 mV. Second, D_V is still settling
  from its own release inside D_I's window: an ideal first-order D_I of 1.2 us fed with the
  simulated D_V reaches only 40.7 mV against 59.8 mV at 100 uW.
- **Recorded attempts at D_I's gain (scratch copies of the sense netlists, typical, scored with
  the sense post; parked phase margin at typical and fast_hot).** More D_I OTA current (tail and
  second stage twice, about +1.2 uA): -53% at 100 uW, -19% at 20 uW. R_S of 20 kohm: -34% at
  100 uW, but 31 and 28 degrees parked. R_S of 20 kohm with a 10 x 10 um Miller capacitor and more
  second-stage current: -40 to -50%, 52 to 58 degrees. R_F C_FB of 0.6 us: -66%. R_S of 30 kohm
  with 0.4 uA more: -36% at 100 uW but +60% at 20 uW, 46 to 50 degrees; with 0.8 uA more -34% and
  +73%. Hold capacitor 0.25 to 2 pF or a 30 kohm input resistor: no better. Every setting that
  brought 100 uW inside 35% overshot at 20 uW or lost the parked margin, so D_I stays as it was,
  and sense_di stays listed. The next step is D_V's settling inside D_I's window and its
  isolation from D_I's release kick, before R_S is lowered. The Miller capacitor of D_I on the
  held node (as in D_V) gave -54% and -65% with 26 to 32 degrees parked.
- **Divider I's output resistor, set on ideal inputs, left the 20 uW threshold outside the sweep
  (thresh, typical).** With xhigh_po R_F and D_I a third low at 20 uW, 0.95 Mohm instead of
  0.848 gave thresholds of +0.6%, +3.6% and +1.5% at 20, 50 and 100 uW, and 0.90 Mohm none at
  20 uW (`signoff sim`, B-source bench cell). With R_F back in high_po, D_I reads high at 20 uW
  and the 20 uW sweep says "above" down to -6% with either value. At 0.848 Mohm the loop then
  took no step toward V_MPP from 12% above it at 20 uW and the first decision after wake at 100 uW
  was wrong (`signoff sim` steer and wake, typical; the 100 uW steer run from above also stopped
  with "Timestep too small" in a pump driver), while 0.95 Mohm gave 3 and 4 steps and every
  wake decision right at typical (whole signoff run). The resistor stays at 0.95 Mohm as a
  whole-circuit trim at typical.

## Sensing chain, fourth pass

"Scratch" runs are plain ngspice on a copy of the `signoff sim ... sense --corner typical` run
folder with one netlist edit each, scored with the sense post over the last six cycles; D_I is
given at 20 and 100 uW against 3.05 and 59.8 mV.

- **D_I read 6.3 to 6.7 mV at 20 uW and 40 mV at 100 uW.** A first-order model of the chain
  (D_V of 0.6 us and D_I of 1.2 us, parked and released at the bench's edges, fed with the
  simulated V_IN) reads 2.5 and 34 mV; the same model fed with the simulated D_V reads 13 mV at
  20 uW. So the error at 20 uW is in D_V's waveform inside D_I's window, not in D_I. Taking D_I's
  input from an ideal copy of D_V (a diagnostic only) made D_V's slope at D_I's release -0.272
  against -0.274 mV/us and D_I 4.1 and 47 mV. Most of D_V's error was therefore its own slow
  recovery from release, made slower and larger by D_I's 3.3 pF on its output.
- **Measured and ruled out (scratch).** An ideal analog rail left D_I at 20 uW unchanged (the
  50 uV steps of the rail at each release are not the cause). Removing either sample-and-hold,
  or adding input-side dummies to them, left D_I within 0.5 mV of where it was. D_V's hold
  capacitor at 2 and 4 pF, its second stage at twice the current, D_I's input resistor at 50 and
  150 kohm, a PMOS source follower between D_V and D_I (0.5 and 1 uA), a Kelvin park of D_V on its
  summing node, and D_I's C_S at 6.6 and 10 pF each moved 20 uW and 100 uW apart or both away.
- **R_F's poly charge at release.** While parked, R_F ran from the OTA output, which sits at
  V_REF, to the summing node, so at release its own capacitance (0.35 pF in D_V, 0.42 pF in D_I)
  had to charge to the held level through the held output and the summing node, a kick
  proportional to the signal. R_F now runs from the held output and is split by a small switch
  that opens while parked. With the switch at mid-line the kick changed sign (D_I -0.44 and
  22 mV); its place, the fraction fsw of R_F on the output side, was set at 0.4 in D_V, with
  R_F C_FB of D_V at 0.5 us instead of 0.6, and 0.2 in D_I (scratch trials of fsw 0.2 to 0.45 in
  each): D_I 3.06 and 39.4 mV, D_V -0.4 and +4.6%. The sense bench then gave di_err_pct +3.9
  and -31.7% and dv_err_pct -0.4 and +4.6% (`signoff sim`, typical), and D_I reaches 90% in 6
  cycles instead of 8. The stability bench gives 50 degrees or more in every state at the three
  corners.

- **With D_V's R_F C_FB at 0.35 us and fsw 0.5 the first decision after wake was wrong at 20 uW
  from below (`signoff sim` wake, typical).** That setting, near the damping the architecture
  asks for, gave D_I +20% and -12% in scratch sense runs and thresholds of +1.7, -2.0 and -2.7%
  (thresh, typical), but divider I was still falling from its start-up value at the first
  decision. R_F C_FB of 0.4 us with fsw 0.45 gave the same pair of wake results, and 0.45 us
  with fsw 0.45 the same as 0.5 us with fsw 0.4, as did fsw 0.35 at 0.5 us (`signoff sim` wake,
  typical): the first decision at 20 uW from below and divider I at 100 uW from below trade
  against each other, because both are read while the chain still settles from the wake (next
  entry). D_V stays at 0.5 us and fsw 0.4, where that decision is right and divider I at 100 uW
  from below sits near 1 mV at the first decision (wake_divider_i, listed).
- **D_V read low and crept for tens of microseconds after wake (scratch copies of the wake runs,
  typical, D_V, D_I and V_CM saved).** V_CM rose from 0.744 to 0.767 V between 42 and 58 us at
  20 uW, settling with a time constant of about 13 us, and the buffer puts twice its slope on
  V_IN's: about 6 mV off D_V at 50 us. With V_CM's 1.4 pF capacitor left out (a diagnostic only)
  D_V at 100 uW from below settled by 40 us and the held D_I came out positive (9.8 mV at 56 us,
  against about 8 mV ideal), where it had read -3 to -5 mV. The capacitor stays: it filters the
  3.9 Mohm string's noise, which the two differentiators raise with frequency (about 0.8 mV rms
  on D_I with it, estimated from 4kT/R, the capacitance and both R_F C_FB, and about 5 mV with
  0.3 pF). A faster start of V_CM is open.

- **A bypassed V_CM filter did not start V_CM faster (scratch copy of the wake run, typical,
  20 uW from below).** The string was moved to its own node, a second 7.8 Mohm string that
  carries no current and the 1.4 pF capacitor filtered it into V_CM, and a switch across the
  filter closed for the first 20 us after PD release (a 100 nA copy charging 2.9 pF into a
  long-channel inverter). While the switch is closed the capacitor hangs on the string node, so
  that node rose with the same 13 us as before (0.51 V at 18 us, 0.70 V at 36 us against 0.76 V)
  and V_CM then lagged it through the filter; the first decision was wrong at 20 uW from below and
  divider V had not started at 20 uW from above. It was taken out. A faster start needs the level
  itself from a lower impedance while it starts, and a ratio of currents or resistors that sets it
  brings the mirror mismatch (about 6% sigma for the 2/8 LVT devices from the kit's constant) into
  the level at the end of the start.

- **A start-up follower made V_CM settle by 12 us, but the first decision at 20 uW from below
  was then wrong (`signoff sim` wake, typical, and a scratch copy with the chain saved).** The
  string alone set its node within a few us; a second 7.8 Mohm string with no current and the
  1.4 pF filtered it into V_CM, and a single-stage follower (0.3 uA, off after a 25 us timer)
  charged the capacitor at the start. V_CM held within 0.3 mV from 24 us on and D_V sat at 23
  to 24 mV from 27 us, and divider I had started in all four runs. But at 20 uW from below the
  held D_I was still falling from the pump start's transient at the first decision (8.7 mV at
  51 us against about 3), and divider I, at 410 mV, still lagged it, so the decision said
  "above". D_I's R_F C_FB at 0.8 us instead of 1.2 did not change that decision and took D_I at
  100 uW to -36% (sense, typical). Both were taken out before a whole signoff run; the follower is
  the start of the V_CM fix, and D_I's recovery from the pump start is the next cause to take.

## Divider, second design

- **The nine-MOSFET core took 10 to 20 us to settle and did not start by the first decision.** It
  ran at 3 to 7 nA. The second core runs its translinear loop at 200 nA of bias.
- **The converter amplifier had 1.5 to 1.9 mV of systematic offset (scratch DC).** Its pass
  device's V_SG differed from the amplifier's diode by about 75 mV, and the input pair saw it as a
  drain-voltage difference. A pass device of the diode's size cut it to 0.05 mV at the design
  current.
- **The output oscillated at about 1 MHz (scratch).** With I_BIAS in Q1 the loop through y was
  faster than the follower at low numerator currents. I_BIAS now runs in the follower device Q2,
  which keeps that loop's speed fixed.
- **The denominator converter oscillated by 400 mV peak to peak.** The 5 Mohm resistor and its
  capacitance made a second low pole. Its compensation capacitor now runs from the pass gate to
  the resistor end (Miller) instead of to the supply.
- **Start-up took over 40 us.** From power-up y sits at vdda and only the numerator current walks
  it down. A long PMOS pulls y down while b is at ground, and a 25 nA bleed keeps each converter
  conducting at zero input.
- **The translinear product was 40% high (scratch DC).** Q1 to Q4 at L = 1 um saw different
  drain voltages. At L = 2 um the error is about 24%, the same in both dividers, and the
  remaining 31% imbalance between the dividers is taken out by divider I's output resistor.

## Divider, third pass

DC sweeps are scratch decks of divider I alone with the bench's 100 nA mirror; the other figures
are from `signoff sim ... divider` at the corner given.

- **Divider I's output fell to 8 mV at D_I - V_REF = 1.75 mV in the whole circuit (thresh
  scratch, typical, 20 uW), where a dead zone of the numerator converter was suspected.** Its DC
  sweep showed no dead zone but 1.84 nA into y at zero input (about +0.45 mV of input): 0.69 nA
  of amplifier offset, because the bleed is 19.9 nA while the amplifier's load carried 25 nA, and
  about 1 nA from the pass and bleed copies, whose drains sit at 0.33 and 0.5 V. The load is now
  3.2 um long against the pass devices' 4 um, for equal V_SG at zero input, and the zero-input
  current fell to 0.61 nA. The same sweep gives 76 mV at 1.75 mV, so the whole-circuit collapse
  is the slow response of y at a small numerator current, not a DC error.
- **Start-up at slow_cold did not finish within 38 us.** With y's capacitor at 6 x 6 um instead
  of 14 x 14 um it takes 23.5 us (20.3 at typical, 16.9 at fast_hot), and the step responses
  show no ringing beyond 1%. The loop's phase margin with the smaller capacitor has not been
  measured.
- **The translinear core's factor out/(I_y/I_c) falls from 0.64 to 0.33 as I_y goes from 0.5 to
  40 nA at I_c = 39 nA (scratch, ideal sinks).** Four times wider or L = 4 um devices and half the
  bias current hardly change it. The cause is not found, and it is most of divider_transfer's
  29.5% at typical.

## Comparator, second design

These are from the comparator bench while it was built, at the corner given.

- **A standard-VT StrongARM pair took 75 ns (typical).** Its gates sit near 0.4 V. An LVT pair
  (W = 10, L = 2) fixed it.
- **The preamp pair had 80 mV of V_SD at fast_hot with 50 mV inputs.** With its well on vdda
  instead of its own source, the body effect raises V_SG by about 0.15 V, and V_SD is 174 mV or
  more.
- **Wrong decisions at fast_hot with 10, 2 and 1 ns step limits.** With a strong tail the decision
  took about 2 ns inside the clock edge and the solver stepped across it. The tail is weak now and
  the bench clock's edges come in 0.5 ns pieces.
- **6.4 mV of trip shift one strobe after a 20 mV input.** The preamp's positive-feedback loads
  saturated. An equalizer clears the preamp outputs after each decision, and the shift is 0.28 mV.
- **The bench printed a stale delay after a failed measure.** Placeholder values now make a
  missing measure fail the delay.

## CI time

- **A deck with only .meas lines had no place for `set num_threads=1`.** A control block with just
  that line does not stop ngspice from running the deck's analysis, so steady, powerdown and
  startup carry one. A `[spice] init` line in the configuration made every co-simulated run lose
  its controller ("mismatched XSPICE/co-simulator input counts: 12/0") and was taken out.
- **The same design took 141.9, 142.8 and 166.4 CPU minutes in three whole signoff runs on this
  8-core machine**, the last one with nothing else running. Most of a whole-circuit run is
  device evaluation at about five Newton iterations a step. A 30 us piece of the thresh deck took
  24.0 s with the default sparse solver and 19.2 s with KLU (scratch, the same 1959 steps), and
  the stability bench gave the same margins to four digits with either, so KLU is set for every
  run. Neither the diode cell nor the divider's smaller y capacitor changed the step count.

## Threshold sweep at slow_cold

- **The held D_I read -5 to -12 mV over the whole 20 uW thresh sweep at slow_cold, where the
  sense bench reads +5.8 mV.** One scratch copy of the thresh run (circuits of commit 7d14857)
  saved D_I's rail, its summing node and the held levels, and a second copy held V_CTRL at 1.4 V
  from an ideal source as a diagnostic. With V_CTRL held, D_I still read -4 to -13 mV, within a
  few mV of the first run, so the pump's load on the rail is not the cause at this point. The rail
  inside D_I's window moved 0.05 mV in both runs and in the sense bench alike. The summing node
  stood 1.0 to 1.5 mV above V_REF against 0.9 mV in the sense bench. Two things add up instead.
  D_I takes 15 cycles to reach 90% at slow_cold (6 at typical) and starts the run at about
  -110 mV, so after the 41 us first step it still reads -5 mV where the sense bench has +1 mV at
  the same time. Then each code step leaves V_IN settling toward its new level with a time
  constant near 15 us, and that settling has a curvature of its own of the sign that D_I reads as
  negative: a 40 mV step gives about 0.18 mV/us2, or -4 mV through tau_D1 tau_D2 = 25 us2,
  against a signal of +6 mV. Fix: a D_I signal of 12 mV or more with convergence in fewer cycles
  (TILLER architecture, Accuracy at the corners), and a sweep whose decisions are counted only
  after V_IN has settled in each step.

## Sensing chain, fifth pass

Scratch runs are `signoff sim` of copies of the sense deck and the differentiator with one change
each. The figures of the tau 5 and 30 us chain come from one sense and stability run of that
chain at the three corners, with the bias and divider of the same hour.

- **D_V read 41 to 58% high at slow_cold.** The R_F split switch (0.42/0.15 NMOS with a 0.42/0.35
  LVT PMOS) measured 941 kohm at 0.565 V on a 1.33 V rail, and the NMOS-only park switch 210 kohm
  there and above 1 Gohm from 0.7 V (scratch sweep). 2/0.15 LVT NMOS with 2/0.35 LVT PMOS measure
  at most 40.8 kohm from 0.56 to 1.05 V, under 1% of R_F, and with them D_V read -0.95 to +2.9% at
  the three corners and both light levels.
- **The simulator applies a quarter of the poly capacitance of the kit's files.** One 500 um
  res_high_po at w = 0.35 um read 17.4, 21.4 and 13.6 fF at typical, slow_cold and fast_hot in an
  AC run of the resistor alone, 0.035 fF/um at typical against 0.138.
- **With tau_D1 = 5 us and tau_D2 = 30 us, D_I missed its row at four of six points, and at
  typical too.** D_I read -17.4 mV against +19.0 mV at 20 uW and 63 against 372 mV at 100 uW at
  typical. The larger switches carry five times the charge, and what they leave at D_V's release
  does not scale with the signal: D_V's slope at D_I's release was 1.7, 0 and 3.8 mV/us off at
  typical, slow_cold and fast_hot, against a 0.56 mV/us signal at 20 uW, and tau_D2 multiplies
  it. Every deterministic error at D_I was above 0.3 mV at every corner (the release step times
  1 + C_S/C_FB alone was 11 to 292 mV). In the whole circuit at typical this chain took no step
  toward V_MPP from 12% above at 20 uW, and thresh found no threshold at 20 uW and +10.8 and
  +9.7% at 50 and 100 uW (scratch, with the dividers still scaled for a tau ratio of 4).
- **The same switches at the old tau of 2.5 and 10 us broke D_I at typical as well.** sense_dv
  was met at all three corners, but D_I read -116% at typical, 20 uW, where the 0.42 um switches
  read +22% (scratch sense runs at three corners). The switch charge for each unit of conductance
  is what has to change, so the chain stays as it was at tau 2.5 and 10 us and sense_dv and
  sense_di stay listed.
- **Dummy size moves the release kick but not its corner spread.** Dummies of 0.5, 0.75 and 1.0
  of the switch width moved D_V's slope at D_I's release at typical from +2.0 to -0.02 and
  -2.08 mV/us. At 0.85 of the width D_I read -26% at typical but +91% at slow_cold and +97% at
  fast_hot (20 uW).
- **R_F's split point has a balance, but the switch charge moves it with the corner.** At release
  a charge at a point of R_F leaves through the summing-node end in proportion to its distance
  from the output, so the line alone puts no net charge on the summing node with the split 0.577
  of the way from the output. Measured, D_V's best split was 0.44 at typical and about 0.5 at
  slow_cold, and each 0.05 of split moved D_V's slope at D_I's release by 2.7 mV/us at 20 uW.
- **At tau 5 and 30 us, D_I's park kicked D_V.** Parked, D_I's drive sits at D_I's level and
  is tied to its own input, so the 40/2 pair slews, D_I's summing node rises by up to 25 mV and
  C_S pushes D_V's held output by up to 20 mV (scratch probe, slow_cold). A 20/1 pair did not
  change it. R_S of 150 kohm took D_I at slow_cold, 20 uW from +282 to +145% but at 100 uW from +4
  to -36%.
- **A faster D_V loop helped D_I but lost the parked margin.** With C_C at 4 um and a stronger
  second stage D_I read -22 and -32% at typical, 20 uW, and the parked D_V loop had 30 to 35 deg
  (42 to 46 deg with C_C at 5 um). A 2 pF hold capacitor on D_I took its release step from -76 to
  -24 mV at typical, 100 uW, but D_I read no better, and a Miller capacitor ending on the held
  output gave 30 to 38 deg parked. All were reverted.
- **Kept from this pass:** D_V and D_I on their own third rail section (3 kohm, 250 pF), and a
  sense bench that measures tau from copies of R_F and C_S in the same run, sets its code from the
  pump equation at each corner, and prints each deterministic error at D_I. With the chain of
  tau 2.5 and 10 us these kept the typical rows: function 4, 3, 4 and 4 steps, track 99.1%, and
  thresholds of +0.9, -0.9 and -2.3% (scratch whole-circuit runs at typical).
- **Next:** a switch with less charge for its conductance at V_REF (a bootstrapped gate, or an
  NMOS on a gate above the rail), or a replica differentiator released at the same edges whose
  signal-free kick is taken off D_V before D_I sees it.

## Bias, V_CM start

- **V_CM's 13 us came from the string itself (bias bench).** With the 1.4 pF left out (a
  diagnostic only), the string top settled within 1 mV 15.4 us after release at typical, limited
  by the core. With the capacitor, V_CM took 86, 97 and 76 us at typical, slow_cold and fast_hot.
  Any filter that hangs on the string shares its 7.8 Mohm, and a 3.9 Mohm filter behind the string
  was slower still (about 40 us). So the 1.4 pF comes off the string while the bias starts, and a
  follower with an LVT pair charges it to the string top.
- **Switching the follower off kicked V_CM by about 20 mV (scratch, typical).** The input
  device's gate charge went into the string when the tail stopped. The input gate has its own
  switch now, and the tail is switched at its gate.
- **A slow boost edge nearly stopped the core (scratch, ff models at 70 C).** The tail switch and
  its pull-down were both half on for 20 us and drained vgn until V_CM fell by 450 mV. A latch on
  the timer node and two inverters give every switch a sharp edge.
- **Open LVT PMOS switches leaked into the string at fast_hot (scratch).** A 1.8 mV bump on V_CM
  lasted about 60 us. Every switch that stays open is an NMOS with a half-size dummy now, and the
  two fg switches are sequenced, because both on at once pulled vgn down by 34 mV.
- **XMip's 320 um2 made up most of vgp's load and slowed the core (bias bench).** It is now
  1.9/2 with four copies on vgp (15 um2), and the start-up sensor XMs2 is one unit. The follower's
  tail of 3/4 instead of 6/8 keeps I_BIAS at 83.9 nA 20 us into the 1 us ramp at slow_cold, where
  6/8 gave 46 nA.
- **The follower's offset is left to decay through the filter.** It is +0.8, +1.1 and +1.7 mV at
  typical, slow_cold and fast_hot (bias bench). At the ss_rc_low crossing (ss, 1.4 V, 0 C,
  resistors and capacitors low) the timer ends at 12 us, before the core has settled, and V_CM
  takes 25.7 us (listed in the crossings).
- **V_REF's impedance stayed tied to its current (AC runs, three attempts):** XMip counts of 8,
  12 and 20, XMf2 widths of 8, 16 and 40 um and XRa lengths of 0.55 to 2.2 mm; a 100 or 200 nA
  sink beside XRa; XMip at L = 2 and 4. None lowered the impedance at 100 kHz with less current,
  and with less current it rose to 13 to 24 kohm. sense_vref stays listed.
- **The follower's start-up nodes stopped the whole circuit's operating point at slow_cold, so
  the follower was taken out again.** With the follower in, V_CM and V_REF came within 1 mV 16.8,
  17.6 and 18.5 us and 3.9, 4.1 and 3.9 us after release (bias bench at typical, slow_cold and
  fast_hot), and the whole signoff run of that design kept every typical row (threshold +0.89,
  -0.88 and -2.28%, track 98.9%). But its wake runs at slow_cold, 20 and 100 uW from below,
  stopped at t = 0 with "Too many analog/event-driven solution alternations": the operating point
  with PD high did not settle against the controller. A PD clamp on the follower's switch node
  cms mended 20 uW, a second on its mirror node fm moved the failure to 100 uW from above, and the
  committed bias ran all twelve wake runs. So the bias stays as it was, wake_divider_i stays
  listed, and the follower comes back with an operating point that is defined node by node while
  PD is high (three attempts recorded here).
- **Inside the macro V_CM still drifts after 20 us.** At typical, 20 uW from below, V_CM moved
  3.4 mV between 16 and 56 us after release, following the analog rail as it recovered from 1.341
  to 1.397 V (whole-circuit wake run). The bias bench's rail does not reproduce that recovery.

## Divider, fourth pass

The core's device came from a gm/ID sweep of 40/4 candidates over 0.5 to 200 nA at 0.3 V of
V_DS (doc/tables/gmid_core.csv, made by `make tables`). nfet_01v8 stays flat, from 26.8 to 24.5
at typical, 29.4 to 26.7 at slow_cold and 23.4 to 21.6 at fast_hot between 2 and 200 nA.
pfet_01v8 falls from 25.0 to 17.4 and needs 0.71 to 1.01 V of V_SG, and pfet_01v8_lvt falls from
25.2 to 18.8 and leaks at fast_hot. The figures below are from scratch divider benches of an
uncommitted design at the corner given.

- **An NMOS copy of the seven-transistor core oscillated (typical).** Its loop through y runs at
  the speed of I_NUM, while its follower runs on the fixed I_BIAS, and at 175 nA against 25 nA
  the loop through y was the faster one. A source-coupled core (Q1 and Q3 on one gate, Q2 and Q4
  on the other) has a single loop and replaced it.
- **Core drains moved the current by about 1.3% per 100 mV** for a 20/4 nfet_01v8 at 10 nA, and
  L = 8 was no better. All four core devices now sit under identical cascodes from one bias.
- **The numerator converter lost about 4 mV at small inputs.** Its copy ran at 0.38 V of V_SD
  against 0.6 to 0.95 V at the pass units. Cascodes on the pass, copy and bleed units, with L = 4
  cascodes and L = 8 loads, took divider V from 17% to 3.4% and divider I's converter from 19% to
  3.1%. A cascoded output mirror took its share from 5.6% to 0.9%.
- **Divider I's core read 10%, because its denominator current (up to 175 nA) ran far from
  I_BIAS (25 nA).** An 8:1 split of the denominator put it at 2.5 to 87 nA and 6.2%.
- **The new core reached divider_transfer of 6.0, 6.4 and 12.6% (typical, slow_cold, fast_hot)
  against 28 to 30%, but settled in 8.5, 8.8 and 6.3 us and started in 33.9, 35.8 and 23.8 us.**
  After a D_I step the converter's gate moves for about 1.5 us before the output, and then the
  core's loop overshoots by 8% and rings. A smaller converter capacitor, doubled tails, a larger
  capacitor on the core loop or smaller pass devices moved settling only between 6.6 and 9.2 us,
  and 2/4 pass units made the two loops oscillate together near 500 kHz. Because the committed
  divider meets divider_startup at every corner, the new core did not land. At fast_hot its 12.6%
  comes mostly from the output mirror at the smallest outputs (+7%), likely LVT PMOS leakage.
- **Its offsets are still over 11% of the 20 uW signal** from the kit's constants: about 21% for
  divider I and 14% for divider V, most of it the pass-against-copy match of the numerator
  converter with its 25 nA bleed and the single-unit copies of I_BIAS and of the output mirror.
- **At the present chain's tau ratio of 4 the new core's divider I does not start within the
  wake sequence.** At the 20 uW MPP it carries 1.5 nA of numerator and 6.5 nA of core
  denominator current, and its gate node g1 (about 0.5 pF) charges on that 6.5 nA: at typical
  divider I took 118 us to come within 1% of its operating point (scratch, inputs held). Its
  core loop crosses at 21 to 28 kHz with 69 to 74 deg (loop-break AC runs at the three corners).
  A 3 x 3 loop capacitor raised the crossover to 67 kHz at 40 deg but the output railed during
  start-up, and a 4:1 denominator split charged g1 twice as fast but left 28 deg and a 10 us ring.
  Divider V's denominator converter had 6 to 8 deg near 470 kHz at all three corners, which is
  the 500 kHz ringing above. More current density at the MPP would break the inversion limit at
  the top of the range, so the input range or the tau ratio has to change first. Note also that
  the divider bench judged start-up against its own late output, which called a divider that
  had not started met. A bench that judges against the DC operating point is the first step of
  the next pass.

## Time step

- **At typical and 20 uW the loop stepped away from V_MPP once the time step was fine enough.**
  The whole-circuit decks capped the step at 50 ns and the sense bench at 20 ns, and no deck had
  been checked by halving its step on a figure that reads D_I. With the code held 4.5% below
  V_MPP at 20 uW the held D_I read 2.10, 3.09, 4.44 and 4.54 mV at 50, 20, 10 and 5 ns, and the
  steer deck from 13% below V_MPP gave 4 steps toward V_MPP at 50 ns but 2 at 10 and at 5 ns
  (scratch copies of the decks of commit 7876b20, typical, only the step changed). D_I is made of
  release kicks and recoveries, and how large they come out depends on how finely the solver
  resolves them: the 20 ns sense run shows point-to-point ringing of the trap rule on D_I's
  summing node after its release, which the 5 ns run does not. Fix: every whole-circuit deck and the
  sense bench run at 10 ns with a 1 ns print step, where halving the step moves D_I by 2 to 6%
  (TILLER design, "Time step"), and the thresh and ripple sweeps went from six code steps to four
  to pay for part of it.

## Sensing chain at the 10 ns step

The scratch runs are `signoff sim` of copies of the sense deck at 10 ns, and of the whole
macro's thresh and steer decks at 10 ns with the four-step sweep, with one change each. At 10 ns
the committed chain reads D_I at +65% and -24% at typical (20 and 100 uW), +67% and -7% at
fast_hot and +20% and -110% at slow_cold, and D_V's slope at D_I's release is -0.58 mV/us
against -0.28 mV/us ideal at typical, 20 uW.

- **D_V's release moves D_V for more than a microsecond (typical, 20 uW, waveforms of the
  buffer output, D_V's drive and summing node saved).** The buffer output has settled 1.9 us
  into the pair, and tau_D1 d2V_IN/dt2 has reached its ramp value by 2.3 us, but D_V falls by
  0.86 mV in the first 100 ns after its release at 1.78 us and climbs back over 1.2 us, so at
  D_I's release D_V still moves at twice its ideal slope. Ideal switches in place of D_V's park,
  output or R_F split switch in turn (a diagnostic only) left that slope at -0.57 to -0.89 mV/us,
  so switch charge alone is not the cause. Parked, the OTA output sits at V_REF while the held
  output stands at the signal, so at release the output node's charge is shared with the drive
  node's few tens of fF, a kick in proportion to the level.
- **First attempt: larger hold capacitors, against that charge sharing.** D_V's hold capacitor
  at 2 pF brought D_V's slope at D_I's release from -0.58 to -0.42 mV/us, but D_I read +75% and
  -20%. With D_I's at 4 pF as well, D_I read +10% and -55% at typical but +160% and -22% at
  fast_hot and -163% and -175% at slow_cold, and in the whole macro at typical the steer deck gave
  1, 2, 4 and 4 steps toward V_MPP (20 uW from below and above, 100 uW from below and above) and
  thresh +7.0, -0.7 and +4.9% at 20, 50 and 100 uW. D_I at 2 pF read +49% and -36%. Not landed.
- **Second attempt: D_V's R_F split set again at the converged step.** The split fsw moves the
  release kick of R_F's own charge. Over 0.35 to 0.55, D_I at 20 uW went from +99 to -54% at
  typical but from +54 to +100% at fast_hot, and at slow_cold from +139 to -383%, where D_V
  itself reads 28% high through the split switch's 941 kohm. At fsw 0.45 the whole macro at
  typical met the main function (3, 3, 3 and 4 steps toward V_MPP) and gave thresholds of +3.2,
  -2.5 and -2.1%. But the split that keeps the worst error over the three corners smallest is
  the committed 0.40 (D_I within +67% and -110% there, against +78% and -139% at 0.45, and D_V's
  slope error at D_I's release 110% of its ideal at worst against 162%), so 0.45 would be a
  choice from typical alone. fast_hot's error hardly moves with the split (D_V's slope at D_I's
  release -0.61 to -0.82 mV/us against -0.32), so a second cause acts there. Not landed.
- **Third attempt: the split switch under 1% of R_F at every corner.** With 2/0.15 LVT NMOS and
  2/0.35 LVT PMOS in both R_F lines D_V came within -3.5 to +2.2% at all three corners, but D_I
  read -355 to -1068% at 20 uW at typical and slow_cold (fsw 0.40 to 0.50) and +96 and +124% at
  fast_hot (fsw 0.40 and 0.45), because the larger switches' charge drives D_V's slope at D_I's release to +1.0 to
  +2.6 mV/us. The fifth pass saw the same at the coarser step. Not landed.
- **What follows.** Each attempt moves a release kick whose balance changes with the corner,
  and D_I at 20 uW is the small difference of those kicks. The chain has to stop relying on that
  balance: the parked OTA output held at its output's level, or a release kick that does not
  depend on the corner, before the split or the switches are set again.
