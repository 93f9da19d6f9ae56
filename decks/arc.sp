* -----------------------------------------------------------------------------
* arc.sp : one timing arc, both output edges, every index point
* -----------------------------------------------------------------------------
* Arc {{from}} to {{to}}, points {{first}} to {{last}}

destroy all
{{sides}}

* Index points and the step rule, one column a point. Each column starts
* with an unused 0, because ngspice will not index a vector of length one.
* Column names carry a prefix so no node vector of a transient hides them.
compose point_slew  values 0 {{slews}}
compose point_load  values 0 {{loads}}
compose point_rise  values 0 {{rise_starts}}
compose point_fall  values 0 {{fall_starts}}
compose point_ramp_rise values 0 {{rise_ramps}}
compose point_ramp_fall values 0 {{fall_ramps}}
compose point_stop  values 0 {{stops}}
compose point_step  values 0 {{steps}}

let k = 1
while k <= {{count}}
    destroy all
    let index = k - 1 + {{first}}
    echo "bulic point $&index begin"
    alter cload = point_load[k]

    * Input edge up then down, on the input pin's own rail
    let wave = vector(10)
    let wave[0] = 0
    let wave[1] = {{from_low}}
    let wave[2] = point_rise[k]
    let wave[3] = {{from_low}}
    let wave[4] = point_rise[k] + point_ramp_rise[k]
    let wave[5] = {{from_high}}
    let wave[6] = point_fall[k]
    let wave[7] = {{from_high}}
    let wave[8] = point_fall[k] + point_ramp_fall[k]
    let wave[9] = {{from_low}}
    alter @v{{from}}[pwl] = wave

    let step = point_step[k]
    let stop = point_stop[k]
    let first_end = point_fall[k]
    let last_end = point_stop[k] - point_step[k]
    tran $&step $&stop 0 $&step

{{measures}}
    echo "bulic point $&index end"
    let k = k + 1
end
