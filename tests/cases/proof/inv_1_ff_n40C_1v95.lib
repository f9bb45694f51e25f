/* Test case of the proof: inv_1 at ff_n40C_1v95, in the form of a Lucap per-cell file. The capacitances are
   Lucap's own figures of inv_1 at tt_025C_1v80 (run 8e3da5a), not a characterisation at ff_n40C_1v95. */
library ("lucap_ff_n40C_1v95") {
    define (lucap_rise_edge_capacitance, pin, float);
    define (lucap_fall_edge_capacitance, pin, float);
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    input_threshold_pct_rise : 50.000000000;
    input_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_derate_from_library : 1.0000000000;
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : -40;
    nom_voltage : 1.95;
    default_operating_conditions : "ff_n40C_1v95";
    operating_conditions ("ff_n40C_1v95") {
        process : 1;
        temperature : -40;
        voltage : 1.95;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.95);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.95);
    voltage_map ("VNB", 0);
    lu_table_template ("driver_waveform_template") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
        index_2 ("0, 0.5, 1");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "ramp";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
        index_2 ("0, 0.5, 1");
        values ("0, 0.0083333333, 0.016666667", \
            "0, 0.019208818, 0.038417635", \
            "0, 0.04427744, 0.088554881", \
            "0, 0.10206207, 0.20412415", \
            "0, 0.23525901, 0.47051801", \
            "0, 0.41666667, 0.83333333", \
            "0, 0.54228568, 1.0845714", \
            "0, 1.25, 2.5");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0019749039;
            rise_capacitance : 0.0019749039;
            fall_capacitance : 0.0016628286;
            rise_capacitance_range (0.0019749039, 0.0019749039);
            fall_capacitance_range (0.0016628286, 0.0016628286);
            lucap_rise_edge_capacitance : 0.0020565244;
            lucap_fall_edge_capacitance : 0.0020562861;
        }
        pin ("Y") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(!A)";
        }
    }
}
