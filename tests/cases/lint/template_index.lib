/* Tables that give no index of their own and take every index from their
   template, as the Liberty format allows. The delay template runs to 1.5 ns and
   0.35 pF, the receiver template to 1.2 ns, and each limit meets the least of
   them exactly. */
library ("template_index") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    lu_table_template ("delay_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.5, 1.5");
        index_2("0.001, 0.1, 0.35");
    }
    lu_table_template ("receiver_3") {
        variable_1 : "input_net_transition";
        index_1("0.01, 0.6, 1.2");
    }
    cell ("template_index__buf_1") {
        area : 3.75;
        pin ("A") {
            capacitance : 0.002;
            direction : "input";
            max_transition : 1.2;
            receiver_capacitance () {
                receiver_capacitance1_fall ("receiver_3") {
                    values("0.0019, 0.002, 0.0021");
                }
                receiver_capacitance1_rise ("receiver_3") {
                    values("0.0018, 0.0019, 0.002");
                }
                receiver_capacitance2_fall ("receiver_3") {
                    values("0.0021, 0.0022, 0.0023");
                }
                receiver_capacitance2_rise ("receiver_3") {
                    values("0.0022, 0.0023, 0.0024");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "A";
            max_capacitance : 0.35;
            max_transition : 1.2;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_fall ("delay_3_3") {
                    values("0.02, 0.31, 0.98", "0.09, 0.38, 1.05", "0.18, 0.47, 1.14");
                }
                cell_rise ("delay_3_3") {
                    values("0.03, 0.42, 1.37", "0.11, 0.5, 1.45", "0.21, 0.6, 1.55");
                }
                fall_transition ("delay_3_3") {
                    values("0.01, 0.45, 1.55", "0.06, 0.47, 1.56", "0.12, 0.5, 1.58");
                }
                rise_transition ("delay_3_3") {
                    values("0.02, 0.6, 2.05", "0.07, 0.62, 2.06", "0.15, 0.66, 2.08");
                }
            }
        }
    }
}
