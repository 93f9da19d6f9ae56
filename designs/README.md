# Designs

The small designs that the bench's own checks read are kept here.

map.v is mapped by Yosys onto every library written in `bulic check map`. It instances the level shifters and lpflow_clkbufkapwr_2 by name, each under a macro named after the cell in capitals (LPFLOW_CLKBUFKAPWR_2), and holds the isolation logic that ABC maps under the macro ISOLATION. The check defines the macro of every instanced cell that the library holds, and ISOLATION when it holds an isolation cell. A port pair whose cell is left out is wired straight through. Every output drives a port, so no instance is removed as unused.

crossing.tcl describes the timed crossing path (its four cells, the side levels and one pi section a wire, the input slew and the output load), and crossing.v is that path as structural Verilog for OpenSTA. `bulic check paths` writes the SPEF from the description and builds the transistor-level deck from it.
