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

The comparator, pump, selector and bias cells and their benches are the same in commit 984756f,
so these figures hold for it.

## Sensing chain and divider

The sense and divider benches of commit 984756f have not been run at the crossings. They were run
there only on designs that did not land, so the figures below describe those attempts (Design
failures, "Sensing chain, fifth pass" and "Divider, fourth pass"), not the committed cells.

| bench, design | crossing | result |
|---|---|---|
| sense, tau 5 and 30 us with 2 um switches | ss_rc_low | tau 3.66 and 22.0 us; D_V -2.65 and +2.81%, D_I +53 and -24% (20 and 100 uW) |
| sense, tau 5 and 30 us with 2 um switches | ff_rc_high | tau 6.91 and 41.3 us; D_V +0.84 and +3.56%, D_I -120 and -100%; D_V reaches 274 mV at 100 uW |
| divider, source-coupled NMOS core | ss_rc_low | transfer 6.67%, settling 8.2 us, start-up 31.8 us |
| divider, source-coupled NMOS core | ff, 1.6 V, 70 C, passives high | transfer 14.5%, settling 8.7 us, start-up 29.9 us; no DC point latched |
| bias with a V_CM start-up follower | ss_rc_low | V_CM within 1 mV 25.7 us after release, against 20 us, because the follower's timer ends at 12 us, before the core has settled |
| bias with a V_CM start-up follower | ff_rc_high | V_CM 15.9 us, V_REF 4.7 us |

Note that in the sense runs at ff_rc_high the chain's tau is 36% high, which raises D_V at
100 uW toward the OTA's swing, and at ss_rc_low 27% low, which lowers D_I's signal at 20 uW by
the square of that.
