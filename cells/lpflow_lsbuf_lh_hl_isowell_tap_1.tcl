# ---------------------------------------------------------------------------
# lpflow_lsbuf_lh_hl_isowell_tap_1.tcl : two-way level shifter, VPWRIN in
# ---------------------------------------------------------------------------

# The cell has no VNB. Its nfets take their bulk from VGND.
dict create \
    name      lpflow_lsbuf_lh_hl_isowell_tap_1 \
    kind      level_shifter \
    ports     {A VGND VPB VPWRIN VPWR X} \
    pg_pins {
        VPWRIN {pg_type primary_power  voltage_name VPWRIN}
        VPWR   {pg_type primary_power  voltage_name VPWR related_bias_pin VPB}
        VGND   {pg_type primary_ground voltage_name VGND}
        VPB    {pg_type nwell          voltage_name VPB}
    } \
    inputs {
        A {power VPWRIN ground VGND role data}
    } \
    outputs {
        X {power VPWR ground VGND function "(A)" power_down "(!VPWRIN+!VPWR+VGND)"}
    } \
    level_shifter {type HL_LH data A input_rail VPWRIN} \
    arcs {
        {from A to X sense positive_unate when "" side {}}
    }
