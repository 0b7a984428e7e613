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

This is the first whole circuit. Every block exists at transistor level on the kit's devices, and
the whole circuit runs with the controller co-simulated in Icarus, but the sensing chain does not
yet deliver dI/dt (D_I), so the loop does not find the MPP at 20 uW, and no row of the main
function is met yet.

## Results

Figures of this commit, from the schematic view with estimated wire loads. Each names the run
that made it: `sim` is `signoff sim signoff/tiller.toml BENCH` at the three corners, `run` is the
whole `signoff run` of CI, and `stand-in` is `python -m tiller.cosim` over that run's folders
(printed in CI, not signed off).

| row | limit | figure | run, corners | status |
|---|---|---|---|---|
| function (steer.steps_toward) | at least 3 of 4 | 0 to 4 | stand-in, all corners | not met |
| track (settle.track_pct) | 93% typical, 90% corners | 98.9%, 99.3%, 99.0% | stand-in, typical, slow_cold, fast_hot | voided by signoff (tool) |
| threshold (thresh.error_pct) | within 6% | no threshold found at 20 uW | sim, typical | not met |
| ripple_shift | at most 2% | no threshold found at 20 uW | run | not met |
| wake_time | at most 50 us | 38.1 to 38.3 us | stand-in, all corners | voided by signoff (tool) |
| wake_decision | right | right in 8 of 11 runs | stand-in, all corners | not met |
| wake dividers started | 1 | 0 at typical, 1 at fast_hot | stand-in | not met |
| efficiency | at least 45% | no figure | run | voided by signoff (tool) |
| control_current | at most 13 uA | not printed yet | | not measured |
| stability_buffer | at least 45 deg | 64.0 to 72.4 deg | sim, all corners | met |
| stability_diff_v | at least 45 deg | 51.6 to 58.2 deg | sim, all corners | met |
| stability_diff_i | at least 45 deg | 59.4 to 62.4 deg | sim, all corners | met |
| startup_bias | 1 | 0 at slow_cold after a 1 us ramp, 1 elsewhere | sim, all corners, both ramps | not met |
| startup_selector | 1 | 1 | sim, all corners, both ramps | met |
| sense_dv (own) | within 5% | +19.8% | sim, slow_cold, 20 uW | not met |
| sense_di (own) | within 35% | -110% | sim, slow_cold, 20 uW | not met |
| divider_transfer (own) | within 5% | 12.3%, 13.2%, 17.5% | sim, typical, slow_cold, fast_hot | not met |
| pump_top_plate (own) | at most 200 mV | 125 to 159 mV | sim, all corners | met |
| pump_device_voltage (own) | at most 1.95 V | 1.58 to 1.80 V | sim, all corners | met |
| comparator_offset (own) | within 1.75 mV | 0, +0.1, -2 mV | sim, typical, slow_cold, fast_hot | not met |
| comparator_delay (own) | at most 100 ns | 4.9, 12.3, 4000 ns | sim, typical, slow_cold, fast_hot | not met |
| model, logic and flow rows | | not built | | not built |

At 100 uW and typical the co-simulated loop moves the code from 81 to 83..85 and holds the cell
at 98.9% of P_MPP (`doc/plots/settle_typical.png`, made by `python -m tiller.plots` from a
`signoff sim` run of the settle bench at typical, read by the stand-in), but it does so without working dI/dt sensing: the same loop steps the wrong way
at 20 uW.

## Running it

The project needs these tools on the machine: ngspice with XSPICE and d_cosim (Icarus support),
Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the sign-off
command that judges every row of `signoff/tiller.toml`. Only a run that ends in `SIGNOFF PASS` is
signed off. Today's run ends in `SIGNOFF OPEN`, and `signoff/pending` lists every row and part
that is not met or not built yet, with its reason.

| command | what it does |
|---|---|
| `make track` | the whole circuit tracking at typical (settle bench, 100 uW): prints P_IN/P_MPP and the final code |
| `make test` | the tests of the measurement code (pytest) |
| `make signoff` | every bench at every corner, judged by `signoff run` |
| `bash .ci/run` | what CI runs: builds, signs off each configuration, prints the co-simulation stand-in, runs the tests, prints `signoff/pending` |

signoff voids every whole-circuit run, because the Icarus shim of d_cosim prints "Error: time
reversal" when ngspice takes back an analog step after it has advanced Icarus (by 0.4 to 0.8 ns
here). `python -m tiller.cosim` stands in: it reads the same run folders, refuses a run with any
other error or a reversal of 1 ns or more, and prints the figures that the post scripts compute.
Those figures are not signed off.

`make tables` regenerates the gm/ID, switch and gate-delay tables in `doc/tables/` from ngspice.
