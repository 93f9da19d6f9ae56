* -----------------------------------------------------------------------------
* arc.sp : one arc, both output edges, at the kit's index points
* -----------------------------------------------------------------------------
* Arc {{from}} to {{to}}, points {{first}} to {{last}}

destroy all
{{sides}}

* One column a point, each led by an unused 0
compose study_load  values 0 {{loads}}
compose study_rise  values 0 {{rise_starts}}
compose study_fall  values 0 {{fall_starts}}
compose study_ramp_rise values 0 {{rise_ramps}}
compose study_ramp_fall values 0 {{fall_ramps}}
compose study_stop  values 0 {{stops}}
compose study_step  values 0 {{steps}}

let k = 1
while k <= {{count}}
    destroy all
    let index = k - 1 + {{first}}
    alter cload = study_load[k]

    let wave = vector(10)
    let wave[0] = 0
    let wave[1] = {{from_low}}
    let wave[2] = study_rise[k]
    let wave[3] = {{from_low}}
    let wave[4] = study_rise[k] + study_ramp_rise[k]
    let wave[5] = {{from_high}}
    let wave[6] = study_fall[k]
    let wave[7] = {{from_high}}
    let wave[8] = study_fall[k] + study_ramp_fall[k]
    let wave[9] = {{from_low}}
    alter @v{{from}}[pwl] = wave

    let step = study_step[k]
    let stop = study_stop[k]
    let first_end = study_fall[k]
    let last_end = study_stop[k] - study_step[k]
    tran $&step $&stop 0 $&step

    {{measures}}
    echo "study point $&index"
    print delay_rise
    print delay_fall
    print slew_rise
    print slew_fall
    print settle_first
    print settle_last
    let k = k + 1
end
