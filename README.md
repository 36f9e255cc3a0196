# pushout-ledger

pushout-ledger measures setup and hold of the ASAP7 sequential cells under two criteria and writes one Liberty library for each. The pass-fail criterion (`passfail`) asks whether the right value reaches the output. The push-out criterion (`pushout`) takes the offset at which the 50%-to-50% clock-to-output delay has grown 5% over its baseline, as in Register Cell Design and Timing Characteristics, section "Setup time/Hold time measurement". A C++17 tool drives libngspice through its shared API. It loads the kit's BSIM-CMG model and the cell's extracted netlist once for each job, finds every table entry by bisection, caches the raw figures of each run under the hash of its standalone deck, and records the values in a ledger. Liberty is written from the ledger alone. Beside each ledger (`ledger/CRITERION/CELL.csv`), `pushout join` writes `CELL.tool`, which names the tool that measured it by the SHA-256 of its measuring code and of the cell description, as the ledger's parts carry them. It also names the tool's time-step cap (`step_cap`), either `fastest ramp` for the tools before the cap followed the measured edges or `measured edges`, and the replay builds its batch decks with that cap, so that it runs the decks that measured the ledger.

## Commands

On a fresh machine of this project's kind, two commands do all set-up (missing Debian packages are installed first):

| command | what it does |
|---|---|
| `make` | the study: bisection with refinement of every table under both criteria, the clock's pulse widths (`make pulse`) and the leakage states (`make leakage`), the linear reference of every constraint and pulse entry, the unseen points, the kit's implied push-out, the ledger parts joined, `lib/CRITERION/CELL.lib`, the merged `build/lib/CRITERION/tt/pushout_ledger_CRITERION_tt.lib`, the replay of every push-out entry and pulse width (`make replay-all pulse-replay-all`) and `reports/accuracy.md`, all as `make -j` jobs |
| `make leakage` | the leakage of every cell in each state of the kit's `leakage_power` groups, into `ledger/leakage/CELL.csv` |
| `make test` | unit tests and the known misses, the libraries rewritten from the committed ledger and unseen results, the fixed sample, the plain reference sweeps and the fixed unseen points measured afresh, the push-out replay, the pulse widths' CI list (`make pulse-ci`: every pulse table's 5 ps entry under both criteria, one 320 ps entry, one plain 1 ps sweep, two unseen points and the replay of the 5 ps push-out entries), the accuracy gates, both `signoff run`s and the unmet list |

While the study runs, every characterise, reference, unseen and kit job prints one console line for each entry it finishes, with the value (or `no value` and the status), the runs, the seconds and the count done of its table (`17/49`), and a line of totals when the job ends. The characterise job of a delay or pin group prints only its totals. The full log of every job stays in its `.progress` file under `build/`, beside the job's output (`build/parts/CRITERION/CELL/GROUP.progress` for a table). Like the reference sweeps of a constraint table, its unseen points under each criterion are split over eight shard jobs (`build/unseen/CRITERION/CELL/GROUP/K.progress` for shard K), and `pushout unseen-join` puts their points back in grid order, while the unseen points of a delay arc take one run each and stay one job.

Before a change to the measuring code is used for a study, `make -j8 compare-tools OLD_COMMIT=REV` measures the CI sample of every cell with the tool of REV and with this checkout's tool, each from an empty cache of its own, and writes both values, runs and seconds of every entry into `reports/benchmark.md`. It fails when an entry differs by more than 0.5 ps.

`.ci/run` calls `make test`.

`LAUNCH="srun -c1" make -j64` sends the same jobs to Slurm. Jobs on one machine share the SQLite run cache in `build/cache/` in WAL mode, but WAL needs shared memory, which jobs on other hosts can't reach. With `LAUNCH` set, make therefore first turns the shared cache to rollback mode (`pushout cache-merge --into build/cache/runs.sqlite`), and each job only reads it. A job writes its new runs to a SQLite file of its own on node-local disk, in the folder that `JOB_CACHE_DIR` names or else in the node's `$TMPDIR`. When the job ends, the file is copied beside its output (`build/parts/CRITERION/CELL/GROUP.runs.sqlite` for a table), and once every job of a cell has ended, make merges the cell's job files into the shared cache (`make merge-caches` after a partial goal such as `make ledger`). A key already present with the same figures is skipped. The same key with other figures means that a run did not reproduce, and the merge stops with an error that names the key and both files. A garbled or cut-short job file also stops it, and then nothing is merged. The build folder must be on a filesystem that every node sees. A time limit, as in `LAUNCH="srun -c1 --time=60 --quit-on-interrupt"`, ends a hung job with an error, and `--quit-on-interrupt` lets one Ctrl-C stop the jobs. A job that Slurm kills at its limit can't hand its file back, so its new runs stay in the node-local file (`pushout-job-*`) and are not merged. `srun -I` fails a job that has to queue, so it suits only a `-j` no larger than the free CPUs. `make slurm-test`, part of `make test`, installs Debian's Slurm and munge where they are missing, brings up a one-node Slurm of this machine under `build/slurm/cluster`, runs the five sample entries of DFFHQNx1's `setup_rising.D.rise` under both criteria as one `srun` job each from an empty cache, merges their files, and runs them again. The first pass must match the committed ledger within 0.5 ps, and the second must take every run from the merged cache and leave the shared file untouched.

## Tools the project needs

| tool | use |
|---|---|
| `signoff` | the project's sign-off (`signoff run signoff/pushout.toml`, `signoff run signoff/passfail.toml`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on `signoff/pending` with its reason. |
| ngspice 45 with libngspice (`/usr/local`) | every simulation, through the shared API and in batch for standalone decks |
| OpenSTA (`sta`) and Yosys | read the written libraries in the tests and in signoff |
| ASAP7 in `$PDK_ROOT` and OpenROAD-flow-scripts in `$FLOW_HOME` | the extracted netlists, the BSIM-CMG models, the shipped Liberty headers and the LEF |

## Cells

The plan covers six cells. DFFHQNx1_ASAP7_75t_R (RVT, rising edge), DFFLQNx2_ASAP7_75t_L (LVT, falling edge), DHLx1_ASAP7_75t_SL (SLVT, a latch that is open while CLK is high) and SDFHx1_ASAP7_75t_R (RVT, the scan flop) are built now. Of the scan flop, the D pin's tables, the CLK to QN arc and the four pin capacitances are measured. Its SI and SE pins stand on `signoff/pending` with the other two cells. Each cell is measured on the shipped cell's own grid, so the x2 flop's loads run from 1.44 to 92.16 fF where the x1 flop's run from 0.72 to 46.08 fF. Users asked for ASYNC_DFFHx1_ASAP7_75t_R, but the kit on this machine has no such cell in its netlists or libraries. DFFASRHQNx1_ASAP7_75t_R, its only asynchronous flop, will stand in for it.

## How an entry is measured

Every constraint run stores a value at a first clock edge, waits one period and moves D relative to the second (test) edge. Only the test edge has the table's clock slew. Each run ends as a pass, a fail or an error, and only an error stops the search. The baseline is taken a quarter period from the edge on the same output edge, and a run 20 ps further out must agree within 0.1%. Every constraint and pulse-width run loads the output with the smallest load of the cell's delay grid (0.72 fF, and 1.44 fF on the x2 flop), and the push-out tables hold for that load. The time step of a flop's constraint run is capped at a tenth of the faster of its data ramp and its test edge's clock ramp, and at 2 ps. A delay run is capped at a tenth of its input ramp. The store edge always has the grid's fastest ramp, and its PWL corners are breakpoints, so ngspice's error control resolves it without the cap. The latch's closing-edge and glitch arcs keep a tenth of the grid's fastest ramp (0.625 ps), because their figure is set by the latch's internal nodes and not by the input ramps. At a 2 ps cap a glitch peak at 266.7 ps / 266.7 ps came out 4 mV low, which moved its hold limit by 0.78 ps, and at 40 ps / 40 ps the closing-edge cliff moved past a written setup value, while a quarter of the step agreed with the fine cap (`reports/benchmark.md`). Bisection starts from a warm bracket wherever the table already has values. With three neighbours on the corners of a grid cell, the bracket is ±0.3 ps around their plane. With two in a row or column it is at least ±0.75 ps around their line, and with one it is ±10 ps. The bracket is widened by doubling until its ends pass and fail. The first entry of a table, and every entry of a fixed list such as the CI sample, starts cold, between the quarter period and the far side. Bisection stops at 0.1 ps and writes the passing end. The result is then rerun at half the time step, where 0.5 ps farther must pass and 0.5 ps nearer must fail. Where that proof fails, the entry is measured again at half the step and proven at a quarter step, at most twice, and the ledger's `step_divisor` column records the step that the value was measured at. An entry that errs or still does not converge gets no value, and its table is left out of the library.

A failed capture counts as an infinite delay, as a sweep from the quarter period meets it. So the push-out limit is the 5% crossing or the capture cliff, whichever comes first. Where the cell stops capturing while its delay is still under 4.5%, the bracket closes on the cliff at 0.1 ps, and the entry is written with the ledger status `cliff`. There push-out and pass-fail coincide. The bracket is not halved further toward a cliff, because runs within femtoseconds of it end the window metastable, between the rails, which is an error. A 5% crossing within 0.1 ps of the cliff keeps halving down to 1 fs until its passing end lies in the 5 +- 0.5% band. If the nearer end still captures late there, the delay jumps past 5% in one step and the entry is left unconverged.

The degradation against offset need not be monotone. On DFFHQNx1's setup with D falling, a late D edge delays the cell's internal inverted clock, which lifts CLK-to-QN into a hump that peaks near 5% before the data path takes over near the cliff (see "Results"). The push-out limit is then the crossing farthest from the edge.

A cell whose storage is clocked on `!CLK` stores and tests on falling CLK edges, and its offsets are taken from CLK's falling 50% point. The reader refuses an arc whose timing type disagrees with the storage clock (a `setup_rising` arc on a `!CLK` flop) and names the file and line.

A latch is described by its `latch` group (`enable` and `data_in`), and its arcs fall into three classes. Its CLK-to-Q arc is timed from the opening edge, and its D-to-Q arc (`combinational`) is measured with the latch held open. Setup is taken at the closing edge. D moves while the latch is open, pass-fail asks that Q holds the new value after the latch closes, and push-out takes the offset where the D-to-Q delay has grown 5% over its baseline with D a quarter period before the closing edge. Hold is a glitch arc. D moves after the closing edge and Q must not move, so pass-fail asks that Q stays within 50% of the swing and ends on its rail, and push-out takes the offset where the glitch peak (the largest excursion from the held rail, either way) reaches the baseline's glitch plus 5% of the swing. The three checking runs of a glitch arc (baseline, flatness run and quarter-period probe) must stay within 5% of the swing, the flatness run's glitch must be within 1 mV of the baseline's, and an output transition there is an error. Bisection, convergence and replay judge glitch arcs by the offset alone. The latch's setup with D falling is the plainest cliff: its D-to-Q delay falls by up to 3.9% toward the closing edge while the storage node stalls mid-rail, and capture stops before the delay ever grows, so most of its push-out entries are `cliff` entries.

The testbenches are SPICE deck templates in `decks/` (`constraint.sp` for flops, `closing.sp` and `glitch.sp` for the latch's setup and hold, `delay.sp`, `transparent.sp` for D to Q, and `capacitance.sp`), built into the tool. Each holds its title line, the model include, the netlist, the supplies, the stimulus sources, the load, the `.tran` line and the `.meas` lines, with named fields such as `{clock_pwl}` and `{final_at}` that the tool fills. The filled template is the standalone deck, and its hash is the run's cache key. The session loads the lines before `.tran` and alters the sources and the load from one point to the next. A template without its title line, with an unknown or unclosed field, or with a field that the tool leaves unfilled is refused with the template's name and line. Every later testbench will be a template too. The move from decks built in C++ changed no deck: the filled templates give byte for byte the decks that the previous code wrote for five points of DFFHQNx1 (`tests/fixtures/previous_decks`, test `PreviousDecks`). Since the step cap follows the measured edges, the `.tran` line's step is the one difference, and the test swaps in the step of a hand calculation before it compares.

The scan flop stores the output of its scan mux (`next_state = "!((SE & SI) | (!SE & D))"`), so each constraint pin matters only in some states of the other inputs. The cell description lists these side states under each arc as `[[arc.side]]` tables, each a `when` in Liberty syntax with its `sdf_cond`. D is measured with SE low and SI at either level (`!SE & SI` and `!SE & !SI`). The reader refuses a side state that names an unknown pin, sets the clock or the constrained pin itself, leaves another input unset, or leaves the constrained pin without effect on the next state (D with SE high), and it names the file and line. The deck templates hold each side pin at its level for the whole run with a DC source of its own (the `{held_sources}` field, which is left out for cells without side pins). Every side state is its own table with every gate, and the ledger's `when` column names it. The side states of one table are refined together, so both are measured on every inserted line. The unconditioned table is derived from them at the join without a run: each entry is the larger value and names in `set_by` the side state that set it, whose reference, replay and convergence figures it takes (the first state on a tie). Its unseen points compare its interpolation with the larger direct value. The writer emits one `timing ()` group per side state with its `when` and `sdf_cond`, then the unconditioned group, and it leaves an edge's tables out of all of them together when any one misses a gate, because OpenSTA applies a conditional check that no case analysis turns off, so one side state written alone would stand for both. The CLK-to-QN delay is measured with D captured (`!SE & SI`) and with SI captured (`!D & SE`), and the library holds the slower of the two at every point. D is captured with SI high, because with SI low ngspice stops with "timestep too small" at 0.74 ps at 7 of the 49 grid points (the known miss `ScanFlopDelayMiss`), and SI is captured with D low, because ngspice finds no operating point with D and SE high and SI and CLK low. Pin capacitance is measured in every state of the other data inputs with the clock idle, so the output holds, and each table takes the largest of those states. For the latch the clock idle means closed, so its D is not measured open, where it also drives the storage node and draws more. A capacitance run whose operating point fails starts with its data pin high.

The clock's minimum pulse width and the cell's leakage come from ledgers of their own, `ledger/CRITERION/CELL.pulse.csv` (with its unseen results in `CELL.pulse.unseen.csv`) and `ledger/leakage/CELL.csv`. `pushout liberty` takes them with `--pulse`, `--pulse-unseen` and `--leakage`, and the Makefile passes all three for every built cell, so its library is written only with them. The clock pin gets a `min_pulse_width` group for each side state of the cell's `[[pulse]]` table, with `rise_constraint` for the high pulse and `fall_constraint` for the low one over the clock slew (the kit's `mpw_constraint_template_7x7`, or a template named after its size on a refined axis). The latch has its high pulse only. After them comes an unconditioned group that holds the larger side state at every slew. It must be the last `min_pulse_width` group on the pin, because OpenSTA ignores `when` there and keeps the last group it reads, for its check and for the `WIDTH` that `write_sdf` writes. With the kit's DFFHQNx1 it reports 28.08 ps for the high pulse, the `!D` value, where D=1 needs 35.40 ps. The tables of one pulse pass the accuracy gates of `pushout accuracy` and are written or left out together, as the constraint tables are. Leakage is a `leakage_power` group per state with its `when` and `related_pg_pin : VDD`, and `cell_leakage_power` is the mean over the states (229.737 pW for the kit's eight DFFHQNx1 states). A state without a value, or with a negative one, leaves all of the cell's leakage out, listed as `CELL/leakage/VDD/leakage_power`. Both criteria's libraries take the same leakage ledger.

## How the tables are checked

Every constraint entry is also found by a plain linear sweep, the reference. It starts at the quarter period and steps toward the edge, 5 ps at a time until the first pass-fail failure, then 1 ps at a time toward each criterion's first failure, so one sweep serves both libraries. The last passing 1 ps offset is the reference, and bisection must lie within 2 ps of it at every entry. Every offset of a sweep is the quarter period minus a whole number of picoseconds, so the plain 1 ps sweep that CI runs from an empty cache must give the committed offset exactly. A sweep cannot see a failing window narrower than its step, 5 ps far from the limit and 1 ps near it. The sweep also records, in the ledger's `reference_nonmonotone` column, every push-out entry whose outcome passes again nearer the edge after a failure. `reports/accuracy.md` lists those entries per table as ill-conditioned under a 5% criterion, because their limit can jump between neighbouring entries.

After a table is measured, the bilinear error of every interval is estimated from the table's own second differences (h²/8 times the curvature). Where the estimate is over half the bound (1 ps for constraints, 2.5% or 1 ps for delays and slews), the interval's midpoint is measured and added, at most three points on an axis. A refined table gets its own template, named after its size. When the cell libraries of a criterion are merged, their headers must agree line for line, so an RVT and an LVT cell can share a library only while the two kit headers give the same units, thresholds and voltages. A template name that an earlier cell's library gives to a different grid is renamed to the first free NAME_2, NAME_3, ... together with the tables that use it.

The unseen points are the points one third and two thirds of the way through both axes of every cell of the shipped grid, 72 a table, which refinement never sees. Each is measured directly (a bisection from ±2.5 ps around the interpolated value, or one delay run) and compared with the interpolation of the ledger's table. Because push-out need not be monotone, a push-out point then gets a guard sweep in 5 ps steps from 30 ps above the found value toward it. A failure there moves the direct value to the limit of that failing window, bisected in the window, and the point is flagged `moved` in the results. A window narrower than 5 ps or more than 30 ps away stays unseen (known miss `UnseenGuardMiss.HumpThirtyFivePsAboveIsFound`). The worst error must be within 2 ps for constraints and within 5% or 2 ps, whichever is larger, for delays and slews. The results are committed beside the ledger with the ledger's SHA-256, and CI measures both points of the first and the last cell of every table again.

A table that misses any of these checks is left out of its library and stands on `signoff/pending` as `study:arc:CELL/TIMING_TYPE/PIN/EDGE` with its measured error. `make pending` prints the list and fails when a left-out table or a known miss has no row there, when a row stands for a table that every library writes, or when a row names an accuracy check (kit median, linear reference, unseen points, timed paths) of a built cell.

Any point can be written as a standalone deck that batch ngspice runs, printing the same figures with `.meas`:

```
build/pushout deck --cell cells/DFFHQNx1_ASAP7_75t_R.toml --group setup_rising.D.rise \
  --data-slew 20 --clock-slew 40 --offset 8.4 --out setup.sp
ngspice -b setup.sp
```

Replay runs such decks at every written push-out entry, at the step the entry was measured at, against a fresh same-edge baseline. An ordinary entry must show a degradation of 5 +- 0.5% at the written offset and fail 0.5 ps nearer. A `cliff` entry must capture with a degradation under 5.5% at the written offset and must not capture at all 0.5 ps nearer.

One entry's whole curve, from the quarter period to the cliff, is written by `pushout curve` (offset, delay, degradation and capture as CSV):

```
build/pushout curve --cell cells/DFFHQNx1_ASAP7_75t_R.toml --group setup_rising.D.fall \
  --data-slew 5 --clock-slew 100 --step 0.5 --out curve.csv
```

`make plots` sweeps the six curves of `reports/degradation.png` and writes the figure and `reports/degradation.md` with `reports/degradation_plot.py` (Debian's python3-matplotlib, installed when missing).

## Minimum pulse width

The clock's minimum pulse width is measured for each pulse and side state that a cell's `[[pulse]]` table names: the high and the low pulse on the flops, the high pulse (the opening one) on the latch, with D at either level (`D`, `!D`), and on the scan flop with D captured, SE low and SI held high (`D & !SE & SI`, `!D & !SE & SI`). A run stores the value opposite to the state's next state, moves D to the state's level a quarter period before the pulse, and gives one clock pulse whose two edges both have the table's slew (`decks/constraint.sp`, whose `t_clk` is the capturing edge, the second of its sense in every run). The width is taken between the 50% points. Where the width is shorter than the ramp, the two ramps meet where they cross and the pulse peaks below the rail (0.625 of the supply for 100 ps at a 320 ps slew). A flop's high pulse captures on its first edge and its low pulse on its second; a falling-edge flop is the mirror. Capture is judged from the output's level at the end of the window, within 10% of the new rail, in the tool and in the replay's `.meas` (`find ... at=`), because near the limit the output can cross 50% and return: DFFHQNx1's high pulse with D=1 at 5 ps and 36 ps crosses at 47.9 ps after the clock and ends on its old rail (test `PulseKit.OneEntryAgainstBatchNgspice`). Under push-out the CLK-to-output delay from the capturing edge must stay within 5% of its baseline, a pulse of half the period proven flat by one 20 ps wider.

Bisection runs between a quarter period and the narrowest pulse, 1 ps, which must fail; a pulse that fails at every width, or passes at every width, is an error entry with no value. The linear reference steps down from a quarter period in 5 ps and then 1 ps steps. The time step is capped at a tenth of the pulse's own ramp and at 2 ps. The half-step proof, refinement (on the clock slew alone, with the side states of a pulse on one axis), the unseen points (one third and two thirds into every interval of the kit's 7-point axis, 12 a table, with the push-out guard) and the replay work as on the constraint tables, with the same 2 ps bounds. The jobs are `pushout pulse-characterise`, `pulse-reference`, `pulse-unseen`, `pulse-join` and `pulse-unseen-join` (`make pulse`), and `pulse-replay` replays the push-out entries in batch ngspice. `pushout pulse-deck` writes one run as a standalone deck:

```
build/pushout pulse-deck --cell cells/DFFHQNx1_ASAP7_75t_R.toml --group min_pulse_width.CLK.high --when D \
  --slew 5 --width 36 --out pulse.sp
```

## Leakage

`pushout leakage --cell cells/CELL.toml --out ledger/leakage/CELL.csv` measures a cell's leakage in every state that its kit library names in a `leakage_power` group on VDD (8 states for each flop, 6 for the latch and 32 for the scan flop). Each state keeps its `when` as the kit writes it, for example `(CLK * D * !QN)`, and only the states come from the kit, never its values. A `when` must set every input and the output once. One that cannot be read, names another pin or leaves a pin unset is refused with the library's file and line.

We set each state with a short transient from `decks/leakage.sp`. The inputs start at levels that store the value the `when` asks for, which are the state's own levels where they do and otherwise those with the fewest inputs changed. The storing edge follows with the grid's fastest ramp (a flop's active edge, or the latch opening and closing). Then the clock and the other inputs move to the state's levels, four nominal delays apart, and hold for four more. The transient alone gives no figure, because floating nodes inside the cell charge through leakage with time constants of tens of nanoseconds. The figure comes from a DC operating point of the same circuit with the inputs held at the state's levels and every circuit node nodeset to its value at the end of the transient. The supply current there times the supply is the state's value, in the header's `leakage_power_unit`, and `cell_leakage_power` is the mean over the states, as the kit takes it.

A state is an error with no value in these cases:

- the cell cannot hold it, such as a latch open with Q unlike D (the kit lists no such state),
- the transient ends with the output off the rail that the `when` names,
- the storage node, the gates of the transistors that drive the output (read from the netlist's PM_ subcircuit of the output, such as `xdut.n_m11_g` and `xdut.n_m23_g` on DFFHQNx1), is not within 10% of the rail opposite the output after the transient and at the operating point; where it ends the transient on one rail and solves on the other, the operating point has landed in the other stored value,
- the output at the operating point is not within 10% of the `when`'s rail,
- ngspice fails.

Other nodes are not judged. A stack node between two transistors that are off floats: on DFFHQNx1 with `(CLK * !D * QN)` one such net ends the transient at 0.682 V and solves at 0.026 V while QN and the storage node keep their rails, and it relaxes over microseconds (0.653 V after a 100 ns hold), so no short transient leaves it where the operating point puts it.

At the operating point a warning of a singular matrix is forgiven only when ngspice's gmin or source stepping then completes. The scan flop cannot start a transient at some input levels, so its state is stored with the next store levels whose transient ngspice completes.

The transient and the operating point of a state are cached as one run. The key is the hash of the transient's standalone deck, the model files, the ngspice version and a hash of the leakage code (`src/leakage/` and `decks/leakage.sp`). That code is kept out of the measure hash, so that adding leakage changed no key of the constraint and delay runs. `--decks FOLDER` writes both standalone decks of every state. Batch ngspice prints the operating point of the second as `supply_start` and `out_start`.

A leakage ledger row has the group `leakage`, the table `leakage_power`, no pin, the state's `when` and the value in the header's unit. The files in `ledger/leakage/` are written by the tool.

## Layout

| folder | contents |
|---|---|
| `src/` | the tool: `kit/` readers, `spice/` session and deck filling, `measure/`, `search/`, `cache/`, `ledger/`, `liberty/`, `leakage/` |
| `decks/` | the SPICE deck templates of the testbenches |
| `cells/` | one description per cell |
| `ledger/`, `lib/`, `reports/` | committed results (generated; `lib/` files say so in their first line, and each report names its generator) |
| `signoff/` | sign-off configurations, the locked limits (copied from the specification's lock with `make lock`), and `pending`, the unmet list |
| `tests/` | unit tests, `tests/cases/` for inputs we wrote, `tests/faults/` for planted faults |
| `doc/` | `design_review.rst` |

## Results

DFFHQNx1_ASAP7_75t_R is characterised under both criteria. At a data slew of 20 ps and a clock slew of 40 ps (D rising), the setup is 8.44 ps under push-out and 5.63 ps under pass-fail, where the kit's library gives 10.64 ps. Refinement added a clock slew of 240 ps to four tables and 60, 120 and 240 ps to the push-out setup with D falling. That table is left out of the push-out library and stands on `signoff/pending`, because its push-out is not monotone against offset. A late falling D delays the cell's internal inverted clock by up to 4 ps, which lifts the CLK-to-QN degradation into a hump before the data path takes over near the cliff (`reports/degradation.png`). At a data slew of 5 ps the hump peaks at 4.75% for a clock slew of 80 ps and at 5.40% for 120 ps, so between 90 and 100 ps the farthest 5% crossing, which is the limit, jumps from -13.41 ps to -1.40 ps. No grid can interpolate that jump: refinement asks for a fourth point and the unseen points miss by up to 3.20 ps. The unseen points were measured again with the guard, which moved none of them, and the crossings agree with the table's bisection within 0.06 ps.

| figure | value | command |
|---|---|---|
| sign-off of the push-out library, four cells | SIGNOFF PASS, with the planted baseline fault and the latch fault caught | `signoff run signoff/pushout.toml` (in `make test`) |
| sign-off of the pass-fail library, four cells | SIGNOFF PASS, with the planted latch fault caught | `signoff run signoff/passfail.toml` (in `make test`) |
| median error of delays and slews against the kit, DFFHQNx1 alone | 3.97% | signoff's `kit_median_error_tt_plain_pct`, when the libraries held DFFHQNx1 alone (commit 00f18f1) |
| median error of constraints against the kit, push-out, DFFHQNx1 alone | 22.69% | signoff's `kit_median_error_tt_constraints_pct`, when the libraries held DFFHQNx1 alone (commit 00f18f1) |
| median error of constraints against the kit, pass-fail, DFFHQNx1 alone | 34.93% | signoff's `kit_median_error_tt_constraints_pct`, when the libraries held DFFHQNx1 alone (commit 00f18f1) |
| bisection against the linear reference, every constraint entry (231 push-out, 210 pass-fail) | largest difference 0.988 ps (push-out) and 0.968 ps (pass-fail), every entry with a reference | `make` (the reference sweeps and `reports/accuracy.md`) |
| plain 1 ps sweep at 5/5 of each table from an empty cache | equal to the committed offset in all eight cases, within 0.90 ps of bisection | `make reference-ci` |
| unseen points, worst error of a written table | 0.86 ps (constraints), 1.14 ps (cell_fall at 213 ps slew, 3.84 fF) | `make` (the unseen jobs and `reports/accuracy.md`) |
| unseen points, push-out setup with D falling | 3.20 ps at 13.3 ps / 106.7 ps, left out; the guard moved none of the 288 push-out constraint points | `make` (the unseen jobs, measured again with the guard) and `reports/accuracy.md` |
| push-out setup with D falling at a data slew of 5 ps, clock slews 80 to 120 ps | hump maximum 4.748% to 5.399%; 5% crossings -11.85 ps (80), -13.41 ps (90), -1.40, -8.76 and -14.73 ps (100), -0.38, -13.53 and -15.42 ps (110), +0.23 ps (120); last capture -20.38 to -26.88 ps | `make plots` (`reports/degradation.md`, `reports/degradation.png`) |
| kit's implied push-out, median per table | setup D rising 6.81%, setup D falling 8.77%, hold D rising 0.50%, hold D falling 9.63%; 25 of 196 kit entries fail to capture. The runs were made again with the measuring code of the scan flop's study, and the figures before were 7.12%, 8.77%, 0.60% and 9.89% with 24 fails | `make kit-implied`, then `make kit-report` |
| replay of every push-out entry in batch ngspice | 231 of 231 pass, degradation 4.508% to 5.000% | `make` (target `replay-all`) |

DFFLQNx2_ASAP7_75t_L, the falling-edge flop, is characterised under both criteria, and every one of its tables passes every gate, so both libraries hold all of its arcs. Its ledgers were measured again from an empty cache by the tool of measure hash a5f5c14d, with the step cap by measured edges and the warm brackets, and each of its 428 constraint entries lies within 0.42 ps of the value that the tool before measured. At a data slew of 20 ps and a clock slew of 40 ps (D rising), its setup is -3.52 ps under push-out and -11.37 ps under pass-fail, where the kit's library gives -6.09 ps. Refinement added a slew of 240 ps to the clock axis of three tables and to both axes of the push-out setup with D rising. No entry of the cell is a cliff entry, and the linear reference finds no ill-conditioned entry.

| figure (DFFLQNx2_ASAP7_75t_L) | value | command |
|---|---|---|
| setup at 20 ps / 40 ps, D rising | -3.52 ps (push-out), -11.37 ps (pass-fail), kit -6.09 ps | `make` (row `setup_falling.D.rise` 20, 40 of `ledger/CRITERION/DFFLQNx2_ASAP7_75t_L.csv`), kit value from signoff's `models/reference.tt.csv` |
| the new tool against the one before, every constraint entry | largest difference per table: push-out setup D rising -0.414 ps (80:240), setup D falling +0.126 ps, hold D rising -0.414 ps (320:80), hold D falling -0.288 ps; pass-fail setup D rising +0.229 ps, setup D falling +0.185 ps, hold D rising -0.393 ps, hold D falling -0.239 ps | `python3 reports/ledger_diff.py --old ledger/CRITERION/DFFLQNx2_ASAP7_75t_L.csv --revision e7c5061 --new ledger/CRITERION/DFFLQNx2_ASAP7_75t_L.csv` |
| bisection against the linear reference, every constraint entry (218 push-out, 210 pass-fail) | largest difference 0.972 ps (push-out) and 0.971 ps (pass-fail), every entry with a reference | `make` (the reference sweeps and `reports/accuracy.md`) |
| unseen points, worst error | 1.33 ps (constraints, push-out setup with D rising at 106.7 ps / 106.7 ps), 0.92 ps (cell_fall at 213 ps slew, 7.68 fF); the guard moved none of the 288 push-out constraint points | `make` (the unseen jobs and `reports/accuracy.md`) |
| replay of every push-out entry in batch ngspice | 218 of 218 pass, degradation 4.521% to 5.000% | `make` (target `replay-all`) |
| the study from an empty cache, every gate, 8 jobs | 61.4 min (65.2 min before the shards were dealt by period and the unseen points sharded), against 75.5 min with the tool before | `make -j8 -k CELLS=DFFLQNx2_ASAP7_75t_L ledger unseen kit-implied lib/pushout/DFFLQNx2_ASAP7_75t_L.lib lib/passfail/DFFLQNx2_ASAP7_75t_L.lib replay-all` (`reports/benchmark.md`) |
| kit's implied push-out, median per table | setup D rising 9.53%, setup D falling 3.15%, hold D rising 4.13%, hold D falling 3.94%; 12 of 196 kit entries fail to capture | `make kit-implied`, then `make kit-report` |

DHLx1_ASAP7_75t_SL, the latch, is characterised under both criteria. The pass-fail library holds all of its arcs, and the push-out library holds all but the setup with D rising, which stands on `signoff/pending`. At the closing edge the latch's D-to-Q delay does not grow before capture stops. With D falling it falls by up to 3.9% toward the edge, so 26 of the 56 push-out entries of that table are `cliff` entries, and each lies within 0.04 ps of the pass-fail value. With D rising, 14 of the 80 entries are cliffs. At data slews of 160 to 320 ps and clock slews of 40 to 80 ps the degradation there passes 5% and falls back before the cliff, so the linear reference flags 8 entries as ill-conditioned. At 320 ps / 60 ps bisection lands on the cliff at -5.27 ps, 18.77 ps nearer the edge than the reference's farthest crossing, and the table misses the reference, refinement and unseen-point gates. One entry (D rising at 20 ps / 20 ps) is proven only when measured at half the step, where its setup is 0.08 ps. At a data slew of 20 ps and a clock slew of 40 ps (D rising), the latch's setup is -5.16 ps under push-out (in the ledger, outside the library) and -6.52 ps under pass-fail, where the kit's library gives -6.48 ps. With D falling it is 7.64 ps under push-out and 6.70 ps under pass-fail. On the hold tables, the glitch arcs, push-out lies 3.89 ps (D rising) and 6.17 ps (D falling) above pass-fail at the median, so on this latch the two criteria do not coincide.

| figure (DHLx1_ASAP7_75t_SL) | value | command |
|---|---|---|
| setup at 20 ps / 40 ps | D rising: -5.16 ps (push-out, table left out), -6.52 ps (pass-fail), kit -6.48 ps. D falling: 7.64 ps (push-out), 6.70 ps (pass-fail) | `make` (rows `setup_falling.D.rise` and `setup_falling.D.fall` 20, 40 of `ledger/CRITERION/DHLx1_ASAP7_75t_SL.csv`), kit value from signoff's `models/reference.tt.csv` of the pass-fail run |
| push-out minus pass-fail, median and range | hold (glitch arcs): D rising +3.89 ps (+1.70 to +15.92 ps), D falling +6.17 ps (+4.30 to +16.88 ps); setup (closing edge): D falling +0.00 ps (+0.00 to +46.17 ps, 26 cliff entries), D rising +2.77 ps (+0.00 to +19.92 ps, 14 cliff entries) | `make` (`reports/accuracy.md`, section "Push-out against pass-fail") |
| bisection against the linear reference, every constraint entry (241 push-out, 196 pass-fail) | largest difference 0.965 ps (push-out, written tables) and 0.945 ps (pass-fail), every entry with a reference; 18.77 ps at 320 ps / 60 ps on the push-out setup with D rising, which is left out | `make` (the reference sweeps and `reports/accuracy.md`) |
| unseen points, worst error of a written table | 0.86 ps (constraints, push-out setup with D falling at 53.3 ps / 213.3 ps), 0.55 ps (D-to-Q cell_fall at 213 ps slew, 3.84 fF); 7.97 ps on the left-out push-out setup with D rising; the guard moved none of the 288 push-out constraint points | `make` (the unseen jobs and `reports/accuracy.md`) |
| replay of every push-out entry in batch ngspice | 241 of 241 pass: 201 ordinary entries (degradation 4.516% to 5.000% on setup, by offset on hold) and 40 `cliff` entries (degradation -27.67% to +3.97%, no capture 0.5 ps nearer) | `make replay-all CELLS=DHLx1_ASAP7_75t_SL` |
| kit's implied push-out, median per table | setup D rising 7.00%, setup D falling -0.02% (D-to-Q degradation); hold D rising 1.49%, hold D falling 5.22% of the swing (glitch over the baseline's); 19 of 196 kit entries fail to capture, all on setup. Measured again with the re-measured tables, every figure the same | the `kit-implied` runs of the four groups, then `make kit-report` |
| kit medians per table (push-out / pass-fail) | setup D rising -, 20.3%; setup D falling 18.3%, 24.9%; hold D rising 13.5%, 57.3%; hold D falling 17.7%, 114.0%; CLK-to-Q cell_rise 3.0%, cell_fall 4.1%; D-to-Q cell_rise 2.6%, cell_fall 1.8% | both `signoff run`s of `make test`, then `make kit-report` (`reports/kit_comparison.md`) |
| the latch fault (setup written as `setup_rising`) | caught in both libraries. Pass-fail: the stated setup_rising has no failing offset down to -100 ps, against the written -0.59 ps (D rising) and 8.11 ps (D falling). Push-out: the stated setup_rising with D falling re-measures to -6.54 ps against the written 8.11 ps, and the library no longer states the setup_falling table | `signoff run signoff/passfail.toml` and `signoff run signoff/pushout.toml`, fault `latch_setup_edge` (`make latch-fault-check LATCH_CRITERION=...` on the patched copy) |

SDFHx1_ASAP7_75t_R, the scan flop, is characterised for its D pin under both criteria, in each of D's two side states (`!SE & SI` and `!SE & !SI`). Each written table has a conditional `timing ()` group per side state with its `when` and `sdf_cond`, and an unconditioned group that takes the larger side state at every entry. The pass-fail library holds the setup and hold of D falling, and the push-out library the hold of D falling. Every other set is left out and stands on `signoff/pending` with its measured error. Most of the losses are ngspice's: runs with SI low, and the CLK to QN run with SI captured, stop with "timestep too small" on an internal node or on a held pin's source (setup D rising, 8 entries without value; hold D rising, one reference; CLK to QN, 2 of 72 unseen points), in the session and in batch. The cell therefore has no CLK to QN arc in either library yet, although every grid point of both of its side states has a value and the two lie within 0.12 ps of each other. Push-out setup with D falling misses on its own terms: refinement asks for 5 points past the shipped grid on the clock axis, and with SI low bisection lies 17.69 ps from the reference at 20 ps / 160 ps. At a data slew of 20 ps and a clock slew of 40 ps, the setup with D falling is 14.57 ps (SI high) and 9.11 ps (SI low) under push-out and 4.82 and 1.16 ps under pass-fail, where the kit gives 6.82 and 6.04 ps. SI high sets the setup with D falling at every entry. Under pass-fail SI low sets the hold with D falling at every entry, and under push-out the two states set it at 31 and 33 of its 64 entries. On the hold tables the two side states lie within 1.7 ps of each other.

| figure (SDFHx1_ASAP7_75t_R) | value | command |
|---|---|---|
| sign-off of both libraries, four cells | SIGNOFF PASS (push-out: 7 passed, faults 2 of 2; pass-fail: 7 passed, faults 1 of 1) | `signoff run signoff/pushout.toml` and `signoff run signoff/passfail.toml` (in `make test`) |
| kit medians per written table (push-out / pass-fail), unconditioned, `!SE & SI`, `!SE & !SI` | hold D falling: 46.8%, 51.5%, 51.0% / 23.5%, 24.5%, 23.0%; setup D falling: - / 37.0%, 36.5%, 31.1% | both `signoff run`s of `make test`, then `make kit-report` (`reports/kit_comparison.md`) |
| bisection against the linear reference, worst per table (push-out / pass-fail) | setup D falling -0.97 ps (SI high), -17.69 ps (SI low, left out) / -0.96, -0.98 ps; setup D rising -0.92, -0.99 ps / -0.96, -0.98 ps, 8 entries without reference; hold D rising -0.96, -0.93 ps / -0.95, -0.97 ps, one entry without reference; hold D falling -0.90, -0.98 ps / -0.92, -0.95 ps | `make` (the reference sweeps and `reports/accuracy.md`) |
| unseen points, worst error per table (push-out / pass-fail) | setup D falling 7.89 and 8.75 ps (left out) / 0.55 ps; setup D rising 0.63 ps with SI high, none with SI low / 0.70 ps; hold D rising 0.39 ps / 0.39 ps; hold D falling 0.55 ps / 0.55 ps; CLK to QN 1.15 ps (cell_fall), 2 of 72 points without a direct value | `make` (the unseen jobs and `reports/accuracy.md`) |
| `!SE & SI` minus `!SE & !SI`, median and range | setup D falling +4.17 ps (+0.86 to +5.89) / +2.98 ps (+1.15 to +4.39); setup D rising +0.43 ps / +0.42 ps; hold D rising -0.16 ps / -0.13 ps; hold D falling -0.01 ps (-1.02 to +0.38) / -1.00 ps (-1.69 to -0.24); CLK to QN, D captured minus SI captured, at most +0.12 ps | `make` (`reports/accuracy.md`, section "Side states") |
| kit's implied push-out, median per table (SI high / SI low) | setup D rising 10.25% / 9.19%; setup D falling 9.94% / 11.78%; hold D rising 2.10% / 1.64%; hold D falling 18.07% / 18.80%; 61 of 392 kit entries fail to capture and 5 end in a simulator error | `make kit-implied`, then `make kit-report` |
| replay of the push-out entries in batch ngspice | hold D rising 112 of 112, hold D falling 128 of 128 and setup D falling 144 of 144 pass, degradation 4.506% to 5.020%; setup D rising stopped at its entries without value after 66 passes | `make -k replay-all CELLS=SDFHx1_ASAP7_75t_R` |
| the 5/5 entry of every D table in both side states, from an empty cache | equal to the ledger in all 16 cases (difference below 0.0001 ps) | `make sample` (in `make test`) |
| the study on 8 cores | 324.5 min over three runs of one command, of which the first started from an empty cache | `make -j8 -k CELLS=SDFHx1_ASAP7_75t_R ledger unseen kit-implied lib/pushout/SDFHx1_ASAP7_75t_R.lib lib/passfail/SDFHx1_ASAP7_75t_R.lib replay-all` (`reports/benchmark.md`) |
| `make test` on two cores with the four cells, build included | 29.3 min (commit 71182b5) | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone (`reports/benchmark.md`) |

With the four cells in the libraries, signoff's median error against the kit is 2.70% for delays and slews, and 29.15% (push-out) and 29.41% (pass-fail) for constraints (both `signoff run`s of `make test`). SDFHx1 adds no delay or slew, and its hold with D falling lies 6 to 7 ps above the kit's under push-out, which lifts the push-out figure from the 17.91% of the three cells before it. The delays and slews of DFFLQNx2 moved with the step cap of its delay runs, by 0.1 to 0.2 points of median error per table. `reports/kit_comparison.md` gives each cell's medians by table.

Leakage is measured for the four cells. DFFHQNx1, DFFLQNx2 and DHLx1 have a value in every state and a `cell_leakage_power`. The scan flop's four states with D and SE high and SI low have no operating point (the known miss `LeakageMiss.ScanFlopWithDAndSeHighAndSiLowHasAnOperatingPoint`), so its leakage is left out of both libraries.

| figure (leakage) | value | command |
|---|---|---|
| states with a value, and their range | DFFHQNx1 8 of 8 (145.02 to 212.79 pW), DFFLQNx2 8 of 8 (1527.40 to 2127.00 pW), DHLx1 6 of 6 (11028.25 to 13843.56 pW), SDFHx1 28 of 32 (164.95 to 282.01 pW) | `make leakage`, rows of `ledger/leakage/CELL.csv` |
| one state a cell in batch ngspice, from the tool's standalone decks | the operating point's figure within 0.001% of the tool's in all four cells, and each transient ends on the `when`'s rail | `build/unit_tests --gtest_filter='LeakageSimulation.*'` |
| each state against the kit's value of the same `when` | ours / kit from 0.611 to 0.881 over the 50 states with a value: DFFHQNx1 0.690 to 0.842, DFFLQNx2 0.611 to 0.750, DHLx1 0.657 to 0.704, SDFHx1 0.713 to 0.881 | `make reports/pulse_leakage.md` |
| `make leakage` from an empty cache, two jobs | 2.0 min with the check of the tool's build, of which the scan flop's job took 92.4 s | `make JOBS=2 -j2 leakage` |

`reports/accuracy.md` gives every table's reference difference, unseen error and inserted points. `reports/kit_comparison.md` breaks the comparison with the kit down by table and gives the kit's implied push-out, and `reports/benchmark.md` gives the cost of bisection, reference and unseen entries, the whole study on 8 cores and `make test` on two cores. Each names the commands that made it.

Every built cell's clock has `min_pulse_width` tables in both libraries, but for DFFLQNx2's high pulse under push-out, and DFFHQNx1, DFFLQNx2 and DHLx1 have `leakage_power` in every state that the kit names. The figures against the kit are in `reports/pulse_leakage.md` (`make reports/pulse_leakage.md`). At a 5 ps slew our widths lie within 0.83 to 1.12 times the kit's. At 320 ps they are 0.06 to 0.35 times the kit's: the kit asks for about the slew itself (321.045 ps on every flop), while our pulse, whose ramps meet below the rail when it is narrower than them, is taken by DFFHQNx1 at 93.8 ps (pass-fail, D=1), where it peaks at 62% of the supply. Our leakage is 0.61 to 0.88 times the kit's in every state; we did not find the cause.

| figure (pulse width and leakage) | value | command |
|---|---|---|
| DFFHQNx1 high pulse at 5 ps / 320 ps (larger side state) | push-out 36.30 / 110.03 ps, pass-fail 36.30 / 93.84 ps, kit 35.40 / 321.05 ps | `make pulse`, then `make reports/pulse_leakage.md` |
| DFFHQNx1 low pulse at 5 ps / 320 ps (larger side state) | push-out 28.69 / 87.63 ps, pass-fail 24.24 / 87.64 ps, kit 25.94 / 321.05 ps | the same |
| bisection against the linear reference, every pulse entry (8 a table, 240 ps inserted on every table) | largest difference 0.975 ps (DFFHQNx1, push-out high pulse, D=1, 320 ps) | `make pulse`, then `pushout accuracy` (`reports/accuracy.md`) |
| unseen points, worst error of a pulse table | 1.17 ps (SDFHx1, push-out low pulse, `!D & !SE & SI`, 26.67 ps); DFFLQNx2's push-out high pulse with D=1 has no direct value at 213.33 ps (unconverged) and is left out | the same |
| replay of every push-out pulse entry in batch ngspice | 112 of 112 pass | `pushout pulse-replay --slews all` for each cell and pulse (now `make pulse-replay-all`) |
| the pulse-width study, four cells, both criteria, every gate | 35.9 min with `make -k -j6 pulse` on the 8-core machine, while two other developers' builds and tests shared it | `make -k -j6 pulse` in a clone of commit 7ce5f78 (one unseen shard that stopped on an unreadable status ran again afterwards from the cache) |
| leakage, `cell_leakage_power` against the kit | DFFHQNx1 177.73 pW (0.774), DFFLQNx2 1846.96 pW (0.678), DHLx1 12775.90 pW (0.679); SDFHx1 has none (4 of 32 states without an operating point) | `make leakage`, then `make reports/pulse_leakage.md` |
