# ---------------------------------------------------------------------------
# lpflow_isobufsrc_8.tcl : isolation buffer, X clamped to 0 by SLEEP
# ---------------------------------------------------------------------------

dict create \
    name      lpflow_isobufsrc_8 \
    kind      isolation \
    ports     {A SLEEP VGND VNB VPB VPWR X} \
    pg_pins {
        VPWR {pg_type primary_power  voltage_name VPWR related_bias_pin VPB}
        VGND {pg_type primary_ground voltage_name VGND related_bias_pin VNB}
        VPB  {pg_type nwell          voltage_name VPB}
        VNB  {pg_type pwell          voltage_name VNB}
    } \
    inputs {
        A     {power VPWR ground VGND role data}
        SLEEP {power VPWR ground VGND role enable}
    } \
    outputs {
        X {power VPWR ground VGND function "(A&!SLEEP)" power_down "(!VPWR+VGND)"}
    } \
    isolation {enable SLEEP data A clamp 0} \
    arcs {
        {from A     to X sense positive_unate when "!SLEEP" side {SLEEP 0}}
        {from SLEEP to X sense negative_unate when "A"      side {A 1}}
    }
