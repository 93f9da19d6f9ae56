# ---------------------------------------------------------------------------
# lpflow_inputiso1n_1.tcl : input isolation, X clamped to 1 by SLEEP_B low
# ---------------------------------------------------------------------------

dict create \
    name      lpflow_inputiso1n_1 \
    kind      isolation \
    ports     {A SLEEP_B VGND VNB VPB VPWR X} \
    pg_pins {
        VPWR {pg_type primary_power  voltage_name VPWR related_bias_pin VPB}
        VGND {pg_type primary_ground voltage_name VGND related_bias_pin VNB}
        VPB  {pg_type nwell          voltage_name VPB}
        VNB  {pg_type pwell          voltage_name VNB}
    } \
    inputs {
        A       {power VPWR ground VGND role data}
        SLEEP_B {power VPWR ground VGND role enable}
    } \
    outputs {
        X {power VPWR ground VGND function "(A|!SLEEP_B)" power_down "(!VPWR+VGND)"}
    } \
    isolation {enable SLEEP_B data A clamp 1} \
    arcs {
        {from A       to X sense positive_unate when "SLEEP_B" side {SLEEP_B 1}}
        {from SLEEP_B to X sense negative_unate when "!A"      side {A 0}}
    }
