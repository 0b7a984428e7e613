# TILLER datasheet

TILLER harvests 20 to 100 uW from an indoor photovoltaic cell into a 1.4 to 1.6 V storage rail
through a 2x charge pump with a 7-bit MIM flying-capacitor array, and keeps the cell at its
maximum power point by simplified ripple-correlation control. It is a SKY130 macro. Every figure
below comes from schematic simulation with estimated wire loads, none from an extracted layout or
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
| VALID rises, decisions counted | 2 + 20 clocks, about 44 us |
| first code update | 4 decisions later, about 60 us |

In power-down the code is held, the pump is parked with both phases off, and both
differentiators are parked. The first valid decision comes 46.1 to 46.3 us after PD falls in the
wake runs of the CI run of commit 9335cbf at all three corners. It is right in all four runs at typical and wrong in
four of the eight corner runs (`signoff/pending`).

## Figures

Figures of the CI run of commit 9335cbf (`signoff run signoff/tiller.toml` on a clean clone),
from the schematic view with estimated wire loads; none is from an extracted layout, from the
model or from silicon. A figure lists the corners in the order of the corners column. The
specification's limits are in the limit column, and `signoff/pending` gives the reason for every
row that is not met.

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

Power-down current at 70 C (stretch row, gates nothing): 1076, 4494 and 3557 nA against 50 nA at
typical, slow_cold and fast_hot process (CI run of commit 9335cbf).
Area has not been reported yet.
