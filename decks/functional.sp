* -----------------------------------------------------------------------------
* functional.sp : one end of a shifter's voltage range
* -----------------------------------------------------------------------------
* {{range}} at its {{end}} end, point {{index}}

destroy all
{{sides}}
let index = {{index}}
echo "bulic point {{index}} begin"

* The range's rails move for this point only, and are put back at its end,
* because an altered source keeps its value into the groups that follow.
{{moves}}
alter cload = {{load}}
alter @v{{pin}}[pwl] = [ {{wave}} ]
tran {{step}} {{stop}} 0 {{step}}
{{measures}}
{{restores}}
echo "bulic point {{index}} end"
