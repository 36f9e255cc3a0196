Design review
=============

This table keeps the findings of the architecture's design review (1 to 11), the four cases of the
second review in issue 4 (12 to 15), the review of the revised linear reference, unseen points,
refinement and budgets (16 to 20), the first finding of the review of push-out at the cliff and
on humps (21), the side states of the scan flop (22 and 23), the budgets (24) and leakage (25),
each with its fix and the test or run that covers it. Where the part that a finding concerns is not built yet, the row names the part that will bring its test, and
``signoff/pending`` carries that part as a ``study:`` row until it is built.

Test names are GoogleTest names in ``tests/unit`` (``test_search.cpp``, ``test_simulation.cpp``,
``test_ledger.cpp``, ``test_liberty.cpp``, ``test_linear.cpp``, ``test_refine.cpp``, ``test_unseen.cpp``,
``test_accuracy.cpp``, ``test_pending.cpp`` and ``test_pushout_limit.cpp``) or in ``tests/misses``
for known misses, and make targets are those of the ``Makefile``. Slews are given as data/clock
in ps. Severities of rows 12 to 15 are ours, because issue 4 gives none.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 34 24

   * - #
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - 1
     - high
     - At DFFHQNx1 setup with D rising and slews of 20/40, QN never falls at offsets of 5.6 ps or
       less, nor at −189 ps. A missing crossing counted as an error, so the far-side probe and the
       first midpoint stopped the search, no push-out table could be written, and the reference and
       replay gates passed with nothing compared.
     - Every run ends in pass, fail or error (``judge_constraint_run`` in
       ``src/search/constraint.cpp``). A missing output edge is a fail, except in the runs that
       must switch (baseline, flatness run and quarter-period probe), where it is an error. The
       quarter-period probe must pass and the far-side probe, a quarter period past the edge, must
       fail, otherwise the entry is an error. The replay gate (``make replay``) fails an entry of
       its fixed list that the ledger lacks. An entry that the ledger holds with its error has no
       written value, its table is left out of the library, and ``make pending`` fails unless
       ``signoff/pending`` names that table.
     - ``JudgeConstraintRun.FarSideWithoutOutputEdgeFails``,
       ``JudgeConstraintRun.MustSwitchWithoutOutputEdgeIsError``,
       ``JudgeConstraintRun.RunCutShortIsError`` and
       ``KitTest.ReplayOfEntryWithoutWrittenValueFailsUnlessItsTableIsLeftOut``. The linear reference
       is not built yet, and it brings the test of its own gate on an uncompared entry.
   * - 2
     - high
     - The period rule gave T = 3.9 ns at 320/320 with a 1 ps step everywhere, so one run took 4.6
       to 5.7 s. The CI sample alone needed 78 to 128 minutes on 2 cores, and the study about 1,100
       core-hours of linear reference.
     - T = 4 × max(100 ps, (data ramp + clock ramp) / 2 + 2 × nominal delay), doubled up to three
       times until the baseline is flat (a run 20 ps further out within 0.1%). Only the test edge
       has the table's clock slew, and the store edge and the edge between use the fastest ramp of
       the grid. The window ends 4 nominal delays after the test edge, or half the clock ramp plus
       3 delays if that is later, and at least 3 delays after the end of the data ramp. The step is
       capped at a tenth of the fastest ramp in the run and at 2 ps. CI re-measures five entries of
       each sample table.
     - ``reports/benchmark.md`` gives the measured runs and seconds of an entry at 5/5, 40/40 and
       320/320, the runs per entry of each criterion, the whole study on 8 cores and ``make test``
       on two cores (``taskset -c 0,1``), each with the command that made it.
   * - 3
     - high
     - At 50% duty a 35 ps high pulse loses the value in the shift register, while the
       setup-limited period is about 65 ps, so both criteria would be judged on the clock pulse.
       Push-out minus pass-fail is only 2.75 ps at 20/40, which is within the 10% path error.
     - A longer FF1-to-FF2 wire makes setup bind with 30% margin over the pulse widths, the high
       phase is held at 1.3 times the measured pulse width, and a run with a wider pulse is made at
       the period found. The criterion-only period comes from ngspice's own arrivals (row 12).
     - The shift register bench is not built yet; it brings the wider-pulse run, which must fail at
       the period found, and the report's pulse-limited period. The widths it needs are measured:
       DFFHQNx1's high and low pulse widths stand in both libraries (``ledger/CRITERION/CELL.pulse.csv``,
       ``reports/pulse_leakage.md``).
   * - 4
     - medium
     - The unseen-point gate checked the same midpoints that grid refinement had already driven
       under half the bound, so it could never fail.
     - The gate uses its own points at one third and two thirds of every interval in both axes,
       the last interval included, and refinement never sees them.
     - Not built yet. Grid refinement and the unseen-point gate bring a table in ``tests/cases``
       whose error lies between the midpoints and must fail the gate.
   * - 5
     - medium
     - Constraints have no gate against the kit's tables. At DFFHQNx1 D rising, 20/40, the kit
       gives 10.64 ps, pass-fail 5.65 ps (−47%) and push-out 8.4 ps (−21%).
     - None. The two criteria differ from each other by a third there, so no model could lie
       within 25% of the kit under both. The median per criterion is the ``[[goal]]`` figure
       ``kit_median_error_tt_constraints_pct`` in both ``signoff/*.limits.toml``, recorded without a
       bound. Delays and slews stay gated at 25% by signoff.
     - ``signoff run`` of each criterion (``make signoff``) records the figure. The study report,
       which gives both medians with the run that made them, is not built yet.
   * - 6
     - high
     - The half-step rerun moved a push-out baseline by +0.05%, so DFFHQNx1 at 5/5 went from 4.946%
       to 5.014% and from 4.988% to 5.021%. The rule that the result must still pass then failed,
       and both sample setup tables were lost.
     - ``ConstraintSearch::converged`` reruns the baseline at half step, and the offsets 0.5 ps on
       either side of the result. The farther one must pass and the nearer one must fail, otherwise
       the entry is written as unconverged and its table is left out.
     - ``Simulation.PushOutConvergesBothWays`` measures setup_rising.D.rise at 5/5 and expects the
       result to converge, and to fail with the result moved 0.6 ps out or in.
   * - 7
     - high
     - In ICGx1 setup with ENA falling at 5 ps slews, the glitch goes from 10.3 mV at 26.00 ps to
       423 mV at 25.97 ps, so the band from 4.5 to 5.5% is about 3 fs wide. Bisection ends at
       0.145%, and the convergence and replay gates on degradation both fail.
     - Glitch arcs are judged by offset. The written offset must pass and 0.5 ps nearer must fail,
       and the report states that push-out and pass-fail coincide there.
     - DHLx1_ASAP7_75t_SL brings the glitch judgement: its hold tables end bisection on the offset
       alone (``Bisection.GlitchArcsEndOnTheOffsetAlone``), and replay judges them by offset
       (``ReplayGlitch.*`` on synthetic figures, and ``make replay`` on the latch's ledger).
       ``reports/accuracy.md`` gives push-out minus pass-fail for every constraint group. The ICGx1
       ENA setup, where the figures above were seen, is not built yet.
   * - 8
     - medium
     - The cache key held the deck, the models and the ngspice version but not the measuring code.
       A fault planted in the measuring code got every run from the cache, so replay saw 4.95% and
       4.99% where the patched code gives 6.55% and 3.47%. Fixes to the measuring code also left
       stale ledgers for cells outside the sample.
     - The key is the SHA-256 of the standalone deck text, the model files' hashes, the ngspice
       version and a hash of ``src/measure``, ``src/search`` and ``src/spice/deck.*``, which CMake
       computes. A run that ngspice stops with an error is not cached. Every ledger part carries the
       measure hash, and ``pushout join`` refuses parts whose hashes differ (row 15).
     - ``make fault-check`` re-measures the faulty entries with the sample's cache present (row 9).
       ``make sample`` re-measures DFFHQNx1 from an empty cache. The spot check of one entry of every
       other cell comes with those cells, which are not built yet. ``CacheKey.FollowsDeckTextAndMeasureHash``
       checks that the key follows the deck text and carries the measuring code's hash.
   * - 9
     - high
     - With the baseline taken from the opposite Q edge at a 320 ps clock slew, the rise and fall
       delays are 88.24 and 88.03 ps, so the faulty threshold gives 5.25% or 4.75%. Both lie inside
       5 ± 0.5%, and the fault hides. At 5 ps the delays are 46.89 and 45.40 ps, far enough apart
       for the fault to show.
     - The fault's check uses the 5/5 push-out setup entries, rise and fall. signoff applies the
       patch to a copy of the project, and ``make fault-check`` there rebuilds the tool from the
       patched sources, re-measures those entries with the sample's cache present, and
       replays them in batch ngspice, where the faulty baseline leaves the degradation outside
       5 ± 0.5%.
     - The ``[[fault]]`` entry ``pushout_baseline_opposite_edge`` in ``signoff/pushout.toml``, with
       ``tests/faults/pushout_baseline_opposite_edge.patch`` and ``make fault-check``.
   * - 10
     - medium
     - Grid refinement had no limit on inserted points, against the rule that limits are set by
       count.
     - At most three points are inserted on an axis. A table that still misses is left out and
       listed with its error.
     - Not built yet. Grid refinement brings a case in ``tests/cases`` that needs a fourth point and
       must end as a listed miss.
   * - 11
     - high
     - Replay at every written push-out entry in CI meant 1,764 entries and about 54 minutes on 2
       cores.
     - CI replays a fixed list of two entries per push-out table, 5/5 and 40/40 of each of the four
       DFFHQNx1 tables (``REPLAY_ENTRIES`` in the ``Makefile``). The study replays every entry.
     - ``make replay`` in CI, and the time of ``make test`` on two cores in
       ``reports/benchmark.md``. The replay of every entry comes with the study report, which is
       not built yet.
   * - 12
     - high
     - The criterion-only period leaves out FF2's clock arrival, so an optimistic setup is reported
       as safe. With the clock at FF1 at 5 ps and at FF2 at 10 ps, data at FF2's D at 100 ps and a
       setup of 6 ps, the sum of arrival and setup is 106 ps, while the period this setup allows is
       100 + 6 − 10 = 96 ps.
     - The criterion-only period is ngspice's arrival at FF2's D plus the library's setup minus
       ngspice's clock arrival at FF2's CLK, both from the same source edge. The rule goes into the
       shift register's description.
     - Not built yet. The shift register bench brings a test with unequal clock arrivals.
   * - 13
     - medium
     - The plan allows a whole class of arcs up to twice the specified bound, which the
       requirements forbid.
     - No class of arcs gets a wider bound, now or later, and the project does not follow the
       sentence of the architecture that allows one. An arc that misses the specification's bound
       is left out of the library and listed with its measured error.
     - Not covered yet. The locked ``signoff/*.limits.toml`` hold the specification's bounds only.
       ``LibertyWriter.LeavesOutTableWithErrorEntry`` covers leaving out a table without a value,
       and the listing of a missed bound with its error comes with the gates that are not built
       yet.
   * - 14
     - high
     - The unseen-point gate has no place in CI and cannot fit there as defined, with 1,152 points
       for DFFHQNx1 and about 35 minutes on 2 cores.
     - CI runs a fixed, budgeted list of unseen points that includes last intervals. The study's
       full results are committed with the ledger's hash, and CI fails when they are missing,
       stale or over the bound.
     - Not built yet. The unseen-point gate brings the CI list and its tests for missing, stale and
       out-of-bound results.
   * - 15
     - high
     - Parallel jobs wrote the same ledger file, so new results could be lost or replaced by old
       ones.
     - Each make job (one cell, one criterion and one group such as setup_rising.D.rise) writes its
       own part under ``build/parts``. ``pushout join`` joins them and fails on a missing, duplicate
       or unexpected group, a part of another cell or criterion, parts with differing measure or
       cell-description hashes, and duplicate rows.
     - ``LedgerJoin.MissingGroupFails``, ``LedgerJoin.DuplicateGroupFails``,
       ``LedgerJoin.UnexpectedGroupFails``, ``LedgerJoin.OtherCellFails``,
       ``LedgerJoin.OtherCriterionFails``, ``LedgerJoin.MeasureHashDiffersInBothOrders``,
       ``LedgerJoin.CellHashDiffersInBothOrders``, ``LedgerJoin.OutdatedPartNamedAgainstMajority``
       and ``LedgerJoin.DuplicateRowAcrossPartsFails``.
   * - 16
     - high, wrong as stated
     - The store edge's 6.25 ps ramp caps the step at 0.625 ps in every run, so at about 1 ms a step
       a run at 320/320 would take at least 3.7 s rather than the 1.48 s of the budget, and CI would
       reach its 60 minutes.
     - None. The budget's run times were measured by the project's own runs with that cap, and the
       1 ms a step came from fixed-step runs of the first review. The cap stays a lever for a faster
       study.
     - ``reports/benchmark.md`` gives the measured cost of a bisection entry, of a reference entry
       and of the unseen points, the study on 8 cores and ``make test`` on two cores
       (``taskset -c 0,1``), each with its command.
   * - 17
     - high
     - ICGx1 ENA setup with ENA falling at 5/5: the quarter-period probe rightly leaves GCLK low, but
       it is a run that must switch, so every entry is an error. The same holds for the SE table of
       that arc and both DHLx1 hold tables.
     - The three checking runs are defined per arc class. On glitch arcs they must stay on the rail
       with a glitch under 5% of the swing, flatness is the glitch peak within 1 mV, and an output
       transition there is the error.
     - ``GlitchJudge.CheckingRunThatStaysLowPasses`` and ``GlitchJudge.CheckingRunThatPulsesIsError``
       judge checking runs of a glitch arc (DHLx1_ASAP7_75t_SL hold), and
       ``GlitchJudge.CheckingRunGlitchAtFivePercentIsError`` puts a glitch of 4.99% and 5.01% of the swing
       either side of the bound. Both DHLx1 hold tables are measured in full in the study. The flops'
       checking runs must switch (``JudgeConstraintRun.MustSwitchWithoutOutputEdgeIsError``).
       ICGx1_ASAP7_75t_L is not built yet.
   * - 18
     - high
     - CI sweeps DFFHQNx1 setup rise at 5/5 in 1 ps steps from T/4 = 102.25 ps and must agree with the
       study's sweep, but the ledger held no reference offset and the cache is empty in CI, so
       nothing could be compared.
     - Every constraint row of the ledger keeps its reference offset under that criterion, the
       origin T/4, the coarse and fine steps, the runs and the sweep's status. Both sweeps put every
       offset at T/4 minus a whole number of 1 ps steps (``linear_sweep`` in
       ``src/search/linear.cpp``), so CI's plain sweep must give the committed offset exactly. The
       2 ps agreement with bisection is a separate check.
     - ``make reference-ci`` (in ``make test``) sweeps the 5/5 entry of all four tables from an
       empty cache and compares both criteria with the committed offsets and with bisection.
       ``LinearSweep.CoarseThenFineEqualsPlainOnMonotoneResponse``,
       ``LinearSweep.EveryOffsetLiesOnTheLatticeFromTheOrigin``, and the ledger's tests that a
       constraint row without reference figures fails (``test_ledger.cpp``).
   * - 19
     - high
     - SDFHx1 SE setup rise at 5/5 is 29.9 ps with D=1, SI=0 and 19.0 ps with D=0, SI=1 in the kit's
       table. With no level in the ledger, a replay on the wrong level passes 0.5 ps nearer, and the
       SE arcs would be left out of both libraries.
     - One ledger row per level with a column naming the level that sets the value. Replay,
       convergence and the reference run on that level, the value must pass on the other, and
       unseen points take the worse of two bisections.
     - Not built yet. SDFHx1_ASAP7_75t_R brings the level column, the replay on the setting level
       and a test where the other level is the worse.
   * - 20
     - high
     - ``make -j32 LAUNCH="srun -c1"`` opens one WAL database from several hosts, which SQLite does
       not support, so lock or I/O errors or a corrupt cache stop every job.
     - With ``LAUNCH`` set, each job reads the shared cache and writes its new runs to its own
       node-local file, which make merges after the jobs end.
     - Unit tests ``JobCacheTest`` (merge of equal and conflicting keys in both orders, garbled,
       cut-short, zero-byte and missing job files, a job file with no rows, the merged row count
       against the job files' distinct keys, a cluster job that leaves the shared file's size,
       time and hash unchanged) and ``make slurm-test`` in ``make test``, which runs ten
       DFFHQNx1 sample jobs through ``srun`` on a one-node Slurm, merges their files and takes
       a second pass wholly from the merged cache.
   * - 21
     - high
     - DFFHQNx1 push-out setup with D falling at an unseen point between clock slews 100 and 120:
       the point's bisection starts ±2.5 ps around the interpolated value c, whose ends fail and
       pass, so it converges to c, although the hump's farther 5% crossing near c + 12 ps is the
       push-out limit. The gate would pass and the table would be written about 12 ps optimistic
       there.
     - After the bisection of a push-out unseen point, a sweep in the reference's 5 ps step from
       30 ps above the found value toward it looks for an earlier failure (``guard_pushout_point``
       in ``src/search/linear.cpp``). A failure moves the direct value to the farthest failing
       window's limit, bisected in that window, and the point is flagged ``moved`` in the unseen
       results. A window narrower than 5 ps or farther than 30 ps stays unseen. Grid and inserted
       entries have the linear reference as their guard, which records every entry whose push-out
       passes again nearer the edge.
     - ``UnseenGuard.HumpTwelvePsAboveMovesTheValueToItsLimit``,
       ``UnseenGuard.CurveWithoutHumpLeavesTheValue`` and the known miss
       ``UnseenGuardMiss.HumpThirtyFivePsAboveIsFound`` (``signoff/pending``). The push-out unseen
       results of DFFHQNx1 and DFFLQNx2 were measured again with the guard, and
       ``reports/accuracy.md`` lists the moved points. ``NonMonotone.*`` test the reference's flag.
   * - 22
     - medium
     - SDFHx1 D setup fall, refined per side state on the kit's values: SI=1 inserts clock slews 15
       and 30 ps, SI=0 inserts clock 120 ps and data 30 and 60 ps. The unconditioned entry at 30/15
       then has a value in neither side state, so the larger of the two is undefined there and the
       derived entries have no reference.
     - The side states of one pin and check type are refined together on the union of their flagged
       intervals, and every side state is measured on every inserted line. Derived entries take the
       bisection, reference, replay and convergence figures of the side state that sets them.
     - ``JointRefinement.StatesCurvedAlongEitherAxisShareOneGrid`` (one state curved along each
       axis ends on one grid), ``JointRefinement.UnionPastTheCapMisses`` and
       ``UnconditionedRows.DerivedRowTakesTheSettersFigures``. The SDFHx1 study refines each D
       table's two side states with ``plan_group`` in ``src/grid/joint.cpp``.
   * - 23
     - medium
     - SDFHx1 D setup with SI=1 misses a gate, and SI=0 is written alone under
       ``when : "!SE & !SI"``. OpenSTA disables a conditional check only when case analysis makes
       its condition false, so without it the SI=0 values (10.31 ps in the kit at 5/5, D falling)
       apply everywhere, 7.4 ps under the SI=1 value, with no warning.
     - The side-state groups of one pin and check type and their unconditioned group are written or
       left out together, and the unmet list names the whole set.
     - ``LibertySideStates.SetLeftOutWhenEitherStateMisses`` (the first or the second state
       misses), ``LibertySideStates.SetLeftOutWhenOnlyTheUnconditionedTableMisses`` and
       ``PendingProblems.SideStateSetNeedsItsRow``, which wants the set's own ``study:arc`` row.
   * - 24
     - medium
     - The budget's goal of a third of the seconds cannot follow from the named levers: 13 of 49 grid
       entries have a 5 ps slew (cap unchanged), 11 have 10 ps (at most 2 times), and only 25 have
       both slews at 20 ps or more (at most 3.2 times at the 2 ps cap). The reference's fixed runs
       then cost about 38 to 51% of the seconds before, and the three cells about 117 minutes on 8
       cores, not 80.
     - The budget states what the step cap alone gives across the grid (about half) and keeps a
       third as the aim, which needs a lever for the fast-edge row and column, for example a stored
       state shared by the runs of an entry. The per-run cost at 5/320, 20/20 and 40/40 is measured
       under the new cap before the goals are committed in the benchmark.
     - Built with the step cap by measured edges on the flops' arcs and warm brackets from
       neighbours; no stored-state lever. The latch's closing-edge and glitch arcs keep a tenth of
       the fastest ramp, because at 2 ps a glitch limit moved by 0.78 ps (section "The cap on the
       latch's arcs"). ``reports/benchmark.md``, section "Cost of one run under the step cap": one run at
       20/20 and 40/40 costs 0.50 and 0.48 of its old seconds, 0.42 at 320/320, and unchanged
       wherever a 5 ps edge takes part (5/5, 5/320, 320/5). Section "Old tool against new tool":
       the CI sample measured by both tools, 56 entries within 0.30 ps, at 0.52 of the seconds.
       The section on DFFLQNx2: the study from an empty cache took 61.4 min with 8 jobs, against
       75.5 min with the tool before on another day, and a bisection entry takes 12.1 runs on
       average, against 17.0. One reference entry measured by both tools side by side costs 0.96
       of its old seconds at 5:5 and 0.51 at 320:320, so the aim of a third is not reached.
   * - 25
     - high
     - DFFHQNx1 leakage with CLK high and D=1 stored: the supply current averaged over 100 ps after
       a 1 ns hold is 2.03 nA, 8.7% from flat, against 0.228 nA at the operating point, and still
       0.243 nA at 100 ns. In the state !CLK, !D, QN it is flat within 0.8% at 1 ns and 15% low. A
       transient with a flatness test either errs or passes a wrong figure.
     - The transient only sets the state. The figure comes from a DC operating point with every
       node of the cell nodeset to the transient's final value (``src/leakage/leakage.cpp``). The
       output must end the transient and solve on the rail that the state's ``when`` names, and the
       storage node, the gates of the transistors that drive the output (from the netlist's PM_
       subcircuit of the output), must lie within 10% of the other rail after the transient and at
       the operating point. Other nodes are not judged: a stack node between two off transistors
       floats and relaxes over microseconds.
     - ``LeakageSimulation.OperatingPointOfTheOtherStoredValueIsAnError`` (each of two real states
       judged against the other's operating point, in both orders), ``LeakageJudge.*`` and
       ``LeakageSimulation.*AgreesWithBatchNgspice`` (one state a cell in batch ngspice, within
       2%), and ``LeakageSimulation.*StackNodeLeftOnARailIsNotTheOtherStoredValue`` (one state a
       cell whose stack node solves on the other rail while the storage node keeps its level). The
       known miss ``LeakageMiss.ScanFlopWithDAndSeHighAndSiLowHasAnOperatingPoint``
       (``signoff/pending``) holds the scan flop's states where ngspice finds no operating point.
