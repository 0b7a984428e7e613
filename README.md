# TILLER

TILLER is a photovoltaic energy-harvesting macro for an industrial wireless sensor node on
SKY130. A 2x charge pump with a 7-bit MIM flying-capacitor array takes 20 to 100 uW from an
indoor cell into a 1.4 to 1.6 V storage rail. A simplified ripple-correlation loop keeps the cell
at its maximum power point: during each pump cycle the chain compares |dV_IN/V_IN| with
|dI_IN/I_IN| through two subthreshold analog dividers and a StrongARM comparator, and a small
controller (`rtl/mppt_ctrl.sv`) moves the flying-capacitor code.

```
 cell -R_PAD- V_IN ----+------------------------------------------------+
               |       |                                                |
          C_IN 2 nF  [inverting buffer] -> [D_V] -+-> S/H -> [divider V] ---+
                                                  |           r_V           |
               +-- RC filter ------------------------> S/H ---^             +-> [comparator] -> above
               |                                  +-> [D_I] -> S/H -> [divider I] -+
               |                                                 r_I
          [pump 2x, C_F 7 bit] --- V_OUT (storage) --- [selector] --> V_CTRL --RC--> V_CTRL_A
               ^ ph1 ph2 code[6:0]
          [clockgen]   [bias: I_BIAS, V_REF, V_CM]   [mppt_ctrl]
```

The design is explained in `doc/design.md` and summarised for users in `doc/datasheet.md`. The
faults found in the plan and their fixes are in `doc/design_review.rst`, the failures met on the
way in `doc/failures.md`, and the CPU time of every bench in `doc/ci-time.md`.

Every block exists at transistor level on the kit's devices, and the whole circuit runs with the
controller co-simulated in Icarus, judged by `signoff run` alone. Every whole-circuit deck runs at
a 10 ns step, the step at which D_I at 20 uW has converged (`doc/design.md`, "Time step"). In the
CI run of commit 9335cbf (the results below), at typical and 100 uW the loop steps toward the
maximum power point from 12% off on both sides and tracks at 98.4%; at 20 uW from below it takes
two steps toward it and then holds and steps away. At typical the decision threshold lies at
-2.1% of V_MPP at 100 uW and -6.1% at 50 uW, and at 20 uW every decision says "above" from +9 to
-10.6%. The first decision after a wake-up is right at typical. At slow_cold the loop does not
settle, the corners still decide on one side in most runs, 9 of 24 mismatch samples find no
threshold, and no ripple run finds one. What was tried against these, and why it did not land,
is in `doc/failures.md`.

## Results

Figures of the CI run of commit 9335cbf on a clean clone (`bash .ci/run`, which runs
`signoff run signoff/tiller.toml`), from the schematic view with estimated wire loads. A figure
lists the corners in the order of the corners column; where a row has several light levels or
sides, it gives their range at that corner. Only `SIGNOFF PASS` is signed off, and this run ends in
`SIGNOFF OPEN`.

| row | limit | figure | run | corners | view | status |
|---|---|---|---|---|---|---|
| function_typical | at least 3 | 20 uW: 2 from below, 4 from above; 100 uW: 4 and 4 | CI | typical | schematic | not met at 20 uW from below: with the 10 ns step the votes after the second step hold and then step away from V_MPP |
| function_corners | at least 3 | typical as above; slow_cold 3, 1, 4, 0; fast_hot 0, 3, 0, 4 | CI | typical, slow_cold, fast_hot | schematic | not met |
| track_typical | at least 93% | 98.4 (worst vote period from clock 100 to clock 148) | CI | typical | schematic | met |
| track_corners | at least 90% | 98.4, no figure, 99.0 | CI | typical, slow_cold, fast_hot | schematic | not met at slow_cold: the loop does not settle, and the code walks one step per vote past clock 100 |
| threshold | -6 to 6% | typical: none at 20 uW (every decision above from +9 to -10.6%), -6.09% (50 uW), -2.14% (100 uW); fast_hot: -0.69% (20 uW), none at 50 and 100 uW; slow_cold: none | CI | typical, slow_cold, fast_hot | schematic | not met |
| threshold_mismatch | -6 to 6% | -9.5 to +6.0% in 15 of 24 samples, none in 9 | CI | typical | schematic | not met |
| ripple_shift | at most 2% | none in the 6 runs: only the clean run at typical, 100 uW finds a threshold, and its rippled run decides the wrong way round (above below V_MPP, below above it) | CI | typical, slow_cold, fast_hot | schematic | not met |
| wake_time | at most 50 us | 46.2, 46.3, 46.1 | CI | typical, slow_cold, fast_hot | schematic | met |
| wake_decision | at least 1 | right in the 4 runs at typical; wrong in 4 of the 8 corner runs | CI | typical, slow_cold, fast_hot | schematic | not met |
| wake_divider_v | at least 1 | started in every run but 2 at slow_cold, 20 uW | CI | typical, slow_cold, fast_hot | schematic | not met |
| wake_divider_i | at least 1 | started in every run but 100 uW from below at typical and 2 at slow_cold, 100 uW | CI | typical, slow_cold, fast_hot | schematic | not met |
| efficiency | at least 45% | 56.9, 58.7, 48.9 | CI | typical, slow_cold, fast_hot | schematic | met |
| control_current | at most 13 uA | 12.37 | CI | typical | schematic | met |
| stability_buffer | at least 45 deg | 64.7 to 96.5 over the corners and states | CI | typical, slow_cold, fast_hot | schematic | met |
| stability_diff_v | at least 45 deg | 57.4 to 89.6 over the corners and states | CI | typical, slow_cold, fast_hot | schematic | met |
| stability_diff_i | at least 45 deg | 50.2 to 115 over the corners and states | CI | typical, slow_cold, fast_hot | schematic | met |
| startup_bias | at least 1 | 1 in every run, both ramps | CI | typical, slow_cold, fast_hot | schematic | met |
| startup_selector | at least 1 | 1 in every run, both ramps | CI | typical, slow_cold, fast_hot | schematic | met |
| model_accuracy | at least 95% | not built |  |  |  | not built |
| model_agreement | at most 2% | not built |  |  |  | not built |
| logic_bench | at most 0 | not built |  |  |  | not built |
| logic_checks | at least 1000 | not built |  |  |  | not built |
| logic_reset | at most 0 | not built |  |  |  | not built |
| flow_violations | at most 0 | not built |  |  |  | not built |
| flow_setup | at least 0 ns | not built |  |  |  | not built |
| flow_hold | at least 0 ns | not built |  |  |  | not built |
| sense_dv | -5 to 5% | -1.40 to 2.86, 13.9 to 27.6, -2.73 to 1.92 | CI | typical, slow_cold, fast_hot | schematic | not met |
| sense_di | -35 to 35% | -24.0 to 64.7, -110 to 19.7, -7.0 to 66.7 | CI | typical, slow_cold, fast_hot | schematic | not met |
| sense_vref | at most 5 uV | 2.02 to 18.4, 4.21 to 22.4, 3.02 to 28.6 | CI | typical, slow_cold, fast_hot | schematic | not met |
| sense_park | 0.8 to 1.2 mV | 0.87 to 1.00, -2.36 to 0.95, 1.11 to 2.41 | CI | typical, slow_cold, fast_hot | schematic | not met |
| divider_transfer | -5 to 5% | 29.8, 30.3, 27.6 | CI | typical, slow_cold, fast_hot | schematic | not met |
| divider_settle | at most 4000 ns | 5221, 5521, 5321 | CI | typical, slow_cold, fast_hot | schematic | not met |
| divider_startup | at most 30 us | 20.4, 23.6, 16.9 | CI | typical, slow_cold, fast_hot | schematic | met |
| pump_top_plate | at most 200 mV | 138, 120, 151 | CI | typical, slow_cold, fast_hot | schematic | met |
| pump_device_voltage | at most 1.95 V | 1.68, 1.58, 1.80 | CI | typical, slow_cold, fast_hot | schematic | met |
| comparator_offset | -1.75 to 1.75 mV | 0.00977, -0.00977, 0.00977 | CI | typical, slow_cold, fast_hot | schematic | met |
| comparator_offset_mismatch | -11 to 11 mV | -5.46 to 3.10 | CI | typical | schematic | met |
| comparator_delay | at most 100 ns | 11.2, 20.7, 7.4 | CI | typical, slow_cold, fast_hot | schematic | met |

The settle bench's code and cell power at typical are in `doc/plots/settle_typical.png`, made by
`python -m tiller.plots` from the CI run of commit 9335cbf. The code climbs from 81 to 89 and
dithers there, and P_IN/P_MPP stays above 98.4% from clock 100 on. The power-down current at 70 C, a stretch row, is 1.1 to 4.5 uA over the three corners
against 50 nA (printed as a note). The block benches were also run at three crossings of the
specification's ranges (`make crossings`, results in `doc/crossings.md`).

## Running it

The project needs these tools on the machine: ngspice with XSPICE and d_cosim (Icarus support),
Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the sign-off
command that judges every row of `signoff/tiller.toml`. Only a run that ends in `SIGNOFF PASS` is
signed off. Today's run ends in `SIGNOFF OPEN`, and `signoff/pending` lists every row and part
that is not met or not built yet, with its reason.

| command | what it does |
|---|---|
| `make track` | the whole circuit tracking at typical (settle bench, 100 uW): prints P_IN/P_MPP and the final code from `signoff sim` |
| `make test` | the tests of the measurement code (pytest) |
| `make signoff` | every bench at every corner, judged by `signoff run` |
| `bash .ci/run` | what CI runs: builds, signs off each configuration with its CPU time, runs the tests, prints `signoff/pending` |

`make tables` regenerates the gm/ID, switch, gate-delay and core gm/ID tables in `doc/tables/` from ngspice, `make crossings` runs the block benches at the crossings, `make ripple-phases` sweeps the ripple's phase, `make timestep` reads the held D_I at 20 uW at steps of 20, 10 and 5 ns, and
`python -m tiller.stabilitybench` regenerates `benches/stability.sp` from the top level's
differentiator sizes.
