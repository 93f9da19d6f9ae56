/* ---------------------------------------------------------------------------
 * direct_hidden.lib : AND cell made for the tests, whose input power is known in closed form
 * ------------------------------------------------------------------------- */
library ("bulic_hidden") {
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
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    lu_table_template ("delay_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    power_lut_template ("energy_3x3") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    power_lut_template ("energy_in_3") {
        variable_1 : input_transition_time;
        index_1 ("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__hand_and") {
        area : 1;
        cell_leakage_power : 6.885e-06;
        leakage_power () {
            when : "!A&!B";
            related_pg_pin : "VPWR";
            value : 4.86e-06;
        }
        leakage_power () {
            when : "!A&B";
            related_pg_pin : "VPWR";
            value : 6.48e-06;
        }
        leakage_power () {
            when : "A&!B";
            related_pg_pin : "VPWR";
            value : 6.48e-06;
        }
        leakage_power () {
            when : "A&B";
            related_pg_pin : "VPWR";
            value : 9.72e-06;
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
            capacitance : 0.001;
            rise_capacitance : 0.001;
            fall_capacitance : 0.001;
            rise_capacitance_range (0.001, 0.001);
            fall_capacitance_range (0.001, 0.001);
            internal_power () {
                related_pg_pin : "VPWR";
                when : "!B";
                rise_power ("energy_in_3") {
                    index_1 ("0.01, 0.05, 0.2");
                    values ("0.0648, 0.0648, 0.0648");
                }
                fall_power ("energy_in_3") {
                    index_1 ("0.01, 0.05, 0.2");
                    values ("0, 0, 0");
                }
            }
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001;
            rise_capacitance : 0.001;
            fall_capacitance : 0.001;
            rise_capacitance_range (0.001, 0.001);
            fall_capacitance_range (0.001, 0.001);
            internal_power () {
                related_pg_pin : "VPWR";
                when : "!A";
                rise_power ("energy_in_3") {
                    index_1 ("0.01, 0.05, 0.2");
                    values ("0, 0, 0");
                }
                fall_power ("energy_in_3") {
                    index_1 ("0.01, 0.05, 0.2");
                    values ("0, 0, 0");
                }
            }
        }
        pin ("X") {
            direction : output;
            function : "A&B";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "B";
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.001386, 0.00693, 0.02772", \
                            "0.001386, 0.00693, 0.02772", \
                            "0.001386, 0.00693, 0.02772");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.000693, 0.003465, 0.01386", \
                            "0.000693, 0.003465, 0.01386", \
                            "0.000693, 0.003465, 0.01386");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.002772, 0.01386, 0.05544", \
                            "0.002772, 0.01386, 0.05544", \
                            "0.002772, 0.01386, 0.05544");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.001386, 0.00693, 0.02772", \
                            "0.001386, 0.00693, 0.02772", \
                            "0.001386, 0.00693, 0.02772");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "A";
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.001386, 0.00693, 0.02772", \
                            "0.001386, 0.00693, 0.02772", \
                            "0.001386, 0.00693, 0.02772");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.000693, 0.003465, 0.01386", \
                            "0.000693, 0.003465, 0.01386", \
                            "0.000693, 0.003465, 0.01386");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.002772, 0.01386, 0.05544", \
                            "0.002772, 0.01386, 0.05544", \
                            "0.002772, 0.01386, 0.05544");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.001386, 0.00693, 0.02772", \
                            "0.001386, 0.00693, 0.02772", \
                            "0.001386, 0.00693, 0.02772");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                when : "B";
                rise_power ("energy_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.0648, 0.0648, 0.0648", \
                            "0.0648, 0.0648, 0.0648", \
                            "0.0648, 0.0648, 0.0648");
                }
                fall_power ("energy_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0, 0, 0", \
                            "0, 0, 0", \
                            "0, 0, 0");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "VPWR";
                when : "A";
                rise_power ("energy_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0, 0, 0", \
                            "0, 0, 0", \
                            "0, 0, 0");
                }
                fall_power ("energy_3x3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0, 0, 0", \
                            "0, 0, 0", \
                            "0, 0, 0");
                }
            }
        }
    }
}
