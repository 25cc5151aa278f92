/* cupwell_slow_1p08V_125C
 * Written by python3 -m cupwell.characterise from the netlist of
 * signoff extract, do not edit */
library (cupwell_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  voltage_map (VPW, 0);
  voltage_map (VNW, 1.08);
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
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
    cell_leakage_power : 924.74;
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
      value : 598.9;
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
      value : 212.66;
    }
    leakage_power () {
      related_pg_pin : "VDD";
      when : "!CK&D&Q";
      value : 717.94;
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
      value : 199.48;
    }
    leakage_power () {
      related_pg_pin : "VDD";
      when : "CK&!D&!Q";
      value : 656.44;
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
      value : 276.29;
    }
    leakage_power () {
      related_pg_pin : "VDD";
      when : "CK&D&Q";
      value : 774.12;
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
      value : 263.11;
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
      capacitance : 0.0059105;
      rise_capacitance : 0.0059165;
      fall_capacitance : 0.0059045;
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.00056621, 0.00032714, 0.00023847, 0.00039228, 0.00088705");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.0063316, 0.0060234, 0.0059773, 0.0061345, 0.0065934");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.005213;
      rise_capacitance : 0.0034986;
      fall_capacitance : 0.0069273;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.57, 0.46, 0.42", \
            "0.55, 0.44, 0.41", \
            "0.58, 0.47, 0.44" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.18, 0.09, 0.02", \
            "0.3, 0.2, 0.14", \
            "0.82, 0.75, 0.61" \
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
            "0.41, 0.43, 0.97", \
            "0.4, 0.41, 0.94", \
            "0.41, 0.41, 0.93" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.1, 0.17, 0.42", \
            "0.22, 0.29, 0.58", \
            "0.72, 0.78, 1.35" \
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
            "0.05, 0.1, 0.06", \
            "0.16, 0.21, 0.1", \
            "0.68, 0.69, 0.29" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.02, 0.05, 0.07", \
            "-0.04, -0.06, -0.07", \
            "-0.13, -0.26, -0.43" \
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
            "0.09, -0.03, -0.46", \
            "0.18, 0.1, -0.39", \
            "0.94, 1.02, -0.12" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "-0.03, -0.13, -0.34", \
            "-0.12, -0.26, -0.49", \
            "-0.36, -0.65, -1.14" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.0019433"); }
        fall_power (scalar) { values ("0.0062201"); }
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
            "0.21763, 0.26143, 0.34328, 0.53956, 0.98557", \
            "0.25137, 0.29496, 0.37607, 0.57139, 1.018", \
            "0.31281, 0.35563, 0.43576, 0.62968, 1.0768", \
            "0.42707, 0.47097, 0.55153, 0.74372, 1.1901", \
            "0.5557, 0.60297, 0.68623, 0.88146, 1.3267" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.099219, 0.14736, 0.24654, 0.50128, 1.0951", \
            "0.098986, 0.14749, 0.24648, 0.50121, 1.0952", \
            "0.099281, 0.14775, 0.24638, 0.50086, 1.0953", \
            "0.10873, 0.15448, 0.24973, 0.50029, 1.0948", \
            "0.12715, 0.16953, 0.26091, 0.50517, 1.0956" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.36101, 0.42717, 0.53683, 0.75671, 1.1666", \
            "0.39554, 0.4616, 0.57109, 0.79104, 1.2011", \
            "0.4686, 0.53553, 0.64589, 0.86702, 1.2785", \
            "0.68084, 0.74905, 0.86187, 1.0867, 1.5022", \
            "1.0555, 1.1226, 1.235, 1.4615, 1.8807" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.2486, 0.31235, 0.42038, 0.63952, 1.0439", \
            "0.24869, 0.31238, 0.42041, 0.63956, 1.044", \
            "0.25318, 0.31617, 0.42332, 0.6415, 1.0452", \
            "0.2634, 0.3246, 0.42969, 0.64577, 1.0479", \
            "0.29717, 0.34854, 0.44412, 0.6539, 1.0527" \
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
            "0.31286, 0.35627, 0.43695, 0.62999, 1.076", \
            "0.34788, 0.39127, 0.47196, 0.66502, 1.111", \
            "0.41273, 0.45607, 0.53665, 0.72959, 1.1758", \
            "0.51864, 0.562, 0.64241, 0.83514, 1.281", \
            "0.63913, 0.6824, 0.76254, 0.95502, 1.4002" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.099287, 0.14749, 0.24578, 0.49739, 1.0928", \
            "0.09932, 0.14738, 0.24574, 0.49739, 1.0928", \
            "0.09934, 0.14738, 0.24574, 0.49738, 1.0928", \
            "0.099552, 0.14772, 0.24603, 0.49719, 1.0926", \
            "0.10082, 0.14849, 0.24644, 0.49711, 1.0924" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.37876, 0.4342, 0.53084, 0.73482, 1.1293", \
            "0.41351, 0.46876, 0.56548, 0.76959, 1.164", \
            "0.47979, 0.53505, 0.63212, 0.83707, 1.2321", \
            "0.60174, 0.65978, 0.76079, 0.9711, 1.3716", \
            "0.73392, 0.79615, 0.90401, 1.1266, 1.5367" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.20839, 0.27164, 0.38246, 0.60965, 1.0237", \
            "0.20814, 0.27133, 0.3822, 0.60949, 1.0236", \
            "0.20867, 0.27193, 0.38292, 0.61026, 1.0242", \
            "0.21879, 0.28259, 0.39385, 0.62001, 1.0313", \
            "0.23202, 0.30042, 0.41651, 0.64293, 1.0486" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.01294, 0.01322, 0.013682, 0.014587, 0.016242", \
            "0.012742, 0.013016, 0.013458, 0.014341, 0.016011", \
            "0.012897, 0.01315, 0.013564, 0.014421, 0.016104", \
            "0.013561, 0.013804, 0.014204, 0.015036, 0.016708", \
            "0.014833, 0.015069, 0.015459, 0.016275, 0.017935" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.018602, 0.018646, 0.018698, 0.018734, 0.018737", \
            "0.018313, 0.018354, 0.018405, 0.018446, 0.018454", \
            "0.018465, 0.0185, 0.018546, 0.018589, 0.018603", \
            "0.019455, 0.019456, 0.019476, 0.019511, 0.019535", \
            "0.021456, 0.021405, 0.021358, 0.021325, 0.02131" \
          );
        }
      }
    }
  }
  cell (cup_detff17_1) {
    area : 62.093;
    dont_use : true;
    cell_leakage_power : 933.04;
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
      value : 526.4;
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
      value : 236.48;
    }
    leakage_power () {
      related_pg_pin : "VDD";
      when : "!CK&D&Q";
      value : 759.58;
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
      value : 223.08;
    }
    leakage_power () {
      related_pg_pin : "VDD";
      when : "CK&!D&!Q";
      value : 583.69;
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
      value : 300.11;
    }
    leakage_power () {
      related_pg_pin : "VDD";
      when : "CK&D&Q";
      value : 816.11;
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
      value : 286.71;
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
      capacitance : 0.0074585;
      rise_capacitance : 0.0074571;
      fall_capacitance : 0.0074598;
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.00079013, 0.00044062, 0.00029791, 0.00040258, 0.00084364");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.0077887, 0.0074116, 0.0073393, 0.0074838, 0.0079154");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0055939;
      rise_capacitance : 0.0039323;
      fall_capacitance : 0.0072554;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.55, 0.44, 0.36", \
            "0.53, 0.42, 0.36", \
            "0.58, 0.45, 0.38" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.2, 0.09, -0.03", \
            "0.31, 0.21, 0.1", \
            "0.82, 0.74, 0.59" \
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
            "0.48, 0.5, 1.02", \
            "0.45, 0.47, 0.99", \
            "0.46, 0.47, 0.96" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.1, 0.17, 0.43", \
            "0.22, 0.3, 0.59", \
            "0.73, 0.78, 1.36" \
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
            "0.06, 0.11, 0.03", \
            "0.16, 0.21, 0.06", \
            "0.7, 0.73, 0.19" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.03, 0.07, 0.11", \
            "-0.04, -0.04, -0.04", \
            "-0.12, -0.24, -0.41" \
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
            "0.06, -0.11, -0.9", \
            "0.18, -0.04, -0.86", \
            "0.95, 0.47, -0.77" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "-0.03, -0.14, -0.35", \
            "-0.13, -0.27, -0.51", \
            "-0.4, -0.67, -1.14" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.0024676"); }
        fall_power (scalar) { values ("0.0067535"); }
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
            "0.20975, 0.2565, 0.34145, 0.54202, 1.0006", \
            "0.24416, 0.29076, 0.37502, 0.57445, 1.0332", \
            "0.31016, 0.3559, 0.43901, 0.6372, 1.0957", \
            "0.44146, 0.48939, 0.5735, 0.77082, 1.2277", \
            "0.60659, 0.65991, 0.74932, 0.95269, 1.4093" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.088334, 0.13586, 0.23407, 0.48866, 1.0875", \
            "0.088127, 0.13567, 0.23408, 0.48852, 1.0875", \
            "0.08859, 0.13595, 0.23413, 0.48824, 1.0872", \
            "0.099524, 0.14433, 0.23803, 0.48745, 1.0864", \
            "0.11745, 0.16027, 0.25099, 0.49408, 1.0863" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.38275, 0.45399, 0.5696, 0.79835, 1.2197", \
            "0.41509, 0.4863, 0.60186, 0.83057, 1.252", \
            "0.47496, 0.54661, 0.66254, 0.89156, 1.3133", \
            "0.67176, 0.74556, 0.86424, 1.0967, 1.5217", \
            "1.0447, 1.1176, 1.2363, 1.4706, 1.8989" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.22194, 0.28699, 0.39493, 0.60927, 0.99705", \
            "0.2217, 0.28679, 0.39483, 0.60916, 0.99699", \
            "0.22324, 0.28826, 0.39602, 0.61, 0.9975", \
            "0.23553, 0.2989, 0.40431, 0.61553, 1.001", \
            "0.26775, 0.32151, 0.41844, 0.62393, 1.006" \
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
            "0.35706, 0.40304, 0.48612, 0.68289, 1.139", \
            "0.39086, 0.43681, 0.51989, 0.71668, 1.1728", \
            "0.45867, 0.50463, 0.58767, 0.78437, 1.2406", \
            "0.58351, 0.62947, 0.71233, 0.9086, 1.3645", \
            "0.72926, 0.7753, 0.85798, 1.0536, 1.5086" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.089347, 0.13665, 0.23357, 0.48566, 1.0852", \
            "0.089016, 0.13682, 0.23357, 0.48566, 1.0852", \
            "0.0893, 0.13662, 0.23354, 0.48566, 1.0852", \
            "0.089694, 0.13721, 0.23375, 0.48545, 1.0849", \
            "0.091206, 0.13812, 0.23406, 0.48475, 1.0842" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.38936, 0.45327, 0.56094, 0.77964, 1.1904", \
            "0.42158, 0.48515, 0.59255, 0.81117, 1.2218", \
            "0.4895, 0.55281, 0.66005, 0.87898, 1.29", \
            "0.62596, 0.69132, 0.80134, 1.024, 1.439", \
            "0.77661, 0.84714, 0.96582, 1.2, 1.6235" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.1932, 0.25821, 0.36885, 0.58943, 0.98383", \
            "0.19269, 0.25756, 0.36821, 0.58892, 0.98345", \
            "0.19281, 0.25764, 0.36829, 0.58907, 0.98359", \
            "0.20023, 0.26579, 0.37661, 0.59607, 0.98846", \
            "0.21706, 0.28783, 0.40187, 0.61918, 1.0027" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.014161, 0.014564, 0.015227, 0.016563, 0.019132", \
            "0.01385, 0.014248, 0.014891, 0.016195, 0.018772", \
            "0.013995, 0.014367, 0.014977, 0.016248, 0.018827", \
            "0.014819, 0.015186, 0.015785, 0.017033, 0.019599", \
            "0.016453, 0.016823, 0.017426, 0.018678, 0.021247" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.019476, 0.019513, 0.019575, 0.019641, 0.019677", \
            "0.019126, 0.01916, 0.01922, 0.019288, 0.019327", \
            "0.019169, 0.0192, 0.019254, 0.019318, 0.019361", \
            "0.020103, 0.020105, 0.020132, 0.020181, 0.020222", \
            "0.022065, 0.022015, 0.021978, 0.021959, 0.021956" \
          );
        }
      }
    }
  }
  cell (cup_inv_1) {
    area : 14.112;
    cell_leakage_power : 383.9;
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
      when : "!A";
      value : 131.93;
    }
    leakage_power () {
      related_pg_pin : "VSS";
      when : "!A";
      value : 0;
    }
    leakage_power () {
      related_pg_pin : "VPW";
      when : "!A";
      value : 0;
    }
    leakage_power () {
      related_pg_pin : "VNW";
      when : "!A";
      value : 82.585;
    }
    leakage_power () {
      related_pg_pin : "VDD";
      when : "A";
      value : 349.02;
    }
    leakage_power () {
      related_pg_pin : "VSS";
      when : "A";
      value : 0;
    }
    leakage_power () {
      related_pg_pin : "VPW";
      when : "A";
      value : 0;
    }
    leakage_power () {
      related_pg_pin : "VNW";
      when : "A";
      value : 204.26;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0028793;
      rise_capacitance : 0.0028793;
      fall_capacitance : 0.0028794;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.06;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.026753, 0.040356, 0.066657, 0.13119, 0.28104", \
            "0.055658, 0.075255, 0.1025, 0.1677, 0.31856", \
            "0.08394, 0.11877, 0.16397, 0.23618, 0.38741", \
            "0.11859, 0.17649, 0.2541, 0.37556, 0.54825", \
            "0.15019, 0.23314, 0.34831, 0.53412, 0.79552" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.018126, 0.036649, 0.073752, 0.16637, 0.38261", \
            "0.034797, 0.046679, 0.076356, 0.1664, 0.38274", \
            "0.063743, 0.082963, 0.10857, 0.17727, 0.38282", \
            "0.11192, 0.14605, 0.1893, 0.25734, 0.41341", \
            "0.1744, 0.22642, 0.29458, 0.3981, 0.54661" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.024907, 0.036473, 0.05877, 0.11355, 0.24107", \
            "0.053985, 0.071825, 0.095738, 0.15106, 0.27916", \
            "0.084084, 0.11593, 0.15713, 0.22163, 0.34988", \
            "0.12458, 0.17822, 0.24944, 0.36031, 0.51541", \
            "0.16672, 0.24471, 0.35164, 0.52221, 0.76077" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.014415, 0.029193, 0.058759, 0.13269, 0.30514", \
            "0.03058, 0.039978, 0.062197, 0.13263, 0.30518", \
            "0.05825, 0.074396, 0.095502, 0.14567, 0.30526", \
            "0.10579, 0.13527, 0.17171, 0.22772, 0.34182", \
            "0.16838, 0.21506, 0.27379, 0.36067, 0.48155" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0031038, 0.0032027, 0.0032726, 0.0033152, 0.0033325", \
            "0.0029987, 0.0030445, 0.0031174, 0.0032109, 0.0032839", \
            "0.0031029, 0.0030822, 0.0030892, 0.0031407, 0.0032205", \
            "0.0035289, 0.0034071, 0.0033023, 0.0032238, 0.0032125", \
            "0.0044283, 0.0041693, 0.0039083, 0.0036323, 0.0034269" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "-0.00031922, -0.00022101, -0.00015816, -0.00012427, -0.00010794", \
            "-0.00044884, -0.00039098, -0.00030593, -0.00021086, -0.00014762", \
            "-0.00034295, -0.00035982, -0.00034371, -0.00027949, -0.00020004", \
            "0.00010569, -1.4956e-05, -0.00012068, -0.0001954, -0.00019821", \
            "0.0010384, 0.00079061, 0.00052824, 0.00024312, 3.2802e-05" \
          );
        }
      }
    }
  }
  cell (cup_tie) {
    area : 14.112;
    cell_leakage_power : 91.559;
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
      value : 8.8046;
    }
    leakage_power () {
      related_pg_pin : "VSS";
      value : 0;
    }
    leakage_power () {
      related_pg_pin : "VPW";
      value : 0;
    }
    leakage_power () {
      related_pg_pin : "VNW";
      value : 82.755;
    }
    pin (HI) {
      direction : output;
      function : "1";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (LO) {
      direction : output;
      function : "0";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
  }
}
