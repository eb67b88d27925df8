library ("handmade_tt") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "10ps";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1uA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "ff");
    default_operating_conditions : "typical_a";
    operating_conditions ("typical_a") {
        voltage : 1.65;
        process : 1.0;
        temperature : 30.0;
        tree_type : "balanced_tree";
    }
    operating_conditions ("typical_b") {
        voltage : 1.55;
        process : 1.1;
        temperature : 85.0;
    }
    lu_table_template ("delay_3_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3, 4");
    }
    lu_table_template ("pulse_3") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("setup_2_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("wave_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    normalized_driver_waveform ("wave_3_3") {
        index_1("0.02, 0.2, 1.0");
        index_2("0.0, 0.5, 1.0");
        driver_waveform_name : "soft_ramp";
        values("0.001, 0.012, 0.025", \
            "0.003, 0.125, 0.26", \
            "0.007, 0.6, 1.3");
    }
    voltage_map("VGND", 0.0);
    voltage_map("VPWR", 1.65);
    input_threshold_pct_fall : 45.0;
    input_threshold_pct_rise : 55.0;
    nom_process : 1.0;
    nom_temperature : 30.0;
    nom_voltage : 1.65;
    output_threshold_pct_fall : 48.0;
    output_threshold_pct_rise : 52.0;
    slew_derate_from_library : 0.5;
    slew_lower_threshold_pct_fall : 15.0;
    slew_lower_threshold_pct_rise : 25.0;
    slew_upper_threshold_pct_fall : 85.0;
    slew_upper_threshold_pct_rise : 75.0;

    cell ("cell_buf") {
        area : 7.5;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 2.25;
            direction : "input";
            fall_capacitance : 2.5;
            rise_capacitance : 2.0;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                cell_fall ("delay_3_4") {
                    index_1("0.1, 0.3, 0.7");
                    index_2("1.0, 2.0, 4.0, 8.0");
                    values("10.0, 12.0, 15.0, 21.0", \
                        "11.0, 14.0, 19.0, 30.0", \
                        "13.0, 17.0, 25.0, 44.0");
                }
                cell_rise ("delay_3_4") {
                    index_1("0.1, 0.3, 0.7");
                    index_2("1.0, 2.0, 4.0, 8.0");
                    values("9.0, 11.5, 14.0, 20.0", \
                        "10.5, 13.0, 18.0, 28.0", \
                        "12.0, 16.0, 24.0, 41.0");
                }
                fall_transition ("delay_3_4") {
                    index_1("0.1, 0.3, 0.7");
                    index_2("1.0, 2.0, 4.0, 8.0");
                    values("3.0, 5.0, 9.0, 17.0", \
                        "3.5, 5.5, 9.5, 17.5", \
                        "4.5, 6.5, 10.5, 18.5");
                }
                related_pin : "A";
                rise_transition ("delay_3_4") {
                    index_1("0.1, 0.3, 0.7");
                    index_2("1.0, 2.0, 4.0, 8.0");
                    values("2.5, 4.5, 8.5, 16.0", \
                        "3.0, 5.0, 9.0, 16.5", \
                        "4.0, 6.0, 10.0, 17.5");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("cell_flop") {
        area : 20.0;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            capacitance : 1.75;
            clock : "true";
            direction : "input";
            fall_capacitance : 1.5;
            receiver_capacitance () {
                receiver_capacitance1_fall (scalar) {
                    values ("1.25");
                }
                receiver_capacitance1_rise (scalar) {
                    values ("1.5");
                }
                receiver_capacitance2_fall (scalar) {
                    values ("1.75");
                }
                receiver_capacitance2_rise (scalar) {
                    values ("2.5");
                }
            }
            rise_capacitance : 2.0;
            timing () {
                fall_constraint ("pulse_3") {
                    index_1("0.05, 0.4, 1.2");
                    values("20.0, 35.0, 90.0");
                }
                related_pin : "CLK";
                rise_constraint ("pulse_3") {
                    index_1("0.05, 0.4, 1.2");
                    values("18.0, 33.0, 88.0");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 1.25;
            direction : "input";
            fall_capacitance : 1.0;
            rise_capacitance : 1.5;
            timing () {
                fall_constraint ("setup_2_3") {
                    index_1("0.05, 0.6");
                    index_2("0.05, 0.3, 0.9");
                    values("6.0, 7.0, 9.0", \
                        "4.0, 5.5, 8.0");
                }
                related_pin : "CLK";
                rise_constraint ("setup_2_3") {
                    index_1("0.05, 0.6");
                    index_2("0.05, 0.3, 0.9");
                    values("8.0, 9.5, 12.0", \
                        "5.0, 6.5, 10.0");
                }
                timing_type : "setup_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                cell_rise ("delay_3_4") {
                    index_1("0.1, 0.3, 0.7");
                    index_2("1.0, 2.0, 4.0, 8.0");
                    values("30.0, 32.0, 36.0, 44.0", \
                        "31.0, 33.0, 37.0, 45.0", \
                        "33.0, 35.0, 39.0, 47.0");
                }
                related_pin : "CLK";
                rise_transition ("delay_3_4") {
                    index_1("0.1, 0.3, 0.7");
                    index_2("1.0, 2.0, 4.0, 8.0");
                    values("2.0, 4.0, 8.0, 15.0", \
                        "2.5, 4.5, 8.5, 15.5", \
                        "3.5, 5.5, 9.5, 16.5");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
