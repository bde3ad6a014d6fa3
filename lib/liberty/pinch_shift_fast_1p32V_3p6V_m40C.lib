library (pinch_shift_fast_1p32V_3p6V_m40C) {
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
  nom_voltage : 1.32;
  voltage_map (VDD, 1.32);
  voltage_map (VDDH, 3.6);
  voltage_map (VSS, 0);
  operating_conditions (pinch_shift_fast_1p32V_3p6V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : pinch_shift_fast_1p32V_3p6V_m40C;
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
    cell_leakage_power : 0.0319046;
    leakage_power () {
      when : "!A";
      value : 0.041778;
    }
    leakage_power () {
      when : "A";
      value : 0.0220312;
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
      capacitance : 0.0121353;
      max_transition : 1;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      input_voltage_range (1.32, 1.32);
      level_shifter_data_pin : true;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.08;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      output_signal_level : VDDH;
      output_voltage_range (3.6, 3.6);
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.173343, 0.198647, 0.24874, 0.34303, 0.603403", \
            "0.191989, 0.217255, 0.267273, 0.36153, 0.621923", \
            "0.238549, 0.263693, 0.313433, 0.407515, 0.66793", \
            "0.384677, 0.409176, 0.457713, 0.550548, 0.810084", \
            "0.726327, 0.752766, 0.801944, 0.89194, 1.14723" \
          );
        }
        rise_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0519273, 0.0717374, 0.118378, 0.236706, 0.597748", \
            "0.0517312, 0.0715618, 0.118243, 0.236661, 0.597745", \
            "0.0513944, 0.0711784, 0.117921, 0.23652, 0.597748", \
            "0.0504181, 0.0702798, 0.117413, 0.236437, 0.597749", \
            "0.0622415, 0.0807608, 0.123692, 0.238031, 0.597761" \
          );
        }
        cell_fall (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.413939, 0.441019, 0.49564, 0.593934, 0.839885", \
            "0.42471, 0.451724, 0.50626, 0.604473, 0.850429", \
            "0.455893, 0.482906, 0.537377, 0.635536, 0.881463", \
            "0.5255, 0.552503, 0.606976, 0.705089, 0.950977", \
            "0.629851, 0.656896, 0.711499, 0.809813, 1.05584" \
          );
        }
        fall_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0555864, 0.0771827, 0.124609, 0.227061, 0.53358", \
            "0.0556106, 0.0771707, 0.124622, 0.227075, 0.533592", \
            "0.0555997, 0.0771603, 0.12463, 0.227097, 0.533592", \
            "0.0556703, 0.0772375, 0.124688, 0.227124, 0.533596", \
            "0.0560986, 0.077711, 0.125259, 0.227714, 0.533841" \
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
            "-0.000532391, -0.000531764, -0.000531503, -0.000531291, -0.000531065", \
            "-0.0006908, -0.000690689, -0.000690193, -0.000689457, -0.000689164", \
            "-0.00066059, -0.00066025, -0.000660776, -0.000660815, -0.000660789", \
            "9.78945e-05, 9.84288e-05, 9.83925e-05, 9.82645e-05, 9.82144e-05", \
            "0.00291863, 0.00291919, 0.00291915, 0.002919, 0.00291888" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.02175, 0.0217512, 0.0217548, 0.0217551, 0.0217567", \
            "0.0216232, 0.0216245, 0.0216251, 0.0216245, 0.0216244", \
            "0.0218199, 0.021818, 0.021819, 0.0218188, 0.0218187", \
            "0.0228253, 0.0228247, 0.0228244, 0.0228248, 0.0228245", \
            "0.0259184, 0.0259183, 0.0259175, 0.0259174, 0.0259174" \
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
            "0.216632, 0.212613, 0.209412, 0.207732, 0.206808", \
            "0.216605, 0.2126, 0.209389, 0.207701, 0.206799", \
            "0.22036, 0.216411, 0.213136, 0.211325, 0.210446", \
            "0.249955, 0.245951, 0.241946, 0.238741, 0.236729", \
            "0.336387, 0.331118, 0.324497, 0.317208, 0.309849" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.234864, 0.229929, 0.224126, 0.219757, 0.215826", \
            "0.230303, 0.225307, 0.219434, 0.214979, 0.211043", \
            "0.227428, 0.222408, 0.216494, 0.211981, 0.208015", \
            "0.230131, 0.225111, 0.219171, 0.214599, 0.210594", \
            "0.237928, 0.232862, 0.226799, 0.222097, 0.218008" \
          );
        }
      }
    }
  }
}
