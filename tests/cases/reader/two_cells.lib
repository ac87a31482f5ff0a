/* Two cells behind a header with operating conditions, two voltage_map
   entries and a power template. The inverter's output carries the records
   that the writer puts above each limit, and an internal_power group. */
library ("two_cells") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1uA";
    capacitive_load_unit(1, "pf");
    nom_voltage : 1.2;
    operating_conditions ("typical") {
        voltage : 1.2;
        process : 1;
        temperature : 25;
    }
    voltage_map("VDD", 1.2);
    voltage_map("VSS", 0);
    lu_table_template ("delay_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    power_lut_template ("power_2_2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 1");
        index_2("0.001, 0.1");
    }
    cell ("two_cells__inv_1") {
        area : 2.5;
        pin ("A") {
            capacitance : 0.002;
            direction : "input";
            /* set by nldm, receiver_capacitance2 */
            max_transition : 1;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            /* set by receiver_capacitance2 */
            max_capacitance : 0.1;
            max_transition : 1;
            internal_power () {
                related_pin : "A";
                fall_power ("power_2_2") {
                    values("0.5, 0.6", "0.7, 0.8");
                }
                rise_power ("power_2_2") {
                    index_2("0.002, 0.2");
                    values("0.1, 0.2", "0.3, 0.4");
                }
            }
            timing () {
                related_pin : "A";
                cell_rise ("delay_2_2") {
                    index_1("0.01, 1");
                    index_2("0.001, 0.1");
                    values("0.02, 0.1", "0.3, 0.4");
                }
            }
        }
    }
    cell ("two_cells__buf_1") {
        area : 3.75;
        pin ("Y") {
            direction : "output";
            function : "A";
        }
    }
}
