/* A three-state output with 0.003 pF of its own. Its load index is the total
   net capacitance and runs to 0.1285 pF, so max_capacitance 0.1255 pF meets
   the last index exactly once the pin's own capacitance is added. */
library ("three_state") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    lu_table_template ("delay_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    cell ("three_state__ebufn_1") {
        area : 10;
        pin ("A") {
            capacitance : 0.0015;
            direction : "input";
            max_transition : 1.5;
        }
        pin ("TE_B") {
            capacitance : 0.0033;
            direction : "input";
            max_transition : 1.5;
        }
        pin ("Z") {
            capacitance : 0.003;
            direction : "output";
            function : "A";
            max_capacitance : 0.1255;
            max_transition : 1.5;
            three_state : "TE_B";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_fall ("delay_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.0035, 0.02, 0.1285");
                    values("0.05, 0.1, 0.4", "0.2, 0.26, 0.58");
                }
                cell_rise ("delay_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.0035, 0.02, 0.1285");
                    values("0.06, 0.12, 0.5", "0.22, 0.3, 0.7");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_fall ("delay_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.0035, 0.02, 0.1285");
                    values("0.07, 0.12, 0.42", "0.25, 0.3, 0.62");
                }
                cell_rise ("delay_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.0035, 0.02, 0.1285");
                    values("0.08, 0.14, 0.52", "0.27, 0.34, 0.74");
                }
            }
        }
    }
}
