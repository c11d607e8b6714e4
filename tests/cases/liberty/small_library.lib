/* Header case: a library of one inverter with a ramp driver waveform */
library ("small") {
    define(def_sim_opt,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.1250000000;
    default_input_pin_cap : 0.0031250000;
    default_max_transition : 1.5000000000;
    default_leakage_power_density : 0.0625000000;
    default_operating_conditions : "typical";
    operating_conditions ("typical") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 85.000000000;
    }
    operating_conditions ("cold") {
        voltage : 1.9000000000;
        process : 1.0000000000;
        temperature : -40.000000000;
    }
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("waveform_template") {
        index_1("0.0600000000, 1.2000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0500000000, 0.1000000000", \
            "0.0000000000, 1.0000000000, 2.0000000000");
    }
    library_features("report_delay_calculation");
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.6000000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 45.000000000;
    input_threshold_pct_rise : 55.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 85.000000000;
    nom_voltage : 1.6000000000;
    output_threshold_pct_fall : 40.000000000;
    output_threshold_pct_rise : 60.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;

    cell ("small_inverter") {
        area : 3.7536000000;
        cell_leakage_power : 0.0015000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0023000000;
            clock : "false";
            direction : "input";
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.0500000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                cell_fall ("del_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000");
                    values("0.0200000000, 0.0300000000", \
                        "0.4000000000, 0.5000000000");
                }
                cell_rise ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.05");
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
