* BULIC crossing path at {{corner}}, {{variant}} netlists
* -----------------------------------------------------------------------------
* path.sp : a timed path at transistor level, one edge each way
* -----------------------------------------------------------------------------

* Every point from 0 must be begun and ended in the log
* bulic points 1

* Section {{process}} of the kit's combined models, in a file of its own
.include "{{models}}"
.temp {{temperature}}
.option {{options}}

* Cell netlists
{{netlists}}

* Rails, one source per pg_pin of every cell
{{rails}}

* Side inputs, held where the data passes
{{sides}}

* Input ramp up then down, on the input rail of the first cell
{{input}}

* Cells
{{cells}}

* Wires, one pi section each
{{wires}}

* Output load
cload {{output}} 0 {{load}}

.control
set num_threads=1
set numdgt=10

let index = 0
echo "bulic point 0 begin"
tran {{step}} {{stop}} 0 {{step}}

{{measures}}
echo "bulic point 0 end"

* Transient seconds of the session
rusage trantime
quit
.endc
.end
