* -----------------------------------------------------------------------------
* leakage.sp : rail currents of one input state at the operating point
* -----------------------------------------------------------------------------
* State {{state}}, point {{index}}

destroy all
{{levels}}
echo "bulic point {{index}} begin"
op
{{measures}}
echo "bulic point {{index}} end"
