# Crossings

The locked corners pair slow transistors with cold, a low supply and high resistors and
capacitors, and fast ones with hot, a high supply and low passives. The specification's ranges
also allow the other pairings, so each block's shortest bench was run once outside CI at three
crossings, defined in `benches/crossings.toml` and run by `make crossings`:

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_rc_low | ss | 1.4 V | 0 C | low |
| ff_low_supply | ff | 1.4 V | 70 C | low |
| ff_rc_high | ff | 1.4 V | 70 C | high |

A row missed at a crossing is mended and kept as a row, or listed in `signoff/pending`.

## Comparator, pump, selector and power-down

These four ran on the circuits of commit 7d14857 (`signoff sim benches/crossings.toml BENCH
--corner ss_rc_low,ff_low_supply,ff_rc_high --samples 0`). The figures are listed in the order
of the crossings above.

| row | limit | ss_rc_low | ff_low_supply | ff_rc_high | result |
|---|---|---|---|---|---|
| comparator_offset | -1.75 to 1.75 mV | -0.01 | -0.01 to 0.01 | -0.01 to 0.01 | met |
| comparator_delay | at most 100 ns | 18.6 | 11.3 | 12.3 | met |
| pump_top_plate | at most 200 mV | 119 | 159 | 161 | met |
| pump_device_voltage | at most 1.95 V | 1.58 | 1.60 | 1.60 | met |
| startup_bias, startup_selector | at least 1 | 1 | 1 | 1 | met, both ramps |
| powerdown_current (stretch) | at most 50 nA | 5323 | 2070 | 1805 | missed, as at the locked corners |

The offset figures are the comparator bench's input step, so they say only that the offset is
under 10 uV without mismatch. The power-down current at 70 C is highest with slow transistors
and low passives, 5.3 uA against 4.1 to 4.8 uA at the locked corners, so that pairing is where
the stretch row's breakdown should be taken.
