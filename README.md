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
| lpflow_lsbuf_lh_isowell_4 | X = A, level shifter LH | LOWLVPWR, VPWR, VGND, VPB, VNB | kit CDL, converted to ngspice with m kept |
| lpflow_isobufsrc_1 | X = A & !SLEEP, isolation clamp 0 | VPWR, VGND, VPB, VNB | kit SPICE |

The kit's SPICE of lpflow_lsbuf_lh_isowell_4 ties the sources of its output NMOS to an internal net, so X stalls near 0.43 V with A low at tt. tests/cases/lsbuf_lh_isowell_4_shipped_spice_stalls.sp shows this, and the CDL is characterised instead.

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
