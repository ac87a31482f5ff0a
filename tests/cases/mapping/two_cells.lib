/* The two cells of the hdll samples with their areas, pins and functions and no tables, for the mapping tests */
library (two_cells) {
    cell ("sky130_fd_sc_hdll__clkinv_8") {
        area : 17.5168;
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)"; }
    }
    cell ("sky130_fd_sc_hdll__ebufn_2") {
        area : 12.512;
        pin ("A") { direction : "input"; }
        pin ("TE_B") { direction : "input"; }
        pin ("Z") { direction : "output"; function : "(A)"; three_state : "(TE_B)"; }
    }
}
