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
    cell_leakage_power : 0.001087;
    leakage_power () {
      value : 0.001087;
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
      capacitance : 0.007419;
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
            "0.452784, 0.486899, 0.560965, 0.711377, 1.13656", \
            "0.474104, 0.508192, 0.582225, 0.732694, 1.15797", \
            "0.52265, 0.556637, 0.630525, 0.781109, 1.20662", \
            "0.675622, 0.709508, 0.783238, 0.933881, 1.35967", \
            "1.08054, 1.11421, 1.18754, 1.33789, 1.76341" \
          );
        }
        rise_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.14016, 0.168886, 0.246066, 0.447915, 1.06352", \
            "0.139956, 0.168682, 0.245926, 0.447868, 1.06352", \
            "0.139158, 0.167914, 0.245406, 0.447719, 1.06352", \
            "0.138343, 0.167131, 0.244892, 0.447582, 1.06352", \
            "0.136977, 0.165861, 0.244159, 0.447443, 1.06351" \
          );
        }
        cell_fall (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.700585, 0.732227, 0.804021, 0.940083, 1.28254", \
            "0.71455, 0.746215, 0.818047, 0.954152, 1.29665", \
            "0.753007, 0.784623, 0.856414, 0.992525, 1.33508", \
            "0.86177, 0.893321, 0.965002, 1.10105, 1.44368", \
            "1.06395, 1.09546, 1.16704, 1.30299, 1.64569" \
          );
        }
        fall_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.110997, 0.136989, 0.200868, 0.341932, 0.75649", \
            "0.110999, 0.136995, 0.200874, 0.341936, 0.75649", \
            "0.111005, 0.136999, 0.200881, 0.341938, 0.756488", \
            "0.111008, 0.137008, 0.200893, 0.341939, 0.756482", \
            "0.111039, 0.137047, 0.200955, 0.341991, 0.756485" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (scalar) { values ("0.200963"); }
        fall_power (scalar) { values ("0.200963"); }
      }
    }
  }
}
