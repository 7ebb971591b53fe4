/* Test library of tests/cases/fo4/small.v: made-up 3 by 3 tables whose corners all differ. */
library ("kwcase_small") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions ("tt") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : "tt";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("kw_3_3") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.1, 1.5");
    index_2 ("0.0005, 0.01, 0.2");
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.75;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      max_capacitance : 0.2;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise (kw_3_3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.01, 0.2");
          values ( \
            "0.02, 0.06, 0.9", \
            "0.045, 0.09, 0.95", \
            "0.3, 0.38, 1.3" \
          );
        }
        cell_fall (kw_3_3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.01, 0.2");
          values ( \
            "0.015, 0.04, 0.6", \
            "0.035, 0.065, 0.64", \
            "0.2, 0.27, 0.95" \
          );
        }
        rise_transition (kw_3_3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.01, 0.2");
          values ( \
            "0.012, 0.08, 1.4", \
            "0.05, 0.11, 1.42", \
            "0.6, 0.65, 1.5" \
          );
        }
        fall_transition (kw_3_3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.01, 0.2");
          values ( \
            "0.01, 0.055, 0.9", \
            "0.04, 0.075, 0.93", \
            "0.45, 0.5, 1.2" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__xnor2_1") {
    area : 8.76;
    pin ("A") {
      direction : "input";
      capacitance : 0.004;
      rise_capacitance : 0.004;
      fall_capacitance : 0.004;
      max_transition : 1.5;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0045;
      rise_capacitance : 0.0045;
      fall_capacitance : 0.0045;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : "output";
      function : "!(A^B)";
      max_capacitance : 0.2;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_rise (kw_3_3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.01, 0.2");
          values ( \
            "0.03, 0.08, 1.1", \
            "0.07, 0.12, 1.16", \
            "0.4, 0.47, 1.6" \
          );
        }
        cell_fall (kw_3_3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.01, 0.2");
          values ( \
            "0.025, 0.055, 0.7", \
            "0.05, 0.085, 0.75", \
            "0.26, 0.33, 1.1" \
          );
        }
        rise_transition (kw_3_3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.01, 0.2");
          values ( \
            "0.02, 0.1, 1.45", \
            "0.06, 0.13, 1.46", \
            "0.62, 0.68, 1.5" \
          );
        }
        fall_transition (kw_3_3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.01, 0.2");
          values ( \
            "0.015, 0.065, 0.95", \
            "0.045, 0.09, 0.98", \
            "0.48, 0.52, 1.25" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (kw_3_3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.01, 0.2");
          values ( \
            "0.033, 0.088, 1.21", \
            "0.077, 0.132, 1.276", \
            "0.44, 0.517, 1.76" \
          );
        }
        cell_fall (kw_3_3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.01, 0.2");
          values ( \
            "0.0275, 0.0605, 0.77", \
            "0.055, 0.0935, 0.825", \
            "0.286, 0.363, 1.21" \
          );
        }
        rise_transition (kw_3_3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.01, 0.2");
          values ( \
            "0.026, 0.13, 1.885", \
            "0.078, 0.169, 1.898", \
            "0.806, 0.884, 1.95" \
          );
        }
        fall_transition (kw_3_3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.01, 0.2");
          values ( \
            "0.0195, 0.0845, 1.235", \
            "0.0585, 0.117, 1.274", \
            "0.624, 0.676, 1.625" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A";
        sdf_cond : "A == 1'b0";
        cell_rise (kw_3_3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.01, 0.2");
          values ( \
            "0.03, 0.08, 1.1", \
            "0.07, 0.12, 1.16", \
            "0.4, 0.47, 1.6" \
          );
        }
        cell_fall (kw_3_3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.01, 0.2");
          values ( \
            "0.025, 0.055, 0.7", \
            "0.05, 0.085, 0.75", \
            "0.26, 0.33, 1.1" \
          );
        }
        rise_transition (kw_3_3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.01, 0.2");
          values ( \
            "0.02, 0.1, 1.45", \
            "0.06, 0.13, 1.46", \
            "0.62, 0.68, 1.5" \
          );
        }
        fall_transition (kw_3_3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.01, 0.2");
          values ( \
            "0.015, 0.065, 0.95", \
            "0.045, 0.09, 0.98", \
            "0.48, 0.52, 1.25" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise (kw_3_3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.01, 0.2");
          values ( \
            "0.033, 0.088, 1.21", \
            "0.077, 0.132, 1.276", \
            "0.44, 0.517, 1.76" \
          );
        }
        cell_fall (kw_3_3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.01, 0.2");
          values ( \
            "0.0275, 0.0605, 0.77", \
            "0.055, 0.0935, 0.825", \
            "0.286, 0.363, 1.21" \
          );
        }
        rise_transition (kw_3_3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.01, 0.2");
          values ( \
            "0.026, 0.13, 1.885", \
            "0.078, 0.169, 1.898", \
            "0.806, 0.884, 1.95" \
          );
        }
        fall_transition (kw_3_3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.01, 0.2");
          values ( \
            "0.0195, 0.0845, 1.235", \
            "0.0585, 0.117, 1.274", \
            "0.624, 0.676, 1.625" \
          );
        }
      }
    }
  }
}
