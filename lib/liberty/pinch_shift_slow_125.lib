library (pinch_shift_slow_125) {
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
  nom_temperature : 125;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (pinch_shift_slow_125) {
    process : 1;
    temperature : 125;
    voltage : 1.2;
  }
  default_operating_conditions : pinch_shift_slow_125;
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
    cell_leakage_power : 0.327311;
    leakage_power () {
      value : 0.327311;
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
      capacitance : 0.007599;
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
            "0.599721, 0.647651, 0.752068, 0.9558, 1.52506", \
            "0.619318, 0.667214, 0.771596, 0.975384, 1.54471", \
            "0.663002, 0.710735, 0.814895, 1.01879, 1.58835", \
            "0.802162, 0.849659, 0.953462, 1.15745, 1.72743", \
            "1.18037, 1.2274, 1.33036, 1.53385, 2.1037" \
          );
        }
        rise_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.20579, 0.244895, 0.346115, 0.61119, 1.43486", \
            "0.205505, 0.244614, 0.345895, 0.611099, 1.43486", \
            "0.204218, 0.243369, 0.344977, 0.610748, 1.43485", \
            "0.202403, 0.241626, 0.343742, 0.610294, 1.43484", \
            "0.199665, 0.239106, 0.342181, 0.609854, 1.43483" \
          );
        }
        cell_fall (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.9561, 0.998757, 1.09482, 1.2741, 1.71347", \
            "0.966, 1.0087, 1.10483, 1.28418, 1.72361", \
            "0.996014, 1.03867, 1.13477, 1.31414, 1.75363", \
            "1.08213, 1.12468, 1.22062, 1.3999, 1.83944", \
            "1.2328, 1.2753, 1.3711, 1.55021, 1.98978" \
          );
        }
        fall_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.162715, 0.197924, 0.284384, 0.472792, 1.02119", \
            "0.162718, 0.197926, 0.284393, 0.4728, 1.0212", \
            "0.162724, 0.197934, 0.284404, 0.472807, 1.0212", \
            "0.162729, 0.197944, 0.284421, 0.472818, 1.02119", \
            "0.162753, 0.197984, 0.284497, 0.472887, 1.0212" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (scalar) { values ("0.202143"); }
        fall_power (scalar) { values ("0.202143"); }
      }
    }
  }
}
