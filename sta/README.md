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

The check that compares these arrivals with ngspice is not built yet and stands in signoff/pending as plan:check:paths and plan:check:spef_sdf.
