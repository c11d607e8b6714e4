/* Readback case: a register with a four-bit data bus in and out, clocked by CLK */
library ("bus_register") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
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
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_lower_threshold_pct_rise : 10.000000000;
    slew_upper_threshold_pct_fall : 90.000000000;
    slew_upper_threshold_pct_rise : 90.000000000;
    lu_table_template ("delay_table") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0400000000");
        index_2("0.0020000000, 0.0200000000");
    }
    lu_table_template ("check_table") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.0100000000, 0.0400000000");
        index_2("0.0050000000, 0.0300000000");
    }
    power_lut_template ("power_table") {
        variable_1 : "input_transition_time";
        index_1("0.0100000000, 0.0400000000");
    }
    type ("nibble") {
        base_type : "array";
        data_type : "bit";
        bit_width : 4;
        bit_from : 3;
        bit_to : 0;
        downto : "true";
    }
    cell ("bus_register") {
        area : 120.00000000;
        cell_leakage_power : 0.0200000000;
        pin ("CLK") {
            clock : "true";
            direction : "input";
            capacitance : 0.0040000000;
        }
        bus ("D") {
            bus_type : "nibble";
            direction : "input";
            capacitance : 0.0020000000;
            pin ("D[3:0]") {
                timing () {
                    related_pin : "CLK";
                    timing_type : "setup_rising";
                    rise_constraint ("check_table") {
                        values("0.1100000000, 0.1300000000", \
                            "0.1500000000, 0.1700000000");
                    }
                    fall_constraint ("check_table") {
                        values("0.2100000000, 0.2300000000", \
                            "0.2500000000, 0.2700000000");
                    }
                }
                internal_power () {
                    rise_power ("power_table") {
                        values("0.0300000000, 0.0400000000");
                    }
                    fall_power ("power_table") {
                        values("0.0500000000, 0.0600000000");
                    }
                }
            }
            pin ("D[1]") {
                capacitance : 0.0030000000;
            }
        }
        bus ("Q") {
            bus_type : "nibble";
            direction : "output";
            max_capacitance : 0.0500000000;
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_table") {
                    values("0.3100000000, 0.3500000000", \
                        "0.3300000000, 0.3700000000");
                }
                cell_fall ("delay_table") {
                    values("0.4100000000, 0.4500000000", \
                        "0.4300000000, 0.4700000000");
                }
                rise_transition ("delay_table") {
                    values("0.0210000000, 0.0610000000", \
                        "0.0230000000, 0.0630000000");
                }
                fall_transition ("delay_table") {
                    values("0.0310000000, 0.0710000000", \
                        "0.0330000000, 0.0730000000");
                }
            }
        }
    }
}
