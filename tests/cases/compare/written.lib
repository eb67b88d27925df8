library ("handmade_written") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    default_operating_conditions : "typical";
    operating_conditions ("typical") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
    }
    lu_table_template ("wave_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    normalized_driver_waveform ("wave_2_3") {
        index_1("0.01, 0.1");
        index_2("0.0, 0.5, 1.0");
        driver_waveform_name : "ramp";
        values("0.0, 0.008, 0.016", \
            "0.0, 0.08, 0.16");
    }
    voltage_map("VGND", 0.0);
    voltage_map("VPWR", 1.8);
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;

    cell ("cell_pair") {
        area : 6.25;
        pin ("A") {
            capacitance : 0.002;
            direction : "input";
            fall_capacitance : 0.0019;
            rise_capacitance : 0.0021;
        }
        pin ("B") {
            capacitance : 0.00155;
            direction : "input";
            fall_capacitance : 0.0017;
            rise_capacitance : 0.0014;
        }
        pin ("X") {
            direction : "output";
            function : "A&B";
        }
    }

    cell ("cell_unwritten") {
        area : 6.25;
        pin ("A") {
            capacitance : 0.002;
            direction : "input";
            fall_capacitance : 0.0019;
            rise_capacitance : 0.0021;
        }
        pin ("B") {
            capacitance : 0.00155;
            direction : "input";
            fall_capacitance : 0.0017;
        }
        pin ("X") {
            direction : "output";
            function : "A&B";
        }
    }
}
