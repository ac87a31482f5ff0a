/* The six tt cells with their areas, pins and functions and no tables, for the mapping tests */
library (six_cells) {
    cell ("sky130_fd_sc_hd__clkinv_8") {
        area : 16.2656;
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)"; }
    }
    cell ("sky130_fd_sc_hd__nor3b_4") {
        area : 18.768;
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("C_N") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A&!B&C_N)"; }
    }
    cell ("sky130_fd_sc_hd__a221oi_1") {
        area : 8.7584;
        pin ("A1") { direction : "input"; }
        pin ("A2") { direction : "input"; }
        pin ("B1") { direction : "input"; }
        pin ("B2") { direction : "input"; }
        pin ("C1") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)"; }
    }
    cell ("sky130_fd_sc_hd__mux2i_1") {
        area : 10.0096;
        pin ("A0") { direction : "input"; }
        pin ("A1") { direction : "input"; }
        pin ("S") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A0&!S) | (!A1&S)"; }
    }
    cell ("sky130_fd_sc_hd__fa_2") {
        area : 22.5216;
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("CIN") { direction : "input"; }
        pin ("COUT") { direction : "output"; function : "(A&B) | (A&CIN) | (B&CIN)"; }
        pin ("SUM") { direction : "output"; function : "(A^B^CIN)"; }
    }
    cell ("sky130_fd_sc_hd__ebufn_2") {
        area : 11.2608;
        pin ("A") { direction : "input"; }
        pin ("TE_B") { direction : "input"; }
        pin ("Z") { direction : "output"; function : "(A)"; three_state : "(TE_B)"; }
    }
}
