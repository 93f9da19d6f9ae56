# Bench cost at tt_025C_1v80

The figures below were printed by `make bench` (`bin/bulic bench`) on an 8-core machine with BULIC_JOBS=2, plain netlists, ngspice-45. The two cells of the CI sample were characterised together into an empty cache, so every session was simulated. CPU seconds are those of the ngspice processes, as the shell's `times` reports them. Transient seconds are the "Transient analysis time" that `rusage trantime` prints at the end of each session, summed over its transients.

## 1 Sessions

The table lists every session of the run at commit e49ac70. A session loads the model library once and runs its groups in turn.

| Session | Points | CPU s | Transient s | Ratio |
|---|---|---|---|---|
| lpflow_lsbuf_lh_isowell_4 sizing, with the capacitance of A | 5 | 11.2 | 1.8 | 6.31 |
| lpflow_isobufsrc_1 sizing, with the capacitance of A and SLEEP | 10 | 12.0 | 2.2 | 5.33 |
| lpflow_lsbuf_lh_isowell_4 grid and first midpoints, A to X | 169 | 60.0 | 49.9 | 1.20 |
| lpflow_isobufsrc_1 grid and first midpoints, A to X and SLEEP to X | 338 | 60.1 | 49.8 | 1.21 |
| lpflow_isobufsrc_1 refinement round 1, A to X and SLEEP to X | 130 | 22.4 | 12.5 | 1.79 |
| lpflow_isobufsrc_1 refinement round 2, SLEEP to X | 126 | 25.5 | 15.9 | 1.61 |
| total | 778 | 191.1 | 132.1 | 1.45 |

The total ratio of ngspice CPU to transient-analysis time is 1.45, within the bound of 1.5. The rest of each session's CPU is mostly the model library load, about 8 to 10 CPU-s a session, so the sizing sessions are the costliest per point.

## 2 Before and after shared sessions

The same two cells were run with the code of commit 02651d7 in a scratch copy whose two deck templates had `rusage trantime` added before `quit`, so that the transient time could be read. Nothing else was changed in that copy, and its figures come from the same machine with BULIC_JOBS=2.

| Commit | Sessions | Points | CPU s | Transient s | Ratio |
|---|---|---|---|---|---|
| 02651d7, one session per arc and phase | 15 | 980 | 254.6 | 132.3 | 1.93 |
| e49ac70, shared sessions | 6 | 778 | 191.1 | 132.1 | 1.45 |

At 02651d7 lpflow_isobufsrc_1 was built from the kit SPICE, and at e49ac70 from the kit CDL, which changes its tables and so its refinement (806 points before, 604 after). lpflow_lsbuf_lh_isowell_4 is the same netlist in both runs. It took 4 sessions, 174 points and 69.4 CPU-s for 38.5 s of transients before (1.80), and 2 sessions, 174 points and 71.2 CPU-s for 51.7 s after (1.38). Its tables are equal in both runs, because the step rule and points did not change, yet its transients took 38.5 s in the first run and 51.7 s in the second. The speed of this shared machine varies that much between runs (one refinement session run four times in a row took 13.8 s to 15.4 s of transient time), so the ratio within a run is the figure to compare, not seconds across runs.

## 3 Budgets

Each arc stays well inside its budget of 6 CPU-minutes at tt. lpflow_lsbuf_lh_isowell_4 took 1.2 CPU-minutes for its one arc, and lpflow_isobufsrc_1 took 2.0 CPU-minutes for its two, of which SLEEP to X, with two rounds of refinement to 11 slews by 10 loads, is the larger share.

## 4 CI run

`.ci/run` on a clean clone of commit ab60ba3, with CI=true, BULIC_JOBS=2, an empty HOME and a read-only copy of shared/ beside it, took 158 s on the same machine. That covers 279 tests, the CI sample (6 sessions), the corner list check and a signoff run that ended in SIGNOFF PASS.

## 5 After release 1 step 2

Energy, leakage, capacitance ranges and the input power of held outputs add points to the sizing and grid sessions. `make bench` at commit afe9dcf, with BULIC_JOBS=2 on the same machine while other runs shared it, gave the figures below.

| Commit | Sessions | Points | CPU s | Transient s | Ratio |
|---|---|---|---|---|---|
| afe9dcf, with energy, leakage and input power | 6 | 837 | 193.2 | 130.0 | 1.49 |

The ratio is within the bound of 1.5 by 0.01, so the margin noted in section 1 is thinner still. `.ci/run` on a clean clone of commit a3690cd, with CI=true, BULIC_JOBS=2, an empty HOME and a read-only copy of shared/ beside it, took 584 s. That covers 436 tests, the CI sample at tt_025C_1v80, ss_100C_1v60 and ff_100C_1v95 (19 sessions), a signoff run that ended in SIGNOFF PASS with its three planted faults, and `bulic check direct` with 135 figures and none failed.

## 6 After release 1 step 3

The CI sample grew to every kind of cell, both netlist variants and the shifted corners. It is defined in cells/sets.tcl and holds the groups below.

| Group | Corners | Variants | Cells |
|---|---|---|---|
| kit | tt_025C_1v80 | plain, extracted | lpflow_isobufsrc_1, lpflow_lsbuf_lh_isowell_4, lpflow_inputiso1n_1, lpflow_clkbufkapwr_2 |
| hot | ss_100C_1v60, ff_100C_1v95 (plain only) | plain, extracted | lpflow_isobufsrc_1 |
| lh | tt_025C_1v80_lh | plain, extracted | lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_hl_isowell_tap_1 |
| hl | tt_025C_1v80_hl | plain, extracted | lpflow_lsbuf_lh_hl_isowell_tap_1 |

`bin/bulic budget --set ci --jobs 3` at commit 6822c22 built these libraries and ran `bulic check direct` on them into an empty cache. That commit still built ff_100C_1v95 on extracted netlists, which is now left out, so the figure is an upper bound for the sample as it stands. The machine had 8 cores and ran other characterisation at the same time.

| Figure | Value | Budget |
|---|---|---|
| CPU-minutes of the build and the direct-run check, every process | 39.7 | 70 |
| wall time of the same, three workers | 31.4 minutes | |

The per-arc budgets of the BULIC architecture, section 8, were met on every arc at tt by a wide margin. `bin/bulic bench` on all six cells at tt on plain netlists, at commit 9bc3834 where the new cells were built, gave 558.1 CPU-s for 2685 points (ratio to transient time 1.49), and SLEEP to X of lpflow_isobufsrc_8, the largest table at 13 slews by 15 loads, took about 1.7 CPU-minutes against its 6. The extracted netlists cost 1.55 times the CPU of the plain ones for the two first cells at tt (256.0 CPU-s against 165.7 CPU-s, in `bin/bulic bench` at commit 22aa198).

`.ci/run` on a clean clone of commit 9425c36, with CI=true, BULIC_JOBS=2, an empty HOME and a read-only copy of shared/ beside it, ran under `taskset -c 0,1`, so that it and signoff saw two cores (it printed `workers: 2, cores: 2`). It took 1667 s (27.8 minutes) against the budget of 45 minutes. That covers 659 tests, the CI sample with its two variants built side by side, eight signoff runs (the kit and hot groups passed, the lh group ended OPEN on its 'tool:' row, the hl group passed, and the faults check passed 3 of 3 in 334 s), and `bulic check direct` with 365 figures and none failed.

## 7 After the repairs of partial sessions, input checks and whole-table direct runs

`.ci/run` on a clean clone of commit bab4513, with CI=true, BULIC_JOBS=2, an empty HOME and a read-only copy of shared/ beside it, ran under `taskset -c 0,1` (it printed `workers: 2, cores: 2`) and took 1285 s (21.4 minutes) against the budget of 45 minutes. That covers 786 tests, the CI sample with its two variants built side by side, eight signoff runs that all ended in SIGNOFF PASS (the faults check passed 3 of 3 in 259 s), and `bulic check direct` with 869 figures and none failed. The direct check now judges each energy table at four points, where it judged one point of each arc before. On the CI sample with BULIC_JOBS=2 and an empty cache it took 164.0 CPU-s against 121.8 CPU-s before in one pair of runs, and 132.5 CPU-s against 103.3 CPU-s in a second pair, on a shared 8-core machine (`bin/bulic check direct --set ci` at commit 48d3eca, and on the branch of commit 63c4d21 that made the change).

## 8 One model section a deck

Every deck now loads one process section of the kit's combined model library, copied into a file under build/models/, where it read the whole kit file before. `bin/bulic bench` ran twice in one run on the same 8-core machine, each under `taskset -c 4,5` with BULIC_JOBS=2 into an empty cache, first at commit 678f2af (the kit file) and then at commit 2e1813c (the section file), while a CI run held cores 0 and 1.

| Commit | Sessions | Points | CPU s | Transient s | Ratio |
|---|---|---|---|---|---|
| 678f2af, the kit file | 6 | 839 | 102.4 | 69.2 | 1.48 |
| 2e1813c, the section file | 6 | 839 | 92.7 | 86.6 | 1.07 |

The ratio of ngspice CPU to transient time fell from 1.48 to 1.07. The sizing sessions, which run few points, fell most, from 5.6 CPU-s to 2.4 and 3.1. The transient seconds of the second run were 25 % more for the same points, which is the spread of this shared machine between runs (section 2), so the ratio within each run is the figure to compare. `.ci/run` on a clean clone of commit 6adcc9e, with CI=true, BULIC_JOBS=2, an empty HOME and a read-only copy of shared/ beside it, under `taskset -c 0,1`, then took 1183 s, against 1454 s for the same run at commit 678f2af, before the change. Its faults check took 190 s against 319 s.

## 9 Cost of each arc with refinement

`make bench` now also gives the CPU of each arc, grid and refinement together, with each session's CPU shared out by the points that the arc holds in it, against the arc budgets of the BULIC architecture, section 8. The sizing, capacitance, leakage and held-input points of a cell are shown apart. The figures below come from `bin/bulic bench` and `bin/bulic bench --corner ss_100C_1v60` at commit 1472633, with BULIC_JOBS=2 into an empty cache on the shared 8-core machine.

| Corner | Arc | Points | CPU s | CPU-minutes | Budget |
|---|---|---|---|---|---|
| tt_025C_1v80 | lpflow_isobufsrc_1 A to X | 199 | 21.9 | 0.36 | 6, met |
| tt_025C_1v80 | lpflow_isobufsrc_1 SLEEP to X | 403 | 42.1 | 0.70 | 6, met |
| tt_025C_1v80 | lpflow_lsbuf_lh_isowell_4 A to X | 173 | 37.2 | 0.62 | 6, met |
| ss_100C_1v60 | lpflow_isobufsrc_1 A to X | 289 | 41.1 | 0.68 | 12, met |
| ss_100C_1v60 | lpflow_isobufsrc_1 SLEEP to X | 613 | 74.4 | 1.24 | 12, met |
| ss_100C_1v60 | lpflow_lsbuf_lh_isowell_4 A to X | 225 | 76.3 | 1.27 | 12, met |

At tt lpflow_isobufsrc_1 took two rounds of refinement and lpflow_lsbuf_lh_isowell_4 none. At ss both took refinement, lpflow_isobufsrc_1 two rounds (556 points) and lpflow_lsbuf_lh_isowell_4 one (52 points). The ratio of ngspice CPU to transient time was 1.06 at tt and 1.01 at ss in these runs. The indexes that refinement reached on every cell of the default set are given per arc in the report Unseen-point check.
