# Extraction

The extracted netlist of a cell is Magic's extraction of the kit layout (libs.ref/sky130_fd_sc_hd/mag) with the coupling capacitance between its nets. It is the second netlist variant of the bench beside the converted kit CDL (BULIC architecture, section 1.2). `bin/bulic lib` extracts the chosen cells once, before its first ngspice session, whenever `extracted` is among the chosen variants.

## 1 Operation

Magic runs once for all cells of a build, on copies of the layouts in build/extracted/work/, because it writes each .ext beside the layout that it reads and the kit is never written to. The work folder holds one folder per cell with CELL.mag, and Magic writes CELL.ext and CELL.spice beside it. The bench starts Magic as below, with the cells given by their full subckt names.

    BULIC_EXTRACT_WORK=build/extracted/work \
    BULIC_EXTRACT_CELLS="sky130_fd_sc_hd__lpflow_isobufsrc_1 ..." \
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
        extract/extract.tcl < /dev/null

The Magic commands below are run for every cell, after the kit's startup file has set `ext2spice scale off` so that sizes stay in um, the unit of the models' scale.

| Command | Effect |
|---|---|
| `extract do coupling` | capacitance between overlapping and neighbouring nets, besides the capacitance to substrate |
| `load CELL`, `extract all` | extracts the copy in the cell's work folder |
| `ext2spice lvs` | ngspice syntax, one flat subckt with the ports in the order of the layout's port labels |
| `ext2spice cthresh 0` | writes every capacitor, which `lvs` alone would drop |
| `ext2spice -o CELL.spice` | the netlist, beside the copy |

The bench then checks each netlist, makes the two changes of section 2 and writes it to build/extracted/sky130_fd_sc_hd__CELL.spice. The file name carries the full subckt name, because the extracted signoff configuration reads `build/extracted/{cell}.spice` and fills {cell} with that name. The work folder is removed after every run, whether it passed or not.

## 2 Netlist

The written file is the one source of the variant. The bench inlines it into every deck under one comment line that names it, and signoff includes it as it is, so both simulate the same text. A changed extraction changes the deck text and so the cache key, and its points are simulated again.

The devices are X instances of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt with w, l, ad, as, pd and ps. The device lines are written exactly as Magic gives them. Two changes are made to the capacitors:

1. Magic writes the capacitor lines, and the two nodes of each line, in the order of a hash table that moves between runs. The two nodes of each capacitor are put in order, the lines are sorted and then numbered C0 upwards, so one layout always gives one text.
2. A node that no port and no device terminal touches is held by capacitors alone, and ngspice finds no operating point for it (singular matrix, then failed gmin and source stepping). Its capacitors are removed when their sum to nodes other than the cell's pg_pins (rails and wells) is at most 0.01 fF. Above that the node would carry series load between signal nets, and the run fails with the node's name and that capacitance. The only such node in the six cells is the nwell stub at the left edge of lpflow_lsbuf_lh_isowell_4 (w_n38_261#), which the well of a neighbouring cell joins in a row. Its nine capacitors hold 0.38 fF, nearly all of it to the rails, and less than 0.005 fF to signal nets.

Magic names the substrate after the net to which the layout ties it. That is VNB by its pwell label in five cells, and VGND in lpflow_lsbuf_lh_hl_isowell_tap_1, whose substrate contacts join its pwell to VGND. No VSUBS port or node appears, and no port is renamed. The nfet bodies of that cell are on VGND, as in the kit CDL.

### 2.1 Stress terms

Magic writes no stress terms (sa, sb and sd), so every extracted device runs at the models' reference diffusion length. The kit CDL gives every device of five cells the same sa=0.265, sb=0.265 and sd=0.28, with area=0.063 and perim=1.14, which is the gate of a 0.42 by 0.15 um device, on widths from 0.42 to 1.0 um and m up to 8. These are schematic defaults and not the layout. The gate-to-diffusion distances in the kit's layouts give from 0.03 (lpflow_isobufsrc_8) to 0.57 (lpflow_isobufsrc_1) of the CDL's stress term (Design review of the BULIC architecture, review of the netlist and model-set changes after release 1 step 3, finding F1). The CDL's terms are therefore not copied onto extracted devices, and the plain and extracted variants differ in stress as well as in parasitics. lpflow_lsbuf_lh_hl_isowell_tap_1 has its CDL in extracted form and no stress terms in either variant.

The table below gives the size of the stress part for lpflow_isobufsrc_1 at tt_025C_1v80 on the combined models. It is the median change of each table when the CDL's terms are taken off its plain netlist, point by point over the kit's grid (Kit tables against the combined and micro-binned models, section 5, which gives the other four cells).

| Arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| A to X | +8.0 % | +4.1 % | +13.8 % | -2.3 % |
| SLEEP to X | +15.2 % | -7.1 % | +12.9 % | -3.6 % |

## 3 Checks

Every target is removed before Magic starts, and each netlist is written by rename only after every cell of the run has passed. A failed run therefore leaves no netlist of any of its cells. The run fails in the cases below.

| Stage | Fails when |
|---|---|
| start | a cell has no layout in the kit, magic is not on PATH, or the kit has no Magic startup file |
| Magic | it exits non-zero, prints anything on stderr other than its count of warnings, prints a line with the word error, or gives a warning other than a pg_pin label on pieces of metal that the layout leaves apart |
| warnings | the warnings that extract.tcl prints for a cell differ in number from Magic's count, or the counts of the cells differ from Magic's total |
| netlist | Magic wrote none, it holds no subckt of the cell, it does not end with .ends, or it holds a line outside the subckt |
| stubs | a node held by capacitors alone couples to signal nets above the bound of section 2, or one of its capacitors has no numeric value |
| ports | the ports differ from the kit CDL's subckt line, in names or order |
| devices | a line is neither an X instance of a sky130_fd_pr model nor a capacitor, a device lacks w or l, or a value is not a number |
| capacitors | a line has other than two nodes and a value, a value is negative, no capacitor is above zero, or a node is held by capacitors alone |

The one warning passed is on lpflow_lsbuf_lh_isowell_4, whose two VGND rails (at the top and bottom of the double-height cell) are not joined in its own layout. Magic reports 8 warnings for the labels on them. ext2spice joins the rails into the one VGND port by name, as the kit CDL has it and as abutment joins them in a row. The same warning on a signal pin fails the run with the pin's name, because ext2spice would join the pieces by name just the same and the netlist of a broken net would equal the intact one. Cutting the X bar of lpflow_lsbuf_lh_isowell_4 (locali `rect 1072 217 1311 282`) at y=240..260 leaves the pull-up and pull-down drains on two labelled pieces, and tests/extract.test shows that this layout fails. The bench reads the file again whenever a deck needs it and applies the netlist checks each time.

## 4 Cells

The table below gives each cell's extraction, made by `bulic::extract::run` on the six cells at commit 22aa198. Device count and width weigh each CDL device by its m, as tests/extract.test compares them, so a device drawn with m=4 in the CDL is four fingers in the layout. Coupling counts the capacitors above zero between two nets that are not rails.

| Cell | CDL lines | Instances | nfet_01v8 count, width | pfet_01v8_hvt count, width | Capacitors | Coupling | Notes |
|---|---|---|---|---|---|---|---|
| lpflow_lsbuf_lh_isowell_4 | 10 | 22 | 14, 8.87 um | 8, 7.37 um | 54 | 13 | split VGND, nwell stub removed |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | 16 | 16 | 11, 6.92 um | 5, 4.16 um | 44 | 13 | substrate on VGND |
| lpflow_isobufsrc_1 | 6 | 6 | 3, 1.72 um | 3, 2.42 um | 32 | 8 | |
| lpflow_isobufsrc_8 | 6 | 36 | 18, 11.70 um | 18, 18.00 um | 35 | 7 | m=8 and m=2 as fingers |
| lpflow_inputiso1n_1 | 8 | 8 | 4, 1.91 um | 4, 2.26 um | 41 | 8 | |
| lpflow_clkbufkapwr_2 | 4 | 6 | 3, 1.26 um | 3, 3.00 um | 28 | 3 | m=2 as fingers |

Magic took about 0.8 s for all six cells in that run, on an 8-core machine.
