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
    cell_leakage_power : 0.000678492;
    leakage_power () {
      when : "!A";
      value : 0.00127946;
    }
    leakage_power () {
      when : "A";
      value : 7.75283e-05;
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
      capacitance : 0.0131646;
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
            "1.08175, 1.13206, 1.23136, 1.3953, 1.84003", \
            "1.10159, 1.15176, 1.25102, 1.41505, 1.85991", \
            "1.14262, 1.19261, 1.29165, 1.45567, 1.90084", \
            "1.27884, 1.32863, 1.42745, 1.59148, 2.03716", \
            "1.68235, 1.73203, 1.83075, 1.99488, 2.4408" \
          );
        }
        rise_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.177224, 0.209568, 0.286409, 0.473177, 1.1076", \
            "0.177243, 0.209538, 0.286305, 0.473119, 1.1076", \
            "0.176881, 0.209245, 0.286059, 0.472956, 1.1076", \
            "0.176213, 0.208624, 0.285564, 0.47265, 1.1076", \
            "0.175734, 0.208154, 0.285151, 0.472432, 1.1076" \
          );
        }
        cell_fall (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "1.52737, 1.56758, 1.65228, 1.80327, 2.16873", \
            "1.5313, 1.57158, 1.65642, 1.80753, 2.17304", \
            "1.55416, 1.59411, 1.67874, 1.82978, 2.19524", \
            "1.6584, 1.69815, 1.78246, 1.93326, 2.29854", \
            "1.92918, 1.9689, 2.05317, 2.20388, 2.56898" \
          );
        }
        fall_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.108443, 0.138925, 0.208647, 0.354825, 0.78425", \
            "0.108363, 0.138946, 0.20864, 0.354845, 0.784255", \
            "0.108372, 0.138939, 0.208689, 0.354853, 0.784257", \
            "0.108422, 0.139019, 0.208694, 0.354854, 0.784271", \
            "0.108636, 0.139094, 0.208792, 0.3549, 0.784284" \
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
            "0.000529172, 0.000530482, 0.000531673, 0.000532315, 0.000532651", \
            "0.000476081, 0.000476663, 0.000477447, 0.000478043, 0.000478429", \
            "0.000391485, 0.000391625, 0.00039189, 0.000392231, 0.000392562", \
            "0.000280706, 0.000280713, 0.000280712, 0.000280724, 0.000280799", \
            "0.000198248, 0.000198257, 0.000198265, 0.000198268, 0.000198264" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0161692, 0.0161717, 0.016174, 0.0161751, 0.0161758", \
            "0.0161102, 0.0161125, 0.0161151, 0.0161167, 0.0161177", \
            "0.0160342, 0.0160349, 0.0160361, 0.0160374, 0.0160383", \
            "0.0159598, 0.01596, 0.0159602, 0.0159606, 0.015961", \
            "0.0159107, 0.0159108, 0.0159108, 0.0159109, 0.0159111" \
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
            "0.274836, 0.271249, 0.266061, 0.259188, 0.250441", \
            "0.273554, 0.269935, 0.264744, 0.257901, 0.249204", \
            "0.270143, 0.266489, 0.261264, 0.254458, 0.245905", \
            "0.265901, 0.262239, 0.257016, 0.250293, 0.241979", \
            "0.273358, 0.269704, 0.264502, 0.257848, 0.249605" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.260109, 0.258038, 0.255836, 0.254526, 0.254056", \
            "0.256632, 0.254567, 0.252393, 0.251104, 0.250636", \
            "0.251646, 0.24952, 0.247304, 0.245996, 0.245505", \
            "0.245914, 0.24374, 0.241456, 0.240093, 0.239548", \
            "0.243912, 0.241733, 0.239434, 0.238044, 0.237443" \
          );
        }
      }
    }
  }
}
