/* ---------------------------------------------------------------------------
 * kit_values_word.lib : a table value that is no number
 * ------------------------------------------------------------------------- */
library ("small_tt_025C_1v00") {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    default_operating_conditions : "tt_025C_1v00";
    operating_conditions ("tt_025C_1v00") {
        voltage : 1.0;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    voltage_map("VPWR", 1.0);
    voltage_map("VGND", 0.0);
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 0.5;
    slew_lower_threshold_pct_fall : 10.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_fall : 90.0;
    slew_upper_threshold_pct_rise : 90.0;
    cell ("small_buf_1") {
        area : 2.0;
        input_voltage_range(0.8, 1.2);
        pin ("A") {
            direction : "input";
            max_transition : 1.0;
        }
        pin ("X") {
            direction : "output";
            max_capacitance : 0.1;
            max_transition : 1.0;
            timing () {
                cell_rise ("delay_2_2") {
                    index_1("0.1, 1.0");
                    index_2("0.01, 0.1");
                    values("0.1, 0.2", "0.3, x4");
                }
                related_pin : "A";
            }
        }
    }
}
