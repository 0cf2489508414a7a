Results
=======

The figures of the sections before "Three corners" come from the two-cell CI sample of run ``2026-12-20.df3801c.154020a2e9``, and the present six-cell sample is described in "The CI sample at three corners". Run df3801c was ``bash .ci/run`` with an empty HOME in a clean clone of commit df3801c, under ``taskset -c 0,1``. It built the CI sample (INVx1_ASAP7_75t_R and NAND2xp33_ASAP7_75t_R at tt, 0.70 V, 25 C, 7nm_TT.pm) at fanouts 1 to 16 with two pulse specs, the double exponential ``dexp`` (τr = 2 ps, τf from 5 to 200 ps) and the three-term ``physerd`` (τ2 = 2 ps, τ3 = 20 ps, a = 1, τ1 from 5 to 200 ps), with the current ceiling of 1.25 mA. The search ran in ngspice's shared library. The QA rules passed on 18 items, and ``signoff run signoff/sample.toml`` ended in SIGNOFF PASS with the faults ``normalisation_dropped``, ``load_removed`` and ``sign_wrong_state`` caught. The whole CI run took 5 min 21 s of wall time on two cores, against 10 min 53 s for run ``2026-12-20.661b988.59183788ec``, whose search ran in ngspice's control language.

Against run ``2026-12-20.661b988.59183788ec`` 417 of the 420 grid points of the sample agree within 1 %, the largest difference being 0.95 %. At every point that flipped in both runs the two brackets (the highest charge that did not flip and the result) overlap, so both hold the same threshold. The points were compared by a one-off script over the two runs' CSV and sweep files, which is not kept. Three points that were ``no_flip`` now flip, all on NAND2xp33 net 6 at A=0, B=1.

.. list-table::
   :header-rows: 1

   * - pulse
     - τ (ps)
     - fanout
     - run 661b988
     - this run (fC)
     - fixed charges that flip (``doc/method.rst``)
   * - ``dexp``
     - 10
     - 8
     - ``no_flip``
     - 2.283
     - 2.83 fC only
   * - ``dexp``
     - 20
     - 16
     - ``no_flip``
     - 4.843
     - 5.66 fC only
   * - ``physerd``
     - 20
     - 16
     - ``no_flip``
     - 4.965
     - not run

Each of these flips only in a window narrower than a factor of 2 below a ceiling that does not flip. The scan of the earlier search stepped over the window, and the present search, from another start and with finer steps near it, reached it.

Sensitive nodes of NAND2xp33
----------------------------

NAND2xp33 has the NMOS M0 (gate A) from VSS to net 6, the NMOS M1 (gate B) from net 6 to Y, and the PMOS M2 (gate A) and M3 (gate B) from VDD to Y. The thesis strikes only the drain of an off device (its section 8.3 and Figure 8.1). Amquell strikes every reverse-biased junction by net level, so at A=0, B=1 it also strikes Y, where the on device M1 has its drain. The critical charges are those of fanout 1 at the shortest constant of each spec.

.. list-table::
   :header-rows: 1

   * - A B
     - Y
     - struck junctions
     - off-device rule
     - ``dexp`` τf = 5 ps (fC)
     - ``physerd`` τ1 = 5 ps (fC)
   * - 0 0
     - 1
     - Y, ``nmos_drain`` (M1 off)
     - Y
     - 0.780
     - 1.470
   * - 0 1
     - 1
     - net 6, ``nmos_drain`` (M0 off)
     - net 6
     - 0.567
     - 0.990
   * - 0 1
     - 1
     - Y, ``nmos_drain`` (M1 on)
     - not struck
     - 0.561
     - 0.995
   * - 1 0
     - 1
     - Y, ``nmos_drain`` (M1 off)
     - Y
     - 0.539
     - 0.953
   * - 1 1
     - 0
     - Y, ``pmos_drain`` (M2 and M3 off)
     - Y
     - 0.670
     - 1.223

At A=0, B=0 net 6 lies between two off devices and is low in the ``.op``, so it takes no strike. The cell has five sensitive nodes over its four states, each searched with both specs, and Y is in every state's set.

Critical charge at the sample
-----------------------------

Critical charge rises with fanout and with the pulse constant at every node. At the shortest pulse each added INVx1 costs close to its input charge. The fanout-slope rule on the named nodes gave 1.040 for INVx1 (Y at A=0: 1.045 and 1.269 fC against C_in·VDD/2 = 0.2153 fC) and 0.946 for NAND2xp33 (Y at A=1, B=0: 0.5392 and 0.7427 fC).

In NAND2xp33 the least critical charge of Y (0.539 fC at τf = 5 ps, fanout 1) is at A=1, B=0, where one PMOS holds Y. At A=0, B=1 the drain of the NMOS next to Y, which is on, flips Y at 0.561 fC, below net 6 in the same state (0.567 fC). The rule that struck only off devices would have left this junction out.

Net 6 at A=0, B=1 gives ``no_flip`` with ``dexp`` at τf = 5 ps with fanouts 8 and 16 and at 10 ps with fanout 16. The fixed-charge run of ``doc/method.rst`` found no flip at these points either, in steps of √2 from 0.25 fC to the ceiling. There Y dips less the more charge arrives, because the ideal source drives net 6 far below VSS. The result belongs to the ideal source and not to a real junction, which would clamp near −0.7 V.

The three-term spec takes more charge to flip a node at short τ1 and less at long τ1 than the double exponential at the same τf. For INVx1 at A=0 and fanout 1 it needs 2.012 fC at τ1 = 5 ps against 1.045 fC, and 11.45 fC at τ1 = 200 ps against 16.87 fC. At τ1 = 5 ps the prompt term carries a·τ3/N = 20/23 of the charge with a 20 ps decay, so the pulse is slower than its τ1 says, and at 200 ps it carries 9 % of the charge early. Its critical charge need not rise with τ1: NAND2xp33 Y at A=1, B=0 needs 0.937 fC at τ1 = 10 ps and fanout 1, less than at 5 ps (0.953 fC), and the least value of Y over both specs stays the ``dexp`` one (0.539 fC), so ``critical_charge_pulse`` of Y reads ``dexp``. Net 6 at A=0, B=1 gives ``no_flip`` with ``physerd`` at τ1 of 5 and 10 ps with fanout 16, two grid points against three with ``dexp``.

The pulse-charge rule measured 0.999964 to 1.000000 of Q for ``dexp`` and 0.999983 to 1.00015 for ``physerd`` over the six axis points of each (``doc/method.rst`` gives the closed-form shares).

Refinement added no point to any timing grid: the worst interpolation error at the midpoints and centres of the kit grid was about 3 %, under the 5 % and 2 ps bound. The ``reference`` check of ``signoff`` found a median error of 2.7 % against the kit's own tt tables.

Search cost
-----------

The median search cost is 5 transients per point in both cells with either spec, against 8 in run ``2026-12-20.661b988.59183788ec``.

.. list-table::
   :header-rows: 1

   * - cell
     - points
     - transients
     - median per point
     - mean per point
     - sweep seconds (sum)
     - run 661b988: transients, median
   * - INVx1
     - 120
     - 616
     - 5
     - 5.13
     - 101.5
     - 995, 8
   * - NAND2xp33
     - 300
     - 1588
     - 5
     - 5.29
     - 335.8
     - 2465, 8

The sweep seconds are the sum of the one-core sweep jobs, which ran two at a time beside each other on the two CI cores. The first point of each sweep is the dearest, because its start is the capacitance estimate. On INVx1 R tt, Y at A=0, τf = 5 ps, fanout 1, ``amquell linear`` (run ``2026-12-20.df3801c.8fd1576ceb``, one run on one core) found 1.045 fC in 12 transients by the search, and 1.0529 fC in 469 transients by a scan up from the 0.01 fC floor in steps of 1.01. The linear scan thus takes 39 times as many transients at this point, and both brackets hold the same threshold (1.0425 to 1.045 fC). ``tests/test_search.py::test_sample_point_against_the_table`` runs the same point in every CI run and prints its charge and transient count.


``doc/generated/sample.rst`` below comes from the CI run of commit ec94c9e (run ``2026-12-20.ec94c9e.5265b06727``). Against the file of run ``2026-12-20.2f6d46b.5c6f7fb1ce`` that it replaces, ``git diff`` shows only the NOR2xp33 sections, the run and index names, the tt kit median (2.54 % against 2.52 %) and the count of arc items (672 against 624).

Playback
--------

In run ``2026-12-20.e943edd.e76fa9cf04`` (``bash .ci/run`` with an empty HOME in a clean clone of commit e943edd, under ``taskset -c 0,1``, 9 min 41 s of wall time) every searched row of the sample was played back at the five points of the default grid (``doc/method.rst``), 70 points in all. No point missed, so no grid was refined, and both cells stand in the merged library. The QA report holds 32 items, none missed.

.. list-table::
   :header-rows: 1

   * - cell
     - node
     - state
     - strike
     - points (both specs)
     - worst figure
     - at
     - misses
     - transients
   * - INVx1
     - Y
     - A=0
     - ``nmos_drain``
     - 10
     - 0.976
     - ``physerd``, FO 6, τ1 28.85 ps
     - 0
     - 70
   * - INVx1
     - Y
     - A=1
     - ``pmos_drain``
     - 10
     - 0.852
     - ``physerd``, FO 6, τ1 28.85 ps
     - 0
     - 70
   * - NAND2xp33
     - Y
     - A=0, B=0
     - ``nmos_drain``
     - 10
     - 0.852
     - ``physerd``, FO 6, τ1 28.85 ps
     - 0
     - 70
   * - NAND2xp33
     - 6
     - A=0, B=1
     - ``nmos_drain``
     - 10
     - 0.976
     - ``physerd``, FO 6, τ1 28.85 ps
     - 0
     - 70
   * - NAND2xp33
     - Y
     - A=0, B=1
     - ``nmos_drain``
     - 10
     - 0.852
     - ``physerd``, FO 6, τ1 28.85 ps
     - 0
     - 70
   * - NAND2xp33
     - Y
     - A=1, B=0
     - ``nmos_drain``
     - 10
     - 0.852
     - ``physerd``, FO 6, τ1 28.85 ps
     - 0
     - 70
   * - NAND2xp33
     - Y
     - A=1, B=1
     - ``pmos_drain``
     - 10
     - 0.976
     - ``physerd``, FO 6, τ1 28.85 ps
     - 0
     - 70

Every fresh search took 7 transients. The figures come in few distinct values because the fresh value and the table's grid values are each the top of a bracket of ratio 1.01, so the figure carries about ±0.2 of that resolution alone.

Every fresh value lay below the table value, by 1.8 to 4.9 % (median 2.4 %), and the worst points are those at fanout 6, in the fanout interval from 4 to 8. Critical charge grows about linearly in fanout, so log Qcrit is convex in log fanout, and the log-log interpolation reads a few per cent high between grid fanouts. A high critical charge is on the side of too little SER. A one-off script over the pass files of this run (not kept) interpolated log Qcrit linearly in fanout and in log τ instead, at the 60 points whose four grid points all flip. That gave a median of −0.24 % and a worst of 2.6 %, against 2.4 % and 4.9 % for the log-log form at the same points. The log-log form stands, as the design requires, and the figures of this comparison are reported here only.

A coarse grid is refined
~~~~~~~~~~~~~~~~~~~~~~~~

The default grid gave no miss, so the refinement was run on a coarse grid, ``tests/cases/coarse_grid.toml`` (fanouts 1, 4 and 16, τf of 5, 50 and 200 ps, ``dexp`` alone, two passes). ``make CONFIG=tests/cases/coarse_grid.toml PROFILE=sample BUILD=build/coarse`` ran on three cores in a clean clone of commit 38a5a18, run ``2026-12-20.38a5a18.39b98227f4``.

.. list-table::
   :header-rows: 1

   * - cell
     - pass
     - grid: fanouts; τf (ps)
     - points
     - misses
     - worst figure
   * - INVx1
     - 0
     - 1, 4, 16; 5, 50, 200
     - 4
     - 4
     - 3.07
   * - INVx1
     - 1
     - 1, 3, 4, 8, 16; 5, 15.8, 50, 100, 200
     - 8
     - 1
     - 1.03
   * - INVx1
     - 2
     - 1, 2, 3, 4, 8, 16; 5, 8.89, 15.8, 50, 100, 200
     - 10
     - 0
     - 0.73
   * - NAND2xp33
     - 0
     - 1, 4, 16; 5, 50, 200
     - 10
     - 10
     - 2.48
   * - NAND2xp33
     - 1
     - 1, 3, 4, 8, 16; 5, 15.8, 50, 100, 200
     - 20
     - 0
     - 0.85

Pass 2 of NAND2xp33 carried every point over without a transient. The miss of INVx1 in pass 1 lay at fanout 2, in the interval (1, 3) whose only whole fanout is the playback one, so the grid took fanout 2. Both cells stand in the merged library of that run. The table searches of INVx1 grew from 135 to 403 transients and those of NAND2xp33 from 332 to 746, and playback took 144 and 220. ``tests/test_playback.py::test_refinement_pass_in_ngspice`` runs pass 0 and pass 1 of INVx1 on this configuration in every CI run.

A bound beside ``no_flip`` corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Until playback took a point in every grid cell (sixth review H10), no playback point of the default grid lay in a cell of the grid with a ``no_flip`` corner. NAND2xp33 net 6 at A=0, B=1 (``nmos_drain``, Y watched) has such cells at fanouts 8 to 16 and τ of 5 to 10 ps (``dexp``: ``no_flip`` at fanout 8 and 5 ps, and at fanout 16 and 5 and 10 ps). Its row was played back by hand at fanout 12 in them (``amquell point``, on the build of run ``2026-12-20.e943edd.e76fa9cf04``).

.. list-table::
   :header-rows: 1

   * - pulse
     - τ (ps)
     - bound from the table (fC)
     - fresh (fC)
     - figure
   * - ``dexp``
     - 6.60
     - 9.857
     - ``no_flip`` (ceiling 13.86)
     - 0, agrees
   * - ``dexp``
     - 13.2
     - 5.871
     - 3.609
     - 12.5, misses
   * - ``physerd``
     - 6.60
     - 9.717
     - 3.915
     - 29.6, misses
   * - ``physerd``
     - 13.2
     - 6.785
     - 3.629
     - 17.4, misses

Fixed charges from 3 to 9.5 fC in steps of 3 % (``amquell charges``, run ``2026-12-20.e943edd.32758c0310``) flip Y at fanout 12 and τf = 13.2 ps only from 3.69 to 4.54 fC, and not at all at fanout 12 with 10 ps or at fanout 16 with 10 and 13.2 ps. The ideal source flips the output in a window far below the bound that the ceilings of the ``no_flip`` corners give, so the bound is no bound there (``amquell:search:ideal_source``). A grid whose playback point fell in such a cell would leave NAND2xp33 out of the merged library. ``tests/test_playback.py::test_bound_beside_a_flipping_window`` plays back the ``dexp`` point at 13.2 ps in every CI run. It stood as an expected failure until strikes were judged against the card's range. Net 6 now leaves the range before each of those flips, so the fresh search is ``out_of_range`` over 3.036 fC against a table bound of 2.79 fC, a figure of 0, and the test passes (run outside CI on commit 807e67d).

.. include:: generated/sample.rst

Seven kinds in R at tt
----------------------

A developer run searched every sensitive node and state of all seven kinds in R at tt, with both pulse specs on the default grid, the 1.25 mA ceiling and the search in ngspice's shared library. It ran every sweep target of the profile ``typical_r`` (``make -k -f build/typical_r/plan.mk -f Makefile -j 6 PROFILE=typical_r BUILD=build/typical_r`` with the sweep files and the INVx1 pin file as targets) on six cores in a clean clone of commit df3801c, run ``2026-12-20.df3801c.c14d470911``. It took 38 min of wall time, against 57 min for the same targets with the control-language search of commit 661b988 (run ``2026-12-20.661b988.63b796d635``). Three FAx1 sweeps failed. Timing arcs were not part of this run. The summary below is ``doc/generated/typical_r.rst``. "Job minutes" is the sum of the wall times of a cell's sweep jobs, each on one core.

.. include:: generated/typical_r.rst

The median cost is 5 transients a point in every kind, against 8 in run 661b988, and the transients of the seven kinds fell from 47 900 to 30 657.

The QA rules passed on all 33 items of this build (``amquell --profile typical_r qa`` in the same clone). Flip present held at every grid point of both specs on each named node. The fanout slope of that run was taken from the table charges. The last two columns give the charges and the slope that the rule measures at 0.1 % since commit c10c38b (``doc/method.rst``):

.. list-table::
   :header-rows: 1

   * - kind
     - Q(FO1) fC
     - Q(FO2) fC
     - slope
     - run 661b988
     - Q(FO1), Q(FO2) at 0.1 % fC
     - slope at 0.1 %
   * - INVx1
     - 1.045
     - 1.269
     - 1.040
     - 1.038
     - 1.044, 1.268
     - 1.039
   * - BUFx8
     - 6.917
     - 7.162
     - 1.138
     - 0.854
     - 6.907, 7.105
     - 0.917
   * - NAND2xp33
     - 0.5392
     - 0.7427
     - 0.946
     - 0.945
     - 0.5392, 0.7414
     - 0.939
   * - AOI22xp5
     - 0.7843
     - 0.9977
     - 0.991
     - 0.961
     - not run
     - not run
   * - XOR2xp5
     - 0.8324
     - 1.038
     - 0.953
     - 0.968
     - not run
     - not run
   * - MAJIxp5
     - 0.8058
     - 1.020
     - 0.995
     - 0.963
     - not run
     - not run
   * - FAx1
     - 1.097
     - 1.297
     - 0.930
     - 0.932
     - not run
     - not run

A table charge is known only to within the 1 % resolution, so a slope from the table carries an uncertainty of about ±2 % of Q(FO1) over C_in·VDD/2 = 0.2153 fC. That is ±0.1 for INVx1 but ±0.64 for BUFx8, whose table slope moved from 0.854 to 1.138 between the two runs while each charge moved by less than 1 %. The rule can pass or miss BUFx8 by the resolution alone, which is why it now bisects the table's brackets to 0.1 %. A measured charge lies at most 0.1 % above its threshold, so the measured slope of BUFx8 is known to about ±0.03.

The figures at 0.1 % come from two builds whose table charges equal those of run df3801c to four digits. INVx1 and NAND2xp33 were judged by ``make qa-sample`` at commit c10c38b, run ``2026-12-20.c10c38b.56a58e9165``, on the sample build of sweep run ``2026-12-20.4f9af77+.56a58e9165`` (commit 4f9af77 with edits of the QA code, which the sweeps do not run). BUFx8 was judged by ``cli.named_findings`` on its two named sweeps and the INVx1 pin file of profile ``typical_r``, built and judged at commit c10c38b, run ``2026-12-20.c10c38b.3d76ddb156``. Each kind took 11 transients of the rule on one core. On BUFx8 the table's fanout-2 charge, 7.162 fC, lies 0.8 % above the measured 7.105 fC, near the top of its 1 % bracket, and the fanout-1 charge lies 0.14 % above, so the table slope read 0.22 high. The other four kinds were not run with the rule at 0.1 %.

The least critical charge of every single-output kind lies on its output net at the shortest pulse and fanout 1, except BUFx8, where the internal net 4 at A=0 (3.258 fC) is weaker than Y. FAx1 reports its outputs apart: SN at 0.715 fC (A=0, B=0, CI=0) and CON at 1.023 fC (A=0, B=0, CI=1). Its CSV with both specs is 20.4 KB.

Against run 661b988 the sweep files were compared point by point with the one-off script of the sample (not kept). Every point that flipped in both runs agrees within 1 % with overlapping brackets, except four FAx1 points. There the present search found a lower flipping charge than the old one, with charges between the two that do not flip: net 17 at A=1, B=0, CI=0 (``pmos_drain``, SN, ``physerd``, fanout 16, τ1 = 5 ps) at 6.75 against 9.30 fC, and net 15 at A=1, B=0, CI=1 (``pmos_drain``, CON) at 3.43 against 9.65 fC (``dexp``, fanout 8, τf = 5 ps) and at 7.16 and 6.75 against 10.49 and 10.88 fC (``physerd``, fanout 16, τ1 of 5 and 10 ps). Thirty-four points that were ``no_flip`` now flip (AOI22xp5 17, FAx1 7, XOR2xp5 4, MAJIxp5 3, NAND2xp33 3), each at a charge where a transient flipped below a ceiling that does not, and no point that flipped became ``no_flip``. These are the flipping windows of the ideal source (``doc/method.rst``), which the old scan in factors of 2 stepped over and the present search, from other starts and with finer steps near them, reached. A ``no_flip`` point can still hide a narrower window (``amquell:search:ideal_source``).

Three FAx1 sweeps failed, all watched at SN and all ``nmos_drain`` at A=1, B=0, CI=1: net 13 with ``dexp`` (fanout 16, τf = 10 ps, 16.96 fC) and with ``physerd`` (fanout 1, τ1 = 5 ps, 23.81 fC, its ceiling), and net 14 with ``dexp`` (fanout 16, τf = 5 ps, 11.51 fC, its ceiling). In each ngspice stopped with "Timestep too small" and named ``x1.n_m0_g``, the gate node of M0 on input A, which the struck net couples to through the gate capacitance while the ideal source drives it far past a rail. Net 14 with ``physerd`` and net 17 at A=0, B=1, CI=0 with both specs, which failed in run 661b988, finished, because the present search ran other charges. FAx1 stands in ``signoff/pending`` with these rows, and its Liberty cell is not written.

Timing of six kinds
~~~~~~~~~~~~~~~~~~~

The latest timing of the kinds other than the sample comes from the earlier developer run of six kinds in R at tt: ``make PROFILE=typical_r BUILD=build/typical_r_final`` on six cores at commit 54bbed1, run ``2026-12-19.54bbed1.62d0963cc4``. ``signoff run`` on its merged library, with a configuration of the same form as ``signoff/sample.toml`` that lists the six cells, ended in SIGNOFF PASS: 22 liberty, 6 logic and 221 arcs items, a median error of 2.5 % against the kit's tt tables, and a worst table error of 3.1 % (2.35 ps) at the AOI22xp5 A2 to Y slew between grid points. No timing grid gained a point, and the worst interpolation error of any cell was 3.9 % (MAJIxp5). FAx1 has no timing run, because in a probe of its arc deck at 0.72 fF (2026-12-19) one transient took about 3.5 s, so its 18 arcs on the kit grid are hours of one core.

Three corners
-------------

Ceiling study by flavour-corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make ceiling-study`` ran the ceiling transient of every row of the seven kinds in R, L and SL at tt, ff and ss, at fanout 1 and the shortest constant of each spec, with the 1.25 mA current ceiling (11.51 fC for ``dexp`` at τf = 5 ps, 23.81 fC for ``physerd`` at τ1 = 5 ps). The ff and ss rows ran at commit 086462c on three cores, run ``2026-12-20.086462c.7f55d3a5a2``, and the tt rows at commit 82800e1 on five cores in 14 min, run ``2026-12-20.82800e1.c7038242de``. The search code of the two commits is the same, with the search under a stop, ``noopiter`` and the start-level check of ``doc/method.rst``. A row whose ceiling transient stopped was also run at half the current ceiling, down to 0.3125 mA, until it finished.

.. list-table::
   :header-rows: 1

   * - flavour-corner
     - rows
     - finished at 1.25 mA
     - stopped
     - stopped rows by kind
     - searched under the stop
     - every row finishes at
   * - R tt
     - 198
     - 197
     - 1
     - FAx1 1
     - 1 value
     - 0.3125 mA
   * - L tt
     - 198
     - 194
     - 4
     - FAx1 4
     - 4 values
     - 0.3125 mA
   * - SL tt
     - 198
     - 192
     - 6
     - FAx1 6
     - 6 values
     - 0.3125 mA
   * - R ff
     - 198
     - 187
     - 11
     - FAx1 9, XOR2xp5 2
     - 11 values
     - 0.3125 mA
   * - L ff
     - 198
     - 184
     - 14
     - FAx1 11, XOR2xp5 2, AOI22xp5 1
     - 13 values, 1 ``failed``
     - 0.3125 mA
   * - SL ff
     - 198
     - 175
     - 23
     - FAx1 13, AOI22xp5 7, XOR2xp5 2, MAJIxp5 1
     - 23 values
     - 0.3125 mA
   * - R, L and SL ss
     - 198 each
     - 198 each
     - 0
     - none
     - none
     - 1.25 mA

At ss no ceiling transient stops, and at tt only FAx1 rows stop (nets 13 and 14 at A=1, B=0, CI=1 and A=0, B=1, CI=1, ``nmos_drain``, watched at SN). Every stop at ff is a strike on a net that the ideal source drives far past a rail: FAx1 nets 7, 12, 13, 14, 16 and 17 and its output CON, all watched at SN, AOI22xp5 ``noxref_9`` and ``noxref_10``, XOR2xp5 ``noxref_8`` and MAJIxp5 net 9. The 58 values found under a stop agree within 0.47 % with the search of the same row at the halved ceiling where its transient finished, a second search from other charges. The one ``failed`` row is FAx1 L, CON at A=0, B=0, CI=0 watched at SN with ``physerd``: nothing under the stop flips, its lower bound is 20.48 fC, and at 0.625 mA the row is ``no_flip``.

A lower ceiling would end the stops, but it would also turn flipping rows into ``no_flip`` lower bounds. At the study point alone, 0.625 mA would do so for 49 rows and 0.3125 mA for 83 rows over the nine flavour-corners, against one ``failed`` row at 1.25 mA. The current ceiling therefore stays at 1.25 mA. The counts come from a one-off script over the study's JSON files, which is not kept.

An earlier study of the same profile at commit 585c468, without ``noopiter`` and the start-level check (run ``2026-12-20.585c468.f0549a3749``), stopped in 44 rows at ff instead of 48 (AOI22xp5 SL 5 against 7, FAx1 R 6 against 9, FAx1 L 12 against 11). Which charge stops depends on the path of the solver, so the counts hold only for the code that made them.

Critical charge of six kinds at three corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The profile ``six_r_dexp`` searched every row of INVx1, BUFx8, NAND2xp33, AOI22xp5, XOR2xp5 and MAJIxp5 in R at tt, ff and ss with ``dexp`` on the default grid. It ran every sweep target on five cores at commit d495af5, run ``2026-12-20.d495af5.abebde70f9``, in 50 min of wall time. All 177 sweep jobs finished.

.. list-table::
   :header-rows: 1

   * - corner
     - points
     - transients
     - ``no_flip``
     - found by the confirmation
     - ``failed``
   * - tt
     - 1770
     - 9768
     - 26
     - 0
     - 0
   * - ff
     - 1770
     - 10 603
     - 60
     - 1
     - 2
   * - ss
     - 1770
     - 9672
     - 16
     - 0
     - 0

The confirmation scan ran on every ``no_flip`` point and found a flip at one, NAND2xp33 net 6 at A=0, B=1 at ff, fanout 16, τf = 20 ps, at 6.71 fC under a ceiling of 32.3 fC. The two ``failed`` points are XOR2xp5 ``noxref_8`` at A=0, B=1 at ff, fanout 16, τf of 5 and 10 ps, whose transients stopped with nothing flipping under them. Their lower bounds are 6.41 and 7.59 fC, above the least value of Y at ff (1.188 fC), so the least value of XOR2xp5 stands. The least critical charge of each kind with ``dexp`` is, in fC:

.. list-table::
   :header-rows: 1

   * - kind
     - tt (0.70 V, 25 C)
     - ff (0.77 V, 0 C)
     - ss (0.63 V, 100 C)
   * - INVx1
     - 1.045
     - 1.565
     - 0.676
   * - BUFx8
     - 3.258
     - 4.451
     - 2.336
   * - NAND2xp33
     - 0.539
     - 0.766
     - 0.380
   * - AOI22xp5
     - 0.784
     - 1.131
     - 0.538
   * - XOR2xp5
     - 0.832
     - 1.188
     - 0.575
   * - MAJIxp5
     - 0.806
     - 1.168
     - 0.547

Each lies on the output net at fanout 1 and τf = 5 ps, except BUFx8 (net 4 at A=0) and MAJIxp5 at ff (net 9 at A=0, B=1, C=0). The tt values equal those of the seven-kind run ``2026-12-20.df3801c.c14d470911`` to four digits. These figures come from ``cli.cell_rows`` and ``cli.least_per_output`` over the sweep files, called from a one-off script that is not kept. Timing and Liberty were not made in this run.

The fanout-slope rule at 0.1 % was run on the named nodes of this build at commit d75dc46 (run ``2026-12-20.d75dc46.8cccbca208``, with the INVx1 pin runs of the same commit), 11 transients a node:

.. list-table::
   :header-rows: 1

   * - kind
     - tt
     - ff
     - ss
   * - INVx1
     - 1.039
     - 1.115
     - 0.970
   * - BUFx8
     - 0.917
     - 0.908
     - 0.920
   * - NAND2xp33
     - 0.939
     - 1.004
     - 0.889
   * - AOI22xp5
     - 0.960
     - 1.030
     - 0.904
   * - XOR2xp5
     - 0.948
     - 1.012
     - 0.896
   * - MAJIxp5
     - 0.967
     - 1.038
     - 0.908

Every slope lies inside 0.7 to 1.3. Flip present holds on every named node except BUFx8 at ff, where 8 of 30 points are ``no_flip`` after the confirmation scan: every fanout at τf = 200 ps under the 200 fC charge ceiling, and fanouts 8 and 16 at 5 ps and 16 at 10 ps under the current ceiling (11.5 and 18.7 fC). Its least charge at fanout 1 and 5 ps, 10.23 fC, lies close to that ceiling. This miss stands in ``signoff/pending`` as ``amquell:qa:flip_present:BUFx8_ASAP7_75t_R/ff``.

The CI sample at three corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before commit c444af6 the CI sample timed INVx1, BUFx8, NAND2xp33, AOI22xp5, XOR2xp5 and MAJIxp5 in R at tt, ff and ss, 26 arcs a corner, on the committed index ``index/six_r.json``, and this section gives the figures of that sample. From commit c444af6 it times NOR2xp33 too, on ``index/seven_r.json`` ("Mapping and timed paths" below). Its critical charge is still that of INVx1 and NAND2xp33 at tt with both pulse specs and playback. The figures below come from run ``2026-12-20.2f6d46b.5c6f7fb1ce``: ``bash .ci/run`` with an empty HOME in a clean clone of commit 2f6d46b under ``taskset -c 0,1``. It took 26 min 34 s of wall time, while other runs loaded the machine's remaining cores during its first half. The unit tests passed (507, with the two expected failures of ``amquell:search:ideal_source``), the QA rules passed on 32 items, and ``signoff run signoff/sample.toml`` ended in SIGNOFF PASS with 66 liberty, 18 logic, 663 arcs, 3 reference and 3 fault items. Its summary was ``doc/generated/sample.rst``, which now holds that of run ``2026-12-20.ec94c9e.5265b06727``.

The index comes from the developer run of profile ``six_r`` with the check points of ``doc/method.rst``, run ``2026-12-20.a1b6cb4.3702495210`` on three cores in 24 min, and for the two MAJIxp5 ss arcs whose falling-input runs failed there (design review B10) run ``2026-12-20.d495af5.839125b6f9``. No arc at any corner gained a point. The worst interpolation errors at the check points were:

.. list-table::
   :header-rows: 1

   * - corner
     - worst error (its ps)
     - where
     - worst in ps
   * - tt
     - 3.85 % (0.87 ps)
     - MAJIxp5 B to Y, ``rise_transition``
     - 3.46 ps
   * - ff
     - 5.11 % (0.62 ps)
     - MAJIxp5 B to Y, ``fall_transition``, 30 ps and 0.36 fF
     - 3.27 ps
   * - ss
     - 3.13 % (3.08 ps)
     - INVx1 A to Y, ``cell_rise``
     - 3.91 ps

A point is refined only where it misses by more than 5 % and by more than 2 ps, so the ff check at 5.11 % and 0.62 ps added nothing.

The ``reference`` check of ``signoff`` compared 5096 delays and slews of the six kinds with the kit's own tables at each corner. The errors below are |own − kit| / kit. The median, the 90th percentile and the worst point come from a one-off script over ``build/signoff/sample/models/reference.<corner>.csv`` of the same run, which is not kept. Its medians equal the figures that ``signoff`` printed.

.. list-table::
   :header-rows: 1

   * - corner
     - median
     - 90th percentile
     - worst
     - median by table (``cell_fall``, ``cell_rise``, ``fall_transition``, ``rise_transition``)
   * - tt
     - 2.52 %
     - 5.75 %
     - 29.3 % (31.45 against 24.32 ps)
     - 4.16, 1.97, 3.43, 2.20 %
   * - ff
     - 1.89 %
     - 5.40 %
     - 48.2 % (14.85 against 10.02 ps)
     - 2.84, 1.53, 1.92, 1.38 %
   * - ss
     - 3.67 %
     - 7.43 %
     - 24.9 % (48.36 against 38.72 ps)
     - 6.44, 2.64, 6.16, 3.44 %

At every corner the worst point is NAND2xp33 A to Y ``cell_fall`` at the largest input slew (320 ps) and the smallest load (0.36 fF), where the shape of the input edge matters most. The kit's files name a pre-driver waveform for their inputs, and this run drove a straight ramp. "Input edge" below compares the ramp with the project's own pre-driver edges.

In the sample's critical-charge sweeps the confirmation scan ran on all 5 ``no_flip`` points of 420 (NAND2xp33 net 6 at A=0, B=1) and found no flip, so no point changed. The sweeps took 2314 transients. Playback passed on every row, with the same worst figure as before (0.976, fanout 6, τ1 = 28.85 ps).

Input edge
----------

``make edge-study`` built the timing of the CI sample's six kinds in R at tt, ff and ss on ``index/six_r.json`` twice, once with each input edge, and judged both with ``signoff``. It ran on six cores in a git worktree of commit e237fd5 with no uncommitted change: run ``2026-12-20.e237fd5.4633ad1480`` (profile ``edge_ramp``) and run ``2026-12-20.e237fd5.319ba81ce2`` (profile ``edge_recorded``, on the edges of run ``2026-12-20.8560384.89441fb8e9``). Both ``signoff run signoff/edge_ramp.toml`` and ``signoff run signoff/edge_recorded.toml`` ended in SIGNOFF PASS with 66 liberty, 18 logic, 663 arcs and 3 reference items, the arcs check driving each library's own driver waveforms. The ramp, now written as two waveforms and driven through its table, gave the tables of the earlier sample run ``2026-12-20.2f6d46b.5c6f7fb1ce`` to the printed digit, so its figures below equal those of "The CI sample at three corners". An earlier pass of the same study on a tree with uncommitted edits of the report code (runs ``2026-12-20.81ea76f+.5594f068cd`` and ``2026-12-20.81ea76f+.1970719531``) printed the same study text.

The error of a point is (own − kit) / kit over the 5096 delays and slews that the ``reference`` check of ``signoff`` compares at each corner (``build/signoff/<name>/models/reference.<corner>.csv``). The 90th percentile is the nearest rank.

.. list-table::
   :header-rows: 1

   * - corner
     - ramp median
     - ramp p90
     - ramp worst
     - recorded median
     - recorded p90
     - recorded worst
   * - tt
     - 2.52 %
     - 5.75 %
     - 29.34 %
     - 4.88 %
     - 9.62 %
     - 23.94 %
   * - ff
     - 1.89 %
     - 5.40 %
     - 48.17 %
     - 3.70 %
     - 11.48 %
     - 54.26 %
   * - ss
     - 3.67 %
     - 7.43 %
     - 24.91 %
     - 5.67 %
     - 10.80 %
     - 24.27 %

The ramp has the lower median at every corner and in every table kind, and the lower 90th percentile over all tables at every corner. The recorded edge has the lower 90th percentile of ``cell_fall`` at tt and ff, and the lower worst point at tt and ss but the higher one at ff, so neither edge has both the lower median and the lower worst error. The ramp stays the default edge, on its median, and the recorded edges stay selectable with ``edge = "recorded"``.

At the two points where the kit's files show the input edge most, ``cell_fall`` at 320 ps and the least load of each cell, the recorded edge comes closer to the kit except at ff:

.. list-table::
   :header-rows: 1

   * - corner
     - NAND2xp33 A to Y, 0.36 fF: kit, ramp, recorded
     - INVx1 A to Y, 0.72 fF: kit, ramp, recorded
   * - tt
     - 24.32, 31.45 (+29.3 %), 28.35 (+16.6 %) ps
     - 28.61, 35.31 (+23.4 %), 29.86 (+4.4 %) ps
   * - ff
     - 10.02, 14.85 (+48.2 %), 15.46 (+54.3 %) ps
     - 15.97, 20.63 (+29.2 %), 18.66 (+16.9 %) ps
   * - ss
     - 38.72, 48.36 (+24.9 %), 41.74 (+7.8 %) ps
     - 43.88, 52.54 (+19.7 %), 43.13 (−1.7 %) ps

The recorded edges spend a large share of their time between their slew thresholds in the last part of the swing: from 80 to 90 % the rising edge at tt takes 24 % and the falling edge 17 % of its 10 to 90 % time (``edges/tt.csv``). Scaled to the same slew, their middle is therefore steeper than a ramp's. An output that follows its input, at a slow input and a light load, then switches faster, and its transition comes out short. At ss the ``fall_transition`` of MAJIxp5, NAND2xp33 and AOI22xp5 at 320 ps and 0.36 fF lies 21 to 24 % under the kit with the recorded edge and within 3 % with the ramp, and at tt that of MAJIxp5 B to Y lies 23.9 % under (ramp +1.2 %). Neither edge brings the slow-input, light-load ``cell_fall`` points within 5 % of the kit.

The tables below are the text that ``make edge-study`` printed into ``build/edge_study.rst`` for these runs. Each corner has its figures by table kind and its ten points of largest error under either edge, followed by the two points above where they are not among the ten.

Corner tt, 5096 points:

.. list-table::
   :header-rows: 1

   * - table
     - ramp median
     - ramp p90
     - ramp worst
     - recorded median
     - recorded p90
     - recorded worst
   * - cell_rise
     - 1.97 %
     - 3.94 %
     - 14.64 %
     - 4.18 %
     - 8.52 %
     - 11.11 %
   * - cell_fall
     - 4.16 %
     - 10.67 %
     - 29.34 %
     - 5.32 %
     - 8.27 %
     - 16.59 %
   * - rise_transition
     - 2.20 %
     - 5.55 %
     - 10.89 %
     - 3.82 %
     - 11.87 %
     - 15.77 %
   * - fall_transition
     - 3.43 %
     - 4.40 %
     - 9.31 %
     - 5.74 %
     - 14.53 %
     - 23.94 %
   * - all
     - 2.52 %
     - 5.75 %
     - 29.34 %
     - 4.88 %
     - 9.62 %
     - 23.94 %

Worst points at tt, by the larger error of the edges:

.. list-table::
   :header-rows: 1

   * - point
     - kit ps
     - ramp ps (error)
     - recorded ps (error)
   * - NAND2xp33 A-Y cell_fall, 320 ps, 0.36 fF
     - 24.32
     - 31.45 (+29.3 %)
     - 28.35 (+16.6 %)
   * - AOI22xp5 B1-Y@A1&!A2&B2 cell_fall, 320 ps, 0.36 fF
     - 24.53
     - 31.09 (+26.7 %)
     - 26.86 (+9.5 %)
   * - MAJIxp5 B-Y@!C&A cell_fall, 320 ps, 0.36 fF
     - 26.91
     - 33.89 (+25.9 %)
     - 30.31 (+12.6 %)
   * - AOI22xp5 B1-Y@!A1&!A2&B2 cell_fall, 320 ps, 0.36 fF
     - 25.09
     - 31.53 (+25.7 %)
     - 27.02 (+7.7 %)
   * - NAND2xp33 B-Y cell_fall, 320 ps, 0.36 fF
     - 28.51
     - 35.37 (+24.1 %)
     - 31.3 (+9.8 %)
   * - MAJIxp5 B-Y@!C&A fall_transition, 320 ps, 0.36 fF
     - 43.57
     - 44.1 (+1.2 %)
     - 33.14 (-23.9 %)
   * - AOI22xp5 B1-Y@!A1&A2&B2 cell_fall, 320 ps, 0.36 fF
     - 26.21
     - 32.46 (+23.9 %)
     - 27.7 (+5.7 %)
   * - MAJIxp5 C-Y@!B&A fall_transition, 320 ps, 0.36 fF
     - 43.88
     - 44.26 (+0.9 %)
     - 33.41 (-23.9 %)
   * - INVx1 A-Y cell_fall, 320 ps, 0.72 fF
     - 28.61
     - 35.31 (+23.4 %)
     - 29.86 (+4.4 %)
   * - MAJIxp5 C-Y@!B&A cell_fall, 320 ps, 0.36 fF
     - 31.39
     - 38.43 (+22.4 %)
     - 33.7 (+7.3 %)

Corner ff, 5096 points:

.. list-table::
   :header-rows: 1

   * - table
     - ramp median
     - ramp p90
     - ramp worst
     - recorded median
     - recorded p90
     - recorded worst
   * - cell_rise
     - 1.53 %
     - 4.17 %
     - 16.32 %
     - 3.63 %
     - 10.01 %
     - 14.37 %
   * - cell_fall
     - 2.84 %
     - 12.33 %
     - 48.17 %
     - 3.73 %
     - 6.78 %
     - 54.26 %
   * - rise_transition
     - 1.38 %
     - 5.33 %
     - 9.67 %
     - 3.06 %
     - 13.71 %
     - 17.48 %
   * - fall_transition
     - 1.92 %
     - 4.10 %
     - 9.28 %
     - 4.15 %
     - 15.05 %
     - 23.57 %
   * - all
     - 1.89 %
     - 5.40 %
     - 48.17 %
     - 3.70 %
     - 11.48 %
     - 54.26 %

Worst points at ff, by the larger error of the edges:

.. list-table::
   :header-rows: 1

   * - point
     - kit ps
     - ramp ps (error)
     - recorded ps (error)
   * - NAND2xp33 A-Y cell_fall, 320 ps, 0.36 fF
     - 10.02
     - 14.85 (+48.2 %)
     - 15.46 (+54.3 %)
   * - AOI22xp5 B1-Y@A1&!A2&B2 cell_fall, 320 ps, 0.36 fF
     - 11.95
     - 16.61 (+39.0 %)
     - 15.81 (+32.3 %)
   * - MAJIxp5 B-Y@!C&A cell_fall, 320 ps, 0.36 fF
     - 12.95
     - 17.68 (+36.6 %)
     - 17.29 (+33.6 %)
   * - AOI22xp5 B1-Y@!A1&!A2&B2 cell_fall, 320 ps, 0.36 fF
     - 13.07
     - 17.57 (+34.4 %)
     - 16.32 (+24.8 %)
   * - AOI22xp5 B1-Y@!A1&A2&B2 cell_fall, 320 ps, 0.36 fF
     - 13.63
     - 18.3 (+34.3 %)
     - 17.11 (+25.6 %)
   * - NAND2xp33 B-Y cell_fall, 320 ps, 0.36 fF
     - 15.15
     - 19.77 (+30.5 %)
     - 19.19 (+26.6 %)
   * - NAND2xp33 A-Y cell_fall, 320 ps, 0.72 fF
     - 18.26
     - 23.77 (+30.2 %)
     - 22.92 (+25.5 %)
   * - INVx1 A-Y cell_fall, 320 ps, 0.72 fF
     - 15.97
     - 20.63 (+29.2 %)
     - 18.66 (+16.9 %)
   * - AOI22xp5 B1-Y@A1&!A2&B2 cell_fall, 320 ps, 0.72 fF
     - 17.56
     - 22.68 (+29.2 %)
     - 20.95 (+19.3 %)
   * - MAJIxp5 B-Y@!C&A cell_fall, 320 ps, 0.72 fF
     - 18.67
     - 23.86 (+27.8 %)
     - 22.51 (+20.6 %)

Corner ss, 5096 points:

.. list-table::
   :header-rows: 1

   * - table
     - ramp median
     - ramp p90
     - ramp worst
     - recorded median
     - recorded p90
     - recorded worst
   * - cell_rise
     - 2.64 %
     - 4.33 %
     - 12.63 %
     - 4.60 %
     - 6.61 %
     - 10.71 %
   * - cell_fall
     - 6.44 %
     - 9.13 %
     - 24.91 %
     - 7.94 %
     - 11.19 %
     - 14.23 %
   * - rise_transition
     - 3.44 %
     - 3.91 %
     - 10.44 %
     - 4.02 %
     - 9.19 %
     - 13.72 %
   * - fall_transition
     - 6.16 %
     - 7.28 %
     - 8.93 %
     - 7.82 %
     - 13.62 %
     - 24.27 %
   * - all
     - 3.67 %
     - 7.43 %
     - 24.91 %
     - 5.67 %
     - 10.80 %
     - 24.27 %

Worst points at ss, by the larger error of the edges:

.. list-table::
   :header-rows: 1

   * - point
     - kit ps
     - ramp ps (error)
     - recorded ps (error)
   * - NAND2xp33 A-Y cell_fall, 320 ps, 0.36 fF
     - 38.72
     - 48.36 (+24.9 %)
     - 41.74 (+7.8 %)
   * - MAJIxp5 C-Y@!B&A fall_transition, 320 ps, 0.36 fF
     - 55.69
     - 54.83 (-1.5 %)
     - 42.17 (-24.3 %)
   * - MAJIxp5 B-Y@!C&A fall_transition, 320 ps, 0.36 fF
     - 55.22
     - 54.76 (-0.8 %)
     - 41.86 (-24.2 %)
   * - AOI22xp5 B1-Y@A1&!A2&B2 cell_fall, 320 ps, 0.36 fF
     - 38.31
     - 47.15 (+23.1 %)
     - 39.31 (+2.6 %)
   * - MAJIxp5 B-Y@!C&A cell_fall, 320 ps, 0.36 fF
     - 42.41
     - 51.63 (+21.7 %)
     - 44.51 (+5.0 %)
   * - NAND2xp33 A-Y fall_transition, 320 ps, 0.36 fF
     - 59.23
     - 60.86 (+2.8 %)
     - 46.38 (-21.7 %)
   * - MAJIxp5 C-Y@B&!A fall_transition, 320 ps, 0.36 fF
     - 60.97
     - 61.24 (+0.4 %)
     - 47.86 (-21.5 %)
   * - AOI22xp5 B1-Y@!A1&!A2&B2 cell_fall, 320 ps, 0.36 fF
     - 39.22
     - 47.61 (+21.4 %)
     - 39.45 (+0.6 %)
   * - AOI22xp5 B1-Y@A1&!A2&B2 fall_transition, 320 ps, 0.36 fF
     - 56.24
     - 57.39 (+2.0 %)
     - 44.21 (-21.4 %)
   * - MAJIxp5 C-Y@!B&A fall_transition, 320 ps, 0.72 fF
     - 65.03
     - 63.77 (-1.9 %)
     - 51.17 (-21.3 %)
   * - INVx1 A-Y cell_fall, 320 ps, 0.72 fF
     - 43.88
     - 52.54 (+19.7 %)
     - 43.13 (-1.7 %)

Mapping and timed paths
-----------------------

The figures below come from the CI run of commit ec94c9e (run ``2026-12-20.ec94c9e.5265b06727``): ``bash .ci/run`` with an empty HOME in a clean clone under ``taskset -c 0,1``, with no other run on those cores. It took 33 min 24 s of wall time. The unit tests passed (725, with the two expected failures of ``amquell:search:ideal_source``), the QA rules passed on 32 items, mapping passed on 24 items, the timed-path gate passed at every corner, and ``signoff run signoff/sample.toml`` ended in SIGNOFF PASS with 75 liberty, 21 logic, 717 arcs, 3 reference and 3 fault items. Its sample summary is ``doc/generated/sample.rst``, and the path report, every stage of both paths at each corner, is ``doc/generated/paths.txt``.

NOR2xp33 adds 2 arcs a corner on ``index/seven_r.json``. Its six arc jobs took 47 s of one core in that run, mapping took 16 s (24 Yosys runs of the map and the miter each), and the six path decks with STA took 95 s. The index comes from the developer run of profile ``seven_r`` with the check points of ``doc/method.rst``, run ``2026-12-20.ba61823.4db1b02709`` on four cores in 23 min. No arc at any corner gained a point. The worst interpolation errors at the check points were those of ``index/six_r.json`` (3.85 % at tt, 5.11 % at ff and 3.13 % at ss, none of them both past 5 % and past 2 ps, which a refinement needs) except the worst in ps at tt, which is now NOR2xp33 B to Y ``rise_transition``, 3.54 ps (0.78 %) at 240 ps and 17.28 fF. With NOR2xp33 the kit median error of the sample is 2.54 % at tt, 1.89 % at ff and 3.67 % at ss.

Mapping
~~~~~~~

The adder maps onto 37 cells at every corner (1 AOI22xp5, 11 INVx1, 8 MAJIxp5, 2 NAND2xp33, 1 NOR2xp33 and 14 XOR2xp5), 3.39718 µm², and the miter proves each netlist equal to the design. With each cell left out in turn it still maps at every corner:

.. list-table::
   :header-rows: 1

   * - left out
     - cells
     - area (µm²)
   * - INVx1
     - 39 (NAND2xp33 with tied inputs as the inverter)
     - 3.64504
   * - BUFx8
     - 37
     - 3.39718
   * - NAND2xp33
     - 39
     - 3.48466
   * - NOR2xp33
     - 40
     - 3.5284
   * - AOI22xp5
     - 38
     - 3.44092
   * - XOR2xp5
     - 69
     - 4.18478
   * - MAJIxp5
     - 72
     - 4.33016

Timed paths
~~~~~~~~~~~

At every corner the longest path runs from ``cin``, falling, through seven MAJIxp5 and two XOR2xp5 to ``sum[7]``, nine stages, and the three-stage path from ``cin`` through one MAJIxp5 and two XOR2xp5 to ``sum[1]``. The error is (STA − ngspice)/ngspice.

.. list-table::
   :header-rows: 1

   * - corner
     - long path, STA (ps)
     - ngspice (ps)
     - error
     - stage errors, first to ninth (%)
     - three-stage path, STA / ngspice (ps)
     - error
   * - tt
     - 258.901
     - 251.930
     - +2.77 %
     - +9.40, +3.83, +2.62, +4.93, +2.57, +4.69, +2.40, +0.86, −2.37
     - 107.293 / 105.544
     - +1.66 %
   * - ff
     - 186.153
     - 180.365
     - +3.21 %
     - +7.59, +6.37, +2.99, +6.18, +2.51, +5.89, +2.36, +0.21, −1.71
     - 75.380 / 74.103
     - +1.72 %
   * - ss
     - 393.769
     - 385.875
     - +2.05 %
     - +10.84, +1.33, +2.48, +2.66, +2.80, +2.33, +2.59, +0.28, −2.60
     - 166.247 / 163.881
     - +1.44 %

STA is slower than ngspice on every MAJIxp5 stage and most of all on the first, whose load is the largest (1.83 to 2.18 fF over three input pins). A one-off deck (not kept), built from the tt path deck of a development build of commit 74566e6 whose path figures agree with this run's within 0.002 ps, drove the first stage alone. Into a capacitor of STA's load, 1.968 fF, it gave 30.92 ps against STA's 30.87 ps, so the table itself agrees. Into the next MAJIxp5 alone (its A pin, B=0 and C=1, output loaded with 1.404 fF) it gave 17.63 ps, which the same stage gives into a capacitor of about 0.42 fF (17.63 ps lies between 16.6 ps at 0.3 fF and 19.2 ps at 0.586 fF), against the 0.5862 fF that the library gives the pin. A likely cause, not tested further: the library's pin capacitance is the charge of a whole 25 ps edge, which includes the charge that flows after the reader's own output has switched, while the delay at 50 % sees only what flows before it. The per-stage errors are figures, and the gate is the whole path.

Every stage of both paths at each corner, with its arc, slew, load, side levels and both delays, is in the path report of that run:

.. literalinclude:: generated/paths.txt
   :language: none

Relative SER
------------

The CI run of commit c6bd773 (run ``2026-12-20.c6bd773.5265b06727``, ``bash .ci/run`` with an empty HOME in a clean clone under ``taskset -c 0,1``, 35 min 39 s of wall time) wrote the SER CSV of both critical-charge cells of the sample with the example values of ``[ser]``: Qs of 1.0 fC for NMOS drains and 1.2 fC for PMOS drains, and a relative flux of 1. The table gives fanout 1 at the shortest constant of each spec (τf = 5 ps for ``dexp``, τ1 = 5 ps for ``physerd``), the figures that the Liberty cells carry as ``relative_ser_dexp`` and ``relative_ser_physerd``. The unit is µm² of drain area times the relative flux.

.. list-table::
   :header-rows: 1

   * - cell
     - spec
     - NMOS drain
     - PMOS drain
     - total
     - bound
     - bounded nodes
   * - INVx1
     - ``dexp``
     - 4.843·10⁻⁴
     - 4.888·10⁻⁴
     - 9.731·10⁻⁴
     - 9.731·10⁻⁴
     - 0
   * - INVx1
     - ``physerd``
     - 1.841·10⁻⁴
     - 1.834·10⁻⁴
     - 3.675·10⁻⁴
     - 3.675·10⁻⁴
     - 0
   * - NAND2xp33
     - ``dexp``
     - 1.261·10⁻³
     - 2.626·10⁻⁴
     - 1.524·10⁻³
     - 1.524·10⁻³
     - 0
   * - NAND2xp33
     - ``physerd``
     - 7.933·10⁻⁴
     - 1.657·10⁻⁴
     - 9.590·10⁻⁴
     - 9.590·10⁻⁴
     - 0

INVx1 has two input states, each with one sensitive node on Y, of drain area 0.002754 µm² (three fins of 27 nm pitch by 34 nm). From the CSV's charges at that point, 1.045 fC for the ``nmos_drain`` strike at A=0 and 1.243 fC for the ``pmos_drain`` strike at A=1, the hand figure is 0.5 · 0.002754 · (e^(−1.045/1.0) + e^(−1.243/1.2)) = 0.5 · 0.002754 · (0.35169 + 0.35493) = 9.730·10⁻⁴, against 9.731·10⁻⁴ from the module, which reads the charges before they are rounded to four figures (``tests/test_ser.py::test_inverter_by_hand`` and ``test_inverter_with_unrounded_charges``). Exchanging the two Qs raises the NMOS part by a factor of 1.1903 and lowers the PMOS part to 0.8129 of its value, but moves the total by only 0.07 %, because the two charges are close (``test_exchanged_qs_changes_the_figure_by_hand``).

The NMOS part of NAND2xp33 is about five times its PMOS part at both specs. Four of its five sensitive nodes take an ``nmos_drain`` strike: Y in the three states where it is high, and net 6 at A=0, B=1, whose drain area (0.003672 µm²) is twice that of Y. Only Y at A=1, B=1 takes a ``pmos_drain`` strike.

The bound equals the sum wherever every node flips. NAND2xp33 net 6 at A=0, B=1 is ``no_flip`` at ``dexp`` τf = 5 ps with fanouts 8 and 16, at 10 ps with fanout 16, and at ``physerd`` τ1 of 5 and 10 ps with fanout 16. At these five points the bound takes that node at the 0.01 fC floor and is 4 to 42 times the sum (at ``dexp`` 5 ps and fanout 8, a sum of 2.729·10⁻⁴ against a bound of 1.182·10⁻³). The bound is this loose because a node at the floor counts at nearly its whole weighted area. No point of the sample is ``failed``.

The QA report of that run holds 88 items, none missed, among them the new rules on the written files: least value on Y of both cells (1.045 and 0.5392 fC in Liberty and CSV alike), and file size and temperature on every Liberty file of the 21 cells and corners and on the three CSVs of each critical-charge cell. The largest file is the AOI22xp5 Liberty file at ff, 32 017 bytes. Every corner of the sample lies inside −40 to 125 C, so the temperature rule met no extrapolated file in a real run; ``tests/test_qa.py`` holds the cases at 125, 126, −40 and −41 C.

Shared diffusions
-----------------

The drain areas above counted a diffusion once for each device terminal on it. With the distinct diffusions of ``doc/method.rst`` ("States and sensitive junctions"), ``amquell.states.strikes`` gives these areas on the R netlist of the kit (``tests/test_diffusions.py``). INVx1 Y, with one unshared drain of each polarity, keeps its 0.002754 µm².

.. list-table::
   :header-rows: 1

   * - cell
     - net
     - strike
     - diffusions
     - before (µm²)
     - after (µm²)
   * - NAND2xp33
     - 6
     - ``nmos_drain``
     - 1 of 2 fins
     - 0.003672
     - 0.001836
   * - NAND2xp33
     - Y
     - ``nmos_drain``
     - 1 of 2 fins
     - 0.001836
     - 0.001836
   * - NAND2xp33
     - Y
     - ``pmos_drain``
     - 1 of 1 fin
     - 0.001836
     - 0.000918
   * - BUFx8
     - 4
     - both
     - 1 of 2 fins
     - 0.003672
     - 0.001836
   * - BUFx8
     - Y
     - both
     - 4 of 3 fins
     - 0.02203
     - 0.01102
   * - FAx1
     - 10
     - ``nmos_drain``
     - 2 of 3 fins
     - 0.01102
     - 0.005508
   * - FAx1
     - 11
     - ``pmos_drain``
     - 2 of 3 fins
     - 0.01102
     - 0.005508
   * - INVx1
     - Y
     - both
     - 1 of 3 fins
     - 0.002754
     - 0.002754

The SER of the sample's critical-charge cells was not run again. The figures below are ``amquell.ser.cell_ser`` on the charges of run ``2026-12-20.ec94c9e.5265b06727`` at fanout 1 and the shortest constant of each spec, as ``doc/generated/sample.rst`` prints them to three decimals, with the example values of ``[ser]``. Before the change these charges give the table above within one unit of the fourth figure (1.523·10⁻³ against 1.524·10⁻³ for NAND2xp33 ``dexp``). The INVx1 rows are the committed case ``tests/cases/cell_inv1_r_tt``, whose areas do not change.

.. list-table::
   :header-rows: 1

   * - cell
     - spec
     - NMOS drain before
     - NMOS drain after
     - PMOS drain before
     - PMOS drain after
     - total before
     - total after
   * - INVx1
     - ``dexp``
     - 4.843·10⁻⁴
     - 4.843·10⁻⁴
     - 4.888·10⁻⁴
     - 4.888·10⁻⁴
     - 9.731·10⁻⁴
     - 9.731·10⁻⁴
   * - INVx1
     - ``physerd``
     - 1.841·10⁻⁴
     - 1.841·10⁻⁴
     - 1.834·10⁻⁴
     - 1.834·10⁻⁴
     - 3.675·10⁻⁴
     - 3.675·10⁻⁴
   * - NAND2xp33
     - ``dexp``
     - 1.261·10⁻³
     - 1.000·10⁻³
     - 2.626·10⁻⁴
     - 1.313·10⁻⁴
     - 1.523·10⁻³
     - 1.132·10⁻³
   * - NAND2xp33
     - ``physerd``
     - 7.933·10⁻⁴
     - 6.228·10⁻⁴
     - 1.657·10⁻⁴
     - 8.283·10⁻⁵
     - 9.590·10⁻⁴
     - 7.056·10⁻⁴

The NAND2xp33 total falls by 26 % at both specs (25.7 % and 26.4 %). Its PMOS part halves, and net 6 at A=0, B=1 now weighs as much as Y. By hand, that node at ``dexp`` adds 0.25 · 0.001836 · e^(−0.567/1.0) = 2.604·10⁻⁴, as the module gives (``tests/test_diffusions.py::test_nand2_net_6_by_hand``). The bound of NAND2xp33 at the ``no_flip`` points of net 6 falls with that node's area, and Y of BUFx8, whose ``no_flip`` points set that cell's bound at ff, now enters it at half its former area.

Datasheet
---------

The CI run of commit 12efd16 (run ``2026-12-20.12efd16.382c99dfc8``, ``bash .ci/run`` with an empty HOME in a clean clone under ``taskset -c 0,1``, 44 min 7 s of wall time) drew the datasheet pages of the sample and ran the supply sweep of both critical-charge cells at tt. ``doc/generated/datasheet_INVx1_ASAP7_75t_R.pdf`` is the INVx1 page of that run, as ``amquell datasheet`` (``amquell/datasheet.py``) wrote it; its PDF creator field names that generator. Each page of the two critical-charge cells is about 17 KB, and the book of the seven pages 44 575 bytes. The pages of the five timing-only cells (3 147 bytes each) say that the cell has no critical charge in the profile.

The supply sweep searched the row of each output's least critical charge at fanout 4: Y at A=0 (``nmos_drain``) for INVx1 and Y at A=1, B=0 (``nmos_drain``) for NAND2xp33. INVx1 took 670 transients in 168 s of one core, and NAND2xp33 658 transients in 197 s.

.. list-table::
   :header-rows: 1

   * - cell
     - spec, constant
     - 0.50 V
     - 0.60 V
     - 0.70 V
     - 0.80 V
   * - INVx1
     - ``dexp``, 5 ps
     - 0.8269 fC
     - 1.244 fC
     - 1.692 fC
     - 2.144 fC
   * - INVx1
     - ``physerd``, 5 ps
     - 1.354 fC
     - 2.131 fC
     - 2.956 fC
     - 3.785 fC
   * - NAND2xp33
     - ``dexp``, 5 ps
     - 0.5959 fC
     - 0.855 fC
     - 1.13 fC
     - 1.404 fC
   * - NAND2xp33
     - ``physerd``, 5 ps
     - 0.8519 fC
     - 1.274 fC
     - 1.729 fC
     - 2.167 fC

From 0.50 to 0.80 V the charge grows by a factor of 2.4 to 2.8 at 5 ps and 3.2 to 3.4 at 200 ps. At 0.70 V, the corner's own supply, every point of the sweep lies within 0.94 % (INVx1) and 0.75 % (NAND2xp33) of the fanout-4 point of the cell's own table, which the search found from other starts. ``tests/test_supply.py`` strikes the 0.70 V point of INVx1 again through ``amquell charges`` with the charge just below and at the sweep's value.

The QA report of the run holds 92 items, none missed, and 8 trend findings. Every interval that has a charge at both ends rises, as the thesis finds (Analysis of Soft Error Rates for future technologies, sections 9.2 and 9.4):

.. list-table::
   :header-rows: 1

   * - cell, output
     - over
     - intervals
     - rise
     - fall or flat
     - left out
   * - INVx1, Y
     - fanout
     - 96
     - 96
     - 0
     - 0
   * - INVx1, Y
     - VDD
     - 72
     - 72
     - 0
     - 0
   * - NAND2xp33, Y
     - fanout
     - 235
     - 235
     - 0
     - 5
   * - NAND2xp33, Y
     - VDD
     - 72
     - 72
     - 0
     - 0

The five intervals left out are those of net 6 at A=0, B=1 that end at a ``no_flip`` point: fanout 4 to 8 and 8 to 16 at ``dexp`` 5 ps, and 8 to 16 at ``dexp`` 10 ps and at ``physerd`` 5 and 10 ps.

The R flavour run
-----------------

``make PROFILE=run_r BUILD=build/run_r JOBS=6`` ran in a clean clone of commit 1b3de25 under ``taskset -c 2-7``, on the six cores that the CI run beside it did not use (run ``2026-12-20.1b3de25.75746593d3``). It built the six kinds other than FAx1 in R at tt, ff and ss: timing with refinement on the ramp edge, pin capacitance, critical charge with ``dexp`` over the default grid with playback, the relative SER and the supply sweep at tt. Its job log holds 887 jobs, none failed, with 7.86 h of job time in 1.34 h of wall time, a parallel efficiency of 0.980 on six cores (``amquell jobs build/run_r/jobs.log --cores 6``).

.. list-table::
   :header-rows: 1

   * - jobs
     - count
     - job minutes
   * - sweep
     - 177
     - 288
   * - playback (three passes)
     - 531
     - 88
   * - arc
     - 78
     - 78
   * - supply
     - 6
     - 13
   * - states, pins, grid, cell and merges
     - 95
     - 5

The longest job was the sweep of BUFx8 at ff with a ``pmos_drain`` strike on Y at A=0 (923 s). The progress line projected a finish 2 h 13 min ahead after 26 min and fell to the true end only in the last quarter, because the mean job time of the early sweeps and arcs stood for the cheap later playback passes.

Per cell and corner the search took 5 transients a point in median, 30 043 transients in the tables and 6 333 in playback. No playback point missed, so no grid was refined and every cell stands in the three merged libraries. The worst playback figure was 0.852, on NAND2xp33 at ff and on XOR2xp5 and MAJIxp5 at ss. The summary of every cell and corner, with its transients, median per point, sweep job minutes and playback worst, is ``doc/generated/run_r.rst``.

``signoff run signoff/run_r.toml`` lists all seven R cells. It ended in SIGNOFF OPEN with 18 logic, 663 arcs and 3 reference items passed and the liberty check open only on the three items ``FAx1_ASAP7_75t_R/<corner>/present``, which ``signoff/pending`` names (``run_r:liberty:FAx1_ASAP7_75t_R/*/present``). The kit median error was 2.52 % at tt, 1.89 % at ff and 3.67 % at ss.

``make PROFILE=run_r BUILD=build/run_r SIGNOFF_NAME=run_r FLAVOUR=R histogram`` drew ``doc/generated/histogram_R.png`` from that sign-off's reference tables, and its table (``doc/generated/histogram_R.rst``) held each corner's median and furthest cell to those that ``signoff`` printed. It was run again after the FAx1 row was copied into the clone's ``signoff/pending`` and the sign-off repeated, with the same figures.

.. image:: generated/histogram_R.png

.. list-table::
   :header-rows: 1

   * - corner
     - points
     - median
     - 90th percentile
     - worst
     - worst at
   * - tt
     - 5096
     - 2.52 %
     - 5.75 %
     - +29.34 %
     - NAND2xp33 A to Y, ``cell_fall``, index 6 0
   * - ff
     - 5096
     - 1.89 %
     - 5.40 %
     - +48.17 %
     - NAND2xp33 A to Y, ``cell_fall``, index 6 0
   * - ss
     - 5096
     - 3.67 %
     - 7.43 %
     - +24.91 %
     - NAND2xp33 A to Y, ``cell_fall``, index 6 0

The worst point of every corner is the NAND2xp33 A to Y fall delay at the slowest input slew (index 6) and the smallest load. Why the kit's table and this library differ most there was not studied. ``signoff`` bounds the median only, and its arcs check, which compares the library with ngspice, passed at every point it ran.

The least critical charge of every output rises from ss to tt to ff, as more supply and faster devices give more restoring current (run ``2026-12-20.1b3de25.75746593d3``, printed by ``amquell --profile run_r --build build/run_r corners`` on its build). The relative SER of this run counted a shared diffusion once per device terminal and is withdrawn.

.. list-table::
   :header-rows: 1

   * - cell
     - ss fC
     - tt fC
     - ff fC
   * - INVx1
     - 0.6759
     - 1.045
     - 1.565
   * - BUFx8
     - 2.336
     - 3.258
     - 4.451
   * - NAND2xp33
     - 0.3801
     - 0.5392
     - 0.7658
   * - AOI22xp5
     - 0.5384
     - 0.7843
     - 1.131
   * - XOR2xp5
     - 0.5746
     - 0.8324
     - 1.187
   * - MAJIxp5
     - 0.5472
     - 0.8058
     - 1.168

``amquell --profile run_r --build build/run_r qa`` judged 393 items of the run and missed one, flip present on the named node of BUFx8 at ff (Y at A=1), where 8 of 30 grid points are ``no_flip`` as in run ``2026-12-20.d495af5.abebde70f9``, which the row ``amquell:qa:flip_present`` described. QA then honoured a pending row only through a cell's ``present`` row, so that run's ``amquell qa`` exited 1 on it. The row is now keyed to its item, ``amquell:qa:flip_present:BUFx8_ASAP7_75t_R/ff`` (sixth review H4). It printed 162 trend findings. No interval falls by more than the 1.01 resolution. The 63 intervals that are flat within it are all on BUFx8, on rows where each added INVx1 load moves the charge by less than 1 %, for example net 4 at A=0 (``nmos_drain``, 5.682 to 5.701 fC from fanout 1 to 2 at 20 ps at tt).

The datasheet pages of the run (``make PROFILE=run_r BUILD=build/run_r datasheet``) are about 12.7 KB each and the book of six pages 71 KB. At three corners their run lines ran into the first heading, so the pages were drawn again with the change of the commit that adds this section, which puts the corners of one run on one line.

Playback in every grid cell
---------------------------

A row's playback points used to pair its pulse intervals with its load intervals, five points for the fifteen cells of the default grid. They now take one point in every cell (sixth review H10), 15 a row on the default grid and up to 30 after one refinement in every cell. The CI sample was built three ways on two or four cores of this machine:

.. list-table::
   :header-rows: 1

   * - run
     - playback
     - INVx1 points / transients
     - NAND2xp33 points / transients
     - NAND2xp33 misses after each pass
     - sample job time
   * - ``2026-12-21.c9c9f3a.da8547dffe``
     - paired, two passes
     - 20 / 140
     - 50 / 350
     - 0
     - 2 443 s
   * - ``2026-12-21.28df701.da8547dffe``
     - every cell, two passes
     - 60 / 420
     - 1 045 / 7 410
     - 6, 7, 10
     - 7 588 s
   * - ``2026-12-21.7eafd72.c4794cf352``
     - every cell, one pass
     - 60 / 420
     - 470 / 3 297
     - 6, 7
     - 4 253 s

The NAND2xp33 points and transients add up the passes. In the last run the table searches of NAND2xp33 grew from 1 698 to 3 271 transients with the refinement, and INVx1, with no miss, kept its grid. INVx1 passed with a worst figure of 0.976.

Pass 0 found one miss of the kind that H10 describes, on NAND2xp33 net 6 at A=0, B=1 (``nmos_drain``, Y watched) at fanout 12 and 28.85 ps, a cell whose four corners all flip. There ``dexp`` reads 4.289 fC in the table against 4.041 fC fresh (a figure of 1.23), and ``physerd`` 4.197 against 3.884 fC (1.61). The paired points of the old rule never checked that cell. Refinement added fanouts 5 and 11 and the constants 7.07, 14.14 and 31.62 ps, and the halves of that cell then agreed. Every other miss lies on the same row, in cells with ``no_flip`` corners, where the ideal source flips Y in narrow windows below ceilings that do not flip (``amquell:search:ideal_source``), with figures from 8.35 to 29.65. These did not clear, and more cells of the refined grid missed in the same way, so a second pass gave 10 misses where the first had 7 (run 28df701) at more than twice its cost. The configuration therefore refines once. NAND2xp33 R tt is left out of the sample's tt library, CSV and SER, worst figure 21.7 (``physerd``, fanout 13, 11.49 ps), and stands in ``signoff/pending`` as ``sample:liberty:NAND2xp33_ASAP7_75t_R/tt/present``. The sample's tt library keeps NOR2xp33 as its only two-input NAND or NOR, so the adder still maps there, but not with NOR2xp33 left out as well (``amquell:qa:mapping_removal/tt/NOR2xp33_ASAP7_75t_R``). ``signoff run signoff/sample.toml`` now ends in SIGNOFF OPEN on that one ``present`` item.

A confirmation scan in steps of 1.1 in place of √2 was tried on NAND2xp33 R tt alone (a one-off configuration, not kept). Pass 0 gave the same three misses on each spec of that row, so the windows are not what a finer scan finds at the grid points.

The R flavour run (``2026-12-20.1b3de25.75746593d3``) spent 6 333 transients on 177 rows at five points each, 7.2 a point. At 15 points a row and the 7.1 transients a point of pass 0 above, the same rows would take about 18 960, and its 88 job-minutes of playback about 264, before any refinement. This is an estimate, not a run. NAND2xp33 R tt with ``dexp`` misses in the sample at pass 0 on the row above, so the R run's NAND2xp33 tt would likely be left out too.

Paths on other designs
----------------------

Two designs of the project's own beside the adder, the 8-bit magnitude comparator ``tests/cases/designs/comparator8.v`` and the 4-bit multiplier ``tests/cases/designs/multiplier4.v``, were mapped and timed on the CI sample's libraries of run ``2026-12-21.7eafd72.c4794cf352`` (``make sample`` in a clean clone of commit 7eafd72 on four cores; paths runs ``2026-12-21.7eafd72.73c4b303c5`` and ``2026-12-21.7eafd72.90b708dc97``), each with a copy of ``amquell.toml`` whose ``[paths]`` names the design (``amquell --config <copy> --profile sample map``, then ``paths``). Neither has an endpoint whose worst path has three stages (sixth review H8), and the multiplier's longest STA paths are false (H9).

.. list-table::
   :header-rows: 1

   * - design
     - corner
     - long path, stages
     - STA (ps)
     - ngspice (ps)
     - error
     - false paths above it
   * - comparator8
     - tt
     - a[6] rising to ``less``, 10
     - 196.611
     - 179.214
     - +9.71 %
     - none
   * - comparator8
     - ff
     - b[7] falling to ``less``, 7
     - 106.073
     - 100.452
     - +5.60 %
     - none
   * - comparator8
     - ss
     - b[7] falling to ``less``, 7
     - 229.765
     - 220.727
     - +4.09 %
     - none
   * - multiplier4
     - tt
     - b[2] rising to ``product[7]``, 12
     - 312.130
     - 297.866
     - +4.79 %
     - none
   * - multiplier4
     - ff
     - b[2] falling to ``product[7]``, 11
     - 223.310
     - 212.069
     - +5.30 %
     - 166
   * - multiplier4
     - ss
     - b[2] falling to ``product[7]``, 11
     - 474.528
     - 456.245
     - +4.01 %
     - 158

Every path passes the 10 % gate. The comparator at tt passes by 0.29 of a point. The sample's tt library lacks NAND2xp33 in this run, so the comparator maps there onto NOR2xp33 and INVx1 chains, and STA is slower than ngspice on nine of the ten stages, by up to +22.37 % on the second (NOR2xp33 A to Y rising at 10.3 ps and 0.94 fF). At ff and ss, where the library holds NAND2xp33, its long path has seven stages. At ff and ss the multiplier's 166 and 158 longer paths are false at MAJIxp5 ``_104_``, whose side input B switches from the path so that Y moves early and comes back, and the gate runs on the longest path that makes an edge at every stage. At tt the library without NAND2xp33 maps the multiplier onto 75 cells (4 MAJIxp5 and 27 NOR2xp33 among them) against 65 at ff and ss, and no reported path above the long one is false. The path reports are ``build/<design>/paths/summary.txt`` of those runs, not kept.

The card's range
----------------

``make ranges`` ran under ``taskset -c 0,1`` in the worktree at commit 6cf8fa5 with no edits (run ``2026-12-21.6cf8fa5.f2418d1c9f``) and took 23 s of wall time for the three flavours at nine points each, the table included. It swept 108 terminals of six cards, each over 3.0 V in 1 mV steps, and wrote ``ranges/R.json``, ``ranges/L.json`` and ``ranges/SL.json``. The table below is ``doc/generated/ranges.rst``.

.. include:: generated/ranges.rst

The NMOS source limit lies at a fixed Vgs = Vds at each corner's models and temperature: 1.217 V for ``nmos_rvt``, 1.185 V for ``nmos_lvt`` and 1.148 V for ``nmos_slvt`` at tt, at all seven supplies. The PMOS source limit at tt is the same absolute voltage at every supply (1.370, 1.348 and 1.318 V). In every sweep of the run the current has at most one local peak, and where it turned that peak is the greatest current of the span (a one-off script over the sweep files, not kept). The NMOS gate limit lies 0.32 to 0.76 V above VDD at tt, nearer the rail at the higher supplies, and below the PMOS source limit of its flavour at every point.

The PMOS gate turns over late and far from where its neighbours do. Its current stays within a few per cent of the peak from about −1 V to −3 V. At R tt and 0.70 V it peaks at −2.951 V with 126.151 µA, only 0.013 µA above its value at −3.0 V, so a probe with coarser steps finds no turn-over there. At 0.80 V it peaks at −0.847 V (R), −0.887 V (L) and −0.965 V (SL), while at 0.75 V it still rises to −2.846 V (R). At R tt from 0.50 to 0.60 V it does not turn inside the span and stands at −3.000 V.

``make range-ramp`` (run ``2026-12-21.07db90a.f2418d1c9f``, 8 s) ramped each terminal of R at tt from its rail over the whole span at 1 V/µs. Every ramp peak lies within 0.5 mV of the sweep's limit, inside the 1 mV step. ``tests/test_ranges.py`` repeats the four ramps and the R tt sweep in every run of the ngspice tests, in about 3 s. The ramp was not run for L and SL or at ff and ss.

.. include:: generated/range_ramp_R_tt.rst

.. image:: generated/range_ramp_R_tt.png

The CI sample inside the range
------------------------------

The CI sample was built with strike transients judged inside the cards' range (``doc/method.rst``, "Range exits") and the distinct drain diffusions, in a clean clone of commit 818a928 with ``HOME`` empty, ``bash .ci/run`` under ``taskset -c 0,1`` (run ``2026-12-21.818a928.6dc4dab889``). Both critical-charge cells pass playback at every grid cell in pass 0, so neither grid was refined, and NAND2xp33 R tt is back in the sample's tt library, ``qcrit.csv`` and ``ser.csv``.

.. list-table::
   :header-rows: 1

   * - cell at tt
     - rows
     - grid points
     - ``out_of_range``
     - ``no_flip``
     - table transients
     - playback points / transients
     - worst playback figure
   * - INVx1
     - 4
     - 120
     - 0
     - 0
     - 616
     - 60 / 420
     - 0.976
   * - NAND2xp33
     - 10
     - 300
     - 7
     - 0
     - 1 769
     - 150 / 1 173
     - 0.976

Every ``out_of_range`` point lies on net 6 at A=0, B=1 (``nmos_drain``, Y watched): with ``dexp`` at fanout 8 and τf = 5 ps and at fanout 16 and τf of 5, 10 and 20 ps, and with ``physerd`` at fanout 16 and τ1 of 5, 10 and 20 ps. They hold the three ``dexp`` corners that were ``no_flip`` in the earlier samples (fanout 8 at 5 ps and fanout 16 at 5 and 10 ps), where the ideal source drove net 6 far below VSS. Each ``out_of_range`` point took about 29 transients, against about 5.3 for a point with a value. The earlier sample run ``2026-12-21.7eafd72.c4794cf352`` spent 3 271 table and 3 297 playback transients on NAND2xp33 with one refinement, and 7 of its points still missed. The least critical charge of NAND2xp33 Y is 0.5392 fC (Y at A=1, B=0, ``dexp``, fanout 1, τf = 5 ps), and that of INVx1 Y is 1.045 fC, as before.

With NAND2xp33 in the tt library, the adder maps at tt with each cell left out in turn, NOR2xp33 included, and QA passed on 24 items with none missed. The relative SER at fanout 1 and the shortest constant of each spec is now a run figure: NAND2xp33 1.131·10⁻³ with ``dexp`` and 7.058·10⁻⁴ with ``physerd``, against the 1.132·10⁻³ and 7.056·10⁻⁴ that "Shared diffusions" computed from the older charges, and INVx1 9.731·10⁻⁴ and 3.675·10⁻⁴, unchanged. ``signoff run signoff/sample.toml`` passed every check but ``liberty``, which failed only because the pending row of NAND2xp33 R tt, which that commit still held, had nothing under it. The faults ``normalisation_dropped``, ``load_removed`` and ``sign_wrong_state`` were all caught. The pending row was removed in the next commit, and a clean-clone CI of commit 8aca86a with TERM unset and ``HOME`` empty (run ``2026-12-21.8aca86a.6dc4dab889``, same command and cores) ended in SIGNOFF PASS with 75 liberty, 21 logic, 717 arcs, 3 reference and 3 fault items, QA on 92 items with none missed, and 24 mappings, in 44 min 22 s. The same run of commit 14cdf29 (run ``2026-12-21.14cdf29.6dc4dab889``) ended the same way in 43 min 5 s, its unit stage passing 1 375 tests with the 2 listed expected failures.

The whole CI run took 46 min 3 s of wall time on the two cores, against 3 748 s (62 min 28 s) for commit 8bebfef. Two changes made the difference. NAND2xp33 R tt no longer misses playback, so its grid is not refined and its second playback pass carries every point, and ``make test`` now runs the unit tests beside the sample's build (``make -j 2 unit sample``) so that the second core is not idle for the unit tests' eight minutes. The unit tests took 915 s beside the build, against 474 s alone on one core, and the sample's job times are longer for the same reason (4 800 job-seconds in 2 452 s of wall time). No check was dropped or eased, so the budget costs no coverage. It does rest on NAND2xp33 passing playback in pass 0, and a sample cell that missed would add its refinement (about 2 000 job-seconds on NAND2xp33 in run 7eafd72) and could take CI past 60 minutes again.

The current ceiling inside the range
------------------------------------

``make ceiling-study`` ran with strike transients judged inside the range in two clean clones of commit 19bf34b, each on three cores: at the configured 1.25 mA (run ``2026-12-21.19bf34b.0f32afaee9``, 4 410 s of wall time, 11 646 job-seconds) and with ``current_ceiling_ma`` set to 10 mA in the clone's ``amquell.toml`` (4 583 s, 12 205 job-seconds). Each ran the 1 782 rows of the seven kinds in R, L and SL at tt, ff and ss, at fanout 1 and the shortest constant of each spec, and halved the ceiling of a row whose ceiling transient stopped, down to 0.625 mA. The study's report is ``build/ceiling/ceiling.txt``, and the counts below come from a one-off script over its JSON files, which is not kept.

.. list-table::
   :header-rows: 1

   * - flavour, corner
     - stops at 1.25 mA before the range
     - stops at 1.25 mA
     - stops at 10 mA
     - ceiling transients that left the range at 1.25 mA
     - ``out_of_range`` rows
     - ``no_flip`` rows at 1.25 mA
   * - R tt
     - 1 (FAx1)
     - 0
     - 2
     - 90
     - 6
     - 0
   * - L tt
     - 4 (FAx1)
     - 0
     - 3
     - 90
     - 6
     - 0
   * - SL tt
     - 6 (FAx1)
     - 0
     - 4
     - 90
     - 6
     - 0
   * - R ff
     - 9 (FAx1) and other kinds
     - 0
     - 2
     - 90
     - 6
     - 2
   * - L ff
     - 11 (FAx1) and other kinds
     - 1
     - 13
     - 89
     - 6
     - 2
   * - SL ff
     - 13 (FAx1) and other kinds
     - 0
     - 16
     - 90
     - 6
     - 4
   * - R, L and SL ss
     - none
     - 0
     - 0
     - 90 to 91
     - 6
     - 0

"Before the range" are the counts of runs ``2026-12-20.82800e1.c7038242de`` and ``2026-12-20.086462c.7f55d3a5a2`` ("Three corners"). Inside the range one ceiling transient still stops at 1.25 mA: FAx1 L ff, net 14 at A=1, B=0, CI=1 (``nmos_drain``, watched at SN) with ``physerd``, at 4.856 ps, the onset of the strike. The search under the stop gives 2.616 fC, and the row finishes at 0.625 mA with 2.618 fC. The other stops of the earlier study now leave the range before ngspice stalls.

The six ``out_of_range`` rows of each flavour-corner are XOR2xp5 net 5 at A=1, B=1 (``pmos_drain``, Y) and FAx1 CON at A=0, B=0, CI=0 (``nmos_drain``) and at A=1, B=1, CI=1 (``pmos_drain``), both watched at SN, each with both specs. Their lower bounds lie from 2.34 fC (XOR2xp5 R ss, ``dexp``) to 8.78 fC (FAx1 SL ff, ``physerd``). Every one of the 1 644 rows that has a value at both ceilings agrees within the 1 % resolution.

Every stop at 10 mA is a ``physerd`` row and comes at the strike onset (4.86 to 4.93 ps), where the prompt term of the three-term pulse drives the node fastest; no ``dexp`` ceiling transient stopped at any ceiling tried. Of the 40 rows that stop at 10 mA, 33 finish at 5 mA and 7 at 2.5 mA (FAx1 L tt net 16, XOR2xp5 L ff ``noxref_8`` and ``noxref_6``, MAJIxp5 SL ff net 9, and FAx1 SL ff nets 14, 15 and 17). The eight ``no_flip`` rows at 1.25 mA all flip under the 10 mA ceiling, just above the 1.25 mA ceiling of 11.51 fC for ``dexp`` and 23.81 fC for ``physerd``:

.. list-table::
   :header-rows: 1

   * - row at ff, fanout 1, shortest constant
     - ``dexp`` at 10 mA (fC)
     - ``physerd`` at 10 mA (fC)
   * - BUFx8 R, Y at A=0, ``pmos_drain``
     - 12.06
     - 24.77
   * - BUFx8 L, Y at A=0, ``pmos_drain``
     - 12.94
     - 26.58
   * - BUFx8 SL, Y at A=0, ``pmos_drain``
     - 13.43
     - 27.61
   * - BUFx8 SL, Y at A=1, ``nmos_drain``
     - 11.67
     - 23.85

The CI sample's critical-charge cells were also built at 2.5 mA (profile of the two cells at tt with both specs, in a clone of commit 8aca86a with the ceiling and the profile added to its ``amquell.toml``, 1 346 s on two cores). Their playback missed no point, as at 1.25 mA, with the same seven ``out_of_range`` points of NAND2xp33 net 6 and the same worst figure of 0.976.

The ceiling of ``amquell.toml`` stays at 1.25 mA. 10 mA and 5 mA stop ``physerd`` ceiling transients. 2.5 mA meets the sample's playback, and every row that the 10 mA study halved down to 2.5 mA finished there. The rows that finished at 10 or 5 mA were not run at 2.5 mA, though, and a stop is not monotonic in the ceiling: FAx1 L ff net 14 stops at 1.25 mA and leaves the range without a stop at 10 mA. A whole study at 2.5 mA has not been run, so that ceiling is not shown to stop nowhere (``amquell:ceiling:current`` in ``signoff/pending``).

The R flavour inside the range
-----------------------------

``make PROFILE=run_r BUILD=build/run_r JOBS=6`` ran in a clean clone of commit 8aca86a on six cores (run ``2026-12-21.8aca86a.26c0a4cbfb``), with the strike transients judged inside the range, the distinct drain diffusions and playback at every grid cell. Its first 15 minutes shared the cores with the ceiling study. Its job log holds 692 jobs, none failed, with 14.91 h of job time in 2.54 h of wall time, a parallel efficiency of 0.977 (``amquell jobs``), against 7.86 h for run ``2026-12-20.1b3de25.75746593d3``. Playback took 27 439 job-seconds, the sweeps 20 629 and the arcs 4 469. The longest jobs were the refined playback passes of XOR2xp5 ss and tt row 8, at 1 092 and 1 083 s.

.. list-table::
   :header-rows: 1

   * - corner
     - searched rows
     - grid points with a value
     - ``no_flip``
     - ``failed``
     - ``out_of_range``
     - table transients
     - sweep job minutes
   * - tt
     - 59
     - 1 696
     - 1
     - 0
     - 73
     - 11 087
     - 135
   * - ff
     - 59
     - 1 661
     - 31
     - 0
     - 78
     - 12 089
     - 116
   * - ss
     - 59
     - 1 709
     - 0
     - 0
     - 61
     - 10 866
     - 86

Against run ``2026-12-20.1b3de25.75746593d3`` (``doc/generated/run_r.rst``) the sweeps took 337 job-minutes in place of 288. That run had 26, 60 and 19 ``no_flip`` points at tt, ff and ss and two ``failed`` points (XOR2xp5 ``noxref_8`` at ff). Inside the range 1, 31 and 0 points are ``no_flip``, the 31 at ff all on BUFx8, and none is ``failed``. The grid points of that run are not kept, so the points that moved by more than the 1 % resolution could not be counted; that comparison needs a rerun of the old commit's sweeps.

Pass 0 played back 2 655 points and missed 22, on MAJIxp5 (2 at tt, 2 at ff, 5 at ss), XOR2xp5 (3, 1 and 7), AOI22xp5 ff (1) and NAND2xp33 ss (1), so those cells' grids were refined for pass 1. The earlier run, with five points a row, missed none. After the refinement every cell passed but XOR2xp5 at ff and ss, which are left out of their libraries, CSVs and SER: at ff one point of net 9 at A=1, B=0 (``pmos_drain``, Y) missed at fanout 12 and τf = 8.123 ps with a figure of 1.48, and at ss one point of net 5 at A=0, B=0 (``nmos_drain``, Y) at fanout 13 and 16.25 ps with 1.1. Both stand in ``signoff/pending`` by their ``present`` rows. ``amquell qa`` on the build judged 393 items and missed 3: those two and BUFx8 ff flip present, which its item row lists. ``signoff run signoff/run_r.toml`` then ended in SIGNOFF OPEN, open only on the ``present`` items of FAx1 and of XOR2xp5 at ff and ss, with 16 logic, 595 arcs and 3 reference items passed. The datasheet pages were drawn (a book of 6 pages, 75 386 bytes) and not looked at. BUFx8 R ff keeps 8 of 30 ``no_flip`` points on its named node (Y at A=1, ``nmos_drain``): every fanout at τf = 200 ps under the 200 fC charge ceiling, fanouts 8 and 16 at 5 ps and fanout 16 at 10 ps under the 1.25 mA ceiling, as before the range.
