/* Parser case: every statement kind */
library ("snippet") {
    define(def_sim_opt,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    default_wire_load_mode : top ;
    nom_voltage :  1.8000000000;
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("inverter") {
        area : 3.7536000000; /* kept as written */
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("del_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2 \
                        ("0.0005000000, 0.0500000000");
                    values("0.0200000000, 0.0300000000", \
                        "0.4000000000, 0.5000000000");
                }
            }
        }
        ff ("IQ","IQ_N") {
            next_state : "D";
        }
    }
}
