* BULIC {{title}} {{cell}} at {{corner}}, {{variant}} netlist
* -----------------------------------------------------------------------------
* session.sp : one ngspice session of a cell, its groups in turn
* -----------------------------------------------------------------------------

* Every point from 0 must be begun and ended in the log
* bulic points {{count}}

* Section {{process}} of the kit's combined models, in a file of its own
.include "{{models}}"
.temp {{temperature}}
.option {{options}}

* Cell netlist
{{netlist}}

* Rails, one source per pg_pin
{{rails}}

* Signal inputs, each set by every group
{{inputs}}

* Cell and load
xdut {{ports}} {{subckt}}
vload {{output}} load 0
cload load 0 1f

.control
set num_threads=1
set numdgt=10

{{groups}}

* Transient seconds of the whole session, for make bench
rusage trantime
quit
.endc
.end
