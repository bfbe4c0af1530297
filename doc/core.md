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

## Start-up

The start-up senses the loop current, not a loop voltage. One core unit on PG copies up to Iref/40 into a stack of three Mn1-unit diodes, whose top node N1 is the gate of a small leaker pMOS (W=1 L=1) on the sense node SN. The sense nMOS mirrors the bottom diode at twice its width and pulls SN down. SN drives the two injection devices that pull PG and PC low.

- While the loop runs, N1 sits at 1.5 V or more, the leaker is off and SN stays under 1 mV.
- The stack reaches VDD at 1.8 V and below, so the copy unit runs in triode there and carries less than Iref/40. The sense device, which mirrors the bottom diode at twice its width, still sinks far more than the leaker delivers.

| Corner | N1 | Copy unit Vsd | Copy current | Leaker current |
|---|---|---|---|---|
| tt | 1.72 V | 36 mV | 1.21 nA | 4.5e-17 A |
| slow_cold | 1.61 V | 1.7 mV | 0.17 nA | 8e-20 A |
| fast_hot | 1.53 V | 389 mV | 1.41 nA | 70 pA |

These are from `signoff sim signoff/smidge_bias.toml regions --corner CORNER --samples 0 --schematic`, which prints them as node lines. The smallest margin is at fast_hot, where the sense can sink about 2.8 nA against 70 pA.
- In a dead loop the copy carries only leakage, N1 falls, the leaker turns on and SN rises to VDD, which fires the injection.

We sense the current because a dead loop does not hold SU at 0 V. Its diode chain carries only the branch's leakage, so SU rests near 0.58 V, and the first start-up, whose leaker and sense were both gated by SU, never fired from there (doc/failures.md). SU stays in the start-up's port list, unused, so the top level is unchanged. The own row restart_leak starts the macro from that state.

## Regions

The regions bench prints every listed device's margin to its intended region at mid code. Series stacks are judged at their drain-side section. From `signoff sim signoff/smidge_bias.toml regions --corner CORNER --samples 0 --schematic`:

| Corner | Smallest saturation margin | Device | Smallest triode margin (overdrive − Vds) |
|---|---|---|---|
| tt | 61 mV | pMOS unit, drain-side section (XMP2d) | 268 mV (Mnx) |
| slow_cold | 56 mV | pMOS unit, drain-side section (XMP2d) | 250 mV (Mnx) |
| fast_hot | 54 mV | Mna's cascode MCa | 302 mV (Mnx) |

Every saturated device keeps at least 50 mV above the model's saturation voltage at the three corners. In weak inversion that voltage understates the usual 4·UT, so the pMOS unit margin is the one to watch when the corners are closed.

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

The fs crossings give the largest coefficient (110 ppm/C), over the 100 ppm/C design target but under the 200 ppm/C limit. The ff crossings give the largest line sensitivity (1.0 %/V). `make crossings` runs the startup, restart, restart_leak, dac, compliance, line and temp benches at the same 16 crossings (doc/crossings.md, schematic). Every binding row holds there, and the 1% settling stretch row is missed at every crossing (2.14 to 2.42 ms).

## Headroom

The regions bench also prints the main node voltages at its operating point (`signoff sim signoff/smidge_bias.toml regions --corner CORNER --samples 0 --schematic`). At slow_cold PG sits at 0.60 V and PC at 0.49 V. Mnb's stack (Mny's 72 mV, Mnb, MCb) fits under PG with 0.27 V across Mnb. SU, the highest nMOS gate, stays at 1.09 V, which leaves the branch-3 cascode 0.33 V above its saturation voltage. At fast_hot PG rises to 1.12 V and SU falls to 1.07 V.

## Layout

The core and the start-up are drawn by layout/core.py, one gdstk function a cell, and `make png` draws doc/smidge_core.png and doc/smidge_startup.png. The core is 263.8 × 327.7 um and the start-up 89.5 × 17.3 um.

- The pMOS array holds 102 rows of ten W=0.8 L=20 fingers, with a shorted dummy at each row end and a dummy row at the top and bottom, in one n-well. Each branch runs in two mirrored halves (VDD, s1, s2, s3, p and back), and the inner node of every series section is strapped across all of its units through a met2 channel track, because netgen merges parallel devices but not series stacks.
- Mna and Mnb share one row in common centroid (D B B A B B B B A B B D), and MCa and MCb sit above them in the same form (D B B A B B D). Every W=4 unit is a single-finger island in one orientation.
- Mny is eight gates on one diffusion. Mnx is one diffusion from X to VSS and back, so that the two regions of each inner node join by a short strap. Mn2 and Mn5 are 16 fingers of W=8 L=4, and Mn4 is two rows of eight.
- Every nMOS row has its VSS tap strap and every pMOS row a VDD tap. The ports are labelled on met2, and SN in the start-up as well, because the benches probe it.

Magic extracts 1,324 devices from the core, 230 of them shorted dummies, and LVS matches 92 after netgen's merge. The whole-macro benches simulate that netlist with identical parallel devices merged (make extracted), 93 instances. At slow_cold the merged netlist gives the same untrimmed output (103.79 nA) and start-up settling (1569.8 us) as Magic's own, in 5 s of the startup bench instead of 49 s (`signoff sim ... --corner slow_cold --samples 0` on the configuration and on a scratch copy without its extracted key).

What moved from the schematic to the extracted core and start-up, from the two whole signoff runs of the README:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Untrimmed output, mid code (nA) | 107.78 to 107.66 | 103.99 to 103.79 | 112.67 to 112.63 |
| Box TC (ppm/C) | 86.6 to 86.0 | 75.5 to 74.6 | 96.9 to 96.7 |
| Startup, 10% (us) | 1261 to 1345 | 1338 to 1570 | 1227 to 1308 |
| Accuracy after trim (%) | 0.34 to 0.41 | 0.39 to 0.57 | 0.51 to 0.54 |

The DC figures move by 0.2% at most, because the drawn devices are the schematic's and the wiring adds only capacitance. The start-up slows by 7% at tt and 17% at slow_cold. Its tail is set by the capacitance on PG against the loop's small restoring conductance, and the drawn core adds 6.7 pF of wiring on PG, 17 pF in all, and the junctions of its shared diffusions. We have not separated the share of each. The untrimmed outputs above are `signoff sim signoff/smidge_bias.toml dc --corner CORNER --samples 0` with and without `--schematic`.
