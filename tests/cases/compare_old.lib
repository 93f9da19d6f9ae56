/* ---------------------------------------------------------------------------
 * compare_old.lib : one arc on a 3 by 3 grid, older of a pair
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
    lu_table_template ("delay_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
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
            capacitance : 0.0015;
            rise_capacitance : 0.0016;
            fall_capacitance : 0.0014;
            max_transition : 1.5;
            isolation_cell_data_pin : true;
        }
        pin ("SLEEP") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002;
            rise_capacitance : 0.0022;
            fall_capacitance : 0.0018;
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
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.005, 0.05");
                    values ("0.05, 0.1, 0.5", \
                            "0.06, 0.11, 0.51", \
                            "0.12, 0.15, 0.55");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.005, 0.05");
                    values ("0.04, 0.07, 0.3", \
                            "0.045, 0.075, 0.31", \
                            "0.09, 0.12, 0.36");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.005, 0.05");
                    values ("0.03, 0.07, 0.6", \
                            "0.035, 0.075, 0.61", \
                            "0.2, 0.23, 0.7");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.005, 0.05");
                    values ("0.02, 0.04, 0.3", \
                            "0.025, 0.045, 0.31", \
                            "0.15, 0.17, 0.4");
                }
            }
        }
    }
}
