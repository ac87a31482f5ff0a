/* One three-state buffer with the power groups of the kits' Liberty: a
   leakage_power group for each state, cell_leakage_power, internal_power
   beside the output's timing groups, and input pins with a 1-D and a scalar
   internal_power. Energies are in fF times V squared, leakage in pW. */
library ("power") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1uA";
    leakage_power_unit : "1pW";
    capacitive_load_unit(1, "ff");
    nom_voltage : 1.2;
    lu_table_template ("delay_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    power_lut_template ("energy_2_2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.02, 1");
        index_2("1, 100");
    }
    power_lut_template ("energy_2") {
        variable_1 : "input_transition_time";
        index_1("0.02, 1");
    }
    cell ("power__ebufn_1") {
        area : 7.5;
        cell_leakage_power : 231.25;
        leakage_power () {
            value : 186.5;
            when : "A&TE_B";
        }
        leakage_power () {
            value : 138.5;
            when : "!A&TE_B";
        }
        leakage_power () {
            value : 289;
            when : "A&!TE_B";
        }
        leakage_power () {
            value : 311;
            when : "!A&!TE_B";
        }
        pin ("A") {
            capacitance : 2.5;
            direction : "input";
            internal_power () {
                rise_power ("energy_2") {
                    values("3.5, 4.25");
                }
                fall_power ("energy_2") {
                    index_1("0.05, 1.5");
                    values("2.75, 3");
                }
            }
        }
        pin ("TE_B") {
            capacitance : 6;
            direction : "input";
            internal_power () {
                when : "A";
                rise_power ("scalar") {
                    values("0.5");
                }
                fall_power ("scalar") {
                    values("-0.25");
                }
            }
        }
        pin ("Z") {
            capacitance : 4;
            direction : "output";
            function : "A";
            three_state : "TE_B";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_2_2") {
                    values("9, 9.5", "10, 11");
                }
                fall_power ("energy_2_2") {
                    index_2("5, 104");
                    values("8, 7.5", "8.5, 7");
                }
            }
            internal_power () {
                related_pin : "TE_B";
                when : "A";
                rise_power ("energy_2_2") {
                    values("12, 13", "14, 15.5");
                }
            }
            internal_power () {
                related_pin : "TE_B";
                when : "!A";
                fall_power ("energy_2_2") {
                    values("11, 12", "13, 14.5");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay_2_2") {
                    index_1("0.02, 1");
                    index_2("5, 104");
                    values("0.02, 0.1", "0.3, 0.4");
                }
            }
        }
    }
}
