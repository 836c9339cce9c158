GYRA design review findings
===========================

The plan was reviewed before any design work, and a second set of cases was raised from the plan and
the specification afterwards. Both were worked by reading and hand calculation, not by simulation.
Every finding below holds for the plan as written. The table gives the failing case, its severity, what
the design does about it, and the test or run that covers it. Where that test belongs to a part that is
not built yet, the last column says so, and the item stands on the pending list (signoff/pending).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The SFDR budget did not close. A cell at a 40 kohm floor gives HD3 = Z_L N/(8 Z) of about
       52 dBc, and 0.3 LSB of INL added in phase brings the model to about 48 dBc.
     - misses a limit
     - Switched impedance of at least 200 kohm at 100 MHz per unary cell, nominal INL of at most
       0.1 LSB, skew of at most 2 ps, and the zero-order-hold droop counted in the budget.
     - The zout bench prints the switched impedance (zout_switched_kohm) beside its row.
       The sfdr rows run the real-number model in CI, 60.76 dBc at worst in the run of commit 9bec080.
   * - F2
     - With about 0.15 pF of source drain capacitance per unary cell there is no zone-3 plateau
       below about 1.3 GHz, and eq. 16 and eq. 24 of the 130-nm DAC paper ask for opposite
       cascode lengths.
     - weakens margin
     - Cascode length at the eq. 24 bound, switch overdrive from the cell's impedance at 95 MHz,
       as the 130-nm DAC paper does in section III-C. The design note gives the numbers.
     - Cell AC run (cell_ac bench) plotted in the design note, and the zout row. The sfdr rows
       come later with the model.
   * - F3
     - The first zout bench measured the 50 ohm load (0.74 kohm), and without the load IOUTP had
       no DC path.
     - blocks a row
     - AC current into the load node, a 0 V source in series with IOUTP, Y_core = I/V(IOUTP).
     - zout row, and the known-answer case tests/cases/zout_rc.sp (an RC in place of the core) in
       ``make check-scripts``.
   * - F4
     - At ss_hot the low mobility raises every V_DSAT, so the stack is short of headroom, and a
       high driver crossing makes X rise.
     - weakens margin
     - Headroom budget at both slow corners with the X excursion subtracted, X moves at most 60 mV,
       operating-point table at all four corners.
     - The design note's operating-point table (cell_ac at four corners). The settle and zout rows
       run at ss_hot and ss_cold in every sign-off run, and stand pending until the corners are
       closed.
   * - F5
     - A stock flow cannot hold the decoder's outputs within 1.0 ns at ss.
     - misses a limit
     - tdec at ss is 1.5 ns and the flow window is 0.2 to 1.5 ns. The latch opens 2.5 ns after the
       rising edge, so setup keeps about 1 ns.
     - The function and settle rows run at ss with tdec = 1.5 ns. The flow holds the outputs between
       1.12 and 1.36 ns at the slow corner with the 5 % derate (slack_slow 0.120 ns, CI run of 32ebfc9).
   * - F6
     - A row without samples loads the plain model sections, so the model would see equal unit
       currents, and separate block and transistor runs would not share a draw.
     - breaks the specification
     - The model bench takes cell currents, switched impedance and the 32-code sweep from one
       ngspice session on the whole netlist, with 4 fixed-seed samples at every corner.
     - sfdr and model_error rows in `make model_rows`, outside CI because of the bench's CPU time
       (model note). Every sample printed its own figures.
   * - F7
     - VBN carries about 30 pF and recovers with a time constant of 18 to 36 ns, so kick-back
       cannot settle within 1 ns.
     - weakens margin
     - The kick is an amplitude budget: VBN at most 0.1 mV per full-scale step with no added
       decoupling, VBC at most 1 mV. A range toggle shows full scale settling within 1 us.
     - The settle bench prints vbn_peak_mv. The bias_dc bench runs the range toggle
       (rng_settle_ns). The datasheet gives the settle row. The VBN figures are in the design note.
   * - F8
     - The power deck ignored {rng}, the model bench would print 4 mA figures at rng = 0, and a deck
       writing {tdec} would get seconds.
     - blocks two rows
     - Every deck uses {rng}, {vddd} and {tdec*1e-9}.
     - power_4ma and power_1ma rows. The model bench passes SIGNOFF_RNG to its deck and to the
       model, and the two ranges print different figures.
   * - F9
     - The d_cosim decoder draws no current, so the power rows left the decoder out.
     - row not measured as named
     - The power bench simulates the decoder's kit-cell gate netlist on VDDD.
     - power rows.
   * - F10
     - Bare devices in the array's SPICE made it a leaf, and leaves must be xschem schematics.
     - breaks the specification
     - The xschem leaf gyra_unit, instantiated once per unit by spice/gyra_array.spice.
     - The file layout, and LVS of the drawn core in signoff/gyra_core.toml.
   * - F11
     - About 285 CPU-minutes per CI pass against 240.
     - misses the CI budget
     - Per-run budgets, whole-DAC transients of at most 1.5 us, the INL sweep as one DC sweep with
       CLK low. The suggested INL run with ideal sources in place of the drivers was not taken,
       because no ideal source may stand in for an analog block.
     - The measured CI time in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - No row checked full-scale current. With levels judged against the endpoint line, a range pin
       that fails to add its mirror legs (1 mA in the 4 mA range), or a current that collapses in all
       cells at a slow corner, passes every row.
     - misses the specification
     - The levels bench also judges every level against the fixed ideal line of the selected range
       (1.569 or 0.392 mV per LSB, zero at code 127.5), and the bias is designed to hold IREP within
       0.3 % at tt so that this fits inside 1 LSB.
     - The project's own rows full_scale_typical (tt) and full_scale (every corner) on
       levels.level_ideal_err_lsb.
   * - R2
     - Applying all of tdec to the d_cosim outputs and then adding a bridge edge and a buffer delivers
       DIN later than tdec, so the latch's hold margin at ff_split was never exercised.
     - weakens a test
     - The decoder's clock is a copy of the CLK source advanced by the bridge and buffer delays, as
       measured in two short runs at the start of each deck, so DIN crosses mid-supply tdec after the
       CLK pin at every corner.
     - The levels and settle decks measure that delay in the main run, print it as align_err_ps, and
       write no record when a rising or falling DIN is more than 50 ps away from tdec, so the bench's
       rows fail. A rising and a falling DIN differ by about 30 ps through the kit buffer, so the check
       cannot be tighter. A settle run at tt with the advance forced 200 ps off failed its row (see the
       CPU note).

Third review
------------

After the first cut landed, the plan gained its sections on the drawn core, the model, the decoder's
flow and CPU time, and a transistor-level tone showed a distortion that no budget had named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R3
     - CI may run on 2 cores and is refused past 120 minutes. The first cut took 287 CPU-minutes,
       about 145 minutes on 2 cores, and the drawn core adds every slice finger to each run.
     - misses a limit (CI)
     - Device bypass off (it was also the largest error of the levels bench), a looser charge
       tolerance and a 1 ns maximum step in the levels bench, a digital decoder clock with a
       breakpoint on every decoder event so that trtol can stay at 7, the DIN buffers left out, the
       drivers left out of the DC sweep of the INL bench, and KLU in the INL and AC benches, each
       compared against the slower setting first.
     - The CPU note and the README's CPU table, from a CI run in a clean clone.
   * - R4
     - The plan drew one X island per slice while the cell schematic had one X for 16 fingers, so LVS
       would compare 19 X nets with 304.
     - blocks rows
     - The xschem leaf gyra_slice (one cascode finger, two switch fingers, its own X with the island's
       area and edge as drawn), placed 16 times in every cell, dummy slices included.
     - LVS of gyra_core in signoff/gyra_core.toml, and the planted layout fault.
   * - R5
     - A model cell of current, delay and state-dependent admittance moves no charge when it switches.
     - weakens a test
     - Each model cell carries its switch source charge, C_sw from the 95 MHz run.
     - The model's tests (one cell's toggle charge, and HD3 against the paper's relation for the
       unary cells, with the full 8-bit tone as a listed miss) and its planted fault.
   * - R6
     - The flow's output window as first written let an output arrive 0.7 ns after the others.
     - weakens a test
     - The window as set_output_delay -max 3.5 and -min -0.2 against the 5 ns clock.
     - slack_slow and slack_fast rows of the flow bench, and the planted logic fault, which moves the
       binary bits to 1.63 ns and fails slack_slow.
   * - R7
     - The IR-drop budget watched VBN, which carries no current, instead of VSSA.
     - weakens a test
     - VSSA drop between any two units at most 0.5 mV at 4 mA, from the drawn straps.
     - The drawn-core note: 0.31 mV by a nodal solve of the drawn straps, stacks and bus.
   * - D1
     - A coherent full-scale tone near 96 MHz through the first cut on transistors read 39 to 47.5 dBc
       in the 1 mA range, with every settled level within 0.2 LSB. The binary cells' dummy switch
       fingers, shorted on the output of their own side, coupled a unary cell's gate charge into the
       outputs at every switch, so the major carry moved about 44 fC for a step of one LSB.
     - misses a budget (SFDR)
     - Every cell is sixteen gyra_slice leaves. A binary cell's dummy slices have the cascode off, and
       half of them have their drains crossed, so their charges cancel in pairs.
     - ``make tone`` (both ranges at tt, with the ideal limit of the record beside each figure) and
       the glitch bench, recorded in the tone note. The model's sfdr rows come later.

Fourth review
-------------

When the specification's parts stood, the plan gained the drawn macro, the switching offset and the
model in CI. Findings R8 to R11 belong to the drawn macro, which is not built yet, so their fixes are
still to come and their last column says what covers them today.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R8
     - Both circuit faults of gyra.toml patch xschem/gyra_drv.sch. Once gyra.toml lists the drawn macro,
       every bench simulates the driver's extraction, which never reads the schematic, so neither
       fault would be caught.
     - breaks the specification (with the macro)
     - A slip in a drawn block goes into its drawing and its schematic together, with a build that
       remakes both. Comes with the drawn macro.
     - Not built yet. Today gyra.toml simulates the driver's schematic, and the faults check of the
       CI run catches both faults (zout, and the new own row sfdr_nominal).
   * - R9
     - benches/inl.sp instantiates gyra_bias and gyra_core in a wrapper of its own. With gyra listed
       alone, signoff supplies only the flat extraction of gyra, so all 48 INL runs would be void.
     - blocks a row (with the macro)
     - Decks instantiate gyra only, and the INL sweep drives T and B with CLK low. Comes with the drawn
       macro.
     - Not built yet. Today the leaves are listed, so the wrapper's cells are defined.
   * - R10
     - The drivers' NMOS are tapped to VSSD and the bias and array to VSSA in one substrate, so the
       extracted macro would join VSSA and VSSD and fail LVS.
     - blocks a row (with the macro)
     - A deep n-well with a p-well tapped to VSSD under the drivers, or Magic's isolated-substrate
       layer. Comes with the drawn macro.
     - Not built yet: LVS of the macro's configuration.
   * - R11
     - A capacitance-only extraction makes CLK one node, so a 1 ps skew check reads 0 ps for any
       drawing.
     - weakens a test (with the macro)
     - CLK, SP and SN delays from an RC extraction of those nets, or an Elmore sum over the drawn
       widths. Comes with the drawn macro.
     - Not built yet: the layout note's clock and line figures.
   * - R12
     - The CPU table asked 40 CPU-s of a model run whose transient alone took 39 to 51 s, and at the
       measured figures the model's rows would have brought CI to about 105 minutes on 2 cores.
     - misses the CI budget
     - The model bench joins signoff/gyra.toml, and its planted fault reruns only the own row
       sfdr_nominal (tt without mismatch, two runs). Starting guesses on VBN and VBC alone (the 29
       guesses cost 80 % of every operating point), a runner that writes only what the figures read,
       and a 50 ps time-step grid on the settle bench's tails with the settling time interpolated at
       the band's edge. A model run still takes about 75 CPU-s against the 45 s of the table, because
       every transient setting that cut time points moved the tone (CPU note).
     - The README's CPU table from the 2-core CI run in a clean clone (commit 9ee6832: 102.7 minutes and 201 CPU-minutes, over the 100-minute bound, on the pending list).
   * - R13
     - Over 20 samples at ss_cold in the 1 mA range the model put one draw at 48.96 dBc, DC largest, and
       the transistors agreed (49.68 dBc, 0.20 LSB of offset, of which the static currents give 0.02).
       The model shared one on/off charge over the fifteen unary cells.
     - misses a limit
     - Runs with every unary cell switched alone on those draws showed each cell's on/off charge
       following its driver's SP/SN rise-fall asymmetry, and block runs of one driver found the latch
       keepers timing every falling latch node (70 % of the variance). The latch got NMOS pass halves,
       which took one driver's asymmetry from 20.6 to 8.0 ps rms at ss_cold. The model gives every unary
       cell its own rise and fall delay from its own crossings. The bias's m copies were ruled out.
     - ``make sfdr_yield`` (all 160 draws at 55.51 dBc or more, commit 11b1b94) and ``make sfdr_draw``
       (the worst draw: transistors 59.37 dBc, model 55.35 dBc, 4.02 dB apart against 3), in the model
       note. The switching offset's 0.05 LSB budget and the draw's 3 dB are not met yet (pending list).
