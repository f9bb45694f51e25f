/* Small library header with unequal thresholds for the edge bench tests, written for Lucap */
library ("threshold_case") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "ff");
    input_threshold_pct_rise : 40.0;
    input_threshold_pct_fall : 55.0;
    output_threshold_pct_rise : 45.0;
    output_threshold_pct_fall : 65.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_lower_threshold_pct_fall : 15.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_upper_threshold_pct_fall : 85.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    default_max_transition : 1.2;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0.0);
    operating_conditions ("case_corner") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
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
