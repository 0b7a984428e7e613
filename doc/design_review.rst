Design review
=============

The plan was read by reviewers who had no part in it, with only the requirements and the plan in
hand. They worked concrete cases by hand and in small numerical models, and no circuit was
simulated at that stage. A second reading of the plan added cases 12 to 16. The table keeps each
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
