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
      capacitance : 0.0133694;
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
            "1.12073, 1.19313, 1.33458, 1.56583, 2.16957", \
            "1.13905, 1.21153, 1.35305, 1.58433, 2.18811", \
            "1.17825, 1.25053, 1.39177, 1.62307, 2.22719", \
            "1.30197, 1.37384, 1.51469, 1.7459, 2.35069", \
            "1.67326, 1.7448, 1.88526, 2.1163, 2.72129" \
          );
        }
        rise_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.275425, 0.3201, 0.420433, 0.659141, 1.50123", \
            "0.275241, 0.319948, 0.420318, 0.659062, 1.50123", \
            "0.274153, 0.318838, 0.419346, 0.658568, 1.50121", \
            "0.27106, 0.315953, 0.416913, 0.657204, 1.50115", \
            "0.268, 0.313099, 0.414462, 0.65606, 1.50111" \
          );
        }
        cell_fall (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "1.72696, 1.78198, 1.89678, 2.1001, 2.57933", \
            "1.72655, 1.78157, 1.89662, 2.10008, 2.57927", \
            "1.74223, 1.79702, 1.91187, 2.11524, 2.59442", \
            "1.82316, 1.87769, 1.99219, 2.19528, 2.67424", \
            "2.02591, 2.08043, 2.19482, 2.39771, 2.87641" \
          );
        }
        fall_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.161247, 0.20371, 0.300772, 0.502227, 1.08308", \
            "0.161249, 0.203716, 0.30082, 0.502245, 1.08308", \
            "0.161233, 0.203794, 0.300836, 0.502288, 1.08311", \
            "0.161354, 0.203864, 0.300876, 0.50233, 1.08313", \
            "0.161344, 0.20399, 0.300991, 0.502392, 1.08316" \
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
            "0.000541213, 0.00054294, 0.000543988, 0.000544528, 0.000544821", \
            "0.000462653, 0.000465011, 0.000466103, 0.000466989, 0.000467549", \
            "0.000370543, 0.000370754, 0.000371239, 0.000371817, 0.000372307", \
            "0.000308712, 0.000308696, 0.000308628, 0.000308651, 0.000308805", \
            "0.000454173, 0.000454158, 0.000454115, 0.00045405, 0.000453989" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0164642, 0.0164695, 0.0164701, 0.0164716, 0.0164741", \
            "0.016349, 0.0163512, 0.0163557, 0.0163571, 0.0163594", \
            "0.0162658, 0.0162668, 0.0162693, 0.016271, 0.0162721", \
            "0.0162498, 0.0162498, 0.01625, 0.0162505, 0.016251", \
            "0.0164316, 0.0164316, 0.0164316, 0.0164317, 0.0164318" \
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
            "0.234717, 0.23015, 0.223778, 0.216895, 0.210169", \
            "0.234064, 0.229514, 0.223156, 0.21629, 0.209584", \
            "0.2319, 0.227353, 0.221016, 0.214226, 0.207633", \
            "0.228322, 0.223815, 0.217577, 0.21095, 0.204596", \
            "0.233457, 0.229002, 0.222867, 0.216338, 0.210016" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.226432, 0.223866, 0.220672, 0.218539, 0.217237", \
            "0.223636, 0.221067, 0.217905, 0.215781, 0.21447", \
            "0.219527, 0.216919, 0.213732, 0.211586, 0.210253", \
            "0.214169, 0.211521, 0.208271, 0.206065, 0.204673", \
            "0.211895, 0.20924, 0.205971, 0.20372, 0.202253" \
          );
        }
      }
    }
  }
}
