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
    cell_leakage_power : 0.000678486;
    leakage_power () {
      when : "!A";
      value : 0.00127946;
    }
    leakage_power () {
      when : "A";
      value : 7.7515e-05;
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
      capacitance : 0.0131609;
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
            "1.08197, 1.13214, 1.23157, 1.39562, 1.84038", \
            "1.10131, 1.15147, 1.25088, 1.41499, 1.85983", \
            "1.1429, 1.19296, 1.29174, 1.45575, 1.90091", \
            "1.27882, 1.32862, 1.42743, 1.59147, 2.03715", \
            "1.68235, 1.73203, 1.83074, 1.99486, 2.44079" \
          );
        }
        rise_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.177253, 0.209559, 0.286349, 0.473159, 1.1076", \
            "0.177207, 0.209478, 0.286332, 0.473108, 1.1076", \
            "0.176905, 0.209158, 0.286093, 0.472976, 1.1076", \
            "0.176183, 0.208562, 0.285511, 0.472659, 1.1076", \
            "0.175744, 0.208091, 0.285207, 0.472436, 1.1076" \
          );
        }
        cell_fall (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "1.52933, 1.56972, 1.65441, 1.80538, 2.17085", \
            "1.53104, 1.57147, 1.65623, 1.8074, 2.17285", \
            "1.5541, 1.59407, 1.67871, 1.82975, 2.1952", \
            "1.65838, 1.6981, 1.78244, 1.93324, 2.29851", \
            "1.92917, 1.96889, 2.05317, 2.20387, 2.56897" \
          );
        }
        fall_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.108406, 0.138928, 0.208657, 0.354817, 0.784255", \
            "0.10839, 0.138941, 0.208624, 0.354842, 0.784265", \
            "0.108463, 0.138903, 0.208635, 0.354856, 0.784261", \
            "0.108574, 0.138996, 0.208754, 0.35488, 0.784269", \
            "0.108618, 0.13915, 0.20877, 0.354913, 0.784299" \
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
            "0.000541184, 0.000542936, 0.000543452, 0.000543908, 0.000543138", \
            "0.000479111, 0.000479371, 0.000480804, 0.000481273, 0.000481717", \
            "0.000391122, 0.000391066, 0.000391347, 0.000391736, 0.000392082", \
            "0.000280775, 0.000280964, 0.000280723, 0.000280732, 0.000280804", \
            "0.000198236, 0.000198245, 0.000198255, 0.000198265, 0.000198261" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0162252, 0.0162286, 0.0162302, 0.0162308, 0.0162323", \
            "0.0161197, 0.0161213, 0.0161215, 0.0161249, 0.0161258", \
            "0.0160327, 0.0160331, 0.0160352, 0.0160363, 0.0160371", \
            "0.0159594, 0.0159595, 0.015959, 0.0159594, 0.0159599", \
            "0.0159112, 0.0159116, 0.0159108, 0.0159109, 0.0159111" \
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
            "0.274556, 0.270929, 0.265769, 0.258929, 0.250195", \
            "0.273421, 0.269787, 0.26462, 0.25779, 0.249095", \
            "0.270209, 0.266573, 0.261289, 0.254478, 0.245922", \
            "0.2659, 0.262239, 0.257015, 0.250291, 0.241978", \
            "0.273356, 0.269702, 0.264499, 0.257845, 0.249602" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.260254, 0.258209, 0.256006, 0.254692, 0.254227", \
            "0.256548, 0.254501, 0.252318, 0.251036, 0.250551", \
            "0.251645, 0.249514, 0.247302, 0.245994, 0.245501", \
            "0.245918, 0.24374, 0.241453, 0.240089, 0.239544", \
            "0.243919, 0.241736, 0.239434, 0.238043, 0.237442" \
          );
        }
      }
    }
  }
}
