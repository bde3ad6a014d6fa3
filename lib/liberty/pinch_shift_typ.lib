library (pinch_shift_typ) {
  comment : "pinch-shift level shifters; generated from char JSON by pinch_shift.views";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (pinch_shift_typ) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : pinch_shift_typ;
  lu_table_template (pinch_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.4, 1");
    index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
  }
  cell (lsup_xc_1) {
    area : 54.432;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 0.028202;
    leakage_power () {
      value : 0.028202;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
      std_cell_main_rail : true;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.007805;
      max_transition : 1;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      input_voltage_range (1.08, 1.32);
      level_shifter_data_pin : true;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.08;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      output_signal_level : VDDH;
      output_voltage_range (2.97, 3.63);
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.402454, 0.4343, 0.503776, 0.644123, 1.03844", \
            "0.421763, 0.453567, 0.522999, 0.663416, 1.05781", \
            "0.467148, 0.498827, 0.568095, 0.708639, 1.10326", \
            "0.615163, 0.646693, 0.715726, 0.8563, 1.25119", \
            "1.00694, 1.03786, 1.10586, 1.24562, 1.63978" \
          );
        }
        rise_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.132492, 0.158261, 0.228066, 0.411906, 0.974019", \
            "0.132151, 0.157931, 0.227829, 0.411826, 0.974017", \
            "0.131141, 0.15696, 0.227161, 0.411618, 0.974013", \
            "0.130034, 0.155923, 0.226499, 0.411429, 0.974009", \
            "0.127263, 0.153467, 0.225158, 0.411161, 0.974004" \
          );
        }
        cell_fall (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.648555, 0.678771, 0.74718, 0.876257, 1.20094", \
            "0.659335, 0.689558, 0.757994, 0.887105, 1.21183", \
            "0.691685, 0.721841, 0.790204, 0.919292, 1.24406", \
            "0.776632, 0.806736, 0.874986, 1.00397, 1.32876", \
            "0.913606, 0.943685, 1.01186, 1.14076, 1.46563" \
          );
        }
        fall_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.111239, 0.136346, 0.198384, 0.336369, 0.744409", \
            "0.11124, 0.136351, 0.198392, 0.336376, 0.74441", \
            "0.111246, 0.136357, 0.1984, 0.336382, 0.74441", \
            "0.111249, 0.136364, 0.198416, 0.336395, 0.744409", \
            "0.111654, 0.136714, 0.198695, 0.336561, 0.744437" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (scalar) { values ("0.200471"); }
        fall_power (scalar) { values ("0.200471"); }
      }
    }
  }
}
