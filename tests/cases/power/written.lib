/* A written library of three cells with power, as the characteriser writes
   it: an inverter, a non-unate XOR and a three-state buffer whose output
   index is the deck load plus its own 2 fF. The enable and the disable of
   TE_B when A stand in two internal_power groups of one when. */
library ("emrix_sky130_fd_sc_hd__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1, "pf");
    nom_voltage : 1.8;
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    power_lut_template ("energy_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 1");
        index_2("0.001, 0.1");
    }
    power_lut_template ("energy_2") {
        variable_1 : "input_net_transition";
        index_1("0.01, 1");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 2;
            when : "A";
        }
        leakage_power () {
            value : 3;
            when : "!A";
        }
        cell_leakage_power : 2.5;
        pin ("A") {
            capacitance : 0.002;
            direction : "input";
            internal_power () {
                rise_power ("energy_2") {
                    values("0.003, 0.0036");
                }
                fall_power ("energy_2") {
                    values("0.002, 0.0024");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_2x2") {
                    values("0.011, 0.045", "0.024, 0.066");
                }
                fall_power ("energy_2x2") {
                    values("0.004, 0.002", "0.005, 0.003");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1("0.01, 1");
                    index_2("0.001, 0.1");
                    values("0.02, 0.1", "0.3, 0.4");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__xor2_1") {
        leakage_power () {
            value : 1;
            when : "!A&!B";
        }
        leakage_power () {
            value : 1.2;
            when : "!A&B";
        }
        leakage_power () {
            value : 1.4;
            when : "A&!B";
        }
        leakage_power () {
            value : 1.6;
            when : "A&B";
        }
        cell_leakage_power : 1.3;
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
                when : "!B";
                rise_power ("energy_2x2") {
                    values("0.01, 0.03", "0.012, 0.032");
                }
                fall_power ("energy_2x2") {
                    values("0.009, 0.029", "0.011, 0.031");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_2x2") {
                    values("0.01, 0.03", "0.012, 0.032");
                }
                fall_power ("energy_2x2") {
                    values("0.009, 0.029", "0.011, 0.031");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_2x2") {
                    values("0.01, 0.03", "0.012, 0.032");
                }
                fall_power ("energy_2x2") {
                    values("0.009, 0.029", "0.011, 0.031");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_2x2") {
                    values("0.01, 0.03", "0.012, 0.032");
                }
                fall_power ("energy_2x2") {
                    values("0.009, 0.029", "0.011, 0.031");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B";
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B";
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A";
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
            }
        }
    }
    cell ("sky130_fd_sc_hd__ebufn_1") {
        leakage_power () {
            value : 2;
            when : "A&TE_B";
        }
        leakage_power () {
            value : 1.5;
            when : "!A&TE_B";
        }
        leakage_power () {
            value : 3;
            when : "A&!TE_B";
        }
        leakage_power () {
            value : 3.5;
            when : "!A&!TE_B";
        }
        cell_leakage_power : 2.5;
        pin ("A") {
            capacitance : 0.002;
            direction : "input";
            internal_power () {
                rise_power ("energy_2") {
                    values("0.004, 0.005");
                }
                fall_power ("energy_2") {
                    values("0.003, 0.004");
                }
            }
        }
        pin ("TE_B") {
            capacitance : 0.004;
            direction : "input";
            internal_power () {
                rise_power ("scalar") {
                    values("0.001");
                }
                fall_power ("scalar") {
                    values("0.002");
                }
            }
        }
        pin ("Z") {
            capacitance : 0.002;
            direction : "output";
            function : "A";
            three_state : "TE_B";
            internal_power () {
                related_pin : "A";
                when : "!TE_B";
                rise_power ("energy_2x2") {
                    index_2("0.003, 0.102");
                    values("0.02, 0.06", "0.03, 0.07");
                }
                fall_power ("energy_2x2") {
                    index_2("0.003, 0.102");
                    values("0.01, 0.012", "0.011, 0.013");
                }
            }
            internal_power () {
                related_pin : "TE_B";
                when : "A";
                rise_power ("energy_2x2") {
                    index_2("0.003, 0.102");
                    values("0.04, 0.08", "0.05, 0.09");
                }
            }
            internal_power () {
                related_pin : "TE_B";
                when : "A";
                fall_power ("energy_2x2") {
                    index_2("0.003, 0.102");
                    values("0.002, 0.002", "0.003, 0.003");
                }
            }
            internal_power () {
                related_pin : "TE_B";
                when : "!A";
                rise_power ("energy_2x2") {
                    index_2("0.003, 0.102");
                    values("0.001, 0.001", "0.002, 0.002");
                }
                fall_power ("energy_2x2") {
                    index_2("0.003, 0.102");
                    values("0.03, 0.07", "0.04, 0.08");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!TE_B";
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                when : "A";
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                when : "A";
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                when : "!A";
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                when : "!A";
            }
        }
    }
}
