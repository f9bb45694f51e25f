/* Small library for the Liberty reader tests, written for Lucap */
library ("small") {
    define (lucap_rise_edge_capacitance, pin, float);
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 50.0;   // in-line comment
    nom_voltage : 1.25;
    voltage_map ("VPWR", 1.25);
    lu_table_template ("delay_3x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.1, 0.2, 0.4");
        index_2 ("0.01, 0.03");
    }
    cell ("alpha_1") {
        area : 3.5;
        pin ("A") {
            direction : input;
            capacitance : 0.0021;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x2") {
                    index_1 ("0.1, 0.2, 0.4");
                    index_2 ("0.01, 0.03");
                    values ("0.11, 0.13", \
                            "0.21, 0.23", \
                            "0.41, 0.43");
                }
            }
        }
    }
    cell ("alpha_12") {
        area : 7.25;
        pin ("A") {
            direction : input;
            capacitance : 0.0042;
        }
    }
}
