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

RESULTS_TABLE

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
