# BULIC

BULIC characterises the sky130_fd_sc_hd lpflow level shifters and isolation cells with ngspice and writes multi-supply Liberty that OpenSTA and Yosys read. It is a Tcl 8.6 bench. Every table comes from its own ngspice runs on decks built against the kit's combined sky130 model library, and the thresholds, derate, units and corners are read from the headers of the kit's Liberty files.

The method follows the report Standard Cell Characterization And Packaging (sections 2.4 to 2.7 for thresholds, delay, input capacitance and energy).

## 1 Use

Two commands set the bench to work.

    make lib     # characterise the default set and write build/lib/VARIANT/CORNER/*.lib
    make test    # run the tests; the last line reads "N passed, N failed"

`make bench` gives the cost figures of section 9. It characterises the two cells lpflow_isobufsrc_1 and lpflow_lsbuf_lh_isowell_4 at tt from an empty cache and prints, for every ngspice session and in total, the points, the ngspice CPU seconds, the transient-analysis seconds that ngspice reports and their ratio. It then runs `bin/bulic budget --set ci`, which builds every library of the CI sample and runs its direct-run check into an empty cache with two workers and prints their CPU-minutes (every process they start, from the shell's `times`) against the budget of 70, and last it runs `.ci/run` with BULIC_JOBS=2 into an empty cache, which prints its own wall time. `make signoff SET=NAME` judges the written libraries of a set, running signoff on every configuration and variant of it.

`bin/bulic compare OLD.lib NEW.lib [--cell CELL]` compares two libraries that the bench wrote, table by table, over the grid points that both tables hold. It prints the median relative change and the change of largest magnitude (in ps, fF, fJ or pW, with its slew and load, or with its slew alone for a table of one index such as an input pin's internal_power), and a table that only one library holds is printed as a row marked only in OLD or only in NEW instead of failing the command.

The number of ngspice workers is `nproc`, or BULIC_JOBS (decimal digits) when it is set. Each worker runs one single-threaded ngspice in its own folder under build/runs/, which holds a copy of the kit's ngspice start-up file (libs.tech/ngspice/spinit) as .spiceinit, so that every run of the characterisation and of the checks is in the kit's compatibility mode (ngbehavior=hsa), which picks the model bin of a device whose width lies on a bin edge, and no start-up file in HOME is read. Results are cached under build/cache/ by the SHA-256 of the deck text, the ngspice version line, the parser, the model files and the start-up file. A cache entry holds its key and the SHA-256 of its result, and an entry that does not match is removed, named and simulated again.

A session loads the model library once and runs several groups of points. The model library is one process section of the kit's combined library, which the bench copies once per build into build/models/ with every include made absolute to the kit's files, because ngspice reads all nineteen sections of the kit file when a deck asks for one. A deck names that file relative to its run folder, so its cache key holds no path of the checkout, and the key covers the file and every file it includes. tests/models.test runs the same points with the kit file and with the copy at tt, ss and ff, on extracted netlists and at a 1.2 V input rail, and every printed figure is equal. The sizing points of every arc and the capacitance of every input pin of a cell share one session, each arc's grid runs with its first midpoints, and each later round of refinement runs the midpoints of every arc of a cell together. `bulic lib` prints a line on stderr as each session starts and ends, and a closing line with the sessions run, the sessions served from the cache and the tables left out.

`bulic lib` removes each library that it is asked to build before its first session and writes the new one by rename, so a failed build leaves no library. A session that fails as a whole (models that do not load, a crash, an error line outside the points) ends the command with a non-zero exit and names the session. A point that fails is run once more alone with a tenfold smaller step, and a point that fails again leaves its cell out of the library, named on the terminal. A build in which no cell passes writes no library and exits non-zero.

## 2 Energy and leakage

Every arc point runs one transient with the input rising and then falling, and the charge of each supply source is integrated over two windows: from the start to the input's fall, and from there to the stop time. The energy of a power pin (primary_power or backup_power) is its voltage times the charge it delivers, with the charge of its related_bias_pin times that pin's voltage added. The switching part is C V squared of the load on an output rise, booked on the output's related_power_pin, and zero on a fall (Table 5.4 of the report). Leakage is the static power of the state before the input crosses its delay threshold and of the state after it for the rest of the window. Internal energy is the total less the switching part and leakage, so rise plus fall internal energy equals the supply energy less C V squared and leakage. Liberty gets one internal_power group per arc and power pin, with related_pg_pin, the arc's `when`, and rise_power and fall_power on the arc's timing grid, in voltage_unit times capacitive_load_unit (pJ).

Leakage is the operating-point current of each supply source times its voltage, at gmin 1e-15, for every combination of the inputs. Each state and power pin gets a leakage_power group with `when` and related_pg_pin, and cell_leakage_power is the mean over states of the sum over power pins. Power drawn from the input sources is left to the driving cell.

An input that switches while the output holds its level (A of lpflow_isobufsrc_1 with SLEEP high, SLEEP with A low) still draws energy from the supplies. Every such input and state of the other inputs, found from the output's function, is run at each kit slew of the input's arc with the smallest load, through the same rising and falling windows and step rule as the arc, and the output must stay within 10 % of its swing of its level throughout (an input's edge couples a glitch of up to 63 mV into X of lpflow_isobufsrc_1 at tt, in the grid session at commit c6479c9) and within 1 % at the end of each window. Internal energy is the total less leakage, since no load is charged. Liberty gets one internal_power group under the input pin per state and power pin, with `when` and related_pg_pin, and rise_power and fall_power over input_transition_time alone.

Input capacitance is measured as in section 2.6 of the report, the charge into the pin between the slew thresholds over the voltage between them. The scalar rise_capacitance and fall_capacitance are taken at the middle slew of the kit grid with the smallest load, and capacitance is their mean. The pin's charge moves with slew and, through the output, with load (A of lpflow_isobufsrc_1 gives 0.95 fF at 10 ps and 1.23 fF at 1.5 ns at tt on the plain netlist, in a sweep of the capacitance deck at commit ad28089), so every kit slew is also run at the smallest and largest load, and the least and greatest values are written as rise_capacitance_range and fall_capacitance_range.

`bin/bulic lib` writes beside each library a record (bulic_CORNER.record) with every grid point's delay, slew and energy parts and the leakage and capacitances of each cell. `bin/bulic point [--corner C] [--variant V] [--out FILE]` prints from it the tables of section 5.1 of the report (delay, output slope, input capacitance, internal energy per supply and leakage per state and supply) for each cell at the middle point of its kit grid.

## 3 Direct-run check

`bin/bulic check direct [--set NAME] [--corner CORNERS] [--cells CELLS] [--report FILE]` judges every library of the set (or those of the named corners and cells) against ngspice runs of its own, at points drawn with a fixed seed strictly inside the grid intervals and away from their midpoints. Its deck (decks/direct.sp) and its measurement arithmetic are its own. It shares with the characterisation the netlist, the model library, the solver options, the bilinear interpolation of a table at a point (bulic::tables::interpolate, as OpenSTA interpolates) and the slew and load at which a scalar capacitance is taken. Each library it reads must give every template's variable_1 and variable_2 in the order the bench writes them (input_net_transition or input_transition_time, then total_output_net_capacitance), and any other order fails, naming the line. Rails, input swings and side states come from the library it judges. Each edge runs alone from the operating point of the state before it, and the output must settle within 0.5 % of its swing. The table below gives what is compared and the bound of each figure, the larger of a share of the direct value and a floor.

| Figure | Library | Direct run | Bound |
|---|---|---|---|
| energy | rise_power or fall_power of each power pin, interpolated | supply energy less switching part and leakage | 8 % or 2 fJ |
| energy sum | rise plus fall internal energy over every power pin | supply energy of both edges less C V squared and leakage | 8 % or 2 fJ |
| hidden energy | rise_power or fall_power of an input pin's internal_power, interpolated along index_1 | supply energy of the input edge with the output held, less leakage | 8 % or 2 fJ |
| leakage | each leakage_power group | operating point of its `when` state | 15 % or 5 pW |
| cell leakage | cell_leakage_power | mean over states of the sum over power pins | 15 % or 5 pW |
| capacitance | rise_capacitance_range and fall_capacitance_range | charge over swing of the pin at each drawn point | 3 % or 0.05 fF outside the range |
| scalar capacitance | rise_capacitance and fall_capacitance | charge over swing at the slew and load where the scalar is taken | 3 % or 0.05 fF |

Each arc's energy tables are judged at four points drawn once with a fixed seed, one in each pair of lower and upper halves of the slew and load intervals, the last of them 0.75 to 0.9 into the last interval of both axes, and none within 10 % of an interval's ends or midpoint. A value doubled at the largest slew and load therefore moves the last point by at least 0.56 of that value. The energy of every power pin at a point comes from the same rising and falling runs. The capacitance ranges of an input are judged at the four points of its first arc, and each input-pin power group at four slews drawn the same way along its index_1.

An input pin that switches without moving the output (A of lpflow_isobufsrc_1 with SLEEP high) is judged on its own runs. The states in which the output does not depend on the pin are found from the output's `function`, and each of them must have an internal_power group on every power pin, with a `when` that sets every other input and no related_pin. Each group is run with the pin rising and falling at each of its four drawn slews, the output loaded with the smallest load of the pin's first timing table, and the output may glitch by 10 % of its swing but must end within 0.5 % of the rail it starts at. A missing group, a group in a state where the output follows the pin, and a `when` that names the pin or leaves an input unset all fail.

On a level shifter one more point of each arc lies at the largest load, where C V squared dominates the supply energy (design review finding 1). At the drawn points the scalar capacitances are printed as notes with their error and are not judged, because one value cannot follow the pin across slews and loads. The command ends with `bulic check direct: N figures, M failed` and exits 1 when a figure fails or cannot be judged.

`bin/bulic check unseen [--set NAME] [--corner CORNERS] [--cells CELLS] [--report FILE]` judges every delay and slew table that the set writes, at 16 points per arc drawn with a fixed seed of the cell and arc. The points lie strictly inside the intervals of the written grid and off their midpoints, four of them in the last interval of both axes. Each arc is sized again at the four corners of its grid, and the points run in sessions of their own with the grid's step rule and retry, so a point gets the step and stop that the grid would give it. A table passes when its worst point lies within 5 % or 2 ps, whichever is larger, of the table's bilinear value. The command ends with `bulic check unseen: N tables, M failed` and exits 1 on any miss and on any input that it cannot read. CI runs it on every library of the CI sample, and the report Unseen-point check gives its figures on the default set.

`bin/bulic check paths [--set NAME] [--corner CORNERS] [--report FILE]` times the crossing path of designs/crossing.tcl (IN through lpflow_lsbuf_lh_isowell_4, lpflow_isobufsrc_1, lpflow_clkbufkapwr_2 and lpflow_inputiso1n_1 to OUT) on every library of the set whose group holds all four cells at a kit corner. OpenSTA times the library with the bench's SPEF, and ngspice runs the same path at transistor level (decks/path.sp) with the cells' netlists of the library's variant, every pg_pin on its own source, one pi section per wire and the input ramp of the arc decks. Arrivals are taken at every pin from the input's crossing of its delay threshold, and every pin must settle within 1 % of its swing before the next edge. The path delay must lie within 10 % of ngspice on both input edges, and each stage's delay is reported with its error but not judged. The command ends with `bulic check paths: N paths, M failed` and exits 1 on a miss or on anything it cannot run. CI runs it on the CI sample, and the report Timed crossing path gives its table.

`bin/bulic check map [--set NAME] [--corner CORNERS] [--report FILE]` maps the small design designs/map.v with Yosys onto every library that the set writes (design review finding 3). ABC cannot map onto these cells without an inverter, so Yosys reads the kit's inv_1, cut with the kit library's header from the kit file of the same corner into build/check/map/, as a second Liberty. It is never written into a BULIC library. ABC never places a cell whose function is X = A, so the design instances by name the level shifters and lpflow_clkbufkapwr_2 that the library holds, and ABC maps its isolation logic (X = A & !SLEEP and X = A | !SLEEP_B) when the library holds an isolation cell. A library passes when it holds every cell of its group, every instance is in the mapped netlist, ABC places each of lpflow_isobufsrc_1 and lpflow_inputiso1n_1 that the library holds at least once, nothing but the library's cells and inv_1 is left, and Yosys prints nothing under `-q`. inv_1 is counted apart from the BULIC cells. ABC refuses a Liberty file that holds fewer than three functions, so a library of lpflow_isobufsrc_1 alone cannot be mapped and fails. CI therefore maps the libraries of the CI sample at tt_025C_1v80, tt_025C_1v80_lh and tt_025C_1v80_hl, and the hot libraries stand in signoff/pending as plan:check:map_hot. The command ends with `bulic check map: N libraries, M failed` and exits 1 on a failed library and on a missing yosys or library.

## 4 Required tools

The table below lists what the bench and its sign-off need on the machine.

| Tool | Use |
|---|---|
| tclsh 8.6 with tcltest | the bench and its tests |
| TclX 8.4 (Debian package tclx8.4, installed by `.ci/run` when missing) | `signal trap`, so that SIGINT or SIGTERM ends every ngspice of the command, removes its run folder and leaves no partial library or cache entry |
| sha256sum | cache keys of decks and of the model files they read |
| stdbuf | line-buffered ngspice output, so an error line falls inside its point |
| ngspice | every simulation |
| magic | re-extraction of the kit layouts for the extracted netlists |
| $PDK_ROOT/sky130A | kit Liberty headers, SPICE, CDL and the combined model library |
| signoff | sign-off of the written libraries |
| sta, yosys | read by signoff's Liberty check, and Yosys maps designs/map.v in `bulic check map` |
| timeout | the time limit of each Yosys run of `bulic check map` |

signoff is the project's sign-off command. `signoff run signoff/bulic.toml` reads the libraries, simulates the cells again and compares them with the kit's tables. Only a run whose last line is SIGNOFF PASS is signed off.

## 5 Cells, corners and netlists

The six cells below are characterised at the kit corners tt_025C_1v80, ss_100C_1v60 (hot), ff_n40C_1v95 (cold) and ff_100C_1v95, on plain and extracted netlists, and the shifters also at the shifted corners. ff_100C_1v95 is the fast and hot corner at which leakage states differ by nanowatts in ngspice, so that an inverted isolation `when` moves a leakage value past the 5 pW floor.

| Cell | Function | Kind | Rails |
|---|---|---|---|
| lpflow_lsbuf_lh_isowell_4 | X = A | level shifter LH, input rail LOWLVPWR | LOWLVPWR, VPWR, VGND, VPB, VNB |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | X = A | level shifter HL_LH, input rail VPWRIN | VPWRIN, VPWR, VGND, VPB |
| lpflow_isobufsrc_1 | X = A & !SLEEP | isolation, clamp 0, enable SLEEP | VPWR, VGND, VPB, VNB |
| lpflow_isobufsrc_8 | X = A & !SLEEP | isolation, clamp 0, enable SLEEP | VPWR, VGND, VPB, VNB |
| lpflow_inputiso1n_1 | X = A \| !SLEEP_B | isolation, clamp 1, enable SLEEP_B | VPWR, VGND, VPB, VNB |
| lpflow_clkbufkapwr_2 | X = A | always on, backup_power KAPWR | KAPWR, VPWR, VGND, VPB, VNB |

In lpflow_clkbufkapwr_2 every PMOS source is KAPWR and VPWR reaches no device, so A and X name KAPWR as related_power_pin and the switching energy of an output rise is booked on KAPWR. The cell carries `always_on : true` and KAPWR is written as a backup_power pg_pin. VPB, the n-well of its PMOS, must stay at KAPWR's level while VPWR is off. With VPB taken down with VPWR, X fails, so power_down_function and always_on hold only under that condition.

A set in cells/sets.tcl is a dict of groups, and each group is judged by one signoff configuration, because signoff takes every cell of a configuration at every corner of it. The table below gives the groups.

| Group | Configuration | Corners | Cells |
|---|---|---|---|
| kit | signoff/bulic.toml | named by their kit library | every cell |
| hot | signoff/bulic-hot.toml | ss_100C_1v60 and ff_100C_1v95, in the CI sample only | lpflow_isobufsrc_1 |
| lh | signoff/bulic-lh.toml | tt_025C_1v80_lh | lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_hl_isowell_tap_1 |
| hl | signoff/bulic-hl.toml | tt_025C_1v80_hl | lpflow_lsbuf_lh_hl_isowell_tap_1 |

A shifted corner is tt_025C_1v80 with the rails that its cells move. At tt_025C_1v80_lh the input rail of each shifter (LOWLVPWR or VPWRIN) sits at the lower end of its kit cell's input_voltage_range. At tt_025C_1v80_hl VPWR and its bias pin VPB sit at the lower end of output_voltage_range, and VPWRIN keeps the header's value. A rail that two cells of one corner would set to different values fails the corner. The library of a shifted corner takes its voltage_map from these rails and has operating_conditions of its own, named as the corner, at VPWR's voltage. No kit table has split rails, so these corners carry `unlike_kit` in signoff. A shifted corner's library holds the same cell names as tt_025C_1v80, and OpenSTA takes a cell from the last library read that holds it, so a design whose shifters sit at a shifted corner's rails reads that library last.

`bin/bulic corners --set NAME` writes signoff/sets/NAME-GROUP-VARIANT.toml for every group and variant of the set, with its [[corner]] entries read from the kit headers and its [library] cells, and for the ci set the [[rebuilt]] entries of the committed samples. Each configuration includes the locked limits, signoff/netlist-VARIANT.toml and the set file that `-D set=NAME` and `-D variant=VARIANT` choose (ci and plain by default).

A group may name libraries that are not built in `left_out`, each as {variant corner reason}. A library is left out when its model misses an accuracy bound, and the reason gives the measured figure. `bin/bulic lib` prints the reason instead of building it, its corner is absent from the set file of that variant, `bulic check direct` passes over it, and it stands in signoff/pending by name. On extracted netlists the kit's ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95 tables lie 12.9 % to 15.9 % from the bench's at the median, against a bound of 10 %, so those three extracted libraries are left out of the default set, and ff_100C_1v95 extracted of the CI sample (section 10 gives the figures and each cell's reason). `bin/bulic configurations --set NAME` lists the configuration and variant of every run, and `.ci/run` and `make signoff` make them in turn.

Before a shifter is written, a functional run in the cell's sizing session puts the input rail at each end of input_voltage_range, with VPWR at the corner's value, and drives A up and down at the largest kit slew of its arc into the smallest kit load, with the 200 ns holds of the sizing points. An HL_LH shifter also runs both ends of output_voltage_range, with VPWR and VPB moved and the input rail at the corner's value. X is held to a band of 1 % of its swing around its level at the point's rails (VGND before A rises and after it falls, VPWR after it rises). It must stay in the band from the start of the run until A rises. After each edge of A it must come into the band for good within the window that the step rule gives an arc point of the cell at the same slew and load, from the cell's sizing at the corner. That window runs from the start of the input rise to the input fall, and from the start of the input fall to the last sample before the stop, where the arc deck checks that the output has settled. The run measures the last time X crosses the edge of the band before the next edge and X's level at that edge, so an X that is slow at the end of the range and a glitch anywhere in the hold both fail, and X stays within the band for the rest of the hold when it passes. The window is known only once the sizing points of the same session are in, so the crossing is judged after the session.

A shifter is written with both of its ranges or not at all. A range whose run fails or is missing, or that the kit cell does not give, is added to the cell's failures, so `bin/bulic lib` leaves the cell out, names it with the reason and counts its tables as left out. For every shifter that is written it prints each range with the slowest settling of X over both ends, as a share of its window. The output_voltage_range of an LH shifter has no run of its own and is written as the kit cell gives it.

The table below gives the slowest settling of each checked range in `BULIC_JOBS=2 bin/bulic lib --set default --variant plain --cells "lpflow_lsbuf_lh_isowell_4 lpflow_lsbuf_lh_hl_isowell_tap_1"` at each of the two corners, on the code of commit 5653e6f. Both builds wrote both cells and left out no table. The extracted netlists and the other corners were not run.

| Corner | Cell | Range | Slowest end and edge | Settled | Window |
|---|---|---|---|---|---|
| tt_025C_1v80 | lpflow_lsbuf_lh_isowell_4 | input_voltage_range | LOWLVPWR 1.2 V, A rises | 2.28 ns | 3.06 ns |
| tt_025C_1v80 | lpflow_lsbuf_lh_hl_isowell_tap_1 | input_voltage_range | VPWRIN 1.2 V, A falls | 2.52 ns | 3.31 ns |
| tt_025C_1v80 | lpflow_lsbuf_lh_hl_isowell_tap_1 | output_voltage_range | VPWR and VPB 1.2 V, A rises | 1.91 ns | 3.05 ns |
| ss_100C_1v60 | lpflow_lsbuf_lh_isowell_4 | input_voltage_range | LOWLVPWR 1.2 V, A rises | 7.06 ns | 10.1 ns |
| ss_100C_1v60 | lpflow_lsbuf_lh_hl_isowell_tap_1 | input_voltage_range | VPWRIN 1.2 V, A rises | 6.71 ns | 9.79 ns |
| ss_100C_1v60 | lpflow_lsbuf_lh_hl_isowell_tap_1 | output_voltage_range | VPWR and VPB 2.1 V, A rises | 5.3 ns | 9.79 ns |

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

## 6 Layout

The repository is laid out as below.

| Path | Contents |
|---|---|
| bin/bulic | command entry point: lib, corners, configurations, bench, budget, compare, point, check, histograms |
| bulic/ | the Tcl package: kit, cells, netlist, extract, decks, models, ngspice, signals, measure, tables, liberty, report, histograms, inputs, spef, and the checks direct (checks), unseen, paths and map |
| cells/ | one description per cell, and sets.tcl with the groups of the default set and the CI sample |
| decks/ | SPICE deck templates: the session frame, its arc, capacitance and leakage groups, the direct-run deck and the crossing path |
| signoff/ | one configuration per group, a netlist file per variant, the generated set files in sets/, the locked limits and pending |
| tests/ | tcltest files, cases/, fixtures/ and faults/ |
| extract/ | the Magic extraction script and its datasheet |
| studies/ | the model-set study (`tclsh studies/models/run.tcl`) and the lpflow_isobufsrc_8 study (`tclsh studies/isobufsrc_8/probe.tcl`), each with its own decks or netlist edits, feeding no library or gate |
| sta/, designs/ | the OpenSTA script of the crossing path, the path's description and Verilog, and the design that Yosys maps |
| doc/ | design review |
| reports/, samples/ | short reports and the committed Liberty samples |

## 7 Error histograms

The error histograms show how far the library's delays and slews lie from the kit's shipped tables, for each arc class, netlist variant and corner (BULIC architecture, section 5.2). They are read from the points that signoff's reference check writes to build/signoff/bulic-VARIANT/models/reference.CORNER.csv, where each line holds the library's value and the kit's value at one index point of the kit's grid. Nothing is simulated again.

    bin/bulic histograms [--runs build/signoff] [--variants "plain extracted"]
                         [--corners "tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95"] [--out FILE]

The report is printed, or written to FILE by rename. It names the command, the folders read and the commit of the work tree, and holds one table per variant and corner.

An arc is classed by its table (cell_rise, cell_fall, rise_transition or fall_transition) and by one of the kinds below, which is taken from the cell's description in cells/.

| Kind | Arcs |
|---|---|
| level-shifted LH | every arc of a level shifter of type LH |
| level-shifted HL_LH | every arc of a level shifter of type HL_LH, which is lpflow_lsbuf_lh_hl_isowell_tap_1 with its CDL in extracted form (Design review of the BULIC architecture, finding B2) |
| always-on | every arc of a cell whose description has the key always_on, naming its backup power pin (KAPWR of lpflow_clkbufkapwr_2) |
| enable | an arc from the enable pin of an isolation cell |
| data | every other arc |

The error of a point is (own - kit) / |kit| in percent. A kit value below 2 ps in magnitude, the absolute floor of the specification, gives no meaningful percentage, so the point is counted as near zero with its error in ps. This happens on enable arcs, whose kit delays can be near zero or negative. The other points fall in twelve bins: below -50 %, ten bins 10 % wide from -50 % to +50 %, and +50 % and above. A value on an edge is counted in the bin above it. Each row gives the points of the class, the median and worst error over the points with a percentage (the worst with its sign, cell, arc, table and index), the bin counts and the near-zero count with the worst of those in ps. The worst is the first in file order among points of equal magnitude.

Every file named by the variants and corners must exist, and the command fails on the first line it cannot read, naming file and line. The header must be exactly `cell,arc,timing_type,table,index,own_ps,kit_ps`, and a line fails with another number of fields, a value that is not a decimal number, an index that is not two grid positions, a table other than the four above, a point given twice, a cell with no description, or an arc whose FROM pin is no input or whose TO pin is no output of the cell. An empty file and a file with no point also fail. A failed run exits 1 and removes the FILE of --out, so no stale report is left.

## 8 Extracted netlists

The extracted variant simulates Magic's extraction of each kit layout with coupling capacitance, in place of the converted CDL. `bin/bulic lib --variant extracted` runs Magic once on copies of the chosen cells' layouts before its first ngspice session and writes build/extracted/sky130_fd_sc_hd__CELL.spice for each (the full subckt name, as signoff's {cell} gives it). The bench inlines that file into its decks under one comment line, and the extracted signoff configuration sets `netlist = "build/extracted/{cell}.spice"` and includes the same file, so both simulate one text. signoff judges these libraries as extracted, with a median bound of 10 % against the kit's tables. Magic must be on PATH.

Each netlist must hold one subckt with the kit CDL's ports in their order, X instances of sky130_fd_pr models only and at least one capacitor above zero. Device lines are kept as Magic writes them. The capacitors are put in a fixed order, because Magic's order moves between runs. Those of a node held by capacitors alone are removed, because ngspice finds no operating point for it, but only when the node couples to signal nets by no more than a small bound, and a larger one fails the extraction. A port label on pieces of metal that the layout leaves apart is accepted for the cell's pg_pins only, which abutment joins in a row, and fails for a signal pin. Every target is removed first and written by rename once all cells have passed, so a failed extraction leaves no netlist. Extraction, sections 2 and 3, gives the rules, and tests/extract.test holds all six cells to them.

The figures below come from runs at commit 22aa198 on an 8-core machine with BULIC_JOBS=2, for lpflow_isobufsrc_1 and lpflow_lsbuf_lh_isowell_4 at tt_025C_1v80.

| Run | Result |
|---|---|
| `bin/bulic lib --set ci --corner tt_025C_1v80 --variant extracted` | 6 sessions, 0 tables left out |
| `bin/bulic bench --variant extracted` | 901 points, 256.0 CPU s, ratio to transient time 1.28 |
| `bin/bulic bench --variant plain` | 837 points, 165.7 CPU s, ratio to transient time 1.47 |
| `signoff run` on a scratch copy of the configuration with the extracted netlists at tt only | SIGNOFF PASS, reference median 6.63 % over 928 entries (lpflow_isobufsrc_1 furthest, at 7.56 %) |

The extracted variant costs 1.55 times the CPU of the plain one. Most of the difference is in the grid session of lpflow_lsbuf_lh_isowell_4 (108.2 CPU s against 50.6 s), whose extracted netlist has 22 instances and 54 capacitors where the CDL has 10 devices.

## 9 Cost

The budgets are those of the BULIC architecture, section 8, and `make bench` measures them. `bin/bulic budget --set ci` at commit 6822c22 built every library of the CI sample and ran its direct-run check into an empty cache, with three workers on an 8-core machine that other runs shared. It took 39.7 CPU-minutes against the budget of 70, in 31.4 minutes of wall time. `.ci/run` on a clean clone of commit 9425c36, held to two cores with `taskset -c 0,1`, took 27.8 minutes against the budget of 45. reports/bench.md gives these figures with the sessions at tt.

## 10 Comparison with the kit

signoff's reference check gives the median error of the bench's delays and slews against the kit's tables at each kit corner. The table below comes from `bin/bulic lib --set default` at commit a0ce832, in a scratch copy with nothing left out, so every cell of the default set at every kit corner in both variants, judged by `signoff run` with `--only liberty,logic,arcs,reference` on each configuration. Liberty, logic and arcs passed for every cell and corner in both variants (451 arc items of the kit group, 24 of the LH group and 13 of the HL group). signoff takes pin capacitance as the charge of the full swing over the swing, which parts from the report's threshold window by a factor of 1.36 to 1.39 with A on a 1.2 V rail (`make signoff SET=ci` at commit 94a2b13), so signoff/bulic-lh.toml now sets signoff's `differs` for capacitance with that reason, and `bulic check direct` judges the written ranges at that corner.

| Corner | Plain (bound 25 %) | Extracted (bound 10 %) |
|---|---|---|
| tt_025C_1v80 | 15.72 % | 8.39 % |
| ss_100C_1v60 | 23.57 % | 12.90 %, left out |
| ff_n40C_1v95 | 12.36 % | 14.99 %, left out |
| ff_100C_1v95 | 12.76 % | 15.87 %, left out |

The three extracted corners that miss are left out of the written libraries and stand in signoff/pending with their figures per cell. reports/histograms.md holds the error histograms per arc class of the same run, with the three left-out corners included as they were measured.

The kit's ss and ff tables move with the corner as the older micro-binned models (libs.tech/ngspice/sky130.lib.spice) do, and not as the combined ones that the bench and signoff use. Kit tables against the combined and micro-binned models, section 3, gives the shift of each cell's median from tt on both model sets, and its section 4 gives each missing cell's reason by one rule. A cell carries the model set as its reason only when it holds 10 % at tt and its tt ratio, moved by the micro-binned shift of the same cell, stays within 10 %. Every other cell stands in signoff/pending as unexplained, with its error. lpflow_isobufsrc_8 and lpflow_inputiso1n_1 already miss 10 % at tt on extracted netlists, although the tt library as a whole holds. The offset of lpflow_isobufsrc_8 is the series resistance of its layout, which the extracted netlists leave out (lpflow_isobufsrc_8 against the kit at tt_025C_1v80, section 5).

The CI sample keeps the extracted lpflow_isobufsrc_1 at ss_100C_1v60, which lies 5.7 % from the kit's tables in the model-set study and passes signoff's reference check in every CI run, so the direct-run and leakage gates judge an extracted library at a hot corner. At ff_100C_1v95, whose extracted library is left out, they judge the plain netlist only.
