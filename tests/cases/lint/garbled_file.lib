/* A pin group cut off before its closing braces */
library ("garbled_file") {
    capacitive_load_unit(1, "pf");
    lu_table_template ("delay_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 1.5");
        index_2("0.001, 0.1");
    }
    cell ("garbled_file__buf_1") {
        pin ("A") {
            direction : "input";
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : "output";
            function : "A";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                cell_rise ("delay_2_2") {
                    values("0.02, 0.2", "0.1, 0.3");
