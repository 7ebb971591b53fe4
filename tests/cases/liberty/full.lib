/* ----------------------------------------------------------------------
   full.lib    Small library with every header attribute
   ---------------------------------------------------------------------- */
library ("kwcase") {
    define(def_sim_opt, library, string);
    technology("cmos");
    delay_model : "table_lookup";
    // units
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    default_wire_load_mode : top;
    voltage_map("VPWR", 1.8000000000);

    /* thresholds */
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 45.0;
    output_threshold_pct_rise : 55.0;
    output_threshold_pct_fall : 48.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 10.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 90.0;
    slew_derate_from_library : 0.5;

    lu_table_template ("del_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }

    cell ("kw_fall_first") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_fall ("del_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
                cell_rise ("del_3_3") {
                    index_1("0.02, 0.2, 2.0");
                    index_2("0.002, 0.02, 0.2");
                    values("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
            }
        }
    }

    cell ("kw_rise_first") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_3_3") {
                    index_1("0.02, 0.2, 2.0");
                    index_2("0.002, 0.02, 0.2");
                    values("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
                cell_fall ("del_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
            }
        }
    }

    cell ("kw_nand") {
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
                when : "(B & !C)";
                cell_rise ("del_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.11, 0.12, 0.13", \
                        "0.21, 0.22, 0.23", \
                        "0.31, 0.32, 0.33");
                }
            }
            timing () {
                related_pin : "A";
                cell_rise ("del_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("1.11, 1.12, 1.13", \
                        "1.21, 1.22, 1.23", \
                        "1.31, 1.32, 1.33");
                }
            }
            timing () {
                related_pin : "B";
                cell_fall ("del_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("2.11, 2.12, 2.13", "2.21, 2.22, 2.23", "2.31, 2.32, 2.33");
                }
            }
        }
        statetable ("A B", "Y") {
            table : "L L : - : H";
        }
    }

    cell ("kw_bad_rows") {
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_rise ("del_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("1, 2, 3", "4, 5, 6");
                }
            }
        }
    }

    cell ("kw_bad_columns") {
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_rise ("del_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("1, 2, 3", "4, 5", "7, 8, 9");
                }
            }
        }
    }

    cell ("kw_bad_value") {
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_rise ("del_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("1, 2, 3", "4, 5x, 6", "7, 8, 9");
                }
            }
        }
    }

    cell ("kw_no_tables") {
        area : 1.0;
    }
}
