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
      capacitance : 0.0136749;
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
            "0.42547, 0.464986, 0.545515, 0.687945, 1.0807", \
            "0.444607, 0.484047, 0.564502, 0.706925, 1.09973", \
            "0.488869, 0.52811, 0.608277, 0.750579, 1.14353", \
            "0.633629, 0.672585, 0.752293, 0.894215, 1.28714", \
            "1.0252, 1.06355, 1.14211, 1.28278, 1.67434" \
          );
        }
        rise_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.127891, 0.156774, 0.222812, 0.392103, 0.944588", \
            "0.127558, 0.156441, 0.222568, 0.392012, 0.944592", \
            "0.126516, 0.15542, 0.221647, 0.391638, 0.944593", \
            "0.124935, 0.153875, 0.220399, 0.391183, 0.944601", \
            "0.121973, 0.151081, 0.218353, 0.390664, 0.944614" \
          );
        }
        cell_fall (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.8137, 0.849054, 0.923971, 1.059, 1.38668", \
            "0.820077, 0.855336, 0.930198, 1.06521, 1.39288", \
            "0.848204, 0.883319, 0.958003, 1.09287, 1.42047", \
            "0.938244, 0.973315, 1.04792, 1.18264, 1.51012", \
            "1.10471, 1.13976, 1.21433, 1.34894, 1.67628" \
          );
        }
        fall_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.100566, 0.12807, 0.192134, 0.328835, 0.730536", \
            "0.100578, 0.128071, 0.192165, 0.328856, 0.730555", \
            "0.100599, 0.128131, 0.192181, 0.328888, 0.730557", \
            "0.100655, 0.128135, 0.192253, 0.328938, 0.730583", \
            "0.100851, 0.128233, 0.192331, 0.329015, 0.730597" \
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
            "0.00053788, 0.000540026, 0.000542045, 0.000543187, 0.00054381", \
            "0.000430033, 0.000430773, 0.000431919, 0.000432895, 0.00043357", \
            "0.000322824, 0.000322851, 0.000323004, 0.000323363, 0.000323804", \
            "0.000379156, 0.000379119, 0.000379026, 0.000378923, 0.000378912", \
            "0.00100002, 0.001, 0.000999945, 0.000999853, 0.000999739" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0205699, 0.0205746, 0.020579, 0.0205815, 0.0205829", \
            "0.0204546, 0.020457, 0.0204603, 0.0204629, 0.0204644", \
            "0.0204012, 0.0204015, 0.0204022, 0.0204033, 0.0204043", \
            "0.0205608, 0.0205608, 0.0205609, 0.020561, 0.0205613", \
            "0.0212952, 0.0212952, 0.0212951, 0.0212951, 0.0212951" \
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
            "0.224852, 0.220979, 0.216586, 0.21321, 0.211117", \
            "0.223671, 0.219792, 0.215414, 0.212068, 0.21001", \
            "0.22151, 0.217665, 0.213336, 0.21004, 0.20807", \
            "0.226085, 0.222317, 0.218037, 0.214627, 0.212618", \
            "0.257894, 0.25426, 0.249917, 0.245865, 0.242803" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.238623, 0.235392, 0.231665, 0.229271, 0.227531", \
            "0.234082, 0.230814, 0.227064, 0.224641, 0.222879", \
            "0.229256, 0.225929, 0.222102, 0.219601, 0.217789", \
            "0.226053, 0.22271, 0.218841, 0.216258, 0.214367", \
            "0.228967, 0.225614, 0.221708, 0.219042, 0.217056" \
          );
        }
      }
    }
  }
}
