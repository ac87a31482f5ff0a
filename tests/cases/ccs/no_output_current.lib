/* CCS cases: a timing group without output_current groups */
library ("ccs_cases") {
    time_unit : "1ns";
    current_unit : "1mA";
    capacitive_load_unit(1, "pf");
    output_current_template ("ccs_current") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        variable_3 : "time";
    }
    cell ("case_inv") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("scalar") {
                    values("0.05");
                }
                cell_fall ("scalar") {
                    values("0.04");
                }
            }
        }
    }
}
