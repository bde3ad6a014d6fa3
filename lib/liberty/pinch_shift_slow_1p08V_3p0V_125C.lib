library (pinch_shift_slow_1p08V_3p0V_125C) {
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
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VDDH, 3);
  voltage_map (VSS, 0);
  operating_conditions (pinch_shift_slow_1p08V_3p0V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : pinch_shift_slow_1p08V_3p0V_125C;
  lu_table_template (pinch_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.4, 1");
    index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
  }
  power_lut_template (pinch_energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.4, 1");
    index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
  }
  cell (lsup_xc_1) {
    area : 54.432;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 0.269673;
    leakage_power () {
      when : "!A";
      value : 0.210676;
    }
    leakage_power () {
      when : "A";
      value : 0.328669;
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
      capacitance : 0.0133735;
      max_transition : 1;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      input_voltage_range (1.08, 1.08);
      level_shifter_data_pin : true;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.08;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      output_signal_level : VDDH;
      output_voltage_range (3, 3);
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "1.11968, 1.19211, 1.3335, 1.56473, 2.16848", \
            "1.13909, 1.21155, 1.35298, 1.58425, 2.18805", \
            "1.17827, 1.25054, 1.39181, 1.6231, 2.22723", \
            "1.30197, 1.37385, 1.5147, 1.74591, 2.3507", \
            "1.67326, 1.74481, 1.88526, 2.1163, 2.72129" \
          );
        }
        rise_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.275404, 0.320079, 0.420431, 0.659133, 1.50123", \
            "0.275233, 0.319953, 0.42032, 0.659065, 1.50123", \
            "0.27414, 0.318858, 0.4194, 0.65855, 1.5012", \
            "0.27101, 0.315986, 0.416907, 0.657217, 1.50114", \
            "0.268056, 0.313138, 0.414499, 0.656027, 1.50111" \
          );
        }
        cell_fall (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "1.72648, 1.78143, 1.89628, 2.09958, 2.57873", \
            "1.72679, 1.78184, 1.89688, 2.10031, 2.57952", \
            "1.74228, 1.79703, 1.9119, 2.11527, 2.59444", \
            "1.82316, 1.8777, 1.9922, 2.19528, 2.67424", \
            "2.02591, 2.08042, 2.19482, 2.39771, 2.8764" \
          );
        }
        fall_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.161171, 0.203727, 0.300808, 0.502227, 1.08309", \
            "0.161165, 0.203734, 0.300775, 0.502264, 1.08309", \
            "0.161293, 0.203813, 0.300843, 0.502279, 1.08311", \
            "0.161313, 0.203873, 0.300861, 0.502318, 1.08313", \
            "0.161305, 0.203959, 0.300953, 0.502379, 1.08316" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.00053123, 0.000532946, 0.00053438, 0.00053513, 0.000535522", \
            "0.000462339, 0.000463344, 0.000464564, 0.00046541, 0.000465929", \
            "0.000370725, 0.000370952, 0.000371443, 0.00037202, 0.00037251", \
            "0.000308646, 0.000308618, 0.000308567, 0.000308591, 0.000308745", \
            "0.00045436, 0.000454341, 0.000454296, 0.00045423, 0.000454169" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0164289, 0.0164318, 0.0164343, 0.0164357, 0.0164364", \
            "0.016349, 0.0163519, 0.0163551, 0.0163571, 0.0163582", \
            "0.016268, 0.016269, 0.0162707, 0.0162722, 0.0162733", \
            "0.0162496, 0.0162497, 0.0162499, 0.0162503, 0.0162508", \
            "0.0164314, 0.0164314, 0.0164314, 0.0164314, 0.0164315" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.234724, 0.230176, 0.223791, 0.216904, 0.210177", \
            "0.234098, 0.229548, 0.223178, 0.216311, 0.209605", \
            "0.231904, 0.227356, 0.221023, 0.214234, 0.207641", \
            "0.228323, 0.223815, 0.217578, 0.210951, 0.204597", \
            "0.233458, 0.229003, 0.222868, 0.216339, 0.210017" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.226523, 0.223941, 0.220753, 0.218612, 0.217303", \
            "0.223676, 0.221108, 0.217948, 0.21582, 0.21451", \
            "0.219535, 0.216926, 0.213736, 0.21159, 0.210256", \
            "0.21417, 0.211521, 0.208272, 0.206066, 0.204674", \
            "0.211894, 0.209239, 0.205971, 0.20372, 0.202253" \
          );
        }
      }
    }
  }
}
