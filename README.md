# smidge-bias

smidge-bias is a trimmed nanoampere current reference for battery-powered sensor-node chips on SKY130. It sinks two cascoded 100 nA outputs that hold within ±5% after a 6-bit production trim over 1.62 to 1.98 V and 0 to 70 C, and it draws about 0.5 uA from its supply. A power-down input PD leaves it drawing a fraction of a nanoamp, and the macro wakes up from it by itself, within 0.8 ms at the three sign-off corners after a PD pulse of any length, though not yet within 1.5 ms at every crossing of the specification's ranges (signoff/pending). Every block is hand-written SPICE on the kit's nfet_01v8, nfet_01v8_lvt and pfet_01v8, except the DAC, whose regular netlist is typed out by circuit/dac_netlist.py. All four blocks, the core, the start-up, the DAC and the sink, are drawn by short gdstk scripts (layout/core.py, layout/dac.py and layout/sink.py). layout/macro.py joins them into the hard macro smidge_bias on fixed tracks, with its pins at the edge and a LEF abstract, and every row of the sign-off simulates the blocks from their extracted layout together with the capacitance of the macro's wiring between them.

```
 VDD ─┬──────────────┬──────────────────┬───────────────────┐
      │              │                  │                   │
 ┌────┴─────┐   ┌────┴─────┐  PG,PC ┌───┴──────┐  IDAC  ┌───┴──────┐
 │ startup  │PG │   core   │───────>│   dac    │───────>│   sink   │──> IOUT1
 │ sense,   │<─>│ RBM+A+B  │        │  6 bit   │        │ cascoded │──> IOUT2
 │ PD buffer│PC │          │        │          │        │          │
 └──┬──┬──┬─┘   └───┬──┬───┘        └───┬──────┘        └───┬──┬───┘
    │  │  │         │  │                │                   │  │
    │  └──┼─────────┴──┼── EN, ENB ─────┼───────────────────┘  │
   PD     │            │                │  TRIM[5:0]           │
 VSS ─────┴────────────┴────────────────┴──────────────────────┘
```

The core is a resistor-less beta multiplier with the two sub-circuits of Chouhan and Halonen ("A 352 nW, 30 ppm/°C all MOS nano ampere current reference circuit", section 2). Sub-circuit A lifts the gate of the triode device Mny by a PTAT voltage. Sub-circuit B drives the triode device Mnx, and we size its lift apart from A's so that the ratio of the two triode resistances falls with temperature and cancels the mobility term. The core sets about 55 nA in each of six branches. Its pMOS gate line PG feeds a DAC of 48 fixed and 63 switched units. Each bit steers its units either to the summing node or to a dump node held near it, so every unit stays saturated whatever the code and a code written while the macro runs settles within 20 us. A wide-swing cascode mirror copies the DAC current 1 : 1 into both outputs. The start-up compares a copy of the loop current with a small replica of the core's pair, whose current grows as exp(V(X)/Vt), and pulls PG and PC down through long injection chains while the loop carries less than about a third of its operating current, so it also restarts a loop that a supply dip has left running slowly. doc/core.md gives the design, its first-order analysis and the layout.

## Results

Worst figures over the typical, slow and fast corners (tt at 1.8 V and 27 C, slow_cold as ss at 1.62 V and 0 C, fast_hot as ff at 1.98 V and 70 C), from the whole `signoff run signoff/smidge_bias.toml` in build/signoff/smidge_bias, which `make datasheet` ran. Every row on transistors simulates the core, the start-up, the DAC and the sink from their extracted layout, with the capacitance of the macro's wiring between them (Layout, below). Its verdict is SIGNOFF OPEN: every row of the specification is met, and so is every own row but pd_entry_peak, which is open in signoff/pending. When PD rises each output sinks 19 to 33 times its operating current for some tens of nanoseconds, and a sink that cuts itself without that spike has not yet been combined with a clean wake-up after a 1 us PD pulse (doc/failures.md, Power-down entry spike). The model row compares the Verilog-A model with the transistors. Rows marked own are the project's, and stretch rows gate nothing. The mismatch rows draw 40 fixed seeds. signoff/pending also lists four missed stretch rows (the 1% settling after a start-up and after a wake-up, the peak after a supply dip, and the largest trim step in one of the 40 mismatch samples) and the model's power behaviour and PD pin (Design review, R20), which are not built yet. Outside CI, at the crossings of the specification's ranges (`make crossings` on the schematic, doc/crossings.md), the wake and wake_peak rows are missed: cold at 1.98 V the wake-up peaks at 1.18 to 1.36 times the operating point, hot at 1.62 V the outputs are still 7 to 10% low 1.5 ms after PD falls, and at four more crossings the wake-up takes 1031 to 1071 us (doc/core.md, Power-down). At one crossing (fs, 70 C, 1.62 V) the compliance and powerdown decks found no operating point (signoff/pending).

| Row | Limit | Worst | Where | Over the three corners |
|---|---|---|---|---|
| Output after trim, either output, 0 to 70 C and 1.62 to 1.98 V (accuracy) | 5% | 0.59% | slow_cold | 0.42 to 0.59% |
| Box temperature coefficient, 0 to 70 C, mid code (tc) | 200 ppm/C | 96.0 ppm/C | fast_hot | 73.8 to 96.0 ppm/C |
| Line sensitivity, 1.62 to 1.98 V, mid code (line) | 4 %/V | 0.96 %/V | fast_hot | 0.20 to 0.96 %/V |
| Trim range below mid code (trim_range_down) | at least 35% | 39.8% | slow_cold, 70 C | 39.8 to 39.9% |
| Trim range above mid code (trim_range_up) | at least 35% | 38.4% | slow_cold, 0 C | 38.4% |
| Largest trim step (trim_step) | 1.5% | 1.249% | fast_hot, 0 C | 1.249% |
| Smallest trim step (trim_monotonic) | at least 0.1% | 1.233% | slow_cold, 0 C | 1.233 to 1.236% |
| Settling within 10% after a 100 us supply ramp (startup) | 2000 us | 1524 us | slow_cold | 1205 to 1524 us |
| Settling from a dead state with SU at 0 V (restart, own) | 2000 us | 462 us | tt | 321 to 462 us |
| Settling from a dead state with SU at its leakage level (restart_leak, own) | 2000 us | 554 us | tt | 312 to 554 us |
| Recovery within 10% after 3 ms supply dips to 0.8, 0.9 and 1.0 V (dip_recovery, own) | 2000 us | 1505 us | slow_cold | 937 to 1505 us |
| Within half an LSB after a trim-code write while running (code_settle, own) | 100 us | 20.3 us | slow_cold | 19.1 to 20.3 us |
| Supply current without the outputs (supply) | 1000 nA | 564 nA | tt | 564 nA |
| Output change, 0.4 to 1.98 V (compliance) | 1% | 0.16% | slow_cold | 0.13 to 0.16% |
| Supply current in power-down, pins at full levels (pd_supply, own) | 10 nA | 0.17 nA | fast_hot | 0.10 to 0.17 nA |
| Either output's current in power-down, at 0.4, 1 and 1.98 V (pd_output, own) | 100 pA | 11.3 pA | fast_hot | 7.9 to 11.3 pA |
| Within 10% after PD falls: power-up with PD high, pulses of 1 and 5 us, 500 us of power-down, a burst of five 2 us pulses, and from the power-down operating point (wake, own) | 1000 us | 795 us | slow_cold, 500 us | 134 to 795 us |
| Larger output's peak over its operating point during those wake-ups (wake_peak, own) | 1.1 | 1.042 | fast_hot, 1 us pulse | 0.971 to 1.042 |
| Both outputs under 1% after PD rises (pd_entry, own) | 20 us | 3.4 us | tt | 2.7 to 3.4 us |
| Larger output's peak over its operating point after PD rises, every time point (pd_entry_peak, own) | 1.1 | 33.1, missed | fast_hot | 19.0 to 33.1 |
| Whole macro, trim code on the pins, typical corner (function_typical) | 5% | 0.85% | tt | 0.85% |
| Whole macro at every corner, trimmed at 27 C and 1.8 V (function) | 5% | 0.85% | tt | 0.32 to 0.85% |
| Whole macro with the code loaded 200 us after the ramp (late_code, own) | 5% | 0.86% | tt | 0.33 to 0.86% |
| Model against transistors, 0 to 70 C at 1.8 V and the corner's supply (model) | 2% | 0.132% | fast_hot | 0.066 to 0.132% |
| After trim, 40 mismatch samples (accuracy_mismatch, stretch) | 5% | 2.09% | tt, sample 28 | 0.33 to 2.09% |
| Untrimmed sigma/mean, 40 mismatch samples (untrimmed_spread, stretch) | 5% | 2.22% | tt | 2.22% |
| Largest trim step, 40 mismatch samples (trim_step_mismatch, own, stretch) | 1.5% | 1.508%, missed | tt, sample 27 | 1.27 to 1.51% |
| Smallest trim step, 40 mismatch samples (trim_monotonic_mismatch, own, stretch) | at least 0.1% | 1.00% | tt, sample 18 | 1.00 to 1.22% |
| Settling within 1% after the ramp (startup_settled, own, stretch) | 1000 us | 2824 us, missed | slow_cold | 2455 to 2824 us |
| Larger output's peak over its operating point after the ramp (startup_peak, own, stretch) | 2 | 0.9965 | fast_hot | 0.9927 to 0.9965 |
| Within 1% after PD falls (wake_settled, own, stretch) | 1000 us | 1500 us, missed | slow_cold | 269 us to not within 1% in the 1.5 ms window |
| Larger output's peak over its operating point after a supply dip returns (dip_peak, own, stretch) | 1.1 | 3.36, missed | tt | 2.14 to 3.36 |

Each drawn block has a configuration of its own (signoff/smidge_core.toml, signoff/smidge_startup.toml, signoff/smidge_dac.toml and signoff/smidge_sink.toml, kind analog), and so has the macro (signoff/smidge_macro.toml), all of which `make test` also runs. Each ends SIGNOFF PASS, with zero DRC errors in KLayout's and Magic's rules, an LVS match, and one row on the extracted layout; the macro's run also checks its LEF abstract. The figures are from `signoff run` of each configuration. The planted faults of the core (the pair's sources on X), of the DAC (tests/faults/dac_pins_reversed.patch, the trim pins wired to the mirrored bits in layout/dac.py) and of the macro (tests/faults/macro_trim_tracks_crossed.patch, TRIM4 and TRIM5 taken to the edge on crossed tracks in layout/macro.py) are caught by LVS in the same runs. The circuit fault of the start-up (tests/faults/startup_sn_ungated.patch, the injection gate SN a plain inverter of E, not cut by the power-down line, in its netlist and layout alike so that LVS still matches) is caught in the run of smidge_bias by pd_supply, which reads 6.3 to 18.4 uA over the three corners.

| Cell | Drawn by | Size | Area | Row | Extracted |
|---|---|---|---|---|---|
| smidge_bias (macro) | layout/macro.py | 332.5 × 706.8 um | 0.2350 mm² | Start-up within 10% after the 100 us ramp, whole macro at slow_cold (startup, at most 2000 us) | 1535 us |
| smidge_core | layout/core.py | 265.2 × 339.8 um | 0.0901 mm² | Core branch current, core alone (branch_current, 40 to 75 nA) | 52.3 to 56.6 nA |
| smidge_startup | layout/core.py | 156.8 × 70.2 um | 0.0110 mm² | Sense node SN with the loop running (sense_low, at most 100 mV) | 66 nV at most |
| smidge_dac | layout/dac.py | 257.1 × 208.7 um | 0.0536 mm² | Largest step over codes 0 to 63, DAC alone (dac_step, at most 1.5%) | 1.2487 to 1.2489% |
| smidge_sink | layout/sink.py | 308.5 × 74.1 um | 0.0229 mm² | Largest deviation of either output from IDAC, sink alone, outputs at 0.4 V and at the supply (copy_ratio, at most 1%) | 0.076 to 0.127% |

The untrimmed output at mid code is 107.67 nA at tt (mid_na of the trim bench in the same run). The function and late_code rows read both outputs at the end of a 3 ms transient, where the start-up tail is still below the operating point, so part of their figure is that tail: at tt the chip bench trims to code 26 and reads 99.40 nA at 3 ms, where the trim bench's operating point at that code, 27 C and 1.8 V is 99.634 nA (chip.log and trim.log of the same run), so 0.23 of the 0.60% is the tail. doc/crossings.md holds the start-up, restart, dip, code_step, DAC, compliance, line and temperature benches at the 16 crossings of process, supply and temperature (`make crossings`, schematic), where every binding row holds: code_settle within 11.1 to 14.8 us and dip_recovery within 938 to 1409 us. It also holds the dip bench over 40 mismatch samples at slow_cold and fast_hot on the drawn blocks, whose slowest recovery is 1711 us (fast_hot, sample 38, the 0.8 V dip). The 1% settling row is missed everywhere, because the loop approaches its operating point with a time constant of about 0.45 ms (doc/failures.md). The start-up's comparator trips at 25 to 33% of the operating loop current over the 16 crossings and at 20 to 30% over 10 mismatch samples at tt (the trip bench, doc/core.md).

doc/datasheet.md gives the curves, the pin levels, the start-up, supply dips, trim-code writes and wake-ups from power-down at the three corners, and each block's layout and area. The start-up from a 100 us supply ramp, on log axes, from the datasheet's run (`make datasheet`, which runs `signoff sim signoff/smidge_bias.toml temp line dac compliance startup dip pins code_step wake powerdown model --corner tt,slow_cold,fast_hot --samples 0`): the injection runs until the comparator lets go, 189 to 317 us from the start of the ramp (SN in startup.dat of the sign-off run above), and the outputs then approach their operating point from below with the loop's 0.45 ms tail.

![Start-up transient at tt, slow_cold and fast_hot (make datasheet)](doc/datasheet_startup.png)

## Layout

The macro is one column of the four drawn blocks, the core at the top, then the start-up, the sink and the DAC, joined on fixed tracks by layout/macro.py (no router): a spine of ten vertical met2 tracks along the right edge, reached from each block's port tracks by short met3 stubs. The power-down lines EN and ENB run on the two tracks farthest from the sensitive lines, and PG, PC and IDAC run between two VSS tracks, and the trim inputs leave the DAC straight down to the bottom edge, more than 110 um from the spine and crossing no other wire. Nothing is drawn above met3. `make layout` writes the macro's GDS (build/gds/smidge_bias.gds, with the blocks as its subcells) and its LEF abstract (build/lef/smidge_bias.lef); doc/core.md describes the placement, the tracks and the shielding.

<img src="doc/smidge_bias.png" alt="Layout of the macro (make png)" width="300">

| Pin | Edge | Metal | x (um) | y (um) |
|---|---|---|---|---|
| VDD | top and bottom | met2 | 319.97 to 320.97 | 0 to 692.86 |
| VSS | top and bottom | met2 | 321.97 to 322.97 and 329.97 to 330.97 | 0 to 692.86 |
| PD | right | met3 | 330.97 to 332.47 | 335.21 to 335.61 |
| TRIM0 to TRIM5 | bottom, left to right | met2, 0.32 um wide | 74.94 to 203.76, at a 25.7 um pitch | 0 to 1.00 |
| IOUT1 | right | met3 | 330.97 to 332.47 | 239.85 to 240.35 |
| IOUT2 | right | met3 | 330.97 to 332.47 | 241.39 to 241.89 |

The coordinates are from build/lef/smidge_bias.lef (`make layout`), with the origin at the macro's lower left corner; the datasheet lists every pin rectangle from the same file.

**The wiring between the blocks is in the rows.** layout/wiring.py takes Magic's extraction of the macro less the four blocks' own, net pair by net pair, and writes the top level with that difference as capacitors between its nets into circuit/smidge_bias_wired.spice (generated, committed, and saying so). Every bench includes that file, so every row of signoff/smidge_bias.toml simulates the extracted blocks together with the wiring between them; circuit/smidge_bias.spice stays the schematic for the macro's LVS, without ideal capacitors. signoff's rebuilt check holds the committed file equal to the one written from a fresh extraction in every run (`make wiring` renews it). The macro adds 34.7 fF to PG, 48.3 fF to PC, 25.6 fF to IDAC, 14.2 fF to G4 and 15.0 fF to DA, at most 0.38 fF from EN or ENB to any of them, and no capacitance between a trim input and PG, PC or IDAC. PG already carries 11.0 pF of the blocks' own wiring (both from `make extracted`). The macro's own start-up row on the whole extracted macro reads 1535.1 us at slow_cold, and the startup bench of smidge_bias on the leaves with the wiring capacitors 1524.2 us at the same corner (the two sign-off runs quoted above). The code_step and dip benches were last compared between the whole extracted macro and the leaves before the power-down input was added (within 1.2 us and 6 us), and that comparison has not been repeated.

## Use

A fresh clone needs the tools listed below on the PATH and PDK_ROOT pointing at the kit. Two commands then build and check everything:

```
git clone <this repository> smidge-bias && cd smidge-bias
make test
```

The Makefile makes its own Python environment (.venv, from requirements.txt) on first use and runs every Python step in it, signoff's own post scripts too. The other targets:

```
make sim CORNER=ss TEMP=0 VDD=1.62   # output current, line and temperature sweeps
make trim CORNER=ff SEED=7           # production trim: code and residual error
make tables                          # gm/ID and current-density tables under build/tables
make layout && make extract          # GDS of the blocks and the macro, the macro's LEF, Magic's netlists, the
                                     # top level with the macro's wiring, dc, temp and startup at CORNER
make model                           # the Verilog-A model from block runs at CORNER, against the transistors
make datasheet                       # doc/datasheet.md and its plots, with the whole sign-off run it quotes
make yield                           # trim yield of the model over the mismatch population, into doc/yield.md
make png                             # the layout pictures in doc/
make wiring                          # renews circuit/smidge_bias_wired.spice after a change to the layout or the
                                     # top level
make crossings                       # start-up, restart, dip, code-step, DAC, compliance, line, temp, wake and
                                     # powerdown benches at the 16 crossings, and the dip bench over 40 mismatch
                                     # samples at slow_cold and fast_hot
make test                            # DAC netlist check, pytest, the sim and trim examples above, layout,
                                     # every signoff configuration at once, open items
```

`make sim` takes CORNER (tt, ss, ff, sf, fs), TEMP and VDD. `make trim` measures both outputs at mid code at 27 C and 1.8 V, estimates the code from the ideal DAC law, searches towards 100 nA, and checks both outputs at 0, 27 and 70 C and 1.62, 1.8 and 1.98 V at the kept code, all in one ngspice process so that one mismatch draw (SEED) holds throughout. The test command that CI runs is `make test`, through .ci/run. `make signoff` runs the six configurations at the same time, each into its own build/signoff/NAME, and prints each run's output whole when it ends. On a clean clone with an empty HOME, .ci/run took 8 min 5 s on 8 cores and ended SIGNOFF PASS on smidge_core, smidge_dac, smidge_macro, smidge_sink and smidge_startup and SIGNOFF OPEN on smidge_bias, whose only failing row, pd_entry_peak, is open in signoff/pending, with the same figures as the run above. The spec rows of smidge_bias took 336 s, its wake bench six short transients at each corner among them. The single row of smidge_core simulates the merged netlist of the drawn core, as smidge_bias does, and took seconds where Magic's unmerged netlist took 525 s. `make datasheet` and `make yield` quote the whole `signoff run signoff/smidge_bias.toml` in build/signoff/smidge_bias and run it first when its report is missing or older than any source under circuit/, bench/, layout/, model/, smidge/, signoff/ or tests/faults/. JOBS (4 unless given) sets how many simulations they run at once. `make yield` and `make crossings` take too long for CI and record their results in doc/.

## Model

model/smidge_bias.va is a Verilog-A model of the running macro, compiled by OpenVAF. It has the top level's ports except PD, and it has no supply dependence below operation and no start-up or wake-up lag yet (model_power in signoff/pending), so a chip netlist that drives PD must use the transistors. Each output is

```
Iout,k = I0 · G · (1 + a1·ΔT + a2·ΔT²) · (1 + s·(VDD − 1.8)) · (wf + Σ wi·bi) / (wf + w5) · rk · (1 + g·(Vout,k − 1)) · tanh(Vout,k / vk)
bi     = (1 + tanh((V(TRIMi) − vtrip) / vs)) / 2
IDD    = Iq0 · (1 + q1·ΔT)          (without the output currents)
```

with ΔT = T − 27 C. Every parameter comes from a block simulation at the same corner, on the netlists that signoff gives the model bench (bench/model.py, `make model`). The bench wires the blocks itself, so a wiring slip in the top level shows up as model error.

| Parameter | Block run |
|---|---|
| I0, a1, a2 | core and start-up alone, one branch copied into a pMOS diode, DC operating point at 0, 27 and 70 C and 1.8 V |
| s | the same at 1.62 and 1.98 V, 27 C |
| G | DAC current at code 32 over Iref, with the DAC on the core's own PG and PC and an ammeter between the DAC and the sink |
| wf, w0 to w5 | DAC current at code 0 and with each bit alone |
| vtrip, vs | TRIM5 swept on the DAC, half-way crossing and 10% to 90% width |
| r1, r2, g | sink outputs held at 0.4 and 1.98 V |
| vk | sink outputs held at 0.1 V |
| Iq0, q1 | supply current at code 32 at 27 and 70 C, less the branch copy |

The bench then trims the whole macro on transistors at 27 C and 1.8 V with the product procedure, gives the model the same code, pins and loads, and compares both outputs at 0 to 70 C at 1.8 V and at the corner's supply. The model differs by 0.066 to 0.132% over the three corners (the model row above). The planted fault tests/faults/top_trim_bits_swapped.patch exchanges TRIM4 and TRIM5 at the top level, and the model row then reads 20.8 to 22.5% over the three corners (the faults check of the same sign-off run).

The model carries the trim-yield sweep (`make yield`, doc/yield.md): 10,000 model parts a corner at tt, ss and ff, each drawn from block runs over 40 mismatch seeds and trimmed with the product procedure, all land within ±2.8% over 0 to 70 C and 1.62 to 1.98 V. doc/datasheet.md (`make datasheet`) gives the curves, the start-up transient and the results table of the sign-off run.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| TRIM5..TRIM0 | input, CMOS | trim code, binary, TRIM5 is the MSB. Code 32 is mid code. Must be at valid levels before VDD reaches 1.62 V. A code may be written while running: the outputs are within half an LSB of their new value 20.3 us later at worst (code_settle in the run above). Drive to full CMOS levels, because a pin near its trip point (0.56 to 0.64 V) raises the supply current to as much as 3.6 uA at fast_hot (pins bench, doc/datasheet.md) |
| PD | input, CMOS | power-down, active high. High stops both outputs within 3.4 us, after a spike of up to 33 times the operating current for some tens of nanoseconds into each output (pd_entry_peak, open), and leaves 0.17 nA of supply current at most; low runs the macro, and the outputs are within 10% of their value 795 us after PD falls at worst, after a PD pulse of any length down to 1 us (wake and pd_entry in the run above). PD may be held high through the supply ramp. Its input inverter is sized as the trim inputs', so it too must be driven to full CMOS levels |
| IOUT1, IOUT2 | output, sink | 100 nA each after trim, compliance 0.4 V to 1.98 V; in power-down 11.3 pA at most |

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with libngspice | every simulation; the trim and whole-macro benches drive the shared library |
| SKY130 (sky130A) under $PDK_ROOT | device models, combined continuous set |
| Python 3.11 with numpy, matplotlib and pytest | sizing tables, measurements, trim procedure, model bench, yield sweep, datasheet and their tests, in the Makefile's own .venv |
| OpenVAF | compiles the Verilog-A model (build/model/smidge_bias.osdi) |
| gdstk, and KLayout's Python module | the layout scripts, the macro's GDS and its LEF abstract, and the layout pictures |
| LEF abstract (build/lef/smidge_bias.lef, from `make layout`) | what a chip's place-and-route tool reads to place the macro: its size, its pins on their metals at the edge, and obstructions over all other metal, so that the router reaches the pins and keeps its own wires off the macro's li1 to met3 |
| Magic, netgen and KLayout | extraction, LVS and DRC, run by signoff |
| signoff | the project's sign-off. It runs every bench at the typical, slow and fast corners and holds each figure to the specification, and for the drawn cells it also runs DRC, LVS and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending |

Each device copy that is compared with another is a separate instance. The core's pMOS branches and the DAC's bits, which are never compared unit by unit, use the kit device's m together with mult, so that each keeps the unit's model bin and draws the mismatch of its sum. Magic's netlist of the drawn core holds all 1,324 devices apart, which made a transient ten times slower, so the sign-off simulates it with identical parallel devices merged the same way (layout/reduce.py, `make extracted`), and signoff holds that netlist to the schematic and to Magic's capacitance. The DAC's 642 drawn devices are merged likewise into 71 instances and the sink's 199 into 19.
