Design review
=============

The findings below were raised against the architecture before and during the first build. Each row gives the failing case, the fix that the design took, and the test or run that covers it. A finding whose part is not built yet names the ``signoff/pending`` row that holds it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 28 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - INVx1 R: every ``x_PM_`` instance starts with ``vss``, so taking each instance's nodes as one net put VSS into A and Y, and the reader stopped on every cell.
     - The first port of a ``PM_`` instance is left out, VDD and VSS are rails, and a net that still holds a rail is an error. A device node that no ``PM_`` instance holds (``noxref_9`` in AOI22xp5) is a net of its own.
     - ``tests/test_netlist.py``: INVx1 gives A and Y, NAND2xp33 gives A, B, Y and 6, and a netlist with the first port taken in fails.
   * - R2
     - high
     - The kit tabulates BUFx8 from 5.76 to 368.64 fF and NAND2xp33, XOR2xp5, MAJIxp5 and AOI22xp5 from 0.36 to 23.04 fF, not on the header's 0.72 to 46.08 fF. The SIMPLE RVT ff file is a 2025 file behind a link whose template says 1.44 to 92.16 fF while its tables list their own index.
     - Each cell's index lines come from its own shipped tables (never a value), the header from the cell's own family file, and ``max_capacitance`` from the tables that are written.
     - ``tests/test_kit.py`` (NAND2xp33 from 0.36 to 23.04 fF, BUFx8 from 5.76 to 368.64 fF, the linked ff file read without error); the ``reference`` check of ``signoff run signoff/sample.toml``.
   * - R3
     - high
     - The FAx1 critical-charge CSV passed 50 KB in a long layout.
     - The CSV is wide, one row per node, state, strike, output and pulse, with the shared fields in one comment line. A node outside an output's cone is ``no_path`` and not searched. The writer refuses a file of 50 KB or more.
     - ``tests/test_csvout.py`` (layout and the size refusal). ``test_fax1_with_both_pulse_specs_stays_under_the_limit`` writes every FAx1 R tt row of both specs on the default grid (``tests/cases/fax1_r_tt_sweeps.json``), each point as wide as the writer makes one: 26.2 KB. The developer run of seven kinds gives the size of the FAx1 CSV that it wrote (``doc/results.rst``).
   * - R4
     - high
     - INVx1 R tt fanout 1, 100 to 200 ps: linear interpolation in log τ was 0.65 fC high against a 0.61 fC bound.
     - Critical charge is interpolated as log Qcrit, bilinear in log τ and log fanout, and a query off the grid is an error.
     - ``tests/test_table.py`` off the grid in both axes and in the last interval, and ``tests/test_playback.py::test_table_value_off_the_grid`` through the playback table. The QA rule ``playback`` plays back every searched row of the CI sample off the grid in both axes, the last interval of each among the points, and refines the grid on a miss (``doc/method.rst``, ``doc/results.rst``). ``test_refinement_pass_in_ngspice`` runs a refinement pass of INVx1 R tt on a coarse grid through the commands that ``make`` runs.
   * - R5
     - high
     - INVx1 R ff fanout 1, τf = 3 ps: pull-down strikes of 50 to 200 fC stopped with "Timestep too small", and the stub read as a run that did not flip.
     - The last time point of every transient is read back, and one that neither crossed VDD/2 nor reached its window end is an error naming node, state and charge. A transient stops at the crossing (``stop when``), and ngspice's step never exceeds half the rise constant. In this deck the 50 fC case of the finding crosses VDD/2 at about 6 ps and stops there, so it no longer aborts; a strike of 200 fC that pulls the low output down does abort.
     - ``tests/test_search.py::test_aborted_transient_names_node_state_and_charge`` and ``test_finished_transient_with_an_error_line_fails`` on the fake oracle, ``test_aborted_transient_fails_with_node_named`` in ngspice (INVx1 R ff, A=1, 200 fC, τf = 5 ps), and ``test_bracketing_limit``, ``test_bisection_limit`` and ``test_floor_limit`` one step either side of each limit.
   * - R6
     - high
     - A corner of 7nm_SS at 0.63 V and 150 C was refused by the writer, so its extrapolation mark never existed.
     - Units and thresholds come from the shipped header, each cell's index from its own tables, and ``nom_*``, ``voltage_map`` and operating conditions from the corner. The writer refuses only when two headers disagree.
     - ``tests/test_liberty.py``: 125 and 126 C (and −40, −41 C) marks, the CSV mark, and OpenSTA reading a 150 C cell file without a message.
   * - R7
     - high
     - One FAx1 job per corner could not meet the 4-hour goal of the full run.
     - The unit of work is one node-and-state sweep, scheduled by ``make`` through a generated makefile per cell and corner. Nodes outside a cone are not searched, and the bracket starts from the neighbouring points.
     - The sample run and the developer run of seven kinds in R at tt report transients per point and job minutes per cell (``doc/results.rst``). The full-run report is not made yet (``asap7:liberty:*/present``).
   * - R8
     - medium
     - The FAx1 fallback wrote an unconditional positive-unate group where SN falls, and one side state for both edges.
     - Tables leave out index lines through per-grid templates. The fallback is not built.
     - ``signoff/pending``: ``amquell:timing:reduced_groups``.
   * - R9
     - medium
     - Dropping one cell from a small CI library left ABC fewer than three cell classes.
     - The CI timing sample grows to seven cells. ``amquell map`` maps the 8-bit adder with each merged library and again with each cell left out in turn. A library without an inverter is given a stand-in that ``techmap`` puts back as NAND2xp33 or NOR2xp33 with tied inputs, because ABC's mappers write a wrong netlist without one.
     - ``make paths-sample`` in every CI run: 24 mappings at tt, ff and ss, each proved equal to the design (``doc/results.rst``, "Mapping and timed paths"). ``tests/test_mapping.py::test_seven_kinds_map_with_each_cell_left_out`` and ``test_removal_gives_a_pass_and_misses``.

Second review
-------------

These cases were found by reading the plan. Each was checked by the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - case
     - failing case
     - fix
     - covered by
   * - 1
     - NAND2xp33 at A=0, B=1: the NMOS next to Y is on, so the off-device rule struck net 6 only, though Y's n+ drain sits at VDD over a grounded well. The same holds for PMOS stacks.
     - Junctions are chosen by net level alone: every NMOS diffusion on a high net and every PMOS diffusion on a low net, whatever the gate. The pulse enters at an off device where one exists, else at the device with the most fins, and the drain area sums every such diffusion.
     - ``tests/test_states.py::test_nand_on_device_drain_is_struck``; the sample run searches Y at A=0, B=1 (``doc/results.rst``).
   * - 2
     - A reduced FAx1 group holding only the slowest side state leaves OpenSTA no fast arc for hold.
     - Not built. The rule stands in the pending row: write the slowest and the fastest side state per input and output.
     - ``signoff/pending``: ``amquell:timing:reduced_groups``.
   * - 3
     - A playback point at fanout 2.83 is simulated with two loads, and a refinement point added at a playback point makes the gate compare it with itself.
     - Playback fanouts are whole fanouts. The points of every pass are chosen afresh from that pass's grid, inside its intervals, at 0.4 of each log interval in τ, while refinement adds the log midpoint and, in load, a whole fanout other than the playback one. A fanout that is not whole and a point on a grid value are refused.
     - ``tests/test_playback.py``: ``test_point_on_or_off_the_grid_is_refused`` (2.83 among the cases), ``test_refinement_never_lands_on_a_playback_point`` (two passes of a miss at every point), ``test_refinement_adds_log_midpoint_and_a_fanout_off_the_playback_point``.
   * - 4
     - Merging with one header loses each row's cell and corner, and tables lose the templates of other cells.
     - Merged CSV rows carry cell, flavour, corner, vdd, temp, extrapolated and run, and grid columns are joined by name. Templates are named from their index values, and the merged library keeps every distinct one and refuses two of one name that differ.
     - ``tests/test_csvout.py::test_merge_tells_corners_apart_and_joins_by_name``, ``tests/test_liberty.py::test_merge_keeps_every_template``.
   * - 5
     - One ``max_capacitance`` per cell lets an output be loaded past its own tables.
     - ``max_capacitance`` of each output pin is the least final load index among that pin's own timing tables.
     - ``tests/test_liberty.py::test_max_capacitance_is_least_final_load_of_the_pin``, with unequal loads in both orders.

Third review
------------

These findings were raised against the plan for playback and for three corners, and checked against the code and the results before the plan changed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - failing case
     - fix
     - covered by
   * - P1
     - NAND2xp33 R tt, net 6 at A=0, B=1 is ``no_flip`` at fanout 8 for τf of 5 ps. A playback point beside it with no table value would score every fresh flip a miss that refinement cannot clear.
     - A ``no_flip`` value is a lower bound at its own ceiling. A table with a ``no_flip`` corner is a bound, which a fresh flip at or above it (within the tolerance) or a fresh ``no_flip`` meets. A cell is refined only for a miss.
     - ``tests/test_playback.py``: ``test_no_flip_corner_is_a_bound_at_its_ceiling`` (by hand, both sides), ``test_fresh_no_flip_beside_flipping_corners``, ``test_bound_at_a_grid_fanout_takes_only_the_corners_it_weighs``. On net 6 itself the bound misses where the ideal source flips in a narrow window (``doc/results.rst``), a listed miss: ``test_bound_beside_a_flipping_window`` and ``signoff/pending`` ``amquell:search:ideal_source``.
   * - P2
     - On fanouts 1, 2, 4, 8, 16 the interval (1, 2) holds no whole fanout and (2, 4) only the playback fanout 3, so a miss there asked for a grid fanout that does not exist.
     - An interval without a whole fanout inside is exact and takes no load playback. A miss in an interval whose only whole fanout is the playback fanout takes it into the grid.
     - ``test_interval_without_a_whole_fanout_takes_no_load_playback``, ``test_interval_whose_only_fanout_is_played_back_takes_it``, ``test_refinement_never_lands_on_a_playback_point``.
   * - P3
     - A per-cell playback file of one line per row and point passed 50 KB for FAx1 and AOI22xp5 after one refinement pass.
     - The file is wide, a line per row and a column per point, and the figures and transient counts go in the cell's JSON.
     - ``test_widest_playback_file_stays_under_the_limit``: every FAx1 R tt row of both specs at the 20 points of a grid refined at every point on both passes, 19.5 KB.
   * - P4
     - Six kinds at three corners with the refinement check points of timing do not fit the 60 minutes of CI on two cores.
     - CI characterises on a refined index recorded by a developer run of the six kinds at the three corners with the check points, and runs no check point itself.
     - ``index/six_r.json`` (runs ``2026-12-20.a1b6cb4.3702495210`` and ``2026-12-20.d495af5.839125b6f9``), ``tests/test_index.py``, and the CI time on two cores in ``doc/results.rst``.
   * - P5
     - The merge kept only header, templates and cells, so a library-level driver waveform would be lost.
     - The merge carries every library-level group and refuses one it does not know.
     - ``tests/test_liberty.py``: ``test_merge_keeps_each_waveform_once``, ``test_merge_refuses_an_unknown_group`` (``power_lut_template``, ``wire_load`` and a made-up group), ``test_merge_refuses_a_changed_waveform``, ``test_merge_refuses_a_file_without_the_waveforms``, ``test_merge_refuses_a_garbled_file``; ``tests/test_edge.py::test_merged_library_gives_back_the_slew`` (the recorded ss edges through the writer and the merge, read back with liberty-parser and by OpenSTA); and ``signoff run signoff/sample.toml``, whose merged libraries carry the ramp waveforms that its arcs check drives.

Fourth review
-------------

These findings were raised against the plan for three corners and checked against the project before the plan changed. Only the three that the built stages answer are listed. FAx1 (F2, F5) belongs to a later stage.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - failing case
     - fix
     - covered by
   * - F1
     - A stopped strike transient failed its sweep job, ``make`` stopped, and a cell's Liberty and CSV needed every sweep, so one stop at a new flavour-corner removed its whole library. The current ceiling had been studied in R at ff only.
     - The ceiling study runs every kind in R, L and SL at ff and ss. A stop no longer fails a sweep (F3), and a cell whose least value a failed point cannot bound is left out of the merged library by name.
     - ``make ceiling-study`` (the table by flavour-corner in ``doc/results.rst``); ``tests/test_cli.py`` (a sweep with a failed point ends normally), ``tests/test_table.py`` and ``tests/test_playback.py`` (least values and the merge with a failed point).
   * - F3
     - FAx1 R tt net 13 at A=1, B=0, CI=1 (``physerd``, fanout 1, τ1 = 5 ps) stopped at its ceiling of 23.81 fC in the first transient of its sweep, so no charge under it had run and the least value of SN had no bound.
     - The search goes on under a stop, from the highest finished charge that did not flip (the floor where there is none) up by √2, and bisects the first flip. With none the point is ``failed``, with that charge as its lower bound, and never a number.
     - ``tests/test_search.py``: ``test_stop_at_the_ceiling_with_a_flip_below``, ``test_stop_at_the_ceiling_with_no_flip_below_is_failed``, ``test_stop_inside_the_bracket``, ``test_stop_on_the_first_scan_step``, and in ngspice ``test_stopped_ceiling_with_no_flip_below``.
   * - F4
     - The draft drove falling inputs with their own recorded edge but wrote one default ``normalized_driver_waveform``, so a reader that finds no ``driver_waveform_rise`` or ``driver_waveform_fall`` on a pin would drive the rising shape mirrored, and every falling-input table would be checked with another edge than it was made with.
     - Two named waveforms, one a direction, on every input pin, and the arc deck drives each edge exactly as the written table gives it, at refined and checked slews too. A recorded edge is normalised to its own slew thresholds and scaled to each slew, because the pre-driver cannot make 5 ps at ss.
     - ``tests/test_edge.py``: ``test_falling_input_is_driven_by_the_falling_waveform`` (the deck's PWL equals the falling table at 80 ps and changes when rise and fall are swapped in a test copy), ``test_rise_and_fall_differ``, ``test_scaled_edge_spans_the_slew_from_10_to_90_percent``, ``test_merged_library_gives_back_the_slew``; ``tests/test_liberty.py::test_waveforms_read_back``; and ``signoff run`` on the libraries of both edges (``doc/results.rst``, "Input edge").

Found in the first build
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - failing case
     - fix
     - covered by
   * - B1
     - NAND2xp33 R tt, net 6 at A=0, B=1, fanout 4, τf = 5 ps: the ceiling (11.5 fC) does not flip Y, while 1.41 and 2 fC do (``amquell charges``, run ``2026-12-20.df3801c.8fd1576ceb``, ``doc/method.rst``). The ideal source drives net 6 far below VSS, where Y dips less the more charge arrives, so "ceiling first, no flip means no_flip" reported a flipping node as ``no_flip``. An earlier text of this row gave fanout 8 at 2 fC as the case, which the same run shows does not flip.
     - A ceiling that does not flip is followed by a scan up from the start by factors of 2, and only a scan that reaches the ceiling without a flip gives ``no_flip``. The scan can still step over a narrow flipping window, as at fanout 8 and τf = 10 ps.
     - ``tests/test_search.py::test_ideal_source_flips_below_a_ceiling_that_does_not`` (this node in ngspice: flips at 1.41 and 2 fC, none at 2.83 fC and at the ceiling, and a search result below 1.41 fC) and ``test_flipping_window_below_a_ceiling_that_does_not_flip`` (a fake oracle that flips only from 2 to 3 fC).
   * - B2
     - FAx1 ``.op`` with ``reltol=1e-4`` stopped with "Timestep too small" at every vector.
     - Every deck runs with ``method=gear`` and the default ``reltol``.
     - ``amquell states`` on all seven kinds in R at tt.
   * - B3
     - At the pulse onset ngspice stalled with "Timestep too small" when the step was long against τr: NAND2xp33 R tt at τf = 200 ps with a 4 ps step, and MAJIxp5 R tt (Y at A=0, B=1, C=0, 200 fC, τf = 100 ps) with a 2 ps step, at 4.56 ps.
     - The strike step is τf/50 but at most τr/2.
     - The developer run of six cells in R at tt (``doc/results.rst``), which finished every sweep.
   * - B4
     - A met stop condition left the last point at VDD/2 to six digits, so a crossing read as a transient that neither crossed nor reached its end (MAJIxp5 R tt, net 10 at A=1, B=0, C=1, fanout 16, τf = 200 ps, 20.4 fC).
     - A strike transient stops 5 mV past VDD/2 and a timing run 1 % of VDD past its last slew threshold. The crossing is decided from the whole output vector, which the shared library hands back in double precision.
     - The same developer run.
   * - B5
     - ngspice's stderr notes landed inside printed values on a merged pipe, so AOI22xp5's ``.op`` lost the voltage of B2 at one vector.
     - ngspice runs under ``stdbuf -oL -eL``.
     - The same developer run.

Found in the ceiling study and the seven-kind run
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - failing case
     - fix
     - covered by
   * - B6
     - At ff with the 10 mA ceiling, 56 of the 198 rows of the seven kinds in R stopped with "Timestep too small" in their ceiling transient (BUFx8 2, AOI22xp5 12, XOR2xp5 6, MAJIxp5 4, FAx1 32), outside FAx1 always at the strike onset.
     - The ceiling study halves the current ceiling of each such row, and the default became 1.25 mA, the lowest at which every row of the six kinds finished (MAJIxp5 net 10 at A=1, B=0, C=1, ``physerd``).
     - ``make ceiling-study``, run ``2026-12-20.521df09.edd7bde0a7`` (``doc/method.rst``); ``tests/test_ceiling.py``. FAx1 stands in ``signoff/pending`` as ``amquell:ceiling:fax1``.
   * - B7
     - FAx1 R tt, nets 13, 14 and 17 watched at SN: transients stopped with "Timestep too small" at ``x1.n_m0_g`` at charges from 18.7 to 135.4 fC, below their ceilings, so six sweeps failed. A failed sweep used to leave nothing that a report could list.
     - Not fixed in the method: the ideal source drives the struck net far past a rail (``amquell:search:ideal_source``). A failed sweep now leaves ``sweep_<n>.failed.json`` with its error, still fails its job, and ``amquell summary`` lists it apart from the finished rows.
     - ``tests/test_cli.py::test_failed_sweep_is_listed_only_when_asked``; the developer run ``2026-12-20.661b988.63b796d635``. With the search in the shared library three of these sweeps still fail, nets 13 and 14 at A=1, B=0, CI=1 (run ``2026-12-20.df3801c.c14d470911``, ``doc/results.rst``); ``signoff/pending``: ``amquell:ceiling:fax1``.

Found in the move to the shared library
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - failing case
     - fix
     - covered by
   * - B8
     - In ngspice's shared library a relative ``.include "cell.sp"`` of a second deck was resolved against the folder of the first deck loaded, so a NAND2xp33 sweep deck loaded after an INVx1 deck failed with "unknown subckt".
     - The sweep deck includes ``cell.sp`` by its whole path.
     - ``tests/test_search.py::test_ideal_source_flips_below_a_ceiling_that_does_not``, which loads an INVx1 deck first.
   * - B9
     - The shared library reads a ``.spiceinit`` of the working folder when it starts, which could load other models or thread settings, and ``ngSpice_nospiceinit`` before ``ngSpice_Init`` crashed ngspice 45 with a segmentation fault.
     - ``amquell`` refuses to start the library in a folder that holds a ``.spiceinit``, and sets ``num_threads=1`` itself.
     - ``tests/test_ngspice.py::test_spiceinit_in_working_folder_is_refused``.

Found at three corners
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - failing case
     - fix
     - covered by
   * - B10
     - MAJIxp5 R at ss, A=1, B=1, C=0: the direct Newton step of the operating point converged with no warning to Y at −5.9·10¹⁵ V after an ``alter`` of the input source. Every falling-input measure of the B to Y and A to Y arcs failed, and the pin run gave B a fall capacitance of 5.7·10¹⁹ fF, which nothing refused.
     - Every deck runs with ``noopiter``, so that each operating point starts from gmin stepping. A strike transient whose output does not start within 10 % of VDD of its level has stopped.
     - ``tests/test_timing.py::test_majority_at_ss_from_a_high_input`` (that arc and pin at ss), ``tests/test_search.py::test_output_away_from_its_level_tells_nothing``. No check refuses an implausible pin capacitance yet (``signoff/pending``: ``amquell:timing:pin_check``).
   * - B11
     - The ceiling summary grouped rows by cell alone, so a study at two corners printed each cell once, with the rows of both corners under the first.
     - Rows are grouped by corner and cell.
     - ``tests/test_ceiling.py::test_summary_keeps_the_corners_of_a_cell_apart``, in both orders.

Fifth review
------------

These findings were raised against the plan for mapping and timed paths, relative SER, the datasheet and the full run. All five are listed, with the stage that answers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - failing case
     - fix
     - covered by
   * - G1
     - Mapped on the sample's cells, a 4-bit ripple-carry adder has a longest path of four stages, so a gate that asks for five could never pass.
     - The design is the 8-bit ripple-carry adder ``tests/cases/designs/adder8.v``. A report whose longest path has fewer than five stages fails.
     - ``make paths-sample`` in every CI run: the longest path has nine stages at tt, ff and ss (``doc/results.rst``, "Mapping and timed paths"). ``tests/test_paths.py::test_pick_four_stages_fails`` and ``test_pick_five_stages_is_enough``.
   * - G2
     - With NAND2xp33 left out, ABC stopped with "Please make sure that the supergate library has equivalents of AND2 or NAND2", because AOI22xp5 and MAJIxp5 do not count, so one critical-charge miss of NAND2xp33 would leave the tt library unmappable.
     - NOR2xp33 joins the sample's timing at tt, ff and ss on the committed index ``index/seven_r.json``.
     - ``make paths-sample`` in every CI run (the library without NAND2xp33 maps at every corner). ``tests/test_mapping.py::test_removal_gives_a_pass_and_misses`` (a library without NAND2 or NOR2 fails with ABC's message) and ``test_no_two_input_gate_fails_with_abc_message``.
   * - G3
     - NAND2xp33 R tt net 6 at A=0, B=1 (``dexp``, τf = 10 ps, fanout 8) was ``no_flip`` in an earlier search and flips at 2.283 fC in the present one. Taken at its 18.7 fC ceiling with Qs = 1 fC, its SER term was 7.6·10⁻⁹·A against a true 0.10·A, so a bound at the ceiling understated it by seven orders of magnitude. The √2 confirmation scan can still step over a window narrower than √2.
     - A ``no_flip`` or ``failed`` point never enters the SER sum. The bound beside the sum takes its node at A·exp(−floor/Qs), and the number of such nodes is printed with it (``doc/method.rst``, "Relative SER").
     - ``tests/test_ser.py::test_no_flip_and_failed_go_into_the_bound_only`` (a ``no_flip`` and a ``failed`` point, one on each of INVx1's two nodes, go into the bound at the floor and never into the sum, and the count says two). In every CI run the SER CSV of NAND2xp33 R tt bounds net 6 at A=0, B=1 at its three ``dexp`` and two ``physerd`` ``no_flip`` points (``doc/results.rst``, "Relative SER").
   * - G4
     - The estimate of the full run left out playback and FAx1's arcs. Per flavour and corner the six kinds took 83 job-minutes of critical charge without playback (run ``2026-12-20.d495af5.abebde70f9``), playback adds about a fifth, and FAx1 needs 68 minutes of timing and at least 58 of critical charge with one spec, so the whole run is at least 37 core-hours.
     - Each flavour run is measured from its own job log and its cost stated with it.
     - The R flavour run ``2026-12-20.1b3de25.75746593d3`` (``doc/results.rst``, "The R flavour run"): 887 jobs, 7.86 h of job time in 1.34 h of wall time on six cores, an efficiency of 0.980, of which sweeps 288, playback 88, arcs 78 and supply sweeps 13 job-minutes. FAx1 and the L and SL flavours were not run.
   * - G5
     - The README's ``make`` planned every kind and every ``[[pulse]]``, so "the six kinds with ``dexp``" was not what it would run, and the progress and job records were to be built in the same stage as the run that needs them.
     - ``[default]`` of ``amquell.toml`` chooses ``dexp`` alone; the six kinds are run one flavour at three corners at a time through the profiles ``run_r``, ``run_l`` and ``run_sl``; the job records and the progress line were built and tested before the R run.
     - ``tests/test_profile.py::test_make_plans_dexp_alone_by_default`` and ``test_default_configuration_chooses_dexp_alone``; ``tests/test_jobs.py`` (the efficiency and progress line of ``tests/cases/jobs_small.log`` against a hand count); the R flavour run and its ``signoff run signoff/run_r.toml``, SIGNOFF OPEN with only FAx1's three items open.

Sixth review
------------

These findings were raised against the plan for the repairs, FAx1 in R and the L and SL flavour runs, and against the code that landed with SER, the datasheet, the paths and the job records. H2 was found by a clean-clone CI that hung. The rows below are those that the repairs answer. H1, H3, H5, H6 and H7 belong to FAx1 and the flavour runs, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - failing case
     - fix
     - covered by
   * - H2
     - The clean-clone CI of c9c9f3a, with no TERM, hung twice in ``test_seven_kinds_map_adder8_on_library_cells``. ``mapping.map_design`` of the adder into a folder of 115 characters with TERM unset was still running when ``timeout`` killed it after 60 s. Yosys drives ABC's readline prompt through a pipe, and ``run_yosys`` set ``TERM=dumb`` and had no bound.
     - Both ``abc`` steps of ``sta/map.ys`` name ABC with ``-exe``, so Yosys 0.69 runs ``yosys-abc -s -f <script>`` on the script file with its input from ``/dev/null`` and reads nothing back from a prompt. Every Yosys and OpenSTA run goes through ``amquell/tools.py``, in a process group of its own under a bound of 60 s, and fails by name past it (``doc/method.rst``, "Mapping").
     - ``tests/test_mapping.py::test_maps_into_a_long_folder_whatever_the_terminal`` (a folder path of at least 120 characters with TERM unset, ``dumb`` and ``xterm``), ``test_maps_as_the_abc_pass_did`` and ``test_record_holds_every_library_and_removal`` (the cells and area of all 21 maps recorded from the flow of c9c9f3a, ``tests/cases/mapping/abc_pass.json``), ``test_tool_past_its_bound_is_stopped_with_its_children``, ``test_tool_inside_its_bound_passes_its_output``, ``test_hung_yosys_fails_the_mapping_job_without_a_retry``, ``test_hung_yosys_in_the_miter_is_not_a_difference`` and ``test_hung_opensta_fails_by_name``. ``.ci/run`` no longer sets TERM.
   * - H4
     - ``amquell:qa:flip_present`` names no cell. Honoured rule-wide, it would list the ``sign_wrong_state`` fault's miss on INVx1 R tt and the BUFx8 L and SL misses to come under an R row. Honoured through the ``present`` rows alone, it let ``amquell qa`` on the R build exit 1 on a described miss.
     - A miss of flip present or fanout slope is listed only by the row of its rule, cell and corner (``amquell:qa:flip_present:BUFx8_ASAP7_75t_R/ff``). A row that names the rule alone, or not exactly one cell and one corner, lists nothing and is itself a miss. ``make node-check``, which the planted faults run, reads no pending list.
     - ``tests/test_qa.py::test_miss_listed_by_its_item_row_alone`` (one rule on two cells, one listed by its item row and one not, in both orders), ``test_item_row_lists_no_other_corner_flavour_or_rule``, ``test_row_of_no_one_item_lists_nothing_and_misses``, ``test_the_pending_list_keys_its_qa_miss_to_its_item``, ``test_qa_run_lists_only_the_item_row`` and ``test_planted_sign_fault_fails_node_check_with_the_pending_list`` (the ``sign_wrong_state`` patch on a copy with the real pending list, and again with rows keyed to INVx1 R tt itself, fails with "flip present missed").
   * - H8
     - An 8-bit magnitude comparator and a 4-bit multiplier mapped on the sample's R libraries stopped ``amquell paths`` with "no endpoint's worst path has 3 stages".
     - A design without a three-stage worst path reports that it has none, and the gate runs on its long path alone.
     - ``tests/test_paths.py::test_pick_without_three_stages_gives_the_long_path_alone``, ``test_comparator_has_no_three_stage_worst_path`` and ``test_design_without_a_three_stage_path_is_gated_on_its_long_path`` on ``tests/cases/designs/comparator8.v``, which passes the gate at tt, ff and ss with +4.84, +5.60 and +4.09 % (``doc/results.rst``, "Paths on other designs").
   * - H9
     - On the 4-bit multiplier the deck stopped with "side input B lies on the path itself". Driving B from its own net then showed that STA's longest path is false there: at MAJIxp5 ``_104_`` B switches from the path before C switches the other way, so Y moves early and comes back and never makes the edge that STA times.
     - A side input driven from the path is driven from its own net in the deck, and the report marks the stage. STA reports 100 paths an endpoint, and the gate takes the longest path that makes one edge at every stage, judged from the cell's logic, and lists every false path above it. A design with no such path of five stages fails by name (``doc/method.rst``, "Timed paths").
     - ``tests/test_paths.py::test_side_input_from_the_path_is_marked``, ``test_side_input_from_the_path_that_leaves_no_edge_fails``, ``test_side_input_driven_by_a_later_stage_fails``, ``test_deck_with_a_side_input_from_the_path_times_every_stage`` and ``test_multiplier_long_path_is_not_sensitized_past_its_reconvergent_stage``; the flow on ``tests/cases/designs/multiplier4.v`` at tt, ff and ss (+4.75, +5.30 and +4.01 %, with 156, 166 and 158 false paths above the long path).
   * - H10
     - A row's playback points paired its pulse intervals with its load intervals, five points for the fifteen cells of the default grid. XOR2xp5 SL tt net 5 at A=0, B=0 was +14 % off at fanout 12 and τf 28.85 ps, in a cell that pass 0 did not check.
     - Every cell of a row's grid, a pulse interval with a load interval that holds a whole fanout, gets one point, 15 a row on the default grid and 30 after one refinement in every cell. A second refinement with a point in every cell cleared no miss on the CI sample at 2.6 times the cost of the first, so ``[playback] passes`` is 1 (``doc/method.rst``, "Playback and grid refinement").
     - ``tests/test_playback.py::test_every_cell_of_a_refined_grid_holds_one_point`` (the default grid, a partly refined grid and grids refined once and twice, no point on a grid value), ``test_points_follow_the_fractions_of_the_configuration`` and ``test_bend_in_one_cell_is_caught`` (the XOR2xp5 SL table of H10 on a fake oracle: caught at fanout 12 and 28.85 ps, where the five points of the old pairing all agree). On the CI sample the new points found NAND2xp33 R tt off by a figure of 1.23 at fanout 12 and 28.85 ps, where every corner flips (``doc/results.rst``, "Playback in every grid cell").
   * - H11
     - ``make histogram`` on the SL review run stopped with "corner ss: median 2.63965 % against signoff's 2.63969 %".
     - ``report.json`` holds ``signoff``'s median unrounded, and on the sample the recomputation agreed with it within 1.2·10⁻¹⁴ %, with the median of an even count taken as the mean of the two middle values in both. The reference tables print each value to six significant figures, which moves an error by up to about 5·10⁻⁵ percentage points. ``signoff``'s median must therefore lie between the medians of the low and high ends that the printed figures allow, and the furthest cell's median within the same reach and half a unit of its printed decimal (``doc/method.rst``).
     - ``tests/test_histogram.py::test_signoff_figure_inside_the_printed_reach_passes``, ``test_signoff_figure_past_the_printed_reach_fails`` (3.50078 and 3.49922 % refused, 3.50077 and 3.49923 % taken against a median of 3.5 %) and ``test_reach_is_half_a_unit_in_the_sixth_figure``; ``make histogram-sample`` in every CI run.

Seventh review
--------------

These findings were raised against the plan that first added the struck drain's missing junction and then replaced it by the cards' range. J1 to J3 come from ngspice probes of NAND2xp33 R tt net 6, J4 and K1 from the kit netlist, and K2 to K5 from probes of the cards and of the strike deck.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - failing case
     - fix
     - covered by
   * - J1
     - A junction placed right moved the operating point of net 6 by +84 µV and a reversed one on INVx1 Y by only 96 µV, both inside the solver's tolerance, so no bound on a node voltage could tell them apart.
     - No junction is added, so nothing is checked at the operating point.
     - Nothing is added to the deck. The start-level check of the strike transient stays as it was.
   * - J2
     - A junction clamps net 6 near −0.9 V, past the card's turn-over at about −0.52 V, so the charges it gives follow the assumed saturation current (3.681, 3.257 and 2.899 fC for the current ÷100, ×1 and ×100).
     - A strike transient is judged only while the struck net stays inside the cards' range, swept per flavour, model file, temperature and supply (``doc/method.rst``, "The card's range" and "Range exits").
     - ``tests/test_ranges.py::test_nmos_diffusion_limit_at_tt`` (−0.517 V at R tt) and ``test_ramp_peak_agrees_with_the_sweep_within_its_step`` (a slow transient ramp of each terminal within 0.5 mV of the DC sweep); ``tests/test_search.py::test_stack_net_past_its_range_tells_nothing`` (4.3 fC at fanout 12, τf 13.2 ps judged outside) and ``test_stack_net_flip_inside_its_range_stands`` (0.569 fC at fanout 1, τf 5 ps).
   * - J3
     - With the junction the case row still missed playback, and a 10 mA ceiling turned a ``no_flip`` corner into 64.03 fC beside a miss of figure 9.7.
     - NAND2xp33 R tt returns to the CI sample only where its playback passes at every grid cell, and the current ceiling is the highest at which no ceiling transient stops and the sample's playback misses no more than at 1.25 mA.
     - The CI sample and the ceiling study of ``doc/results.rst``, "The card's range in the search".
   * - J4
     - NAND2xp33 net 6, one diffusion of two fins between M0 and M1, was counted as four fins, and so was each such shared diffusion.
     - Each diffusion is counted once, found from the device placements of the kit netlist (``doc/method.rst``, "States and sensitive junctions").
     - ``tests/test_diffusions.py::test_nand2_net_6_is_one_diffusion``, ``test_nand2_pmos_output_is_one_diffusion``, ``test_inverter_drain_is_unshared`` and ``test_nand2_net_6_by_hand`` (the SER term of net 6 against a hand figure).
   * - J5
     - The plan gave a 10 mA default current ceiling and a wrong peak current for 20 fC at 3 ps.
     - The plan's paragraph gives 1.25 mA and drops the anchor.
     - The plan's text. ``doc/method.rst``, "Ceiling study", gives the configured 1.25 mA.
   * - K1
     - A rule that merged every neighbouring pair on Y gave BUFx8 R one diffusion of Y (0.00275 µm²) where the row alternates VSS, Y, VSS and holds four (0.01102 µm²).
     - Each boundary between neighbours of one row is one diffusion on the net they share, or on the net the row's alternation forces.
     - ``tests/test_diffusions.py::test_bufx8_output_alternates_along_the_row``, ``test_fax1_nets_10_and_11_hold_two_diffusions``, ``test_free_fingers_put_the_rail_at_the_ends`` and ``test_a_fixed_end_sets_the_fingers``.
   * - K2
     - A √2 scan under a range exit stepped over the window in which NAND2xp33 R tt net 6 flips Y inside the range, from 2.28 fC to its exit at 2.42 fC (fanout 8, τf 10 ps).
     - On an exit the search bisects the exit charge, runs it less 1 % and bisects down to the first flip where that flips; otherwise the point is confirmed from the floor and is ``out_of_range`` with that charge as its bound.
     - ``tests/test_search.py::test_window_under_the_exit_narrower_than_the_scan_step``, ``test_every_flip_outside_the_range``, ``test_flips_inside_and_outside_the_range``, ``test_ceiling_that_leaves_the_range_is_not_no_flip`` and, in ngspice, ``test_stack_net_flip_just_under_its_exit_is_found`` (2.297 fC over 2.280 fC).
   * - K3
     - FAx1 R tt CON struck at A=1, B=0, CI=0 and watched at SN reaches −0.721 V before SN flips at 4.48 fC (fanout 16, τf 5 ps), and the planted sign fault pushes INVx1 Y past its range without a flip.
     - Every struck net is judged, outputs too, with the gates of an output's loads among its terminals, and flip present counts ``out_of_range`` as not flipping.
     - ``tests/test_search.py::test_struck_output_leaves_its_range_before_the_other_output_flips`` (4.48 fC takes CON to −0.570 V against its −0.517 V limit and ends there), ``test_output_range_takes_the_gates_of_its_loads``, ``tests/test_qa.py::test_flip_present_counts_out_of_range_as_not_flipping``; the ``sign_wrong_state`` fault of ``signoff/sample.toml`` in every CI run.
   * - K4
     - An NMOS gate turns over at about 1.20 V, before the PMOS source limit of about 1.37 V, so a ``pmos_drain`` net that gates NMOS devices was judged too loosely.
     - The range is swept for each kind of terminal, gates included, and a net's limit is the least over its terminals.
     - ``tests/test_search.py::test_pmos_drain_net_limited_by_the_nmos_gate_it_drives``, ``test_excursion_just_inside_and_just_past_an_nmos_diffusion_limit`` and ``test_excursion_just_inside_and_just_past_a_pmos_diffusion_limit``; ``tests/test_ranges.py::test_net_range_takes_the_least_excursion_on_each_side``.
   * - K5
     - The NMOS source limit moves with the supply (−0.717 V at 0.50 V, −0.417 V at 0.80 V), so a range keyed by corner is wrong across the supply sweep.
     - The range is keyed by model file, temperature and supply and swept at every supply of the sweep.
     - ``tests/test_ranges.py::test_net_range_at_another_supply`` and ``test_committed_record_holds_every_point_card_and_kind``; ``tests/test_supply.py::test_each_supply_is_judged_against_the_range_at_that_supply``.
