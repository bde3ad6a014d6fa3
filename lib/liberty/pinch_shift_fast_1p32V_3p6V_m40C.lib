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
    cell_leakage_power : 0.0318867;
    leakage_power () {
      when : "!A";
      value : 0.0417276;
    }
    leakage_power () {
      when : "A";
      value : 0.0220458;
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
      capacitance : 0.0140955;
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
            "0.207076, 0.229976, 0.279062, 0.376269, 0.648321", \
            "0.225283, 0.248152, 0.297169, 0.394353, 0.666432", \
            "0.27066, 0.293413, 0.342189, 0.439204, 0.711317", \
            "0.415073, 0.43741, 0.485209, 0.581078, 0.852368", \
            "0.76316, 0.786032, 0.833238, 0.925802, 1.19263" \
          );
        }
        rise_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0666546, 0.0855998, 0.133633, 0.259844, 0.641771", \
            "0.0665022, 0.0854924, 0.133476, 0.259807, 0.641772", \
            "0.0660587, 0.0850272, 0.133222, 0.259727, 0.641778", \
            "0.0650559, 0.0841584, 0.132799, 0.259684, 0.641791", \
            "0.074885, 0.0924583, 0.137459, 0.260756, 0.641823" \
          );
        }
        cell_fall (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.467817, 0.492806, 0.546491, 0.645452, 0.893236", \
            "0.476463, 0.501324, 0.55488, 0.653745, 0.901489", \
            "0.506734, 0.53156, 0.58503, 0.683785, 0.93146", \
            "0.580054, 0.604864, 0.658291, 0.756964, 1.00455", \
            "0.690584, 0.715524, 0.769179, 0.868213, 1.11585" \
          );
        }
        fall_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0719899, 0.0916744, 0.138409, 0.241195, 0.548564", \
            "0.0719606, 0.0916608, 0.138414, 0.241231, 0.548573", \
            "0.0720282, 0.0917108, 0.138472, 0.241257, 0.548582", \
            "0.07203, 0.0917424, 0.138489, 0.241305, 0.548588", \
            "0.0729054, 0.0925826, 0.139502, 0.242283, 0.548879" \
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
            "0.000502157, 0.000504442, 0.000506921, 0.000508481, 0.000509382", \
            "0.00036471, 0.000365019, 0.000365783, 0.000366703, 0.00036747", \
            "0.000377999, 0.000377809, 0.000377535, 0.000377474, 0.000377672", \
            "0.00108069, 0.00108058, 0.00108032, 0.00107997, 0.00107966", \
            "0.00379209, 0.00379265, 0.003793, 0.00379285, 0.00379254" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0254512, 0.0254568, 0.0254626, 0.0254662, 0.0254683", \
            "0.0253595, 0.0253605, 0.0253626, 0.0253648, 0.0253664", \
            "0.0255166, 0.0255166, 0.0255168, 0.0255172, 0.0255178", \
            "0.0264591, 0.0264591, 0.026459, 0.0264589, 0.0264589", \
            "0.0294514, 0.0294517, 0.0294508, 0.0294509, 0.0294508" \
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
            "0.229998, 0.227057, 0.224642, 0.2238, 0.223966", \
            "0.229307, 0.226357, 0.223917, 0.223066, 0.223257", \
            "0.231861, 0.228935, 0.226395, 0.225378, 0.225599", \
            "0.258987, 0.256014, 0.252794, 0.250426, 0.249628", \
            "0.343567, 0.339459, 0.333754, 0.327348, 0.321224" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.267102, 0.262602, 0.257246, 0.253477, 0.250409", \
            "0.260555, 0.255954, 0.250489, 0.24661, 0.24349", \
            "0.256069, 0.251437, 0.245895, 0.241903, 0.238712", \
            "0.257484, 0.252844, 0.247263, 0.24317, 0.239883", \
            "0.263986, 0.25925, 0.25345, 0.249114, 0.245628" \
          );
        }
      }
    }
  }
}
