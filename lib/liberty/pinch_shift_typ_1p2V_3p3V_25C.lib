library (pinch_shift_typ_1p2V_3p3V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (pinch_shift_typ_1p2V_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : pinch_shift_typ_1p2V_3p3V_25C;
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
    cell_leakage_power : 0.0260283;
    leakage_power () {
      when : "!A";
      value : 0.0207875;
    }
    leakage_power () {
      when : "A";
      value : 0.0312691;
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
      capacitance : 0.0122225;
      max_transition : 1;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      input_voltage_range (1.2, 1.2);
      level_shifter_data_pin : true;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.08;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      output_signal_level : VDDH;
      output_voltage_range (3.3, 3.3);
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.393226, 0.440168, 0.528829, 0.674425, 1.05049", \
            "0.413201, 0.460153, 0.54877, 0.694367, 1.07046", \
            "0.459612, 0.506343, 0.594663, 0.740087, 1.11627", \
            "0.607084, 0.653507, 0.741355, 0.886344, 1.26252", \
            "1.00111, 1.04665, 1.13299, 1.27641, 1.65133" \
          );
        }
        rise_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.118389, 0.151521, 0.219939, 0.373744, 0.887865", \
            "0.118354, 0.151433, 0.219865, 0.373677, 0.887864", \
            "0.117448, 0.150505, 0.219025, 0.37329, 0.887838", \
            "0.116044, 0.149004, 0.217775, 0.372728, 0.887798", \
            "0.112569, 0.145572, 0.215062, 0.371802, 0.887774" \
          );
        }
        cell_fall (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.775492, 0.814333, 0.89238, 1.02923, 1.35709", \
            "0.784282, 0.823106, 0.901051, 1.03789, 1.3658", \
            "0.815482, 0.854192, 0.932034, 1.0688, 1.39666", \
            "0.907077, 0.945769, 1.02356, 1.16025, 1.48805", \
            "1.06496, 1.10365, 1.18143, 1.31806, 1.64576" \
          );
        }
        fall_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0842304, 0.114524, 0.180114, 0.316301, 0.715239", \
            "0.0843237, 0.114513, 0.180112, 0.316329, 0.715244", \
            "0.0843354, 0.114531, 0.18013, 0.316335, 0.71525", \
            "0.0844657, 0.114555, 0.180127, 0.316361, 0.715259", \
            "0.0846144, 0.114718, 0.18024, 0.316426, 0.71528" \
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
            "-0.00101773, -0.00101655, -0.00101623, -0.00101539, -0.0010151", \
            "-0.00119814, -0.00119789, -0.00119766, -0.00119569, -0.00119562", \
            "-0.00136483, -0.00136497, -0.00136488, -0.0013647, -0.00136449", \
            "-0.0013448, -0.00134479, -0.00134485, -0.0013449, -0.00134489", \
            "-0.000723286, -0.000723289, -0.000723318, -0.000723368, -0.000723425" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0185657, 0.0185683, 0.0185743, 0.018576, 0.0185756", \
            "0.0183341, 0.018336, 0.018339, 0.0183405, 0.0183416", \
            "0.0182415, 0.0182418, 0.018242, 0.0182425, 0.0182429", \
            "0.0183921, 0.0183917, 0.0183917, 0.0183917, 0.0183919", \
            "0.0191415, 0.0191409, 0.0191407, 0.0191406, 0.0191406" \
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
            "0.243165, 0.236868, 0.229743, 0.224265, 0.220182", \
            "0.242807, 0.236518, 0.229383, 0.223916, 0.219854", \
            "0.241714, 0.235471, 0.228406, 0.223008, 0.219031", \
            "0.247772, 0.241624, 0.234668, 0.229233, 0.225269", \
            "0.281178, 0.27523, 0.268358, 0.262407, 0.257501" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.232409, 0.22871, 0.22446, 0.221701, 0.219951", \
            "0.229234, 0.225509, 0.221237, 0.218469, 0.216726", \
            "0.225673, 0.221905, 0.217583, 0.214777, 0.213011", \
            "0.223983, 0.220204, 0.215861, 0.213014, 0.211203", \
            "0.227632, 0.223846, 0.219482, 0.216581, 0.2147" \
          );
        }
      }
    }
  }
}
