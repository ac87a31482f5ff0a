/* Tables that override their template on one axis only. The template runs to
   1.5 ns and 0.35 pF. cell_rise gives its own load index to 0.28 pF and keeps
   the template's slews, cell_fall gives its own slew index to 1.2 ns and keeps
   the template's loads, and each limit meets the shorter index exactly. */
library ("override_one_axis") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    lu_table_template ("delay_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.5, 1.5");
        index_2("0.001, 0.1, 0.35");
    }
    cell ("override_one_axis__buf_1") {
        area : 3.75;
        pin ("A") {
            capacitance : 0.002;
            direction : "input";
            max_transition : 1.2;
        }
        pin ("Y") {
            direction : "output";
            function : "A";
            max_capacitance : 0.28;
            max_transition : 1.2;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_fall ("delay_3_3") {
                    index_1("0.01, 0.6, 1.2");
                    values("0.02, 0.31, 0.98", "0.09, 0.38, 1.05", "0.18, 0.47, 1.14");
                }
                cell_rise ("delay_3_3") {
                    index_2("0.001, 0.2, 0.28");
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
