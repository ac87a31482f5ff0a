/* The kit's Liberty of the same three cells, in the forms the kits ship:
   leakage in pW with the output's level in some whens, groups of a related
   pin without a when beside groups with one, a fall table that turns
   negative, bare load indexes of the three-state output, and slews past the
   written tables in the inverter's output groups. */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1pW";
    current_unit : "1mA";
    capacitive_load_unit(1, "pf");
    nom_voltage : 1.8;
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 2500;
            when : "A&!Y";
        }
        leakage_power () {
            value : 2400;
            when : "!A&Y";
        }
        cell_leakage_power : 2450;
        pin ("A") {
            capacitance : 0.002;
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.5, 1");
                    values("0.0025, 0.003, 0.004");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.5, 1");
                    values("0.002, 0.0022, 0.0024");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 1, 1.5");
                    index_2("0.001, 0.1");
                    values("0.01, 0.05", "0.02, 0.06", "0.03, 0.07");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 1, 1.5");
                    index_2("0.001, 0.1");
                    values("0.0005, -0.004", "0.004, 0.002", "0.006, 0.004");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__xor2_1") {
        leakage_power () {
            value : 1000;
            when : "!A&!B";
        }
        leakage_power () {
            value : 1000;
            when : "!A&B";
        }
        leakage_power () {
            value : 1000;
            when : "A&!B";
        }
        leakage_power () {
            value : 2000;
            when : "A&B";
        }
        cell_leakage_power : 1250;
        pin ("A") {
            capacitance : 0.003;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.003;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            internal_power () {
                related_pin : "A";
                when : "(!B)";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 1");
                    index_2("0.001, 0.05");
                    values("0.01, 0.02", "0.012, 0.022");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 1");
                    index_2("0.001, 0.05");
                    values("0.009, 0.019", "0.011, 0.021");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "(B)";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 1");
                    index_2("0.001, 0.05");
                    values("0.01, 0.02", "0.012, 0.022");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 1");
                    index_2("0.001, 0.05");
                    values("0.009, 0.019", "0.011, 0.021");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 1");
                    index_2("0.001, 0.05");
                    values("0.01, 0.02", "0.012, 0.022");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 1");
                    index_2("0.001, 0.05");
                    values("0.009, 0.019", "0.011, 0.021");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 1");
                    index_2("0.001, 0.1");
                    values("0.01, 0.03", "0.012, 0.032");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 1");
                    index_2("0.001, 0.1");
                    values("0.009, 0.029", "0.011, 0.031");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__ebufn_1") {
        leakage_power () {
            value : 2376.5;
            when : "A&TE_B";
        }
        leakage_power () {
            value : 4048.7;
            when : "!A&TE_B";
        }
        leakage_power () {
            value : 3965.5;
            when : "A&!TE_B";
        }
        leakage_power () {
            value : 3044.1;
            when : "!A&!TE_B";
        }
        cell_leakage_power : 3358.7;
        pin ("A") {
            capacitance : 0.002;
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.5, 1");
                    values("0.004, 0.0045, 0.005");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.5, 1");
                    values("0.003, 0.0035, 0.004");
                }
            }
        }
        pin ("TE_B") {
            capacitance : 0.004;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 0.002;
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 1");
                    index_2("0.001, 0.1");
                    values("0.02, 0.06", "0.03, 0.07");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 1");
                    index_2("0.001, 0.1");
                    values("0.008, 0.01", "0.011, 0.013");
                }
            }
            internal_power () {
                related_pin : "TE_B";
                when : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 1");
                    index_2("0.001, 0.1");
                    values("0.032, 0.064", "0.04, 0.072");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 1");
                    index_2("0.001, 0.1");
                    values("-0.006, -0.006", "-0.006, -0.006");
                }
            }
            internal_power () {
                related_pin : "TE_B";
                when : "!A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 1");
                    index_2("0.001, 0.1");
                    values("0.002, 0.002", "0.002, 0.002");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 1");
                    index_2("0.001, 0.1");
                    values("0.03, 0.07", "0.04, 0.08");
                }
            }
        }
    }
}
