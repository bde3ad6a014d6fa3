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
    cell_leakage_power : 0.0318847;
    leakage_power () {
      when : "!A";
      value : 0.041749;
    }
    leakage_power () {
      when : "A";
      value : 0.0220205;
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
      capacitance : 0.0126608;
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
            "0.186394, 0.21256, 0.264911, 0.361584, 0.622084", \
            "0.205044, 0.231203, 0.283496, 0.380145, 0.640657", \
            "0.251369, 0.277406, 0.329475, 0.42593, 0.68646", \
            "0.397267, 0.42272, 0.473622, 0.568777, 0.828424", \
            "0.746837, 0.77368, 0.824301, 0.91586, 1.17081" \
          );
        }
        rise_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0585835, 0.0789611, 0.126787, 0.242782, 0.599469", \
            "0.058541, 0.0789755, 0.126726, 0.242749, 0.599464", \
            "0.058122, 0.0785525, 0.126423, 0.242616, 0.599452", \
            "0.0570709, 0.0775387, 0.12576, 0.242418, 0.599427", \
            "0.0686727, 0.0874722, 0.131048, 0.243421, 0.599341" \
          );
        }
        cell_fall (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.449131, 0.476287, 0.531674, 0.6314, 0.878928", \
            "0.459601, 0.486686, 0.54194, 0.641664, 0.889129", \
            "0.491207, 0.518286, 0.573494, 0.673151, 0.920585", \
            "0.561631, 0.588706, 0.64389, 0.743505, 0.990879", \
            "0.664002, 0.691184, 0.74653, 0.846365, 1.0938" \
          );
        }
        fall_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0603669, 0.0818863, 0.129585, 0.231887, 0.5372", \
            "0.0603758, 0.0819142, 0.129581, 0.231879, 0.537201", \
            "0.0604293, 0.0819215, 0.129583, 0.231914, 0.537206", \
            "0.0604778, 0.0819969, 0.129647, 0.231943, 0.537216", \
            "0.0609285, 0.0824859, 0.130235, 0.232525, 0.537402" \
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
            "-0.00140187, -0.00140082, -0.0014, -0.0013995, -0.0013992", \
            "-0.00163358, -0.00163377, -0.00163349, -0.00163245, -0.00163204", \
            "-0.0016774, -0.00167747, -0.00167805, -0.00167812, -0.00167804", \
            "-0.000985811, -0.000985715, -0.000985861, -0.00098606, -0.000986235", \
            "0.0017678, 0.00176801, 0.00176831, 0.00176823, 0.00176795" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0229861, 0.0229881, 0.0229955, 0.0229953, 0.0229992", \
            "0.0227769, 0.022776, 0.022777, 0.0227783, 0.0227794", \
            "0.0229121, 0.0229112, 0.0229109, 0.0229111, 0.0229115", \
            "0.0238694, 0.0238684, 0.0238681, 0.0238681, 0.0238681", \
            "0.0269134, 0.0269138, 0.0269128, 0.0269128, 0.0269128" \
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
            "0.247114, 0.241712, 0.236541, 0.233521, 0.231826", \
            "0.247376, 0.241983, 0.2368, 0.233771, 0.232096", \
            "0.25111, 0.245769, 0.240558, 0.237429, 0.235803", \
            "0.280036, 0.274732, 0.268981, 0.264577, 0.261864", \
            "0.368455, 0.362023, 0.353831, 0.345327, 0.336951" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.262533, 0.257399, 0.251233, 0.246844, 0.243679", \
            "0.25779, 0.252585, 0.246337, 0.241913, 0.238706", \
            "0.254665, 0.249442, 0.243153, 0.238672, 0.235426", \
            "0.257023, 0.251798, 0.245495, 0.240957, 0.237642", \
            "0.263194, 0.257925, 0.251509, 0.246835, 0.243388" \
          );
        }
      }
    }
  }
}
