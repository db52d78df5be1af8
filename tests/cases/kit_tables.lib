/****************************************************************
 * kit_tables.lib  delay tables for the kit table reader
 ****************************************************************/
library ("rcwdrv_kit_case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_rise : 50.000000000;
    input_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_derate_from_library : 1.0000000000;
    nom_temperature : 100.00000000;
    lu_table_template ("del_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("load_first_3_3") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("del_constrained") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    /* cell ("case_inv") { a commented-out head is not the cell } */
    cell ("case_inv") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                cell_fall ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0050000000, 0.0100000000, 0.0250000000", \
                        "0.0150000000, 0.0225000000, 0.0550000000", \
                        "0.1000000000, 0.1300000000, 0.2000000000");
                }
                cell_rise ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0100000000, 0.0200000000, 0.0500000000", \
                        "0.0300000000, 0.0450000000, 0.1100000000", \
                        "0.2000000000, 0.2600000000, 0.4000000000");
                }
                related_pin : "A";
            }
        }
    }
    cell ("case_inv_load_first") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                cell_rise ("load_first_3_3") {
                    index_1("0.0010000000, 0.0100000000, 0.1000000000");
                    index_2("0.0100000000, 0.1000000000, 1.0000000000");
                    values("0.0100000000, 0.0300000000, 0.2000000000", \
                        "0.0200000000, 0.0450000000, 0.2600000000", \
                        "0.0500000000, 0.1100000000, 0.4000000000");
                }
                related_pin : "A";
            }
        }
    }
    cell ("case_constrained") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                cell_rise ("del_constrained") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0100000000, 0.0200000000, 0.0500000000", \
                        "0.0300000000, 0.0450000000, 0.1100000000", \
                        "0.2000000000, 0.2600000000, 0.4000000000");
                }
                related_pin : "A";
            }
        }
    }
    cell ("case_no_output") {
        pin ("A") {
            direction : "input";
        }
    }
    cell ("case_two_arcs") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
            }
            timing () {
                related_pin : "B";
            }
        }
    }
    cell ("case_short_row") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                cell_rise ("del_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0100000000, 0.0200000000, 0.0500000000", \
                        "0.0300000000, 0.0450000000", \
                        "0.2000000000, 0.2600000000, 0.4000000000");
                }
                related_pin : "A";
            }
        }
    }
}
