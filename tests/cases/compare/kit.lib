/* Kit-like Liberty for the comparison tests, written for Lucap; the values are made up */
library ("kit_like") {
    capacitive_load_unit (1.0, "pf");
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") {
            capacitance : 0.0025000000;
            direction : "input";
            fall_capacitance : 0.0024000000;
            rise_capacitance : 0.0026000000;
        }
        pin ("B") {
            capacitance : 0.0030000000;
            direction : "input";
            fall_capacitance : 0.0030000000;
            rise_capacitance : 0.0030000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
        }
    }
    cell ("sky130_fd_sc_hd__ebufn_8") {
        pin ("A") {
            capacitance : 0.0045000000;
            direction : "input";
            fall_capacitance : 0.0045000000;
            rise_capacitance : 0.0045000000;
        }
        pin ("TE_B") {
            capacitance : 0.0100000000;
            direction : "input";
            fall_capacitance : 0.0100000000;
            rise_capacitance : 0.0100000000;
        }
        pin ("Z") {
            capacitance : 0.0100000000;
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
        }
    }
}
