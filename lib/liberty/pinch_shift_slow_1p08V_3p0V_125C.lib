library (pinch_shift_slow_1p08V_3p0V_125C) {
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
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VDDH, 3);
  voltage_map (VSS, 0);
  operating_conditions (pinch_shift_slow_1p08V_3p0V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : pinch_shift_slow_1p08V_3p0V_125C;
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
    cell_leakage_power : 0.279517;
    leakage_power () {
      when : "!A";
      value : 0.230375;
    }
    leakage_power () {
      when : "A";
      value : 0.328659;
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
      capacitance : 0.0113871;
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
            "0.942145, 1.02768, 1.17996, 1.41485, 2.00847", \
            "0.962173, 1.0477, 1.2, 1.43491, 2.02859", \
            "1.00475, 1.09005, 1.24198, 1.47681, 2.07072", \
            "1.13651, 1.22131, 1.3727, 1.60731, 2.20174", \
            "1.51586, 1.60014, 1.75097, 1.98526, 2.5799" \
          );
        }
        rise_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.226236, 0.279679, 0.383885, 0.615948, 1.43488", \
            "0.226081, 0.279572, 0.38376, 0.615896, 1.43489", \
            "0.224884, 0.278443, 0.382794, 0.615345, 1.43486", \
            "0.222053, 0.275555, 0.380366, 0.614038, 1.4348", \
            "0.2191, 0.272697, 0.377954, 0.612823, 1.43475" \
          );
        }
        cell_fall (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "1.50837, 1.56945, 1.68827, 1.89154, 2.36707", \
            "1.5139, 1.57499, 1.69398, 1.89733, 2.37287", \
            "1.53842, 1.5993, 1.71813, 1.92145, 2.39699", \
            "1.62845, 1.68919, 1.80783, 2.01098, 2.48644", \
            "1.82851, 1.88926, 2.00786, 2.21091, 2.68624" \
          );
        }
        fall_transition (pinch_delay_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.124191, 0.171305, 0.270514, 0.471127, 1.05024", \
            "0.124176, 0.171371, 0.270529, 0.471152, 1.05025", \
            "0.124265, 0.171291, 0.270495, 0.471146, 1.05026", \
            "0.124325, 0.171317, 0.270554, 0.471204, 1.05027", \
            "0.124372, 0.171475, 0.270675, 0.471258, 1.05028" \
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
            "-0.000166316, -0.000165422, -0.000165231, -0.000164928, -0.000164792", \
            "-0.000252389, -0.000252014, -0.000251601, -0.000251343, -0.000251279", \
            "-0.000352432, -0.000352379, -0.000352164, -0.000352028, -0.000351915", \
            "-0.000406567, -0.000406552, -0.000406553, -0.000406547, -0.000406515", \
            "-0.000240411, -0.000240405, -0.000240406, -0.00024042, -0.000240429" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.0139547, 0.0139573, 0.0139574, 0.0139578, 0.0139581", \
            "0.0138288, 0.0138303, 0.0138326, 0.0138341, 0.0138326", \
            "0.0137487, 0.0137492, 0.0137482, 0.0137486, 0.0137489", \
            "0.0137436, 0.0137436, 0.0137436, 0.0137437, 0.0137438", \
            "0.0139483, 0.0139481, 0.0139481, 0.0139481, 0.0139481" \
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
            "0.217, 0.212134, 0.205815, 0.199211, 0.192641", \
            "0.216625, 0.211763, 0.205451, 0.198857, 0.192302", \
            "0.214949, 0.210105, 0.20381, 0.197283, 0.190826", \
            "0.212721, 0.207924, 0.201742, 0.195367, 0.189127", \
            "0.219619, 0.214877, 0.208799, 0.202525, 0.196359" \
          );
        }
        fall_power (pinch_energy_5x5) {
          index_1 ("0.02, 0.06, 0.15, 0.4, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.195176, 0.19243, 0.189162, 0.186854, 0.18513", \
            "0.193327, 0.190591, 0.187342, 0.185042, 0.183309", \
            "0.190614, 0.187842, 0.184567, 0.182253, 0.180514", \
            "0.18703, 0.184234, 0.180929, 0.178581, 0.176813", \
            "0.186562, 0.183761, 0.180445, 0.17807, 0.176266" \
          );
        }
      }
    }
  }
}
