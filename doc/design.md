# TILLER design

## How the loop decides

At the maximum power point dP/dV = 0, which during a monotonic ramp of V_IN is the same as
|dV_IN/V_IN| = |dI_IN/I_IN| (the simplified ripple-correlation condition of Shim et al., "Fully
Integrated Low-Power Energy Harvesting System With Simplified Ripple Correlation Control for
System-on-a-Chip Applications", section II.B, equation (3)). The pump takes charge from V_IN once
every two clocks. For the other 3 us the cell charges C_IN and the flying capacitor, so V_IN ramps
up while the cell current falls, and all of that current flows into capacitance:
I_IN = C_TOT dV_IN/dt. The chain therefore senses the current without a resistor in the power path.

The signal levels below are the plan's linear-model values for D_V and D_I, and the divider
outputs follow from the gains that the divider bench measured at typical (0.417 and 0.205).

| stage | output | at the MPP, 20 uW / 100 uW |
|---|---|---|
| inverting buffer | 2 V_CM - V_IN | |
| D_V, tau_D1 = 5 us | V_REF + tau_D1 dV_IN/dt, a scaled copy of I_IN | +53 / +210 mV |
| D_I, tau_D2 = 10 us | V_REF - tau_D1 tau_D2 d2V_IN/dt2, a scaled copy of dI_IN/dt | +5 / +64 mV |
| divider V | 0.41 V x r_V, r_V = (V_DV - V_REF)/V_IN | 24 / 86 mV |
| divider I | 0.205 V x r_I, r_I = (V_DI - V_REF)/(V_DV - V_REF) | 24 / 86 mV |

The scale C_TOT cancels in r_I, and at the MPP r_I = (tau_D2/tau_D1) r_V = 2 r_V, so divider I
runs at half the scale of divider V and the comparator sees equal outputs there. Above V_MPP the
current falls faster than the voltage rises, divider I wins and the comparator says "above". A
ratio error e moves the decision point by about e/(2 + V_MPP/A) of V_MPP (e/14.6 at 20 uW), so the
dividers' gain errors are cheap and their offsets are not.

## Timing

One pump cycle is two clocks (4 us). t = 0 is the CLK rise that starts a pair. mppt_ctrl runs on
CLK delayed by about 170 ns (`clk_ctrl`) and toggles `phase` at each of its falling edges, so
phase is high from 1.2 to 3.2 us and steady across every CLK rise. The clock generator decodes
everything else from CLK and phase with kit gates and poly-RC delays.

The edge times are from a scratch run of the clock generator at typical with the phase from a
source, at 10 to 50 ns steps.

| signal | high (us, typical) | what it does |
|---|---|---|
| sample | 0.00 to 0.09 | S/H of D_V, D_I and the filtered V_IN track |
| ph2 | 0.12 to 1.00 | transfer: C_F stacked on V_IN into V_OUT |
| ph1 | 1.04 to 4.00 | C_F from V_IN to ground |
| blank1 | 0.09 to 1.22 | D_V input parked on V_REF (released inside the cell at about 1.85 us) |
| blank2 | 0.09 to 3.2 | D_I input parked on V_REF |
| strobe | 2.0 to 3.0 | the comparator evaluates at 2 us on the held levels of the last window |

mppt_ctrl reads the latched decision at the fall of clk_ctrl that ends a high phase (3.2 us), and
four decisions make a vote: three or four "above" step the code up, none or one step it down.
The code moves at the next rise of clk_ctrl, before phase 2 starts.

## Blocks

| cell | what it is | current at typical, 1.5 V |
|---|---|---|
| bias | beta-multiplier subthreshold reference with start-up, five 100 nA sinks, V_REF from a 1 uA NMOS diode, V_CM from a PTAT current into poly | about 1.3 uA |
| ota | two-stage Miller OTA, LVT PMOS input pair of 40 um2 a side | 0.8 to 1.0 uA each (AC deck) |
| buffer, differentiator | OTA with kit poly resistors and MIM capacitors; the differentiator moves C_S and R_F onto V_REF while blanked | in the OTA |
| sample | transmission gate, half-size dummies, 0.5 pF MIM hold capacitor | |
| divider | two V-I converters that hold each end of a poly resistor at the input and its reference pin, feeding the PMOS translinear current divider of the reference paper (section II.C, equations (4) and (5)), each loop device in its own well | 0.25 to 0.6 uA each |
| comparator | PMOS-input preamp on the analog rail, then a PMOS-input StrongARM with an SR latch | about 0.14 uA |
| clockgen | kit gates and poly-RC delays, no divider | about 0.3 uA |
| pump | 127 units of 4.72 pF cap_mim_m3_1 in seven binary segments, LVT PMOS on the V_IN side, per-segment drivers | 0.25 uA drive |
| selector | V_OUT pass PMOS driven by a small comparator, cross-coupled pair for start-up, well switching | about 0.1 uA |
| tiller | the top level: pad resistance, 2 nF C_IN (m3_1 and m3_2 stacked), the 10 kohm and 500 pF analog rail filter, the V_IN filter, the controller clock delay | |

The per-block currents come from scratch runs of each block at typical (bias and OTA in an
operating-point and AC deck, divider and comparator in the rcc_core threshold deck and the
comparator bench, clock generator and pump from the pump designer's scratch decks). The
whole-circuit control current is not measured yet.

## What is not working yet

D_I does not follow tau_D1 tau_D2 d2V_IN/dt2: after three attempts it is off by tens of mV at the
sample instant, because D_V is still settling from its release when D_I is released (see
`doc/failures.md`). The dividers settle in 10 to 20 us instead of the 1.5 us that a fresh sample
needs. Both are listed in `signoff/pending`, with every other row that is not met yet.
