# Static timing

sta/crossing.tcl times the crossing path of designs/crossing.v in OpenSTA. It reads one library that the bench wrote, the Verilog and the SPEF that bulic::spef writes from the path description (designs/crossing.tcl), and it holds the side inputs SLEEP at 0 and SLEEP_B at 1 by case analysis. The input ramp and the output load come from the same description. The script reports the path for a rise and a fall at IN, writes the SDF, reads it back and reports the path again.

sta takes no script arguments, so `bulic::paths::sta CORNER VARIANT` writes a wrapper that sets the dict bulic_path and sources the script. Every file of one run goes under build/paths/VARIANT/CORNER/ (the wrapper, crossing.sdf and sta.log), and the SPEF goes to build/paths/crossing.spef.

## 1 Output

Besides the reports of OpenSTA, the script prints the lines below, which bulic::paths::arrivals reads.

| Line | Meaning |
|---|---|
| `section spef` | arrivals with the SPEF follow |
| `arrival EDGE PIN NS` | arrival at PIN in ns, EDGE being the edge (rise or fall) at IN |
| `end spef` | end of the section |
| `annotated N of M` | delays annotated from the SDF, from report_annotated_delay |
| `section sdf` to `end sdf` | arrivals with the SDF read back |

The run fails on any line that holds a warning or an error, on a missing section, edge or pin, on a line in a section that is not an arrival, and on an SDF that leaves a delay unannotated. The wires in and out of the description are the nets of the ports IN and OUT, because OpenSTA merges a net joined to a port by assign.

`bin/bulic check paths` compares these arrivals with ngspice runs of the same path at transistor level (decks/path.sp), and the report Timed crossing path gives its table for the CI sample.

## 2 Cross-check of the ngspice arrivals

The ngspice stage delays were compared once with the plain library's own tables, at the input slew that ngspice measured and a lumped load of the wire capacitance and the next pin's capacitance, at commit 35923a6 at tt_025C_1v80. The table below gives the figures.

| Stage | Edge | Input slew | Load | Library table | ngspice |
|---|---|---|---|---|---|
| u1 | rise | 100.2 ps | 6.156 fF | 188.9 ps | 189.0 ps |
| u1 | fall | 99.9 ps | 5.985 fF | 206.1 ps | 206.5 ps |
| u3 | rise | 302.1 ps | 5.087 fF | 140.0 ps | 141.3 ps |
| u3 | fall | 159.8 ps | 4.978 fF | 129.6 ps | 141.5 ps |

The stage u3 fall differs by 8.4 %, because u3/A lies behind the 15 kOhm wire n2 and its input has a long RC tail that a ramp of the same 20 to 80 % slew does not give. OpenSTA puts the same stage 5.3 % (plain) and 7.9 % (extracted) from ngspice, and the whole path holds 10 %.
