/* ----------------------------------------------------------------------------
   no_inverter.lib : a buffer and a NAND2 with no inverter
   ---------------------------------------------------------------------------- */
library ("no_inverter") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__buf_2") {
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.0013;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.0019;
        }
        pin ("B") {
            direction : "input";
            rise_capacitance : 0.0021;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
        }
    }
}
