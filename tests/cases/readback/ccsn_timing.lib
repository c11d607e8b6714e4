/* Readback case: an inverter whose timing group holds a CCS noise stage */
library ("ccsn_timing") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "typical";
    operating_conditions ("typical") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : -40.000000000;
    }
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    lu_table_template ("ccsn_dc") {
        variable_1 : "input_voltage";
        variable_2 : "output_voltage";
    }
    lu_table_template ("ccsn_ovrf") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        variable_3 : "time";
    }
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("ccsn_inverter") {
        area : 3.7536000000;
        cell_leakage_power : 0.0015000000;
        pin ("A") {
            capacitance : 0.0023000000;
            direction : "input";
            ccsn_first_stage () {
                is_needed : "true";
                is_inverting : "true";
                miller_cap_fall : 0.0002000000;
                miller_cap_rise : 0.0007000000;
                dc_current ("ccsn_dc") {
                    index_1("-1.6000000000, 0.0000000000, 1.6000000000");
                    index_2("-1.6000000000, 0.0000000000, 1.6000000000");
                    values("1.2000000000, 0.0100000000, 0.0000000000", \
                        "0.5000000000, 0.0000000000, -0.5000000000", \
                        "0.0000000000, -0.0100000000, -1.2000000000");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.0500000000;
            timing () {
                ccsn_first_stage () {
                    is_needed : "true";
                    is_inverting : "true";
                    miller_cap_fall : 0.0002000000;
                    miller_cap_rise : 0.0007000000;
                    dc_current ("ccsn_dc") {
                        index_1("-1.6000000000, 0.0000000000, 1.6000000000");
                        index_2("-1.6000000000, 0.0000000000, 1.6000000000");
                        values("1.2000000000, 0.0100000000, 0.0000000000", \
                            "0.5000000000, 0.0000000000, -0.5000000000", \
                            "0.0000000000, -0.0100000000, -1.2000000000");
                    }
                    output_voltage_fall () {
                        vector ("ccsn_ovrf") {
                            index_1("0.0100000000");
                            index_2("0.0010000000");
                            index_3("0.0200000000, 0.0500000000");
                            values("1.2000000000, 0.4000000000");
                        }
                    }
                }
                related_pin : "A";
                cell_fall ("del_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000");
                    values("0.0200000000, 0.0300000000", \
                        "0.4000000000, 0.5000000000");
                }
                cell_rise ("del_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000");
                    values("0.0210000000, 0.0310000000", \
                        "0.4100000000, 0.5100000000");
                }
                fall_transition ("del_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000");
                    values("0.0120000000, 0.0130000000", \
                        "0.1400000000, 0.1500000000");
                }
                rise_transition ("del_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000");
                    values("0.0220000000, 0.0230000000", \
                        "0.2400000000, 0.2500000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
