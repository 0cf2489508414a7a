Method
======

Amquell simulates the kit's own extracted cell netlist, ``$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_<flavour>.sp``, with ngspice 45 and the BSIM-CMG models loaded from ``bsimcmg.osdi``. Every deck runs with ``method=gear``, ``noopiter`` and ngspice's default tolerances on one thread. Without ``noopiter`` the direct Newton step of an operating point converged, with no warning, to a node at −6·10¹⁵ V in MAJIxp5 R at ss (A=1, B=1, C=0, the falling-input runs of the B to Y arc after an ``alter`` of the input source), so every operating point starts from gmin stepping. The arc values of that deck at its rising-input points moved by less than 10⁻⁶ with it. A strike transient whose output does not start within 10 % of VDD of its level has stopped, as a transient with an error line has. With ``reltol=1e-4`` the ``.op`` of FAx1 R at tt stopped with "Timestep too small" at every input vector.

Netlist
-------

The reader takes the cell's ``.subckt`` and the ``PM_`` subcircuits that it instantiates. Each device ``M<n>`` becomes ``NM<n>``, so that ngspice hands it to the OSDI model, and loses its ``W``, which BSIM-CMG takes from ``nfin``. Resistors under 0.05 Ω are raised to 0.05 Ω.

A logical net is the set of nodes of one ``x_PM_<cell>%<net>`` instance, less its first port, which is the ground of the instance's parasitic capacitors. VDD and VSS are rails. A device node that no ``PM_`` instance holds (``noxref_9`` in AOI22xp5) is a net of its own, and a node held by two nets is an error. Ports that reach a diffusion are outputs, and ports that reach gates only are inputs.

States and sensitive junctions
------------------------------

One ngspice session runs ``.op`` at every input vector and reads each net through a device terminal. A net above VDD/2 is high. The truth table gives each output's function (the shorter of the sum of products and its complement) and every arc: for each input and output, each side-input vector in which toggling the input toggles the output, with its sense.

A junction is reverse biased by the level of its net alone, so in every state each high net with an NMOS diffusion takes an ``nmos_drain`` strike and each low net with a PMOS diffusion takes a ``pmos_drain`` strike, whatever the gate levels. The pulse enters at the diffusion terminal of an off device where one exists, else at the device with the most fins. The drain area of the junction is the sum of ``nfin × fpitch × d`` over the distinct diffusions of the strike's polarity on the net, each counted once. ``fpitch`` (27 nm) is read from the model card and equals the fin pitch FIN.S.1 of the ASAP7 PDK Design Rule Manual (Table 3.3.1). The contacted diffusion length ``d`` is 34 nm, the least gate spacing GATE.S.2 of the same manual (Table 3.4.1). It is the gate pitch GATE.S.1 (54 nm) less the gate width GATE.W.1 (20 nm), and the device placements of the kit netlist sit at that 54 nm pitch.

The diffusions are found from the placements of the kit netlist. Each device line gives ``$X`` and ``$Y`` in µm, and a line without either, or with one that is not a finite number, fails with the cell and device named. Devices of one polarity whose fins, from ``$Y`` up by ``W``, overlap by more than 1 nm form a row, sorted by ``$X``. Every NMOS device of the kit starts at ``$Y`` = 27 nm and every PMOS device ends at 243 nm, so PMOS devices of two and three fins (BUFx8) differ in ``$Y`` and still share a row. Two devices of a row are neighbours when their spacing is within 2 nm of the gate pitch, which is taken as the least spacing of two devices of one row in the whole netlist file (54 nm). Neighbours share the diffusion between their gates, and its net is the one net that both devices hold. Where they hold the same two nets (parallel fingers), the row sets it, because a device's two diffusions hold its drain and source nets, so a known net on one side fixes the other. A run of parallel fingers with no fixed end has the rail at its end of least ``$X``, or the net first by name where neither net is a rail. The positions do not show which net the layout places there, so such a run can hold one diffusion more or less of the signal net than the layout. A device end without a neighbour is a diffusion of its own. A diffusion shared by devices of different fin counts takes the larger count. Neighbours with no net in common, and a run whose nets cannot alternate, fail with the devices named.

For example, NAND2xp33 net 6 is one diffusion of two fins between M0 and M1, and its PMOS Y is one diffusion of one fin between M2 and M3. The NMOS row of BUFx8 R reads VSS, 4, VSS, Y, VSS, Y, VSS, Y, VSS, Y, VSS along ``$X``, so Y holds four diffusions of three fins (0.01102 µm²).

A net can flip an output when a chain of channels and gates reaches the output from it. Outside that cone the row is ``no_path`` and is not searched.

Pulse sources
-------------

A pulse spec in ``amquell.toml`` names its form, its constants and its delay, and gives exactly one time constant as a list, which is the spec's table axis. Two forms are built.

.. list-table::
   :header-rows: 1

   * - form
     - current for t ≥ td
     - N
     - ngspice source
   * - ``double_exponential``
     - Q/N · (e^(−t/τf) − e^(−t/τr))
     - τf − τr
     - ``EXP(0 {q/(tauf-taur)} {td} {taur} {td} {tauf})``
   * - ``three_term``
     - Q/N · (e^(−t/τ1) − e^(−t/τ2) + a·e^(−t/τ3))
     - τ1 − τ2 + a·τ3
     - ``B`` source with a ``time > td`` condition

The three-term form is equation 1 of section II of the PHYSERD paper (High-Accuracy Estimation of Soft Error Rate using PHYSERD with Circuit Simulation), which the thesis calls the extended double exponential. N is the integral of the bracket over t ≥ 0, and each e^(−t/τ) integrates to τ, so N = τ1 − τ2 + a·τ3. The paper prints the denominator as τ1 − τ2 − a·τ3, which delivers Q·(τ1 − τ2 + a·τ3)/(τ1 − τ2 − a·τ3) instead of Q. Note that the three-term current steps from 0 to a·Q/N at the strike.

The default spec ``physerd`` is an example shape, with τ2 = 2 ps, τ3 = 20 ps, a = 1 and τ1 as the axis from 5 to 200 ps. Its a·τ3 of 20 ps is at least a tenth of τ1 − τ2 at every τ1. The factor by which the printed form misses Q follows from the constants alone:

.. list-table::
   :header-rows: 1

   * - τ1 (ps)
     - 5
     - 10
     - 20
     - 50
     - 100
     - 200
   * - N (ps)
     - 23
     - 28
     - 38
     - 68
     - 118
     - 218
   * - printed-form charge over Q
     - −1.353
     - −2.333
     - −19
     - 2.429
     - 1.513
     - 1.225

Below τ1 = τ2 + a·τ3 = 22 ps the printed denominator is negative, so the printed form would inject charge of the wrong sign.

A spec is refused, with a message that names it, when a time constant is not positive, when N is not positive, or when its current changes sign anywhere on t ≥ 0. The sign is judged from the least value of the bracket over 4001 samples up to ten times the slowest constant, refined by Brent's method next to the least sample, and from the sign of the slowest exponential beyond that span. With τ1 > τ2 the bracket starts at a, so every negative a is refused. Every axis point of a spec is checked.

The simulated window of every strike runs from 0 to td + 10·τslow + 50 ps, where τslow is the slowest constant at that axis point, so the charge that arrives after the window is at most e^(−10) of Q. A spec may set ``window_ps``, and a window shorter than this at any axis point is refused.

Delivered charge
~~~~~~~~~~~~~~~~

The QA rule "pulse charge" (``amquell qa``) checks every pulse spec at every axis point with ngspice. The deck ``decks/charge.sp`` holds the very source line that the strike deck uses, from a node held at 0 V by a voltage source, with a probe charge of 1 fC. It runs the whole window with a fixed step of τfast/200 (0.01 ps for both default specs), and ``meas tran integ`` integrates the current of the voltage source. The integral divided by Q must lie within 0.5 % of 1. A missing or garbled measure line, a run that ends early, or an ngspice error is a miss. ``tests/test_qa.py`` compares each measured share with the closed-form share that the bracket delivers by the window end, within 3·10⁻⁴.

The measured shares of run ``2026-12-20.41367de.c9bbb3bbf5`` (the CI run of commit 41367de) are listed under "QA rules" in ``doc/generated/sample.rst``. The double exponential delivers from 0.999964 of Q (τf = 200 ps, the analytic share of the window) to 1.000000. The three-term form delivers up to 1.00015 of Q at τ1 = 5 ps against an analytic 0.999997. This excess belongs to the integration step at the current's jump at the strike. A deck with the same source line and window and a changed step (runs of 2026-12-20, not kept) gave 1.00001 with a step of 0.002 ps and 1.00021 with 0.05 ps.

The planted fault ``normalisation_dropped`` (``tests/faults/normalisation_dropped.patch``) sets N = τ1 − τ2 in the three-term source, which delivers (τ1 − τ2 + a·τ3)/(τ1 − τ2) of Q, from 1.101 at τ1 = 200 ps to 7.667 at τ1 = 5 ps. ``signoff`` plants it in a copy of the project and runs ``make node-check``, which reruns INVx1 R at tt, net Y at A=0, ``nmos_drain``, with every spec at its shortest constant and fanouts 1 and 2, and then the pulse-charge rule on every spec. In runs ``2026-12-20.41367de.c9bbb3bbf5``, ``2026-12-20.661b988.59183788ec`` and ``2026-12-20.df3801c.154020a2e9`` the planted copy delivered 7.66779 of Q and the command failed with "pulse charge missed: physerd tau1_ps 5", while the clean copy delivered 1.00015.

Named nodes
~~~~~~~~~~~

Each kind has a named node in ``[named]`` of ``amquell.toml``: an ``nmos_drain`` strike on an output net in a state where that output is high and held by the fewest on devices.

.. list-table::
   :header-rows: 1

   * - kind
     - net
     - state
   * - INVx1
     - Y
     - A=0
   * - BUFx8
     - Y
     - A=1
   * - NAND2xp33
     - Y
     - A=1, B=0
   * - AOI22xp5
     - Y
     - A1=1, A2=0, B1=1, B2=0
   * - XOR2xp5
     - Y
     - A=1, B=0
   * - MAJIxp5
     - Y
     - A=1, B=0, C=0
   * - FAx1
     - CON
     - A=1, B=0, CI=0

Two QA rules judge the named node. "Flip present" requires that every grid point of every pulse spec flips below its ceiling and inside the range, and its figure is the number of ``no_flip`` and ``out_of_range`` points. "Fanout slope" is the hand calculation for critical charge, (Q(fanout 2) − Q(fanout 1)) / (C_in·VDD/2), which must lie from 0.7 to 1.3. C_in is the input capacitance of INVx1 A from the project's own pin run of the same flavour and corner. At the shortest pulse the restoring device has little time to act, so each added INVx1 costs about its input charge. The rule therefore takes the pulse spec whose slowest constant at its first axis point is least (``dexp`` at τf = 5 ps, against τ3 = 20 ps for ``physerd``). With ``physerd`` at τ1 = 5 ps INVx1 gave 2.012 and 2.366 fC in run ``2026-12-20.df3801c.154020a2e9``, a slope of 1.64, because its prompt term lasts 20 ps. A missing file, a missing named row, a ``no_flip`` at either fanout or a missing capacitance is a miss.

The slope rule measures its two charges in transients of its own, because the 1 % resolution of the table moves the slope by about 2 % of Q(fanout 1) over C_in·VDD/2, which is ±0.64 for BUFx8. It starts from the table's bracket of each point, ``lower_fc``, which did not flip, and ``charge_fc``, which did, and runs both ends again. An end that disagrees with the table is a miss that names the fanout, and the rule does not search around it. The bracket is then bisected geometrically until its ends lie within 0.1 % (resolution 1.001), with at most 8 bisections. A 1 % bracket takes at most 4, so each point costs at most 6 transients. The measured charge is the upper end. The transients run on the named sweep at the first constant of the shortest pulse, with fanouts 1 and 2, in ``build/runs/qa/slope/<cell>/<corner>`` for ``amquell qa`` and in ``slope_<output>`` of the node's run folder for ``amquell node``. A missing or garbled bracket and a transient that stops early or prints an error are misses, the latter with the error text. The note of the finding gives both measured charges, the transients spent and the table's charges. The table and the CSV keep the charges of the search.

``make qa`` runs both rules on every cell of the build. A miss of either rule is listed, and fails no gate, only where ``signoff/pending`` holds the row of that rule, cell and corner, for example ``amquell:qa:flip_present:BUFx8_ASAP7_75t_R/ff`` (``fanout_slope`` for the other rule). A row that names the rule alone, or not exactly one cell and one corner, lists nothing and is itself a miss of ``make qa``, because it would list the same miss on every cell, that of a planted fault on INVx1 among them. ``make node-check`` (``amquell node``) reruns one node with every spec of the CI sample's profile (``NODE_PROFILE``), both ``dexp`` and ``physerd``, at its shortest constant and fanouts 1 and 2, measures C_in of INVx1 again, and applies both rules when the struck net is the watched output. It also runs the pulse-charge rule on every spec. It reads no pending list, so a planted fault fails it whatever ``signoff/pending`` holds.

Two planted faults are caught on INVx1 R at tt, net Y at A=0. ``load_removed`` (``tests/faults/load_removed.patch``) leaves the fanout instances out of ``decks/strike.sp``. ``sign_wrong_state`` (``tests/faults/sign_wrong_state.patch``) gives each strike the current direction of the opposite net level, so a high net is pushed up. ``signoff`` plants each in a copy and runs ``make node-check``, which must fail with "fanout slope missed" and "flip present missed" respectively. In the sign-off of run ``2026-12-20.df3801c.154020a2e9`` (the CI run of commit df3801c) the clean copy gave 1.045 and 1.269 fC with C_in·VDD/2 = 0.2153 fC, a slope of 1.040. ``load_removed`` gave 0.8058 and 0.8062 fC, a slope of 0.002, and ``sign_wrong_state`` gave ``no_flip`` at both fanouts with both specs.

With the rule at 0.1 %, ``make node-check`` was run outside ``signoff`` in a scratch copy of commit c10c38b. The clean copy (run ``2026-12-20.c10c38b.281974b7b2``) gave 1.044 and 1.268 fC, a slope of 1.039 in 11 transients of the rule. With ``load_removed`` applied (run ``2026-12-20.c10c38b+.281974b7b2``) it gave 0.8058 and 0.8057 fC, a slope of −0.0007, and failed with "fanout slope missed: INVx1_ASAP7_75t_R tt Y A=0 nmos_drain dexp tau_fall_ps 5". ``sign_wrong_state`` was not run with the new rule. With the range in place, the command of ``make node-check`` was run outside ``signoff`` in scratch copies of commit 6181a78. The clean copy gave 1.045 and 1.269 fC with ``dexp``, a slope of 1.039, as before. With ``sign_wrong_state`` applied, Y left the range above its loads' NMOS gate limit at every point, so every point was ``out_of_range`` (lower bound 1.89 fC at fanout 1 with ``dexp``), and the run failed with "flip present missed: INVx1_ASAP7_75t_R tt Y A=0 nmos_drain dexp".

The card's range
----------------

The kit's BSIM-CMG cards carry no junction. The junction section of each card in ``7nm_TT.pm``, ``7nm_FF.pm`` and ``7nm_SS.pm`` is empty, and the netlists give no junction area, so ``ADEJ`` and ``ASEJ`` keep their default of zero and no diode ties a drain or source to its well. An ideal strike source therefore drives a struck net as far past a rail as its charge demands, into a region where the cards are not fitted. There a card's on-current stops rising and then falls. An ``nmos_rvt`` of two fins at tt, with gate and drain at 0.70 V, carries 71.7 µA with its source at 0 V, 133.1 µA at −0.517 V and 106.1 µA at −1.0 V, so past about half a volt below VSS it pulls less the harder it is driven. Flipping windows and stopped ceiling transients both come from this region, and a junction added beside the source would clamp the net on the falling branch (seventh review J2). A strike transient is therefore judged only while its struck net stays inside the cards' range.

The range is swept by ``make ranges`` (``amquell ranges``, ``amquell/ranges.py``, ``decks/range.sp``). The cards of a flavour are the device models of its cells in the configuration, read from the kit netlist with their gate length (``nmos_rvt`` and ``pmos_rvt`` for R, ``_lvt`` for L, ``_slvt`` for SL, all at 20 nm). Each card is placed as a single two-fin device biased as an on device, and one terminal is swept from its rail outwards by 3.0 V in a DC sweep of 1 mV steps. The current read is the drain terminal's, in the sense in which the on device drives it.

.. list-table::
   :header-rows: 1

   * - kind
     - swept terminal
     - swept from
     - other terminals
   * - ``nmos_diffusion``
     - NMOS source
     - VSS down to −3.0 V
     - gate and drain at VDD, bulk at VSS
   * - ``pmos_diffusion``
     - PMOS source
     - VDD up to VDD + 3.0 V
     - gate and drain at VSS, bulk at VDD
   * - ``nmos_gate``
     - NMOS gate
     - VDD up to VDD + 3.0 V
     - source and bulk at VSS, drain at VDD
   * - ``pmos_gate``
     - PMOS gate
     - VSS down to −3.0 V
     - source and bulk at VDD, drain at VSS

The limit of a terminal is the first swept voltage past which the current does not rise, so a flat top gives its least excursion. A current that still rises at the end of the span keeps the span's end as its limit, marked ``"turned": false``, so a limit is never looser than what was swept. A sweep whose current does not rise from the rail, that holds too few points, a point that is not a number or a line that does not parse, or that does not follow its steps, fails with the card, kind and point named. Limits are absolute node voltages with VSS at 0 and are known to the 1 mV step.

The range is swept at every corner of ``[corners]`` at its own supply and temperature, and at every supply of ``[datasheet] supplies_v`` with the datasheet corner's model file and temperature, nine points in all. It is keyed by model file, temperature and supply, not by corner, because the NMOS turns over at a fixed Vgs = Vds (1.217 V for ``nmos_rvt`` at tt), so its source limit moves with the supply from −0.717 V at 0.50 V to −0.417 V at 0.80 V (seventh review K5). The PMOS source limit is an absolute voltage for the same reason (1.370 V for ``pmos_rvt`` at tt), because with gate and drain at VSS the swept source sets both Vsg and Vsd.

Each flavour's record, ``ranges/<flavour>.json`` (``[ranges] records`` in ``amquell.toml``), is generated and committed. The command refuses a profile that narrows the cells, corners or supplies, because such a record would lack points that other profiles read. It names its generator, its run, the step in mV, the span and the flavour, and holds one entry for each point with every card and every kind of its polarity, each with ``limit_v`` and ``turned``. ``ranges.load`` refuses a missing file, a file that is not JSON, a missing key, a value of the wrong type, a point recorded twice and a limit on the wrong side of its rail (a lower limit at or above VSS, an upper one at or below VDD), and names the file. ``Ranges.limit`` refuses a point that the record lacks, with the file and the key named. The supply and the temperature are matched to within 10⁻⁶.

A net's range follows from the terminals on it. A device's drain or source on the net gives its diffusion kind, and its gate gives its gate kind (``ranges.terminals``). The low end is the greatest of the lower limits (``nmos_diffusion``, ``pmos_gate``) and the high end the least of the upper limits (``pmos_diffusion``, ``nmos_gate``), so the range is set by the least excursion over every kind on the net. A side without a terminal is unbounded (``ranges.net_range``). Gates count because the NMOS gate turns over first: at R tt an NMOS gate peaks at 1.201 V, below the PMOS source limit of 1.370 V, so a ``pmos_drain`` net that gates an NMOS is bounded by the gate (seventh review K4).

The drain current includes the gate current of the cards' tunnelling model (``igcmod = 1``), which matters at the far end of the gate sweeps. The NMOS drain current reverses past a gate of about 3.4 V, beyond its first peak, which is the one taken. The PMOS gate current stays within a few per cent of its peak from about −1 V to the span's end, so its limit is badly conditioned. At R tt it peaks at −2.951 V at 0.70 V, where the gate already carries 0.33 mA, and at −0.847 V at 0.80 V, and at 0.50 to 0.60 V it does not turn inside the span. The ``pmos_gate`` limit should therefore be read as the excursion to which the card was swept and found still rising, not as a fitted boundary.

``make range-ramp`` (``amquell range-ramp FLAVOUR CORNER``) checks the sweep with a transient of another kind. It ramps the same terminal from its rail over the whole span at 1 V/µs and samples it every 0.25 mV (``linearize``), and the peak of the ramp is found by the same rule. The command fails where the ramp and the sweep differ on whether the current turned or where the ramp's peak lies more than the sweep's step from its limit. It writes a figure of both curves and a table into ``doc/generated/``.

Critical-charge search
----------------------

One ngspice session runs one node, state, output and pulse spec over the whole grid of fanouts and the spec's axis. It runs in ngspice's shared library, the ``libngspice.so`` installed beside the ``ngspice`` program, which ``amquell/ngspice.py`` drives through ``ctypes``. The library loads the OSDI models and the sweep deck ``decks/strike.sp`` once. Before each transient the search sets the fanout, the axis constant and the charge with ``alterparam`` and runs ``reset``, which also evaluates the ``.if (fanout >= k)`` lines of the INVx1 loads again. The search is the function ``search.find`` over one transient at a time, so its rules are tested on a fake oracle without ngspice. At each grid point it runs the following steps.

1. The start is predicted from the points already found, as the table below gives, with a bracket width for each kind of prediction.
2. The ceiling is run first, unless a neighbouring point (the same fanout at the constant before, or the fanout below at the same constant) flipped. The ceiling is the lesser of 200 fC and the charge whose peak current is 1.25 mA, the current ceiling that the ceiling study below sets. The peak of the double exponential is taken in closed form, and that of the three-term form from the same samples and Brent's method as its sign.
3. If the ceiling does not flip, the charge is scanned upward from the start by factors of 2, and only a scan that reaches the ceiling without a flip gives ``no_flip``.
4. Otherwise the charges start·(1 + w) and start/(1 + w) are tried. The step is squared after each try, up to a factor of 2, until one charge flips and the next lower one does not. A bracket that widens upward to the ceiling runs the ceiling, and if that does not flip the point is ``no_flip``. A start at or above the ceiling is tried from below it.
5. The bracket is bisected geometrically until the flipping charge over the highest charge that did not flip is at most 1.01. The flipping charge is the result.
6. A ``no_flip`` point is confirmed once. Charges from the 0.01 fC floor up to the ceiling in steps of √2 are run, and the first that flips is bisected with the step below it as in step 5. Only a scan without a flip leaves the point ``no_flip``.

.. list-table::
   :header-rows: 1

   * - neighbours found
     - start
     - w
   * - none (the first point of a sweep)
     - (C_node + fanout·C_in)·VDD/2 with 0.3 fF and 0.5 fF
     - 10 % (``warm_start``)
   * - the same fanout at shorter constants only
     - Q(τ−1)·(τ/τ−1)^½, or the straight line in log Q and log τ through the two constants before
     - 10 % (``warm_start``)
   * - lower fanouts at this constant
     - the straight line in fanout through the two fanouts below, else Q(f−1, τ)·Q(f, τ−1)/Q(f−1, τ−1), else one added C_in·VDD/2 a fanout
     - 4 % (``fanout_start``)
   * - two fanouts below at this constant and the one before, and Q(f, τ−1)
     - the fanout line at τ times Q(f, τ−1) over the fanout line at τ−1
     - 1 % (``predicted_start``)

The widths come from a replay of the charges of the seven-kind run ``2026-12-20.661b988.63b796d635`` (``doc/results.rst``) through ``search.search_grid`` with a threshold at each recorded charge. The script of that replay was a probe and is not kept. In that replay the median error of the start was 0.65 % for the corrected fanout line, 2.1 % for the plain fanout line, 3.0 % for the product of neighbours and 10 % along τ, and the median cost fell from 8 to 5 transients a point. A threshold flips monotonically, so the replay cannot show a point decided otherwise. The figures of a real run are in ``doc/results.rst``.

A flip is a minimum of a high output below VDD/2, or a maximum of a low output above it. Both are taken from the whole output vector that the library hands back. A transient stops 5 mV past VDD/2 (``stop when``), or once the struck net has left its range (Range exits). A transient that neither crossed nor reached its window end, or that printed an error line, has stopped, and it tells nothing about its charge. The search then goes on below it. From the highest finished charge under the stop that did not flip, or from the floor where there is none, charges are stepped up by √2 while they stay under the stopped charge, and the first flip is bisected as in step 5. A transient that stops during this scan or its bisection becomes the new stop, and the scan starts again under it. Where nothing under the stop flips, the point is ``failed``. Its lower bound is the highest finished charge that did not flip, and its error names the cell, node, state, output, fanout, pulse constant and charge of the stop, with ngspice's error lines. The search brackets are at most a factor of 2 wide, so a stop inside a bracket leaves no step of √2 under it, and such a point is ``failed`` with the bracket's low end as its bound, although a charge above the stop flipped. A ``failed`` point is never a number. More than 16 bracketing steps, more than 12 bisection steps, more scan steps than two whole scans from the floor to the ceiling, more exit steps than two bisections from the floor to the ceiling with the run under each exit (22 at the default limits), or a bracketing charge below the 0.01 fC floor is an error naming the same, and fails the sweep. The time step is the axis constant over 50, but never longer than half the spec's fastest constant (1 ps for both default specs) and never shorter than 0.2 ps. Coarser steps stalled at the pulse onset with "Timestep too small": NAND2xp33 R tt at τf = 200 ps with a 4 ps step, and MAJIxp5 R tt (Y at A=0, B=1, C=0, 200 fC, τf = 100 ps) with a 2 ps step, at 4.56 ps.

The run folder of each sweep holds ``strike.sp``, the circuit at the first grid point with the first fanout and the ceiling charge, its ``.tran`` and a ``.meas`` of the output's extreme. ``ngspice -b strike.sp`` in that folder runs that one charge, and ``q``, ``fanout`` and the axis constant can be changed on its ``.param`` line. The deck includes ``cell.sp`` by its whole path, because the shared library resolved a relative ``.include`` of a later deck against the folder of the first deck it loaded. The library also reads a ``.spiceinit`` of the working folder when it starts, and ``ngSpice_nospiceinit`` crashed ngspice 45, so ``amquell`` refuses to start the library in a folder that holds one.

The scan of step 3 is there because flipping is not monotonic in charge where the ideal source drives a node far past a rail. ``amquell charges`` runs fixed charges on one node. On NAND2xp33 R at tt, net 6 at A=0, B=1 (``nmos_drain``, Y watched, ``dexp``), charges from 0.25 fC up by factors of √2 to the ceiling gave the flips below (``amquell charges NAND2xp33_ASAP7_75t_R tt --net 6 --state "A=0 B=1" --strike nmos_drain --taus 5,10,20 --charges 0.25,0.354,...,32``, run ``2026-12-20.df3801c.8fd1576ceb``, the same marks as run ``2026-12-20.5168cd9.8fd1576ceb``).

.. list-table::
   :header-rows: 1

   * - fanout
     - τf = 5 ps (ceiling 11.5 fC)
     - τf = 10 ps (ceiling 18.7 fC)
     - τf = 20 ps (ceiling 32.3 fC)
   * - 1
     - 0.707 to 11.3 fC
     - 1 to 16 fC
     - 1.41 to 32 fC
   * - 2
     - 1 to 11.3 fC
     - 1 to 16 fC
     - 1.41 to 32 fC
   * - 4
     - 1.41 and 2 fC
     - 1.41 to 8 fC
     - 2 to 32 fC
   * - 8
     - none
     - 2.83 fC
     - 2.83 to 5.66 fC
   * - 16
     - none
     - none
     - 5.66 fC

At fanout 4 and τf = 5 ps Y flips at 1.41 and 2 fC but not from 2.83 fC up to the 11.5 fC ceiling, so a search that trusted the ceiling would call the point ``no_flip``. The windows at fanout 8 and 16 are narrower than a factor of 2. The search of commit 661b988 stepped over the ones at fanout 8, τf = 10 ps, and fanout 16, τf = 20 ps, and reported ``no_flip`` there, and the present search finds them (``doc/results.rst``). The confirmation of step 6 finds every window wider than √2 under a ceiling that does not flip, and a window narrower than √2 can still lie between two of its steps (``amquell:search:ideal_source``). These marks are those of the cards alone, taken before the range. Inside it, at fanout 4 and τf = 5 ps net 6 leaves the range from 1.6 fC, before Y crosses, so there 1.41 fC flips and 2 fC does not count (``tests/test_search.py``).

Range exits
~~~~~~~~~~~

A strike transient counts only while the struck net stays inside the range of the cards on it (The card's range). The net's range is taken over every device terminal that it holds in the cell, and on an output net also over the NMOS and PMOS gates of its INVx1 loads. It is read from ``ranges/<flavour>.json`` at the model file, temperature and supply of the transient, so the supply sweep judges each supply against its own range. A missing record, or one without that point, card or kind of terminal, fails the sweep by name. The bytes of the record of every flavour with critical charge enter the run id.

The transient watches the ``strike`` port of the tapped subcircuit. A second ``stop when`` on that port ends the run once it passes either limit. Separate ``stop`` commands of ngspice act as either one, whereas one command with two ``when`` conditions waits for both (``tests/test_ngspice.py``). The transient leaves the range when the net passes a limit before the output passes VDD/2. Where one time step passes both, the times interpolated within the step decide, and a tie counts as a flip. Each transient keeps the struck net's extreme, the sample farthest from its start up to the crossing, the exit or the window's end.

A transient that leaves the range tells nothing about its charge, and it is never a ``no_flip``, the ceiling transient included. The search then bisects the exit charge geometrically to the search resolution, between the lowest exit and the highest charge that stayed inside (the floor where none did), whether that charge flipped or not. The charge 1 % under the exit is then run. If it flips, the first flip is bisected as in step 5, from the highest charge under it that did not flip. If it does not, the point is confirmed as a ``no_flip`` point is, by a √2 scan from the floor up to that charge. Where nothing flips, the point is ``out_of_range``, with that charge as its lower bound. A √2 scan under a stopped transient would step over the window in which a stack net flips the output before it leaves the range. On NAND2xp33 R tt net 6 at A=0, B=1 (``dexp``, fanout 8, τf = 10 ps) that window runs from 2.28 fC to the exit, and the ceiling transient leaves the range, so the point is found from the exit. A stop under an exit is searched under as above, and an exit under a stop is bisected.

.. list-table::
   :header-rows: 1

   * - field
     - value
   * - ``charge_fc``
     - ``out_of_range``
   * - ``lower_fc``
     - the charge 1 % under the exit, which stayed inside without a flip, or null where the exit lies within 1 % of the floor
   * - ``exit_fc``
     - the least charge that left the range
   * - ``confirmation``
     - ``none found``

An ``out_of_range`` point is never a number. It is written as ``out_of_range`` in the critical-charge, playback and supply CSVs, and the row of the cell's JSON holds an ``out_of_range`` map from grid point to ``lower_fc`` and ``exit_fc``. The least value, the relative SER, playback and the datasheet take it as they take a ``failed`` point with its lower bound, and the flip-present rule counts it as not flipping.

Failed points
~~~~~~~~~~~~~

A grid point whose transients stopped early with no flip below the stop is ``failed``. Its record in the sweep file holds the following fields.

.. list-table::
   :header-rows: 1

   * - field
     - value
   * - ``charge_fc``
     - ``failed``
   * - ``lower_fc``
     - the highest finished charge that did not flip, or null where no charge below the stop finished
   * - ``ceiling_fc``
     - the ceiling of the point
   * - ``error``
     - the first line of the stop's message, naming the cell, node, state, output, fanout, constant and charge

A sweep with failed points finishes, and its job names each of them on standard error. A limit, the floor or bad input still fails the job, which then leaves ``sweep_<n>.failed.json``. A failed point is never a number. Its column of the critical-charge CSV holds ``failed``, and the reader keeps that text as it keeps ``no_flip``. A charge that is neither a positive finite number, ``no_flip``, ``failed`` nor empty makes the reader fail. Each row of the cell's JSON carries a ``failed`` map from grid point to lower bound and error, and ``amquell summary`` and ``amquell report`` list every failed point with both.

The least value of an output pin is written only where every failed point of that pin has a lower bound at or above the least flipping charge of the pin. Otherwise the value is refused, and the reason names the failed point of least bound with its bound and error. A failed point without a lower bound always refuses, as does a failed point on a pin that flips nowhere, because the point may flip anywhere above its bound. The cell's own Liberty and CSV files are still written. The refused pin carries neither ``critical_charge_min`` nor ``critical_charge_pulse``, and a comment in the pin group gives the reason. ``merge-lib`` and ``merge-csv`` leave the cell out and name it with the reason, as they do for a cell that misses playback.

Ceiling study
~~~~~~~~~~~~~

An ideal current source drives a small node far past a rail within picoseconds, and at some charge ngspice stops with "Timestep too small". The current ceiling is therefore set by a study at ff (7nm_FF.pm, 0.77 V, 0 C), the corner with the fastest devices. ``make ceiling-study`` runs every row of every kind in R at fanout 1 and at the shortest constant of each spec (τf = 5 ps, τ1 = 5 ps), with the solver options of every deck. It runs the search of each row at that point, whose first transient is the one at the ceiling, because no neighbouring point exists. Where that transient stops before its window end without a flip, the row is run again at half the current ceiling, at most four times (down to 0.625 mA).

Run ``2026-12-20.521df09.edd7bde0a7`` started from 10 mA, which gives 92.1 fC for ``dexp`` and 190.5 fC for ``physerd`` at the study point.

.. list-table::
   :header-rows: 1

   * - kind
     - rows
     - ceiling transients stopped at 10 mA
     - current ceiling at which every row finished
   * - INVx1
     - 4
     - 0
     - 10 mA
   * - BUFx8
     - 8
     - 2
     - 5 mA
   * - NAND2xp33
     - 10
     - 0
     - 10 mA
   * - AOI22xp5
     - 50
     - 12
     - 2.5 mA
   * - XOR2xp5
     - 22
     - 6
     - 2.5 mA
   * - MAJIxp5
     - 24
     - 4
     - 1.25 mA
   * - FAx1
     - 80
     - 32
     - none: 2 rows stopped at every ceiling tried

Outside FAx1 every stop came at the strike onset, between 4.9 and 9.1 ps with the strike at 5 ps. The row that needed the lowest current ceiling was MAJIxp5 net 10 at A=1, B=0, C=1 with ``physerd`` (``pmos_drain``, 1.25 mA). The default current ceiling is therefore 1.25 mA. At the six axis points it gives ceilings of 11.5, 18.7, 32.3, 71.5, 135.4 and 200 fC for ``dexp`` (the charge ceiling binds at τf = 200 ps) and 23.8, 25.4, 31.6, 52.9, 89.4 and 163.0 fC for ``physerd``. A node that needs more than its ceiling is ``no_flip``, which is a lower bound and not a missing value.

In FAx1 strikes on CON and on internal nets watched at SN also stopped later, up to 55 ps, with ngspice naming a gate node that the struck net drives (``x1.n_m0_g`` for CON at A=0, B=0, CI=1). Five FAx1 rows still stop at 1.25 mA: net 14 at A=0, B=1, CI=1 with ``physerd`` and net 13 at A=1, B=0, CI=1 with ``dexp`` (``nmos_drain``, watched at SN) at every ceiling down to 0.625 mA, and nets 16 and 17 at A=0, B=1, CI=0 and net 14 at A=1, B=0, CI=1, which finished at 0.625 mA. In two more rows (CON at A=0, B=0, CI=0, watched at SN) the ceiling finished at 10 mA and a transient below it stopped, at 18.2 fC with ``dexp`` and at 33.4 fC with ``physerd``. The study runs the shortest constants only. At tt six FAx1 sweeps stopped at constants up to 100 ps as well (``doc/results.rst``). FAx1 therefore stands in ``signoff/pending`` with these rows.

With strike transients judged inside the cards' range, a ceiling transient that drives its net past the range ends there and is not a stop, so the study was run again at 1.25 and at 10 mA. At 1.25 mA one ceiling transient of the 1 782 rows still stops, and at 10 mA 40 do, all with ``physerd`` at the strike onset. The ceiling stays at 1.25 mA until a whole study at 2.5 mA, the highest ceiling that both the CI sample's playback and the halved rows allow, shows no stop (``doc/results.rst``, "The current ceiling inside the range").

Playback and grid refinement
----------------------------

The critical-charge table is read between its grid points by interpolating log Qcrit bilinearly in log τ and log fanout. The QA rule ``playback`` checks that reading at points off the grid. At each playback point a fresh search, with the same deck, search function and limits as the table, runs in a run folder of its own (``build/runs/.../playback_<n>_<pass>``), and its result is compared with the table. The figure is

    \|Q_fresh − Q_table\| / max(0.05·Q_fresh, 0.1 fC)

and a point agrees when it is at most 1.

Playback points follow a fixed rule of ``[playback]`` in ``amquell.toml``, so they are the same on every run of one grid. In the pulse constant each interval of a spec's axis holds one point, at 0.4 of the interval's length in log τ. That is off the log midpoint that refinement adds, and the configuration refuses a share within 0.01 of 0.5. In load each interval holds the whole fanout nearest its arithmetic middle, which is 3, 6 and 12 on the default fanouts 1, 2, 4, 8 and 16. The deck loads whole INVx1 cells, so a load between two whole fanouts is never simulated and never read from the table. An interval with no whole fanout inside it, such as (1, 2), is therefore exact at every load that the deck can make, and it takes no load playback. Where no load interval of a grid holds a whole fanout, the points take the grid's last fanout. A fanout that is not whole, a point on a grid value and a point outside the grid are refused.

A cell of a row's grid is a pulse interval together with a load interval that holds a whole fanout. Each searched row is played back at one point in every cell, T × F points where T and F are the numbers of pulse and load intervals that hold a point, so a bend of the table inside any one cell is seen, the last cell of both axes included. The default grid has 15 cells, and its points are fanouts 3, 6 and 12, each at τ of 6.60, 13.2, 28.9, 66.0 and 132 ps. The points are ordered by load interval and then by pulse interval, which is the column order of ``<cell>.playback.csv``.

The fresh search at a point whose four surrounding grid points flipped starts from the table value with the 10 % bracket of ``warm_start``, as a grid point starts from a flipping neighbour. Where a surrounding grid point is ``no_flip``, it starts from the capacitance estimate of a first grid point and runs its ceiling first.

A ``no_flip`` value is a lower bound at its own ceiling, in the table and in a fresh search alike. Where a surrounding grid point is ``no_flip``, the table value is interpolated with its ceiling in place of a charge, and the result is a lower bound. The figures then read as follows.

.. list-table::
   :header-rows: 1

   * - table
     - fresh result
     - figure
   * - a value
     - a charge
     - \|Q_fresh − Q_table\| / max(0.05·Q_fresh, 0.1 fC)
   * - a bound
     - a charge
     - max(0, Q_table − Q_fresh) / max(0.05·Q_fresh, 0.1 fC), so a flip at or above the bound agrees
   * - a value
     - ``no_flip`` at ceiling C
     - max(0, C − Q_table) / max(0.05·C, 0.1 fC), so the table must not lie below the fresh bound
   * - a bound
     - ``no_flip``
     - 0

A ``failed`` or ``out_of_range`` grid point is a lower bound at its ``lower_fc``, as a ``no_flip`` point is at its ceiling, and a fresh ``out_of_range`` result is judged as a fresh ``failed`` one in the table below. A failed point without a lower bound gives the table no value at the playback points whose interpolation weighs it. Such a point is a miss, noted with the failed grid point and its error, and the fresh search still runs there so that its result is kept. A fresh search that comes back ``failed`` with a lower bound L meets a table bound as a fresh flip at L would. A fresh search goes on under a stop as a grid point does, so it comes back with a value, ``no_flip`` or ``failed``.

.. list-table::
   :header-rows: 1

   * - table
     - fresh result
     - figure
   * - a bound
     - ``failed`` with lower bound L
     - max(0, Q_table − L) / max(0.05·L, 0.1 fC)
   * - a value
     - ``failed``
     - none, a miss noted with the fresh error
   * - any
     - ``failed`` without a lower bound
     - none, a miss noted with the fresh error
   * - none (a weighted ``failed`` corner without a lower bound)
     - any
     - none, a miss noted with that corner's error

A point without a figure ranks above every figure and is never a value. Such a miss refines the grid as any other does, although the failed grid point stays in the refined grid.

Each miss refines the cell's grid. The pulse interval of the missed point gains its log midpoint on that spec's axis, and its load interval gains the whole fanout nearest its log midpoint that is not the playback fanout. An interval whose only whole fanout is the playback fanout (3 in (2, 4)) takes that fanout into the grid, and its two halves need no load playback afterwards. The fanout axis is shared by the specs of a cell, so a new fanout is searched on every row. Each row is then searched at its new grid points, starting from the points it already holds with the warm start of the grid search, and played back in every cell of the new grid. The points of the split cells lie inside the new intervals and never on a grid value. A cell that was not split keeps its point, and a point whose table value is unchanged from the pass before is the same search, so its result is carried over. A grid refined in every cell once has 30 cells a row. Refined twice it would have 80 (fanouts 1, 2, 3, 4, 5, 7, 8, 10, 11, 14 and 16, and 21 constants), and for the 80 searched rows of FAx1 with both pulse specs its playback CSV would take 60 700 bytes, over the 50 KB limit of the writers, so the cell command would fail (``tests/test_playback.py::test_widest_playback_file_stays_under_the_limit``, an expected failure). A cell whose surrounding points are partly ``no_flip`` is not refined unless a point misses.

``[playback] passes`` bounds the number of refinements. It is 1. With a point in every cell, a second pass on the CI sample (run ``2026-12-21.28df701.da8547dffe``, two passes) took 3 527 s of job time, against 1 346 s for the first and 327 s for pass 0, and cleared no miss: NAND2xp33 R tt missed at 6, 7 and 10 of 150, 320 and 575 points after passes 0, 1 and 2, every miss on net 6 at A=0, B=1 (``amquell:search:ideal_source``), and was left out after the last. A row that still misses after the last pass is listed in the cell's JSON by node, state, strike, output, pulse and point with its figure, and ``merge-lib`` and ``merge-csv`` leave the cell out of the merged library and CSV with a message that names its worst miss. Where every cell of a merged file is left out, that file is not written, and an earlier one is removed. The QA rule fails a row that misses in a cell of its merged library, and a cell that is left out but not named in ``signoff/pending`` as ``NAME:liberty:CELL/CORNER/present``. A row of a left-out, listed cell is printed as a listed miss, which fails no gate. A cell with a refused least value (Failed points) is judged the same way by the QA rule ``failed point``, one finding per refused pin, which prints the reason with the failed point's error.

``make`` runs one job for each searched row and pass (``amquell playback CELL CORNER N PASS``) and one for each refinement of a cell (``amquell grid CELL CORNER PASS``). A pass whose grid did not change carries every point over without loading ngspice. The per-cell file ``<cell>.playback.csv`` holds a line per row and a column per playback point with the fresh value. The table values, figures and transient counts are in the cell's JSON. ``amquell point CELL CORNER N --fanout F --tau T`` plays back one row of a built cell at a point chosen by hand.

Timing
------

Each arc and side state is characterised over the cell's own kit index, read from the index lines of its shipped tables. An ideal source drives the input with the library's own driver waveform of that edge (Input edge), and the output drives an ideal capacitor at the index load. Delay runs from 50 % of the input to 50 % of the output, and transition from 10 to 90 %, as the shipped header sets. The time step is the lesser of ramp/20 and the greater of 0.25 ps and 0.05 ps per fF of load, where ramp is the length of a straight ramp of the same slew (slew/0.8). A run may stop once the input has passed its last slew threshold and the output its own. A measure that fails is an error naming the arc, edge, slew and load.

The grid is then checked at the midpoint of every interval in each axis and at the centre of every grid cell. Where bilinear interpolation is off by more than 5 % and more than 2 ps, the midpoint joins that axis, for up to two passes. Every kit point stays in the index.

The CI sample does not run these checks. A developer run of the profile ``six_r`` refines every arc of the six kinds in R at tt, ff and ss, and ``amquell index`` records the final index of each arc, with the run of its arc file, in ``index/six_r.json``, which is committed. The profile ``sample`` names that file in ``timing_index``, so each arc is characterised on exactly its recorded index, without check points. On the 7 × 7 kit grid this is 49 points, each with both input edges, against 169 with the checks of one pass. An arc that the file does not list, a garbled file and an index without every kit point of the arc are errors that name the arc. The interpolation error of the sample's tables is therefore checked only in the run that recorded the index, and a change to the arc deck, the models or the thresholds needs a new developer run and a new index.

Input edge
~~~~~~~~~~

Two input edges are built, and ``edge`` in ``[timing]`` of ``amquell.toml`` (or a profile) chooses one. Either is written into the library as two driver waveforms, one for rising and one for falling inputs, and the arc deck drives exactly what the written table gives.

.. list-table::
   :header-rows: 1

   * - ``edge``
     - waveforms
     - shape
   * - ``ramp`` (default)
     - ``amquell_ramp:rise``, ``amquell_ramp:fall``
     - a straight ramp, written at the shares 0 and 1 of the swing, whose whole length is the slew over the share between the slew thresholds (slew/0.8)
   * - ``recorded``
     - ``amquell_predriver_<corner>:rise``, ``amquell_predriver_<corner>:fall``
     - the project's own pre-driver edge of that corner and direction, scaled in time to each slew

The pre-driver edges come from ``decks/driver.sp`` (``make edges``, which runs ``amquell edges``). A straight ramp of 20 ps (10 to 90 %) drives a chain of two INVx1 R cells, and the output of the second is recorded. Every inverter of the chain drives four INVx1 inputs, and each of those loads drives four more, two stages deep. The loads carry loads of their own, because loads with open outputs switch so fast that their Miller charge stalls the recorded edge. In a probe with open outputs at tt (run ``2026-12-20.5547451+.9afd923778``, not kept) the rising edge took 4.9 ps to pass from 0.60 to 0.65 of the swing, against 1.9 ps from 0.55 to 0.60. The rising input of the chain gives the rising edge and the falling input the falling one, because the pull-up and the pull-down of the pre-driver differ. Each run measures the first crossing of 23 shares of the swing (0, 0.02, 0.05, every 0.05 from 0.1 to 0.9, 0.95, 0.98 and 1, with the header's thresholds added where they are not among them) with a time step of 0.02 ps. The edge only nears its rails, so shares 0 and 1 stand at its crossings of 0.5 % and 99.5 %. ``edges/<corner>.csv`` holds these times with the run and the corner's model file, supply and temperature, and the reader refuses a table of another corner, a garbled line, shares that do not rise from 0 to 1 and times that do not rise.

The recorded edges are slower than the smallest index slew: their 10 to 90 % times are 29.2 ps rising and 21.9 ps falling at tt, 21.2 and 17.2 ps at ff, and 45.3 and 32.4 ps at ss (run ``2026-12-20.8560384.89441fb8e9``), against 5 ps. Each edge is therefore used as a shape. Its time from share 0 is divided by its own time between the slew thresholds of its direction (10 and 90 % of VDD) and multiplied by the slew times ``slew_derate_from_library``, at each slew of the kit's own waveform index (5 to 320 ps, its index line only), so each row of the table spans exactly its slew between the thresholds. The values are rounded as the library prints them (four significant digits).

The arc deck reads the table back as a timer reads it. At the arc's slew each share's time is interpolated linearly between the two index slews around it, or extrapolated along the last interval beyond the index, and the PWL source runs through those times from the rail that the edge leaves. This holds at the kit's slews and at every refined or checked slew between them. For the ramp the two points give the ramp of earlier runs to the last digit of the deck.

Pin capacitance is the charge delivered by the ideal source over a 25 ps rising and falling edge, divided by VDD, with the side inputs of the pin's first arc and the output loaded at the middle of its load index.

Liberty
-------

Units and thresholds come from the shipped header of the cell's family, flavour and corner (INVBUF, SIMPLE or AO), and ``nom_*``, ``voltage_map`` and the operating conditions from the corner. Each distinct index pair has its own ``lu_table_template``, named from a digest of its values, and tables leave their index lines out. The two driver waveforms of the input edge are ``normalized_driver_waveform`` groups named by ``driver_waveform_name``, and every input pin names them with ``driver_waveform_rise`` and ``driver_waveform_fall``. Each holds the time at every share of the swing (``normalized_voltage`` from 0 to 1, for a falling edge too) at every slew. The waveforms' template is an ``lu_table_template`` with ``input_net_transition`` and ``normalized_voltage``, because OpenSTA 3.1.0 looks a waveform's template up among those and warns of a ``normalized_driver_waveform_template`` group as a template not found. The library's comment names the edge too, and for recorded edges the table and the run that recorded them.

The merge reads every library-level item of each cell file. The header attributes and the operating conditions must be the same in every file. Each template and each waveform is written once, templates first, then the waveforms (rising before falling), then the cells. Two files holding a template or a waveform of one name with other contents, a file without a waveform that another file holds, a waveform or table whose template no file holds, a pin naming a waveform that no file holds, and any other library-level group are errors that name the group and the files. ``max_capacitance`` of an output is the least final load among its own tables. ``critical_charge_min`` is the least critical charge over every flipping row of the pin, and ``critical_charge_pulse`` names the pulse spec of that row. A pin whose least value a failed point refuses carries neither attribute, and a comment in its pin group gives the reason (Failed points).

Relative SER
------------

Each cell with critical charge gets a relative soft-error rate in the Hazucha and Svensson form, mapped from critical charge and summed over the sensitive nodes as the UPC thesis does (Analysis of Soft Error Rates for future technologies, sections 5.3 and 5.6):

N = F · Σ_states w · Σ_nodes A · exp(−Qcrit / Qs)

The figure is computed by ``amquell/ser.py`` at every pulse spec, pulse constant and fanout of the cell's last playback grid. The thesis's constant (2.2·10⁻⁵) is left out, so the unit is µm² of drain area times the relative flux, and every output calls the figure relative.

.. list-table::
   :header-rows: 1

   * - term
     - value
   * - F
     - ``relative_flux`` of ``[ser]``
   * - w
     - 1 / the number of input states of the cell, the same for every state
   * - node
     - one strike of the CSV rows: input state, net and strike kind
   * - A
     - the drain area of the struck junction, as the strike rows carry it ("States and sensitive junctions")
   * - Qcrit
     - the node's critical charge at that grid point; a node that two outputs watch counts once, at the lesser of its charges
   * - Qs
     - ``qs_fc.nmos_drain`` for an ``nmos_drain`` strike, ``qs_fc.pmos_drain`` for a ``pmos_drain`` strike

The NMOS-drain and PMOS-drain parts are reported apart and summed. A ``no_flip``, ``failed`` or ``out_of_range`` point never enters the sum. Because the ideal source can flip a node in a window narrower than the √2 steps of the confirmation scan (``amquell:search:ideal_source``), such a point bounds its node only at the search floor. The bound printed beside the sum takes each node with a ``no_flip``, ``failed`` or ``out_of_range`` point at A · exp(−floor / Qs) and every other node as in the sum, and the number of nodes so taken is printed with it. With the 0.01 fC floor such a node counts at nearly its whole weighted area, so the bound is loose wherever it differs from the sum.

Qs and F belong to the user's process and site. ``[ser]`` of ``amquell.toml`` holds example values (Qs of 1.0 fC for NMOS and 1.2 fC for PMOS drains, F = 1) with ``example = true``, and a run on them says so in the SER CSV and in the Liberty header. The configuration refuses a missing ``[ser]``, a Qs that is not a positive number, a missing or unknown strike kind and a flux that is not positive, each by its key.

The SER CSV of a cell (``<cell>.ser.csv``) opens with the shared fields of the critical-charge CSV, the two Qs, the flux and the example flag, then a unit line. Each row gives the pulse spec, the constant, the fanout, the NMOS and PMOS parts, the total, the bound and the number of bounded nodes, to four significant figures. ``make`` merges the files of the cells that stand in the merged library into ``build/ser.csv`` and refuses files whose Qs, flux or example flag differ. The Liberty cell carries ``relative_ser_<spec>``, the total at fanout 1 and the shortest constant of each spec, declared with ``define`` beside ``critical_charge_min``. The library strings ``relative_ser_unit`` and ``relative_ser_basis`` give the unit and the point, Qs and flux of the figures.

Supply sweep
------------

The datasheet plots critical charge against supply. For every cell with critical charge at the corner of ``[datasheet]`` (tt), ``amquell supply`` takes the row of least critical charge of each output from the last playback pass, that is its input state, struck net and strike kind. It searches that node, watched at that output, at each supply of ``supplies_v`` (0.50 to 0.80 V in steps of 0.05 V) with every pulse spec at each of its constants and at the one fanout ``fanout`` (4). Only VDD is replaced, for the cell, its INVx1 loads and the input levels. The corner's model file and temperature stay, and the search and its limits are those of the table. The struck net is judged against its range at each supply. The input states, levels and cones come from the operating points at the corner's own supply. An output whose least value is refused is not swept, and the record gives its reason. A sweep that ends in an error is kept as ``failed`` points that carry the error, the job writes ``supply.failed.json`` in place of ``supply.json``, and it fails.

The cell command copies the record into the cell's JSON under ``supply`` and writes ``<cell>.supply.csv``. Its first line gives the shared fields (cell, flavour, corner, models, temp, extrapolated, fanout, the axis of each spec and the run), and its columns are output, state, node, strike, pulse, vdd, tau_ps and charge_fc, the charge printed to four significant figures or as ``no_flip``, ``failed`` or ``out_of_range``. A record made with other ``[datasheet]`` settings or on another node than the least value is refused. Each row of the record must hold exactly one point at every supply of ``supplies_v`` and every constant of its spec, and a missing, doubled or extra point is refused with its supply and constant. These rows belong to the datasheet only and enter no Liberty file.

Datasheet
---------

``amquell datasheet`` (``make datasheet``) draws one A4 page per cell and flavour with matplotlib into ``build/datasheet/<cell>.pdf``, a vector PDF in the PDF core fonts, and the book of all pages into ``build/datasheet/book.pdf``. A page at or over 51 200 bytes is refused. Each page holds:

.. list-table::
   :header-rows: 1

   * - part
     - content
   * - pulse plot
     - critical charge against pulse constant at the ``[datasheet]`` corner, one curve per fanout and spec, on each output's least row
   * - supply plot
     - critical charge against VDD from the supply sweep, one curve per constant and spec; a ``no_flip`` or ``failed`` point is a hollow marker on the top edge with its own legend entry, never a value
   * - fanout plot
     - the least critical charge of each output over every searched row against fanout, at the shortest constant of each spec, one curve per corner of the build
   * - strike kinds
     - the least critical charge of ``nmos_drain`` and ``pmos_drain`` strikes apart, with state, node, pulse and fanout, and the relative SER parts beside them where they are built
   * - corner table
     - minimum, maximum and average critical charge per corner over every searched row and grid point of the cell's CSV as printed, with the counts of values, ``no_flip`` and ``failed`` points and that of ``out_of_range`` points in the note, laid out as the 6T cell table of the UPC thesis (Analysis of Soft Error Rates for future technologies, section 8.1, Table 8.1)

Every corner of ``[corners]`` has a row, and one without a value says why (not in the profile, outside the charge scope, or not in the build). The page names its runs, and the example-value note where the SER used the example ``[ser]``.

Each row of the corner table is read over the grid of its own pulse spec, the spec's constants times the fanouts of the last playback pass as the cell JSON gives them. Refinement adds constants to one spec only, so the CSV has columns that the rows of the other spec leave empty. An empty cell on a row's own grid, a value off it, and a CSV of another run than the cell JSON are refused. A cell JSON without a key that the page reads is refused with the file and the place of the key (``rows[1].charges``).

The columns of every table are sized from their text. Each text is measured in the PDF core font and in matplotlib's raster font (DejaVu Sans), whichever is wider, because a rendering of the page may take either. A table is set at 6.5 pt where every cell fits on one line, else at the largest size down to 5 pt where only the headings must be broken at spaces. Below that the widest columns are narrowed and their cells broken at spaces, and a word wider than its column is cut between letters. Where the strike and SER tables would reach the corner table, the page is refused.

Trends
------

The thesis finds critical charge rising with supply and with fanout (Analysis of Soft Error Rates for future technologies, sections 9.2 and 9.4). ``make qa`` prints, for each output of each cell with critical charge, the sign of dQcrit/dVDD over the supply sweep and of dQcrit/dfanout over the grid as findings that neither pass nor miss. Each interval between neighbouring supplies or fanouts rises, falls, or is flat where the two charges lie within the search resolution (1.01) of each other, because each charge is the top of a bracket of that width. The summary finding counts the intervals of each kind. An interval whose sign is not the thesis's is a finding of its own that names the node, pulse, constant, both ends and both charges. An interval with a ``no_flip`` or ``failed`` end is left out and named. A cell at the ``[datasheet]`` corner without a supply record is a miss, and so is a record that lacks a point at some supply and constant, with both named, so that no interval spans the gap.

Rules on the written files
--------------------------

``make qa`` reads back every written cell file of the build (Liberty, critical-charge CSV, playback CSV and SER CSV, the Liberty file alone outside the charge scope):

.. list-table::
   :header-rows: 1

   * - rule
     - passes when
   * - least value
     - ``critical_charge_min`` of each output pin, printed to four significant figures, equals the least charge of that pin's searched rows in the CSV as written
   * - file size
     - the file exists and is under 51 200 bytes (50 × 1024), the writers' own limit
   * - temperature
     - a file of a corner outside −40 to 125 C says ``extrapolated`` (the Liberty comment, ``extrapolated=yes`` in a CSV), and a file inside says nothing of the kind

A pin without ``critical_charge_min`` misses the least-value rule. Where its cell is left out of the merged library for a refused least value and named in ``signoff/pending``, the miss is listed and fails no gate, as for playback.

Flavour runs
------------

The first set is characterised and signed off one flavour at a time (profiles ``run_r``, ``run_l`` and ``run_sl``): the six kinds other than FAx1 at tt, ff and ss, timing with refinement on the ramp edge, pin capacitance, critical charge with ``dexp`` over the default grid with playback, the relative SER and the supply sweep. ``make PROFILE=run_r BUILD=build/run_r`` builds it, ``make PROFILE=run_r BUILD=build/run_r datasheet`` draws its pages, and ``signoff run signoff/run_r.toml`` judges its three libraries. That configuration lists all seven R cells, so FAx1, which is not characterised, stands open under its own pending rows.

Every job runs through ``amquell job``, which keeps the job log and prints the progress line (README). The parallel efficiency of a run is the sum of its job times over its wall time times the cores, from that log (``amquell jobs``).

``make histogram`` reads the reference tables that ``signoff`` leaves, ``models/reference.<corner>.csv``, with the error of every delay and slew point against the kit's own table of that corner. It draws the signed error of delay and of slew, the three corners overlaid, and writes a table of the median, the 90th percentile and the worst magnitude per corner, with the point of the worst. The number of points of each corner and the cell whose median error is greatest must equal those that ``signoff`` reports. No own or kit value in the tables of the CI sample's sign-off has more than six significant figures. A printed value is therefore taken to stand for any value within half a unit in its sixth figure, the most by which the value that ``signoff`` compared can differ from it. Each point's error magnitude therefore lies in a range, and every order statistic of the magnitudes, the mean of the two middle values of an even count included, lies between that of the least and that of the greatest ends. The median of each corner that ``signoff`` reports must lie in that range of the median, and the median of the furthest cell in its own range widened by half a unit in the last decimal that ``signoff`` printed. Otherwise the command fails.

``amquell corners`` gives, per cell and output, the least critical charge and the relative SER at ss, tt and ff. More supply and faster devices give more restoring current, so the charge is expected to rise from ss to tt to ff. An output in another order is named with the state, node, pulse and grid point of its least charge at each corner, as a finding and not a miss.

Mapping
-------

A written library must map a design. ``amquell map`` (``make mapping``) synthesises the design of ``[paths]`` in ``amquell.toml``, the 8-bit ripple-carry adder ``tests/cases/designs/adder8.v``, with ``sta/map.ys`` onto each merged library of each corner: ``synth -noabc``, then the generic ``abc`` step and ``opt -fast`` that ``synth`` itself would run, then ``abc -liberty`` with an explicit script, ``opt_clean``, ``check -assert``, ``stat -liberty`` and ``write_verilog -noattr -noexpr``. The mapped netlist goes to ``build/mapping/<corner>/<library>/adder8.v``. The run fails where Yosys or ABC stops, with their message and the design and library named, and where the netlist holds a cell that is not in the library, an internal Yosys cell or logic left in an ``assign``. The area that ``stat -liberty`` prints must equal the sum of the areas of the netlist's cells within 1e-6 µm², and ``sta/equiv.ys`` must prove the netlist equal to the design in a SAT miter that reads each cell as the function that the library gives it. The same is then done with each cell of the library left out in turn, as the design review (R9) asks. Each mapping is a finding in ``build/mapping/summary.txt``.

Yosys 0.69's own ABC script ends in the ``&nf`` mapper. On this machine it mapped the whole libraries, but it stopped with "ABC failed with status B" (a segmentation fault) on the ff library of the six kinds without BUFx8 and without INVx1, and with "ABC failed with status 6" (a failed assertion in ``giaNf.c``) without NAND2xp33. ``sta/map.ys`` therefore gives ABC the script ``strash; &get -n; &fraig -x; &put; scorr; dc2; dretime; strash; dch -f; map``, which ends in the supergate mapper ``map``. That mapper stops with "Please make sure that the supergate library has equivalents of AND2 or NAND2" on a library with no two-input AND, NAND, OR or NOR, and it cannot use AOI22xp5 or MAJIxp5 for them. On a library without an inverter it warns that it "cannot detect the invertor gate" and writes a netlist that is not the design, which the miter finds (a 28-cell netlist of the seven kinds without INVx1, ``tests/cases/mapping/adder8_without_inverter.v``). Such a library is therefore given to ABC with a stand-in inverter of one input, ``amquell_inverter_stand_in``, which has the area of the least two-input cell that inverts when its inputs are tied together (NAND2xp33 or NOR2xp33). After ABC, ``techmap`` with ``sta/stand_in.v`` replaces each stand-in by that cell with both inputs on its net, so the netlist holds only cells of the library, and the area check and the miter run on it as on any other. ABC also refuses a library of fewer than three cells. ABC keeps its scratch files and a cache of converted libraries under ``TMPDIR``, and the cache failed once when two runs shared ``/tmp`` ("failed to rename ... falling back to liberty format"), so every run is given a ``TMPDIR`` of its own inside its run folder. That folder is emptied before each run, because the cache is keyed on the library's path and its modification time in whole seconds.

Without ``-exe``, Yosys 0.69 starts one ``yosys-abc -s``, types ``source <script>`` into its readline prompt through a pipe and waits for the echo that ends the script. With ``TERM`` unset or ``dumb`` and a run folder of about 120 characters, the adder's map stalled there with both processes idle, in the clean-clone CI of commit c9c9f3a and on this machine (sixth review H2). Readline on a dumb terminal likely scrolls a command line that is longer than the screen instead of printing it, which was not traced in ABC's code. Both ``abc`` steps of ``sta/map.ys`` therefore name ABC with ``-exe``, and Yosys 0.69 then runs ``yosys-abc -s -f <script>`` as a process of its own on the script file, with its input from ``/dev/null``, so ABC shows no prompt and nothing is read back from one.

ABC could also run wholly outside Yosys, on a BLIF netlist that Yosys writes after ``synth -noabc``. On ``tests/cases/mapping/seven_r.lib`` that gave 32 cells (8 INVx1, 8 MAJIxp5, 16 XOR2xp5, 3.26592 µm² by the library's areas) against 39 cells and 3.48462 µm² from Yosys's abc pass, and running the generic step as an ABC process of its own as well gave the same 32 cells. The likely cause is that ABC's result depends on the order in which the nodes reach it. The mapping therefore keeps the abc pass, which writes and reads back the netlists as before. ``tests/cases/mapping/abc_pass.json`` holds the cells and the area that the prompt-driven flow of commit c9c9f3a gave on each library of ``tests/cases/mapping``, whole and with each cell left out (21 maps, written by ``record_abc_pass.py`` in the same folder), and ``tests/test_mapping.py`` requires the same of the present flow, together with a map into a folder path of at least 120 characters with ``TERM`` unset, ``dumb`` and ``xterm``. All 21 agree: 14 map onto the same cells with the same area, and 7 stop with the same ABC message.

Each Yosys and OpenSTA run that ``amquell`` starts (the map, the miter, the STA run of the timed paths and the OpenSTA reads of ``tests/conftest.py``) runs in a process group of its own under the bound of its tool. Past the bound the whole group, ABC included, is killed, and the run fails with an error that names the tool, its command line, its folder and how long it ran. A time-out fails the job. It is never a finding, so no listed miss can excuse it, and it is never retried. The R flavour run ran neither tool, and the CI run of commit ec94c9e records its mapping only as a whole, 48 Yosys runs in 16 s. The bounds therefore rest on runs timed on this machine:

.. list-table::
   :header-rows: 1

   * - tool
     - bound
     - longest run timed
     - that run
   * - Yosys
     - 60 s
     - 0.54 s
     - the map of the adder onto the kit's SIMPLE RVT TT library (56 cells, 2.3 MB)
   * - OpenSTA
     - 60 s
     - 0.30 s
     - the path run of ``tests/cases/designs/multiplier4.v`` on ``tests/cases/paths/sample_r_tt.lib``, 100 paths an endpoint (the longest of 21 runs at commit 943a751; the 39-cell adder on the kit's INVBUF and SIMPLE RVT TT libraries took 0.24 s)

A map onto ``seven_r.lib`` took 0.24 to 0.40 s (median 0.37 s over 20), as it did with the prompt-driven flow (median 0.33 s), and the OpenSTA run of ``tests/cases/paths`` took at most 0.07 s.

Timed paths
-----------

A library is judged by a timer over whole paths as well as arc by arc. ``amquell paths`` (``make paths``) times the mapped design of ``[paths]`` with OpenSTA at each corner and simulates the same path in ngspice from the kit's cell netlists. The design is the 8-bit ripple-carry adder ``tests/cases/designs/adder8.v``, mapped as described under Mapping. Two more designs of the project's own in that folder are timed by the tests: the 8-bit magnitude comparator ``comparator8.v``, whose worst paths have six to eight stages, and the 4-bit multiplier ``multiplier4.v``, whose longest paths in STA are false. Its signed form ``multiplier4_signed.v`` is mapped for the tests of the netlist reader.

OpenSTA reads the merged library and the mapped netlist with ``sta/paths.tcl``, under the bound given under Mapping. There are no wire parasitics. A virtual clock with zero input and output delays gives every path from an input to an output a start and an end, every input has a transition of ``input_transition_ps`` (20 ps) and every output a load of ``output_load_ff`` (2.88 fF). ``report_checks`` prints the 100 longest paths to each endpoint (``-endpoint_path_count``) with the slew and load of every pin. ``-unique_paths_to_endpoint`` is not given, so a path through the same pins with other edges is reported as a path of its own, because it can make an edge at every stage where the worst one does not. The report is read line by line, and a line that is neither a known clock line nor a port or pin line fails, as do a time that is not the sum of the one before and the line's delay, an input pin not followed by an output of the same instance, more paths to an endpoint than were asked for, and a report with no path. Each stage's input must lie on the net that the stage before it drives in the mapped netlist, so a stage missing from the report fails too. A path from an input port straight to an output port has no stage and is never the long path.

Yosys writes the ports of a signed design as ``input signed`` and ``output signed``. The sign means nothing to a netlist of cells, so the netlist reader drops it. OpenSTA 3.1.0 stops with a syntax error on such a port, so it is given a copy of the netlist without the word. A netlist with an undriven bit (an ``x`` or ``z`` in a constant, which Yosys writes for an output bit that no cell drives) fails with the file and the net named.

STA is topological. It adds up the arc delays along a path and never asks whether an input vector makes the path switch, so its longest path can be false. The long path is therefore the longest reported path that makes one edge at every stage, as checked below for side inputs driven from the path. Every reported path above it is false, and the summary and ``report.json`` list each one with its STA delay, the first stage at which it has no edge of its own and the side input that takes the edge away. A false path is never timed and never passes. The gate fails by name where no reported path makes one edge at every stage, where the longest that does has fewer than five stages, and where an endpoint has all 100 of its reported paths above the long path, because a longer path that makes an edge at every stage could then be left unreported. The longest three-stage path that makes one edge at every stage is reported beside the long path as a figure, with the false three-stage paths above it. Where the report holds no such path, the report and the summary say so, and the gate runs on the long path alone.

On the CI sample's tt library (``tests/cases/paths/sample_r_tt.lib``), the multiplier's 156 longest reported paths, from 347.777 ps down, are all false at the MAJIxp5 ``_104_``, and its long path is b[2] falling to product[7], 11 stages and 311.907 ps in STA (``tests/test_paths.py``). At 50 paths to an endpoint, product[5] to product[7] have all of theirs above the longest path that makes an edge at every stage, and the gate fails.

The path deck (``decks/path.sp``) is written from the report and the netlist:

.. list-table::
   :header-rows: 1

   * - part
     - in the deck
   * - stage
     - the kit cell of the mapped instance, its input on the previous stage's output
   * - side inputs of a stage
     - tied to VDD or VSS at the levels of the timing group that STA took, or, where a net of the path drives the side input, connected to that net's node as in the mapped netlist
   * - readers of a stage output
     - every other input pin on that net in the mapped netlist, as a whole kit cell whose other inputs are tied at the levels of that pin's first timing group, the levels of its capacitance run, and whose output drives a capacitor of the load that STA gives its net (the library capacitance of every pin on it, and ``output_load_ff`` at a port)
   * - end of the path, and any path net that is also a port
     - a capacitor of ``output_load_ff``
   * - input
     - the library's ``normalized_driver_waveform`` of the start edge at the input transition, read as the arc deck reads it
   * - measures
     - the time at which the input and each stage output cross their thresholds (``input_threshold_pct`` and ``output_threshold_pct``, 50 %)

OpenSTA takes the greatest delay over the timing groups of an arc that give the stage's edges, and it does not report which group that was. The deck must hold the side inputs of that group, so each group whose sense allows the two edges is looked up at the stage's slew and load, bilinearly in its interval and carried on linearly past the table's ends as OpenSTA does, and the group whose delay equals STA's is taken. The match must be within 0.01 ps, with no part that grows with the delay, because STA prints delay, slew and load to four decimals: the printed delay is off by up to 5·10⁻⁵ ps, and the lookup at the printed slew and load by up to 5·10⁻⁵ times the table's slopes in ps/ps and ps/fF, which stays below 0.01 ps in all while the load slope is under 190 ps/fF. A group written without ``when`` has one set of side levels that sensitizes it, found from the pin's function. Where the nearest group misses by more, or where a group without ``when`` has more than one such set, the run fails.

The gate compares the whole delay of the long path, STA against ngspice, (STA − ngspice)/ngspice, and fails beyond ±10 % with the path, each stage and both figures. The error of each stage and the three-stage path are figures beside it. The input source is ideal, so readers of the start net are left out.

A side input can be driven from the path itself, the start net included, where the path reconverges (as in the partial-product adders of a multiplier). The deck connects such a side input to the node of its net, so the side input moves during the path's transition, and the stage's delay in ngspice can then differ from STA's figure for the single arc, which holds the side input at its group's level. The whole-path 10 % gate still applies, and the report marks the stage ("side input B from the path") in its table and in the path's line. The stage must still make one edge of its own at its input's edge, so two conditions are checked from the cell's function before the deck runs. The side input must settle at its group's level, and at every level of the moving side inputs before and after their edges, with the input before its edge, the output must hold its level before the edge. Where either fails, STA's path is not sensitized at that stage (its output stays put or glitches), the deck has no edge to time, and the path is false. Where the output is not at its level before the edge even with every side input at its group's level, the group itself does not give the arc, and the run fails. The multiplier's longest path on the CI sample's tt library is such a path: the MAJIxp5's side input B rises from the path before its input C falls, so its output falls early and rises back. Only side inputs on a net of the path are checked in this way. A side input on another net that the start's edge can reach is held at its group's level in the deck, though in the design it may switch as well, and no check is made that one input vector gives every held level at once.
