Design review findings
======================

The plan was reviewed before design work started, a second review of the plan followed, a third read its changes after the first landing, a fourth read the section on the DICE latch and the voter, and a fifth read the plan's section on density. A review of the code at ca58dc1 followed, and the findings of the strike bench, of the voter, of the cost for eleven cells and of the documents close the list. Each finding below has the failing case it describes, the fix taken, and the test or run that covers it. A finding whose part is not built yet says which step of the plan builds it, and its part has a row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - R1
     - high
     - A statetable output written with ``function : "IQ"`` stops ABC in the flow's synthesis ("cannot find var IQ"), so the block never maps.
     - Statetable outputs carry ``state_function : "IQ"``.
     - The Liberty writer gives c2_1's Y ``state_function : "IQ"``, and ``tests/test_mapping.py`` maps a small module through Yosys and ABC against our typical Liberty and the kit's, with the flow's own read options. Its second case, a copy with ``function : "IQ"``, is a listed miss: Yosys 0.69 maps it without an error, because its ABC reads the declared internal pin IQ as a third input. The stop seen in review needs the internal pin to be missing as well.
   * - R2
     - high
     - A fault that changes only the rules was stopped by the generator's own rule check, so sign-off saw a failed build or stale views.
     - ``umkeep check`` is its own make target, and no view writer calls it.
     - ``make check`` runs before sign-off in CI. The faults ``c2_1_pulldown`` (fails logic) and ``c2_1_pulldown_check`` (fails ``make check``) plant a rules-only change and are both caught in ``signoff run``. The same holds for ``ac2p_swap`` and ``c2rn_swap`` (fail logic) and ``ac2p_swap_check`` and ``c2rn_swap_check`` (fail ``make check``), each a swap of two inputs in one cell's rules.
   * - R3
     - high
     - ``make`` wrote into the committed folders, so the rebuilt check compared a file with itself.
     - Views are written under ``build/``, and ``make views`` copies them out.
     - The ``[[rebuilt]]`` entries for ``cdl/``, ``verilog/`` and ``lef/`` in ``signoff run``. On the first clean-clone CI run they caught a committed CDL that was older than the generator.
   * - R4
     - high
     - The step budgets added up to more than the whole CI allowance on both 8 and 2 cores.
     - Budgets in CPU-minutes, with the block flow overlapped with the slow and fast characterisation.
     - Each CI step is timed and the figures are kept in ``doc/runtime.md``, characterisation included. The block flow is not built yet.
   * - R5
     - high
     - Characterisation at 7 by 7 with a 1 ps step and one transient per edge cost 221 CPU-minutes.
     - 5 ps step, both edges in one transient, one model load per deck, 5 by 5 grid.
     - ``umkeep characterize`` runs one deck a pin with the whole 5 by 5 grid in its control block, both edges and the hidden transitions in one transient, a 5 ps maximum step, and one ngspice a core. Its CPU time is printed on every run and kept in ``doc/runtime.md``.
   * - R6
     - high
     - Skewed corners in the main configuration would need Liberty and every bench at five corners.
     - The skewed keeper rows run from ``signoff/skew.toml``, of kind analog.
     - ``signoff/skew.toml`` includes the locked ``signoff/skew.limits.toml`` and runs lock, drc, lvs, pex, lef and the keeper bench at its five corners, with no Liberty. CI runs it whole after ``signoff/umkeep.toml``.
   * - R7
     - high
     - The plan's first sizes lost the pull-up fight at ff_n40C_1v95, and the node stuck at 0.56 V.
     - Keeper bench on both edges at both skews and cold. Example sizes marked as a starting point.
     - The keeper bench runs both edges at all seven corners of the two configurations, on the extracted cell. With the first sizes it measured an up ratio of 0.88 at sf_n40C_1v95 and 1.14 at ff_n40C_1v95. c2_1 was resized by the keeper study (``doc/studies/c2_1_keeper.md``) to a split keeper and a 1.50 um pull-up, and its least ratios are now 2.33 (up, sf_n40C_1v95) and 6.22 (down, fs_100C_1v60). ``tests/after_signoff/test_keeper_second.py`` compares both ratios at sf_n40C_1v95 with a simulation of the schematic's networks and keepers alone.
   * - R8
     - high
     - The n row was allowed up to y = 0.965, past the fixed nsdm edge less nsd.5a, and neither deck flagged it. The gap between the rows could not hold a strap.
     - n row ends at 0.885, p row starts at 1.485, one strap row with its licon at y = 1.075 to 1.245.
     - The generator's own ``implant_faults`` check, tested with an n diffusion at 0.895 (fails) and 0.885 (passes), and drc in ``signoff run``.
   * - R9
     - high
     - One li1 track in the channel, adjacent met1 via pads too close, and a retry loop that grew the cell without adding tracks.
     - Trunks on li1 where free, otherwise met1 with vias kept apart on neighbouring tracks. The router fails with the channel density.
     - Router tests, including a net set one track over capacity that fails with its density and peak columns, and drc on every drawn cell.
   * - R10
     - medium
     - Every planted fault would rerun characterisation and the block flow in its copy.
     - A fault's build remakes only the patched cell's GDS, CDL and Verilog.
     - Each fault's build names only its own cell's GDS, CDL and Verilog, with the typical Liberty held by ``make -o``. The faults' time is in ``doc/runtime.md``.
   * - R11
     - medium
     - The parser took nfets from 0.36 um. Magic extracts a standard-cell nfet under 0.42 um as sky130_fd_pr__special_nfet_01v8, whose models cover only L of 0.15 to 0.18 um, so a narrow long keeper stops ngspice with "could not find a valid modelname". The first wording of this finding said that nfet_01v8 has no bin below 0.42 um. That is false, because its bins start at 0.36 um and the KLayout deck allows a 0.36 um gate inside areaid.sc (difftap.2), and it was corrected after the first landing.
     - nfets of 0.36 to 0.42 um only with L of 0.15 to 0.18 um, and every other device at least 0.42 um, each finger on its own.
     - Parser tests at an nfet of 0.355 um, an nfet of 0.36 um at L 0.185 um and a pfet of 0.415 um (each fails), and at 0.36/0.15 (passes). The variant ``narrow`` (c2_1 with its Y pull-down at 0.36/0.15) passes drc, abutment, lvs, pex, lef, original and logic in ``make variants``.
   * - R12
     - medium
     - The hand estimate of critical charge is off by a factor of 2 to 5, so it cannot catch a factor of two.
     - The strike bench integrates its own current and strikes 10% under and over.
     - ``strike_charge`` and ``strike_sense`` in ``signoff run signoff/umkeep.toml`` at three corners. ``tests/test_strike.py`` integrates the sampled current of a 1 fC strike and compares it with the exact integral, 1 fC, within 0.1%, and a doubled current or a wrong time constant must fall outside.

Second review
-------------

The second review read the plan and the specification without simulating. Each case below held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Status
   * - S1
     - In gglat_1 the guard gate follows the latch. A short upset pulse on D while GATE falls is stored, and one guard delay later both guard inputs agree, so Q takes the wrong value until the next GATE pulse. The guard rows keep GATE high, so they pass.
     - The guard gate goes before the storage node, fed by D and delayed D, and the guard delay counts in setup. The guard bench gets a case where GATE closes during the pulse.
     - Not built yet. The rule stands in the gglat_1 and guard bench rows of ``signoff/pending``.
   * - S2
     - A model written as plain always blocks holds its value when set or reset is unknown, so c2_1 at Y = 0 with A = 1 and B = x keeps Y = 0, where silicon could rise. A missing reset simulates as clean.
     - Each model output goes to x wherever some completion of its unknown inputs and held value changes the result.
     - Fixed. The Verilog writer covers each next value with all its prime implicants, and ``tests/test_verilog.py`` simulates every 0, 1 and x vector from each stored value in Icarus against an enumeration of the behaviour, for c2_1 and for a voter and a latch in ``tests/cases/``.
   * - S3
     - Setup found where the stored value is lost lets data that meets it reach Q late, by about the latch's time constant times the log of the remaining margin. Sign-off's own test of the arc passes.
     - End the bisection where the delay to Q has grown by 10% or the value is lost, whichever comes first.
     - Fixed for dicelat_1 and the kit's dlxtp_1 (R18). The bisection's tests are in ``tests/test_constraints.py``.
   * - S4
     - gglat_1's guard node and dicelat_1's write are never simulated at the skewed corners, where a node that switches at ff can stick at sf or fs.
     - Add both to the keeper bench at every skewed corner, on both edges, held to the same 2.0 ratio in a project test.
     - dicelat_1's write is in the keeper bench on all four nodes, which covers both values of D, and the locked row ``keeper_write_dicelat_1`` holds it to 2.0 at every corner of both configurations (R20). gglat_1 is not built, so its guard node stands in the keeper bench row of ``signoff/pending``.

Review of the changes after the first landing
---------------------------------------------

One reviewer read the plan's changes (narrow nfets, fingers, the keeper bench and split keeper, the reset of the pipeline, the order of work) against the requirements.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - R13
     - high
     - A folded series stack draws two chains with separate midpoints, while a CDL of one chain of 2.00 um devices has one. netgen merges only devices whose terminals all agree, so LVS fails.
     - Fingers are decided in the netlist, and the fingers of a stack share their midpoints, as in the kit's nand2_2. The CDL lists every finger.
     - The variant ``folded`` (c2_1 with its _O pull-up at 2.00 um, two fingers in each series pfet) passes drc, abutment, lvs, pex, lef, original and logic in ``make variants``. ``tests/test_netlist.py`` checks the shared midpoints.
   * - R14
     - high
     - Folding checked only the whole width. An 0.80/1.50 nfet folds into two 0.40/1.50 fingers with no model, off-grid fingers were snapped, and nfet widths between the widest single finger and 0.72 um cannot be drawn.
     - A device takes the fewest equal fingers that fit its row (0.65 um for nfets and 1.00 um for pfets, as in the kit), and the limits hold for each finger. A split off the 5 nm grid, and a width in the gap, are refused with the file, line and reason.
     - ``tests/test_prs.py`` at the widest single finger of each row, the first width that folds, a width in the gap, an off-grid split and a long narrow finger. The layout refuses a finger wider than its row.
   * - R15
     - high
     - Resetting only one pipeline stage leaves stage 2's C-element at x.
     - Every data C-element is c2rn_1, c2_1 goes where both inputs are low during reset, and ac2p_1's A is low during reset.
     - Every rail of the block's pipeline and of the wchb and ring benches is c2rn_1, on one reset. In the block's environment, ac2p_1's A is the output's completion and c2_1 joins two acknowledges, all low during reset (``block/README.md``). ``make block-test`` simulates the block at gate level in Icarus Verilog and fails on any x or z after reset, and the planted fault ``block_reset_open`` shows it failing when one rail's reset is left open. The routed check holds all three cells.
   * - R16
     - medium
     - The noise rows have no corner list, so sign-off holds them at every corner, but the bench ran the aggressor only at the fast corner.
     - The aggressor runs at every corner of the main configuration.
     - The keeper bench couples the aggressor at every corner of both configurations, and sign-off holds ``noise_c2_1`` at the three main ones. The worst is 3.58% at ss_100C_1v60.
   * - R17
     - medium
     - The order of work put vote3e_1 ahead of dicelat_1.
     - dicelat_1 comes before vote3e_1, and the voter part is built once, complete.
     - ``signoff/pending`` lists the cells in that order.

Review of the DICE latch and the voter
--------------------------------------

One reviewer read the plan's section on the DICE latch and the voter, the write row, the dice_cut fault and the order of work, and ran ngspice on a schematic probe of the latch and on the kit's dlxtp_1.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - R18
     - high
     - The setup rule measured growth of the delay from GATE to Q. For a latch that delay is negative whenever D is in time, so 10% growth came far too early, and sign-off's arcs check, which disturbs each constraint 30% short, saw the latch still capture. Near the limit Q reached the rail and fell back 705 ps after GATE.
     - The growing delay is the one from D to Q, and the value is judged on Q 2 ns after GATE falls. The bisection ends at whichever comes first. The least pulse width of GATE is judged by the same settled value.
     - ``tests/test_constraints.py`` covers growth reached first, the value lost first, a value that reaches the rail and falls back, a bisection that does not close, and a failed measurement. ``tests/after_signoff/test_setup_second.py`` compares one setup value with a sweep of the D edge in fixed steps. Sign-off's arcs check passes on dicelat_1 and dlxtp_1 at three corners, each constraint failing 30% short of it.
   * - R19
     - high
     - Critical charges read from the strike sweep alone make the sense strikes fail on a correct cell, and dicelat_1's single-node figure never flips.
     - Every critical charge is bisected to 1% between sweep points, and the sense strikes apply to critical charges only.
     - ``strike_sense`` in ``signoff run signoff/umkeep.toml``, which holds at every corner with dlxtp_1's charge bisected to 8.672 fC at tt_025C_1v80. ``tests/test_strike.py`` covers the bisection, including one that does not close in its 12 steps, and the sense strikes.
   * - R20
     - medium
     - No locked row held dicelat_1's write ratio, which was 1.13 at fs_100C_1v60 with the probe's sizes.
     - ``keeper_write_dicelat_1`` (at least 2.0) is in both locked limits files, and the pull-ups were lengthened to 0.35 um by the study in ``doc/studies/dicelat_1_write.md``.
     - The keeper bench on the extracted cell, in both configurations. The least ratio is 2.32 at fs_100C_1v60. ``tests/after_signoff/test_keeper_second.py`` compares it at that corner with the devices simulated alone.
   * - R21
     - medium
     - No static gate on A, B, C and the majority's own nodes gives vote3e_1's flag E.
     - E from a node on the inputs and one more gate. The cell takes an all-high node ``_H`` (a NAND3), the gate ``_E = ~(_H & (A | B | C))`` and an output inverter (V1). The study in ``doc/studies/vote3e_1.md`` compares it with the NOR3 form and with one gate on the inputs and their inverted copies.
     - ``umkeep check`` and sign-off's logic check on vote3e_1, and its characterisation at three corners, whose Liberty gives E as ``A&!B | B&!C | C&!A`` with non-unate arcs from each input.
   * - R22
     - medium
     - The four later cells had no place in the block, so the routed check fails the day each lands.
     - Each of them is placed in the block in its own issue. dicelat_1 and vote3e_1 came together in the block's voter part.
     - The routed check in ``signoff run signoff/umkeep.toml`` finds c2_1, ac2p_1, c2rn_1, dicelat_1 and vote3e_1 in the routed block, each as drawn now.

Review of the generator's density
---------------------------------

One reviewer read the plan's section on density and the order of work, worked the rules by hand, and read the kit's GDS and LEF and both DRC decks. It ran no DRC, LVS or simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - R23
     - high
     - A second strap height inside a row cannot be drawn, because licon.9 bars every poly licon in the p row and the n row leaves too little diffusion under a strap.
     - Pads set off along x, neighbouring gates of one input joined in poly, narrow devices drawn away from the channel, and no poly licon in the p row.
     - Not built yet. It comes with the dense rows of the generator's density step.
   * - R24
     - high
     - nand2 at the kit's 3 sites keeps one free track point on A and B, where our pin rule asks two, so a target of 1.25 times the kit's width cannot be met.
     - The target is 1.25 times the kit's width or one site over it, whichever is larger, and the pin rule stays.
     - Not built yet. It comes with the density table.
   * - R25
     - high
     - A split column over c2_1's long tie shorts the upper gate to VPWR or breaks the poly and licon rules.
     - Split columns only over nfets drawn at the bottom of the n row, with a one-row strap and the tied gate's rail landing at its end.
     - Not built yet. It comes with the split gate columns.
   * - R26
     - medium
     - Characterisation took 35.5 CPU-minutes for four cells and two kit cells against 30 for nine, and the pool started one worker for each core of the host, also under ``taskset``.
     - The cost was cut, latch constraints first (C5 below), and the pool takes its worker count from the cores that the process may use (C6).
     - The characterisation's CPU time in CI, and CI timed on two cores, in ``doc/runtime.md``.
   * - R27
     - low
     - The packing used licon.11 where licon.11a applies inside areaid.standardc, and the channel window was written as ending at 1.25 um.
     - The rule table takes licon.11a for contacts in the cell, and the window reads 1.075 to 1.245 um.
     - Not built yet. It comes with the packed contacts.

Review of the code at ca58dc1
-----------------------------

A review of the code at ca58dc1 found these repairs, and a clean-clone CI run under ``taskset -c 0,1`` measured the cost of characterisation on two cores.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - C1
     - low
     - ``umkeep/prs.py`` imported ``umkeep/check.py`` for the staticizer rule, and the check imported the reader, so the two modules stood in an import circle.
     - The switch-level evaluation moved to ``umkeep/switch.py``, which imports nothing from the package. The reader and the check each import it, and only the check imports the reader, to read the cells that it is given. Every message of ``umkeep check``, the staticizer rule and the ``[weak]`` rule is unchanged.
     - ``tests/test_imports.py`` walks every import of the package, at the top of a file or inside a function, and fails on a circle with its modules named. Its own cases are a circle of two and one of three modules, a clean package, an import of a package's own ``__init__``, and a module that does not parse.
   * - C2
     - medium
     - The studies read the locked limits loosely. A second limits file overwrote a corner of the same name, the c2_1 keeper study stopped only when none of its rows was found, and the write study accepted its row from one file alone.
     - A corner named in two files with a different process, supply or temperature stops the study with both files named. Each of ``keeper_up_c2_1`` and ``keeper_down_c2_1`` must be in both limits files and ``noise_c2_1`` in the main one, and the write row in both, or the study stops with the row and file named. A missing or garbled limits file stops it too.
     - ``tests/test_studies.py`` with the cases in ``tests/cases/studies/limits/``. The skew limits hold no ``noise_c2_1`` row, so the noise is judged at the main corners only, as the keeper study has always done.
   * - C3
     - medium
     - A switching state whose network pushes the storage node the wrong way gave a negative keeper ratio, which was then the least and would be judged by a min row.
     - A network or write stack that gives no current, or current of the wrong sign, at a switching state is an error that names the cell, node or edge, state and both currents. So is a keeper or pull-up that does not hold the node.
     - ``tests/test_keeper.py``: a network just past zero on the wrong side and just on the right side, a keeper of the wrong sign, a wrong state beside a good one in both orders, and the least of two ratios in both orders for the fight and for the write.
   * - C4
     - medium
     - dicelat_1's Verilog model carried delays but no timing checks.
     - The model of a latch carries ``$setuphold`` for each edge of D against GATE falling and ``$width`` on GATE high, from the middle entries of the typical Liberty's tables, with negative holds as the Liberty gives them. There is no notifier, so a violation is reported and Q never goes to x on one, and neither sign-off's logic check nor the block's gate-level test can fail on a correct cell because of it.
     - ``tests/test_verilog.py``: a changed middle entry changes the model, a Liberty without the constraint or pulse-width group fails with the file named, and a garbled table fails. The test that a D edge inside the setup window is reported is a listed miss, because Icarus Verilog parses timing checks but does not evaluate them.
   * - C5
     - high
     - Characterisation of four cells and two kit cells took 35.5 CPU-minutes, over the 30 of the whole nine-cell budget, so CI on two cores would soon pass 60 minutes.
     - One transient deck for each cell and corner loads the models once for every pin, and a latch's walks to its leakage states run at its end. The time step grows with the load above 0.031 pF, to 25 ps at the heaviest load. A latch's three constraint tables share one session, whose trials take steps of up to 20 ps, and each pulse-width search starts from a width already found.
     - The characterisation's CPU time from CI on a clean clone, against ca58dc1's on the same machine, is in ``doc/runtime.md``. Every table was compared with ca58dc1's, entry by entry, and the entries that moved by more than 1% and 2 ps are listed there too. ``tests/test_characterize.py`` and ``tests/test_constraints.py`` cover the step's knee, one deck for every pin, the walks of a latch and no walk for a C-element, and the search from a guess on each side of the edge, in both senses, from past either end and from none. Sign-off's liberty and arcs checks pass on the new tables at three corners.
   * - C6
     - medium
     - The pool took its worker count from ``os.cpu_count()``, so under ``taskset -c 0,1`` it started eight workers on two cores.
     - The count is the number of cores that the process may use, from ``os.sched_getaffinity``, and ``UMKEEP_JOBS`` still sets it. A count that is not a whole number of at least one stops the run.
     - ``tests/test_characterize.py``: two allowed cores on an eight-core host, settings of 1, 3 and 12, and the garbled settings 0, -2, two and 1.5.
   * - C7
     - medium
     - CI had never been timed on two cores.
     - ``.ci/run`` on a clean clone was timed under ``taskset -c 0,1``.
     - The run's step times stand in ``doc/runtime.md`` beside the 8-core ones.

The strike bench
----------------

These cases came up while the strike bench was built and run, and in the review of its code by its unit tests.

.. list-table::
   :header-rows: 1

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - K1
     - high
     - Near its critical charge a pair strike on dicelat_1 left Q at 1.57 V 2 ns after the strike (X1 and X3 at tt_025C_1v80), so a reading that needs a rail stopped the bisection.
     - The bisection reads the output by the side of half the supply. The sweep and the sense strikes, 10% away from a critical charge, still need the output within 10% of a rail, or the run stops.
     - ``tests/test_strike.py``: an output between the rails in the sweep and in a sense strike stops the search, and in the bisection it does not.
   * - K2
     - medium
     - A PWL current sampled every 1 ps for 500 ps gave 2200 time points a round, because ngspice restarts at a tenth of the gap after every breakpoint, and one session of all 22 cases took about 4 CPU-minutes a corner.
     - Samples of 1 ps while the current is above 0.5% of its peak and of 5 ps to 500 ps, and the single-node cases of dicelat_1, which are only swept, in a session of their own. A corner takes about 100 s of ngspice CPU, with the same figures.
     - ``doc/runtime.md`` and the run's own count of batches and CPU time in its log.
   * - K3
     - medium
     - The strike report reader took ``nan`` as a figure, and kept the last of two lines that gave one figure.
     - A figure that is not finite, or that is given twice, is an error with the file and line named.
     - ``tests/test_strike.py`` on the cases ``report_not_finite.txt`` and ``report_repeated.txt``.
   * - K4
     - low
     - The double exponential does not change when its two time constants are swapped, so no comparison of its integral or peak can catch such a swap.
     - The time constants are checked by value.
     - ``tests/test_strike.py``.
   * - K5
     - low
     - A bracket that starts from 0 fC cannot close to 1% in 12 steps when the critical charge is below about 0.025 fC, so such a cell would stop the run instead of giving a figure.
     - None yet. Every cell in the bench flips above 6 fC at every corner.
     - ``tests/test_strike.py`` shows the stop with a bracket from 0 fC that flips at every trial.
   * - K6
     - high
     - A DICE node whose weak pull-up is gated by the neighbour that already gates its pull-down is a plain inverter of that neighbour, and one strike on the neighbour then flips dicelat_1, while ``make check``, the views, drc, lvs and logic all pass.
     - The locked row ``strike_single_dicelat_1`` (at least 100 fC) is judged by the strike bench on the extracted netlists at every corner. The planted fault ``dice_cut`` gates X2's pull-up from X3 in place of X1.
     - The faults check of ``signoff run signoff/umkeep.toml`` catches ``dice_cut`` at 10 fC at all three corners, where X3 holding 1 flips from 20 fC. The same cut at X3 flips at 20 fC too. The cuts at X0 and X1 stopped the layout generator until its grouped pass came (K7).
   * - K7
     - medium
     - With X0's pull-up gated from X1, or X1's from X2, the rules pass ``make check``, but the layout generator finds no order of 256 that routes X1, X3, Q and X2, so such a cell cannot be drawn.
     - The placer's grouped pass, added for vote3e_1 (V2), keeps each node's transistors together, and it routes both cuts, each at 14.26 um. The fault's cut stays at X2.
     - ``tests/test_layout.py`` draws the X0 case, which was a listed miss until then. The X1 cut was drawn once by ``umkeep layout`` and has no case.


The voter
---------

These cases came up while vote3e_1 and the block's voter part were built, drawn and characterised.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - V1
     - high
     - With the NOR3 node, the gate ``E = ~(A&B&C | NOR3)`` drives E itself, and with 0.42 um devices it pulls E up through two pfets in series. In the first characterisation at tt_025C_1v80, E ended its window at 1.761 V against 1.800 V with 23 fF on it. In a schematic probe at ss_100C_1v60 with 156 fF, the pfets had to be 1.26 um wide before E reached 98% of the supply 8.8 ns after A fell, and the three-nfet stack 0.65 um wide before E fell to 2% in 6.3 ns, which would load every input with the flag's gate.
     - The flag gate gives ``_E`` and an inverter of 0.52/0.79 um drives E, as Y's inverter does. A NOR3 node gives a gate of E's own sense, which would need two inverters, so the cell takes the all-high node ``_H`` (a NAND3), whose gate ``_E = ~(_H & (A | B | C))`` needs one.
     - The characterisation of vote3e_1 at three corners, whose windows require each output to settle within 2% of its rail, and sign-off's liberty and arcs checks.
   * - V2
     - high
     - No order of vote3e_1's common Euler path routes. The paths with the fewest breaks interleave the majority, the node and the flag, so A, B, C and the inner nodes stay open across most columns, and the best orders leave 12 nets open between two columns on 7 tracks.
     - A last pass of the placer keeps each node's transistors together, takes each group's own best paths either way round, and sets the groups by a beam search for the fewest nets open between two columns. It runs only after every earlier pass has failed, so the four earlier cells keep their layouts and Liberty unchanged. vote3e_1 comes out in 15 columns, the least for its 30 transistors, with two diffusion breaks in each row, at 13.34 um.
     - ``tests/test_placer.py`` on the grouped orders, their ranking and the counts that rank them, in both directions. drc, lvs and the other drawn checks of ``signoff run signoff/umkeep.toml`` on vote3e_1.
   * - V3
     - medium
     - The flag as one gate on A, B, C and their inverted copies, with an inverter on E, passes ``make check``, but no order routes it, grouped or not, in the two writings of the study. Without the inverter it routes in two writings of five, and E then does not settle at ss_100C_1v60 (V1).
     - None yet. The study gives that form's energy on its schematic netlist, 103.3 to 104.5 fJ a cycle against 94.8 to 96.0 fJ for the chosen form, so it would not be kept if it were drawn.
     - ``tests/test_layout.py`` holds the case ``route_vote3e_copies.prs`` as a listed miss.
   * - V4
     - medium
     - vote3e_1 takes 3.62 times the area of maj3_1, against the aim of at most 1.3. The flag adds 16 transistors to the majority's 14, so the cell needs 15 gate columns against maj3_1's 7 before any break or routing room, and 15 columns alone are about 1.9 times maj3_1's width. The rest is the two breaks in each row and the wider spacing and li1 lanes of the generator's last routing pass, without which no order routes.
     - None yet. The aim is the goal ``vote3e_1_area_over_maj3_1`` in ``signoff/umkeep.toml``, listed in ``signoff/pending`` with its value. The dense rows of the plan's density section are the way to narrow it.
     - The goals check of ``signoff run signoff/umkeep.toml``.
   * - V5
     - medium
     - A voter whose C input is wired to the second flip-flop passes a run of random bits, because the three flip-flops always agree.
     - The block's gate-level test forces each flip-flop's Q wrong for exactly one cycle, and checks the held bit against a reference model and that the flag is high in that cycle only.
     - ``make block-test``, and the planted fault ``block_vote_miswired`` (``tests/faults/block_vote_miswired.patch``), which must fail with "vote_q wrong with flop_b forced".
   * - V6
     - low
     - In the energy bench at ss_100C_1v60, vote3e_1's Y is still falling when the run reads it, at 24% of the supply 0.9 ns after B falls, so that corner's energy misses the end of the fall.
     - None yet. The row is a stretch row and gates nothing, and the figure at tt_025C_1v80, where Y has settled, is the one the study uses.
     - The bench's ``vote3e_1_low_pct`` at each corner, in ``doc/benches.md``.

Cost for eleven cells
---------------------

These cases came from measuring the CI of b1cc8ff on 8 and on 2 cores (design review, R28 to R34) and from cutting its cost. The runs named below are clean-clone CI runs of 8bcfee2 with an empty HOME, one on all 8 cores of the development machine and one under ``taskset -c 0,1`` with nothing else on those two cores, whose step times are in ``doc/runtime.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - T1
     - high
     - Every ngspice start of the characteriser took about 9 s of CPU to load the models, because a ``.lib`` line makes ngspice read every section of the combined library. The 38 starts of b1cc8ff's characterisation took about 5.4 of its 25.2 CPU-minutes.
     - The decks take the section of the corner's process as its own ``.param`` and ``.include`` lines, which load in about 0.3 s. With the load that cheap, each input pin gets a deck of its own and a latch's walks to its leakage states a deck of their own, so a cell's decks spread over the cores.
     - ``tests/test_models.py`` runs a circuit of every FET kind that the cells use with the ``.lib`` line and with the section's lines, and the waveforms must be the same byte for byte. Every table of the five cells and two kit cells at three corners came out the same in all 8221 numbers as b1cc8ff's, and ``umkeep compare`` finds no entry of the three Liberty files moved. Characterisation took 18.15 CPU-minutes in the 8-core run.
   * - T2
     - high
     - The keeper bench took about 190 s of CPU a corner, because one circuit held all 37 instances, so the 975-point threshold sweep and the 6 ns transient at 1 ps steps solved every fight instance as well. Its eight runs (three corners in the main configuration and five in the skew configuration) took about 25 CPU-minutes of each CI.
     - The bench is a command over three decks in ``benches/keeper/``, each holding only the instances that its own analysis reads: the fight and write instances for the operating point, the threshold instances for the sweep, and the switching and noise instances for the transient. The command gives ngspice sign-off's own start-up lines, without which the sweep moved by up to 0.64 mV.
     - ``tests/test_keeper.py`` on the parts, the deck layout and every failing input. On ``signoff sim`` at all eight corners, every figure stayed within 0.022% of 7d219e9's and the CPU fell from 1473 s to 217 s. The skew configuration's spec group took 21.6 s in the 8-core run, against 162 s at b1cc8ff.
   * - T3
     - high
     - The strike bench sampled its current every 1 ps as a PWL source, and each sample is a breakpoint that costs four or five steps, so a round took 1687 time points. dice_cut paid the whole bench again at three corners, and the faults check took 296 s on 8 cores.
     - The current is an expression of time, and a 0 V source with breakpoints 1.875 ps apart bounds the step to 1 ps while it flows. Every round checks the largest step on its waveforms and fails over 1 ps. The step after the strike is 20 ps, and the two sessions of a corner run side by side.
     - ``tests/test_strike.py`` on the breakpoints and the step check. A round takes 822 time points and a corner about half the CPU (63 s against 126 s of ngspice at tt_025C_1v80). Every strike figure stayed within 1% of b1cc8ff's, and the faults check took 138.5 s in the 8-core run.
   * - T4
     - medium
     - vote3e_1's layout took about 65 s, because every plain column order was built and refused by the router before the grouped pass routed it. It was paid in the views, in each variant and in two unit tests.
     - Before it draws an order, the generator counts the nets that must cross each terminal whatever the columns' x, and skips the order where they exceed the channel's 7 tracks. An order is built once where widening adds no crossing.
     - ``tests/test_layout.py``, ``tests/test_placer.py`` and ``tests/test_router.py`` on the bound at 7 and 8 nets and against real placements. Over 12,138 trials of every pass on the five cells, the layout cases and the variants, no order that had been built and refused was skipped wrongly, and the GDS and LEF of every cell came out as before. vote3e_1 now takes about 2.3 s.
   * - T5
     - medium
     - Each variant drew all five cells again, though each replaces only c2_1, and the unit tests and the tests after sign-off ran on one core while the others waited.
     - A variant copies the views of the cells that it keeps. The unit tests run beside the views and the tests after sign-off beside the variants, and the second simulations after sign-off take the section's lines too.
     - The steps' times in the 8-core run: the unit tests and views together 234 s against 641 s, and the tests after sign-off and the variants together 86 s against 277 s.
   * - T6
     - medium
     - vote3e_1's energy was set beside maj3_1 alone, a one-output cell, so its ratio of 3.0 said nothing of the flag's cost against the kit.
     - The energy bench also runs the kit group that gives the same Y and E (maj3_1 for Y, and E from a31oi_1 on A, B, C and nor3_1 of the three), on a supply of its own and wired like vote3e_1, and prints ``vote3e_1_kit_ratio``. vote3e_1's datasheet gives the group's area from the kit's LEF and its transistor count from the kit's netlist. At tt_025C_1v80 vote3e_1 takes 146.85 fJ a cycle against the group's 133.26 fJ on the extracted netlists (1.10) and 94.83 fJ against 99.41 fJ on the schematics (0.95), so the gap is the wiring.
     - The stretch row ``energy_vote3e_1_kit``, and ``tests/after_signoff/test_energy_second.py``, which runs the group alone on sign-off's netlists and integrates its supply currents with numpy, within 2% of the bench.
   * - T7
     - medium
     - Characterisation still takes 18.15 CPU-minutes in the 8-core run of 8bcfee2 and 23.12 in that of de0297b, which runs the same decks, against 16.7. Run in turn with b1cc8ff's code on the idle machine, it took 15 to 23% less CPU (21.86 and 23.12 against 25.83 and 30.00 CPU-minutes). What is left is simulation time, and every cut of it that was tried moved table entries past the larger of 1% and 2 ps (1% for energy): moves of the other pins at the fastest slew moved arc energies by up to 2.5% and hidden energies by up to 40%, all pins in one sequence moved vote3e_1's delays by up to 4.7%, windows without their second ramp moved 95 energy entries by up to 9%, 25 ps steps at the slowest slew moved slews by up to 26%, and 10 ps steps at 0.023 pF moved six of vote3e_1's smallest energies (under 4 fJ) by up to 5.9%.
     - None yet. No cut that moves an entry was taken, and the row ``plan:cost:characterisation`` in ``signoff/pending`` holds the figure.
     - The ``characterised`` lines of each CI log, summed in ``doc/runtime.md``.

The documents
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - D1
     - low
     - The documents called dicelat_1's same-value pair its weakest, the judged keeper corners the weakest of the span, and vote_flag glitch-free.
     - The documents and datasheets now say what holds.
     - No figure changed. ``tests/test_datasheet.py`` reads vote3e_1's note.
