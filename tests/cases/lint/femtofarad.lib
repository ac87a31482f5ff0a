/* The Practical Example in femtofarads and picoseconds: the NLDM load index runs
   to 350 fF, receiver_capacitance2 stops at 280 fF, max_capacitance is 310 fF,
   and every slew index ends at 1500 ps. Lint must compare them as written. */
library ("femtofarad") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit(1, "ff");
    default_max_capacitance : 300;
    default_max_transition : 1500;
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
    cell ("femtofarad__buf_1") {
        area : 3.75;
        pin ("A") {
            capacitance : 2;
            direction : "input";
            max_transition : 1500;
            receiver_capacitance () {
                receiver_capacitance1_fall ("receiver_3") {
                    index_1("10, 800, 1500");
                    values("1.9, 2, 2.1");
                }
                receiver_capacitance1_rise ("receiver_3") {
                    index_1("10, 800, 1500");
                    values("1.9, 2, 2.1");
                }
                receiver_capacitance2_fall ("receiver_3") {
                    index_1("10, 800, 1500");
                    values("2.1, 2.2, 2.3");
                }
                receiver_capacitance2_rise ("receiver_3") {
                    index_1("10, 800, 1500");
                    values("2.1, 2.2, 2.3");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "A";
            max_capacitance : 310;
            max_transition : 1500;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_fall ("delay_3_3") {
                    index_1("10, 500, 1500");
                    index_2("1, 100, 350");
                    values("20, 310, 980", "90, 380, 1050", "180, 470, 1140");
                }
                cell_rise ("delay_3_3") {
                    index_1("10, 500, 1500");
                    index_2("1, 100, 350");
                    values("30, 420, 1370", "110, 500, 1450", "210, 600, 1550");
                }
                fall_transition ("delay_3_3") {
                    index_1("10, 500, 1500");
                    index_2("1, 100, 350");
                    values("10, 450, 1550", "60, 470, 1560", "120, 500, 1580");
                }
                rise_transition ("delay_3_3") {
                    index_1("10, 500, 1500");
                    index_2("1, 100, 350");
                    values("20, 600, 2050", "70, 620, 2060", "150, 660, 2080");
                }
                receiver_capacitance1_fall ("receiver_3_3") {
                    index_1("10, 600, 1500");
                    index_2("1, 200, 350");
                    values("1.9, 2, 2", "2, 2.1, 2.1", "2.1, 2.1, 2.1");
                }
                receiver_capacitance1_rise ("receiver_3_3") {
                    index_1("10, 600, 1500");
                    index_2("1, 200, 350");
                    values("1.9, 2, 2", "2, 2.1, 2.1", "2.1, 2.1, 2.1");
                }
                receiver_capacitance2_fall ("receiver_3_3") {
                    index_1("10, 700, 1500");
                    index_2("1, 100, 280");
                    values("2.1, 2.2, 2.2", "2.2, 2.3, 2.3", "2.3, 2.3, 2.3");
                }
                receiver_capacitance2_rise ("receiver_3_3") {
                    index_1("10, 700, 1500");
                    index_2("1, 100, 280");
                    values("2.1, 2.2, 2.2", "2.2, 2.3, 2.3", "2.3, 2.3, 2.3");
                }
            }
        }
    }
}
