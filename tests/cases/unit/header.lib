/* Small library header for the header reader tests, written for Lucap */
library ("header_case") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "ff");
    input_threshold_pct_rise : 45.0;
    input_threshold_pct_fall : 55.0;
    output_threshold_pct_rise : 48.0;
    output_threshold_pct_fall : 52.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_lower_threshold_pct_fall : 15.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_upper_threshold_pct_fall : 85.0;
    slew_derate_from_library : 0.6;
    nom_process : 1.0;
    nom_temperature : 30.0;
    nom_voltage : 1.5;
    default_max_transition : 1.2;
    voltage_map ("VPWR", 1.5);
    voltage_map ("VGND", 0.0);
    operating_conditions ("case_corner") {
        process : 1.0;
        temperature : 30.0;
        voltage : 1.5;
    }
    normalized_driver_waveform ("driver_template") {
        index_1 ("0.02, 0.1, 0.7");
        index_2 ("0.0, 0.5, 1.0");
        driver_waveform_name : "ramp";
        values ("0.001, 0.013, 0.029", \
                "0.003, 0.061, 0.127", \
                "0.007, 0.433, 0.881");
    }
    cell ("case_cell") {
        area : 1.0;
    }
}
