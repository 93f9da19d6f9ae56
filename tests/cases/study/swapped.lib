/* ---------------------------------------------------------------------------
 * swapped.lib : a delay template with its two variables swapped
 * ------------------------------------------------------------------------- */
library ("swapped_tt_025C_1v80") {
    lu_table_template ("del_1_7_7") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
}
