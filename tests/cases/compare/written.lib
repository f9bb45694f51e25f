/* Written-like merged library for the comparison tests, made up for Lucap */
library ("lucap_tt_025C_1v80") {
    capacitive_load_unit (1, "ff");
    default_operating_conditions : "tt_025C_1v80";
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") {
            direction : input;
            capacitance : 2.2;
            rise_capacitance : 2.2;
            fall_capacitance : 1.8;
        }
        pin ("B") {
            direction : input;
            capacitance : 3.3;
            rise_capacitance : 3.3;
            fall_capacitance : 2.4;
        }
        pin ("Y") {
            direction : output;
            function : "(!A) | (!B)";
        }
    }
    cell ("sky130_fd_sc_hd__ebufn_8") {
        pin ("A") {
            direction : input;
            capacitance : 4.5;
            rise_capacitance : 4.5;
            fall_capacitance : 3.6;
        }
        pin ("TE_B") {
            direction : input;
            capacitance : 12.0;
            rise_capacitance : 12.0;
            fall_capacitance : 9.0;
        }
        pin ("Z") {
            direction : output;
            function : "(A)";
            three_state : "(TE_B)";
            capacitance : 16.0;
            rise_capacitance : 13.0;
            fall_capacitance : 16.0;
        }
    }
}
