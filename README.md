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
controller co-simulated in Icarus, judged by `signoff run` alone. The sensing chain parks each
differentiator on its own summing node and now delivers D_I with the right sign, but D_I takes
about 16 pump cycles to converge, so the first votes after a wake-up or a start 12% off V_MPP are
not reliable yet, and the threshold is not found at every light level.

## Results

Figures of the CI run of commit 3264a43 on a clean clone (`bash .ci/run`, which runs
`signoff run signoff/tiller.toml`), from the schematic view with estimated wire loads. A figure
lists the corners in the order of the corners column; where a row has several light levels or
sides, it gives their range at that corner. Only `SIGNOFF PASS` is signed off, and this run ends in
`SIGNOFF OPEN`.

| row | limit | figure | run | corners | view | status |
|---|---|---|---|---|---|---|
| function_typical | at least 3 | 20 uW: 0 from below, 4 from above; 100 uW: 0 and 4 | CI | typical | schematic | not met |
| function_corners | at least 3 | typical as above; slow_cold 3, 1, 4, 0; fast_hot 0, 4, 0, 4 | CI | typical, slow_cold, fast_hot | schematic | not met |
| track_typical | at least 93% | 99 | CI | typical | schematic | met |
| track_corners | at least 90% | 99, 99.5, 99.1 | CI | typical, slow_cold, fast_hot | schematic | met |
| threshold | -6 to 6% | typical: none (20 uW), -5.2% (50 uW), -2.5% (100 uW); fast_hot 50 uW: +0.6%; none in the other five | CI | typical, slow_cold, fast_hot | schematic | not met |
| threshold_mismatch | -6 to 6% | -5.2 to +4.6% in 13 of 24 samples, none in 11 | CI | typical | schematic | not met |
| ripple_shift | at most 2% | typical: none (20 uW), 10.9% (100 uW); none in the four corner runs | CI | typical, slow_cold, fast_hot | schematic | not met |
| wake_time | at most 50 us | 38.2, 38.3, 38.1 | CI | typical, slow_cold, fast_hot | schematic | met |
| wake_decision | at least 1 | wrong in 5 of 12 runs: 4 of the 6 from below, 1 of the 6 from above | CI | typical, slow_cold, fast_hot | schematic | not met |
| wake_divider_v | at least 1 | not started in 5 of 12 runs, all at 20 uW | CI | typical, slow_cold, fast_hot | schematic | not met |
| wake_divider_i | at least 1 | not started in 2 of 12 runs, slow_cold at 100 uW | CI | typical, slow_cold, fast_hot | schematic | not met |
| efficiency | at least 45% | 53.1, 58.8, 46.5 | CI | typical, slow_cold, fast_hot | schematic | met |
| control_current | at most 13 uA | 15.2 | CI | typical | schematic | not met |
| stability_buffer | at least 45 deg | 65.3 to 101, 65.5 to 78.5, 64.2 to 72.6 | CI | typical, slow_cold, fast_hot | schematic | met |
| stability_diff_v | at least 45 deg | 61.4 to 102, 51.7 to 79.2, 61.1 to 105 | CI | typical, slow_cold, fast_hot | schematic | met |
| stability_diff_i | at least 45 deg | 54.7 to 79.1, 47.9 to 75.3, 51.9 to 79.8 | CI | typical, slow_cold, fast_hot | schematic | met |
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
| sense_dv | -5 to 5% | -0.0952 to 4.72, 21.4 to 24, -19.5 to -13.6 | CI | typical, slow_cold, fast_hot | schematic | not met |
| sense_di | -35 to 35% | -34.8 to 91.2, -238 to -197, -45.1 to -18.2 | CI | typical, slow_cold, fast_hot | schematic | not met |
| sense_vref | at most 5 uV | 3.02 to 17.9, 1.95 to 8.7, 3.63 to 40.6 | CI | typical, slow_cold, fast_hot | schematic | not met |
| sense_park | 0.8 to 1.2 mV | 1.01, 1.08 to 1.92, 0.964 to 1.28 | CI | typical, slow_cold, fast_hot | schematic | not met |
| divider_transfer | -5 to 5% | 38.5, 37.4, 42.1 | CI | typical, slow_cold, fast_hot | schematic | not met |
| divider_settle | at most 4000 ns | 6021, 6821, 5421 | CI | typical, slow_cold, fast_hot | schematic | not met |
| divider_startup | at most 30 us | 28.6, 999, 16.2 | CI | typical, slow_cold, fast_hot | schematic | not met |
| pump_top_plate | at most 200 mV | 138, 120, 151 | CI | typical, slow_cold, fast_hot | schematic | met |
| pump_device_voltage | at most 1.95 V | 1.68, 1.58, 1.8 | CI | typical, slow_cold, fast_hot | schematic | met |
| comparator_offset | -1.75 to 1.75 mV | 0.00977, -0.00977 to 0.00977, -0.00977 | CI | typical, slow_cold, fast_hot | schematic | met |
| comparator_offset_mismatch | -11 to 11 mV | -5.46 to 3.1 | CI | typical | schematic | met |
| comparator_delay | at most 100 ns | 11.2, 20.7, 7.41 | CI | typical, slow_cold, fast_hot | schematic | met |

The settle bench's code and cell power at typical are in `doc/plots/settle_typical.png`, made by
`python -m tiller.plots` from the same run. The threshold figures that exist come from decision
shares that do not rise with V_IN (the post scripts print the shares), so they do not show a
working threshold yet: D_I takes 16 to 17 pump cycles to converge at typical, while a thresh step
lasts 6 and the first vote after a wake-up comes about 6 cycles after the pump restarts.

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

`make tables` regenerates the gm/ID, switch and gate-delay tables in `doc/tables/` from ngspice, and
`python -m tiller.stabilitybench` regenerates `benches/stability.sp` from the top level's
differentiator sizes.
