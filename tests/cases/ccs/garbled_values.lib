/* CCS cases: a vector with a garbled number in values */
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
                output_current_rise () {
                    vector ("ccs_current") {
                        reference_time : 0.05;
                        index_1("0.1");
                        index_2("0.01");
                        index_3("0.06, 0.07, 0.09, 0.12");
                        values("0.1, 0.3, 0.2e, 0.05");
                    }
                }
            }
        }
    }
}
