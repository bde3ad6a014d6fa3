library (pinch_shift_slow_m40) {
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
  nom_temperature : -40;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (pinch_shift_slow_m40) {
    process : 1;
    temperature : -40;
    voltage : 1.2;
  }
  default_operating_conditions : pinch_shift_slow_m40;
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
    cell_leakage_power : 0.001084;
    leakage_power () {
      value : 0.001084;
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
      capacitance : 0.007429;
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
            "0.453228, 0.487346, 0.561438, 0.71185, 1.13701", \
            "0.474554, 0.508645, 0.582704, 0.733172, 1.15842", \
            "0.523106, 0.557097, 0.631011, 0.781593, 1.20708", \
            "0.676064, 0.709953, 0.783708, 0.934349, 1.36012", \
            "1.08095, 1.11462, 1.18797, 1.33832, 1.76382" \
          );
        }
        rise_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.140405, 0.169134, 0.246305, 0.448094, 1.06364", \
            "0.140196, 0.168932, 0.246166, 0.448047, 1.06364", \
            "0.139401, 0.168167, 0.245646, 0.447897, 1.06364", \
            "0.138583, 0.16738, 0.245133, 0.447759, 1.06364", \
            "0.137225, 0.166111, 0.244395, 0.447619, 1.06363" \
          );
        }
        cell_fall (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.701887, 0.733521, 0.805315, 0.941392, 1.28386", \
            "0.715863, 0.74752, 0.819351, 0.955472, 1.29799", \
            "0.754318, 0.785927, 0.857717, 0.993843, 1.33642", \
            "0.863136, 0.894679, 0.96636, 1.10243, 1.44507", \
            "1.06554, 1.09705, 1.16863, 1.30459, 1.64731" \
          );
        }
        fall_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.111167, 0.137157, 0.201035, 0.342097, 0.756631", \
            "0.11117, 0.137161, 0.201043, 0.342101, 0.756631", \
            "0.111174, 0.137168, 0.201051, 0.342104, 0.756629", \
            "0.111181, 0.137173, 0.20106, 0.342105, 0.756622", \
            "0.111203, 0.137215, 0.201125, 0.342156, 0.756626" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (scalar) { values ("0.201304"); }
        fall_power (scalar) { values ("0.201304"); }
      }
    }
  }
}
