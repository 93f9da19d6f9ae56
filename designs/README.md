# Designs

The small Verilog designs of the timed path and of the Yosys mapping check will be kept here. They are not built yet and stand in signoff/pending as plan:check:paths and plan:check:map.
