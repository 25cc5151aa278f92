/* cupwell_slow_1p08V_m40C
 * Written by python3 -m cupwell.characterise from the netlist of
 * signoff extract, do not edit */
library (cupwell_slow_1p08V_m40C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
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
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  voltage_map (VPW, 0);
  voltage_map (VNW, 1.08);
  operating_conditions (slow_1p08V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_m40C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
    index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.25, 1.2");
    index_2 ("0.02, 0.25, 1.2");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
    index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
  }
  power_lut_template (energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
  }
  cell (cup_detff13_1) {
    area : 50.803;
    dont_use : true;
    cell_leakage_power : 7.2686;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pg_pin (VNW) {
      voltage_name : "VNW";
      pg_type : nwell;
      physical_connection : device_layer;
    }
    pg_pin (VPW) {
      voltage_name : "VPW";
      pg_type : pwell;
      physical_connection : device_layer;
    }
    leakage_power () {
      related_pg_pin : "VDD";
      when : "!CK&!D&!Q";
      value : 8.8787;
    }
    leakage_power () {
      related_pg_pin : "VSS";
      when : "!CK&!D&!Q";
      value : 0;
    }
    leakage_power () {
      related_pg_pin : "VPW";
      when : "!CK&!D&!Q";
      value : 0;
    }
    leakage_power () {
      related_pg_pin : "VNW";
      when : "!CK&!D&!Q";
      value : -0.0073323;
    }
    leakage_power () {
      related_pg_pin : "VDD";
      when : "!CK&D&Q";
      value : 10.003;
    }
    leakage_power () {
      related_pg_pin : "VSS";
      when : "!CK&D&Q";
      value : 0;
    }
    leakage_power () {
      related_pg_pin : "VPW";
      when : "!CK&D&Q";
      value : 0;
    }
    leakage_power () {
      related_pg_pin : "VNW";
      when : "!CK&D&Q";
      value : 0.012284;
    }
    leakage_power () {
      related_pg_pin : "VDD";
      when : "CK&!D&!Q";
      value : 5.2417;
    }
    leakage_power () {
      related_pg_pin : "VSS";
      when : "CK&!D&!Q";
      value : 0;
    }
    leakage_power () {
      related_pg_pin : "VPW";
      when : "CK&!D&!Q";
      value : 0;
    }
    leakage_power () {
      related_pg_pin : "VNW";
      when : "CK&!D&!Q";
      value : 0.0008876;
    }
    leakage_power () {
      related_pg_pin : "VDD";
      when : "CK&D&Q";
      value : 4.9318;
    }
    leakage_power () {
      related_pg_pin : "VSS";
      when : "CK&D&Q";
      value : 0;
    }
    leakage_power () {
      related_pg_pin : "VPW";
      when : "CK&D&Q";
      value : 0;
    }
    leakage_power () {
      related_pg_pin : "VNW";
      when : "CK&D&Q";
      value : 0.013265;
    }
    ff (IQ, IQN) {
      clocked_on : "CK";
      clocked_on_also : "!CK";
      next_state : "D";
    }
    pin (CK) {
      direction : input;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0059334;
      rise_capacitance : 0.0059455;
      fall_capacitance : 0.0059213;
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.00059238, 0.00038864, 0.00020104, 0.00010553, 6.9109e-05");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.0065402, 0.0061111, 0.0060815, 0.0059503, 0.0058877");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0052821;
      rise_capacitance : 0.0032295;
      fall_capacitance : 0.0073347;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "2.02, 1.91, 1.53", \
            "1.97, 1.86, 1.49", \
            "2.03, 1.92, 1.54" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.12, 0.03, -0.1", \
            "0.25, 0.15, 0.03", \
            "0.78, 0.71, 0.55" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "1.62, 1.58, 1.99", \
            "1.59, 1.55, 1.95", \
            "1.65, 1.61, 2.02" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.09, 0.19, 0.53", \
            "0.22, 0.32, 0.69", \
            "0.71, 0.82, 1.34" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.02, 0.09, 0.18", \
            "0.07, 0.17, 0.24", \
            "0.31, 0.47, 0.45" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.01, 0.07, 0.15", \
            "-0.05, -0.04, 0.01", \
            "-0.23, -0.33, -0.45" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.13, 0.24, -0.92", \
            "0.23, 0.34, -0.87", \
            "0.5, 0.58, -0.71" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "-0.03, -0.17, -0.51", \
            "-0.16, -0.31, -0.67", \
            "-0.53, -0.78, -1.33" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.0019617"); }
        fall_power (scalar) { values ("0.0068416"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.06;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.2028, 0.24203, 0.31532, 0.49046, 0.88992", \
            "0.24391, 0.28272, 0.35493, 0.52915, 0.9292", \
            "0.31985, 0.35769, 0.42926, 0.60319, 1.0038", \
            "0.49376, 0.53188, 0.60322, 0.77664, 1.1769", \
            "0.75407, 0.79385, 0.86694, 1.0425, 1.4439" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.082252, 0.12229, 0.20579, 0.41917, 0.9226", \
            "0.08173, 0.12176, 0.20542, 0.41943, 0.9225", \
            "0.081446, 0.12213, 0.20576, 0.41923, 0.92255", \
            "0.083453, 0.12329, 0.20604, 0.41934, 0.92251", \
            "0.092543, 0.12959, 0.21079, 0.42205, 0.92271" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "1.3134, 1.678, 2.2717, 3.4555, 5.6521", \
            "1.3569, 1.7215, 2.3149, 3.4991, 5.6977", \
            "1.4648, 1.8313, 2.4268, 3.6135, 5.8149", \
            "1.7153, 2.0802, 2.6797, 3.8754, 6.0849", \
            "2.1398, 2.4998, 3.0953, 4.2929, 6.5094" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "1.0919, 1.3894, 1.8747, 2.8255, 4.5213", \
            "1.0921, 1.3897, 1.8751, 2.8253, 4.521", \
            "1.0933, 1.39, 1.8751, 2.8259, 4.5211", \
            "1.093, 1.3908, 1.8758, 2.8264, 4.5214", \
            "1.0935, 1.3908, 1.8762, 2.8266, 4.5218" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.30047, 0.33892, 0.41123, 0.58598, 0.9865", \
            "0.33972, 0.37832, 0.4507, 0.62555, 1.0262", \
            "0.41809, 0.45657, 0.52875, 0.70323, 1.104", \
            "0.56722, 0.60584, 0.67791, 0.85227, 1.2531", \
            "0.75785, 0.79605, 0.86788, 1.0419, 1.4428" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.081145, 0.12199, 0.20558, 0.41911, 0.92211", \
            "0.081902, 0.12203, 0.20553, 0.41889, 0.9221", \
            "0.080444, 0.1213, 0.20524, 0.41925, 0.92206", \
            "0.08066, 0.1212, 0.20492, 0.41925, 0.92197", \
            "0.082509, 0.12257, 0.20592, 0.41931, 0.92217" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "1.2095, 1.5546, 2.1225, 3.2669, 5.4231", \
            "1.236, 1.5779, 2.143, 3.2856, 5.4383", \
            "1.328, 1.6711, 2.2387, 3.3878, 5.5475", \
            "1.5203, 1.8678, 2.4421, 3.6037, 5.7782", \
            "1.7897, 2.1471, 2.7338, 3.9125, 6.1068" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "1.0752, 1.3755, 1.8624, 2.8146, 4.5116", \
            "1.0722, 1.3727, 1.8604, 2.8133, 4.5105", \
            "1.0752, 1.3752, 1.8624, 2.815, 4.5112", \
            "1.0815, 1.3803, 1.8663, 2.8183, 4.5134", \
            "1.0914, 1.3878, 1.8721, 2.8224, 4.5164" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.01517, 0.0156, 0.016336, 0.017893, 0.021094", \
            "0.015049, 0.015462, 0.016159, 0.017688, 0.020916", \
            "0.015367, 0.015746, 0.016413, 0.017923, 0.021176", \
            "0.016443, 0.016829, 0.017501, 0.019005, 0.02226", \
            "0.018248, 0.018649, 0.019334, 0.020853, 0.024132" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.017716, 0.017841, 0.017983, 0.018111, 0.018176", \
            "0.017698, 0.017818, 0.017958, 0.018089, 0.018162", \
            "0.017602, 0.017714, 0.017848, 0.017984, 0.018069", \
            "0.018508, 0.018593, 0.018708, 0.018852, 0.018967", \
            "0.020025, 0.020091, 0.02018, 0.02031, 0.020442" \
          );
        }
      }
    }
  }
}
