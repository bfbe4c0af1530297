# Core

The core is a resistor-less beta multiplier after Chouhan and Halonen ("A 352 nW, 30 ppm/°C all MOS nano ampere current reference circuit", section 2, Fig. 4). Six branches of a cascoded pMOS mirror on PG and PC carry Iref each. Mna (diode) sits on the triode device Mnx, and Mnb shares its gate and sits on the triode device Mny. Mna and Mnb run in saturation in weak inversion with Sa : Sb = 1 : 4, so the loop holds

    Vgsa + Vx = Vgsb + Vdsy,    Vdsy − Vx ≈ n·UT·ln 4 + (body term of Mnb's lifted source)

and Iref is the current that makes the two triode devices drop that difference. Sub-circuit A (Mn1 on the composite pair Mn2 over Mn3) lifts Mny's gate, so Vgsy = Vgs1 + Vds3. Sub-circuit B (Mn4 on Mn5 over Mn6) drives Mnx.

## Temperature compensation

With one nMOS type every loop voltage scales with UT, and Iref would follow mobility times T squared. We cancel what remains with the ratio of the two triode resistances. Mn4 is 16 copies of Mn1's W=0.5 L=20 unit, so B's lift sits about 0.25 V under A's (G4 at 0.85 V against SU at 1.07 V at tt, regions bench). Mnx therefore runs at a smaller overdrive than Mny. Its overdrive grows faster in relative terms, so Rx rises more slowly with temperature than Ry, and Vx/Vdsy falls by about 3% from 27 to 70 C at tt (Vx 34 mV and Vdsy 78 mV at 27 C from the regions bench, rising 0.06 and 0.20 mV/C in the slopes bench). To first order Iref = (Vdsy − Vx)/(Ry − Rx), and Ry − Rx now rises faster than Ry alone, which pulls Iref down as it warms. The count of Mn4 copies sets the first-order slope. In the sizing runs of the core and start-up alone at tt (with the pMOS units then 1 um wide), 12, 16 and 20 copies gave end-point slopes of +130, −16 and −140 ppm/C.

Two other terms that do not scale with UT take part:

- the body effect of the lifted sources (Mn1 on M3, Mna on X, Mnb on Y), with every nMOS bulk at VSS;
- the lift of sub-circuit A, a difference of the gate voltages of Mn3 (moderate inversion, 110 nA in W=1 L=20) and Mn2 (deep weak inversion, W=128 L=4).

Note that Mn3 and Mn6 do not run in triode as in the reference. The regions bench shows their drain 0.27 V above VSS with an overdrive of 0.14 V at tt, so both devices of each composite pair are saturated and the lift is set by their different inversion levels.

## First-order analysis

The slopes bench simulates three loops with the core's own device sizes: the plain loop of the reference's Fig. 2 (Mna on VSS, Mn1 on VSS), the loop with sub-circuit A (Mna on VSS), and the whole core. Figures are end-point slopes over 0 to 70 C from `signoff sim signoff/smidge_bias.toml slopes --corner CORNER --samples 0 --schematic`.

| Figure | Plain loop, tt | With A, tt | Core, tt | Core, slow_cold | Core, fast_hot |
|---|---|---|---|---|---|
| dVgsy/dT (mV/C) | −0.41 | +0.60 | +0.59 | +0.63 | +0.56 |
| dVthn/dT (mV/C) | −0.96 | −0.96 | −0.96 | −0.96 | −0.97 |
| d(Vgsy − Vthn)/dT (mV/C) | +0.56 | +1.56 | +1.56 | +1.59 | +1.53 |
| dVdsy/dT (mV/C) | +0.20 | +0.14 | +0.20 | +0.20 | +0.20 |
| dVx/dT (mV/C) | | | +0.06 | +0.06 | +0.06 |
| d ln Iref/dT (ppm/C) | +6065 | +1321 | −48 | −29 | −62 |
| Iref at 0 C (nA) | 0.95 | 24.7 | 54.2 | 52.0 | 56.5 |

The plain loop at these sizes leaves Mny near weak inversion, so its current is tiny and strongly PTAT. Sub-circuit A lifts Mny's overdrive and brings the loop into the triode behaviour that the reference describes, which leaves a PTAT slope of about 1300 ppm/C. Sub-circuit B, sized apart from A, removes it. As the reference argues, Vgsy's slope must follow Vthn's only in the plain loop's first-order picture; in this loop Vgsy − Vthn rises by 1.56 mV/C and the compensation comes from Rx/Ry.

What remains in the whole macro is curvature. `make sim` at tt gives 108.38 nA at 0 C, 107.73 nA at 35 to 40 C and 108.06 nA at 70 C, a box coefficient of 86.6 ppm/C with an end-point slope of −42 ppm/C. The temp bench of the whole signoff run gives 86.5 ppm/C at tt, 75.5 ppm/C at slow_cold and 96.9 ppm/C at fast_hot, all under the 100 ppm/C design target.

## Loop gain

The loop's return ratio sets how slowly the outputs settle once the start-up has let go. PG's diode branch and the nMOS cascode that closes the loop both sit inside the core's netlist, so the loop-gain bench (bench/loop_gain.sp) does not split PG. It reads the return ratio from Blackman's relation instead: a test current drives PG, Zc is PG's impedance with the loop closed, Z0 the same with DA, G4 and SU, which set the closing current, held at AC ground, and T = 1 − Z0/Zc. The hold is a conductance proportional to the AC frequency, zero in the operating point, so both runs linearise the same state. A large capacitor would hold those nodes at 0 V through the transient that finds the operating point, and a large inductor in PG's gate line cannot be placed from the bench.

| Corner | Loop current | T at DC | 1 − T | Open-loop pole | Closed-loop pole | Tail, dominant pole | Tail, closed-loop pole |
|---|---|---|---|---|---|---|---|
| tt | 53.8 nA | 0.941 | 0.059 | 4.49 kHz | 301 Hz | 606 us | 529 us |
| slow_cold | 51.9 nA | 0.928 | 0.072 | 3.70 kHz | 295 Hz | 596 us | 539 us |
| fast_hot | 56.3 nA | 0.947 | 0.053 | 4.88 kHz | 306 Hz | 610 us | 520 us |

These are from `signoff sim signoff/smidge_bias.toml loop_gain --corner CORNER --samples 0` on the extracted blocks. The dominant-pole tail is 1/(2π f_open (1 − T)) and the closed-loop tail 1/(2π f_closed), where each pole is read where its magnitude has fallen by 3 dB. The loop is a positive-feedback loop held just under unity, so a disturbance of the closing current is amplified 14 to 19 times at DC and the loop's own pole, set by PG's capacitance and its diode, is pulled down by the same factor. |T| is largest at DC and stays between 0.14 and 0.40 from 10 kHz to 1 MHz, where the branches' gate capacitance couples PG into DA, G4 and SU directly, and 1 − T comes no closer to zero than at DC, so the loop cannot ring. The two estimates agree within 15%. The tail sets the 1% settling after every start and wake-up (the stretch rows startup_settled and wake_settled): a release within 10% of the operating point still needs about 2.3 tails, 1.2 ms, to come within 1%.

## Start-up

The start-up compares the loop current with a fraction of its own operating value. Four core units on PG pull the comparator node D up, and three test devices in series pull it down. The test devices sit on the gate R of a small replica of the pair, one pair-sized device over ten Mnx units on G4, fed by eight core units from PG. Because the replica's source X rises with its current as the core's X does, the test devices sink the replica current times about exp(V(X)/Vt), which grows faster than the copy. An inverter and a NOR gate with ENB turn D into SN, which drives two chains of eight W=0.5 L=20 devices that pull PG and PC down.

- While the loop runs, the test devices sink 1.51 to 1.73 times what the copy delivers, D sits about 30 mV above VSS and SN at zero.
- Below 25 to 33% of the operating current the copy wins, D rises and the injection runs, and over 10 mismatch samples at tt below 20 to 30%.
- In a dead loop both sides carry nothing. A copy of eight core units into three Mn1-unit diodes then leaves N1 low, and a W=1 L=1 leaker on N1 charges D. Any loop current lifts N1 above 1.5 V and turns the leaker off.
- A pair unit on the core's own DA sits in series with the test devices, so the injection also runs until the core's pair conducts. After a dead start the replica follows PG within microseconds, while DA and G4 follow hundreds of microseconds later, and the replica alone let go at 20% of the loop current.
- From the dead states of the restart and restart_leak benches the outputs rise above their operating point before they settle: 1.16, 1.00 and 1.18 times it at tt, slow_cold and fast_hot from SU at 0 V, and 1.20, 1.02 and 1.22 times from SU at its leakage level (peak_ratio of the whole `signoff run signoff/smidge_bias.toml` of the README, four blocks drawn). From a supply ramp they approach from below.
- The two injection chains draw 1.3 to 1.6 uA together at most (`signoff sim signoff/smidge_bias.toml startup --corner tt,slow_cold,fast_hot --samples 0`, drawn start-up), so PG falls by a few mV per us and lands near its operating point.

| Corner | N1 | D | R | X, replica | X, core |
|---|---|---|---|---|---|
| tt | 1.79 V | 31 mV | 0.50 V | 28.7 mV | 33.5 mV |
| slow_cold | 1.62 V | 29 mV | 0.54 V | 27.2 mV | 31.4 mV |
| fast_hot | 1.86 V | 35 mV | 0.44 V | 31.2 mV | 37.0 mV |

These are from `signoff sim signoff/smidge_bias.toml regions --corner CORNER --samples 0 --schematic`, which prints them as node lines.

The trip bench (bench/trip.sp) holds PG, D and SN, sweeps PG, and reads the comparator against the loop current of each PG level. It prints the loop current at which the pull-up wins, in percent of the operating point (trip_pct), and the test devices' net pull-down over the pull-up at the operating point (hold_ratio). It has no row.

| Run | trip_pct | hold_ratio |
|---|---|---|
| tt, slow_cold, fast_hot, drawn core and start-up | 29.3 to 29.9 | 1.59 to 1.63 |
| 16 crossings, schematic | 25.4 to 33.0 | 1.51 to 1.73 |
| 10 mismatch samples at tt, schematic | 19.6 to 29.7 | 1.62 to 1.73 |

The runs are `signoff sim signoff/smidge_bias.toml trip --corner tt,slow_cold,fast_hot --samples 0`, the same on the crossing configuration that `make crossings` writes (build/crossings/crossings.toml) with `--schematic`, and `--corner tt --samples 10 --schematic`.

We compare against a replica because the first start-up, which fired only when no loop current flowed, counted 0.15% of the operating current as running, and after a supply dip the loop regrew on its own against PG's capacitance for up to 4 ms. The own row dip_recovery holds the recovery after dips to 0.8, 0.9 and 1.0 V to 2 ms, and restart_leak starts the macro from a dead loop that holds SU at its leakage level (doc/failures.md).

## Power-down

PD is a CMOS input like the trim pins. Its inverter in the start-up (a W=0.8 L=20 pMOS over a W=0.42 L=4 nMOS, as the trim inputs') gives EN, high while the macro runs, and a second inverter gives ENB. Each switch sits in the block that owns its net. The nMOS switches are W=0.42 L=1 devices, whose leakage in operation is picoamps, and PG's pull-up is wide, because it must lift PG's tens of pF as fast as the nMOS switches empty their lines.

| Block | Switch | In power-down |
|---|---|---|
| core | pMOS on PG, four W=5 L=0.5 fingers | PG at VDD within 0.3 us, every pMOS mirror off |
| core | nMOS on DA, SU, G4, G2, G5 and NG | the loop's nMOS gate lines at VSS, so every wake-up starts from the same dead loop |
| start-up | nMOS on N1, N2 and N3 | the diode stack empty, so the leaker fires on wake-up |
| start-up | nMOS on R and X | the replica at VSS, so G4's fall cannot pump it below VSS |
| start-up | NOR of E and ENB for SN | the injection cut in series |
| sink | nMOS on IDAC and NC | the mirror and its cascode bias off |
| sink | pMOS on n1 and n2 | the output cascodes' sources at VDD, the outputs off within microseconds |

- PC is left to its diode. Pulled to VDD as well, it lifted the floating cascode sources 0.25 V over VDD, and on wake-up their charge ran into DA and SU ahead of any loop current, which gave a 1.2 times peak (doc/failures.md).
- A device that overpowers a node to hold it in power-down draws the other side's full current, 13 to 19 uA at fast_hot for SN, so every hold is a series cut or a switch on a node that nothing else drives.
- While the injection runs (E low), two more core units (XMHa and XMHb, behind XMHS) join the comparator's pull-up, so the injection lets go at 1.5 times the pull-up and falls back in at the pull-up. At the operating point the test devices hold 1.51 to 1.73 times the pull-up over the 16 crossings (trip bench), so the release margin is small at some crossings.
- PG's pull-up was first a W=0.42 L=1 device like the other switches. It lifted PG at 0.24 V/us, so a 1 us PD pulse left PG part way down, the injection let go early, and the wake-up peaked at 1.40 at fast_hot (doc/failures.md, Wake-up after a short PD pulse). Its leakage in operation moves the outputs by 0.02%.
- DA and G4 charge from single branches and lag PG by tens of microseconds after a wake-up, so the core's nMOS cascode closes the loop late and hard. After a burst of short PD pulses this gave a peak of 1.16 at fast_hot. EN's rise at PD's fall therefore lifts DA and G4 through two MOS capacitors in the start-up (0.27 and 0.4 pF), by 0.08 to 0.10 V at tt and 0.17 to 0.22 V at fast_hot, about where a long power-down leaves them through PC's drift. At slow_cold EN rises on the PD input's weak pull-up while ENB still holds the lines, so the kick is lost there, where the release is not late (1 us after PD falls, on copies of the wake deck with the start-up's schematic, not kept). The kick also lets the injection go a little earlier after a power-up, which costs the startup row about 300 us at tt (1322 against 975 us) within its 2000 us limit (doc/failures.md, Release of the injection over the ranges).

The wake bench (bench/wake.sp) runs one PD sequence a run, through 1 kOhm with 10 ns edges, each ending with a 1.5 ms wake-up: PD held high through the 100 us supply ramp and released at 0.5 ms (pd_case 1), and from a settled operating point a 1 us pulse (2), a 5 us pulse (3), 500 us of power-down (4) and a burst of five 2 us pulses 20 us apart (5), and PD released from the power-down operating point (6). The peaks are read in the burst's gaps too, and every rise of PD is read for pd_entry_peak from the last point where PD is still low, because the PD buffer trips under half of the pin's level. The powerdown bench holds PD at VDD with the trim pins at full levels and reads the supply and both outputs at 0.4, 1 and 1.98 V, from a transient that starts at the power-down operating point.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Within 10%, power-up with PD high (pd_case 1) | 275 us | 691 us | 252 us |
| after a 1 us pulse (2) | 175 us | 476 us | 134 us |
| after a 5 us pulse (3) | 179 us | 425 us | 137 us |
| after 500 us of power-down (4) | 346 us | 795 us | 159 us |
| after a burst of five 2 us pulses (5) | 193 us | 648 us | 149 us |
| from the power-down operating point (6) | 237 us | 695 us | 254 us |
| Largest peak over the operating point, any sequence | 0.999 | 0.985 | 1.042 |
| Within 1%, fastest and slowest sequence | 269 us, over 1500 us | over 1500 us | 432 us, over 1500 us |
| Outputs under 1% after PD rises | 3.4 us | 2.7 us | 2.8 us |
| Largest peak after PD rises | 28.1 | 19.0 | 33.1 |
| Supply current in power-down | 0.10 nA | 0.10 nA | 0.17 nA |
| Largest output current in power-down | 7.9 pA | 7.9 pA | 11.3 pA |

These are the wake and powerdown figures of the whole `signoff run signoff/smidge_bias.toml` of the README. The wake-ups come from below at slow_cold and tt and pass their value by at most 4.2% at fast_hot (after the 1 us pulse). The injection lets go 120 to 124 us after PD falls at fast_hot, 159 to 164 us at tt and 233 to 242 us at slow_cold, whatever the sequence, before the outputs have risen, and the outputs then follow the loop, so that the slower wake-ups take up to three times as long as the injection. The slowest is the wake-up after 500 us of power-down at slow_cold, which crosses 90% at 795 us. At the end of the 1.5 ms window the outputs are 0.1 to 1.2% off at tt, 0.1 to 1.0% at fast_hot and 1.5 to 2.9% at slow_cold (wake.dat of the same run): a wake-up that crosses 90% late needs about 2.3 of the loop's tails of about 530 us (Loop gain) more to come within 1%, so only the quicker sequences are within 1% in the window (wake_settled, stretch).

At tt and slow_cold the output current in power-down is exactly 4.0 pA per volt of output (4.0, 1.6 and 7.9 pA at 1, 0.4 and 1.98 V), a conductance that matches ngspice's gmin of 1 pS on four junctions, so there pd_output reads the simulator's floor rather than the devices' leakage. At fast_hot the leakage adds to it. When PD rises, the sink's pull-ups lift n1 and n2 by 1.6 V in about 20 ns, which couples through the cascodes into NC, and each output sinks 19 to 33 times its operating current for some tens of nanoseconds (pd_entry_peak, open; doc/failures.md, Power-down entry spike).

At the crossings the wake and wake_peak rows are not met (`make crossings` on the schematic, doc/crossings.md). Cold at 1.98 V the injection lets go late and the outputs peak at 1.18 to 1.36 times their value, hot at 1.62 V it lets go early and the outputs are still 7 to 10% low 1.5 ms after PD falls, and at ss and sf at 0 C and 1.62 V and at 70 C and 1.98 V the wake-ups take 1031 to 1071 us. Copies of the wake deck with the drawn core, DAC and sink and the start-up's schematic gave 1.20 to 1.32 and 5 to 10% low at the same ends (doc/failures.md, Release of the injection over the ranges). The loop's return ratio at those crossings is 0.92 to 0.95, as at the corners, so the tail is not what differs: the comparator's trip moves with G4's lag, which depends on temperature and supply. Both stay open in signoff/pending.

## DAC

The DAC mirrors PG through 111 units identical to one unit of a core branch. 48 fixed units feed the summing node, and bit k adds 2^k units. Each bit's drain node is steered by two pMOS switches, one to the summing node and one to a dump node, driven from an inverter on the pin and a second inverter after it. The summing node feeds IDAC through two copies of the core's W=5 cascode on PC, and the dump node sends the off bits' current to VSS through two more copies on PC.

- Every unit carries its current whatever the code, so its sections stay where they are and the gate charge on PG does not depend on the code. PG moves by less than 10 uV between codes 0, 32 and 63 at every corner.
- The dump node sits 11 mV above the summing node at code 0 and 41 mV below it at code 32. At code 63 nothing flows into it and it falls about 0.33 V below the summing node, which only adds to a unit's headroom when its bit is next turned off.
- The supply current no longer depends on the code, because all 111 units always flow. It is about 40 nA more than with series switches alone.

| Corner | Summing node, code 0 / 32 / 63 | Dump node, code 0 / 32 / 63 | PG |
|---|---|---|---|
| tt | 1.608 / 1.630 / 1.644 V | 1.619 / 1.589 / 1.311 V | 0.845 V |
| slow_cold | 1.441 / 1.463 / 1.476 V | 1.452 / 1.422 / 1.156 V | 0.602 V |
| fast_hot | 1.772 / 1.795 / 1.810 V | 1.784 / 1.753 / 1.463 V | 1.119 V |

These are operating points of the whole macro at each corner's supply, from `signoff sim signoff/smidge_bias.toml dac_nodes --corner tt,slow_cold,fast_hot --schematic`. The bench probes nodes inside the DAC, so it runs on the schematic only.

The same bench prints the smallest saturation margin (VDS above the model's VDSAT) of the units' drain-side sections, over the fixed units and every bit, and the margins of the output and dump cascodes.

| Corner | Smallest unit margin, code 0 / 32 / 63 | Output cascode, code 0 / 63 | Dump cascode, code 0 / 63 |
|---|---|---|---|
| tt | 72 / 61 / 47 mV | 1.08 / 1.08 V | 1.57 / 1.27 V |
| slow_cold | 66 / 56 / 42 mV | 0.88 / 0.88 V | 1.41 / 1.12 V |
| fast_hot | 75 / 64 / 49 mV | 1.29 / 1.29 V | 1.73 / 1.42 V |

The margin falls with the code, because the output cascode carries 48 units at code 0 and 111 at code 63 and the summing node rises 37 mV with its gate-source voltage. At code 63 it is 42 to 49 mV at the 16 crossings (42 mV at ss, 0 C, 1.62 V; the same bench on the crossing configuration that `make crossings` writes, `--schematic`), below the 50 mV that the core keeps (Regions). In weak inversion the model's VDSAT understates the usual 4·UT, so the top codes run the units closest to the edge of saturation. The trim steps at the top codes stay within 1.23 to 1.25% at every corner (the dac bench of the README's run), so the effect is inside the measured step sizes; a deeper margin would need a smaller cascode gate-source voltage or a lower PC.

The code_step bench changes the code from 63 to 0, 0 to 63, 63 to 32 and 32 to 31 while the macro runs, each held 500 us, with the pins driven through 1 kOhm with 10 ns edges, and reads the last time that either output is more than half an LSB (0.625%) from the operating point of the new code. The own row code_settle holds that to 100 us. A change first couples through the switches' gates for under a microsecond, and the outputs then follow IDAC with a time constant of a few microseconds, set by the sink's input diode.

## Regions

The regions bench prints every listed device's margin to its intended region at mid code. Series stacks are judged at their drain-side section. From `signoff sim signoff/smidge_bias.toml regions --corner CORNER --samples 0 --schematic`:

| Corner | Smallest saturation margin | Device | Smallest triode margin (overdrive − Vds) |
|---|---|---|---|
| tt | 61 mV | pMOS unit, drain-side section (XMP2d) | 268 mV (Mnx) |
| slow_cold | 56 mV | pMOS unit, drain-side section (XMP2d) | 250 mV (Mnx) |
| fast_hot | 54 mV | Mna's cascode MCa | 302 mV (Mnx) |

Every saturated device keeps at least 50 mV above the model's saturation voltage at the three corners. The figures are those of the macro with the power-down input, whose operating point the bench now takes from a forced transient (doc/failures.md, Operating point in the zero-current state). In weak inversion that voltage understates the usual 4·UT, so the pMOS unit margin is the one to watch when the corners are closed.

## Crossings

`make sim CORNER=C TEMP=T VDD=V` ran once at each crossing of ss, ff, sf and fs with 0 and 70 C and 1.62 and 1.98 V, at mid code on the schematic. The DC function holds at every crossing. The box coefficient is the 0 to 70 C sweep at the crossing's supply, so it does not depend on TEMP.

| Process | Supply (V) | IOUT at 0 C (nA) | IOUT at 70 C (nA) | Line sensitivity at 0 C / 70 C (%/V) | Box TC at this supply (ppm/C) |
|---|---|---|---|---|---|
| ss | 1.62 | 103.99 | 103.81 | 0.227 / 0.177 | 74.6 |
| ss | 1.98 | 104.07 | 103.88 | 0.227 / 0.177 | 76.2 |
| ff | 1.62 | 112.72 | 112.26 | 0.953 / 1.007 | 96.9 |
| ff | 1.98 | 113.10 | 112.67 | 0.953 / 1.007 | 95.9 |
| sf | 1.62 | 107.79 | 107.70 | 0.230 / 0.179 | 74.3 |
| sf | 1.98 | 107.88 | 107.77 | 0.230 / 0.179 | 75.9 |
| fs | 1.62 | 109.04 | 108.41 | 0.216 / 0.171 | 108.2 |
| fs | 1.98 | 109.12 | 108.48 | 0.216 / 0.171 | 109.9 |

The fs crossings give the largest coefficient (110 ppm/C), over the 100 ppm/C design target but under the 200 ppm/C limit. The ff crossings give the largest line sensitivity (1.0 %/V). `make crossings` runs the startup, restart, restart_leak, dip, code_step, dac, compliance, line, temp, wake and powerdown benches at the same 16 crossings (doc/crossings.md, schematic). The rows of the specification and the start-up's own rows hold there wherever the deck ran, and the 1% settling stretch row is missed at every crossing. At fs, 70 C, 1.62 V the compliance and powerdown decks found no operating point (signoff/pending). The wake rows are discussed under Power-down.

## Headroom

The regions bench also prints the main node voltages at its operating point (`signoff sim signoff/smidge_bias.toml regions --corner CORNER --samples 0 --schematic`). At slow_cold PG sits at 0.60 V and PC at 0.49 V. Mnb's stack (Mny's 72 mV, Mnb, MCb) fits under PG with 0.27 V across Mnb. SU, the highest nMOS gate, stays at 1.09 V, which leaves the branch-3 cascode 0.33 V above its saturation voltage. At fast_hot PG rises to 1.12 V and SU falls to 1.07 V.

## Layout

The core and the start-up are drawn by layout/core.py, one gdstk function a cell, and `make png` draws doc/smidge_core.png and doc/smidge_startup.png. The core is 265.2 × 335.2 um and the start-up 156.1 × 60.8 um.

- The pMOS array holds 102 rows of ten W=0.8 L=20 fingers, with a shorted dummy at each row end and a dummy row at the top and bottom, in one n-well. Each branch runs in two mirrored halves (VDD, s1, s2, s3, p and back), and the inner node of every series section is strapped across all of its units through a met2 channel track, because netgen merges parallel devices but not series stacks.
- Mna and Mnb share one row in common centroid (D B B A B B B B A B B D), and MCa and MCb sit above them in the same form (D B B A B B D). Every W=4 unit is a single-finger island in one orientation.
- Mny is eight gates on one diffusion. Mnx is one diffusion from X to VSS and back, so that the two regions of each inner node join by a short strap. Mn2 and Mn5 are 16 fingers of W=8 L=4, and Mn4 is two rows of eight.
- Every nMOS row has its VSS tap strap and every pMOS row a VDD tap. The ports are labelled on met2, and SN in the start-up as well, because the benches probe it.
- The power-down switches of the core are one pMOS row under the cascodes (PG's pull-up, on their VDD tap) and one nMOS row at the bottom of the block, the six pull-downs in pairs on shared VSS sources. In the start-up, the release pull-up XMHa and XMHb is a second diffusion in the copies' row, beside XMCB and in its orientation, because the test devices compare its current with XMCB's. The PD inverter, the EN buffer, the NOR and the resets of the diode stack fill rows of their own in the start-up's pMOS well and under its nMOS rows.

Magic extracts 1,324 devices from the core, 230 of them shorted dummies, and LVS matches 92 after netgen's merge. The whole-macro benches simulate that netlist with identical parallel devices merged (make extracted), 93 instances. At slow_cold the merged netlist gives the same untrimmed output (103.79 nA) and start-up settling (1569.8 us) as Magic's own, in 5 s of the startup bench instead of 49 s (`signoff sim ... --corner slow_cold --samples 0` on the configuration and on a scratch copy without its extracted key).

What moved from the schematic to the extracted core and start-up, from the two whole signoff runs of the README:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Untrimmed output, mid code (nA) | 107.78 to 107.66 | 103.99 to 103.79 | 112.67 to 112.63 |
| Box TC (ppm/C) | 86.6 to 86.0 | 75.5 to 74.6 | 96.9 to 96.7 |
| Startup, 10% (us) | 1261 to 1345 | 1338 to 1570 | 1227 to 1308 |
| Accuracy after trim (%) | 0.34 to 0.41 | 0.39 to 0.57 | 0.51 to 0.54 |

The DC figures move by 0.2% at most, because the drawn devices are the schematic's and the wiring adds only capacitance. The start-up slows by 7% at tt and 17% at slow_cold. Its tail is set by the capacitance on PG against the loop's small restoring conductance, and the drawn core adds 6.7 pF of wiring on PG, 17 pF in all, and the junctions of its shared diffusions. We have not separated the share of each. The untrimmed outputs above are `signoff sim signoff/smidge_bias.toml dc --corner CORNER --samples 0` with and without `--schematic`.

## DAC layout

The DAC is drawn by layout/dac.py, and `make png` draws doc/smidge_dac.png. The cell is 257.1 × 208.7 um. The unit array fills the top, the output and dump cascodes sit in one row under it, and the input inverters and switches sit in six slices along the bottom edge, one for each bit. Every net reaches a met2 track in the channel on the right, as in the core.

![Layout of smidge_dac (make png)](smidge_dac.png)

### Unit array

Each unit is four series sections of W=0.8 L=20, drawn as four single-finger islands stacked in one column. Four finger rows, one for each section, make a band, and the array holds 13 bands of nine units. The nets of each section are strapped in the gap under its row, so every unit of a group shares that group's three inner nodes (f_1 to f_3 for the fixed units, b5_1 to b5_3 for bit 5 and so on), because netgen merges parallel devices but not series stacks. Neighbouring bands meet on their drain straps (sum and the bit nodes) and a VDD strap over an n-tap, which keeps every p-diffusion within 15 um of a tap.

The map gives one character for each unit: 0 to 5 for the bits, f for the 48 fixed units and d for a dummy. The outer d columns are the dummy fingers at the ends of every row.

```
d d f f f f f f f d d
d 5 5 4 5 f 5 4 5 5 d
d f 3 f f f f f 3 f d
d 5 4 5 4 f 4 5 4 5 d
d f f 3 f f f 3 f f d
d 5 5 4 5 f 5 4 5 5 d
d d 2 2 1 0 1 2 2 d d
d 5 5 4 5 f 5 4 5 5 d
d f f 3 f f f 3 f f d
d 5 4 5 4 f 4 5 4 5 d
d f 3 f f f f f 3 f d
d 5 5 4 5 f 5 4 5 5 d
d d f f f f f f f d d
```

Every bit is placed symmetrically about the centre in both directions. Bit 0 is the centre unit, bits 1 and 2 share the centre band, and bits 3 to 5 and the fixed units are spread over the other bands, so a linear gradient moves every bit by the same share. The bands differ in how many nets they strap, so the gaps between rows are padded to be symmetric about the middle, and the script asserts that the centroid of every group, taken from the drawn fingers, lies at the array's centre.

### Dummies

A dummy finger closes each end of every finger row, so that a dummy unit stands at both ends of each band, and a row of dummy fingers runs above and below the array. The six spare places of the 9 × 13 grid are the ends of the first, the middle and the last band. A dummy has its gate, source and drain tied together on the fixed units' node of its row, so that Magic extracts a device that LVS drops and its junction leakage lands in the fixed current, whatever the code. On an earlier layout the dummies sat on the first net strapped under their row, which in the middle band is a bit 2 node, and at fast_hot the change from code 3 to 4 came out at 1.2534%, where no step of the final layout exceeds 1.249% (dac_alone bench).

### Cascodes, inverters and switches

The two output cascodes are one diffusion of two W=5 L=1 fingers from sum to IDAC, and the two dump cascodes a second one from dump to VSS, both on PC. Each slice holds its bit's switch to sum, its switch to dump, then the pMOS and the nMOS of its two inverters, with tracks of its own for TRIMk, trimbk, trimtk and bitk. The trim pins are labelled on those tracks. Because the slices have their straps at the same heights, each bitk leaves its slice up its own track to a strap of its own above the slices. The switches of bits 4 and 5 are two and four W=1 fingers, in the schematic too (the kit device with m = mult), so that every slice has the same row heights and both netlists simulate the switches in one bin.

### Extraction

Magic extracts 642 devices, 150 of them shorted dummies, and `make extracted` merges identical parallel devices into 71 instances (build/reduced/smidge_dac.spice), which signoff/smidge_bias.toml names as the DAC's extracted netlist. The merge matters for the long benches. At tt the whole-macro dac bench took 20 s with the merged netlist, 143 s with Magic's own and 17 s with the schematic, and the code_step bench 15 s, 37 s and 14 s (`signoff sim ... dac` and `code_step` with `-j 1`, the last two on scratch copies of the configuration). The drawn DAC adds 3.30 pF of wiring to PG, 0.82 pF to sum and 0.09 pF to dump.

signoff/smidge_dac.toml checks the cell alone. It has zero DRC errors in KLayout's and Magic's rules, an LVS match, and one row on Magic's netlist, dac_step. Its bench (bench/dac_alone.sp) builds PG from one core branch, diode-connected through its cascode and fed by 55 nA, and PC from a copy of the core's PC diode fed by 13.75 nA, holds IDAC at 0.5 V (the sink's input sits at 0.45 to 0.53 V over the three corners), sweeps the code from 0 to 63 and prints the largest and smallest step as a share of the mid-code current.

| Corner | Largest step (dac_step, at most 1.5%) | Smallest step | IDAC at mid code |
|---|---|---|---|
| tt | 1.2489% | 1.2350% | 110.03 nA |
| slow_cold | 1.2488% | 1.2340% | 110.02 nA |
| fast_hot | 1.2487% | 1.2349% | 110.16 nA |

These are from `signoff run signoff/smidge_dac.toml`, which ends SIGNOFF PASS. On the schematic the largest step is 1.2490 to 1.2495%. The planted fault tests/faults/dac_pins_reversed.patch wires each trim pin to the inverter of the mirrored bit in layout/dac.py, and LVS of smidge_dac fails on it.

### Drawn against schematic

The whole-macro benches at tt, from `signoff sim signoff/smidge_bias.toml dac code_step supply dc --corner tt --samples 0`, once with `--schematic`, once on a scratch copy without the DAC's cell entry, and once as configured. The sink is on its schematic in all three.

| Figure at tt | All schematic | Core and start-up drawn | Core, start-up and DAC drawn |
|---|---|---|---|
| Largest step at 0 / 70 C (%) | 1.2490 / 1.2494 | 1.2490 / 1.2494 | 1.2488 / 1.2487 |
| Smallest step at 0 / 70 C (%) | 1.2350 / 1.2360 | 1.2350 / 1.2360 | 1.2348 / 1.2353 |
| Range down / up at 0 C (%) | 39.863 / 38.400 | 39.863 / 38.400 | 39.857 / 38.394 |
| Code settling, slowest change (us) | 12.3 | 12.3 | 18.7 |
| Supply current (nA) | 564.6 | 564.0 | 564.0 |
| Output at mid code (nA) | 107.78 | 107.66 | 107.68 |

At slow_cold and fast_hot (`signoff sim signoff/smidge_bias.toml dac code_step --corner slow_cold,fast_hot --samples 0`, with and without `--schematic`) the largest step moves from 1.2494% to 1.2487% and 1.2488%, the smallest from 1.2336% and 1.2362% to 1.2334% and 1.2360%, and the code settling from 12.5 to 19.3 us and from 13.3 to 18.3 us.

The DC figures move by less than 0.01 points of step. The code step settles 6 us later, well inside its 100 us row. On log time and error axes the waveforms show the same single exponential approach as with the schematic DAC, only slower, and then a tail of 0.1 to 0.3% that the loop removes over the next few hundred microseconds. The 32 to 31 change swings from 109.4 to 100.4 nA about its final 106.4 nA, where with the schematic DAC it swings from 112.1 to 103.3 nA. Both wiring loads take part. Leaving out the capacitors on sum in a scratch copy of the merged netlist gives 16.2 us at tt, and leaving out those on PG gives 17.0 us.

The DAC's wiring on PG also lengthens the loop's tail after a start. On the startup bench (`signoff sim signoff/smidge_bias.toml startup --corner CORNER --samples 0`, and the same on the scratch copy) the outputs come within 10% in 1148 us instead of 1007 us at tt and in 1060 us instead of 867 us at slow_cold, and within 1% in 2398 and 2340 us instead of 2227 and 2117 us. The dip bench at slow_cold recovers in 363 us against 393 us, but as the supply returns the outputs now spike for about a microsecond, to 1.80 times their operating point against 1.22 with the schematic DAC. No row holds that peak, and we have not yet traced its path. Of the 3.30 pF on PG, 1.86 pF is to VDD, 1.16 pF to the units' inner nodes and 0.25 pF to sum.

## Sink layout

The sink is drawn by layout/sink.py on the same row primitives, and `make png` draws doc/smidge_sink.png. The cell is 308.5 × 74.1 um. The bias branch fills the upper part in its own n-well, and the mirror sits below it in two matched rows.

- The input diode and both outputs are four W=5 L=20 fingers each, and their cascodes four W=7.5 L=10 lvt fingers each. In the schematic each of the six devices is the kit device with m = mult = 4, so it keeps its own mismatch draw.
- The lower devices share one row in the order D A B C C B A A B C C B A D, where A is the input diode, B and C are the outputs and D is a dummy shorted to VSS. Every device has its centroid at the middle of the row. Each finger is a single-finger island with its drain on the left.
- The cascodes repeat the pattern in their own row, centred over the lower row and covered by the LVTN marker.
- The 36 bias units are twelve rows of twelve W=0.8 L=20 fingers, each row one series section. The rows run VDD, pb1, pb2, pb3, pb4 and back in three halves, and every inner node is strapped across all 36 of its units through a channel track, because netgen merges parallel devices but not series stacks. Each row has a shorted dummy at both ends, and a VDD strap lies between its gate bar and the section strap under it.
- The bias cascode XMpbc sits under the array at its right end and shares the pb4 strap. The nMOS diode XMnb, two fingers, sits at the right end between the n-well and the mirror's cascode row.
- Every row has its tap strap. The ports are labelled on the met2 tracks along the right edge.
- The power-down switches sit under the mirror: the IDAC and NC pull-downs on one diffusion beside the lower row's VSS strap, and the n1 and n2 pull-ups in two equal rows in an n-well of their own, the n1 row one track pitch left of the n2 row so that both drain straps are 10.46 um long.

The fingers replace one W=20 and one W=30 device each. W=5 lies on the lower edge of the kit's 5 to 7 um bin, where the combined models join without a step, and W=7.5 stays in the bin of the W=30 device. The split moved the untrimmed output by 0.001 nA at each corner (107.777 to 107.778 nA at tt, 103.987 to 103.988 nA at slow_cold, 112.669 to 112.670 nA at fast_hot), the copy error of the sink alone at tt from 0.090% to 0.095%, and the saturation margins of the lower devices by less than 1 mV. These come from the dc and regions benches of signoff/smidge_bias.toml and the sink_ratio bench, with `--schematic`, before and after the split.

| Check or row | Result |
|---|---|
| DRC, KLayout and Magic rules | no violation |
| LVS | 16 devices and 9 ports match |
| Wiring capacitance | 3.36 pF, of which 1.00 pF on PG and 0.09 pF on NC |
| Copy error at tt, slow_cold and fast_hot, extracted (copy_ratio, at most 1%) | 0.093%, 0.076%, 0.127% |

These are from `signoff run signoff/smidge_sink.toml`, which ends SIGNOFF PASS. The sink_ratio bench feeds IDAC with 110 nA, sets PG from a diode-connected copy of a core branch on 55 nA and PC from the core's two-section diode on a quarter of that, and holds both outputs at 0.4 V and at the corner's supply. The worst case is always the outputs at the supply, where they run above IDAC.

Magic extracts 199 devices from the sink, 28 of them shorted dummies. The whole-macro benches simulate them with identical parallel devices merged (layout/reduce.py, `make extracted`), 19 instances. On the startup deck at tt, ngspice takes about 13 s with Magic's netlist, 7 s with the merged one and 7 s with the sink's schematic. The merged netlist gives the same DC figures as Magic's and a 10% settling 6 us later (1085.2 against 1079.0 us).

Two details of the drawing come from the start-up transient. In a first drawing the gate bars of the array lay next to the section straps, which coupled PG to every section node by about 115 fF. When the injection pulled PG down it pulled the section nodes with it, NC arrived after IDAC, and at slow_cold the outputs rose to 1.24 times their operating point when the injection let go. The VDD strap brings that coupling to 49 fF. In the same drawing the NC and PC straps ran side by side across the cell (34 fF), which doubled the iterations of the startup bench, so XMpbc and XMnb now sit at the channel end.

What moved when the sink is simulated from its layout:

| Figure | Schematic | Core and start-up drawn | Sink drawn too |
|---|---|---|---|
| Untrimmed output at tt, slow_cold, fast_hot (nA) | 107.78, 103.99, 112.67 | 107.66, 103.79, 112.63 | 107.66, 103.79, 112.63 |
| Output change from 0.4 to 1.98 V at slow_cold (%) | 0.1595 | 0.1596 | 0.1596 |
| Start-up within 10% at tt, slow_cold, fast_hot (us) | 594.5, 1091.1, 360.1 | 1058.9, 959.0, 992.7 | 1085.2, 991.8, 1017.8 |
| Start-up within 1% at tt, slow_cold, fast_hot (us) | 1764.5, 2281.1, 1510.1 | 2298.9, 2219.0, 2212.7 | 2335.2, 2271.8, 2247.8 |
| Peak ratio at tt, slow_cold, fast_hot | 0.9992, 0.9976, 0.9995 | 0.9974, 0.9977, 0.9978 | 0.9971, 0.9974, 0.9977 |

The runs are `signoff sim signoff/smidge_bias.toml dc --corner tt,slow_cold,fast_hot --samples 0`, the same for compliance at slow_cold and for startup at the three corners, with `--schematic` for the first column and without the sink's layout key for the second.

The drawn sink leaves the DC figures unchanged, because its wiring adds only capacitance. The start-up reaches 10% 25 to 33 us (3%) later, and 1% 35 to 53 us later. The sink adds 1.00 pF of wiring to PG, against the core's own 6.68 pF. On linear and log axes the outputs follow the same path as with the sink's schematic and start 4 to 6 us later. Their first rise when the injection lets go reaches 84, 94 and 90 nA at tt, slow_cold and fast_hot (85, 89 and 90 nA with the sink's schematic), and they then approach the operating point from below. With all four blocks drawn, and before the macro's wiring was added, the whole `signoff run signoff/smidge_bias.toml` gave restart in 604 to 656 us, restart_leak in 597 to 867 us and dip_recovery in 939 to 1517 us over the three corners; the macro layout section below gives the figures with the wiring.

## Macro layout

layout/macro.py assembles the macro smidge_bias from the four drawn blocks, and `make png` draws doc/smidge_bias.png. It places, reads and wires; it draws no device.

![Layout of the macro (make png)](smidge_bias.png)

**Placement.** The blocks sit in one column, right-aligned, 4 um apart (over three times the 1.27 um between unrelated n-wells), with 1 um to the macro's edge: the core at the top, the start-up under it, then the sink and the DAC. The core's G4 and DA leave near its bottom, so the start-up sits there. The sink sits next to the DAC, whose IDAC leaves near its bottom, so IDAC stays short. The DAC is last, so that its trim pads on its bottom edge reach the macro's edge in 1 um. Every block brings its ports on vertical met2 tracks in a channel at its right edge, and right-alignment puts the four channels one above the other. The macro is 332.5 × 692.9 um (0.2304 mm²), of which the blocks' bounding boxes take 0.1749 mm².

**Tracks.** A spine of ten vertical met2 tracks runs beside the column, 3 um from it at a 2 um pitch, in the order EN, ENB, G4, DA, VDD, VSS, PG, PC, IDAC, VSS. EN and ENB join the core, the start-up and the sink, and sit farthest from PG, PC and IDAC, because they swing the full supply at every PD edge. Each port is taken from its block's track by a via2 and a horizontal met3 stub to its own spine track; the stub crosses the tracks on its way on the other layer and drops a via only on its own net. Where a port's label sits at its track's end, the track is widened 0.3 um along its own slot, which no other net of the block uses, so that the met2 encloses the via. Where two ports of a block would give stubs closer than met3's spacing, the script takes the port at a point further along the same track (TAKEN in the script names each one): the sink's IOUT1, whose pad lies 0.55 um under IOUT2's, is reached by extending its track along its own slot. VDD and both VSS tracks run the whole height, 1 um wide, with 0.8 um stubs; the signal tracks are 0.5 um wide, with 0.4 um stubs. Nothing is drawn above met3.

**Shielding.** PG, PC and IDAC lie between the two VSS tracks, with VDD beyond the first. The trim inputs go straight down from the DAC's pads to the bottom edge on their own met2 slots, more than 110 um from the nearest spine track, and cross no other wire of the top level. Magic's extraction of the macro holds no capacitance at all between a trim input and PG, PC or IDAC (its smallest printed capacitance is 0.001 fF); the macro adds 0.22 fF from each trim input to VSS, and 7.3 fF between PG and PC and 6.5 fF between PC and IDAC, where their tracks run side by side. EN and ENB add at most 0.38 fF to PG, PC, IDAC or DA, and PD at most 0.11 fF.

**Pins.** VDD and VSS are the full-height spine tracks, so each reaches the top and the bottom edge, on met2. TRIM0 to TRIM5 are the met2 stubs on the bottom edge, in order from the left at a 25.7 um pitch. IOUT1 and IOUT2 are met3 stubs on the right edge, 1.54 um apart centre to centre. PD is a met3 stub on the right edge at the start-up's height, about 95 um above the outputs. The LEF abstract (build/lef/smidge_bias.lef, written by the same script from the same rectangles) has CLASS BLOCK, the macro's size, each pin on its own metal, and obstructions over each block's li1, met1 and met2 and over every other top-level wire. The datasheet's layout section lists each pin's rectangle.

**Wiring in the rows.** layout/wiring.py writes circuit/smidge_bias_wired.spice, the top level with the capacitance that the macro adds between its nets: Magic's extraction of the macro less the four blocks' own, net pair by net pair, for the pairs whose two nets belong to the top level. Pairs that reach a net inside a block change by at most 1.4 fF and are left out, and so are the few that fall where the new met3 takes a little of a block net's substrate capacitance. Every bench includes that file, so every row of smidge_bias simulates the leaves from their extractions together with the wiring between them, and signoff's rebuilt check holds the committed file equal to one written from a fresh extraction in every run. circuit/smidge_bias.spice stays free of ideal capacitors, because it is the schematic of the macro's LVS.

| Net | Wiring added by the macro |
|---|---|
| PG | 34.7 fF, of which 22.8 fF to VSS, 7.3 fF to PC and 3.1 fF to VDD |
| PC | 48.3 fF, of which 32.3 fF to VSS, 7.3 fF to PG and 6.5 fF to IDAC |
| IDAC | 25.6 fF, of which 17.8 fF to VSS and 6.5 fF to PC |
| G4 | 14.2 fF, of which 1.5 fF to ENB and 1.3 fF to EN |
| DA | 15.0 fF |
| IOUT1, IOUT2 | 4.2 fF, 4.0 fF |
| EN, ENB, PD | 20.5 fF, 16.6 fF, 3.6 fF |
| each trim input | 0.5 fF, of which 0.22 fF to VSS |

These are from `make extracted` (Magic's extraction of the macro and of each block, written to 0.01 fF). PG already carries 11.0 pF of the blocks' own wiring and tens of pF of gate, so the macro adds 0.3% to its wiring.

**Sign-off of the macro.** signoff/smidge_macro.toml, of kind analog, has the macro as its cell: DRC in KLayout's and Magic's rules, LVS of the whole macro (2,232 devices) against circuit/smidge_bias.spice with the four blocks' schematics, the LEF check, and one row on the whole extracted macro: the start-up at slow_cold. Magic's flat netlist of the macro is merged by layout/reduce.py into 246 instances, as for the blocks, and signoff holds it to the schematic and to Magic's capacitance. The planted fault tests/faults/macro_trim_tracks_crossed.patch takes TRIM4 and TRIM5 to the edge on crossed tracks in layout/macro.py and is caught by the macro's LVS.

**What the wiring moved.** The whole `signoff run signoff/smidge_bias.toml` with the four drawn blocks and no wiring between them (the run that `make yield` made before the yield sweep) and with the wiring file (the run that `make datasheet` made, quoted in the README):

| Row | Without the macro's wiring | With it |
|---|---|---|
| startup at tt, slow_cold, fast_hot | 1170.6, 1098.4, 1081.2 us | 1195.6, 1096.4, 1085.2 us |
| startup_settled (stretch) | 2331 to 2431 us | 2335 to 2456 us |
| restart | 604.1 to 655.8 us | 604.5 to 666.0 us |
| restart_leak | 597.4 to 866.9 us | 597.5 to 856.4 us |
| dip_recovery | 938.6 to 1517 us | 943.2 to 1514 us |
| code_settle | 18.65 to 19.33 us | 19.06 to 20.26 us |
| late_code | 0.2006 to 0.7010% | 0.2008 to 0.7128% |
| function | 0.2003 to 0.7004% | 0.2013 to 0.7005% |

Every other row is unchanged to the printed digits, because the wiring adds capacitance only. The largest move is the start-up at tt, 25 us of its 804 us margin: the start-up time is set by when the injection lets go, and a few tens of fF on PG and PC shift that moment either way (2 us earlier at slow_cold). The start-up on the whole extracted macro at slow_cold, the macro's own row, reads 1096.2 us against 1096.4 us for the leaves with the wiring capacitors. The dip bench's peak after a supply return rose from 1.60, 1.86 and 1.41 to 1.94, 1.91 and 1.46 times the operating point at tt, slow_cold and fast_hot; that spike lasts a few microseconds, no row holds it, and its path is not traced.
