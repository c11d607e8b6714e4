/* Histograms case: a buffer, an inverter and an exclusive or whose input A has
   a timing group of each sense, as xnor3_1 has in the kit */
library ("tiny") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("tiny_2_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("tiny_buf") {
        area : 1.0;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("X") {
            direction : output;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("tiny_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.2", \
"0.15, 0.25");
                }
                cell_fall ("tiny_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.09, 0.19", \
"0.14, 0.24");
                }
                rise_transition ("tiny_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.03, 0.07", \
"0.04, 0.05");
                }
                fall_transition ("tiny_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.02, 0.06", \
"0.03, 0.07");
                }
            }
        }
    }
    cell ("tiny_inv") {
        area : 1.0;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("tiny_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.05, 0.12", \
"0.08, 0.15");
                }
                cell_fall ("tiny_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.09, 0.16", \
"0.11, 0.18");
                }
                rise_transition ("tiny_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.04, 0.09", \
"0.05, 0.1");
                }
                fall_transition ("tiny_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.03, 0.033", \
"0.04, 0.08");
                }
            }
        }
    }
    cell ("tiny_xor") {
        area : 1.0;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("tiny_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.12, 0.22", \
"0.17, 0.27");
                }
                cell_fall ("tiny_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.11, 0.21", \
"0.16, 0.26");
                }
                rise_transition ("tiny_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.05, 0.09", \
"0.06, 0.1");
                }
                fall_transition ("tiny_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.04, 0.08", \
"0.05, 0.09");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("tiny_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.13, 0.23", \
"0.18, 0.28");
                }
                cell_fall ("tiny_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.2", \
"0.15, 0.25");
                }
                rise_transition ("tiny_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.055, 0.095", \
"0.065, 0.105");
                }
                fall_transition ("tiny_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.045, 0.085", \
"0.055, 0.095");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("tiny_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.2", \
"0.15, 0.25");
                }
                cell_fall ("tiny_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.09, 0.19", \
"0.14, 0.24");
                }
                rise_transition ("tiny_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.03, 0.07", \
"0.04, 0.05");
                }
                fall_transition ("tiny_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.02, 0.06", \
"0.03, 0.07");
                }
            }
        }
    }
}
