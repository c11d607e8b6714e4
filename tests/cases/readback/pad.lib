/* Readback case: a pad cell with power pins, an inout pad driven through a three-state buffer, and CCS noise stages on its pins */
library ("pad") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_fanout_load : 0.0000000000;
    default_max_transition : 2.5000000000;
    voltage_map("VCCD", 1.8000000000);
    voltage_map("VDDIO", 3.3000000000);
    voltage_map("VSSD", 0.0000000000);
    default_operating_conditions : "typical";
    operating_conditions ("typical") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    lu_table_template ("delay_table") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.1000000000, 1.0000000000");
        index_2("0.0100000000, 5.0000000000");
    }
    cell ("small_pad") {
        area : 15000.000000;
        pad_cell : "true";
        dont_use : "true";
        cell_leakage_power : 2.5000000000;
        pg_pin ("VCCD") {
            pg_type : "primary_power";
            voltage_name : "VCCD";
        }
        pg_pin ("VDDIO") {
            pg_type : "primary_power";
            voltage_name : "VDDIO";
        }
        pg_pin ("VSSD") {
            pg_type : "primary_ground";
            voltage_name : "VSSD";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0050000000;
            related_power_pin : "VCCD";
            related_ground_pin : "VSSD";
        }
        pin ("OE_N") {
            direction : "input";
            capacitance : 0.0060000000;
            related_power_pin : "VCCD";
            related_ground_pin : "VSSD";
        }
        pin ("PAD") {
            direction : "inout";
            is_pad : "true";
            capacitance : 1.2000000000;
            function : "A";
            three_state : "OE_N";
            related_power_pin : "VDDIO";
            related_ground_pin : "VSSD";
            ccsn_first_stage () {
                is_needed : "false";
            }
            ccsn_last_stage () {
                is_needed : "false";
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_table") {
                    values("1.1000000000, 2.1000000000", \
                        "1.3000000000, 2.3000000000");
                }
                cell_fall ("delay_table") {
                    values("1.2000000000, 2.2000000000", \
                        "1.4000000000, 2.4000000000");
                }
                rise_transition ("delay_table") {
                    values("0.5000000000, 1.5000000000", \
                        "0.7000000000, 1.7000000000");
                }
                fall_transition ("delay_table") {
                    values("0.6000000000, 1.6000000000", \
                        "0.8000000000, 1.8000000000");
                }
            }
            timing () {
                related_pin : "OE_N";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("delay_table") {
                    values("1.5000000000, 2.5000000000", \
                        "1.6000000000, 2.6000000000");
                }
                cell_fall ("delay_table") {
                    values("1.7000000000, 2.7000000000", \
                        "1.8000000000, 2.8000000000");
                }
                rise_transition ("delay_table") {
                    values("0.5500000000, 1.5500000000", \
                        "0.6500000000, 1.6500000000");
                }
                fall_transition ("delay_table") {
                    values("0.5600000000, 1.5600000000", \
                        "0.6600000000, 1.6600000000");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "PAD";
            max_capacitance : 0.2000000000;
            related_power_pin : "VCCD";
            related_ground_pin : "VSSD";
            timing () {
                related_pin : "PAD";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_table") {
                    values("0.2100000000, 0.3100000000", \
                        "0.2300000000, 0.3300000000");
                }
                cell_fall ("delay_table") {
                    values("0.2200000000, 0.3200000000", \
                        "0.2400000000, 0.3400000000");
                }
                rise_transition ("delay_table") {
                    values("0.0500000000, 0.1500000000", \
                        "0.0700000000, 0.1700000000");
                }
                fall_transition ("delay_table") {
                    values("0.0600000000, 0.1600000000", \
                        "0.0800000000, 0.1800000000");
                }
            }
        }
    }
}
