================================
Faults found in the lustick plan
================================

The lustick plan was read for faults before the cells were drawn, first in the design review of the plan and then
in issue 3, "Cases from a second review of the plan". This record is the project's own list of those faults. For
each it gives the fix now in the lustick architecture and the test or signoff run that covers it. Where the fix
needs a part that is not built yet, the row gives the key of its entry on signoff's pending list. The state is that
of issue 19, in which ``lustick_tap`` and ``lustick_dycml_buf_1`` with its completion stage pass the drc, lvs, lef,
abutment, original, pex, logic, liberty, arcs, rebuilt and faults checks, the fill cells all but drc, and the routed
block the routed check, in the signoff run of issue 19. The buffer's benches run after extraction at the four
corners. Section 3 holds the findings on the landed cells that issues 9 and 10 repair, section 4 those on the
buffer's circuit and benches, section 5 the findings of the second review of the landed cells that issue 18
repairs, and section 6 those on the routed block of issue 19.

1. Findings of the design review
================================

The findings R1 to R7 and B1 to B4 are listed below. Section numbers refer to the lustick architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A DyCML output swings only to about 0.6 x VDD, so 50% delay thresholds and a rail-based logic check are never met.
     - high
     - Levels are stated (section 5.2). The DyCML library takes delay at 70% of VDD and slew from 90% to 50%, and the static cells go in a second library (section 8).
     - The buffer's delays are taken at 0.70 x VDD by ``lustick/measure.py`` (``tests/test_measure.py``). Its Liberty files take delay at 70% of VDD and slew from 90% to 50%, and ``signoff/lustick.toml`` gives signoff the DyCML ``levels``, ``legal`` and ``precharge = "!CLK"``. In the signoff run of issue 12 logic (25 items), liberty (49) and arcs (76) pass at all four corners. The second library file for static cells waits for those cells (``brief:cell:lustick_inv_1``).
   * - R2
     - One spread over evaluation and precharge edges reads 67% on a cell with no data-dependent spread.
     - high
     - Separate fall and rise spread rows from CLK rise and CLK fall, each at most 10% (section 7).
     - ``benches/buf.sp`` prints both. In the signoff run of issue 11 the rise spread is 4.5 to 4.8% and the fall spread 12.6 to 15.0% at three corners (``lustick:spec:buf_fall_spread``, see H2 below).
   * - R3
     - At 0.9 V the C1 node ends at 0.36 to 0.54 V, at or below the next stage's M1 threshold, so a chain clocked from it stalls.
     - high
     - A restoring completion stage drives ``CLKO`` rail to rail, and Liberty has a CLK to ``CLKO`` arc (section 5.1).
     - The buffer senses its outputs (H1 below). ``CLKO`` reaches within 0.005 x VDD of its rails at three corners and stays low at slow_0p90V_125C, where t_c exceeds the 1 ns phase (``lustick:spec:buf_clko``). The Liberty arc from CLK to ``CLKO`` passes signoff's arcs check at all four corners in the signoff run of issue 12. ``lustick:spec:stbuf_chain`` is not built yet.
   * - R4
     - A CPL network fed by a reduced-swing output has almost no gate drive at slow_0p90V_125C, while benches with rail inputs pass.
     - high
     - CPL inputs are full swing from a primary input, a static cell or the self-timed buffer. ``lustick/erc.py`` checks block nets and each cell has a cascade row (sections 5.2 and 5.4).
     - Not built yet. ``brief:cell:lustick_hdycml_xor2_tg_1``, ``lustick:spec:xor2_tg_cascade`` and ``lustick:routed``.
   * - R5
     - A cut made in the XOR3's Hdl21 source cuts schematic and layout alike, so LVS still matches.
     - high
     - The patch drops, in the stick compiler alone, the contact from the CPL output to its PDN gate in ``lustick_hdycml_xor3s_tg_1`` (section 10).
     - Not built yet. ``brief:fault:xor3_cpl_cut``. The compiler already draws an unconnected net open and refuses a join.
   * - R6
     - Lowering a spacing that has slack, such as M1.b where the drawn gap is 0.26 um, leaves DRC clean.
     - medium
     - The fault lowers by one 5 nm step a space drawn at its minimum. Every finger has a contact on both sides, so Cnt.f (0.11 um) sets each finger gap and Gat.b never binds. The patch therefore lowers Cnt.f. ``python -m lustick.compile ... --gaps`` writes the rule that set each drawn gap.
     - ``tests/test_compile.py`` checks from that record that Cnt.f places at least one column at exactly its minimum in the buffer, measures the smallest contact-to-gate distance on the drawn shapes (0.11 um, none below), and holds the recorded distances to that measurement. In the fault run of the signoff run of issue 10, ``spacing_step`` was caught by drc with 46 Cnt.f errors in ``lustick_dycml_buf_1``.
   * - R7
     - The tap's implants are the inverse of a logic cell's, Metal2 pins at offset 0 fall on cell sides, and an NMOS C1 is in depletion when evaluation starts.
     - medium
     - The tap keeps its actives and implants inside the outline, Metal2 pins and tracks sit at x = 0.24 + k x 0.48, and C1 is a PMOS gate capacitor on VDD (sections 3 and 5.1).
     - The tap passes the abutment check of the signoff run of issue 4, and ``tests/test_compile.py`` compares every cell's bands with the buffer's. In-cell Metal2 of the buffer sits on the Metal2 tracks and every Via1 access point lies on one (row H3). No cell has a Metal2 pin yet (``brief:pins:metal2``). C1 is ``sg13_lv_pmos``, 4.2 um by 1 um in 6 fingers, with source, drain and bulk on VDD, and LVS matches it. Its swing is not simulated yet (``lustick:spec:buf_swing``).
   * - B1
     - An NMOS pass device leaves the PDN gate a threshold below VDD, so the PDN conducts in subthreshold and the output hardly falls.
     - high
     - The ``_n`` cells are built as asked with the loss stated as ``cpl_high_frac``, and a restored variant follows as a further cell (section 5.3).
     - Not built yet. The ``_n`` swing rows, such as ``lustick:spec:xor2_n_swing``, stay pending until three sizing attempts are recorded as ``out_of_reach``.
   * - B2
     - The fall over rise delay of one stack moves from 0.91 to 2.18 over the corners, beyond what one 10% spread allows.
     - high
     - As R2. The ratio of the two edges no longer enters a row.
     - As R2.
   * - B3
     - CLK couples through M5 and M6 and lifts both outputs, so the drop from VDD reads negative on a working cell.
     - medium
     - The drop is taken from the higher of VDD and the level just after the CLK edge (section 7).
     - ``lustick/measure.py`` takes the drop from the higher of VDD and the highest level within 50 ps of the CLK edge, and ``tests/test_measure.py`` holds it to hand values with and without the lift. The lift is what makes the buffer miss the row (0.126 to 0.150 V, ``lustick:spec:buf_high``).
   * - B4
     - 22 row cells give 990 side pairs, and an ordinary signoff run lays 500 junctions.
     - medium
     - Every row cell has the same edge band of 0.11 um, half the Via1 space V1.b, holding only the Metal1 rails, NWell and pSD. A test compares each cell's bands with the reference (section 3).
     - The signoff run of issue 4 laid 10 side-by-side junctions in 5 rows without a violation. Two row cells have only 4 sides, so the 990-pair argument is not reached yet. ``tests/test_compile.py`` compares both bands of every cell in ``cells/`` with the stored reference band in ``tests/cases/band/reference.txt``, so a later cell is held to it as soon as its folder exists.

2. Cases of issue 3
===================

Issue 3 gave four cases found by reading the plan, and each of them held for the plan. Cases 1, 2 and 4 were run on
the extracted buffer with ``signoff sim`` in issue 11. Case 3 needs a CPL cell. The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Benches with rail inputs hide the real low input of 0.6 x VDD, at which the PDN device that should be off conducts.
     - high
     - Every bench drives PDN inputs low to 0.40 x VDD with the high side at VDD - 0.10 V, and CPL inputs rail to rail (section 7).
     - ``benches/buf.sp`` drives the DyCML levels. With rail inputs (``--at low_frac=0 --at high_drop=0``) the buffer reads ``ratio_kit`` 1.77 against 2.18, t_c 323 against 357 ps and ``high_drop_v`` 0.140 against 0.150 V at typ_1p20V_25C, and at slow_0p90V_125C its ``CLKO`` rises (t_c 956 ps) where at the DyCML levels it does not. Rail inputs would have hidden the slow corner's failure.
   * - 2
     - Logic gates have no completion output, so the self-timed buffer after them spends C1's charge before the data arrives.
     - high
     - Every gate senses its outputs and drives ``CLKO`` rail to rail (section 5.1).
     - ``benches/buf_cascade.sp`` clocks each stage by the ``CLKO`` of the one before. It is right in all six cycles at typ_1p20V_25C and in none at the other three corners, where the last stage's ``CLKO`` rises after its clock has fallen (``lustick:spec:buf_cascade``).
   * - 3
     - The completion clock rises with the data and clocks the next cell while its CPL network is still settling.
     - high
     - ``CLKO`` is delayed past the receiving cell's CPL setup, every H-DyCML cell has a cascade row, and the block reports setup slack (sections 5.1, 5.4 and 9).
     - Not built yet, because no CPL cell exists (``brief:issue3:case3``). ``brief:cell:lustick_hdycml_xor2_tg_1``, ``lustick:spec:xor2_tg_cascade`` with the other H-DyCML cascade rows, and ``lustick:routed``.
   * - 4
     - Swing falls with load, so a light bench load passes while Liberty offers loads at which the gate never reaches a valid level.
     - high
     - C1 is sized for the output's Liberty ``max_capacitance`` and the benches run at it (sections 5.1 and 7).
     - ``max_capacitance`` is written once in the cell's source and the benches read it. At a fifth of it (``--at load_scale=0.2``) the swing rises to 0.855 to 0.864, so the swing holds, but the high output's CLK lift grows and ``high_drop_v`` reaches 0.22 to 0.29 V. The project's own rows ``buf_light_swing`` (met) and ``buf_light_high`` (``lustick:spec:buf_light_high``) keep the case.

3. Findings of the first review of the landed cells
===================================================

The first landing was read beside LibreCell and gdsfactory's IHP package and tried with bad inputs, and finding H3
of the plan's review concerns the same cells. The three findings on the compiler are listed below, with the tests
that now cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H3
     - The buffer drew four horizontal Metal2 tracks (``dc``, ``tail``, ``Y``, ``Y_N``) over most of its width and over its own ``A`` and ``Y`` pins, while the kit's tech LEF makes Metal2 vertical, so a router could find no access.
     - high
     - Every signal pin must offer two Via1 points on the Metal2 tracks at x = 0.24 + k x 0.48 um, clear of the cell's own Metal2, or the cell is refused. Pin Metal1 is 0.21 um wide, and in-cell Metal2 is a vertical jumper on a track. Gate pads of one net in neighbouring columns share one jumper. The buffer was rearranged so that ``tail``, ``Y`` and ``Y_N`` run on Metal1. A horizontal Metal2 run needs a stated reason. The buffer keeps one, ``dc`` on track 7, because ``dc`` leaves the middle of the tail switch where the latch's three channel tracks are taken. The buffer grew from 15.36 um to 19.20 um wide.
     - ``build/access/lustick_dycml_buf_1.txt`` lists 3 to 7 points for each of ``A``, ``A_N``, ``CLK``, ``CLKO``, ``Y`` and ``Y_N``. ``tests/test_access.py`` holds the refused and the passing case cell, and the signoff run of issue 10 passes drc, lvs, lef, abutment and original for both cells. In the make test run of issue 19 OpenROAD's detailed router reached every pin of the four buffers of ``blocks/chain`` with no violation, and signoff's routed check passes DRC and LVS of the block.
   * - H4
     - A finger narrower than Cnt.a + 2 x Cnt.c, a gate of 0.1 um or of 0.133 um, ``m=2``, a second ``track`` line for one net and a zero or negative rule value each compiled and exited 0.
     - medium
     - Each is refused with the stick file, line, device and rule with both values. A gate length on the grid is drawn whole with both edges on the grid. ``make`` checks the table against the deck before any compile, and a table with a value at or below zero is refused on load. ``M1.c``, the one rule that the deck sets to 0, is not used and was dropped from the table.
     - ``tests/test_stick.py``: ``test_finger_just_wide_enough_for_a_contact`` (0.30 um) and ``test_finger_too_narrow_for_a_contact`` (0.295 um), ``test_gate_length_drawn_whole_and_on_the_grid`` (0.13 and 0.135 um), ``test_device_refusals`` (0.125, 0.132 and 0.133 um, a 0.702 um finger, ``m=2``), ``test_second_track_line_for_one_net``, ``test_finger_width_at_the_row_limit`` and ``test_finger_width_past_the_row_limit`` (0.72 and 0.725 um). ``tests/test_rules.py``: ``test_load_needs_positive_values`` (0.005, 0 and -0.005 um), ``test_zero_in_deck_fails_write``, ``test_compile_refuses_a_table_the_check_rejects``. ``tests/test_compile.py``: ``test_make_checks_the_rules_before_it_compiles``.
   * - H5
     - A failed compile left the GDS, LEF and gap record of an earlier run in place, and under make the old GDS stayed.
     - medium
     - The compiler writes the three as one set and removes all three when any step fails. Outputs that name the same file are refused, and a write error names the output, never its temporary file.
     - ``tests/test_stick.py``: ``test_failed_compile_removes_an_earlier_output_set``, ``test_failed_lef_write_removes_the_fresh_gds``, ``test_error_names_the_real_output_path``, ``test_output_equal_to_the_gds_is_refused``.

4. Findings on the buffer's circuit and benches
===============================================

Findings H1 and H2 of the first review and H6 to H10 of the review of the changed plan concern the buffer that issue
11 rebuilds and issue 12 characterises, and H27 its characterisation step. Figures are from the signoff run of issue 11 and from ``signoff sim`` on the same extracted cell, with
every output at its ``max_capacitance`` (Y and Y_N 8.6 fF, ``CLKO`` 60.5 fF). The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - An inverter on C1's node never switches, because C1 ends below its threshold.
     - high
     - Two PMOS on Y and Y_N pull ``det`` up once an output has fallen by a threshold, ``det`` is reset by a clock inverter of its own, and ``CLKO`` = ``det`` AND CLK through a NAND and a driver.
     - ``CLKO`` rises 357, 617 and 632 ps after CLK at typ_1p20V_25C, slow_1p08V_125C and typ_1p00V_25C, and falls 147, 236 and 219 ps after it. At slow_0p90V_125C it does not rise within the 1 ns phase. Open: ``lustick:spec:buf_clko``.
   * - H2
     - C1 took more than half of the buffer.
     - medium
     - C1 is 8.4 um2 in two tall fingers of 1.05 x 4.0 um that run across the channel, twice the gate of the first cut's six fingers in less width.
     - C1 takes about 9 um of the 32.16 um cell (108.1 um2, against 30.8 um2 for the kit's ``sg13g2_dlhq_1``). The completion stage, a second clock inverter and the spacing that the router needs make the rest. ``tests/test_stick.py`` holds the tall finger's limits.
   * - H6
     - Each stage of a chain loses t_c - t_r of its phase.
     - high
     - ``benches/buf_cascade.sp`` counts a pattern right only when the last stage's ``CLKO`` reaches 0.9 x VDD before its clock falls and its outputs are at the DyCML levels.
     - 3 x t_c - 2 x t_r is 777 ps at typ_1p20V_25C, where the cascade passes, and 1.38 ns at slow_1p08V_125C, where it fails. Open: ``lustick:spec:buf_cascade``.
   * - H7
     - Setup slack cannot bound a self-timed chain's period, because each stage's capture clock is its driver's ``CLKO``.
     - high
     - CLK to ``CLKO`` is a combinational positive-unate arc, and the CLK pin's ``min_pulse_width_high`` is t_c of a stage whose outputs carry their ``max_capacitance`` and whose CLK comes from a ``CLKO`` like its own (382, 661, 679 and 1274 ps at the four corners in the characterisation of issue 28).
     - ``lustick/period.py`` (``make sta``) times the routed ``blocks/chain`` with its SPEF at every corner. OpenSTA carries the clock through each ``CLKO`` and reports the pulse-width check at every CLK pin, cutting each stage's CLK to ``CLKO`` arc in turn because it checks pulse width only where a clock tree ends. In the make test run of issue 28 the least periods are 1.439, 2.623, 2.728 and 5.284 ns, each set by the last stage. ``benches/chain.sp`` is right at each of them (``chain_sta`` passes at every corner), and ``make agreement`` compares them with the bench's own least periods (see H26). ``tests/test_models.py`` holds the width above the table's unloaded CLK to ``CLKO`` delay.
   * - H8
     - Inputs return high while the next stage still evaluates.
     - high
     - ``CLKO`` is gated by CLK, and the cascade bench feeds each stage from a real driver.
     - At typ_1p20V_25C, where the cascade passes, the last stage's high output is 1.106 V at the fall of its clock, 6 mV inside the DyCML level, as its driver precharges. At the other corners the cascade fails on t_c (H6) before the race can show. A precharge held off until ``CLKO`` has fallen (a PMOS gated by ``CLKO`` in series with M5 and M6) would remove the race and is not built. Open: ``lustick:spec:buf_cascade``.
   * - H9
     - The bench load waited for a Liberty file written later.
     - medium
     - ``MAX_CAPACITANCE_FF`` in the cell's source is three inputs plus 5 fF of wire, for ``CLKO`` three CLK pins plus 5 fF. ``make`` writes it for the benches.
     - ``tests/test_benches.py`` holds the bench parameters equal to the source. ``tests/extracted/test_buffer.py`` holds the source's input capacitance to the project's own run of ``benches/buf_pins.sp`` at all four corners (A 1.062, A_N 1.155, CLK 18.37 fF at most, against 1.1, 1.2 and 18.5 fF stated, in the run of issue 18). The Liberty writer takes each output's ``max_capacitance`` and the end of its load axis from the same source, and ``tests/test_models.py`` holds the committed Liberty equal to it at every corner.
   * - H10
     - An area target below every drawn estimate.
     - medium
     - The area is reported beside ``sg13g2_dlhq_1`` and no bar is set.
     - 108.1 um2, 3.5 times the latch. The first drawing of the completion stage is a router-limited arrangement, and a denser one is open work.
   * - H27
     - CLK to ``CLKO`` transitions at 1 fF, taken at a 10 ps step, were up to 3.4 ps too long.
     - medium
     - Every charlib deck runs at a 1 ps step.
     - ``test_completion_at_its_lightest_load_holds_at_a_1ps_step`` holds the typical Liberty there to 5% or 2 ps.


5. Findings of the second review of the landed cells
====================================================

The buffer at 93d4c41 was simulated after extraction, tried on a fresh clone with bad inputs and two set-ups, and
its tests were read for cases that a broken reduction survives. The four findings repaired in issue 18 are listed
below. H11 to H13 wait for the core study and the redrawn buffer (issues 20 and 21).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H14
     - At slow_0p90V_125C ``CLKO`` never rises, so t_c has no value, the reduction of ``buf`` exits 1 and signoff voids every figure of that run, among them the swing, discharge and rise spread that meet their limits.
     - medium
     - t_c and t_r come from the bench ``buf_completion``, which reduces the same run with ``python3 -m lustick.measure buf_completion``, and the project's rows ``buf_t_c`` and ``buf_t_r`` read them. A missing figure is named with its reason on one line. A ``CLKO`` that never rises gives the level it peaks at.
     - In the signoff run of issue 18 ``buf_swing`` (0.806 to 0.823), ``buf_discharge`` (1) and ``buf_rise_spread`` (4.48 to 4.85%) pass at all four corners and left the pending list. ``buf_t_c`` and ``buf_t_r`` are pending: CLKO peaks at 0.083 V at slow_0p90V_125C. ``tests/test_second_opinion.py`` reduces a committed record of that corner (``test_slow_record_gives_every_buffer_figure``, ``test_slow_record_fails_only_the_completion_bench``), and ``tests/test_measure.py`` holds ``completion_figures`` to hand-built cases.
   * - H15
     - Where ``python3`` is 3.13, ihp-hdl21 7.0.0 does not install, and the README's venv command and ``.ci/run`` end on pip's error.
     - medium
     - ``.ci/run`` makes the Hdl21 venv with ``python3`` when it is 3.10 to 3.12, else with the first of ``python3.12``, ``python3.11`` and ``python3.10`` on ``PATH``, else stops with a message that names the need. The README names the versions.
     - ``.ci/run`` on a clean clone under a ``PATH`` whose ``python3`` is 3.13 with ``python3.11`` beside it, and under the usual ``PATH`` (issue 18). With ``python3`` 3.13 alone on ``PATH`` it stops with its own message. Neither case is a pytest test, because each installs the venvs.
   * - H16
     - An output naming an input overwrote it, a refused compile deleted an input named as an output, a folder or a missing ``klayout.db`` ended in a traceback, an early refusal left an earlier run's outputs, and ``make`` with an empty ``PDK_ROOT`` after a good build exited 0.
     - medium
     - Every output must differ from every input and from every other output, compared as files, and must not be a folder. The writer is checked before compiling. A refusal exits 2 with one line naming the option, the path and the reason, and removes the earlier outputs, never an input. The rule check's stamp records the deck it was checked against and is redone when the deck folder or its files change.
     - ``tests/test_paths.py``: ``test_output_naming_an_input_is_refused`` (six cases, among them ``./inv.stk`` and a symlink), ``test_garbled_stick_named_as_an_output_survives``, ``test_outputs_named_twice_are_refused``, ``test_output_folder_is_refused``, ``test_unknown_writer_is_refused``, ``test_klayout_writer_without_klayout_is_refused``. ``tests/test_compile.py``: ``test_make_checks_the_rules_against_the_kit_it_is_given``. The router's silent landing over another net's Metal1 is refused with both nets and the position (``tests/test_stages.py``: ``test_blocked_via_on_a_spanning_terminal_is_refused``).
   * - H19
     - ``tests/test_benches.py`` ran ``signoff sim`` and parsed its console, and its second opinions passed a figure doubled or halved (``clko_rail_frac`` within 0.005 of 0.0017, the swing's hand estimate within 20%).
     - high
     - No test runs ``signoff``. The reductions are tested on short records committed in ``tests/cases/measure/`` with their ``.meas`` readings. After ``signoff run``, ``make test`` runs ``tests/extracted``, whose decks run through ``lustick/charlib/ngspice.py`` on ``build/extracted``, and whose comparison with signoff reads ``report.json``. Each second opinion is held to half a picosecond a delay, 5 mV a level and 10% of ``clko_rail_frac``. The hand estimate of the swing takes C1's charge at its bias (102 fF at 0.2 V against 147 fF of oxide) and the output's own capacitance (5.6 fF).
     - ``tests/test_second_opinion.py::test_each_broken_figure_disagrees`` and ``tests/extracted/test_buffer.py::test_broken_figures_disagree_with_meas`` double, halve, and swap the edge or sense of every figure, 28 changes, and each fails its comparison. The hand estimate reads 0.877 against 0.821 simulated at typ_1p20V_25C, and fails with C1 at 0.25, 2 and 4 times its value (``test_swing_estimate_tells_a_wrong_c1``). C1 at half reads 0.781, inside the 10%, and is kept as a listed miss (xfail).


6. Findings on the routed block
===============================

Findings H20, H22, H25 and H26 concern the routed block that issue 19 builds, and H28 its period at heavier loads.
Figures are from the make test run of issue 19 on ``blocks/chain``, the periods from that of issue 28, four buffers on
six rows of 168 sites. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H20
     - A pulse-width gate at the 500 MHz period fails ``make test`` at the slow corners, while a period recomputed from a planted Liberty file only grows and never fails.
     - medium
     - The gate holds the bench at the period found from the Liberty files as built, the planted copy is checked at its own period, and the 500 MHz row stays listed where it misses.
     - ``chain_500`` is 1 at typ_1p20V_25C and 0 at the other corners, listed as ``lustick:spec:chain_500``. ``tests/extracted/test_block.py`` plants a ``CLKO`` 50% later in a copy of the typical file: the STA period moves from 1.439 to 2.147 ns, the bench stays right down to 1.359 ns, and ``lustick.chain agree`` fails with 36.7%.
   * - H22
     - ``tapcell -distance 20`` cuts the outer rows into pieces too short for the 32.16 um buffer, and a one-site gap leaves NW.b.
     - high
     - Taps at 19 um, fill cells of one, two and four sites in every gap, and the 37-site bound replaced by H25.
     - ``lustick_fill_1``, ``_2`` and ``_4`` pass lvs, lef, abutment and original. In the routed block 16 taps and 188 fill cells leave no LU, NW or pSD marker, and ``tests/test_compile.py`` holds rows of buffer, fill and tap in every flip to NW.a, NW.b, pSD.a and pSD.b. signoff's drc of each fill cell lays it between two buffers with taps only at the row's ends, and reports LU.a and LU.b on the buffers' far ends (``lustick:drc:lustick_fill_*/LU.*``). Staggered taps in neighbouring rows met pSD corner to corner on the shared rail, so the tap has a pSD strip along its VDD edge (``test_staggered_taps_in_filled_rows``). Two taps alone exactly corner to corner still leave a 0.14 um neck, which no filled row shows (a listed miss, xfail).
   * - H25
     - ``tapcell`` puts taps at the given distance only in the first and last rows, so a wide cell cannot sit there.
     - high
     - Taps at 19 um. A cell wider than 37 sites is kept out of the first and last rows.
     - ``blocks/flow.tcl`` stops when a cell wider than 37 sites lands in the first or last row. The four buffers of the routed block sit in the inner rows, between taps 38 um apart, and the kit's deck finds no LU.a or LU.b in the block.
   * - H26
     - A pulse-width gate at the period it found cannot fail.
     - medium
     - The gate is the bench right at the STA period and the agreement of the two periods within 10%.
     - ``make agreement``: the bench is right at every STA period. Its least periods are 1.349, 2.295, 2.302 and 4.128 ns, 6.2, 12.5, 15.6 and 21.9% below the STA periods, because ``min_pulse_width_high`` is t_c with every output at ``max_capacitance`` (Y 8.6 fF, ``CLKO`` 60.5 fF) while the last stage drives one buffer's pins. The three corners past 10% are listed as ``brief:agreement:CORNER``, and typ_1p20V_25C gates. ``tests/test_chain.py`` holds the search and the verdict to fake benches just inside and just past 10% on both sides.
   * - H28
     - With wire on each internal net and the last outputs at ``max_capacitance``, the chain fails at the STA period.
     - medium
     - The README says the period holds at the block's own loads only.
     - Not covered by a bench.
