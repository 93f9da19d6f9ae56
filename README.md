# BULIC

BULIC characterises the sky130_fd_sc_hd lpflow level shifters and isolation cells with ngspice and writes multi-supply Liberty that OpenSTA and Yosys read. It is a Tcl 8.6 bench. Every table comes from its own ngspice runs on decks built against the kit's combined sky130 model library, and the thresholds, derate, units and corners are read from the headers of the kit's Liberty files.

The method follows the report Standard Cell Characterization And Packaging (sections 2.4 to 2.7 for thresholds, delay, input capacitance and energy).

## 1 Use

Two commands set the bench to work.

    make lib     # characterise the default set and write build/lib/VARIANT/CORNER/*.lib
    make test    # run the tests; the last line reads "N passed, N failed"

`make bench` prints the CPU seconds and point count of every ngspice session of one cell at tt, from an empty cache. `make signoff` judges the written libraries.

The number of ngspice workers is `nproc`, or BULIC_JOBS when it is set. Each worker runs one single-threaded ngspice in its own folder under build/runs/, and results are cached under build/cache/ by the SHA-256 of the deck text and the ngspice version line.

## 2 Required tools

The table below lists what the bench and its sign-off need on the machine.

| Tool | Use |
|---|---|
| tclsh 8.6 with tcltest | the bench and its tests |
| sha256sum | cache keys of decks and of the model files they read |
| ngspice | every simulation |
| $PDK_ROOT/sky130A | kit Liberty headers, SPICE, CDL and the combined model library |
| signoff | sign-off of the written libraries |
| sta, yosys | read by signoff's Liberty check |

signoff is the project's sign-off command. `signoff run signoff/bulic.toml` reads the libraries, simulates the cells again and compares them with the kit's tables. Only a run whose last line is SIGNOFF PASS is signed off.

## 3 Cells, corners and netlists

The cells built so far are listed below. The other cells, corners and the extracted netlist variant are in signoff/pending with the step that adds them.

| Cell | Function | Rails | Netlist |
|---|---|---|---|
| lpflow_lsbuf_lh_isowell_4 | X = A, level shifter LH | LOWLVPWR, VPWR, VGND, VPB, VNB | kit CDL, converted to ngspice |
| lpflow_isobufsrc_1 | X = A & !SLEEP, isolation clamp 0 | VPWR, VGND, VPB, VNB | kit CDL, converted to ngspice |

The plain netlist of every cell is its subckt in the kit's CDL, converted to ngspice by one procedure that turns each M device into an instance of its sky130_fd_pr model and keeps the device parameters that the CDL gives. Only mult (always 1), topography, area and perim are dropped, because the models do not take them. The table below gives the device parameters that the CDL carries for each of the six cells of the specification, and tests/netlist.test holds each cell to its set.

| Cell | Device parameters in the kit CDL | Kept for ngspice |
|---|---|---|
| lpflow_lsbuf_lh_isowell_4 | w, l, m, mult, sa, sb, sd, topography, area, perim | w, l, m, sa, sb, sd |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | w, l, ad, as, pd, ps (extracted form) | w, l, ad, as, pd, ps |
| lpflow_isobufsrc_1 | w, l, m, mult, sa, sb, sd, topography, area, perim | w, l, m, sa, sb, sd |
| lpflow_isobufsrc_8 | w, l, m, mult, sa, sb, sd, topography, area, perim | w, l, m, sa, sb, sd |
| lpflow_inputiso1n_1 | w, l, m, mult, sa, sb, sd, topography, area, perim | w, l, m, sa, sb, sd |
| lpflow_clkbufkapwr_2 | w, l, m, mult, sa, sb, sd, topography, area, perim | w, l, m, sa, sb, sd |

The kit's SPICE gives its devices only w and l, so it leaves out the stress terms and junction geometry that the CDL carries. The kit's SPICE of lpflow_lsbuf_lh_isowell_4 also ties the sources of its output NMOS to an internal net, so X stalls near 0.43 V with A low at tt. tests/cases/lsbuf_lh_isowell_4_shipped_spice_stalls.sp shows this.

## 4 Layout

The repository is laid out as below.

| Path | Contents |
|---|---|
| bin/bulic | command entry point: lib, corners, bench |
| bulic/ | the Tcl package: kit, cells, netlist, decks, ngspice, measure, tables, liberty, report |
| cells/ | one description per cell, and sets.tcl with the default set and the CI sample |
| decks/ | SPICE deck templates |
| signoff/ | bulic.toml, the generated corner list, the locked limits and pending |
| tests/ | tcltest files, cases/, fixtures/ and faults/ |
| extract/, sta/, designs/ | extraction, OpenSTA scripts and designs of later steps |
| doc/ | design review |
| reports/, samples/ | short reports and the committed Liberty samples |
