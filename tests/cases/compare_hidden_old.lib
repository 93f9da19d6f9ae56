/* ---------------------------------------------------------------------------
 * compare_hidden_old.lib : input-pin power of both inputs, older of a pair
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
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_derate_from_library : 1;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;
    voltage_map ("VGND", 0);
    voltage_map ("VPWR", 1.8);
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    power_lut_template ("energy_2x2") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    power_lut_template ("energy_in_4") {
        variable_1 : input_transition_time;
        index_1 ("1, 2, 3, 4");
    }
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
        area : 6.256;
        cell_leakage_power : 0.003;
        is_isolation_cell : true;
        leakage_power () {
            when : "!A&!SLEEP";
            related_pg_pin : "VPWR";
            value : 0.002;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0015;
            internal_power () {
                related_pg_pin : "VPWR";
                when : "SLEEP";
                rise_power ("energy_in_4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    values ("0.001, 0.002, 0.004, 0.008");
                }
                fall_power ("energy_in_4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    values ("0.0005, 0.0006, 0.0007, 0.0009");
                }
            }
        }
        pin ("SLEEP") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pg_pin : "VPWR";
                when : "!A";
                rise_power ("energy_in_4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    values ("-0.0002, -0.0003, -0.0004, -0.0005");
                }
                fall_power ("energy_in_4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    values ("0.0003, 0.0003, 0.0003, 0.0003");
                }
            }
        }
        pin ("X") {
            direction : output;
            function : "(A&!SLEEP)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!SLEEP";
                sdf_cond : "!SLEEP";
                cell_rise ("delay_2x2") {
                    index_1 ("0.1, 0.5");
                    index_2 ("0.002, 0.01");
                    values ("0.05, 0.1", \
                            "0.08, 0.13");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                when : "!SLEEP";
                rise_power ("energy_2x2") {
                    index_1 ("0.1, 0.5");
                    index_2 ("0.002, 0.01");
                    values ("0.004, 0.005", \
                            "0.006, 0.008");
                }
                fall_power ("energy_2x2") {
                    index_1 ("0.1, 0.5");
                    index_2 ("0.002, 0.01");
                    values ("0.003, 0.0035", \
                            "0.004, 0.0045");
                }
            }
        }
    }
}
