# Extraction

extract/extract.tcl will re-extract each kit layout with Magic, with coupling capacitance, in a copy under build/. The extracted netlist variant is not built yet and stands in signoff/pending as plan:variant:extracted.
