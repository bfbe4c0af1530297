# Design failures

Each entry is a failure met while building the first cut, with its cause and its fix.

## Core CTAT at about −2800 ppm/C

The first core had Mny and Mnx as single W=1 L=20 devices with an overdrive near 0.3 V and identical sub-circuits A and B. Iref fell from 150 nA at 0 C to 124 nA at 70 C at tt.

- Cause: in strong-inversion triode the mobility term of Ry dominates, and the PTAT lift of Vds3 (0.12 V) was too small to offset it.
- Fix: Mny became eight series W=1 L=20 devices and Mnx four series by two, so Iref reaches 55 nA with a larger overdrive. Sub-circuit B was then sized apart from A (Mn4 is 16 copies of Mn1's unit), which puts G4 0.25 V under SU and makes Rx/Ry fall with temperature. The count of Mn4 copies trims the first-order slope.

## Series stacks of saturated devices

Scaling a working point from 280 nA to 55 nA by putting five devices in series (instead of a five times longer channel) gave 150 nA, not 56 nA.

- Cause: the upper devices of a saturated stack sit on lifted sources with their bulk at VSS, so the body effect raises their threshold.
- Fix: series stacks are used where every section stays within 0.1 V of VSS (Mny, Mnx) or where the lift is part of the sizing (Mn1, simulated as built).

## pfet_01v8 bins that stop ngspice at ss

The DAC's input inverters at W=0.42 um, and later the trim bench at slow_cold with every L=20 pMOS at W=1 um, stopped with a fatal BSIM parameter error.

- Cause: at the ss corner the kit's pfet_01v8 bins for L of 8 to 20 um have a negative pclm at W=0.42 um and at W=1 um, the lower edge of the 1 to 3 um bin. signoff's own decks set ng_nomodcheck and ran on, but the shared-library trim driver checks the parameters.
- Fix: every pfet_01v8 with L of 8 to 20 um is 0.8 um wide. A check of every geometry in the macro at tt, ss, ff, sf and fs without ng_nomodcheck found no other fault.

## Start-up leaker far too strong

A leaker of eight series pfet_01v8 W=1 L=20 with its gate at VSS drew 190 nA at tt.

- Cause: with the full supply on its gate the device is in strong inversion, and its current falls only as 1/L.
- Fix: the leaker's gate is on SU, which is 0 V while the loop is dead and above 1 V once it runs. The leaker is fully on only when it is needed, and SN ends below 1 uV.

## Fingered and repeated kit devices

A core branch drawn as one W=40 nf=40 device per series section carried 24 unit currents instead of 40 when loaded without ngspice's hs compatibility mode. With 40 separate W=1 devices per section instead, loading the 1700-device macro took 64 s without hs mode and 2 s with it, but one operating point still took 13 s and the transient benches ran for over 10 minutes each.

- Cause: without hs mode, ngspice bins a fingered device by its total width, and every instance of a kit subcircuit copies the subcircuit's model cards. With hs mode the load is fast, and the run time is the solve of 1700 devices.
- Fix: the core's branches and the sink's bias branch use the kit device with m and mult (one device per section), which keeps the unit's bin and the mismatch of the sum and brings the macro down to about 600 devices. Every deck and the shared-library driver set `ngbehavior=hsa`. The DAC keeps separate units, because they are compared one by one.

## DAC bench of 64 operating points

Sixty-four `op` runs took about 10 s each on the whole macro.

- Cause: each operating point started from zero and needed gmin stepping.
- Fix: a pattern source turns one swept code into the six pin levels, so one DC sweep starts every point from the last one.

## Mna cascode at 40 mV above saturation

- Cause: the lvt cascode MCa, with its gate on G4, left Mna's drain only 0.09 V below DA.
- Fix: MCa and MCb are regular-Vt devices. The higher Vgs moves Mna's drain down to 0.26 V and MCa's margin up to 0.14 V at tt.

## Slow settling after start-up

With the first start-up (injection devices W=0.42 L=1) the output peaked at 1 to 4 uA just after the 100 us ramp and took about 1.2 ms to settle within 10%. From a dead state at a steady 1.62 V (PG and PC at VDD) at slow_cold it had not settled 3 ms later: 138 nA against an operating point of 104 nA.

- Cause: the pMOS gate line PG carries about 145 pF of unit gates, and near its operating point the loop's restoring current is a small difference of two 55 nA currents. The strong injection pulled PG to 0 V and left the loop far above its operating point.
- What was tried: injection at L=1, 4 and 8 at slow_cold. L=8 started too late and left the output 30% low at 3 ms after the ramp. L=4 settles in 1134 us from the dead state and 1347 us after the ramp.
- Fix: injection at L=4. These figures were taken with the trapezoidal method, and the tails that they describe were partly its ringing (next entry).

## Trapezoidal ringing read as a slow tail

With the default trapezoidal method the startup bench at slow_cold alternated from one time step to the next from about 0.8 ms on (108.4, 100.1, 108.4 nA at 2.9 to 3 ms against an operating point of 104.0 nA), and SN flipped sign with it. The whole-macro bench read 3.35% at slow_cold, and the dead-state start at sf, 1.98 V, 0 C ended 8.9% high at 3 ms. Both were put down to a slow start-up tail.

- Cause: the trapezoidal method rings on this macro's stiff, high-impedance nodes. A figure read at one time point then carries the error of whichever step it lands on.
- Fix: every transient integrates with gear (the configuration's [spice] options, the shared-library decks and make sim). The settling measurement refuses a waveform that alternates from step to step by more than 0.5% of its final value after it settles, so that ringing fails with a clear error. It also takes the operating point, not the last sample, as the final value, because the last sample understated the time whenever the run ended unsettled (1347 us against the last sample, 1657 us against the operating point at slow_cold, both with ringing).
- With gear, the whole-macro figure at slow_cold is 0.32% (`signoff sim signoff/smidge_bias.toml chip --corner slow_cold --samples 0`), and the dead-state start at sf, 1.98 V, 0 C (the restart deck on a scratch corner with the sf models) settles within 10% at 1.14 ms and ends 0.17% from its operating point.

## Settling within 1% by 1 ms (stretch row)

After the 100 us ramp the outputs take 2.1 to 2.25 ms to come within 1% of their operating point, against the stretch target of 1 ms (row startup_settled).

- Cause: near its operating point the loop restores PG with 0.28 of a branch's transconductance (233 nS against 833 nS at slow_cold, with PG forced and swept by 30 mV either side), and PG carries an effective 110 pF, so the tail time constant is about 470 us. The output moves by e for 62 mV of PG. A start-up would have to leave PG within about 2 mV of its final value to meet the target, and the landing is set by the loop's own snap-on, not by the injection.
- What was tried: XMIG at L=8 (20 to 30 us gained) and at L=20 (80 us at tt, and the operating point at 0 V supply stopped converging at slow_cold), a stronger sense device XMSE at W=4 L=0.5 (no change), and Sa : Sb of 1 : 16 with Mny twelve in series (1 − loop gain 0.40, tail 350 us, 1.6 to 1.7 ms to 1%, with the temperature coefficient moved to 415 to 438 ppm/C).
- Result: no change was kept, and the stretch row stays unmet at 2243 us (slow_cold, `signoff sim signoff/smidge_bias.toml startup --corner slow_cold --samples 0`). A much faster tail needs a smaller PG capacitance or a loop with far more restoring current, which is a new core and not a resize.
- With the replica start-up the injection lets go when the loop carries about a third of its current, and the loop covers the rest on its own 0.45 ms tail, so the row reads 2.22 to 2.30 ms with the drawn core and start-up (the whole signoff run of the README) and 1.33 to 2.74 ms over the 16 crossings. Holding the injection to a higher fraction needs hysteresis in the comparator, whose latch stopped the DC operating point (the start-up entry below).

## DAC step over 1.5% in one of 40 mismatch samples

The dac bench over 40 fixed-seed mismatch samples at tt gave a largest step of 1.5053% in sample 21, against the 1.5% of the trim_step row (stretch row trim_step_mismatch). The other 39 samples stay between 1.261% and 1.49%, and the smallest step of all 40 is 0.999%.

- Cause: the step at the 31 to 32 carry compares 32 units with 31, so its spread is about 8 times the unit's. With the plan's unit sigma of 1% that leaves about one part in 160 over 1.5%, and one miss in 40 samples is within what that predicts. The units are now 0.8 um wide instead of 1 um, which raises the unit sigma a little.
- Fix: none. A unit of twice the area would cut the spread by 1.4 and the share of parts over the limit by far more, but it doubles the DAC and the core mirror, whose units are the same device (`signoff sim signoff/smidge_bias.toml dac --corner tt --samples 40`, schematic).
- Since then the start-up has gained devices twice, which moves every seed's draws. With the loop-current start-up the same 40 seeds gave at most 1.453% on the schematic and 1.463% with the drawn core. With the replica start-up they give 1.621% with the drawn core and start-up (sample 21, the whole signoff run of the README), so the row is missed again by one sample in 40, as the unit's spread predicts.

## Start-up dead with SU at its leakage level

The DC operating point of the macro with Magic's netlist of the core, at slow_cold, came out at 0.09 nA on both outputs, with SU and PC at 0.577 V, PG at 0.89 V and SN at 2 mV. From PG and PC at VDD with SU at 0.3, 0.45 or 0.6 V (the restart deck with only SU changed) the outputs ended at 2 to 15 pA at 3 ms at tt, slow_cold and fast_hot, on the schematic too. The restart row, which starts from SU at 0 V, passed. With the drawn start-up the startup, chip and chip_late benches also locked at fast_hot (outputs at 1.5 nA, SN at 0.6 V).

- Cause: the leaker and the sense device both had their gates on SU, and the start-up took a dead loop to mean SU at 0 V. The diode chain under SU carries only the branch's leakage, so a dead loop holds SU near 0.58 V. The leaker is then below its threshold at 1.62 V and the sense device keeps SN low, so the injection never turns on.
- What was tried: a copy of the loop current into two diodes gating the leaker, with the sense device mirroring the lower diode. The leaker turned on at fast_hot while the loop ran (sense against leaker 1.5). Three diodes with the old leaker (two W=0.8 L=20 in series) kept enough margin, but the leaker's 32 um2 gate held N1 high for over 3 ms after the bench's initial spike, and restart_leak stayed dead at slow_cold. Shorter diodes released N1 faster but lost the margin at ff, 1.98 V, 70 C.
- Fix: the start-up senses the loop current. One core unit on PG feeds three Mn1-unit diodes, and their top node N1 is the gate of a W=1 L=1 leaker. A running loop lifts N1 to 1.5 V or more, so the leaker is off (the sense device can sink 33 times the leaker current at fast_hot, from a sweep of PG on the start-up alone, and the regions bench gives a 1.41 nA copy against a 70 pA leaker there). A dead loop leaves N1 low, so SN rises and the injection fires. SU is no longer used inside the start-up. Dead-state starts from SU at 0, 0.3, 0.6 and 0.9 V and from the DC dead solution settle in 1230 to 1358 us at the three corners and at sf and fs with 1.62 and 1.98 V (scratch copies of the restart_leak deck, drawn core). The own row restart_leak keeps the case.
- Still to note: after a running loop stops, a charged N1 takes up to 1.7 ms at slow_cold (140 us at tt) to let go before the start-up fires again. That state is slow, not stable, and no bench measures it.

## Gmin stepping at every DC point

Every point of every DC sweep went through gmin stepping, even for a 20 mV supply step, so the dac sweep took 37 s and `make sim` 19 s.

- Cause: in HSPICE compatibility mode (`ngbehavior=hsa`, which every deck sets for the kit) ngspice solves each point of a DC sweep as a new operating point from the initial junction voltages, not from the last point. From there Newton falls into a limit cycle on the series pMOS stacks of this macro. A level-1 test sweep took 616 Newton iterations in hs mode and 230 without it.
- Fix: each DC-sweep deck (dac, line, temp, compliance and make sim) holds an idle event-driven instance (`d_pulldown`, connected to nothing), which sends the sweep through the XSPICE path that starts each point from the last one. The sweeps also converge to reltol=1e-6 and abstol=1e-13, because a warm-started point otherwise stops a few pA from the cold-start answer, and the step, tc and compliance figures resolve a few pA. The dac sweep takes about 6 s and `make sim` 5 to 7 s, with every figure within 0.003% of before (`signoff sim` of each bench at tt, slow_cold and fast_hot on the schematic, and `make sim` at the three corners). The fix rests on how ngspice 45 runs a sweep, so a later ngspice can undo it; the times then show it.

## Start-up blind to a partly running loop

After a 3 ms supply dip to 0.8 or 0.9 V the outputs took 1.6 to 4.1 ms to come back within 10% (2737 us at tt after the dip to 0.8 V, `signoff sim signoff/smidge_bias.toml dip`, extracted start-up), and from a supply ramp they peaked at 55 to 92 times their operating point.

- Cause: the start-up sensed only whether any loop current flowed. The leaker and the sense device balanced at about 2 pA in the diode stack, so 0.15% of the nominal loop current counted as running, and the loop then regrew on its own against PG's capacitance. The injection devices (W=0.42 L=4) pulled PG at several uA, so by the time the copy tripped, PG was far below its operating point.
- What was tried, each on the schematic at tt, slow_cold and fast_hot with the startup bench and a dip deck (build/dev, not kept):
  - A ratio comparator on the core's own DA: a copy from PG against a pair unit on DA with its source at VSS, whose current grows as exp(V(X)/Vt) with the loop current. It trips at 31% of the operating point with PG swept open-loop, but after the dip to 0.9 V the large DA node held its dip level while the supply step lifted PG, so the comparator read running at 2 to 10% of the loop current. Recovery stayed at 2.35 ms at slow_cold.
  - A local replica of the pair (a copy into one pair device over a copy of Mnx on G4), the comparator on the replica's gate. The replica follows PG within microseconds, and every dip recovered in 0.4 to 1.7 ms, but G4 lags by hundreds of microseconds after a dead start, so the replica released the injection at 20% of the loop current and the startup row went to 2147 us at tt.
  - The Mnx copy gated by a small local diode stack instead of G4. Its nine triode gates load the stack, which then lags for 800 us, and the release came at 10% of the loop current (startup 2.1 to 2.3 ms).
  - Hysteresis (one more copy unit while the injection runs) moved the release higher, but the latch it forms stopped the DC operating point at tt, which found PG at −0.46 V.
- Fix: the replica comparator on G4, with a pair unit on the core's DA in series with the test devices, so the injection holds until the core's own pair conducts, and no hysteresis. Injection chains of eight W=0.5 L=20 sections pull PG by a few mV per us. The replica and test devices at W=0.5 L=4 tripped at 8 to 40% of the operating point over 10 mismatch samples at tt (a scratch sweep of PG, not kept), so they are W=2 L=8, which gives 20 to 30% over the same samples with 1.62 to 1.73 times the pull-up in hand at the operating point. Over the 16 crossings the comparator trips at 25 to 33% with 1.51 to 1.73 in hand (the trip bench, doc/core.md).
- With the drawn start-up and core, the dip recovery was 391 to 1046 us, the startup row 833 to 965 us and the restart rows 567 to 974 us at tt, slow_cold and fast_hot (`signoff sim signoff/smidge_bias.toml startup restart restart_leak dip --corner tt,slow_cold,fast_hot --samples 0`).
- The nfet at W=0.42 L=20, tried first for the injection, stops the transient at ss with a timestep too small at the first time point. W=0.5 L=20, the Mn1 unit, runs at every corner.

## Output peak after start-up (stretch row)

With the bounded injection the loop landed within a few percent of its operating point, but the outputs still peaked at 1.69 to 2.71 times it about 150 us after the start-up let go (startup_peak, at most 2, whole signoff run with the drawn core and start-up).

- Cause: the sink's cascode gate NC carries the gates of three W=30 L=10 cascodes, about 8 pF, and charged from its 25 nA bias branch, while the input diode's gate IDAC, about 10 pF, charges from the DAC's 110 nA. Until NC arrived the input cascode was off, IDAC rose to 0.67 V against 0.49 V at tt, and the outputs overshot when their cascodes opened (node voltages from a startup transient at tt on the schematic).
- Fix: the bias branch carries 50 nA (36 units, XMnb two units, the bias cascode 4.5 um), which keeps NC's voltage and charges it twice as fast. The outputs now approach their operating point from below (peak 0.997 to 0.998 of it), the compliance row is unchanged at 0.15%, and the supply current rises by 24 nA to 522 nA at tt (whole signoff run of the README).

## Code change while running

A change of the trim code from 63 to 0 at tt left both outputs 3.7% below the new operating point 500 us later, and 0 to 63 left them 2.3% above it (`signoff sim signoff/smidge_bias.toml code_step --corner tt --schematic` on the DAC with series switches only). Production trim jumps from mid code to the estimated code, so a tester that reads within a millisecond would mis-trim.

- Cause: an off bit's unit stack had no path for its current, so its drain and then its inner nodes rose to VDD. The gate charge that the switched units hold on PG then depended on the code, and the loop restored PG through its 0.45 ms tail.
- Fix: every bit is steered between the summing node and a dump node, through two switches driven from an inverter and a second inverter after it. The dump node sits on two copies of the output cascode on PC and sends the current to VSS, so every unit stays saturated whatever the code. The same bench now settles within half an LSB in 12.3 to 13.3 us at tt, slow_cold and fast_hot, the trim steps are unchanged (1.23 to 1.25%), and the supply current rises by about 40 nA to 543 to 597 nA (`signoff sim signoff/smidge_bias.toml code_step dac supply --corner tt,slow_cold,fast_hot --schematic --samples 0`).

## Via2 on a block's port track

The first assembly of the macro dropped each via2 on the label point of its block's port track, which is the track's top end or, for ports joined at one point, a 0.32 um square pad. The macro's DRC failed: KLayout's via2.5 at 16 vias and Magic's via2.4a at 88 places (`signoff run signoff/smidge_macro.toml --only drc,lvs,lef`); LVS and the LEF check passed.

- Cause: the track's met2 ends 0.16 um past the via's centre and is 0.32 um wide, so it enclosed the 0.2 um via by 0.06 um on three sides, under the 0.085 um that via2.4a asks on one of two adjacent sides.
- Fix: the macro's script widens each port track by 0.3 um past the via along the track's own slot, which no other net of the block uses, and reaches the sink's IOUT1 the same way at a point clear of IOUT2's stub. The same run then ends with no violation in either rule set.

## Wake-up from power-down

The first power-down cut pulled PG and PC to VDD and every nMOS gate line, N1 among them, to VSS. On the wake bench (a power-up with PD held high through the ramp, a 5 us PD pulse and 500 us of power-down) the outputs peaked at 1.20 times their operating point at tt and 1.18 at slow_cold after the 500 us power-down, and after the same power-down at fast_hot they were still 8% low 1.5 ms after PD fell. These and the figures below are from scratch copies of the wake deck on the extracted core, DAC and sink of the macro before power-down, with the switches added to their netlists, and the start-up's schematic (not kept).

- Cause of the peak: with PC at VDD the cascodes' sources float, and PC's rise lifted them 0.25 V over VDD (every pMOS branch node read 2.03 to 2.06 V at 1.8 V after 500 us of power-down, against 1.70 to 1.79 V after a power-up with PD high). On wake-up the injection pulls PC down, the cascodes open, and that charge runs into DA, SU, G4 and the other drains within microseconds, ahead of any loop current.
- Cause of the slow wake: the start-up's comparator reads its replica through G4, which is pulled to VSS in power-down and charges from one branch on wake-up. While G4 is low the replica's X sits high, the test devices win, and the injection lets go with PG 30 to 40 mV above its operating point. The outputs then rise from about half of their operating point with the loop's 0.45 ms tail.
- What was tried, each at tt, slow_cold and fast_hot (slowest wake-up and largest peak of the three):
  1. The stack under N1 reset as well (N2 and N3): no change, 206 to 1369 us and 1.20.
  2. PC left to its own diode in power-down: the peak falls to 1.00 and the slowest wake-up is 990 us (fast_hot, after the 5 us pulse), 960 us at slow_cold.
  3. With it, two more core units pull D up while the injection runs, so the injection lets go at 1.5 times the pull-up instead of at the pull-up: 917 us at fast_hot, 904 us at slow_cold, peak 1.00.
  4. Injection chains of six sections instead of eight: 284 us at worst, but the release then overshoots to 1.25 (tt) and 1.32 (fast_hot). Seven sections: 736 us and 1.11 at fast_hot.
- Fix: the third attempt, with eight sections. The wake row then holds with about 10% to spare at the corners, and the 1% settling after a wake-up (stretch) is missed for the same reason as after a power-up (Settling within 1% by 1 ms).

## Output peak after a supply dip (stretch row)

With power-down, the dip bench's outputs peak at 2.97, 2.82 and 2.17 times their operating point after the supply returns at tt, slow_cold and fast_hot (dip_peak, at most 1.1, stretch), where they peaked at 1.94, 1.91 and 1.46 before.

- Cause, traced in a scratch copy of the dip deck at tt on the sign-off's extracted netlists (0.1 us steps, a single 3 ms dip to 0.9 V, not kept): the comparator holds SN high for 31 us after the supply returns, while the loop already runs, so the injection drags PG about 50 mV under its operating point and the outputs reach 1.7 times it. When SN falls, the channel charge of the PC chain's eight sections drops PC from 0.26 to 0.06 V within half a microsecond. The DAC's output cascode on PC then empties its summing node into IDAC (+35 mV), and the outputs spike to 3.6 times their operating point for about a microsecond. The release pull-up added for the wake-up holds SN 7 us longer (24 us without it, peak 2.5).
- What was tried, on copies of the extracted start-up netlist with the PC chain changed (not kept):
  1. The PC chain as one W=0.5 L=20 section or one W=0.42 L=4 device: the spike at the release is gone, and the peak falls to 1.98, set by the 31 us hold.
  2. The same without the release pull-up: 1.46 at tt. The wake-ups keep their figures at slow_cold, but the wake_peak row at fast_hot rises from 1.098 to 1.101 without the release pull-up (with the PC chain as it is).
  3. Both changes lose the DC operating point: ngspice's operating point at tt and slow_cold lands at 0.2 nA (gmin and source stepping fail, and its transient fallback starts from zero), so every bench that reads its operating point fails. The same happens to the committed netlist when only the order of the PC chain's devices is changed, so the operating point of this macro is held by luck of the device order, and a start-up redrawn for the dip would need its operating point made robust first.
- The dip_recovery row holds (935 to 1521 us), and dip_peak stays open in signoff/pending.

## DAC step over mismatch after power-down

The largest trim step over the 40 fixed-seed samples at tt (trim_step_mismatch, stretch) is 1.513% in sample 26, over the 1.5% limit, where the same seeds gave at most 1.48% before power-down. The DAC netlist and layout are unchanged. With the power-down devices in the netlist the same seeds give a different population (1.27 to 1.51%, against 1.26 to 1.48%). The unit sizing expects about one part in 200 over 1.5% at the 31 to 32 carry, and one of these 40 samples is. The bowl-gradient repair of the DAC layout (L5) is the next change that bears on it.

## Operating point in the zero-current state

`make trim CORNER=tt` stopped at 0 C and 1.62 V with the outputs at 0.09 nA, 22 of 25 trims over tt, ss, sf, fs and ff with four seeds stopped the same way, `make sim CORNER=ss TEMP=70 VDD=1.62` read 0.10 nA from 0 to 20 C, and the regions bench on the schematic at slow_cold read sat_margin −41.8 mV with PG at 1.11 V and D at VDD.

- Cause: the loop has a second, zero-current solution. Gmin and source stepping land in it or fail at some corners, and ngspice's own fallback, a 10 us transient, stops in a half-started loop. Which of these happens depends on the corner, the point of a sweep and even the order of the devices in a netlist, and nothing in the decks noticed.
- What was tried:
  1. `optran 1 1 1 2u 4m 0` before every operating point. The first three arguments let Newton, gmin and source stepping run first, so it replaces only the fallback, and a two-state test circuit settled in the wrong state through gmin stepping all the same. A 4 ms transient also leaves the loop 0.03% short at ss and 27 C.
  2. `optran 1 0 0`: the first argument still runs Newton first, which settles in the wrong state in the same test.
  3. A forced 10 ms transient (`optran 0 0 0 10u 10m 0`) for every operating point of the trim and `make sim`: correct, but the trim took 54 s instead of 12 s.
  4. The forced transient in the code_step, startup and wake decks: ngspice takes each source's waveform at time 0, not its DC value, so the operating points read code 63, a 0 V supply or the power-down state. A start-up transient begun from a forced transient at 0 V did not finish in 4 minutes.
  5. The forced transient under the loop-gain bench's AC runs: the frequency-dependent hold makes ngspice solve the operating point again at every frequency, and the third transient stopped with a time step too small.
  6. The forced transient left set for the restart decks' `tran ... uic`: ngspice then started the restart from a part-charged loop, and the outputs peaked at 3.05 times their operating point at tt instead of 1.16 (a copy of the restart deck on the extracted blocks run both ways, not kept).
- Fix: every deck that reads an operating point takes it from the forced 10 ms transient at full supply, with each time-dependent source held at its DC value for that operating point and put back (and compared with a saved copy) for the transient. Each such deck then checks that SN is under 0.1 V and both outputs within 30 to 300 nA, and prints an error that voids the run otherwise. The trim and `make sim` first let Newton's method try and rerun from the forced transient when the check fails, so the trim takes 9 to 26 s. All 25 trims and all 16 `make sim` points of the crossings then end on the running state, and the regions bench reads sat_margin 55.9 mV. The loop-gain bench's AC runs keep Newton's method and are checked against the forced state within 1%, and the restart decks set ngspice's default back before their uic transient.

## Wake-up after a short PD pulse

From a settled operating point at fast_hot a 1 us PD pulse gave a wake-up peak of 1.40 and 483 us to come within 10%, and at tt 1.24 and 423 us (`signoff sim signoff/smidge_bias.toml wake --corner C --samples 0` on the extracted blocks).

- Cause: PG's power-down pull-up (W=0.42 L=1) lifted PG's tens of pF at about 0.24 V/us, while the nMOS resets of DA, G4, SU and N1 finished in 0.2 us. After a 1 us pulse PG sat near 1.35 V, so the injection had little to drag, let go while DA and G4 were still charging, and the loop closed hard.
- What was tried: the time for PG to come within 50 mV of VDD after PD rises, on copies of the wake deck with the extracted blocks: W=4 L=0.5 took 0.55 us at fast_hot and 1.13 us at slow_cold, W=8 L=0.5 0.30 and 0.62 us, W=16 L=0.5 0.18 and 0.33 us.
- Fix: four W=5 L=0.5 fingers, about as fast as the gate lines' resets. The operating point moves by −0.02% at tt and fast_hot. The 1 us pulse then wakes in 133 to 435 us with a peak of at most 1.045, and the burst of five 2 us pulses showed the late release below.

## Release of the injection over the ranges

With PG reset fully, the burst of five 2 us PD pulses at fast_hot peaked at 1.16, and at the crossings of 0 C and 1.98 V every wake-up peaked at 1.31 to 1.52, while at 70 C and 1.62 V the outputs were still 5 to 10% low 1.5 ms after PD fell. The figures below are from copies of the wake deck on the extracted core, DAC and sink, with the start-up's schematic in place of its extraction and the extracted start-up's wiring capacitors kept (not kept), at pd_case 1, 2, 4, 5 and 6.

- Cause: DA and G4 charge from single branches, about 2.5 and 4 pF, and lag PG by tens of microseconds after a wake-up. While G4 is low the core's nMOS cascode and the start-up's replica are both held back, so the comparator's trip moves with the temperature and the supply, and when G4 and DA catch up the loop closes hard and overshoots, then decays with the loop's 0.5 ms tail. The replica's R and X also float in power-down and are pumped 0.2 to 0.3 V under VSS by G4's fall at PD's rise, which delays the release further.
- What was tried:
  1. Three or four live-detect diodes, or 16 copy units on N1: no change (1.39 to 1.40 at ss, 0 C, 1.98 V). N1 is up 6 us before the release, so the leaker is not the cause.
  2. A weaker PG injection, 16 sections: clean at ss, 0 C, 1.98 V (0.97 to 0.99), but the release then comes at 60 to 80% of the operating current and the outputs are 13 to 22% low after 1.5 ms at slow_cold. With 40 sections fast_hot peaks at 2.07.
  3. Two rates, a strong chain gated by an inverter on N1: 1.25 to 1.70 at ss, 0 C, 1.98 V, or clean there but 815 to 1055 us at the corners. N1 lags the loop too much to mark a fixed share of the trip.
  4. A pull that tapers with the comparator: seven of the eight PG injection devices driven by D instead of SN, so that the pull falls as D falls towards the trip: no change at the corners (1.18 after the burst at fast_hot).
  5. A current kick into G4 while the injection runs (a W=0.42 pMOS of L=5 or L=20 behind the gate's pull-up): G4 went to VDD, because nothing sinks its current in the dead loop, and every wake-up overshot past 1.6 and was still 7% high after 1.5 ms.
  6. The PC pull as one W=0.5 L=20 device: the wake-up from a power-up with PD high took 724 us at tt and 828 us at slow_cold (196 and 586 us with the chain), with no gain at the crossings.
  7. A third release unit beside XMHb, so that the injection lets go nearer the operating current: no change at the crossings (1.20 to 1.34 at 0 C and 1.98 V, 5 to 10% low at 70 C and 1.62 V).
  8. R and X reset in power-down: 1.22 instead of 1.40 at ss, 0 C, 1.98 V after 500 us of power-down, but the burst at fast_hot still 1.16.
  9. The kick (below) from ENB through an inverter of its own, with half the capacitors, so that it comes exactly as the resets let go: on the drawn blocks the wake-up after 500 us of power-down at slow_cold took 983 us and the startup bench 1460 us at tt, both slower than with the kick on EN (795 and 1322 us), because the full kick lets the injection go earlier and the outputs land lower on the tail.
- Fix, for the corners: R and X reset in power-down, and a charge kick of DA and G4 by EN's rise through MOS capacitors (0.27 and 0.4 pF), which leaves both lines 0.08 to 0.22 V up at the start of a wake-up at tt and fast_hot, as a long power-down leaves them through PC's drift (at slow_cold EN rises while the resets still hold the lines). The kick on G4 alone still peaked at 1.14 after the burst at fast_hot. With both, every wake-up at the three corners is within 10% in at most 735 us with a peak of at most 1.03.
- Still open: at 0 C and 1.98 V (ss, tt) the wake-ups peak at 1.20 to 1.32, and at 70 C and 1.62 V (ff, sf, ss, fs) they are 5 to 9% low after 1.5 ms, so wake and wake_peak stay missed at the crossings (signoff/pending). A release point that does not depend on G4's lag, such as a pull in proportion to the comparator's imbalance on a replica of its own, is the next step.

## Power-down entry spike

When PD rises, each output sinks 19 to 33 times its operating current for about 40 ns (up to 4.6 uA at fast_hot, which pulls the receiving load's node from 0.96 to 0.64 V), so the own row pd_entry_peak (at most 1.1) is missed at every corner (`signoff sim signoff/smidge_bias.toml wake --corner C --samples 0`, extracted blocks).

- Cause: the sink's pull-ups XMU1 and XMU2 (W=0.42 L=1) lift the cascodes' sources n1 and n2 by 1.6 V in about 20 ns, which couples through the cascodes' gate capacitance into NC faster than XMZC pulls NC's 8 pF down. On wake-up NC's rise then pumps the floating n1 and n2 to 2.41 to 2.48 V with VDD at 1.98 V.
- What was tried, each on copies of the sink netlist and layout with the extracted blocks (on a branch, not kept):
  1. NC cut first through five always-on W=0.5 L=20 devices and an ENB switch, IDAC through a diode of an eighth of the input diode's W/L, no pull-ups: the entry was clean (1.04 to 1.05, 9.5 to 12 us), but the wake-ups peaked at 1.28 to 4.42, because IDAC stayed near 0.43 V and reached its operating point long before NC, which the bias chain only recharges once PG is down.
  2. The plan's order with plain switches: a fast IDAC switch dumps the lower mirror's channel charge into n1 (8 to 10 times); IDAC through a W=0.42 L=20 switch 1.74; stacks of 4 to 12 ENB switches on NC or IDAC couple ENB into them (1.25 to 2.9); one L=20 switch on NC couples through the cascodes' Cgd into the outputs (+40%).
  3. A slow cut: a diode bleed on IDAC from ENB, a delay line (a 0.8/20 pMOS into a 3.4 pF MOS capacitor) whose node drives followers that lift nin, n1 and n2 to one diode under VDD, MOS capacitors on those sources against the lower mirror's channel charge, and IDAC reset once the sources are up, NC left on its diode: with the slow PG pull-up the entry peaked at 1.04 at the three corners (6 to 12 us), but a 1 us PD pulse then woke with peaks of 2.0 to 3.1, because the sink was still running when PD fell.
  4. The same with the fast PG pull-up and a bleed of eight fingers: the entry peaks at 1.30 to 1.36 and the 1 us pulse at fast_hot at 1.25, every other wake-up under 1.09. PG's 0.3 us rise pushes charge into IDAC through the DAC's units and into NC through the sink's 144 PG-gated bias units (+40 to 50 mV in 100 ns). A bias chain node pulled to VSS in power-down cut the NC part (1.11 to 1.14) but then recharged late and gave 1.06 to 1.36 after long power-downs, and a bleed on NC 1.18 to 1.28. With the PG pull-up at a quarter or a half of its width the entry read 1.21 to 1.26 and the 1 us pulse at fast_hot 1.29 to 1.37.
- Not fixed: the sink keeps its pull-ups, and pd_entry_peak stays open in signoff/pending. The conflict is between PG's fast reset, which a clean wake-up after a short pulse needs, and a cut in which no node next to an output moves fast. A sink whose bias chain is isolated from PG's edge and released gradually on wake-up is the next step.
