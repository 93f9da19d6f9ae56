# ---------------------------------------------------------------------------
# lpflow_clkbufkapwr_2.tcl : always-on clock buffer on KAPWR
# ---------------------------------------------------------------------------

# Every pfet's source is KAPWR and VPWR reaches no device, so the energy
# booked on VPWR is that of its bias pin VPB alone.
dict create \
    name      lpflow_clkbufkapwr_2 \
    kind      always_on \
    ports     {A KAPWR VGND VNB VPB VPWR X} \
    pg_pins {
        KAPWR {pg_type backup_power   voltage_name KAPWR}
        VPWR  {pg_type primary_power  voltage_name VPWR related_bias_pin VPB}
        VGND  {pg_type primary_ground voltage_name VGND related_bias_pin VNB}
        VPB   {pg_type nwell          voltage_name VPB}
        VNB   {pg_type pwell          voltage_name VNB}
    } \
    inputs {
        A {power KAPWR ground VGND role data}
    } \
    outputs {
        X {power KAPWR ground VGND function "(A)" power_down "(!KAPWR+VGND)"}
    } \
    always_on KAPWR \
    arcs {
        {from A to X sense positive_unate when "" side {}}
    }
