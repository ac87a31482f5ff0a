/* Timing groups without tables for the arc classes of the kit error report */
library (kit_error_case) {
    cell ("case_inv") {
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () { related_pin : "A"; timing_sense : "negative_unate"; timing_type : "combinational"; }
        }
    }
    cell ("case_mux") {
        pin ("A0") { direction : "input"; }
        pin ("A1") { direction : "input"; }
        pin ("S") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            function : "(!A0&!S) | (!A1&S)";
            timing () { related_pin : "A0"; timing_sense : "negative_unate"; timing_type : "combinational"; when : "!A1&!S"; }
            timing () { related_pin : "S"; timing_sense : "negative_unate"; timing_type : "combinational"; when : "!A0&A1"; }
            timing () { related_pin : "S"; timing_sense : "positive_unate"; timing_type : "combinational"; when : "A0&!A1"; }
        }
    }
    cell ("case_ebuf") {
        pin ("A") { direction : "input"; }
        pin ("TE_B") { direction : "input"; }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            timing () { related_pin : "A"; timing_sense : "positive_unate"; timing_type : "combinational"; when : "!TE_B"; }
            timing () { related_pin : "TE_B"; timing_sense : "negative_unate"; timing_type : "three_state_enable"; when : "A"; }
            timing () { related_pin : "TE_B"; timing_sense : "positive_unate"; timing_type : "three_state_disable"; when : "A"; }
        }
    }
}
