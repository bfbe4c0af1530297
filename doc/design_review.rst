Design review
=============

The plan was reviewed before design work by reading and hand calculation against the
kit's model parameters, and a second set of cases was found later by reading the plan and
the specification. Each finding below has its failing case, its severity, the fix (or the
reason for none), the test or run that covers it, and where it stands in the first cut.
R20 to R25 come from a third review, made after the core and the start-up were drawn, of
about 70 single simulations on them: supply ramps, dips and dropouts, code changes while
running, trim inputs at intermediate levels, outputs below compliance, and the model on a
supply ramp. Their figures in the failing case are from those simulations, and the status
gives the runs of the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 17 15

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - blocker
     - With one nMOS type every loop voltage scales with UT, so Iref goes as mobility
       times T squared, about +600 ppm/C at tt.
     - Compensation as a closed-loop condition. Sub-circuit B is sized apart from A, so
       Rx/Ry falls with temperature, and the lifted sources add body effect.
     - slopes bench (plain loop, loop with A, whole core), tc row
     - box TC 97 ppm/C at worst (fast_hot) on the schematic (doc/core.md)
   * - R2
     - major
     - Mnb's drain follows VDD, so its Vds moves 0.36 V and line sensitivity lands near
       8 %/V.
     - nMOS cascodes MCa and MCb on Mna and Mnb, gates on the diode node G4.
     - line row at every corner
     - 0.96 %/V at worst (fast_hot)
   * - R3
     - major
     - pfet_01v8 thresholds near −1.1 V and the square-law design do not fit in 1.62 V.
     - Weak to moderate inversion for the pair, headroom on kit thresholds. The plan's
       1 um pMOS units became 0.8 um, because the kit's ss model faults at W=1 um for L of
       8 to 20 um; the regions bench shows the headroom holds at that width.
     - regions bench at tt, slow_cold and fast_hot
     - smallest saturation margin 61, 56 and 54 mV at tt, slow_cold and fast_hot
   * - R4
     - major
     - Ratioed devices in different model bins have different ute.
     - Every ratioed pair is built from one unit in one bin, ratios by counts only.
     - netlist read at each review, slopes and tc
     - Mna/Mnb W=4 L=4, Mny/Mnx/Mn3/Mn6 W=1 L=20, Mn1/Mn4 W=0.5 L=20, pMOS W=1 L=20
   * - R5
     - major
     - A leaker stronger than the sense device can lock the loop in a state that follows
       the supply.
     - The start-up compares the loop current with a replica of the core's pair, and the
       leaker on the dead-loop stack N1 only charges the comparator node D. While the
       loop runs, the test devices sink 1.51 to 1.73 times the copy at every corner and
       crossing (trip bench), so D stays near 30 mV with the leaker off. Startup and chip benches
       fail when SN ends above 0.1 V, injection exceeds 0.2% of Iref or the end value is
       over 5% from the operating point.
     - startup and chip rows; crossing sf, 1.98 V, 0 C
     - startup 965 us at worst (tt, extracted); the crossings of make crossings
       (doc/crossings.md, schematic)
   * - R6
     - major
     - A unit sigma of 3% fails the 1.5% step at the 31 to 32 carry in about 20% of parts.
     - Unit of four series W=1 L=20 devices, sigma(I)/I near 1%.
     - dac bench over 40 mismatch samples, outside CI
     - stretch rows trim_step_mismatch and trim_monotonic_mismatch, 40 samples on the whole
       macro at tt: largest step 1.463%, smallest 1.055% with the drawn core; before the
       start-up changed, the same seeds gave 1.5053% in one sample of 40
   * - R7
     - minor
     - The error budget used half an LSB of mid code and left out the mismatch-driven TC.
     - Budget corrected, design targets bind.
     - accuracy row, accuracy_mismatch stretch row
     - accuracy 0.51% at worst (fast_hot), 1.86% over 40 mismatch samples
   * - R8
     - minor
     - A signed worst error meets a lone max by its sign.
     - Lone-max figures are printed as magnitudes, the sign under another name.
     - tests of the trim procedure and the measurements
     - done
   * - R9
     - minor
     - Loads fed from VDD put the output currents into the supply row.
     - Receiving loads on their own supplies.
     - supply row
     - 483 nA at tt
   * - R10
     - minor
     - An estimate of 64.7 wraps to codes 0 to 2.
     - Clamp to 0..63, search until the error changes sign or the range ends, report a
       code at a range limit.
     - tests at 71 nA and 173 nA
     - done
   * - R11
     - minor
     - Floating trim pins at power-up draw current and set an arbitrary code.
     - Pins valid before VDD reaches 1.62 V; long-channel input inverters (under 40 nA
       per floating pin at fs, 1.98 V, 70 C).
     - own row late_code, the whole-macro bench with the pins at 0 V through the ramp and
       the code loaded at 200 us
     - met at every corner
   * - R12
     - minor
     - The crossings left out fast and hot at low supply.
     - Crossings ss, ff, sf and fs at 0 and 70 C and at 1.62 and 1.98 V.
     - crossing runs of each block's shortest bench
     - make sim at all 16 crossings (doc/core.md), and make crossings for the startup,
       restart, dac, compliance, line and temp benches (doc/crossings.md): every binding row
       holds
   * - R13
     - minor
     - A model that picks its own trim code can land one step from the transistors.
     - The model bench applies the transistors' code to the model.
     - model row
     - done: bench/model.py trims the whole macro on transistors and applies that code
   * - R14
     - major
     - The start-up pulls only PG low. After a slow ramp PC can sit at VDD with PG, every
       cascode is off, and the loop stays dead.
     - The start-up pulls PC low as well as PG (MIC beside MIG), and its port list carries
       PC.
     - restart row, from PG and PC at VDD and every nMOS node at 0 V with VDD steady
     - met at every corner and at every crossing; the 8.9% at sf, 1.98 V, 0 C was
       trapezoidal ringing (R15)
   * - R15
     - major
     - With the default trapezoidal method the slow_cold startup output alternates from one
       time step to the next (108.4, 100.1, 108.4 nA at 2.9 to 3 ms against 104.0 nA). The
       whole-macro 3.35% at slow_cold and the 8.9% of the dead-state start at sf, 1.98 V,
       0 C were this ringing.
     - method=gear for every transient (signoff's [spice] options, the shared-library decks,
       make sim). The settling measurement refuses a waveform that alternates by more than
       0.5% of its final value after it settles, and the whole-macro bench applies the same
       test to its transient.
     - known-answer tests of the measurement on a ringing waveform; startup, restart, chip
       and chip_late rows
     - whole macro 0.32% at slow_cold; the same startup deck without gear ends 15% from its
       operating point at slow_cold and fails
   * - R16
     - minor
     - settle_us took the last sample as the final value, so a run that ends unsettled read
       short (1347 us against the last sample, 1657 us against the operating point).
     - The operating point at the same corner is the final value; the end-state checks stay.
     - known-answer test on an unsettled tail; startup and restart rows
     - done
   * - R17
     - major
     - Magic's netlist of the core holds each of its 1,324 drawn devices apart. The
       slow_cold startup bench takes 49 s on it, against 5 s on the same netlist with
       identical parallel devices merged (the same 1569.8 us) and 3 s on the schematic. The DAC's 444 separate
       unit sections made make sim take 2 minutes on a clean clone.
     - The DAC's units are one kit device per series section and bit, with m and mult.
       The core is simulated from Magic's netlist with identical parallel devices merged
       into m and mult (layout/reduce.py, make extracted), which signoff holds to the
       schematic and to Magic's capacitance. DC sweeps start each point from the last one.
     - CI wall time on a clean clone
     - .ci/run on a clean clone with an empty HOME, with the model and dip benches and
       both circuit faults: 7.2 min wall on 8 cores and 20 CPU-minutes, so about 11 minutes
       on 2 cores (estimated from the CPU time, not run)
   * - R18
     - blocker
     - A dead loop holds SU near 0.58 V, where its diode chain's leakage balances the
       branch's, not at 0 V. The first start-up, with leaker and sense gated by SU, then
       never fires: from SU at 0.3 to 0.6 V the outputs end at 2 to 15 pA at every corner,
       and the drawn start-up locked at fast_hot from the supply ramp.
     - The start-up senses the loop current instead of SU (R5).
     - own row restart_leak (dead state with SU at 0.6 V); dead-state starts from SU at
       0 to 0.9 V and from the DC dead solution at the corners and four crossings
     - met at every corner; the crossings settle in 1230 to 1358 us
   * - R19
     - major
     - The outputs peak at 55 to 92 times their operating point in the first 100 us of a
       start-up (extracted startup at tt 8.0 uA, restart_leak at fast_hot 10.3 uA), because
       the injection pulls PG and PC low until the copy trips, and then settle with the
       loop's 0.45 ms time constant.
     - Injection chains of eight W=0.5 L=20 sections, so PG falls by a few mV per us, held
       until the loop carries about a third of its current and the core's own pair
       conducts. The sink's cascode bias carries 50 nA so that NC keeps pace with the input
       diode. The startup, restart, restart_leak and dip benches print peak_ratio, and an
       own stretch row holds the startup's to 2.
     - startup_peak row at three corners; the datasheet's start-up plot on a log current
       axis
     - met, the outputs approach from below (peak 0.997 to 0.998 of the operating point,
       extracted, README); 25 nA of bias left a peak of 2.7 (doc/failures.md)
   * - Y1
     - major
     - The planned model equation had no DAC gain (53.9 nA against 107.8 nA at tt), one
       weight for both the fixed units and bit 0, no run for q1, and a 2 ms core transient
       that reads I0 0.35 to 0.69% high.
     - G = IDAC(32)/Iref with the DAC on the core's own PG and PC, wf from a code-0 run,
       the bit weights from each bit alone, the core at its DC operating point, q1 from the
       supply current at 27 and 70 C.
     - model row at every corner; the model bench's log of its parameters; tests of each
       fit on known answers and of the compiled model against its equation
     - see the model row in the README
   * - Y2
     - major
     - After a 3 ms supply dip to 0.8 V at slow_cold the outputs reach 90% 4.1 ms after the
       supply returns, because the start-up counts 0.15% of nominal as running.
     - The start-up compares a copy of the loop current with a replica of the core's pair,
       whose current grows as exp(V(X)/Vt), and injects below 25 to 33% of the operating
       point. An own row dip_recovery holds the recovery to 2 ms.
     - dip_recovery row at three corners and the 16 crossings; the trip bench at the three
       corners, the 16 crossings and over 10 mismatch samples at tt
     - met, 390 to 1100 us extracted (README); trip at 20 to 30% over 10 mismatch samples
       at tt with 1.62 to 1.73 times the pull-up in hand at the operating point (trip bench,
       doc/core.md)
   * - Y3
     - major
     - A yield sweep that runs the trim search per part with alter and op needs at least
       60,000 operating points, and an op after alter on 1,000 model parts took 1.2 s.
     - Lock-step trim: every part of a deck takes its next code in the same step, and each
       step loads a new deck of at most 1,000 parts.
     - unit tests of the lock-step driver against smidge.trim's search on made-up DAC laws;
       make yield run time in doc/yield.md
     - 30,000 parts in 360 operating points, 15 s of the make yield run in doc/yield.md.
       In one timing run made while writing the sweep, and not kept in the project, an op
       after altering only VDD on a 1,000-part deck took 0.08 s against 0.06 s fresh. The
       trim pins were not altered there, so the slow alter is neither reproduced nor ruled
       out for them, and the sweep loads a new deck for every step.
   * - Y4
     - minor
     - The input inverters trip near a third of VDD (0.61 V at tt), where the plan's model
       switched at VDD/2.
     - The model's trip point and switch width come from a sweep of TRIM5 on the DAC at
       each corner. The datasheet states the trip point.
     - model bench (vtrip_v); datasheet pin section
     - 0.594 to 0.623 V at the tt, ss and ff processes, each at 27 C and 1.8 V (vtrip_v
       of the model bench in the whole sign-off run); VIL and VIH with a noise margin are
       not characterised
   * - Y5
     - minor
     - The yield verdict ignored the model's own error, and correlations between blocks
       drawn with one seed in separate decks are noise, while the core's are real.
     - Yield is printed against 5% and against 5% less model.error_pct. Each block (core,
       DAC, sink, supply) is drawn from its own measured mean and covariance, independently
       of the others.
     - tests of the draw (means, covariance, uncorrelated blocks) in tests/test_yields.py
     - i0 against a1 −0.993 to −0.994 measured and drawn; largest correlation between blocks 0.028
   * - R20
     - major
     - The model has no supply dependence below operation and no start-up: on a 10 ms
       ramp it sinks 64.5 nA at 0.3 V and 107.5 nA at 1.0 V and draws 522 nA throughout,
       where the transistors carry nothing below about 1.1 V. Its outputs appear at
       t = 0, and its supply current ignores the code.
     - Outputs and supply current times a supply enable fitted per corner from a slow-ramp
       block run, a first-order lag with the loop's time constant, a code term in the
       supply current. To be built together with the power-down input, whose wake-up
       needs the same lag.
     - not yet built; the model row holds the model only at full supply
     - open, listed in signoff/pending (model_power)
   * - R21
     - major
     - A trim-code change while running left the outputs 5.2% low 300 us after a change
       from 63 to 0 and outside half an LSB for 1.45 ms, because an off bit's unit stack
       collapsed to VDD and the charge on PG depended on the code.
     - Each bit is steered between the summing node and a dump node held near it, so
       every unit stays saturated and PG's load hardly depends on the code. The dumped
       current goes to VSS.
     - own row code_settle (code_step bench: 63 to 0, 0 to 63, 63 to 32, 32 to 31) at
       three corners and the 16 crossings; the datasheet's code-write wait
     - met, 18.6 to 19.3 us extracted (README), 11.1 to 14.8 us at the crossings on the
       schematic (doc/crossings.md); supply current 564 nA at tt
   * - R22
     - minor
     - Trim inputs at intermediate levels draw far more than the DAC netlist's comment
       said (under 40 nA), and the datasheet gave only the trip point.
     - Comment corrected. A DC sweep bench gives VIL, VIH and the supply current against
       the pin level at three corners in the datasheet's pin table.
     - pins bench at three corners (no row); the datasheet's pin table and plot
     - done: VIL 0.556 to 0.640 V, VIH 0.558 to 0.643 V, peak supply 0.64 to 3.57 uA
       with all six pins near the trip point (datasheet's run)
   * - R23
     - major
     - A 3 ms dip to 1.0 V at slow_cold recovered in 1492 us, and over 40 mismatch samples
       at fast_hot the 0.8 V dip took up to 1679 us, because the loop was left just above
       the comparator's trip and regrew alone.
     - The dip bench adds the 1.0 V dip, so dip_recovery holds the slowest of three
       levels. The dip runs over 40 samples at slow_cold and fast_hot outside CI. Hysteresis
       in the comparator was held in reserve for any case over 2 ms, and none was found.
     - dip_recovery at three corners and the 16 crossings; the 40-sample dip runs of
       make crossings (doc/crossings.md)
     - met, 939 to 1517 us extracted (README), 938 to 1409 us at the crossings on the
       schematic; 1537 us (slow_cold, sample 40, 1.0 V) and 1711 us (fast_hot, sample
       38, 0.8 V) at worst over the samples, extracted (doc/crossings.md)
   * - R24
     - minor
     - The DAC and the sink carried no wire load on PG, PC or the summing node, where
       drawn they add picofarads to PG, which sets the loop's tail.
     - Both drawn with their matching and simulated from their extracted layout, so every
       row of smidge_bias runs on the four drawn blocks. The macro joins them on fixed
       tracks; the capacitance of that wiring (30 fF on PG, 45 fF on PC, 24 fF on IDAC)
       is in every bench through the top level that layout/wiring.py writes from the
       macro's extraction, and the macro's own configuration runs the start-up on the
       whole extracted macro.
     - startup, restart, dip_recovery and code_settle on the extracted blocks with the
       macro's wiring; the smidge_dac, smidge_sink and smidge_macro configurations (DRC,
       LVS, one row each; the macro's row is the start-up at slow_cold)
     - done: the DAC adds 3.30 pF to PG and the sink 1.00 pF; startup 1081 to 1171 us,
       startup_settled still missed (stretch, doc/failures.md); the macro is not yet
       assembled
   * - R25
     - minor
     - Below compliance the model departs from the transistors (−22% at 0.02 V), and
       below VSS it has no output junction.
     - The datasheet states the model's range of output voltage.
     - the datasheet's operating ranges
     - done: the model is stated accurate from 0.1 V of output voltage, and not below VSS
   * - R26
     - major
     - After a 3 ms dip to 0.9 V at tt the comparator held SN high for 21 us after the
       supply returned, while the loop already carried its full current, and the outputs
       spiked to 1.94 times their operating point and rang down with the loop's tail.
       Every wake-up from power-down passes through the same release.
     - While the injection runs, two more core units pull D up, so the injection lets go
       at 1.5 times the pull-up, near the operating current, and falls back in only below
       a third of it.
     - own rows wake_peak (binding) and dip_peak (stretch), both at most 1.1
     - wake_peak met (1.098 at worst); dip_peak missed (stretch, signoff/pending). The
       spike traced to the PC chain's channel charge at the release (doc/failures.md)
   * - R27
     - minor
     - One planted fault was left in a circuit, where the specification asks for two.
     - A slip in the start-up's netlist and layout alike, so that LVS still matches: the
       injection gate SN as a plain inverter of E, not gated by the power-down line.
     - [[fault]] tests/faults/startup_sn_ungated.patch, caught by pd_supply
     - done
   * - P2
     - major
     - The start-up's live-detect node N1 kept its charge through a short power-down, so
       nothing injected on wake-up for 1.44 ms after a 5 us PD pulse.
     - N1, N2 and N3 are reset in power-down. PC is left to its diode, because pulled to
       VDD it lifted the cascodes' sources over VDD and their charge gave a 1.2 times peak
       on wake-up (doc/failures.md).
     - wake and wake_peak at three corners, with a 5 us pulse in the wake bench; the wake
       bench at the 16 crossings outside CI
     - met at the three corners (README); missed at the crossings of 0 C and 1.98 V (peak
       1.42 to 1.57) and of 70 C and 1.62 V (over 1 ms), open in signoff/pending
   * - P3
     - major
     - NC pulled hard to VSS at PD's rise kicked the cascodes' sources below VSS, and the
       outputs fell under 1% only after 24 to 25 us.
     - The output cascodes' sources are pulled to VDD in power-down, so the cascodes are
       off at once whatever NC does.
     - pd_entry at three corners
     - met (README)
   * - P5
     - major
     - A device that overpowers the start-up's second inverter in power-down draws 13 to
       19 uA at fast_hot.
     - SN is a NOR of E and ENB, cut in series.
     - pd_supply at three corners
     - met (README)
   * - R28
     - minor
     - The DAC units keep 47 to 49 mV over their saturation voltage at code 63, under the
       50 mV asked of every saturated device at slow_cold.
     - Restored when the DAC is next drawn.
     - dac_nodes bench at the crossings
     - open
   * - R29
     - minor
     - The loop's return ratio, which sets the 0.45 ms tail, is measured nowhere.
     - A loop-gain bench at PG, without a row. PG's diode and the nMOS that closes the loop
       both sit inside the core, so the bench reads the return ratio from Blackman's
       relation instead of splitting PG.
     - loop-gain bench in doc/core.md
     - done: T 0.93 to 0.95 at DC, closed-loop pole 295 to 306 Hz, a tail of 520 to 540 us
       at the three corners (doc/core.md, Loop gain)
   * - P1, P4
     - major
     - A third output switched at its cascode gates pulls NC from 0.60 to 0.26 V and the
       other outputs to 2% for 50 us; its off lvt cascodes leak 243 pA at fast_hot.
     - Steered fingers or a branch of its own; a regular-Vt device or two in series on
       every off path.
     - sel_settle, sel_crosstalk and iout3_off rows
     - open, with the third output
   * - L1 to L5
     - major and minor
     - Output isolation in the sink, the LEF's obstructions, the supply pins, guard and tap
       rings, and the DAC's second moment.
     - The floorplan and layout repairs of the layout review.
     - the isolation row, the macro's LEF and DRC, dac_step
     - open, with the compact floorplan

The landed power-down input was reviewed again on its netlists, the waveforms of a whole
sign-off run and short copies of the wake and regions decks, with first cuts of the fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 17 15

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R30
     - major
     - The regions bench on the schematic at slow_cold read sat_margin −41.8 mV from a
       half-started loop, 22 of 25 trims stopped in the zero-current state, and make
       crossings failed at ss.
     - Every operating point from a forced 10 ms transient with the sources at their DC
       values, and a check of SN and the outputs that voids the run when the loop is not
       running.
     - make test runs the README's sim and trim examples; the regions bench at slow_cold;
       make crossings
     - done at the corners: 25 trims and 16 sim points run, sat_margin 55.9 mV at
       slow_cold, make crossings runs; open at fs, 70 C, 1.62 V, where the compliance and
       powerdown decks found no operating point (signoff/pending)
   * - R31
     - major
     - A 1 us PD pulse at fast_hot peaked at 1.40 and took 483 us, because PG's pull-up
       lifted PG at 0.24 V/us while the gate lines reset in 0.2 us.
     - PG's pull-up as four W=5 L=0.5 fingers, 0.3 us; wake cases from a settled state with
       pulses of 1 and 5 us and a burst.
     - wake and wake_peak at three corners, six PD sequences
     - done (README)
   * - R32
     - major
     - At PD's rise each output sinks 19 to 43 times its operating current for about 40 ns.
     - IDAC first, then NC, the cascodes' sources not lifted fast.
     - own row pd_entry_peak
     - open: a slow cut reached 1.30 to 1.36 but broke the wake-up after a 1 us pulse
       (doc/failures.md, Power-down entry spike; signoff/pending)
   * - R33
     - major
     - Cold at 1.98 V the wake-ups peaked at 1.41 to 1.57; hot at 1.62 V they took over
       1 ms; after a burst of short pulses fast_hot peaked at 1.16.
     - R and X reset in power-down, and DA and G4 kicked up by EN at the wake-up; the
       injection itself unchanged after nine attempts.
     - wake and wake_peak at three corners and at the crossings
     - met at the three corners; open at the crossings (doc/failures.md, Release of the
       injection over the ranges; signoff/pending)
   * - R34
     - minor
     - PC drifts up in power-down, so a wake-up from the power-down operating point is
       slower than after 500 us of power-down.
     - A wake case from the power-down operating point.
     - wake at three corners (pd_case 6)
     - done (README)
