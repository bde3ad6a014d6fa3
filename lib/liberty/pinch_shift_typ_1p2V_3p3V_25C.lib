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
    cell_leakage_power : 0.0259309;
    leakage_power () {
      when : "!A";
      value : 0.0205846;
    }
    leakage_power () {
      when : "A";
      value : 0.0312771;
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
      capacitance : 0.0136709;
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
            "0.426167, 0.465674, 0.546231, 0.688665, 1.0814", \
            "0.444718, 0.484158, 0.564657, 0.707095, 1.09989", \
            "0.4889, 0.528131, 0.608295, 0.750597, 1.14355", \
            "0.633631, 0.67259, 0.752289, 0.89421, 1.28714", \
            "1.0252, 1.06355, 1.14211, 1.28279, 1.67434" \
          );
        }
        rise_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.127862, 0.156744, 0.222824, 0.392105, 0.944595", \
            "0.127584, 0.15651, 0.222556, 0.392023, 0.944597", \
            "0.126555, 0.155413, 0.221666, 0.391633, 0.9446", \
            "0.124908, 0.153866, 0.220385, 0.391166, 0.944602", \
            "0.121965, 0.151055, 0.218342, 0.390676, 0.944614" \
          );
        }
        cell_fall (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.813902, 0.849272, 0.924135, 1.05923, 1.38687", \
            "0.820032, 0.855281, 0.930176, 1.06518, 1.39284", \
            "0.848209, 0.8833, 0.957985, 1.09285, 1.42045", \
            "0.938244, 0.973314, 1.04792, 1.18264, 1.51012", \
            "1.10469, 1.13977, 1.21432, 1.34894, 1.67628" \
          );
        }
        fall_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.100617, 0.128084, 0.192155, 0.328829, 0.730539", \
            "0.100587, 0.128077, 0.192175, 0.328865, 0.730549", \
            "0.10068, 0.12813, 0.192177, 0.328896, 0.730566", \
            "0.100699, 0.12813, 0.19224, 0.328911, 0.730582", \
            "0.100816, 0.128233, 0.192384, 0.32902, 0.730606" \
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
            "0.000550609, 0.000551887, 0.00055318, 0.000554879, 0.000555537", \
            "0.000430273, 0.000431341, 0.000433176, 0.000433855, 0.000434452", \
            "0.000323404, 0.000323361, 0.000323478, 0.000323817, 0.000324245", \
            "0.000379183, 0.000379172, 0.000379048, 0.000378945, 0.000378933", \
            "0.00100003, 0.00100001, 0.000999947, 0.000999855, 0.000999741" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0206159, 0.0206227, 0.0206236, 0.0206275, 0.0206289", \
            "0.0204521, 0.0204548, 0.0204594, 0.0204615, 0.0204617", \
            "0.0203989, 0.0203992, 0.0203999, 0.0204009, 0.0204019", \
            "0.020561, 0.0205603, 0.0205609, 0.0205611, 0.0205613", \
            "0.0212957, 0.0212952, 0.0212951, 0.0212951, 0.0212951" \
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
            "0.224846, 0.220953, 0.216583, 0.213215, 0.211111", \
            "0.223698, 0.219816, 0.215449, 0.212101, 0.210041", \
            "0.221521, 0.217675, 0.213345, 0.210049, 0.208079", \
            "0.226084, 0.222317, 0.218036, 0.214626, 0.212618", \
            "0.257893, 0.25426, 0.249916, 0.245864, 0.242802" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.238435, 0.235224, 0.231479, 0.229103, 0.227349", \
            "0.23406, 0.230793, 0.227053, 0.224628, 0.222857", \
            "0.229252, 0.225924, 0.222097, 0.219596, 0.217783", \
            "0.226053, 0.222709, 0.218841, 0.216259, 0.214367", \
            "0.22897, 0.225615, 0.221708, 0.219042, 0.217057" \
          );
        }
      }
    }
  }
}
