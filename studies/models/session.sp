* BULIC model-set study: {{cell}} at {{corner}}, {{variant}} netlist, {{set}} models
* -----------------------------------------------------------------------------
* session.sp : kit grid points of every arc of one cell
* -----------------------------------------------------------------------------

.lib "{{models}}" {{process}}
.temp {{temperature}}
.option {{options}}

* Cell netlist
{{netlist}}

* Rails, one source per pg_pin
{{rails}}

* Signal inputs, each set by every arc
{{inputs}}

* Cell and load
xdut {{ports}} {{subckt}}
vload {{output}} load 0
cload load 0 1f

.control
set num_threads=1
set numdgt=10

{{arcs}}

echo "study end"
quit
.endc
.end
