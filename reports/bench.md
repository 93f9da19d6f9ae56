# Bench cost at tt_025C_1v80

The figures below were printed by `make bench` at commit 0fd1a6d on an 8-core machine, plain netlists, ngspice-45. Each cell was characterised into an empty cache, so every session was simulated. CPU seconds are those of the ngspice process, model loading (about 10 s a session) included.

## 1 One arc session

The grid session of lpflow_lsbuf_lh_isowell_4, A to X, walks the kit's 7 by 7 grid in one ngspice process.

| Session | Points | CPU s |
|---|---|---|
| lpflow_lsbuf_lh_isowell_4 A_X grid | 49 | 25.6 |

## 2 Whole cells

Every session of a cell is listed below: the sizing run at the four grid corners, the input capacitance runs, the grid, and the midpoint sessions of each refinement round.

| Cell | Sessions | Points | CPU s | CPU-minutes per arc |
|---|---|---|---|---|
| lpflow_lsbuf_lh_isowell_4 (1 arc) | 4 | 174 | 91.7 | 1.5 |
| lpflow_isobufsrc_1 (2 arcs) | 11 | 806 | 232.3 | 1.9 |

SLEEP to X of lpflow_isobufsrc_1 is the costliest arc at 138 CPU seconds over 579 points. It needed two refinement rounds and ended at 13 slews by 12 loads. Both cells stay inside the budget of 6 CPU-minutes per arc at tt.

The two cells make up the CI sample of this release step, about 5.4 CPU-minutes in all. `.ci/run` on a clean clone with BULIC_JOBS=2, an empty HOME and a read-only copy of shared/ beside it took 318 s at commit 645ea0a on the same machine, its 184 tests included.
