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
    cell_leakage_power : 0.0260394;
    leakage_power () {
      when : "!A";
      value : 0.0208069;
    }
    leakage_power () {
      when : "A";
      value : 0.0312719;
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
      capacitance : 0.0117017;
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
            "0.359985, 0.405057, 0.489274, 0.629973, 1.0066", \
            "0.379719, 0.424684, 0.508827, 0.649497, 1.0262", \
            "0.425984, 0.47069, 0.554447, 0.694937, 1.07171", \
            "0.574154, 0.618466, 0.701691, 0.841756, 1.21855", \
            "0.968669, 1.01201, 1.09355, 1.23204, 1.60756" \
          );
        }
        rise_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.102194, 0.134289, 0.201048, 0.360457, 0.884531", \
            "0.101964, 0.134018, 0.200838, 0.360375, 0.884527", \
            "0.100932, 0.132969, 0.199877, 0.359931, 0.884527", \
            "0.0995951, 0.131457, 0.198626, 0.359433, 0.884524", \
            "0.0963645, 0.128371, 0.196179, 0.358713, 0.884521" \
          );
        }
        cell_fall (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.715211, 0.753935, 0.830721, 0.965253, 1.29047", \
            "0.724736, 0.763372, 0.840142, 0.974618, 1.29988", \
            "0.756298, 0.794823, 0.871466, 1.00587, 1.33109", \
            "0.845793, 0.884329, 0.960938, 1.09526, 1.42043", \
            "1.00288, 1.04141, 1.118, 1.25227, 1.57739" \
          );
        }
        fall_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0775265, 0.107666, 0.172903, 0.30907, 0.709652", \
            "0.0775622, 0.107643, 0.172918, 0.309077, 0.709665", \
            "0.0774386, 0.107727, 0.172944, 0.309103, 0.70967", \
            "0.0775573, 0.10777, 0.172954, 0.309126, 0.709682", \
            "0.0777512, 0.1079, 0.173116, 0.309195, 0.709703" \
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
            "-0.000315302, -0.000315151, -0.000314318, -0.000313853, -0.000313635", \
            "-0.00044937, -0.000449172, -0.000447095, -0.000446624, -0.000447124", \
            "-0.000556103, -0.000556326, -0.000556455, -0.000556367, -0.00055626", \
            "-0.000479742, -0.000479705, -0.000479732, -0.000479763, -0.00047976", \
            "0.000183728, 0.000183745, 0.000183742, 0.000183726, 0.000183705" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0175155, 0.0175183, 0.0175193, 0.0175211, 0.0175208", \
            "0.0173516, 0.0173516, 0.0173527, 0.0173528, 0.0173535", \
            "0.0173105, 0.0173081, 0.0173083, 0.0173086, 0.0173088", \
            "0.0174984, 0.0174977, 0.0174976, 0.0174977, 0.0174978", \
            "0.0182812, 0.0182805, 0.0182803, 0.0182802, 0.0182802" \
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
            "0.211779, 0.207185, 0.202372, 0.198599, 0.195722", \
            "0.211123, 0.206513, 0.201711, 0.197947, 0.195116", \
            "0.209741, 0.205178, 0.200442, 0.196749, 0.193984", \
            "0.215998, 0.211517, 0.206851, 0.203096, 0.20034", \
            "0.24991, 0.245577, 0.240824, 0.236398, 0.23266" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.207349, 0.20381, 0.199807, 0.197027, 0.194651", \
            "0.20436, 0.200787, 0.196771, 0.193955, 0.191586", \
            "0.200966, 0.197351, 0.193288, 0.190432, 0.188038", \
            "0.199506, 0.195888, 0.191801, 0.188897, 0.186469", \
            "0.203695, 0.200067, 0.195944, 0.192981, 0.190512" \
          );
        }
      }
    }
  }
}
