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
      value : 0.0417277;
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
      capacitance : 0.014097;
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
            "0.207464, 0.230369, 0.279455, 0.376658, 0.648721", \
            "0.225369, 0.248233, 0.297255, 0.394445, 0.666524", \
            "0.270672, 0.293427, 0.342201, 0.439216, 0.711329", \
            "0.415089, 0.437416, 0.485207, 0.581074, 0.852365", \
            "0.763152, 0.786038, 0.833225, 0.925783, 1.19262" \
          );
        }
        rise_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0666393, 0.0856064, 0.133607, 0.259853, 0.641767", \
            "0.0665228, 0.0854462, 0.133532, 0.259817, 0.641775", \
            "0.0659986, 0.08506, 0.133213, 0.259726, 0.641781", \
            "0.0651034, 0.084116, 0.13273, 0.259675, 0.641784", \
            "0.074901, 0.0923833, 0.137447, 0.260745, 0.641826" \
          );
        }
        cell_fall (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.46788, 0.492878, 0.54657, 0.645512, 0.893309", \
            "0.476465, 0.501322, 0.554881, 0.653753, 0.901491", \
            "0.506745, 0.531569, 0.585033, 0.683795, 0.931471", \
            "0.580041, 0.604866, 0.658293, 0.756965, 1.00455", \
            "0.690575, 0.71552, 0.769174, 0.868214, 1.11585" \
          );
        }
        fall_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0719305, 0.0916386, 0.138425, 0.241207, 0.548558", \
            "0.0719698, 0.0916541, 0.138444, 0.241228, 0.54857", \
            "0.0720208, 0.0917084, 0.138447, 0.241252, 0.548579", \
            "0.0720066, 0.0917341, 0.138512, 0.241292, 0.548587", \
            "0.0729067, 0.0925804, 0.139515, 0.242284, 0.548888" \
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
            "0.000512059, 0.00051365, 0.000515396, 0.00051668, 0.000517443", \
            "0.000364883, 0.000364596, 0.000365246, 0.000366177, 0.000367009", \
            "0.000376818, 0.000376595, 0.000376289, 0.000376204, 0.000376321", \
            "0.00108071, 0.0010806, 0.00108027, 0.00107986, 0.00107957", \
            "0.00379147, 0.00379274, 0.00379265, 0.00379242, 0.00379205" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0255022, 0.0255076, 0.0255122, 0.0255153, 0.0255197", \
            "0.0253605, 0.0253593, 0.0253614, 0.0253636, 0.025365", \
            "0.0255184, 0.0255183, 0.0255182, 0.0255189, 0.0255187", \
            "0.0264595, 0.0264587, 0.0264583, 0.0264581, 0.0264585", \
            "0.0294525, 0.0294518, 0.0294507, 0.0294509, 0.0294507" \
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
            "0.230013, 0.227069, 0.224661, 0.223818, 0.223992", \
            "0.229379, 0.226424, 0.223983, 0.223134, 0.223327", \
            "0.231874, 0.228947, 0.226407, 0.225389, 0.225609", \
            "0.258988, 0.256015, 0.252791, 0.250422, 0.249625", \
            "0.34356, 0.339439, 0.33374, 0.327333, 0.321211" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.266861, 0.262361, 0.257017, 0.253226, 0.250168", \
            "0.26056, 0.25595, 0.250485, 0.246608, 0.243486", \
            "0.256075, 0.251443, 0.245901, 0.241909, 0.238715", \
            "0.257486, 0.252843, 0.247263, 0.243169, 0.239882", \
            "0.263988, 0.259248, 0.253447, 0.249112, 0.245626" \
          );
        }
      }
    }
  }
}
