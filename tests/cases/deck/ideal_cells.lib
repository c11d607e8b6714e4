/* ITAL test library: ideal cells for deck and capacitance tests */
library ("ideal_cells") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.06, 0.6");
        index_2("0.0, 0.5, 1.0");
        driver_waveform_name : "ramp";
        values("0.0, 0.05, 0.1", \
            "0.0, 0.5, 1.0");
    }
    lu_table_template ("delay_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("ideal_buffer") {
        area : 1.0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay_2_2") {
                    index_1("0.06, 0.6");
                    index_2("0.001, 0.01");
                    values("0, 0", "0, 0");
                }
                cell_fall ("delay_2_2") {
                    index_1("0.06, 0.6");
                    index_2("0.001, 0.01");
                    values("0, 0", "0, 0");
                }
                rise_transition ("delay_2_2") {
                    index_1("0.06, 0.6");
                    index_2("0.001, 0.01");
                    values("0, 0", "0, 0");
                }
                fall_transition ("delay_2_2") {
                    index_1("0.06, 0.6");
                    index_2("0.001, 0.01");
                    values("0, 0", "0, 0");
                }
            }
        }
    }
    cell ("ideal_half_adder") {
        area : 2.0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay_2_2") {
                    index_1("0.06, 0.6");
                    index_2("0.001, 0.01");
                    values("0, 0", "0, 0");
                }
            }
        }
        pin ("SUM") {
            direction : "output";
            function : "(A^B)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay_2_2") {
                    index_1("0.06, 0.6");
                    index_2("0.001, 0.01");
                    values("0, 0", "0, 0");
                }
            }
        }
    }
}
