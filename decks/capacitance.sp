* BULIC capacitance {{cell}} pin {{pin}} at {{corner}}, {{variant}} netlist
* -----------------------------------------------------------------------------
* capacitance.sp : input pin charge between the capacitance thresholds
* -----------------------------------------------------------------------------

.lib "{{models}}" {{process}}
.temp {{temperature}}
.option {{options}}

* Cell netlist
{{netlist}}

* Rails, one source per pg_pin
{{rails}}

* Side inputs
{{sides}}

* Stimulus and load
v{{pin}} {{pin}} 0 pwl({{wave}})
xdut {{ports}} {{subckt}}
vload {{to}} load 0
cload load 0 {{load}}

.control
set num_threads=1
set numdgt=10
destroy all
echo "bulic point 0 begin"
tran {{step}} {{stop}} 0 {{step}}

{{measures}}
echo "bulic point 0 end"
quit
.endc
.end
