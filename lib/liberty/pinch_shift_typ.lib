library (pinch_shift_typ) {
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
  nom_temperature : 27;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (pinch_shift_typ) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : pinch_shift_typ;
  lu_table_template (pinch_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.4, 1");
    index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
  }
  cell (lsup_xc_1) {
    area : 54.432;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 0.028197;
    leakage_power () {
      value : 0.028197;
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
      capacitance : 0.007814;
      max_transition : 1;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      input_voltage_range (1.08, 1.32);
      level_shifter_data_pin : true;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.08;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      output_signal_level : VDDH;
      output_voltage_range (2.97, 3.63);
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.402834, 0.434681, 0.504178, 0.644527, 1.03882", \
            "0.422149, 0.453954, 0.523406, 0.663824, 1.0582", \
            "0.467536, 0.499217, 0.568505, 0.709049, 1.10364", \
            "0.615533, 0.647064, 0.716117, 0.856691, 1.25155", \
            "1.00728, 1.03821, 1.10623, 1.24599, 1.64013" \
          );
        }
        rise_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.132709, 0.158486, 0.228285, 0.41207, 0.97412", \
            "0.132367, 0.158156, 0.228046, 0.411991, 0.974118", \
            "0.131356, 0.157187, 0.227379, 0.411782, 0.974114", \
            "0.130253, 0.156147, 0.226714, 0.411591, 0.97411", \
            "0.127485, 0.153696, 0.225376, 0.411322, 0.974105" \
          );
        }
        cell_fall (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.649713, 0.679921, 0.74833, 0.87742, 1.20212", \
            "0.660493, 0.690708, 0.759143, 0.888269, 1.21301", \
            "0.692846, 0.722996, 0.791357, 0.92046, 1.24524", \
            "0.777877, 0.807974, 0.876223, 1.00522, 1.33003", \
            "0.915057, 0.945127, 1.0133, 1.14222, 1.4671" \
          );
        }
        fall_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.111407, 0.136508, 0.198548, 0.336531, 0.744545", \
            "0.111406, 0.136513, 0.198555, 0.336537, 0.744546", \
            "0.111413, 0.13652, 0.198565, 0.336544, 0.744547", \
            "0.111418, 0.136529, 0.198582, 0.336556, 0.744546", \
            "0.111814, 0.136871, 0.198856, 0.336721, 0.744574" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (scalar) { values ("0.200803"); }
        fall_power (scalar) { values ("0.200803"); }
      }
    }
  }
}
