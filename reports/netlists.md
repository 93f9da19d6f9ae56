# Netlist sources

The bench characterises every cell on two netlists, the kit's CDL converted for ngspice (plain) and Magic's extraction of the kit layout with coupling capacitance (extracted). This report gives what each source did to the tables at tt_025C_1v80 and to signoff's median against the kit.

## 1 Plain netlist of lpflow_isobufsrc_1

Every plain netlist of the bench is the kit's CDL (libs.ref/sky130_fd_sc_hd/cdl) converted for ngspice by one converter, which keeps the parameters that the CDL gives each device. For lpflow_isobufsrc_1 these are w, l, m, sa, sb and sd. Before commit e1a8d2b this cell was read from the kit's SPICE, which gives w and l only, so its devices ran without the models' stress terms.

### 1.1 Change per table

The table below was printed by `bin/bulic compare OLD NEW --cell lpflow_isobufsrc_1`. OLD is the library that `bin/bulic lib --set ci` built at commit 02651d7 (kit SPICE). NEW is samples/plain/bulic_tt_025C_1v80.lib, committed at e6c99e7 and rebuilt equal by signoff's `rebuilt` check in the CI run at ab60ba3 (kit CDL). Only grid points present in both tables are compared, because refinement added different index values to each. The median change is relative, and the largest change is absolute because SLEEP to X fall delay crosses zero.

| Arc or pin | Table | Points | Median change | Largest change, at slew and load |
|---|---|---|---|---|
| A to X | cell_rise | 56 | -6.93 % | -179.2 ps at 10 ps, 82.4 fF |
| A to X | cell_fall | 56 | -4.18 % | -61.5 ps at 1500 ps, 6.42 fF |
| A to X | rise_transition | 56 | -12.08 % | -221.6 ps at 10 ps, 82.4 fF |
| A to X | fall_transition | 56 | +2.11 % | +21.8 ps at 651 ps, 82.4 fF |
| SLEEP to X | cell_rise | 110 | -13.20 % | -231.9 ps at 1500 ps, 82.4 fF |
| SLEEP to X | cell_fall | 110 | +7.44 % | +64.8 ps at 1500 ps, 0.5 fF |
| SLEEP to X | rise_transition | 110 | -11.73 % | -221.6 ps at 87.8 ps, 82.4 fF |
| SLEEP to X | fall_transition | 110 | +3.27 % | +22.6 ps at 202 ps, 82.4 fF |
| A | capacitance | 1 | +0.05 % | +0.0005 fF |
| SLEEP | capacitance | 1 | +2.96 % | +0.0597 fF |

The rise tables move down by 7 % to 13 % and the fall tables up by 2 % to 7 %, as the stress terms strengthen the pfet_01v8_hvt pull-up and weaken the nfet_01v8 pull-down. The pin capacitance also carries a change of method made at the same time: each capacitance edge now starts from its own operating point. Run on the kit SPICE netlist alone, that change moved the capacitance of A by less than 0.01 % and the fall capacitance of SLEEP by +0.65 %, which the old deck measured after a settling window rather than from the operating point. lpflow_lsbuf_lh_isowell_4 came from the CDL in both libraries, and every one of its tables is unchanged.

### 1.2 Median against the kit

The median error against the kit's tables is signoff's `reference` figure for the plain libraries at tt_025C_1v80, with a bound of 25 %.

| Run | lpflow_isobufsrc_1 from | Entries | Median error |
|---|---|---|---|
| signoff run at commit 02651d7 | kit SPICE | 1072 | 10.17 % |
| .ci/run at commit ab60ba3 | kit CDL | 860 | 9.63 % |

The entry count fell because the tables from the CDL needed fewer refinement values (A to X 8 by 7, SLEEP to X 11 by 10, where the SPICE netlist gave 9 by 7 and 13 by 12). In both runs lpflow_lsbuf_lh_isowell_4 is the cell furthest from the kit, at 19.6 %.

## 2 Extracted netlists

The extracted netlist of each cell is build/extracted/sky130_fd_sc_hd__CELL.spice, written by `bin/bulic lib --variant extracted` from one Magic run (Extraction, section 1). Its devices carry w, l, ad, as, pd and ps and no stress terms, and its nets carry the capacitors that Magic extracts, with coupling between them.

### 2.1 Change per table

The table below was printed by `bin/bulic compare OLD NEW --cell CELL` for both cells of the CI sample. OLD and NEW were built at commit 22aa198 by `bin/bulic lib --set ci --corner tt_025C_1v80` with BULIC_JOBS=2, OLD with `--variant plain` and NEW with `--variant extracted`. Only grid points present in both tables are compared.

| Cell | Arc or pin | Table | Points | Median change | Largest change, at slew and load |
|---|---|---|---|---|---|
| lpflow_isobufsrc_1 | A to X | cell_rise | 56 | +24.80 % | +215.78 ps at 651 ps, 82.4 fF |
| lpflow_isobufsrc_1 | A to X | cell_fall | 56 | +28.24 % | +148.51 ps at 1500 ps, 35.2 fF |
| lpflow_isobufsrc_1 | A to X | rise_transition | 56 | +28.80 % | +242.40 ps at 53.1 ps, 82.4 fF |
| lpflow_isobufsrc_1 | A to X | fall_transition | 56 | +20.92 % | -15.78 ps at 651 ps, 82.4 fF |
| lpflow_isobufsrc_1 | SLEEP to X | cell_rise | 110 | +21.23 % | +249.08 ps at 1500 ps, 82.4 fF |
| lpflow_isobufsrc_1 | SLEEP to X | cell_fall | 110 | -3.57 % | -52.67 ps at 1500 ps, 82.4 fF |
| lpflow_isobufsrc_1 | SLEEP to X | rise_transition | 110 | +17.69 % | +242.40 ps at 87.8 ps, 82.4 fF |
| lpflow_isobufsrc_1 | SLEEP to X | fall_transition | 110 | +1.41 % | +21.84 ps at 1500 ps, 0.5 fF |
| lpflow_isobufsrc_1 | A | capacitance | 1 | +40.21 % | +0.4305 fF |
| lpflow_isobufsrc_1 | SLEEP | capacitance | 1 | +12.79 % | +0.2654 fF |
| lpflow_lsbuf_lh_isowell_4 | A to X | cell_rise | 49 | +28.07 % | +209.04 ps at 282 ps, 549 fF |
| lpflow_lsbuf_lh_isowell_4 | A to X | cell_fall | 49 | +33.83 % | +204.04 ps at 1500 ps, 53.2 fF |
| lpflow_lsbuf_lh_isowell_4 | A to X | rise_transition | 49 | +24.75 % | +189.09 ps at 282 ps, 549 fF |
| lpflow_lsbuf_lh_isowell_4 | A to X | fall_transition | 49 | +21.52 % | -32.61 ps at 282 ps, 549 fF |
| lpflow_lsbuf_lh_isowell_4 | A | capacitance | 1 | +19.59 % | +1.0612 fF |

Delays and slews grow by 17.7 % to 33.8 % at the median on every table except the two fall tables of SLEEP to X, and input capacitance by 12.8 % to 40.2 %. The internal energy of A to X on VPWR grows by 50.8 % (rise_power) and 53.6 % (fall_power) at the median on lpflow_isobufsrc_1, and by 27.3 % and 42.6 % on lpflow_lsbuf_lh_isowell_4. The refinement reached 9 slews by 7 loads on A to X of lpflow_isobufsrc_1 and 12 by 10 on SLEEP to X, one slew more on each than the plain netlist.

### 2.2 Median against the kit

Both libraries above were judged by `signoff run` on scratch copies of signoff/bulic.toml, not committed, that keep only the tt_025C_1v80 corner and drop the rebuilt and fault entries. The extracted copy sets `netlist = "build/extracted/{cell}.spice"` in place of `schematic`. Both runs ended in SIGNOFF PASS, with liberty, reference, logic and arcs passed (37 of 37 arc items each).

| Netlist | Entries | Median error | Bound | Furthest cell |
|---|---|---|---|---|
| plain | 860 | 9.63 % | 25 % | lpflow_lsbuf_lh_isowell_4, 19.6 % |
| extracted | 928 | 6.63 % | 10 % | lpflow_isobufsrc_1, 7.56 % |

The extracted netlists come nearer the kit's tables, and lpflow_lsbuf_lh_isowell_4 most of all. No extracted library exists yet for the other corners or the other four cells, so none was judged.
