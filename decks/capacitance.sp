* -----------------------------------------------------------------------------
* capacitance.sp : input pin charge between the capacitance thresholds
* -----------------------------------------------------------------------------
* Pin {{pin}}, point {{index}}

* Each edge starts from the operating point of its initial level, which is
* the settled state of the edge before it, so no settling window is needed.
destroy all
{{sides}}
set charge_rise_found = 0
echo "bulic point {{index}} begin"
alter cload = {{load}}

* Rising edge
alter @v{{pin}}[pwl] = [ {{rise_wave}} ]
tran {{step}} {{rise_stop}} 0 {{step}}
{{rise_measures}}
if length(charge_rise) > 0
    set charge_rise_found = 1
end
destroy all

* Falling edge
alter @v{{pin}}[pwl] = [ {{fall_wave}} ]
tran {{step}} {{fall_stop}} 0 {{step}}
{{fall_measures}}
if length(charge_fall) > 0
    if $charge_rise_found = 1
        echo "bulic point {{index}} pass"
    end
end
echo "bulic point {{index}} end"
