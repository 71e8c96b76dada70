Design review findings
======================

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding
below was worked as a failing case, the plan was changed, and no requirement was eased. The last column names
the test or run that covers the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The load pair stayed with the lines while the capacitors and sources swapped, so about 0.12 of the
       load mismatch remained and a candidate 20 nA below the reference was decided as above.
     - high
     - The load pair is chopped every 4 cycles of ``cal_clk``, 16 times a phase and in the same state at each
       phase boundary. The chopper sits between the load devices and their cascodes, which stay with the
       lines, so the line swap cancels the cascodes' own mismatch.
     - Bench ``cal`` (row cal_decision), which prints the phase-1 differential and the margin. Stress deck
       ``tests/cases/cal_stress.sp`` (600 nA beside one load), run by ``make stress`` and recorded in
       ``doc/stress.rst``.
   * - 2
     - Unit sources of 8 um2 gave a unit sigma near 0.9 % and a 99th-percentile SQNR loss near 19 dB.
     - high
     - Unit source of W = 40 um, L = 20 um (800 um2) at about 0.25 V overdrive.
     - ``model/estimate.py`` (numpy estimate over 1000 draws). Rows sqnr_loss, cell_error_before and
       cell_error_after of the model bench.
   * - 3
     - At 85 C the headroom stack was 29 to 151 mV short at vcm 0.8 V, and the output resistance target was
       the cm_sensitivity limit itself.
     - high
     - Headroom budgeted hot, wide cascode (16 um), cascode bias set for 0.12 to 0.18 V above the source's
       Vdsat, output resistance over 40 Mohm at 0.68 V.
     - Bench ``cm`` (row cm_sensitivity) at every corner, printing Vds - Vdsat of source and cascode at
       vcm 0.8 V. The crossing runs outside CI (``doc/crossings.rst``).
   * - 4
     - A position has 17 off switches, 15 of them at about 0.85 V with idle lines, so leakage doubles the
       4 nA limit.
     - high
     - Both lines are clamped to vss while ``int_en`` is low, so 7 switches carry the cell voltage.
     - Bench ``leak`` (row leakage) at fast_hot with the circuit's own clamps.
   * - 5
     - ``cmp_out`` was defined by line, and each line carries both sources in a chopped comparison, so every
       decision could be inverted.
     - medium
     - ``cmp_out`` is high when source X sank more current than Y. The comparator reads P and Q, which stay
       with X and Y.
     - Bench ``top`` counts every decision that disagrees with the measured currents. Bench ``cal`` runs the
       candidate as X and then as Y and must give opposite decisions.
   * - 6
     - A trim current on a line is cancelled by the chop, so the -20 nA case fails whatever the circuit does.
     - medium
     - The trim goes into the candidate's cell node with its select switch on and its steering pair off, so
       it moves with the candidate.
     - Bench ``cal`` known answer: the +20 and -20 nA cases have opposite signs. Their separation is printed
       beside the count. In ``signoff run`` on the schematic it is 49 to 59 mV over the three corners, not the
       82 mV of an ideal integrator, because the line capacitance changes sides at the swap and P and Q carry their own
       parasitics. Both scale the signal only.
   * - 7
     - With mismatch on, a bias gain error puts code 15 several uA from 15 units, and ties under 20 nA make
       the expected selection ambiguous.
     - medium
     - Expected currents come from the currents measured in the same run, and a comparison within 20 nA
       counts as right either way.
     - ``benches/measure.py top`` with ``tests/test_measure.py``.
   * - 8
     - 4 reset, 64 and 64 cycles left 4 of 136 cycles unassigned.
     - medium
     - The strobe comes on the edge that ends phase 2, the sources and loads stop there, and the last 4
       cycles are for the decision.
     - ``tests/test_search.py`` (the smoke bench counts 4, 64, 64 and 4 cycles and 16 chopper rises, and a
       copy with a 65-cycle phase must fail). Bench ``top`` runs the RTL's own timing.
   * - 9
     - The whole-circuit run stopped ``clk`` during the search, a mode that the interface did not have.
     - medium
     - A kit clock gate (``sky130_fd_sc_hd__dlclkp_4``) in the core, enabled by ``clk_en``.
     - Bench ``top``: the clock runs while the gate closes at the start of the search and while it opens at
       ``cal_done``, and every code after ``cal_done`` is checked within 2 uA.
   * - 10
     - The swap does not chop source flicker, and the noise budget was below the thermal noise alone.
     - medium
     - Larger sources, and a budget of 5 mV at 3 sigma from a .noise estimate weighted by the two-phase
       window.
     - Bench ``cal_noise`` (printed rows cal_noise and cal_noise_current), which the model bench also runs.
   * - 11
     - A make-before-break line crossing shorts the lines for its overlap.
     - medium
     - Break-before-make crossing with a gap of about 1 ns made inside the integrator.
     - Bench ``cal``, with the integrator's own non-overlap.
   * - 12
     - A maximum step of 10 ps forced about 1.4 million points in the whole-circuit run.
     - medium
     - The step and the maximum step are set apart, and the calibration clock is an event-driven source.
     - CI wall time, recorded in the README at each landing.

Review of the first cut
-----------------------

The first cut was read as a whole against the specification, and two short scratch decks were run. Each
finding below was fixed at its cause.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The 800 um2 source's unit sigma (about 0.1 % at slow_cold) left a 99th-percentile SQNR loss near 3 dB
       at slow_cold, with no margin at typical.
     - high
     - The source is two 40/20 devices in series (1600 um2). The SQNR estimate is now taken against the
       ideal DAC's median over the same perturbations, and decisions carry an offset and noise.
     - Bench ``array`` (sigma of the 61 unit currents at the array's ports, mismatch samples at every
       corner), ``make sizing`` and ``model/estimate.py``, recorded in ``doc/sizing.md``.
   * - 14
     - A candidate drain that collapses or recovers kicks vb, so codes resumed while every unit was still
       1 % low, and the top bench took its expected currents from the same window as the codes.
     - high
     - vb is driven from a low impedance by the bias buffer. The search waits 32 cycles after the last
       selection. The top bench takes the expected cell currents in the last 100 ns of the run and judges
       every code from the first edge after ``cal_done``.
     - Rows bias_kick and function. The top bench prints ``unit_error_at_done_pct``.
   * - 15
     - Start-up had no margin (19.4 of 20 us) and began with the integrator running, not in the state
       that reset leaves.
     - high
     - Bias buffer, and a start-up bench that begins in the reset state.
     - Row startup at every corner and at the crossings.
   * - 16
     - The cal bench held a select switch on and trimmed into the cell node, a state the search never uses.
     - medium
     - All six selects of the position are low and the trim enters at the candidate's drain.
     - Row cal_decision.
   * - 17
     - The array was written by a script, held ideal capacitors and had no dummy ring, so LVS of a drawn
       array could not pass.
     - medium
     - Hand-written ``woosa_candidate``, ``woosa_reference``, ``woosa_array`` and ``woosa_core``. The array
       is drawn with a guard ring of dummy devices and is simulated from its extraction.
     - ``signoff/woosa_array.toml`` (DRC, LVS, extraction, row array_leakage).
   * - 18
     - The cmfb bench ran on stand-ins (ideal cascode bias, smaller cascodes, ideal line capacitors).
     - medium
     - The bench is built from woosa_bias, the array and the integrator as they sit in the core, and keeps
       the real load on cm_out.
     - Row cmfb_stability.
   * - 19
     - The settle bench took its final value in the same 4 ns period, so a slow tail could not fail. The cal
       bench printed the separation of the +20 and -20 nA results but judged only the count.
     - medium
     - Each code is held 48 ns and judged against the end of the hold. The cal bench counts the roles whose
       two results do not have opposite signs.
     - Rows settling and cal_known_answer.
   * - 20
     - The comparator offset is not cancelled by the chop and the swap.
     - low
     - The decision model carries a fixed offset a chip.
     - The model bench, from the comparator_offset deck's sixteen copies in each sample.

Second review of the plan
-------------------------

Three cases were worked through the plan by reading it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - Candidate 0, selected at reset, would be measured while its select switch still joined it to an
       output.
     - high
     - Already in the logic: the search clears all six selects of a position before its first comparison.
       The whole-circuit run searches candidates 0 and 1.
     - ``tests/test_search.py``: the smoke bench checks every cycle that no candidate on a line is
       selected, and a copy of the logic that keeps the select fails it. Bench ``top``.
   * - 22
     - A settling bench without the clock gate would pass while the core missed 3 ns.
     - medium
     - Already so: the bench runs woosa_core, whose gate drives all 15 latches, and counts from clk at the
       core's input.
     - Row settling.
   * - 23
     - A search started at power-up could compare sources before the bias had settled and still report done.
     - high
     - woosa_search waits 640 calibration cycles (20.5 us, beyond the startup row) after cal_start.
       WAIT_CYCLES shortens this only in the whole-circuit run, which starts from an operating point.
     - ``tests/test_search.py``: the smoke bench checks the wait, and a copy without it fails.

Review of the changed plan
--------------------------

The larger unit source, the bias buffer and the search's new waits were reviewed by one reviewer with only
the requirements and the changed plan. The reviewer rebuilt the bias, the buffer and a unit from the plan
in ngspice and confirmed its stability (73 to 78 degrees at seven corners with 0, 16 or 61 sources
saturated), that the cross-coupled load cannot latch, start-up within 4.3 us, and kick recovery within the
32-cycle waits.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The sizing estimate leaves out output noise. A .noise estimate gives 1.7 to 2.0 pA/rtHz of white noise
       a unit, so the 15 cells put 21 to 25 nA rms into the 10 MHz band against a 15 uA rms tone, a
       noise-limited SNR near 56 dB and a loss of 13 to 14.5 dB. The 4 dB row would need 0.42 pA/rtHz a cell,
       an effective overdrive near 2.5 V, which a 1.71 V supply cannot give. The bias buffer's noise is
       common to every unit and scales with the code.
     - high
     - None in the circuit within the supply. The model bench carries the units' and the bias's noise as
       .noise estimates (the bias's as noise on the gain) and prints the noise-limited loss (13.5 to 15.0 dB)
       beside the loss of the cells alone (1.1 to 1.4 dB). Three source designs in the headroom and the bound
       of any 20 uA source (8.6 dB and more) confirm the noise part. sqnr_loss stands as unmet, because the
       switching charge that costs most of the loss is not yet removed on a landed path.
     - Rows sqnr_loss, noise_limited_loss and sqnr_loss_static (model bench). ``doc/noise.md``.
   * - 25
     - The drawn array's lines carry about 400 fF each, so a 20 nA difference gives about 25 mV at the strobe
       instead of 41 mV. The 5 nA aim is lost, and the comparator's offset budget is worth about 2.3 nA sigma.
     - medium
     - The 20 nA decision keeps its margin (smallest 24.8 mV at typical, nominal). The known-answer check is
       the sign of the +20 and -20 nA results, not an expected separation. The estimate was rerun with a
       2.3 nA offset (1.56 dB at slow_cold).
     - Rows cal_decision and cal_known_answer on the extracted array. ``doc/sizing.md``.
   * - 26
     - With the cascode drain at 0.683 V (the lowest output less 80 mV of switch drops), the unit's output
       resistance is 27 to 28 Mohm at 85 C, below the plan's 30 Mohm.
     - low
     - None needed by a row: the full-scale shift it gives is about a quarter of the cm_sensitivity limit.
       The bias bench prints the unit's output resistance at a 0.70 V drain.
     - Row cm_sensitivity at every corner and at the crossings.
   * - 27
     - A recovering drain draws 1.2 to 1.7 pC from its line, which would push P and Q down if the
       calibration switches closed at the start of phase 1.
     - low
     - Already so in the logic: X and Y reach their lines on the first cycle of the 4-cycle reset.
     - ``tests/test_search.py``: the smoke bench requires one source on each line at the reset cycle.
   * - 28
     - Trapezoidal integration rings by about 0.5 % on a unit's current after a large-signal event, so
       point-sampled currents can be off.
     - low
     - Benches take currents as operating points (trims, array, leakage) or as window means (decisions over
       4 us, settled cells over 80 ns with the code held). The settle bench gave the same time with gear
       integration in a scratch run.
     - Benches ``cal``, ``array``, ``leak``, ``top``.
   * - 29
     - A cell's switch gates cross earlier in one direction than in the other once the latch and switches
       carry mismatch, so every transition leaves 0.9 to 3.2 fC (typical, model bench samples) whatever its
       direction. The error follows the number of transitions, which the signal modulates, and the model
       puts its loss at 21 to 32 dB at typical.
     - high
     - None built. The charge is the cell node's shift between the two sides (5 to 8 mV with mismatch) on
       its capacitance (about 190 fF). Better matched switches or a smaller node shrink it, and
       data-independent switching (a return to zero, or a fourth switch so that every cell switches each
       period) removes its dependence on the code, which changes woosa_steer, woosa_latch and their rows. The
       model carries each sample's measured charges, and ``doc/noise.md`` records the finding.
     - Rows sqnr_loss and sqnr_loss_static (model bench, printed unmet).
   * - 30
     - The .noise estimate of the calibration path, run with mismatch, starts from an operating point in
       which the integrating phase's net current holds P or Q against a rail. The flicker fit then fails and
       the decision noise comes out at 2 to 7 nA sigma instead of about 1.1 nA.
     - medium
     - The model bench runs that estimate on the corner's nominal models and says so. The cal_noise rows run
       without mismatch.
     - ``tests/test_predict.py`` (the nominal header); model bench runs.
   * - 31
     - The first dac_noise deck referred the output noise to a current source between the outputs, which moves
       I_p - I_n by twice its value, so it gave half of each unit's noise (0.95 pA/rtHz at typical).
     - high
     - The deck doubles the referred densities. It now agrees with the unit_noise testbench, which reads one
       unit's drain current alone, within 0.2 %.
     - ``doc/noise.md``, benches dac_noise and unit_noise.
   * - 32
     - woosa_search samples cal_start in one flip-flop and releases its reset without a synchroniser, so a
       cal_start or rst_n release that is not synchronous to cal_clk can put a metastable value into the
       search state.
     - medium
     - cal_start passes a two-flop synchroniser before the edge detection, which adds one cycle. rst_n is
       asserted asynchronously and released through a two-flop reset synchroniser that resets every other
       register. A cal_start found during the wait, the search or the settle is ignored, as
       ``doc/logic.md`` states. The flow times the synchronised reset as recovery and removal.
     - Logic bench cases one-cycle start, second start during a search, start on the last settle edge and
       reset in a comparison; reset test; flow rows; whole-circuit run (row function).
   * - 33
     - A unit source drawn with a short cascode keeps the cm_sensitivity row (0.031 % at 19 Mohm, against
       0.05 %), so no row would see an output resistance below the plan's 30 Mohm.
     - medium
     - The project row unit_output_resistance holds the output resistance that the model takes to 30 Mohm.
       It is the small-signal figure at the lowest output, through each cell's own steering switch, from
       the array testbench.
     - Row unit_output_resistance; fault short_cascode.
   * - 34
     - The fit testbench took the conductance from a 30 mV step of the held outputs in a transient, read
       4 ns later, before the circuit had settled (up to 21.6 nA of drift between periods), so it gave 29 to
       88 nS per cell where the cm_sensitivity row implies about 15 nS. It also took the cells from the same
       held run as the sweep, so model_agreement compared only the n g R term.
     - medium
     - The fit testbench runs operating points and one small-signal analysis. It takes the model's own
       inputs as the array and load testbenches take them (cells with the node held at vcm less the
       switch's drop, output resistance at the lowest output, loads at full scale), then a loaded DC sweep,
       in one draw (``doc/fit.md``).
     - Row model_agreement; ``tests/test_static.py``.
   * - 35
     - unit_output_resistance was a secant over 100 mV above the lowest output (63.5 Mohm at fast_hot),
       with the cell node held at an assumed level, while the small-signal figure at the lowest drain is
       lower.
     - medium
     - The array testbench lets the cell nodes go and holds a common output at the lowest output through
       each cell's steering switch, and takes the small-signal resistance at 1 Hz. The model takes that
       figure.
     - Row unit_output_resistance (array testbench at every corner); fit testbench, which measures it the
       same way in the core.
   * - 36
     - The reference sat at row 4, column 3 of the 8 x 8 grid, half a pitch from the centre in x and in y,
       so under a 0.5 %/mm gradient every selected cell stood 0.0176 % from the outer cells, about the unit
       sigma after selection.
     - medium
     - A 7 x 9 grid with the reference in the centre slot. Every other slot has its point-symmetric partner
       on the same cell node, so the shift of each position's candidates and of each outer pair against the
       reference is zero.
     - Gradient table in ``doc/layout.md``; ``signoff run signoff/woosa_array.toml`` (DRC, LVS,
       array_leakage, fault layout_swapped_select); row cal_decision.
   * - 37
     - The short_cascode fault changed only the layout script, so the planted copy's schematic and layout
       disagreed and nothing ran LVS on it.
     - low
     - The patch shortens the cascode in ``cells/woosa_unit.spice`` and in the layout script alike, so the
       copy is LVS-clean. It is not DRC-clean, as its first lines state.
     - Fault short_cascode (row unit_output_resistance).
   * - 38
     - The ideal DAC of the SQNR comparison went through the DAC's own output conductance and load, so the
       output-resistance error was never charged to the DAC.
     - low
     - The ideal DAC runs with no conductance.
     - ``tests/test_predict.py`` (the ideal's figures do not move with the circuit's conductance); row
       sqnr_loss.
   * - 39
     - A clean clone's CI took 41 to 83 minutes and about 550 CPU-minutes, so a 2-core machine could not
       finish it in CI's two hours.
     - high
     - DC runs where only settled values are read (fit), shorter holds where a figure shows them long
       enough (bias), a step that grows between edges (cal, whole circuit), clock windows only around
       cal_done (whole circuit), a bisection for the comparator offset, KLU where the decks lacked it, and
       faults aimed at short benches (static_chopper at the stress row, short_cascode at the array
       testbench). No row lost a corner or a sample. The whole-circuit run checks about 40 codes after
       cal_done instead of about 60.
     - ``doc/ci.md``, from the clean-clone CI run that the README cites.
   * - 40
     - Settling was quoted only for the first step after the operating point, vcm at 1.0 V went unqualified,
       and the kit's cells were said to carry junction areas.
     - low
     - Datasheet, README and conversion notes corrected.
     - None, documents only.
