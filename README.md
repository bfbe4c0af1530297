# smidge-bias

smidge-bias is a trimmed nanoampere current reference for battery-powered sensor-node chips on SKY130. It sinks two cascoded 100 nA outputs that hold within ±5% after a 6-bit production trim over 1.62 to 1.98 V and 0 to 70 C, and it draws about 0.5 uA from its supply. All figures so far are from the schematic. Every block is hand-written SPICE on the kit's nfet_01v8, nfet_01v8_lvt and pfet_01v8, except the DAC, whose regular netlist is typed out by circuit/dac_netlist.py.

```
 VDD ─┬──────────────┬──────────────────┬───────────────────┐
      │              │                  │                   │
 ┌────┴─────┐   ┌────┴─────┐ PG,PC ┌────┴─────┐  IDAC  ┌────┴─────┐
 │ startup  │SU─│   core   │──────>│   dac    │───────>│   sink   │──> IOUT1
 │ leaker   │──>PG,PC RBM+A+B│     │ 6 bit    │        │ cascoded │──> IOUT2
 └────┬─────┘   └────┬─────┘       └─┬──┬─────┘        └────┬─────┘
      │              │        TRIM[5:0]  │                  │
 VSS ─┴──────────────┴───────────────────┴──────────────────┘
```

The core is a resistor-less beta multiplier with the two sub-circuits of Chouhan and Halonen ("A 352 nW, 30 ppm/°C all MOS nano ampere current reference circuit", section 2). Sub-circuit A lifts the gate of the triode device Mny by a PTAT voltage. Sub-circuit B drives the triode device Mnx, and we size its lift apart from A's so that the ratio of the two triode resistances falls with temperature and cancels the mobility term. The core sets about 55 nA in each of six branches. Its pMOS gate line PG feeds a DAC of 48 fixed and 63 switched units, and a wide-swing cascode mirror copies the DAC current 1 : 1 into both outputs. doc/core.md gives the design and its first-order analysis.

## Results

Worst figures over the typical, slow and fast corners (tt at 1.8 V and 27 C, slow_cold as ss at 1.62 V and 0 C, fast_hot as ff at 1.98 V and 70 C), from the whole `signoff run signoff/smidge_bias.toml` that `make test` runs, on the schematic with estimated wire loads. The verdict of that run is SIGNOFF OPEN: every row but the model's is met, and the open items are listed in signoff/pending.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Output after trim, either output, 0 to 70 C and 1.62 to 1.98 V (accuracy) | 5% | 0.51% | fast_hot |
| Box temperature coefficient, 0 to 70 C, mid code (tc) | 200 ppm/C | 97 ppm/C | fast_hot |
| Line sensitivity, 1.62 to 1.98 V, mid code (line) | 4 %/V | 0.96 %/V | fast_hot |
| Trim range below mid code (trim_range_down) | at least 35% | 39.9% | slow_cold, 0 C |
| Trim range above mid code (trim_range_up) | at least 35% | 38.4% | slow_cold, 0 C |
| Largest trim step (trim_step) | 1.5% | 1.25% | tt, 70 C |
| Smallest trim step (trim_monotonic) | at least 0.1% | 1.23% | slow_cold, 0 C |
| Settling after a 100 us supply ramp (startup) | 2000 us | 1347 us | slow_cold |
| Settling from a dead state at a steady supply (restart, own row) | 2000 us | 1134 us | slow_cold |
| Supply current without the outputs (supply) | 1000 nA | 483 nA | tt |
| Output change, 0.4 to 1.98 V (compliance) | 1% | 0.15% | slow_cold |
| Whole macro, trim code on the pins, typical corner (function_typical) | 5% | 0.09% | tt |
| Whole macro at every corner, trimmed at 27 C and 1.8 V (function) | 5% | 3.35% | slow_cold |
| Model against transistors (model) | 2% | not built | |
| After trim, 40 mismatch samples (accuracy_mismatch, stretch) | 5% | 1.86% | tt, sample 25 |
| Untrimmed sigma/mean, 40 mismatch samples (untrimmed_spread, stretch) | 5% | 1.74% | tt |

The untrimmed output at mid code is 107.8 nA at tt. The rows that the specification marks extracted still run on the schematic, because the core and start-up are not drawn yet. The 3.35% of the function row at slow_cold is the start-up tail, which is still settling at the end of the 3 ms transient (doc/failures.md).

## Use

```
make sim CORNER=ss TEMP=0 VDD=1.62   # output current, line and temperature sweeps
make trim CORNER=ff SEED=7           # production trim: code and residual error
make tables                          # gm/ID and current-density tables under build/tables
make test                            # DAC netlist check, pytest, signoff run, open items
```

`make sim` takes CORNER (tt, ss, ff, sf, fs), TEMP and VDD. `make trim` measures both outputs at mid code at 27 C and 1.8 V, estimates the code from the ideal DAC law, searches towards 100 nA, and checks both outputs at 0, 27 and 70 C and 1.62, 1.8 and 1.98 V at the kept code, all in one ngspice process so that one mismatch draw (SEED) holds throughout. The test command that CI runs is `make test`, through .ci/run.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| TRIM5..TRIM0 | input, CMOS | trim code, binary, TRIM5 is the MSB. Code 32 is mid code. Must be at valid levels before VDD reaches 1.62 V |
| IOUT1, IOUT2 | output, sink | 100 nA each after trim, compliance 0.4 V to 1.98 V |

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with libngspice | every simulation; the trim and whole-macro benches drive the shared library |
| SKY130 (sky130A) under $PDK_ROOT | device models, combined continuous set |
| Python 3.11 with numpy and pytest | sizing tables, measurements, trim procedure and their tests |
| signoff | the project's sign-off. It runs every bench at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending |

Each device copy that is compared with another is a separate instance. The core's pMOS branches, which are never compared unit by unit, use the kit device's m together with mult, so that each branch keeps the unit's model bin and draws the mismatch of its 40-unit sum.
