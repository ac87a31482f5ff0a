/* CCS cases: one inverter group with 2 x 2 rise and fall vectors */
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
                        values("0.1, 0.3, 0.2, 0.05");
                    }
                    vector ("ccs_current") {
                        reference_time : 0.25;
                        index_1("0.5");
                        index_2("0.01");
                        index_3("0.27, 0.3, 0.34, 0.4");
                        values("0.05, 0.2, 0.15, 0.02");
                    }
                    vector ("ccs_current") {
                        reference_time : 0.06;
                        index_1("0.1");
                        index_2("0.05");
                        index_3("0.07, 0.1, 0.2, 0.35, 0.47");
                        values("0.12, 0.35, 0.3, 0.1, 0.01");
                    }
                    vector ("ccs_current") {
                        reference_time : 0.26;
                        index_1("0.5");
                        index_2("0.05");
                        index_3("0.29, 0.4, 0.6, 0.8, 0.99");
                        values("0.04, 0.2, 0.25, 0.08, 0.01");
                    }
                }
                output_current_fall () {
                    vector ("ccs_current") {
                        reference_time : 0.05;
                        index_1("0.1");
                        index_2("0.01");
                        index_3("0.055, 0.065, 0.08, 0.1");
                        values("-0.15, -0.4, -0.25, -0.04");
                    }
                    vector ("ccs_current") {
                        reference_time : 0.25;
                        index_1("0.5");
                        index_2("0.01");
                        index_3("0.26, 0.29, 0.33, 0.38");
                        values("-0.06, -0.25, -0.18, -0.02");
                    }
                    vector ("ccs_current") {
                        reference_time : 0.06;
                        index_1("0.1");
                        index_2("0.05");
                        index_3("0.065, 0.09, 0.18, 0.3, 0.4");
                        values("-0.14, -0.42, -0.33, -0.12, -0.01");
                    }
                    vector ("ccs_current") {
                        reference_time : 0.26;
                        index_1("0.5");
                        index_2("0.05");
                        index_3("0.28, 0.38, 0.55, 0.72, 0.9");
                        values("-0.05, -0.24, -0.28, -0.09, -0.01");
                    }
                }
            }
        }
    }
}
