* BULIC direct check of {{cell}} at {{corner}}, {{variant}} netlist
* -----------------------------------------------------------------------------
* direct.sp : operating points and single edges of the direct check
* -----------------------------------------------------------------------------

* Every point from 0 must be begun and ended in the log
* bulic points {{count}}

* Section {{process}} of the kit's combined models, in a file of its own
.include "{{models}}"
.temp {{temperature}}
.option {{options}}

* Cell netlist
{{netlist}}

* Rails, one source per pg_pin, at the voltages of the library judged
{{rails}}

* Signal inputs, each set by every point
{{inputs}}

* Cell and load
xdut {{ports}} {{subckt}}
vload {{output}} load 0
cload load 0 1f

.control
set num_threads=1
set numdgt=10

{{points}}

rusage trantime
quit
.endc
.end
