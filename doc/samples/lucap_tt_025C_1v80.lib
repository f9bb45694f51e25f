/* Merged by Lucap from 6 per-cell files of tt_025C_1v80, cell list cells/library.toml */
library ("lucap_tt_025C_1v80") {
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
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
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
    cell ("sky130_fd_sc_hd__mux2_4") {
        area : 15.0144;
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
        pin ("A0") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            /* rise range from A1&S to A1&!S; fall range from !A1&S to !A1&!S */
            capacitance : 0.0019420333;
            rise_capacitance : 0.0019420333;
            fall_capacitance : 0.0016422308;
            rise_capacitance_range (0.0010749159, 0.0019420333);
            fall_capacitance_range (0.0010895042, 0.0016422308);
            lucap_rise_edge_capacitance : 0.0020566467;
            lucap_fall_edge_capacitance : 0.0020562811;
        }
        pin ("A1") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            /* rise range from A0&!S to A0&S; fall range from !A0&!S to !A0&S */
            capacitance : 0.0019420567;
            rise_capacitance : 0.0019420567;
            fall_capacitance : 0.0016422021;
            rise_capacitance_range (0.0010748858, 0.0019420567);
            fall_capacitance_range (0.0010895391, 0.0016422021);
            lucap_rise_edge_capacitance : 0.0020566117;
            lucap_fall_edge_capacitance : 0.0020564283;
        }
        pin ("S") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            /* rise range from A0&!A1 to !A0&A1; fall range from A0&!A1 to !A0&!A1 */
            capacitance : 0.0041435705;
            rise_capacitance : 0.0041435705;
            fall_capacitance : 0.0033541295;
            rise_capacitance_range (0.0039935719, 0.0041435705);
            fall_capacitance_range (0.0033034715, 0.0033541295);
            lucap_rise_edge_capacitance : 0.0040561356;
            lucap_fall_edge_capacitance : 0.00404019;
        }
        pin ("X") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(A0&!S) | (A1&S)";
        }
    }
    cell ("sky130_fd_sc_hd__fa_1") {
        area : 20.0192;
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
            /* rise range from B&CIN to B&!CIN; fall range from B&CIN to !B&!CIN */
            capacitance : 0.0039707298;
            rise_capacitance : 0.0039707298;
            fall_capacitance : 0.0037302664;
            rise_capacitance_range (0.0039578234, 0.0039707298);
            fall_capacitance_range (0.0036693843, 0.0037302664);
            lucap_rise_edge_capacitance : 0.0039249722;
            lucap_fall_edge_capacitance : 0.0039071589;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            /* rise range from A&CIN to !A&CIN; fall range from !A&!CIN to A&!CIN */
            capacitance : 0.0038135943;
            rise_capacitance : 0.0038135943;
            fall_capacitance : 0.003617684;
            rise_capacitance_range (0.0033642192, 0.0038135943);
            fall_capacitance_range (0.0031278827, 0.003617684);
            lucap_rise_edge_capacitance : 0.0037113194;
            lucap_fall_edge_capacitance : 0.0037137156;
        }
        pin ("CIN") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            /* rise range from A&B to !A&!B; fall range from !A&B to A&B */
            capacitance : 0.0027421082;
            rise_capacitance : 0.0027421082;
            fall_capacitance : 0.0026464911;
            rise_capacitance_range (0.0025259378, 0.0027421082);
            fall_capacitance_range (0.00240843, 0.0026464911);
            lucap_rise_edge_capacitance : 0.0028262383;
            lucap_fall_edge_capacitance : 0.0028268594;
        }
        pin ("COUT") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(A&B) | (A&CIN) | (B&CIN)";
        }
        pin ("SUM") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(A&B&CIN) | (A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN)";
        }
    }
    cell ("sky130_fd_sc_hd__nor4b_1") {
        area : 8.7584;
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
            /* rise range from B&!C&D_N to !B&!C&!D_N; fall range from B&!C&D_N to !B&!C&!D_N */
            capacitance : 0.0019569792;
            rise_capacitance : 0.0019569792;
            fall_capacitance : 0.0016800304;
            rise_capacitance_range (0.0019409161, 0.0019569792);
            fall_capacitance_range (0.0016424881, 0.0016800304);
            lucap_rise_edge_capacitance : 0.0020201483;
            lucap_fall_edge_capacitance : 0.0020385978;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            /* rise range from A&!C&D_N to !A&!C&D_N; fall range from A&!C&D_N to !A&!C&!D_N */
            capacitance : 0.0019488497;
            rise_capacitance : 0.0019488497;
            fall_capacitance : 0.0016631786;
            rise_capacitance_range (0.001112836, 0.0019488497);
            fall_capacitance_range (0.0015144435, 0.0016631786);
            lucap_rise_edge_capacitance : 0.0020222339;
            lucap_fall_edge_capacitance : 0.0020391361;
        }
        pin ("C") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            /* rise range from !A&B&D_N to !A&!B&D_N; fall range from !A&B&D_N to !A&!B&!D_N */
            capacitance : 0.0019539122;
            rise_capacitance : 0.0019539122;
            fall_capacitance : 0.0016260141;
            rise_capacitance_range (0.0011123214, 0.0019539122);
            fall_capacitance_range (0.0015143747, 0.0016260141);
            lucap_rise_edge_capacitance : 0.0020260133;
            lucap_fall_edge_capacitance : 0.0020404667;
        }
        pin ("D_N") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            /* rise range from A&B&!C to !A&!B&C; fall range from !A&!B&!C to A&B&C */
            capacitance : 0.001026392;
            rise_capacitance : 0.001026392;
            fall_capacitance : 0.0009234962;
            rise_capacitance_range (0.0010257674, 0.001026392);
            fall_capacitance_range (0.000923289, 0.0009234962);
            lucap_rise_edge_capacitance : 0.0010903761;
            lucap_fall_edge_capacitance : 0.0010900411;
        }
        pin ("Y") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(!A&!B&!C&D_N)";
        }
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
            /* rise range from 1 to 1; fall range from 1 to 1 */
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
    cell ("sky130_fd_sc_hd__buf_1") {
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
            /* rise range from 1 to 1; fall range from 1 to 1 */
            capacitance : 0.0016515972;
            rise_capacitance : 0.0016515972;
            fall_capacitance : 0.0013341498;
            rise_capacitance_range (0.0016515972, 0.0016515972);
            fall_capacitance_range (0.0013341498, 0.0013341498);
            lucap_rise_edge_capacitance : 0.0016408039;
            lucap_fall_edge_capacitance : 0.0016404322;
        }
        pin ("X") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(A)";
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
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
            /* rise range from !B to B; fall range from !B to B */
            capacitance : 0.001939207;
            rise_capacitance : 0.001939207;
            fall_capacitance : 0.0016593589;
            rise_capacitance_range (0.001773297, 0.001939207);
            fall_capacitance_range (0.0011623197, 0.0016593589);
            lucap_rise_edge_capacitance : 0.00205648;
            lucap_fall_edge_capacitance : 0.0020563661;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            /* rise range from !A to A; fall range from A to !A */
            capacitance : 0.0020694371;
            rise_capacitance : 0.0020694371;
            fall_capacitance : 0.0016953678;
            rise_capacitance_range (0.001962302, 0.0020694371);
            fall_capacitance_range (0.001662208, 0.0016953678);
            lucap_rise_edge_capacitance : 0.0020298889;
            lucap_fall_edge_capacitance : 0.002002215;
        }
        pin ("Y") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(!A) | (!B)";
        }
    }
}
