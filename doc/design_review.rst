Design review
=============

The plan was reviewed before design work by reading and hand calculation against the
kit's model parameters, and a second set of cases was found later by reading the plan and
the specification. Each finding below has its failing case, its severity, the fix (or the
reason for none), the test or run that covers it, and where it stands in the first cut.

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
     - Leaker gate on SU, so it turns off as the loop runs, and a sense device in strong
       inversion. Startup and chip benches fail when SN ends above 0.1 V, injection
       exceeds 0.2% of Iref or the end value is over 5% from the operating point.
     - startup and chip rows; crossing sf, 1.98 V, 0 C
     - startup 1347 us at worst (slow_cold); at the crossing sf, 1.98 V, 0 C the ramp start settles in 1165 us with SN at 10 uV
   * - R6
     - major
     - A unit sigma of 3% fails the 1.5% step at the 31 to 32 carry in about 20% of parts.
     - Unit of four series W=1 L=20 devices, sigma(I)/I near 1%.
     - dac bench over 40 mismatch samples, outside CI
     - unit sigma 0.96% and largest carry step 1.447% over 40 seeds, measured on the DAC
       alone with a stand-in bias while the units were 1 um wide; not repeated at 0.8 um,
       and the whole-macro run is not done yet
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
     - chip bench with the pins at 0 through the ramp and the code loaded at 200 us
     - not run yet
   * - R12
     - minor
     - The crossings left out fast and hot at low supply.
     - Crossings ss, ff, sf and fs at 0 and 70 C and at 1.62 and 1.98 V.
     - crossing runs of each block's shortest bench
     - make sim at all 16 crossings (doc/core.md); start-up, DAC and compliance not yet
   * - R13
     - minor
     - A model that picks its own trim code can land one step from the transistors.
     - The model bench applies the transistors' code to the model.
     - model row
     - the model is not built yet
   * - R14
     - major
     - The start-up pulls only PG low. After a slow ramp PC can sit at VDD with PG, every
       cascode is off, and the loop stays dead.
     - The start-up pulls PC low as well as PG (MIC beside MIG), and its port list carries
       PC.
     - restart row, from PG and PC at VDD and every nMOS node at 0 V with VDD steady
     - 1129 us at tt, 1134 us at slow_cold, 1103 us at fast_hot; at sf, 1.98 V, 0 C still 8.9% high at 3 ms (open)
