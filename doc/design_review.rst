Design review
=============

The plan was read by reviewers who had no part in it, with only the requirements and the plan in
hand. They worked concrete cases by hand and in small numerical models, and no circuit was
simulated at that stage. A second reading of the plan added cases 12 to 16, and a review of the
first transistor circuit added cases 17 to 32, and a review of the circuit that tracks at
typical (sense runs at the three corners, divider runs with the core alone, ripple runs with the
ripple applied in other ways) added cases 33 to 49, and later bench runs added cases 50 and 51.
The table keeps each
fault in our own words, with what we did about it and the run or test that shows the fix. A run
named here is a bench of ``signoff/tiller.toml`` at the corner given; "not built yet" means the
part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 1
     - fatal
     - With a transfer at both clock edges, a 10 us differentiator on a 4 MHz OTA has about 10
       degrees of margin at 250 kHz. At 20 uW the D_V strobe read a few mV instead of about 100,
       D_I had the wrong sign, and the code ran to a rail.
     - One transfer every two clocks. D_V is blanked through the transfer with its input
       capacitor parked on a V_REF dummy and its OTA held. D_I is released at the middle clock
       edge, and sample-and-holds feed the dividers.
     - sense bench (D_V and D_I against the same run's V_IN), stability rows, thresh
   * - 2
     - fatal
     - At 20 uW and code 16 a 140 ns transfer tail put a second derivative at the strobe four
       times the cell's own curvature. At 190 ns D_I changed sign.
     - Sensing starts 200 ns after phase 2, D_I a microsecond later. Phase 2 lasts about
       0.87 us against an R_on C of 150 ns per switch pair, with LVT PMOS on the V_IN side.
     - sense bench, pump bench
   * - 3
     - fatal
     - slow_cold, 100 uW, V_OUT 1.4 V and V_IN at V_OC after power-down: a cross-coupled
       selector leaves the V_OUT pass device with 0.2 to 0.4 V of V_SG, so V_CTRL sags under
       7 uA.
     - A small comparator drives the pass gate to VSS when V_OUT is above V_IN. The
       cross-coupled pair only starts the rail.
     - startup rows (V_IN at V_OC, V_OUT 1.4 V, full control load), wake rows
   * - 4
     - serious
     - With one reference pin, divider V divides by V_IN - V_REF (+3.8% threshold at 20 uW);
       tied to VSS, divider I moves it by +11%.
     - Separate numerator and denominator reference pins on each divider.
     - divider bench, threshold rows
   * - 5
     - fatal
     - A 1 MHz, 100 mV supply ripple passes a microamp Miller OTA with about 12 dB of rejection
       and couples into V_IN through C_F in phase 2. A 2% shift allows only 3.7 mV at D_I.
     - The analog blocks run from an RC-filtered rail. Sensing happens in phase 1 only, where
       C_F hangs to ground.
     - ripple bench, ripple_shift (not met yet)
   * - 6
     - serious
     - Four codes off at 100 uW the cell already gives 99% of P_MPP, so a frozen loop passes the
       tracking rows.
     - Main-function rows from V_IN 12% off V_MPP at 20 and 100 uW: three of the first four
       votes must step toward V_MPP.
     - steer bench (function rows)
   * - 7
     - serious
     - Waking at the MPP code leaves V_IN within 3% of V_MPP, so a stuck comparator can score a
       right first decision.
     - Wake runs start from codes that put V_IN 8% or more above or below V_MPP, one run a side.
     - wake bench
   * - 8
     - serious
     - A light ramp at a fixed code reaches only -3.3% at code 16, and ramp drift biases every
       decision.
     - Superseded by case 13: the light is held and the code is stepped through four codes
       that bracket V_MPP by +-6%.
     - thresh bench, ``tests/test_measure.py``
   * - 9
     - serious
     - The D_I OTA offset (about 2 mV sigma) against a 13 mV signal gives -2.2% at 20 uW, and
       tau_D falls 24% at the low R/C corner.
     - Input pairs of 80 um2 (LVT, 40 um2 a side). D_I must stay at 4 mV or more at 20 uW at
       every corner.
     - threshold_mismatch and the sense rows (not met yet)
   * - 10
     - minor
     - At fast_hot with ripple a top plate 0.3 V above V_CTRL reaches 1.95 V, and a restart from
       V_OC doubles the overshoot.
     - Design for 0.2 V above V_CTRL and 1.95 V across any 1.8 V device.
     - pump bench (own rows)
   * - 11
     - minor
     - Strobing at the top of the ramp evaluates the cell half a ripple above its mean, -0.5%
       at 20 uW and -2% at 100 uW.
     - Kept in the chain error and measured by the threshold bench, which compares the
       threshold with the cycle-mean V_IN.
     - thresh
   * - 12
     - serious
     - The threshold bench took the zero crossing of the comparator's input difference, so a
       20 mV StrongARM offset (4.6% of V_MPP at 20 uW) never shows.
     - The threshold is the cycle-mean V_IN at which the latched comparator output changes, as
       the controller reads it.
     - thresh bench
   * - 13
     - serious
     - A light ramp at a fixed code finds a V_DI error at the wrong light level (33 uW instead
       of 20 uW), and a low threshold gives no crossing at all.
     - The light is held at the row's value and the code is stepped through the threshold. The
       crossing is interpolated on the cycle-mean V_IN.
     - thresh bench, ``tests/test_measure.py``
   * - 14
     - serious
     - Divider I converts V_DI and V_REF separately and subtracts 0.4 V with a mirror, so a 1%
       mirror error is 80% of the 5 mV signal at 20 uW.
     - Each V-I converter holds both ends of its poly resistor at the input and at its own
       reference pin, so the resistor carries only the difference and no pedestal is subtracted.
       At 5 mV the converter reads within about 0.25 mV (scratch run, typical). The mismatch
       figure is not met yet.
     - divider bench, threshold_mismatch (not met yet)
   * - 15
     - serious
     - Differentiated OTA noise at D_I is about 4 mV rms at 20 uW against a 5 mV signal, and
       neither a transient nor the model sees it.
     - Not built yet: a .noise budget of the chain at D_I feeds the model.
     - not built yet (model rows)
   * - 16
     - serious
     - At 1.6 V the pump cannot hold V_IN 8 to 12% below V_MPP at 100 uW (880 pF needed against
       600 pF), and not 12% below at 20 uW.
     - Still open. The steer bench's low side starts from the lowest V_IN that the loaded code
       holds, and the rows that need a lower V_IN stay listed.
     - steer and wake benches, ``signoff/pending``
   * - 17
     - fatal
     - V_REF fed both OTAs and took the parked C_S and R_F of both differentiators, so it rose by 0.6 to 2.7 mV in each blank and crept back during D_I's window; D_V then climbed at +5 to +25 mV/us where the true slope was negative.
     - Nothing switched touches V_REF: the differentiators park on their own summing nodes, and V_REF comes from a flipped follower. It moves 2.2 uV at 20 uW and 14 uV at 100 uW inside the window at typical, so the 5 uV aim is not met at 100 uW.
     - sense (vref_excursion_uv, row sense_vref)
   * - 18
     - fatal
     - A park node other than the summing node itself multiplies any difference between it and V_REF + V_OS by C_S/C_FB at every release.
     - Each differentiator parks on its own summing node: the OTA closes on its input, its output is cut from the held node, C_FB and a hold capacitor keep the output.
     - sense second run with 1 mV forced into D_I's park path (park_shift_mv, row sense_park): D_I moves by 1.005 and 1.03 mV
   * - 19
     - fatal
     - Phase 1 ended at the CLK rise while the holds still tracked, so C_F left V_IN inside the sample.
     - The holds track from 3.36 us and open at the CLK rise; phase 1 ends 100 ns later and phase 2 starts 30 ns after that.
     - clock generator scratch run at three model corners; sense
   * - 20
     - fatal
     - OTAs of about 2 MHz left D_I at a fraction of its value, and the bench measured only the light-load state.
     - The stability bench measures every loop in four switch states at all corners (50.3 degrees or more). D_I's Miller capacitor ends on its OTA output, and D_I reaches 90% in 6 pump cycles. R_F runs from the held output and is split by a switch while parked; D_I is within its row at typical (+3.9 and -32%) and open at slow_cold (sense_di).
     - stability; sense (di_cycles_90); wake_decision
   * - 21
     - serious
     - R_F C_FB of 0.3 to 0.4 us gave 25 to 43 degrees.
     - R_F C_FB of 0.5 us for D_V and 1.2 us for D_I, measured in every state (57.9 degrees or more for D_V). 0.35 us for D_V gave a wrong first decision after wake (Design failures).
     - stability_diff_v, stability_diff_i
   * - 22
     - fatal
     - Offsets with the kit's constants were as large as the D_I signal and the comparator's as large as the divider outputs.
     - The comparator now has a preamp of gain 3.5 and a 20 um2 StrongARM pair (2.4 mV sigma over 8 samples). The D_I path and the divider converters (about 6 mV sigma) are still an order of magnitude over their share (design notes); threshold_mismatch stays open.
     - comparator_offset_mismatch; threshold_mismatch
   * - 23
     - serious
     - Neither divider had started by the first decision after wake-up.
     - The divider runs its core at 200 nA of bias with a start-up device and converter bleeds; it starts in 16.9 to 23.6 us in its bench. In the wake runs both dividers have started by the first decision at typical and fast_hot, but not in 4 of the 8 runs at slow_cold.
     - divider_startup; wake_divider_v, wake_divider_i
   * - 24
     - serious
     - The divider core had nine MOSFETs where the specification names seven and one resistor.
     - Seven MOSFETs (Q1 to Q4, ME, MF, MIB) and the output resistor.
     - divider bench
   * - 25
     - serious
     - One rail section let about 2 mV of 1 MHz ripple reach the chain, which amplifies it about 22 times to D_I.
     - Two RC sections (6 kohm and 3 kohm, each into 500 pF). With 100 mV of ripple the 100 uW run at typical still says "below" over the whole sweep, so the shift is larger than the sweep and the row is open.
     - ripple_shift
   * - 26
     - serious
     - Headroom: the comparator's preamp pair had about 30 mV of V_SD at fast_hot, and the buffer output reached 0.1 V at slow_cold.
     - The preamp pair's well is on the rail, giving 174 mV of V_SD at fast_hot; V_CM is 0.74 V at 0 C, leaving the buffer output 0.35 V at the highest V_IN.
     - comparator_delay at fast_hot; stability operating points
   * - 27
     - serious
     - The 'tool:' rows blamed signoff for time-reversal lines that came from the RTL's 1 ps precision, and a stand-in script judged the rows.
     - mppt_ctrl at 1 ns precision; the stand-in is removed and signoff judges every whole-circuit run. No run of this design printed a reversal line.
     - steer, settle, wake under signoff run
   * - 28
     - serious
     - The settle post needed a light level that the track rows never set.
     - The deck writes its own light level into its waveform file.
     - track_typical
   * - 29
     - serious
     - The sense post fitted V_IN across phase 1's charge sharing and read the curvature 2.5 times low.
     - The slope comes from a fit of the undisturbed ramp only, and the curvature from the cell current, (dI/dV)(dV/dt)^2/I.
     - sense rows; tests/test_measure.py (a ramp charged by the bench cell, with a charge-sharing tail)
   * - 30
     - serious
     - CI took 65 minutes on 8 cores and about 290 CPU minutes for five benches.
     - Well and gate capacitance in the pump, no step limit in the startup bench, cheaper comparator and divider benches, fewer saved nodes; the CPU time of each bench is in the CI time table, from the CI run.
     - CI time table
   * - 31
     - minor
     - thresh stepped the code one way while V_IN and the dividers lagged by 13 to 20 us.
     - The code now steps 200 ns after a pair's CLK rise, as mppt_ctrl moves it, with a 17.2 us lead-in before the first step. The dividers settle in about 5.3 us, and D_I in about 6 pump cycles, so the first step of the 20 uW sweep still reads D_I's start-up.
     - threshold
   * - 32
     - serious
     - steady printed no efficiency (parameters in let lines) and stopped at t = 0 at 1.6 V.
     - Power and current come from B-source probes and .meas lines, and the run starts from charged rails; it prints efficiency_pct and control_ua.
     - efficiency, control_current
   * - 33
     - fatal
     - slow_cold: D_V read 41 to 58% high although it had settled. The switch that split R_F
       measured 0.4 to 0.9 Mohm at V_REF (0.565 V on a 1.33 V rail), 23% of R_F, and its share
       moved with the level. The NMOS-only park switch dropped 5 to 7 mV while parked.
     - Not fixed. 2/0.15 LVT NMOS with 2/0.35 LVT PMOS measure at most 40.8 kohm from 0.56 to
       1.05 V at slow_cold, under 1% of R_F, and with them D_V read -0.95 to +2.9% at every
       corner, but their release charge broke D_I at typical (-116% at 20 uW), so the 0.42 um
       switches stay and the row stays listed (design failures, sensing chain, fifth pass).
     - sense_dv and sense_di at slow_cold
   * - 34
     - fatal
     - D_I carried 3 mV at the 20 uW MPP against additive errors of the same size (summing node
       0.7 to 1.8 mV off V_REF at the sample, a release step of about 0.5 mV multiplied by
       1 + C_S/C_FB, and its release pulling D_V through 3.3 pF), so it read +96 and -22% at
       slow_cold and +84 and +3% at fast_hot.
     - Tried with tau 5 and 30 us and the larger switches: D_V's slope at D_I's release stayed
       1.7 to 3.8 mV/us off from switch charge that does not scale with the signal, and D_I
       missed at typical too. Not fixed; the chain stays at 2.5 and 10 us, and the sense bench
       now prints each deterministic error at D_I.
     - sense_di, threshold and function_corners at the corners
   * - 35
     - serious
     - thresh at slow_cold, 20 uW: the held D_I read -5 to -12 mV where the sense bench reads
       +5.8 mV.
     - A scratch copy with V_CTRL held ideal read the same, so the rail was not the cause there.
       D_I converged in 15 cycles from about -110 mV at the run's start, and each code step left
       V_IN settling with a curvature of its own worth about -4 mV at D_I (design failures,
       threshold sweep at slow_cold). D_V and D_I now have their own third rail section, and the
       larger D_I scales the signal against both.
     - threshold at slow_cold
   * - 36
     - fatal
     - divider_transfer 28 to 30% at every corner: the LVT PMOS core was not in weak inversion,
       its pairs ran a decade and more apart, and Q4's V_SD followed the output.
     - Not landed. The core's device came from a gm/ID sweep (nfet_01v8 stays at 24.5 to 26.8
       from 2 to 200 nA at typical). A source-coupled core of four 20/4 nfet_01v8 under equal
       cascodes with cascoded unit converters gave 6.0, 6.4 and 12.6%, but settled in 6.3 to
       8.8 us and started in up to 35.8 us, so it would have lost divider_startup.
     - divider_transfer at every corner
   * - 37
     - serious
     - Divider V was right at the 20 uW MPP only because two errors cancelled, and divider I's
       output resistor had been set in the whole circuit at typical to absorb the rest.
     - Not landed with the divider of case 36, which has unit copies and an output resistor that
       follows from the ratio. Divider I's 0.95 Mohm stays listed as a whole-circuit trim.
     - divider bench (balance at the MPP), threshold at the corners
   * - 38
     - serious
     - divider_settle 5.2 to 5.5 us, set by the numerator converter, whose pass stage gain near
       0.13 leaves its compensation capacitor unmultiplied.
     - Not fixed. The new core of case 36 settled in 6.3 to 8.8 us, limited by the numerator
       converter and the core's own loop ringing together.
     - divider_settle, divider_startup, wake_divider_v and wake_divider_i
   * - 39
     - fatal
     - 14 of 24 mismatch samples found no threshold: divider I's numerator converter alone had
       about 4.2 mV of offset sigma against 3 mV of D_I.
     - Not fixed. The new divider's converters use a 10/4 nfet_01v8 pair and 4/8 LVT PMOS
       loads, which the kit's constants put at about 21% of divider I's signal at 20 uW and 14%
       of divider V's, still over 11%.
     - threshold_mismatch
   * - 40
     - fatal
     - The ripple bench put a step with a +50 mV mean in series with the storage, behind 1 ohm
       into 1 uF, so V_OUT carried 10 mV of 1 MHz and the row measured a supply step.
     - The storage node is driven through 1 ohm without its capacitor by a square of plus and
       minus 50 mV, and the clean run holds the same source flat.
     - ripple_shift
   * - 41
     - serious
     - wake, 100 uW from below at typical: V_CM settled with about 13 us after release, so the
       held D_I read -3 to -5 mV at the first decision and divider I sat near zero.
     - Not fixed. A follower that charges the 1.4 pF while the string starts put V_CM within 1 mV
       in 16.8 to 18.5 us in a bias bench, but with it the whole circuit's operating point failed
       in one or two of the twelve wake runs at slow_cold, so it was taken out again (design
       failures, bias, V_CM start).
     - wake_divider_i, wake_decision
   * - 42
     - serious
     - The sense rows compared with nominal tau, which moves +25% and -19% at the corners, and
       the fixed code put V_IN 7% low at slow_cold and 3 to 5% high at fast_hot.
     - The sense bench measures tau from copies of each differentiator's own R_F and C_S in the
       same run and sets its code from the pump equation at each corner. The limits stay.
     - sense_dv, sense_di
   * - 43
     - minor
     - The thresh sweep reached only plus and minus 6%, so a run whose threshold lay outside
       printed no figure.
     - Six steps at +15, +6, +2, -2, -6 and -15% of V_MPP (clamped to the array), shared with
       the ripple bench.
     - threshold, threshold_mismatch
   * - 44
     - minor
     - C_k was sized for 0.138 fF/um of poly capacitance on R_F, where a run measured about a
       quarter of that.
     - Measured: one 500 um res_high_po line at w = 0.35 um reads 17.4, 21.4 and 13.6 fF at
       typical, slow_cold and fast_hot in the simulator, a quarter of the files' figure. C_k
       was not resized, because the chain that used the figure did not land.
     - stability_diff_v, sense
   * - 45
     - fatal
     - A larger tau_D1 alone broke D_I at typical: D_V's release hump grew to 7 mV and was still
       decaying at D_I's release, and a 10 pF C_S let D_I's release pull D_V down 8 mV.
     - The tau 5 and 30 us chain was tried with the tau split, the split point and the damping
       set from sense runs at three corners, and did not work (case 34). The sense bench now
       prints D_V's slope error at D_I's release and D_I's pull on D_V at every corner.
     - sense (D_V's slope at D_I's release against its ideal, at every corner)
   * - 46
     - serious
     - The 12 mV floor for D_I held only at typical, since each tau is 19% low at fast_hot.
     - tau_D1 tau_D2 of 150 us2 at typical (5 and 30 us), for 12 mV or more at fast_hot.
     - sense_di at fast_hot
   * - 47
     - serious
     - A 0.3 mV limit on every additive error at D_I included the OTA's random offset, which
       would need 660 um2 of LVT NMOS a device.
     - 0.3 mV holds for the deterministic terms; random offsets go into the sigma budget at the
       fast_hot signal.
     - threshold_mismatch
   * - 48
     - serious
     - The current budget read 10.2 uA where the design draws 11.96 uA, and a V_REF buffer made
       low-impedance with current would have reached 14.7 uA.
     - Not changed. The V_REF follower's impedance rose to 13 to 24 kohm whenever its current
       was cut (three attempts), and the bias draws 2.47 uA.
     - control_current
   * - 49
     - minor
     - The ripple's sampled error varies about as a sine of its phase, so four phases can miss
       the worst by 29%, and one corner's worst phase need not be another's.
     - Eight phases outside CI (make ripple-phases), and CI at each corner's own worst phase,
       chosen in the deck by the supply. Typical is swept (phase 4 is worst); slow_cold and
       fast_hot find no threshold without ripple yet, so they are not swept and run phase 0.
     - ripple_shift
   * - 50
     - fatal
     - At 20 uW the 50 ns step read D_I at half its converged value, so the typical function and
       thresholds held only at that step.
     - Every whole-circuit deck and the sense bench run at 10 ns, where halving the step moves
       D_I under 6%.
     - make timestep
   * - 51
     - serious
     - The settle bench read only the vote before clock 100, so a loop walking one step a vote
       passed.
     - It runs six votes past clock 100, takes the worst, and fails a code still walking one way.
     - settle
