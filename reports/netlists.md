# Plain netlist source of lpflow_isobufsrc_1

Every plain netlist of the bench is the kit's CDL (libs.ref/sky130_fd_sc_hd/cdl) converted for ngspice by one converter, which keeps the parameters that the CDL gives each device. For lpflow_isobufsrc_1 these are w, l, m, sa, sb and sd. Before commit e1a8d2b this cell was read from the kit's SPICE, which gives w and l only, so its devices ran without the models' stress terms. This report gives what the change did to the cell's tables at tt_025C_1v80 and to signoff's median against the kit.

## 1 Change per table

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

## 2 Median against the kit

The median error against the kit's tables is signoff's `reference` figure for the plain libraries at tt_025C_1v80, with a bound of 25 %.

| Run | lpflow_isobufsrc_1 from | Entries | Median error |
|---|---|---|---|
| signoff run at commit 02651d7 | kit SPICE | 1072 | 10.17 % |
| .ci/run at commit ab60ba3 | kit CDL | 860 | 9.63 % |

The entry count fell because the tables from the CDL needed fewer refinement values (A to X 8 by 7, SLEEP to X 11 by 10, where the SPICE netlist gave 9 by 7 and 13 by 12). In both runs lpflow_lsbuf_lh_isowell_4 is the cell furthest from the kit, at 19.6 %.
