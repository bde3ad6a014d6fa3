library (pinch_shift_slow_1p08V_3p0V_m40C) {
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
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VDDH, 3);
  voltage_map (VSS, 0);
  operating_conditions (pinch_shift_slow_1p08V_3p0V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.08;
  }
  default_operating_conditions : pinch_shift_slow_1p08V_3p0V_m40C;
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
    cell_leakage_power : 0.000687051;
    leakage_power () {
      when : "!A";
      value : 0.00130941;
    }
    leakage_power () {
      when : "A";
      value : 6.46897e-05;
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
      capacitance : 0.0116806;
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
            "1.12894, 1.18848, 1.29584, 1.46293, 1.87911", \
            "1.15225, 1.21206, 1.31937, 1.48642, 1.9026", \
            "1.1986, 1.25845, 1.36509, 1.53197, 1.9483", \
            "1.33903, 1.3987, 1.50567, 1.67265, 2.08938", \
            "1.74868, 1.80828, 1.91526, 2.08233, 2.49928" \
          );
        }
        rise_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.166148, 0.201148, 0.278924, 0.446628, 1.02337", \
            "0.166163, 0.20122, 0.278901, 0.446659, 1.02338", \
            "0.166029, 0.201081, 0.278843, 0.446545, 1.02337", \
            "0.165737, 0.20075, 0.278582, 0.446386, 1.02334", \
            "0.165469, 0.200688, 0.278442, 0.446268, 1.02332" \
          );
        }
        cell_fall (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "1.45103, 1.49515, 1.5833, 1.73605, 2.10136", \
            "1.45818, 1.50233, 1.59049, 1.74353, 2.10885", \
            "1.48823, 1.53215, 1.62023, 1.77313, 2.13846", \
            "1.6, 1.6438, 1.73168, 1.88446, 2.24971", \
            "1.87301, 1.91681, 2.00466, 2.15739, 2.52254" \
          );
        }
        fall_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.089292, 0.12293, 0.194863, 0.341027, 0.767593", \
            "0.0893604, 0.122937, 0.194896, 0.341019, 0.767585", \
            "0.0893984, 0.122842, 0.194892, 0.340999, 0.767597", \
            "0.0894032, 0.122877, 0.194908, 0.341016, 0.767604", \
            "0.0893966, 0.122991, 0.195008, 0.341097, 0.767607" \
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
            "-0.000717024, -0.00071626, -0.000716095, -0.000715998, -0.000715905", \
            "-0.000810869, -0.000810887, -0.00081089, -0.000809759, -0.000809705", \
            "-0.000940801, -0.00094081, -0.000940514, -0.000940356, -0.000940187", \
            "-0.00109485, -0.00109465, -0.00109493, -0.001095, -0.00109496", \
            "-0.00120529, -0.00120528, -0.00120527, -0.00120527, -0.00120527" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0145937, 0.0145965, 0.0145959, 0.0145971, 0.0145976", \
            "0.0144439, 0.0144431, 0.0144465, 0.0144481, 0.0144467", \
            "0.0143143, 0.0143164, 0.0143161, 0.0143171, 0.0143174", \
            "0.014212, 0.0142131, 0.0142123, 0.0142125, 0.0142127", \
            "0.0141456, 0.0141473, 0.014146, 0.0141463, 0.0141464" \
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
            "0.303916, 0.298199, 0.291193, 0.282786, 0.271625", \
            "0.303697, 0.298043, 0.291017, 0.282591, 0.271424", \
            "0.301612, 0.295978, 0.288809, 0.280369, 0.26929", \
            "0.298318, 0.292659, 0.285604, 0.277242, 0.266366", \
            "0.307027, 0.301374, 0.294335, 0.286022, 0.275224" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.25093, 0.24848, 0.245873, 0.244194, 0.243495", \
            "0.248456, 0.24601, 0.243403, 0.241776, 0.241071", \
            "0.24508, 0.242591, 0.239973, 0.238317, 0.237613", \
            "0.240946, 0.238423, 0.235763, 0.234076, 0.233351", \
            "0.240735, 0.238213, 0.235542, 0.233842, 0.233085" \
          );
        }
      }
    }
  }
}
