library (pinch_shift_slow_125) {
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
  nom_temperature : 125;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (pinch_shift_slow_125) {
    process : 1;
    temperature : 125;
    voltage : 1.2;
  }
  default_operating_conditions : pinch_shift_slow_125;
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
    cell_leakage_power : 0.327316;
    leakage_power () {
      value : 0.327316;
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
      capacitance : 0.007589;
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
            "0.599102, 0.647029, 0.751408, 0.955125, 1.52441", \
            "0.618695, 0.666588, 0.770933, 0.974705, 1.54405", \
            "0.662377, 0.710107, 0.814231, 1.01811, 1.5877", \
            "0.801555, 0.849048, 0.952815, 1.15679, 1.72679", \
            "1.1798, 1.22682, 1.32975, 1.53323, 2.1031" \
          );
        }
        rise_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.205451, 0.244541, 0.345763, 0.610912, 1.43468", \
            "0.205163, 0.244261, 0.345545, 0.610822, 1.43468", \
            "0.203878, 0.243016, 0.344627, 0.610473, 1.43467", \
            "0.202064, 0.241277, 0.343395, 0.610021, 1.43466", \
            "0.199321, 0.238752, 0.341834, 0.609584, 1.43465" \
          );
        }
        cell_fall (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.954389, 0.997058, 1.09312, 1.27238, 1.71171", \
            "0.964281, 1.007, 1.10313, 1.28245, 1.72185", \
            "0.994294, 1.03696, 1.13306, 1.31241, 1.75187", \
            "1.08034, 1.1229, 1.21884, 1.3981, 1.8376", \
            "1.2308, 1.2733, 1.3691, 1.54819, 1.98773" \
          );
        }
        fall_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.162472, 0.197685, 0.284148, 0.472555, 1.02099", \
            "0.162476, 0.19769, 0.284155, 0.472563, 1.02099", \
            "0.162481, 0.197697, 0.284167, 0.47257, 1.02099", \
            "0.162489, 0.197708, 0.284185, 0.47258, 1.02099", \
            "0.16251, 0.197746, 0.284259, 0.472651, 1.02099" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (scalar) { values ("0.201802"); }
        fall_power (scalar) { values ("0.201802"); }
      }
    }
  }
}
