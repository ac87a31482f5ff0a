/* Receiver tables of one made-up cell for the reader tests */
library ("receiver_case") {
    capacitive_load_unit(1, "pf");
    lu_table_template ("receiver_1_3") {
        variable_1 : "input_net_transition";
    }
    lu_table_template ("receiver_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    cell ("receiver_case__inv") {
        pin ("A") {
            capacitance : 0.002;
            direction : "input";
            receiver_capacitance () {
                receiver_capacitance1_fall ("receiver_1_3") {
                    index_1("0.01, 0.1, 1");
                    values("0.0021, 0.0022, 0.0023");
                }
                receiver_capacitance1_rise ("receiver_1_3") {
                    index_1("0.01, 0.1, 1");
                    values("0.0031, 0.0032, 0.0033");
                }
                receiver_capacitance2_fall ("receiver_1_3") {
                    index_1("0.01, 0.1, 1");
                    values("0.0041, 0.0042, 0.0043");
                }
                receiver_capacitance2_rise ("receiver_1_3") {
                    index_1("0.01, 0.1, 1");
                    values("0.0051, 0.0052, 0.0053");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                receiver_capacitance1_fall ("receiver_1_3_3") {
                    index_1("0.01, 0.1, 1");
                    index_2("0.001, 0.01, 0.1");
                    values("0.0021, 0.002, 0.0019", \
                        "0.0022, 0.0021, 0.002", \
                        "0.0023, 0.0022, 0.0021");
                }
                receiver_capacitance1_rise ("receiver_1_3_3") {
                    index_1("0.01, 0.1, 1");
                    index_2("0.001, 0.01, 0.1");
                    values("0.0031, 0.003, 0.0029", \
                        "0.0032, 0.0031, 0.003", \
                        "0.0033, 0.0032, 0.0031");
                }
                receiver_capacitance2_fall ("receiver_1_3_3") {
                    index_1("0.01, 0.1, 1");
                    index_2("0.001, 0.01, 0.1");
                    values("0.0041, 0.004, 0.0039", \
                        "0.0042, 0.0041, 0.004", \
                        "0.0043, 0.0042, 0.0041");
                }
                receiver_capacitance2_rise ("receiver_1_3_3") {
                    index_1("0.01, 0.1, 1");
                    index_2("0.001, 0.01, 0.1");
                    values("0.0051, 0.005, 0.0049", \
                        "0.0052, 0.0051, 0.005", \
                        "0.0053, 0.0052, 0.0051");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
