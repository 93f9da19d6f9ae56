# ---------------------------------------------------------------------------
# lpflow_lsbuf_lh_isowell_4.tcl : low-to-high level shifter, LOWLVPWR in
# ---------------------------------------------------------------------------

dict create \
    name      lpflow_lsbuf_lh_isowell_4 \
    kind      level_shifter \
    ports     {A LOWLVPWR VGND VNB VPB VPWR X} \
    pg_pins {
        LOWLVPWR {pg_type primary_power  voltage_name LOWLVPWR}
        VPWR     {pg_type primary_power  voltage_name VPWR related_bias_pin VPB}
        VGND     {pg_type primary_ground voltage_name VGND related_bias_pin VNB}
        VPB      {pg_type nwell          voltage_name VPB}
        VNB      {pg_type pwell          voltage_name VNB}
    } \
    inputs {
        A {power LOWLVPWR ground VGND role data}
    } \
    outputs {
        X {power VPWR ground VGND function "(A)" power_down "(!LOWLVPWR+!VPWR+VGND)"}
    } \
    level_shifter {type LH data A input_rail LOWLVPWR} \
    arcs {
        {from A to X sense positive_unate when "" side {}}
    }
