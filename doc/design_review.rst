=============
Design review
=============

1 Findings
==========

The architecture was reviewed against the specification before design work
began. Each finding below was shown on a concrete case and fixed in the
architecture. Finding 9 comes from a later review of the plan, and findings
10 to 15 from a review of the step rule, refinement, retry and cache as first
built, which worked the hot corner and lpflow_isobufsrc_8 in short ngspice
runs on plain netlists at commit dcc3450, with the bench's own procedures
driven from scratch scripts that are not kept. Their figures come from those
runs. Findings 16 to 23 come from the review of release 1 step 1 as a new
user would try it, B1 to B4 from the review of the plan changes that
followed it (shared sessions, one plain netlist source, failure and cache
handling), and findings 24 and 25 from a review of the shared sessions as
built at commit 3f4e36c, which drove the bench's
procedures from scratch scripts on hand cells and on lpflow_isobufsrc_1 at
tt_025C_1v80 and ss_100C_1v60. Findings 26 to 28 came up while release 1
step 2 was built: 26 from the bench's own leakage decks run at four kit
corners and from signoff's arcs check, both at commit b08a1cd, 27 from a
build at that commit that ran beside the tests, and 28 from the first run
of ``bulic check direct`` and a capacitance sweep of the bench's own
capacitance deck, both at commit ad28089. C1 to C6 come from a fresh review of the step 2
changes (energy, leakage, capacitance ranges, the direct check, the
leakage corner, run folders and planted faults), which drove the bench's
procedures from scratch scripts on the CI libraries built at commit
3e664dd. Its C4 to C6 were seen on that commit, before the fixes that
followed it were committed. Findings 29 to 31 came up while release 1
step 3 was built, from signoff runs on the libraries of ``make lib`` at
commit 6822c22 and from Magic and ngspice runs on the extracted netlists.
D1 to D9 come from a fresh review of the step 3 changes (extraction,
shifted corners, the functional range run, sets as groups and the budget
measure), which ran Magic, ngspice and the bench's procedures in a clone
of commit f239922. R1 to R14 come from bad inputs and faults tried on a
copy of commit 48d3eca as a new user would try them, and from reading its
code and tests. Each of their failing cases is a test that failed on a
checkout of 48d3eca and passes after the fix. F1 to F3 come from the review
of the netlist and model-set changes that followed release 1 step 3, which
measured diffusion distances in the kit's layouts and ran short ngspice
sessions on lpflow_isobufsrc_8. Their fixes are covered by the model-set
study (Kit tables against the combined and micro-binned models), which ran
every cell at the four kit corners on both netlists and both model sets at
commit cf51fde. G1 to G3 come from the review of the generated model
section, which read the cache code and signoff's planting of faults and
ran short ngspice sessions. The table gives each finding with its fix and
the test or run that covers it, or the key that holds it in
``signoff/pending`` where that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 14 32 7 25 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1 Switching energy taken off one edge only
     - lpflow_isobufsrc_1, A to X at tt, slew 0.053 ns, load 6.42 fF. Taking
       one half C V squared off the rise alone leaves 20.1 fJ of rise plus
       fall internal energy where signoff counts 9.7 fJ, a ratio of 2.1
       against its 1.35 (7.3 at the largest load of lpflow_lsbuf_lh_isowell_4).
     - high
     - The switching part is C V squared on an output rise, booked on the rail
       that charges the load, and zero on a fall (report Standard Cell
       Characterization And Packaging, Table 5.4).
     - ``tests/measure.test`` measure-energy-1 to 4 (an ideal switch charging
       the load through R gives C V squared total and switching and no
       internal energy on the rise, nothing on the fall, and half C V squared
       would leave half of it as internal energy), ``tests/characterise.test``
       characterise-energy-1 to 3 (the same cell through the whole
       characterisation), and the energy sum at the largest load of
       lpflow_lsbuf_lh_isowell_4 in ``bulic check direct`` in CI.
   * - 2 signoff simulates another netlist than the one characterised
     - Plain lpflow_lsbuf_lh_isowell_4 on signoff's default netlist. The
       shipped SPICE holds X near 0.43 V, so logic and arcs fail on a correct
       library. In the extracted variant, an extraction of signoff's own can
       differ from the bench's by up to 15 %.
     - high
     - Plain sets ``schematic`` to the kit's CDL once under ``[library]``,
       and every plain netlist comes from that CDL (finding 21). Extracted
       points ``netlist`` at the bench's Magic output. The converter keeps m,
       because the output stage is drawn as m=4.
     - Plain: ``tests/netlist.test`` (device count, width per type and m of
       all six cells, ``tests/cases/lsbuf_lh_isowell_4_shipped_spice_stalls.sp``) and
       ``signoff run signoff/bulic.toml`` in CI. Extracted:
       ``tests/extract.test`` (ports, devices and widths of all six cells
       against the CDL) and the extracted run of every configuration in CI.
   * - 3 Yosys cannot map onto a library of these cells alone
     - ``abc -liberty`` on ``y = a & ~b`` and ``z = a | ~c`` stops with
       "cannot detect the invertor gate". ABC never places a buffer (X = A).
     - high
     - The design instantiates the shifters and lpflow_clkbufkapwr_2 by name.
       ABC maps the isolation logic with the kit's inv_1 as a second Liberty
       that is only read, and only BULIC cells are counted.
     - ``tests/map.test`` map-isolation-2 and 3 (a library missing
       lpflow_isobufsrc_1 or lpflow_inputiso1n_1 fails) and map-isolation-1
       (the CI sample's tt library passes with each placed by ABC), and
       ``bulic check map`` in CI on the CI sample's libraries at
       tt_025C_1v80, tt_025C_1v80_lh and tt_025C_1v80_hl. ABC refuses the
       hot libraries, which hold lpflow_isobufsrc_1 alone, as a Liberty of
       fewer than three functions, and they stand in signoff/pending as
       plan:check:map_hot.
   * - 4 An inverted isolation ``when`` cannot fail leakage at tt
     - lpflow_isobufsrc_1 states span 0.55 pW to 3.99 pW in the kit, under
       the 5 pW floor. With the enable inverted, A to X does not switch,
       which is a failed measurement rather than a value.
     - medium
     - Leakage is judged by ``bulic check direct`` at ff_100C_1v95, where the
       states differ by nanowatts in ngspice (finding 26), and timing by
       signoff arcs.
     - The ``[[fault]]`` entries inverted_isolation_when_direct and
       inverted_isolation_when_arcs in ``signoff/bulic.toml``, which share
       ``tests/faults/inverted_isolation_when.patch``.
   * - 5 One aborted point at the hot corner sinks a whole table
     - lpflow_isobufsrc_1 at ss_100C_1v60, slew 5 ns, load 0.169 pF. ngspice
       stops with "timestep too small" on the falling ramp, and the 49-point
       session returns no figure.
     - high
     - Every point reports pass or fail. An aborted point is rerun alone with
       a tenfold smaller maximum step, and one that fails again is named and
       its table left out.
     - ``tests/ngspice.test``: ngspice-parse-1 to 12 for the per-point
       verdict, and ngspice-retry-1 to 3, where a point that fails twice is
       named with its slew and load, its arc is left out, and only that point
       was rerun with a tenfold smaller step. At ss_100C_1v60 every point of
       the kit's grid of all six cells simulated, on both variants, with no
       table left out (``make lib`` at commit 6822c22).
   * - 6 Refinement and enable arcs exceed the planned budgets
     - SLEEP to X of lpflow_isobufsrc_1 grows to about 12 by 10 values (338
       transients). The smallest sample feeding every gate costs about 31
       CPU-minutes against 20 planned, and the hot corner adds about 50.
     - high
     - Budgets per arc (6 CPU-minutes at tt, 12 at ss_100C_1v60), the CI
       sample in one file measured by ``make bench``, CI within 45 minutes.
     - ``make bench`` (the sessions at tt, ``bulic budget --set ci`` and
       ``.ci/run`` on two cores), with its figures in ``reports/bench.md``
       section 6.
   * - 7 Bilinear interpolation misses on enable arcs
     - lpflow_isobufsrc_8, SLEEP to X fall, slew 1.5 ns. The delay crosses
       zero between 14.5 fF and 44.5 fF, and the midpoint misses the linear
       value by 6.1 ps at tt and 11.2 ps at ff.
     - high
     - Each round adds one index value at the interval with the worst ratio
       of error to bound, up to 16 per axis. A table that still misses is
       left out and listed with its error. The first form built now splits
       every interval whose midpoint or cell centre misses by more than half
       the bound in one round, up to 4 rounds and 16 values per axis.
     - ``tests/tables.test`` (tables-4.1 to 4.8, including a zero-crossing
       kink just past and just inside half the bound) and the between-point
       items of signoff arcs in CI. At tt_025C_1v80 on plain netlists
       SLEEP to X of lpflow_isobufsrc_8 grew to 13 slews by 15 loads in two
       rounds, worst midpoint 0.50 of the bound (``make lib`` at commit
       6822c22). tables-10.1 refines a fall delay that crosses zero at
       1.5 ns on the kit grid of that arc until four off-grid points of
       every interval meet the bound, and tables-10.2 fails the arc of a
       step no split can fix. ``bulic check unseen`` gates CI on every
       library of the CI sample (unseen-stub-2 and 3 take a table just
       past and just inside the bound).
   * - 8 Time step differs between sessions
     - At tt, slew 10 ps, load 0.5 fF, a 10 ps maximum step moves the fall
       transition from 3.70 ps to 4.19 ps, which would count against the
       2 ps bound if grid and unseen sessions sized steps differently.
     - medium
     - One rule sets stop time and maximum step for every session. The
       estimates behind it come from a sizing run at the four corners of the
       arc's grid, not from the previous point of the row, because an unseen
       point is simulated alone and has no previous point.
     - ``tests/decks.test`` (decks-step-1 to 3: a point's step and stop are
       equal in a 49-point grid deck and alone) and ``tests/unseen.test``
       unseen-deck-1 (the grid deck and the unseen deck give each of 32
       points the same step and stop from one sizing) and unseen-deck-2
       (the unseen sizing runs at the grid corners that characterisation
       sizes at).
   * - 9 No CI run judges a level shifter with unequal rails
     - At tt LOWLVPWR equals VPWR, so timing A on VPWR passes every check.
       With LOWLVPWR at 1.2 V and a 1.5 ns slew (2.5 ns ramp), A crosses
       0.9 V at 1.875 ns but must be timed at 0.6 V at 1.25 ns, so the delay
       would be 625 ps wrong where shifters are used.
     - high
     - The input threshold is taken on the pin's own rail. The shifted LH
       corner (lpflow_lsbuf_lh_isowell_4) and the shifted HL corner
       (lpflow_lsbuf_lh_hl_isowell_tap_1, own signoff configuration) join the
       CI sample, and the timed path runs with unequal rails.
     - ``tests/measure.test`` (measure-rc-5 and measure-rc-6, 1.2 V input rail
       and 1.5 ns slew, where a threshold on the wrong rail moves the delay by
       a quarter of the ramp and misses the hand value) and
       ``tests/shifted.test`` (lpflow_lsbuf_lh_isowell_4 at LOWLVPWR 1.2 V),
       ``tests/corners.test``, and both shifted corners in both variants in
       the CI sample, each judged by its own signoff configuration. The
       timed path with unequal rails is not built yet,
       ``plan:check:unequal_rails``.
   * - 10 Cell centres split both axes and drop enable arcs at the cap
     - A centre that misses, with neither axis missing alone, split both
       axes. lpflow_isobufsrc_8 SLEEP to X at tt grew from 7 by 7 to 11 by
       11 and then asked for 15 by 17, and lpflow_isobufsrc_1 SLEEP to X at
       ss_100C_1v60 asked for 14 by 18, so both arcs were left out.
     - high
     - Such a centre splits only the axis whose interpolation explains more
       of its error. With this rule the two arcs converged at 13 by 15 and
       15 by 12.
     - ``tests/tables.test`` (tables-4.9 and 4.10, the larger share on
       either axis). In ``make lib`` at commit 6822c22 the two arcs reached
       13 by 15 (tt, plain) and 15 by 14 to 16 by 16 (ss_100C_1v60) for
       lpflow_isobufsrc_8, and no table was left out.
   * - 11 The same centre rule inflates the hot-corner A to X table
     - lpflow_isobufsrc_1 A to X at ss_100C_1v60 split four load intervals on
       centres alone, 10 by 11 and 403 transients, where 10 by 8 and 289
       suffice.
     - medium
     - The fix of finding 10.
     - As finding 10.
   * - 12 lpflow_isobufsrc_8 SLEEP to X exceeds the tt budget
     - Converged, the arc took 538 CPU seconds over 16 short sessions, about
       7.3 CPU-minutes in the bench's 6 sessions, against 6 at tt. A
       transient of this cell costs about 0.85 s.
     - medium
     - None needed as built. Shared sessions and the later rules bring the
       arc to about 1.7 CPU-minutes at tt, in ``bin/bulic bench`` on the six
       cells at commit 9bc3834.
     - ``reports/bench.md`` section 6.
   * - 13 The cost figures of the architecture no longer hold
     - With cell centres, a 7 by 7 grid has 120 midpoints, not 84, and a
       16 by 16 table with its midpoints is 961 transients, not about 740.
     - low
     - Budgets are taken from ``make bench``, never from the plan's counts.
     - ``reports/bench.md``.
   * - 14 The cache key named the model library by path only
     - A kit updated in place would reuse cached results, failed points
       included, and a parser change reused results parsed the old way.
     - low
     - The key holds the SHA-256 of every model file that the deck's .lib
       and .include lines reach, and the parser's own text.
     - ``tests/ngspice.test`` (ngspice-cache-0, 4 and 5).
   * - 15 Retries do not reach every failure
     - A sizing point that failed failed its arc with no retry, and a
       session that crashes or prints an error outside its points fails the
       whole arc with no point retried alone.
     - medium
     - Sizing points are retried alone like grid points. A failed session is
       not split into single points, because its error may come from the
       deck rather than one point. It now ends the command and names the
       session (finding 16).
     - ``tests/characterise.test`` for the sizing retry,
       ``tests/sessions.test`` (sessions-fail-1) and ``tests/command.test``
       (command-1) for the failed session.
   * - 16 A failed build exits 0 and replaces the library
     - With an empty combined model file every session failed ("section
       definition tt not found"), yet ``bin/bulic lib`` exited 0 and wrote a
       library with no cells over the one-cell library from before.
     - high
     - A session that fails as a whole ends the command with a message
       naming it. The libraries a command builds are removed before its first
       session, written to a temporary file and renamed when complete, and a
       library with no cells is never written.
     - ``tests/command.test`` command-1 (empty model file in a copied kit
       tree, a stale library present), ``tests/sessions.test`` sessions-fail-1.
   * - 17 A changed cache entry is served
     - An entry whose delay figure was edited from 5.3116770000e-11 to
       5.4116770000e-11 was served with no ngspice run, and ``abc`` as a
       figure ended in a bare Tcl stack.
     - high
     - Each entry holds its key and the SHA-256 of its result. A mismatch, a
       point without a status or a figure that is not a number marks it
       damaged. It is removed, named on stderr and simulated again.
     - ``tests/ngspice.test`` ngspice-damage-1 to 5 and ngspice-cache-3.
   * - 18 A handler error hangs the pool
     - With build/cache read-only, ``bin/bulic lib`` printed "can't create
       directory" and waited for ever. With build/ read-only it ended in a Tcl
       stack.
     - high
     - Errors in the pool's handlers stop every running ngspice and end the
       command with their message. Each folder the runner writes is probed
       first, and an unwritable one gives one line naming it.
     - ``tests/ngspice.test`` ngspice-folder-1 to 6 and ngspice-handler-1,
       ``tests/command.test`` command-2 and command-3 (run without
       CAP_DAC_OVERRIDE when the tests run as root).
   * - 19 Description checks lived only in the tests
     - A description with ``powr`` for ``power`` loaded and ended in "key
       power not known in dictionary", because the port and class checks were
       procedures of ``tests/cells.test``.
     - medium
     - ``bulic::cells::load`` checks the ports against the kit CDL in order,
       that every port is exactly one pg_pin, input or output, that power and
       ground name pg_pins, and that every key is known.
     - ``tests/cells.test`` cells-5.1 to 5.12.
   * - 20 A test repeated signoff's liberty check
     - liberty-5.1 ran OpenSTA on the written library and required no
       warning, which is signoff's liberty check.
     - low
     - The test is removed. The writer's own shape test (liberty-3.2) stays.
       OpenSTA 3.1.0 was seen warning on every mismatched table shape tried
       (Warning 1259 and 1261), so no tool row stands for it.
     - ``signoff run`` in CI (liberty), ``tests/liberty.test`` liberty-3.2.
   * - 21 The two cells sat on different device conventions
     - lpflow_isobufsrc_1 came from the kit SPICE (no sa, sb, sd) and the
       shifter from the CDL (sa, sb, sd), which moves delays and slews by 6 %
       to 13 % at tt.
     - high
     - Every plain netlist comes from the kit CDL through the one converter,
       which keeps what the CDL gives, and the cell files lose their netlist
       field.
     - ``tests/netlist.test`` netlist-7 (the parameter set of each of the six
       cells, device count, width and m), ``reports/netlists.md``.
   * - 22 Model loading dominated the bench's CPU
     - ``make bench`` spent 1.71 times the transient-analysis CPU, because
       every capacitance point paid its own model load of about 10.7 s and
       the tclsh read the 194 model files again for every cache key.
     - medium
     - Sizing and capacitance share one session a cell, the grids of a
       cell's arcs run with their first midpoints in one session, and each
       later round of refinement is one session a cell. The model digest is
       kept for the command, and the log is read once at the end of a run.
     - ``tests/characterise.test`` characterise-session-1 to 3,
       ``tests/sessions.test``, ``reports/bench.md``.
   * - 23 No progress, octal worker count, a usage line for an absent option
     - ``bulic lib`` printed nothing until a corner was done, BULIC_JOBS=010
       gave 8 workers, and the usage offered ``bench --arc``.
     - low
     - A line on stderr as each session starts and ends and a closing line
       with sessions run, from the cache and tables left out. BULIC_JOBS
       takes decimal digits only, and the usage lists only options the
       commands take.
     - ``tests/ngspice.test`` ngspice-progress-1, ngspice-jobs-2 and 3.
   * - B1 Merging sizing and capacitance alone cannot meet 1.5
     - lpflow_lsbuf_lh_isowell_4 keeps 3 sessions of about 9.6 s load for
       53 s of transients (1.54), lpflow_isobufsrc_1 at least 8.
     - high
     - Grids run with their first midpoints and later rounds share a session
       per cell, as built (finding 22). A miss stays in ``signoff/pending``
       with its measured figure.
     - ``make bench``, recorded in ``reports/bench.md``.
   * - B2 One convention is false for the tap shifter
     - lpflow_lsbuf_lh_hl_isowell_tap_1 is in extracted form in the CDL (w,
       l, ad, as, pd, ps, no m and no stress terms).
     - medium
     - The converter keeps either form, a test names each cell's set, and
       the README states it per cell.
     - ``tests/netlist.test`` netlist-7.
   * - B3 A stale library can be judged
     - With every cell of a corner left out, write-by-rename kept the old
       library, which a planted fault's rebuild would then judge.
     - high
     - ``bulic lib`` removes each library it is asked to build before the
       first session.
     - ``tests/command.test`` command-1.
   * - B4 The committed sample came from the kit SPICE
     - Moving lpflow_isobufsrc_1 to the CDL without a rebuilt sample breaks
       ``[[rebuilt]]``.
     - medium
     - The sample is rebuilt in the commit that lands the switch.
     - signoff ``rebuilt`` in CI.
   * - 24 An operating-point error was booked to the point before
     - ngspice buffered stdout into the log but wrote stderr at once, so a
       point whose operating point failed put its error inside the point
       before it, and a lone retry put it outside every point, which ended
       the command.
     - medium
     - ngspice runs under ``stdbuf -oL``, and the shell line is part of the
       cache key.
     - ``tests/sessions.test`` sessions-op-1 (fails without the line
       buffering).
   * - 25 The CPU bound was missed with one grid session per arc
     - ``bin/bulic bench`` on the two CI cells gave 179.2 CPU-s for 117.4 s
       of transients (1.53), about 8.5 CPU-s of model load a session.
     - medium
     - The grids of every arc of a cell share one session. The figure after
       the change is in ``reports/bench.md``, and a miss stands in
       ``signoff/pending`` with its value.
     - ``make bench``, ``reports/bench.md``.
   * - 26 Hot-corner leakage states differ by picowatts in ngspice
     - lpflow_isobufsrc_1 at ss_100C_1v60. The kit lists 0.81 nW to 5.47 nW,
       but ngspice at gmin 1e-15 gives 1.83 pW to 6.02 pW (signoff's own
       runs agree within 2 %). With the enable inverted the largest move of
       a written value is 3.9 pW, under the 5 pW floor, so the leakage part
       of finding 4 cannot fail there.
     - medium
     - The CI sample adds the kit corner ff_100C_1v95, the fast and hot
       leakage corner, where the same states give 0.12 nW to 3.0 nW, and
       the fault's leakage entry is judged there. ss_100C_1v60 keeps its
       leakage groups.
     - The ``[[fault]]`` entry inverted_isolation_when_direct, and the
       leakage rows of ``reports/direct.md``.
   * - 27 A build and the tests in one checkout shared worker folders
     - ``bin/bulic lib`` at ff_100C_1v95 while ``make test`` ran in the same
       checkout. Both wrote build/runs/w0 and w1, so the build parsed a test
       log for its sizing session and reported 3 of its 14 points, and a
       retry found no CPU figure.
     - high
     - Each process runs its workers under build/runs/PID and removes the
       folder after the run. Cache entries are written through a temporary
       file named by the process.
     - ``tests/ngspice.test`` ngspice-folder-7 and 8 (two processes in one
       build folder; both fail with shared folders).
   * - 28 One pin capacitance cannot hold 3 % across the grid
     - lpflow_isobufsrc_1 at tt_025C_1v80. A gives 0.95 fF at a 10 ps slew and
       1.23 fF at 1.5 ns, and SLEEP 1.73 fF to 2.30 fF over slew and load, so
       ``bulic check direct`` failed 17 capacitance figures against scalars
       taken at one point.
     - medium
     - Every kit slew is run at the smallest and largest load, and
       rise_capacitance_range and fall_capacitance_range hold the least and
       greatest values. The check judges the ranges and prints the scalars
       with their error as notes. The scalar miss stands in
       ``signoff/pending`` as ``plan:measure:capacitance_scalar``.
     - ``tests/direct.test`` direct-range-1 to 5 and direct-hand-4 and 5,
       ``tests/tables.test`` tables-8.1 to 8.3,
       ``tests/characterise.test`` characterise-good-7.
   * - C1 The capacitance check missed swapped edges
     - Rise and fall swapped in every CI library, scalars and ranges: all
       12 capacitance figures at tt and ss passed, because lpflow_isobufsrc_1
       A's direct rise of 1.2316 fF lies 0.0048 fF outside the swapped range,
       and the scalars were only notes.
     - high
     - Each scalar is also judged at the point where it is taken (the
       middle kit slew and the smallest load), where a swap of A's 1.156 fF
       and 0.985 fF misses by 16 %.
     - ``tests/direct.test`` direct-hand-5 and 6, direct-switch-3.
   * - C2 A library that dropped a leakage state passed
     - ff_100C_1v95, lpflow_isobufsrc_1 without its A&SLEEP group (2149 pW)
       and with cell_leakage_power set to the mean of the other three: 31
       figures, none failed.
     - medium
     - Every input state on every power pin must have its group, a second
       group for one fails, and the direct cell leakage is the mean over
       all states.
     - ``tests/direct.test`` direct-input-18 and 19.
   * - C3 An input that switches with the output held had no energy
     - tt, lpflow_isobufsrc_1, A over 0.1 ns with SLEEP high: VPWR and VPB
       deliver 1.01 fJ on the rise and 5.22 fJ on the fall, and no group
       held them.
     - medium
     - Every input and state in which the output ignores the input is run
       at each kit slew and written as input-pin internal_power with
       ``when``, and ``bulic check direct`` judges it.
     - ``tests/characterise.test`` characterise-hidden-1 to 3,
       ``tests/liberty.test`` liberty-5.5 and 5.6, ``tests/direct.test``.
   * - C4 The direct check did not gate CI
     - The committed ``.ci/run`` ran ``bulic check direct`` only inside the
       planted faults, and its report folder build/check/ did not exist.
     - high
     - ``.ci/run`` runs the check with its report, and every report and
       library is written through one writer that makes its folder.
     - ``.ci/run`` in CI, ``tests/report.test`` report-write-1.
   * - C5 A fault entry expected its leakage failure at ss_100C_1v60
     - The committed ``says`` named ss_100C_1v60, where the inverted
       ``when`` moves leakage by 3.913 pW and 0.330 pW, under the floor.
     - medium
     - The entry names ff_100C_1v95 (finding 26).
     - signoff ``faults`` in CI.
   * - C6 Reports named by the review and pending were not committed
     - ``reports/direct.md`` and the report of the cell figures at one point
       were not in the tree.
     - low
     - Both are committed with the command and commit that made them.
     - ``reports/direct.md``, ``reports/cell_figures.md``.
   * - 29 signoff's pin capacitance parts from the report's at a low swing
     - tt_025C_1v80_lh, A of lpflow_lsbuf_lh_isowell_4 on a 1.2 V LOWLVPWR:
       the charge between the slew thresholds gives 3.883 fF
       fall_capacitance, and signoff's charge of the full swing over the
       swing 5.406 fF, a ratio of 1.39 against its 1.35
       (lpflow_lsbuf_lh_hl_isowell_tap_1: 3.948 fF against 5.407 fF).
     - medium
     - None in the bench, whose definition is the report's section 2.6.
       signoff/bulic-lh.toml sets signoff's own ``differs`` key for
       capacitance with this reason, since that key is made for a
       capacitance that the library defines otherwise, so no 'tool:' row
       stands. ``bulic check direct`` judges the ranges at this corner by
       the report's method.
     - ``bulic check direct`` in CI (tt_025C_1v80_lh figures) and both LH
       signoff runs in CI, which print the reason as a note.
   * - 30 A held input's fall started from an unsettled node
     - tt_025C_1v80, lpflow_isobufsrc_8, SLEEP rising with A low leaves an
       internal node floating near 0 V, so a fall run straight after it
       missed the well's charge: signoff's energy item failed (-0.0026 fJ
       written, 5.306 fJ in ngspice) and ``bulic check direct`` gave
       10.03 fJ against 15.57 fJ.
     - medium
     - A held input's fall runs in a transient of its own from the
       operating point of the state after the rise. Arc points still run
       their fall after the rise, where no floating node shows at tt
       (worst arc energy error 0.39 fJ).
     - ``tests/characterise.test`` characterise-hidden-4 (hand cell with a
       floating node) and signoff ``arcs`` in CI.
   * - 31 Magic output moved between runs and held a floating well
     - Capacitor lines came out in another order on each run, and the
       nwell stub w_n38_261# of lpflow_lsbuf_lh_isowell_4, held by
       capacitors alone, gave ngspice a singular matrix.
     - medium
     - Capacitor lines and their nodes are put in a fixed order. A node
       held only by capacitors is removed when its capacitance to signal
       nets is at most 0.01 fF (0.00394 fF for w_n38_261#), and fails the
       extraction otherwise (finding D7).
     - ``tests/extract.test`` 2.1 to 2.8, 4.4 and 4.9.
   * - D1 ``make test`` failed after the merge of the sets and the extraction
     - command-1 and command-2 ran ``bin/bulic lib`` on the default set,
       which now holds the extracted variant, in a project copy without
       extract/.
     - high
     - The command tests name the plain variant and one corner.
     - ``make test`` in CI.
   * - D2 A signal pin split in the layout passed the extraction
     - The X bar of lpflow_lsbuf_lh_isowell_4 cut in a copy of its .mag:
       Magic warned that X was on two unconnected nodes, the warning was
       accepted because X is a port, and ext2spice joined the pieces, so
       the netlist equalled the intact one.
     - high
     - The warning is accepted only for the cell's pg_pins, which join by
       abutment, and fails for every signal pin.
     - ``tests/extract.test`` 3.5 and 6.8 (the cut layout, built in the
       test from a copy of the kit's .mag).
   * - D3 No set built the extracted variant or the hl group
     - ``bulic configurations --set ci`` listed only plain runs of the kit
       and lh groups, and the default set named cells not yet described.
     - high
     - The CI sample holds every group (kit, hot, lh, hl) in both
       variants, and all six cells are described.
     - ``.ci/run`` and ``bulic budget --set ci``.
   * - D4 A failed range run left a shifter without its input range
     - lpflow_lsbuf_lh_isowell_4 at tt with the kit range edited to 0.8 V
       to 2.1 V: the run failed, yet the cell was written with
       is_level_shifter and no input_voltage_range, and nothing was counted.
     - high
     - A shifter whose range run fails, is missing or has no kit range is
       left out of the library like a cell whose table misses, counted and
       named, and the writer refuses a shifter without both ranges.
     - ``tests/characterise.test`` characterise-build-3 (a good and a stuck
       hand shifter through the build), ``tests/functional.test``.
   * - D5 The range run passed a shifter that barely switched
     - ss_100C_1v60, VPWR 1.6 V, 5 ns slew, 0.5 fF: the delay is 68.9 ns at
       LOWLVPWR 0.88 V, yet X was sampled only at about 20 ps, 208 ns and
       416 ns, so the run passed at 0.88 V and 0.87 V.
     - medium
     - After each edge of A, X must make its last crossing of its 1 % band
       within the window that an arc point at the same slew and load would
       use, from the cell's sizing at the corner, and must be in the band at
       the next edge. Before the rise its least and greatest values are
       measured. The slowest run used 76 % of its window (lpflow_lsbuf_lh_isowell_4,
       LOWLVPWR 1.2 V at tt, 2.28 ns of 3.06 ns).
     - ``tests/functional.test`` (a slow and a glitching hand shifter fail,
       the real CDL passes at tt).
   * - D6 The CI wall time was not a two-core figure
     - signoff sizes its jobs by the CPU affinity (8 here), so a run with
       BULIC_JOBS=2 still used up to 8 cores.
     - medium
     - ``make bench`` runs ``.ci/run`` under ``taskset -c 0,1``, and
       ``.ci/run`` prints its core count.
     - ``reports/bench.md`` section 6.
   * - D7 Any floating node was removed from the extraction
     - A stub with 3 fF to X and 3 fF to VGND added to lpflow_isobufsrc_1's
       netlist was removed and the check passed.
     - low
     - See finding 31.
     - ``tests/extract.test`` 2.4 to 2.8 and 4.9.
   * - D8 ``make signoff`` needed set files it never wrote
     - ``make signoff`` with SET=default ended in SIGNOFF ERROR for want of
       signoff/sets/default-kit.toml.
     - low
     - ``make signoff`` writes the set files first, both sets' files are
       committed, and ``.ci/run`` checks both against ``bin/bulic corners``.
       A library left from an earlier build of other corners can still be
       judged by a ``make signoff`` after a filtered ``bulic lib``, which CI
       never runs.
     - ``.ci/run``.
   * - D9 ``signoff/pending`` was out of date
     - It still called extract.tcl and the range run unbuilt.
     - low
     - The rows of the parts built in this step are removed and the rest
       narrowed.
     - ``signoff/pending``.
   * - R1 A session cut short was cached as a result
     - A stand-in ngspice that printed the real version line and stopped
       after point 20 of the 40 sizing points of lpflow_isobufsrc_1 with
       exit 0 was cached as 21 points, and the next real build served it and
       wrote a library whose capacitance ranges differed from a clean build.
     - high
     - Every session deck states its point count. A session that has not
       begun and ended each of its points is an error that is never cached
       and ends the command naming the session, and a cache entry whose
       points do not match its deck is removed and named.
     - ``tests/ngspice.test`` ngspice-cut-1, ngspice-damage-6 and 7,
       ngspice-count-1 and 2, ``tests/sessions.test`` sessions-count-1.
   * - R2 ``bulic check direct`` read a template's axes by position
     - A library whose template puts total_output_net_capacitance first was
       judged with its axes swapped.
     - medium
     - The reader takes variable_1 and variable_2 of every template and
       fails, naming the file and line, on an order it does not expect.
     - ``tests/direct.test`` (template cases).
   * - R3 ``bulic check direct`` judged one point of each arc
     - A_X rise_power of lpflow_isobufsrc_1 doubled at the largest slew and
       load passed with 25 figures and none failed.
     - high
     - Every energy and capacitance table is judged at four or more drawn
       points spread over it, with at least one in the last interval of
       each axis.
     - ``tests/direct.test`` (doubled corner and spread cases) and
       ``bulic check direct`` in CI.
   * - R4 A kit threshold out of range ran ngspice
     - input_threshold_pct_rise 150 in a kit header ran 58 s of failing
       ngspice and never named the header (a build of lpflow_isobufsrc_1 at
       tt_025C_1v80 on commit 48d3eca, as the repair issue reports it).
     - medium
     - The header reader fails, naming the file, line and attribute, on a
       threshold outside 0 to 100 %, a lower slew threshold at or above the
       upper one, or a derate that is not positive.
     - ``tests/kit.test`` kit-7.1 to 7.5 and kit-8.1 to 8.31.
   * - R5 A well pin with the wrong pg_type was written
     - VNB given ``pg_type nwell`` was written into the library, and VPB
       given ``pwell`` was accepted.
     - medium
     - The cell check fits each pg_type to the pin: supplies and grounds by
       the signal pins that name them, wells by the bias pin that names
       them or by their VPB or VNB name, and an unplaced well fails.
     - ``tests/cells.test`` cells-5.13 to 5.16, ``tests/command.test``
       command-10.9.
   * - R6 A bad input was found after the library was removed
     - ``--cells "{lpflow_isobufsrc_1"`` gave a Tcl stack trace, ``--cells
       ""`` built every cell, a leftover .tmp folder beside a library, a
       BULIC_JOBS of 0 or 2x, a missing PDK_ROOT, a garbled kit header,
       ngspice or magic missing and a read-only cache each failed only after
       the library was gone, and an option given twice was taken silently.
     - high
     - ``bulic lib`` and ``bulic budget`` check the options, the worker
       count, PDK_ROOT and the kit header of every corner, the cell
       descriptions, the set, ngspice, magic for an extracted build and
       every folder before anything is removed, each with a one-line error.
     - ``tests/command.test`` command-10.1 to 10.13 and command-12.1.
   * - R7 Wrong names were reported as their group
     - An unknown cell, corner or variant was reported as a group with no
       such choice, a variant named twice in a set was accepted, and
       ``bulic point`` on an empty record wrote an empty report.
     - low
     - Each is named as what it is, a set fails on a variant, corner or
       cell named twice, and an empty record fails.
     - ``tests/command.test`` command-8, 10.5, 10.12 and 11.1,
       ``tests/sets.test`` sets-2.7, 2.8 and 3.3.
   * - R8 A stopped command left ngspice running
     - ``kill -TERM`` to the PID of a build in its grid session left ngspice
       running and build/runs/PID behind.
     - medium
     - A TclX signal trap on SIGINT and SIGTERM stops every session and
       child, removes the run folder and every unfinished file, and exits
       non-zero with one line naming the signal. ``.ci/run`` installs TclX
       when it is missing.
     - ``tests/signals.test`` signals-1 to 5.
   * - R9 The falling step rule used the rising time constant
     - With slew thresholds of 10 % and 70 % on the fall, the window used
       ln 3 where the fall needs ln 7, so the time constant was ln 7 over
       ln 3, 1.77 times, too long by the formula. Every test
       header was symmetric, so nothing showed it.
     - low
     - The time constant is worked out per edge.
     - ``tests/decks.test`` decks-skew-3 and 4 on a header with unequal
       thresholds and a derate of 0.5.
   * - R10 The step ignored the slew derate
     - At a derate of 0.5 the maximum step was twice as coarse as the rule
       intends, and the rise energy of an ideal switch came out 1.2 % short
       of C V squared (characterise-skew-2 run on the code of commit 48d3eca).
     - low
     - The step is sized from the library slew times the derate.
     - ``tests/decks.test`` decks-skew-5, ``tests/characterise.test``
       characterise-skew-2.
   * - R11 Tests could not see a swapped edge or derate
     - A falling-edge formula that used the rising thresholds, or a derate
       applied the wrong way, passed every test, because every test header
       was symmetric about 50 % with derate 1.0.
     - medium
     - One header written for the tests has unequal thresholds on each
       edge and derate 0.5, and the measurement, window, energy and time
       constant tests run on it with values computed from the formula. 13
       bugs planted in copies were each caught.
     - ``tests/measure.test`` measure-skew-1 to 11, ``tests/decks.test``
       decks-skew-1 to 5, ``tests/characterise.test`` characterise-skew-1
       to 3.
   * - R12 The Liberty header named a command that does not make it
     - The CI sample named ``bin/bulic lib --corner tt_025C_1v80 --variant
       plain``, which builds six cells where the sample holds four, and no
       commit.
     - low
     - The header names the command line of the build and its commit,
       marked when tracked files differ from it.
     - ``tests/liberty.test`` liberty-7.2 and 7.3.
   * - R13 input_signal_level took the pg_pin name
     - A description whose input rail's voltage_name differs from its
       pg_pin name wrote the pin name, which no voltage_map holds.
     - low
     - input_signal_level takes the voltage_name of the input rail.
     - ``tests/liberty.test`` liberty-7.1.
   * - R14 A 'tool:' row stood where signoff has a key
     - The LH capacitance row said signoff could not serve the design, but
       its ``differs`` key is made for a capacitance that the library
       defines otherwise.
     - low
     - signoff/bulic-lh.toml sets ``differs`` for capacitance with the
       reason and figures of finding 29, the row is removed, and
       ``bulic check direct`` judges the ranges at that corner.
     - Both LH signoff runs in CI end in SIGNOFF PASS.
   * - F1 Stress terms copied from the CDL onto extracted devices
     - The CDL's sa=0.265, sb=0.265 and sd=0.28, with the area and
       perimeter of a 0.42 by 0.15 um gate, are on every device of five
       cells. The layouts give 0.03 (lpflow_isobufsrc_8) to 0.57
       (lpflow_isobufsrc_1) of that stress term, and copying it moves SLEEP
       cell_rise of extracted lpflow_isobufsrc_8 by -27 %.
     - high
     - Extracted devices stay as Magic writes them, with no stress terms.
       The extraction datasheet says that the variants differ in stress as
       well as parasitics and gives the stress part of lpflow_isobufsrc_1,
       measured by taking the terms off its plain netlist (Extraction,
       section 2.1).
     - ``tests/extract.test`` extract-4.4 (device lines equal Magic's) and
       extract-4.10 (no device of the six cells carries a stress term),
       ``tests/study.test`` study-4.1 and 4.2, and section 5 of the study.
   * - F2 No extracted library at a hot corner left in the CI sample
     - With the CDL's terms the extracted lpflow_isobufsrc_1 at
       ss_100C_1v60, the one extracted hot library of the CI sample, goes
       from 4.9 % to 12.2 % against the kit and would be left out, so the
       direct, leakage and unseen gates would judge no extracted library
       at a hot corner.
     - medium
     - Falls with F1. The CI sample keeps extracted lpflow_isobufsrc_1 at
       ss_100C_1v60 in its hot group. The study gives it 5.7 % there.
     - The extracted run of signoff/bulic-hot.toml and ``bulic check
       direct`` on the hot group in CI.
   * - F3 The model-set reason taken from two cells for all
     - The reason was measured on lpflow_isobufsrc_1 and lpflow_inputiso1n_1
       and given to every cell of the three left-out extracted libraries,
       while lpflow_isobufsrc_8 is already 12.3 % off at tt with an ss
       shift of only 1.103.
     - medium
     - A cell carries the model set as its reason only when it holds 10 %
       at tt and its tt ratio, moved by the shift that the micro-binned
       models give the same cell, stays within the band of 10 %. Every
       other cell stands unexplained in signoff/pending with its error.
     - ``tests/study.test`` study-2.1 to 2.9 (each limit just passed on
       both sides), and section 4 of the study, whose reasons signoff/pending
       gives cell by cell. The tt offset of lpflow_isobufsrc_8 is measured
       in lpflow_isobufsrc_8 against the kit at tt_025C_1v80 (series
       resistance that the extraction leaves out, held as
       plan:netlist:extracted_resistance).
   * - G1 The checkout's path in the cache key
     - The same deck in two copies of the project gets two keys when it
       names the generated section file by its absolute path, so each
       planted fault of signoff, run in a copy, would simulate the whole
       CI sample again (about 870 CPU-s each).
     - high
     - The deck names the file relative to its run folder, and the model
       digest resolves such a path from the run folder and lists the files
       in the order they are reached, not by path. The file's name holds a
       digest of the kit library's path, which every copy shares.
     - ``tests/models.test`` models-4.1 (one key in two copies; it fails
       when the deck names the absolute path) and models-3.3 (a changed
       kit file changes the key).
   * - G2 A checkout whose path holds a space
     - ngspice cuts a quoted path at the space, and so does the digest's
       include reader.
     - medium
     - Falls with G1. The deck's path is relative and holds no space, and
       the section file names only the kit's files.
     - ``tests/models.test`` models-4.1 runs a session in a copy whose path
       holds a space.
   * - G3 Two builds rewrite one section file
     - The plain and extracted CI builds run side by side in one checkout,
       and a session that starts during a rewrite reads a short file.
     - medium
     - Each process writes to a name of its own and renames the file into
       place, so a reader sees a whole file.
     - ``tests/models.test`` models-3.1 (no temporary file is left) and the
       two CI builds of every run.
   * - H1 A deck's key taken from another deck's file order
     - The digest is kept by the set of files a deck names but lists them in
       the order the deck names them. A deck naming two files got one key
       alone and another after a deck that named the same files the other
       way round, which a checkout of 678f2af did not do.
     - low
     - The digest is kept by the named files in the deck's own order. The
       bench's decks name one file, so no key of a build had moved.
     - ``tests/models.test`` models-4.3, which failed on 331fd6d.
   * - H2 A saved failed deck does not load its models
     - A deck copied to build/failed names the section file relative to
       build/runs/PID/wN. Run there, or from the checkout's root, ngspice
       stops with "Could not find include file
       ../../../models/sky130.lib.spice.226abd1b.tt.spice".
     - low
     - The copy kept in build/failed names the section file by its full
       path, so it runs from anywhere. The deck that ran, and its cache
       key, keep the relative path.
     - ``tests/models.test`` models-6.1 (a failed deck is kept naming its
       section by the full path of the written file).
   * - H3 Tests leave section files in the build folder
     - models-3.2, models-3.3 and the hand corners of decks.test and
       direct.test write sections of their scratch libraries into
       build/models and never remove them, each under a name that changes
       with the checkout's path. models-5.2 leaves broken.sp and broken.log
       in build/failed, naming a file that its cleanup removes.
     - low
     - Each test file that makes decks on a library of its own removes
       the section file that ``bulic::models::path`` names for it, and
       models-5.2 removes the copies of its failed session.
     - A listing of build/models after ``make test`` holds only the
       sections of the kit's library.
   * - H4 A models folder that can't be made ends in a Tcl stack
     - With a file at build/models, ``bin/bulic lib`` passed its folder
       checks, then ended in a stack from removing the temporary file in
       the folder that was never made ("error deleting ... not a
       directory").
     - medium
     - A failed removal of the temporary file is ignored, so the command
       ends with one line naming the section file. The folder checks of
       ``bulic lib`` do not probe build/models yet, so the line comes at
       the first deck rather than before it.
     - ``tests/models.test`` models-3.4, which failed on 331fd6d.
   * - H5 The two-copy key test holds a digest listed by path
     - models-4.1 puts both copies in one folder, so the section file sorts
       on the same side of the kit's files in each. With the digest listed
       by path, as before the change, it still passed.
     - low
     - A test places two checkouts on either side of a scratch library's
       path and expects one key.
     - ``tests/models.test`` models-4.2, which fails with the digest listed
       by path.
   * - J1 ngspice ran outside the kit's compatibility mode
     - At ff_100C_1v95 a 1.0 um PMOS took another model bin, and written
       leakage was 27.7 % high (kit-mode-1 on c150cc7).
     - high
     - Every run folder holds the kit's start-up file.
     - ``tests/kit_mode.test``, ``tests/ngspice.test`` ngspice-startup-1.
