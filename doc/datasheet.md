# TILLER datasheet

TILLER harvests 20 to 100 uW from an indoor photovoltaic cell into a 1.4 to 1.6 V storage rail
through a 2x charge pump with a 7-bit MIM flying-capacitor array, and keeps the cell at its
maximum power point by simplified ripple-correlation control. It is a SKY130 macro. This is a
first cut: every figure below comes from schematic simulation, none from an extracted layout or
from silicon, and several rows of the specification are not met yet (`signoff/pending`).

Cold start was not simulated. The selector brings up the control rail from a charged storage or
from the cell, and the benches start from a charged storage.

## Pins

| pin | direction | range | description |
|---|---|---|---|
| VIN | power in | 0 to 1.25 V | cell input, through the pad resistance to the 2 nF input capacitor |
| VOUT | power out | 1.4 to 1.6 V | storage, also the normal source of the control rail |
| VSS | ground | 0 V | |
| CLK | input | 0 to V_CTRL | 500 kHz clock |
| PD | input | 0 to V_CTRL | power-down, active high |
| RST_N | input | 0 to V_CTRL | controller reset, active low; hold it low across one CLK rise and one fall |
| LOAD | input | 0 to V_CTRL | loads CODE_IN on the next clock |
| CODE_IN[6:0] | input | 0 to V_CTRL | code to load (0 loads 1) |
| CODE[6:0] | output | 0 to V_CTRL | flying-capacitor code, 1 to 127, 48 after reset |
| VALID | output | 0 to V_CTRL | decisions are being counted |

The analog top level (`cells/tiller.spice`) also brings out V_CTRL (the supply of the controller),
`clk_ctrl` (CLK delayed by about 170 ns, the controller's clock), `phase`, `pump_en` and `above`,
which connect to `mppt_ctrl` beside it.

## Wake-up sequence

| event | time after PD falls |
|---|---|
| bias and reference start | at once |
| PD passes the two-flop synchroniser | 2 clocks |
| pump enabled | 2 + 4 clocks |
| VALID rises, decisions counted | 2 + 16 clocks, about 36 us |
| first code update | 4 decisions later, about 52 us |

In power-down the code is held, the pump is parked with both phases off, and both blanks are high.

## Figures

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

Each figure names the bench of `signoff/tiller.toml` and the corner that made it. "schematic"
means the transistor netlists of `cells/` with estimated wire loads.
