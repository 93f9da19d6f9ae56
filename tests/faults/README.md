# Planted faults

Each fault is a patch that signoff applies to a copy of the project, and its first lines say that it is a deliberate test bug. The two faults of release 1, VPWR energy booked on LOWLVPWR and an inverted isolation `when`, come with the energy and leakage measurements they test and stand in signoff/pending until then.
