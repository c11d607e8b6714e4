/* Reader case: a values row of two entries on line 23, where index_2 has three points */
library ("table_shape") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.1");
        index_2("0.001, 0.01, 0.1");
    }
    cell ("a") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_2_3") {
                    index_2("0.002, 0.02, 0.2");
                    values("0.1, 0.2, 0.3", \
                        "0.4, 0.5");
                }
            }
        }
    }
}
