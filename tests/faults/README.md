# Planted faults

Each fault is a patch that signoff applies to a copy of the project, and its first lines say that it is a deliberate test bug. The table below lists the faults of release 1 and the check that each must fail, as the `[[fault]]` entries of signoff/faults-plain.toml name them. signoff/bulic.toml includes that file for the plain variant, and signoff/faults-extracted.toml, which holds none, for the extracted one.

| Patch | Fault | Must fail |
|---|---|---|
| vpwr_energy_on_lowlvpwr.patch | the shifter's VPWR energy booked on LOWLVPWR | `bin/bulic check direct`, on the energy of LOWLVPWR at tt_025C_1v80 |
| inverted_isolation_when.patch | the enable inverted in every `when` of an isolation cell | `bin/bulic check direct`, on leakage at ff_100C_1v95, and signoff arcs |

The leakage part of the inverted `when` is judged at ff_100C_1v95, because at tt_025C_1v80 and ss_100C_1v60 the states of lpflow_isobufsrc_1 differ by less than the 5 pW floor in ngspice (design review findings 4 and 26).
