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
    cell_leakage_power : 0.279509;
    leakage_power () {
      when : "!A";
      value : 0.230366;
    }
    leakage_power () {
      when : "A";
      value : 0.328653;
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
      capacitance : 0.0119119;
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
            "1.05037, 1.13806, 1.2962, 1.53905, 2.12952", \
            "1.07129, 1.15904, 1.31723, 1.56014, 2.15059", \
            "1.11475, 1.20238, 1.3603, 1.60314, 2.19381", \
            "1.24584, 1.33314, 1.49077, 1.73351, 2.3247", \
            "1.62355, 1.71051, 1.86781, 2.1104, 2.70179" \
          );
        }
        rise_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.263041, 0.316667, 0.421758, 0.644551, 1.44239", \
            "0.263064, 0.31669, 0.421774, 0.644578, 1.44239", \
            "0.262226, 0.315813, 0.421079, 0.644147, 1.44234", \
            "0.259616, 0.313341, 0.41893, 0.642896, 1.44221", \
            "0.257057, 0.310817, 0.416828, 0.641772, 1.44211" \
          );
        }
        cell_fall (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "1.65762, 1.71901, 1.83991, 2.04688, 2.52717", \
            "1.6617, 1.72309, 1.84406, 2.05119, 2.53153", \
            "1.68436, 1.74557, 1.86638, 2.07349, 2.55377", \
            "1.77402, 1.83507, 1.95566, 2.16262, 2.6428", \
            "1.97821, 2.03926, 2.15981, 2.36667, 2.84669" \
          );
        }
        fall_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.135236, 0.18236, 0.282314, 0.483485, 1.06018", \
            "0.135212, 0.182397, 0.282383, 0.483486, 1.06018", \
            "0.13531, 0.182461, 0.282356, 0.483505, 1.06019", \
            "0.135376, 0.182462, 0.282436, 0.483526, 1.0602", \
            "0.135513, 0.182532, 0.282477, 0.483565, 1.06021" \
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
            "-0.000726947, -0.000725788, -0.000725317, -0.000724987, -0.000724842", \
            "-0.00084451, -0.000843962, -0.000842092, -0.000841817, -0.000841567", \
            "-0.000984901, -0.000984796, -0.000984526, -0.000984247, -0.000984016", \
            "-0.00108889, -0.00108885, -0.00108889, -0.00108887, -0.00108879", \
            "-0.000958297, -0.000958301, -0.000958321, -0.000958353, -0.000958375" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0148245, 0.0148272, 0.014831, 0.0148286, 0.0148303", \
            "0.0146581, 0.0146579, 0.0146617, 0.0146624, 0.0146638", \
            "0.0145327, 0.0145331, 0.0145331, 0.0145339, 0.0145345", \
            "0.014488, 0.014488, 0.0144881, 0.0144883, 0.0144886", \
            "0.0146663, 0.0146662, 0.0146662, 0.0146662, 0.0146662" \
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
            "0.248988, 0.242531, 0.234002, 0.225509, 0.21712", \
            "0.248844, 0.242392, 0.233867, 0.225376, 0.216985", \
            "0.247468, 0.241031, 0.232511, 0.224073, 0.215769", \
            "0.245285, 0.238898, 0.230491, 0.222207, 0.214121", \
            "0.252068, 0.245735, 0.237439, 0.229266, 0.221246" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.220588, 0.217722, 0.214254, 0.211866, 0.210503", \
            "0.218598, 0.215732, 0.212276, 0.20991, 0.208548", \
            "0.215674, 0.21278, 0.209295, 0.206923, 0.205551", \
            "0.211802, 0.20888, 0.205363, 0.202961, 0.201564", \
            "0.211039, 0.208114, 0.204586, 0.202161, 0.200721" \
          );
        }
      }
    }
  }
}
