/* Reader case: a cell_rise on line 20 names a template the library does not define */
library ("table_template") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.1");
        index_2("0.001, 0.01");
    }
    cell ("a") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_9_9") {
                    values("0.1, 0.2", "0.3, 0.4");
                }
            }
        }
    }
}
