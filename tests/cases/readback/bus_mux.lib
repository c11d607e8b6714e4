/* Readback case: timing and power groups that name their inputs with related_bus_pins.
   mux4 drives Z from each bit of D and of S, and cross drives each bit of Y
   from each bit of A. The width and period of cross's CLK are attributes. */
library ("bus_mux") {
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
    power_lut_template ("power_table") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0400000000");
        index_2("0.0020000000, 0.0200000000");
    }
    type ("nibble") {
        base_type : "array";
        data_type : "bit";
        bit_width : 4;
        bit_from : 3;
        bit_to : 0;
        downto : "true";
    }
    type ("pair") {
        base_type : "array";
        data_type : "bit";
        bit_width : 2;
        bit_from : 1;
        bit_to : 0;
        downto : "true";
    }
    cell ("mux4") {
        area : 40.000000000;
        cell_leakage_power : 0.0100000000;
        bus ("D") {
            bus_type : "nibble";
            direction : "input";
            capacitance : 0.0020000000;
        }
        bus ("S") {
            bus_type : "nibble";
            direction : "input";
            capacitance : 0.0030000000;
        }
        pin ("Z") {
            direction : "output";
            function : "(D[0]&S[0]) | (D[1]&S[1]) | (D[2]&S[2]) | (D[3]&S[3])";
            max_capacitance : 0.0500000000;
            internal_power () {
                related_bus_pins : "D";
                rise_power ("power_table") {
                    values("0.0300000000, 0.0400000000", \
                        "0.0500000000, 0.0600000000");
                }
                fall_power ("power_table") {
                    values("0.0310000000, 0.0410000000", \
                        "0.0510000000, 0.0610000000");
                }
            }
            timing () {
                related_bus_pins : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_table") {
                    values("0.1100000000, 0.1500000000", \
                        "0.1300000000, 0.1700000000");
                }
                cell_fall ("delay_table") {
                    values("0.1200000000, 0.1600000000", \
                        "0.1400000000, 0.1800000000");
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
            timing () {
                related_bus_pins : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_table") {
                    values("0.2100000000, 0.2500000000", \
                        "0.2300000000, 0.2700000000");
                }
                cell_fall ("delay_table") {
                    values("0.2200000000, 0.2600000000", \
                        "0.2400000000, 0.2800000000");
                }
                rise_transition ("delay_table") {
                    values("0.0220000000, 0.0620000000", \
                        "0.0240000000, 0.0640000000");
                }
                fall_transition ("delay_table") {
                    values("0.0320000000, 0.0720000000", \
                        "0.0340000000, 0.0740000000");
                }
            }
        }
    }
    cell ("cross") {
        area : 20.000000000;
        cell_leakage_power : 0.0050000000;
        pin ("CLK") {
            clock : "true";
            direction : "input";
            capacitance : 0.0040000000;
            min_pulse_width_high : 0.2000000000;
            min_period : 0.5000000000;
        }
        bus ("A") {
            bus_type : "pair";
            direction : "input";
            capacitance : 0.0020000000;
        }
        bus ("Y") {
            bus_type : "pair";
            direction : "output";
            max_capacitance : 0.0500000000;
            timing () {
                related_bus_pins : "A";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_table") {
                    values("0.3100000000, 0.3500000000", \
                        "0.3300000000, 0.3700000000");
                }
                cell_fall ("delay_table") {
                    values("0.3200000000, 0.3600000000", \
                        "0.3400000000, 0.3800000000");
                }
                rise_transition ("delay_table") {
                    values("0.0250000000, 0.0650000000", \
                        "0.0270000000, 0.0670000000");
                }
                fall_transition ("delay_table") {
                    values("0.0350000000, 0.0750000000", \
                        "0.0370000000, 0.0770000000");
                }
            }
        }
    }
}
