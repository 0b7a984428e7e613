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
| VALID rises, decisions counted | 2 + 16 clocks, about 36 us |
| first code update | 4 decisions later, about 52 us |

In power-down the code is held, the pump is parked with both phases off, and both
differentiators are parked. The first valid decision comes 38.1 to 38.3 us after PD falls in the
wake runs at all three corners, but D_I needs about 16 pump cycles to converge after the pump
restarts, so that decision is not yet reliable (`signoff/pending`).

## Figures

FIGURES_TABLE
