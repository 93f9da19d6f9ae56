/* ---------------------------------------------------------------------------
 * compare_new.lib : compare_old.lib with one more index value per axis
 * ------------------------------------------------------------------------- */
library ("bulic_sky130_fd_sc_hd_lpflow__tt_025C_1v80_plain") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, pf);
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_derate_from_library : 1;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    lu_table_template ("delay_4x4") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3, 4");
    }
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
        area : 6.256;
        is_isolation_cell : true;
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00153;
            rise_capacitance : 0.00161;
            fall_capacitance : 0.00145;
            max_transition : 1.5;
            isolation_cell_data_pin : true;
        }
        pin ("SLEEP") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00196;
            rise_capacitance : 0.00215;
            fall_capacitance : 0.00177;
            isolation_cell_enable_pin : true;
        }
        pin ("X") {
            direction : output;
            function : "(A&!SLEEP)";
            power_down_function : "(!VPWR+VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.05;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!SLEEP";
                sdf_cond : "!SLEEP";
                cell_rise ("delay_4x4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.05");
                    values ("0.052, 0.08, 0.099, 0.505", \
                            "0.0606, 0.09, 0.1133, 0.50745", \
                            "0.07, 0.105, 0.13, 0.52", \
                            "0.1176, 0.125, 0.15075, 0.5434");
                }
                cell_fall ("delay_4x4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.05");
                    values ("0.041, 0.06, 0.072, 0.303", \
                            "0.046, 0.065, 0.077, 0.315", \
                            "0.058, 0.08, 0.095, 0.33", \
                            "0.092, 0.1, 0.118, 0.355");
                }
                rise_transition ("delay_4x4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.05");
                    values ("0.031, 0.05, 0.072, 0.62", \
                            "0.036, 0.055, 0.074, 0.605", \
                            "0.1, 0.13, 0.15, 0.64", \
                            "0.21, 0.22, 0.24, 0.69");
                }
                fall_transition ("delay_4x4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.002, 0.005, 0.05");
                    values ("0.021, 0.03, 0.041, 0.302", \
                            "0.026, 0.035, 0.046, 0.305", \
                            "0.08, 0.09, 0.1, 0.35", \
                            "0.155, 0.16, 0.168, 0.41");
                }
            }
        }
    }
}
