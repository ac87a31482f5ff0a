/* Practical Example of the reference note "CCS receiver modelling and
   max-transition, max-capacitance limits": the NLDM load index runs to 0.35 pF,
   receiver_capacitance2 stops at 0.28 pF, and max_capacitance is 0.31 pF.
   Each table kind has index points of its own, so that a test can move the
   range of one kind. */
library ("practical_example") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit(1, "pf");
    lu_table_template ("delay_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    lu_table_template ("receiver_3") {
        variable_1 : "input_net_transition";
    }
    lu_table_template ("receiver_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    output_current_template ("ccs_current") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        variable_3 : "time";
    }
    cell ("practical_example__buf_1") {
        area : 3.75;
        pin ("A") {
            capacitance : 0.002;
            direction : "input";
            max_transition : 1.5;
            receiver_capacitance () {
                receiver_capacitance1_fall ("receiver_3") {
                    index_1("0.01, 0.8, 1.5");
                    values("0.0019, 0.002, 0.0021");
                }
                receiver_capacitance1_rise ("receiver_3") {
                    index_1("0.01, 0.8, 1.5");
                    values("0.0019, 0.002, 0.0021");
                }
                receiver_capacitance2_fall ("receiver_3") {
                    index_1("0.01, 0.8, 1.5");
                    values("0.0021, 0.0022, 0.0023");
                }
                receiver_capacitance2_rise ("receiver_3") {
                    index_1("0.01, 0.8, 1.5");
                    values("0.0021, 0.0022, 0.0023");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "A";
            max_capacitance : 0.31;
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_fall ("delay_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.1, 0.35");
                    values("0.02, 0.31, 0.98", "0.09, 0.38, 1.05", "0.18, 0.47, 1.14");
                }
                cell_rise ("delay_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.1, 0.35");
                    values("0.03, 0.42, 1.37", "0.11, 0.5, 1.45", "0.21, 0.6, 1.55");
                }
                fall_transition ("delay_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.1, 0.35");
                    values("0.01, 0.45, 1.55", "0.06, 0.47, 1.56", "0.12, 0.5, 1.58");
                }
                output_current_fall () {
                    vector ("ccs_current") {
                        reference_time : 0.105;
                        index_1("0.01");
                        index_2("0.001");
                        index_3("0.11, 0.12, 0.14, 0.17");
                        values("-0.01, -0.09, -0.04, -0.001");
                    }
                    vector ("ccs_current") {
                        reference_time : 0.8;
                        index_1("1.5");
                        index_2("0.35");
                        index_3("0.9, 1.2, 1.8, 2.9");
                        values("-0.05, -0.4, -0.3, -0.01");
                    }
                }
                output_current_rise () {
                    vector ("ccs_current") {
                        reference_time : 0.105;
                        index_1("0.01");
                        index_2("0.001");
                        index_3("0.11, 0.12, 0.14, 0.17");
                        values("0.01, 0.08, 0.03, 0.001");
                    }
                    vector ("ccs_current") {
                        reference_time : 0.8;
                        index_1("1.5");
                        index_2("0.35");
                        index_3("0.9, 1.3, 2.1, 3.3");
                        values("0.04, 0.3, 0.22, 0.01");
                    }
                }
                receiver_capacitance1_fall ("receiver_3_3") {
                    index_1("0.01, 0.6, 1.5");
                    index_2("0.001, 0.2, 0.35");
                    values("0.0019, 0.002, 0.002", "0.002, 0.0021, 0.0021", "0.0021, 0.0021, 0.0021");
                }
                receiver_capacitance1_rise ("receiver_3_3") {
                    index_1("0.01, 0.6, 1.5");
                    index_2("0.001, 0.2, 0.35");
                    values("0.0019, 0.002, 0.002", "0.002, 0.0021, 0.0021", "0.0021, 0.0021, 0.0021");
                }
                receiver_capacitance2_fall ("receiver_3_3") {
                    index_1("0.01, 0.7, 1.5");
                    index_2("0.001, 0.1, 0.28");
                    values("0.0021, 0.0022, 0.0022", "0.0022, 0.0023, 0.0023", "0.0023, 0.0023, 0.0023");
                }
                receiver_capacitance2_rise ("receiver_3_3") {
                    index_1("0.01, 0.7, 1.5");
                    index_2("0.001, 0.1, 0.28");
                    values("0.0021, 0.0022, 0.0022", "0.0022, 0.0023, 0.0023", "0.0023, 0.0023, 0.0023");
                }
                rise_transition ("delay_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.1, 0.35");
                    values("0.02, 0.6, 2.05", "0.07, 0.62, 2.06", "0.15, 0.66, 2.08");
                }
            }
        }
    }
}
