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
    cell_leakage_power : 0.00069839;
    leakage_power () {
      when : "!A";
      value : 0.00131749;
    }
    leakage_power () {
      when : "A";
      value : 7.92908e-05;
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
      capacitance : 0.0111596;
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
            "1.01021, 1.06935, 1.1739, 1.33643, 1.7562", \
            "1.03163, 1.09096, 1.1954, 1.35788, 1.77768", \
            "1.07555, 1.13469, 1.23862, 1.40096, 1.82098", \
            "1.2155, 1.27441, 1.37839, 1.54086, 1.96131", \
            "1.62439, 1.68315, 1.78705, 1.94957, 2.37026" \
          );
        }
        rise_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.146552, 0.1818, 0.258181, 0.430637, 1.01946", \
            "0.146608, 0.181806, 0.258178, 0.430594, 1.01946", \
            "0.146228, 0.181474, 0.257904, 0.430461, 1.01946", \
            "0.145802, 0.180965, 0.257519, 0.430183, 1.01944", \
            "0.145207, 0.180649, 0.257218, 0.429963, 1.01945" \
          );
        }
        cell_fall (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "1.31546, 1.35947, 1.44623, 1.59659, 1.95916", \
            "1.32437, 1.36844, 1.45533, 1.60575, 1.96834", \
            "1.35643, 1.40024, 1.487, 1.6374, 1.99999", \
            "1.46972, 1.51341, 1.6, 1.75029, 2.11279", \
            "1.73882, 1.78254, 1.8691, 2.01934, 2.38175" \
          );
        }
        fall_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.082407, 0.115901, 0.18717, 0.333023, 0.761493", \
            "0.0824066, 0.115884, 0.187109, 0.332995, 0.761488", \
            "0.0823552, 0.11591, 0.187191, 0.333048, 0.761501", \
            "0.0824936, 0.11603, 0.187149, 0.333077, 0.761494", \
            "0.0825556, 0.115935, 0.187315, 0.333089, 0.76152" \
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
            "-0.000162164, -0.000162758, -0.000161611, -0.000161526, -0.000161437", \
            "-0.000233191, -0.000233456, -0.000232132, -0.000231927, -0.000231944", \
            "-0.000329662, -0.000329911, -0.000329437, -0.000329243, -0.000329162", \
            "-0.000438416, -0.000438317, -0.000438464, -0.000438515, -0.000438495", \
            "-0.000517456, -0.000517451, -0.000517438, -0.000517426, -0.000517416" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0137173, 0.0137178, 0.0137183, 0.0137191, 0.0137193", \
            "0.0136032, 0.013604, 0.0136039, 0.0136045, 0.0136043", \
            "0.0135139, 0.0135132, 0.0135127, 0.0135138, 0.013514", \
            "0.0134465, 0.0134468, 0.013446, 0.0134461, 0.0134462", \
            "0.0134009, 0.0134014, 0.0134004, 0.0134004, 0.0134004" \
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
            "0.267802, 0.263579, 0.258163, 0.251033, 0.241611", \
            "0.267102, 0.262922, 0.257481, 0.250333, 0.240925", \
            "0.26433, 0.260136, 0.254602, 0.247465, 0.238185", \
            "0.260789, 0.256569, 0.251106, 0.24408, 0.235042", \
            "0.269145, 0.264933, 0.259489, 0.252525, 0.243598" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.221084, 0.218734, 0.216255, 0.21461, 0.213591", \
            "0.218856, 0.216519, 0.214059, 0.212421, 0.211406", \
            "0.215788, 0.213396, 0.210913, 0.209273, 0.208244", \
            "0.212015, 0.209603, 0.207083, 0.20541, 0.204354", \
            "0.212173, 0.209761, 0.207231, 0.205541, 0.204457" \
          );
        }
      }
    }
  }
}
