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
    cell_leakage_power : 8.3364;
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
      value : 11.448;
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
      value : -0.0071791;
    }
    leakage_power () {
      related_pg_pin : "VDD";
      when : "!CK&D&Q";
      value : 9.6407;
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
      value : 7.3012;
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
      value : -0.0010182;
    }
    leakage_power () {
      related_pg_pin : "VDD";
      when : "CK&D&Q";
      value : 4.938;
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
      capacitance : 0.0059024;
      rise_capacitance : 0.0059054;
      fall_capacitance : 0.0058995;
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.00056589, 0.00034793, 0.00019313, 9.6413e-05, 6.144e-05");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.0063184, 0.0060498, 0.0059213, 0.0058131, 0.0057614");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0052514;
      rise_capacitance : 0.0032604;
      fall_capacitance : 0.0072423;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "2.06, 1.94, 1.64", \
            "2.01, 1.89, 1.58", \
            "2.06, 1.94, 1.63" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.12, 0.03, -0.09", \
            "0.25, 0.15, 0.04", \
            "0.82, 0.74, 0.57" \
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
            "1.63, 1.58, 1.99", \
            "1.59, 1.54, 1.95", \
            "1.65, 1.6, 2.01" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.09, 0.19, 0.57", \
            "0.22, 0.33, 0.73", \
            "0.77, 0.86, 1.54" \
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
            "0.04, 0.11, 0.19", \
            "0.1, 0.19, 0.24", \
            "0.37, 0.52, 0.38" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.02, 0.08, 0.17", \
            "-0.04, -0.04, 0.03", \
            "-0.19, -0.32, -0.44" \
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
            "0.25, 0.39, 0.57", \
            "0.38, 0.44, 0.68", \
            "0.69, 0.79, 2.05" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "-0.04, -0.17, -0.52", \
            "-0.15, -0.31, -0.68", \
            "-0.52, -0.78, -1.33" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.00195"); }
        fall_power (scalar) { values ("0.0066852"); }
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
            "0.20322, 0.24101, 0.31215, 0.48272, 0.87131", \
            "0.24173, 0.27921, 0.34962, 0.51942, 0.90865", \
            "0.31385, 0.35079, 0.42061, 0.58995, 0.9794", \
            "0.46937, 0.50641, 0.57593, 0.74454, 1.1335", \
            "0.68647, 0.72502, 0.79573, 0.96572, 1.3551" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.081378, 0.12289, 0.20732, 0.42101, 0.92244", \
            "0.081261, 0.12292, 0.20735, 0.42103, 0.9223", \
            "0.081224, 0.12285, 0.20729, 0.42095, 0.92239", \
            "0.085199, 0.12536, 0.20848, 0.42117, 0.92253", \
            "0.095432, 0.13318, 0.21391, 0.42474, 0.92339" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "1.1463, 1.4373, 1.915, 2.8703, 4.6481", \
            "1.1886, 1.479, 1.9555, 2.9104, 4.6892", \
            "1.2886, 1.5803, 2.0587, 3.0156, 4.797", \
            "1.5345, 1.825, 2.306, 3.2695, 5.057", \
            "1.9578, 2.2448, 2.7228, 3.6877, 5.4807" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.99701, 1.2485, 1.6604, 2.4674, 3.9007", \
            "0.99735, 1.2486, 1.6605, 2.4676, 3.9004", \
            "0.997, 1.249, 1.6609, 2.4679, 3.901", \
            "0.9982, 1.2495, 1.6614, 2.4684, 3.9013", \
            "0.99833, 1.25, 1.6622, 2.4689, 3.9016" \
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
            "0.29777, 0.33515, 0.40553, 0.57551, 0.96484", \
            "0.33722, 0.3746, 0.44497, 0.61501, 1.0044", \
            "0.41487, 0.45221, 0.52256, 0.69254, 1.0821", \
            "0.56179, 0.59906, 0.66924, 0.83895, 1.2285", \
            "0.74856, 0.78565, 0.85556, 1.025, 1.4144" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.081168, 0.12284, 0.20716, 0.42071, 0.92193", \
            "0.081241, 0.1228, 0.20711, 0.42072, 0.92196", \
            "0.081143, 0.12279, 0.20714, 0.42064, 0.92177", \
            "0.081441, 0.12297, 0.20724, 0.42076, 0.9219", \
            "0.081817, 0.12337, 0.20755, 0.42089, 0.92196" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "1.0381, 1.3098, 1.7613, 2.6781, 4.417", \
            "1.0754, 1.3463, 1.7978, 2.716, 4.4549", \
            "1.1535, 1.4237, 1.8751, 2.7953, 4.5361", \
            "1.3403, 1.6144, 2.0721, 3.0038, 4.7583", \
            "1.5952, 1.8771, 2.3447, 3.291, 5.0629" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.97405, 1.2292, 1.6441, 2.4539, 3.8889", \
            "0.97364, 1.229, 1.6437, 2.4538, 3.8884", \
            "0.97392, 1.2292, 1.6441, 2.454, 3.889", \
            "0.982, 1.2352, 1.6491, 2.4581, 3.8913", \
            "0.99747, 1.2458, 1.6569, 2.4634, 3.8952" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.01368, 0.013963, 0.014413, 0.015334, 0.017087", \
            "0.0135, 0.013769, 0.014203, 0.015099, 0.016866", \
            "0.013582, 0.013833, 0.01425, 0.015133, 0.016915", \
            "0.014058, 0.014304, 0.01471, 0.015575, 0.017353", \
            "0.014853, 0.015104, 0.015514, 0.016374, 0.018151" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.018317, 0.018417, 0.018546, 0.01868, 0.018734", \
            "0.018025, 0.018129, 0.018255, 0.018377, 0.018444", \
            "0.018164, 0.018261, 0.018383, 0.018506, 0.018586", \
            "0.019015, 0.019086, 0.019182, 0.019316, 0.01942", \
            "0.020515, 0.020566, 0.020643, 0.020757, 0.020879" \
          );
        }
      }
    }
  }
  cell (cup_detff17_1) {
    area : 62.093;
    dont_use : true;
    cell_leakage_power : 8.2932;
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
      value : 11.509;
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
      value : 0.012491;
    }
    leakage_power () {
      related_pg_pin : "VDD";
      when : "!CK&D&Q";
      value : 9.5286;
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
      value : 7.1201;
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
      value : 0.013471;
    }
    leakage_power () {
      related_pg_pin : "VDD";
      when : "CK&D&Q";
      value : 4.9635;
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
      capacitance : 0.0074581;
      rise_capacitance : 0.0074576;
      fall_capacitance : 0.0074586;
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.00081478, 0.00049135, 0.00029569, 0.00016702, 0.00011107");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.0078244, 0.0074772, 0.0073429, 0.0072624, 0.007233");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0056208;
      rise_capacitance : 0.0036549;
      fall_capacitance : 0.0075867;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "2.08, 1.97, 1.59", \
            "2.03, 1.91, 1.54", \
            "2.07, 1.96, 1.58" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.14, 0.03, -0.15", \
            "0.27, 0.16, -0.01", \
            "0.85, 0.75, 0.52" \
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
            "1.96, 1.91, 2.26", \
            "1.91, 1.85, 2.2", \
            "1.95, 1.89, 2.24" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.1, 0.2, 0.59", \
            "0.23, 0.33, 0.76", \
            "0.77, 0.88, 1.51" \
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
            "0.04, 0.12, 0.2", \
            "0.08, 0.2, 0.26", \
            "0.34, 0.58, 0.39" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.02, 0.09, 0.24", \
            "-0.04, -0.02, 0.08", \
            "-0.17, -0.29, -0.4" \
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
            "0.28, 0.39, -0.49", \
            "0.38, 0.5, -0.44", \
            "0.87, 0.98, 0.72" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "-0.04, -0.18, -0.53", \
            "-0.17, -0.31, -0.69", \
            "-0.56, -0.8, -1.34" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.0024555"); }
        fall_power (scalar) { values ("0.0072573"); }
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
            "0.19862, 0.23846, 0.3117, 0.48636, 0.88333", \
            "0.23763, 0.27717, 0.34963, 0.52325, 0.92048", \
            "0.31392, 0.35271, 0.42447, 0.59746, 0.99485", \
            "0.48653, 0.52583, 0.5973, 0.76962, 1.1664", \
            "0.73945, 0.78187, 0.8562, 1.0314, 1.4291" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.071194, 0.11244, 0.19665, 0.41072, 0.91356", \
            "0.071128, 0.11242, 0.19663, 0.41086, 0.91359", \
            "0.071202, 0.11244, 0.19671, 0.41079, 0.9136", \
            "0.075666, 0.11503, 0.19766, 0.41096, 0.91366", \
            "0.085957, 0.12344, 0.20376, 0.41439, 0.91389" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "1.1021, 1.4108, 1.9068, 2.8881, 4.7018", \
            "1.1419, 1.4505, 1.946, 2.9269, 4.7409", \
            "1.2261, 1.5349, 2.031, 3.0121, 4.8262", \
            "1.4747, 1.7838, 2.2823, 3.2673, 5.0844", \
            "1.8982, 2.2044, 2.7019, 3.6898, 5.511" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.88205, 1.1395, 1.5521, 2.3519, 3.7707", \
            "0.88235, 1.1399, 1.5521, 2.3519, 3.7708", \
            "0.88296, 1.1398, 1.5524, 2.3522, 3.7708", \
            "0.88309, 1.1408, 1.5531, 2.3526, 3.7712", \
            "0.88372, 1.1416, 1.5539, 2.3532, 3.7714" \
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
            "0.34705, 0.38612, 0.45814, 0.63126, 1.0282", \
            "0.38561, 0.42468, 0.49669, 0.66985, 1.0668", \
            "0.46378, 0.50283, 0.57483, 0.74796, 1.145", \
            "0.62681, 0.66574, 0.73764, 0.91046, 1.3073", \
            "0.84145, 0.88039, 0.952, 1.1244, 1.521" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.072634, 0.11357, 0.19718, 0.41044, 0.91275", \
            "0.072651, 0.11353, 0.19722, 0.41059, 0.91275", \
            "0.072598, 0.11352, 0.19716, 0.41049, 0.91272", \
            "0.07276, 0.11362, 0.19722, 0.41057, 0.9126", \
            "0.073254, 0.114, 0.1973, 0.41052, 0.91246" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "1.0396, 1.343, 1.8354, 2.8077, 4.6067", \
            "1.0749, 1.3779, 1.8694, 2.8421, 4.6415", \
            "1.1521, 1.4538, 1.9442, 2.917, 4.7176", \
            "1.3402, 1.6428, 2.1341, 3.1109, 4.9182", \
            "1.6189, 1.9258, 2.4223, 3.4069, 5.2244" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.87211, 1.1322, 1.5463, 2.3476, 3.7677", \
            "0.87114, 1.1318, 1.546, 2.3476, 3.7677", \
            "0.8714, 1.1315, 1.5459, 2.3476, 3.7677", \
            "0.87463, 1.1342, 1.5486, 2.3494, 3.7689", \
            "0.88578, 1.1417, 1.5536, 2.3527, 3.7712" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.015115, 0.01548, 0.016105, 0.017386, 0.019941", \
            "0.014821, 0.015189, 0.015781, 0.017027, 0.019595", \
            "0.014894, 0.015241, 0.015809, 0.017038, 0.019611", \
            "0.015587, 0.015936, 0.016501, 0.017714, 0.020276", \
            "0.016856, 0.017231, 0.017821, 0.019052, 0.021624" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.019248, 0.019327, 0.019437, 0.019563, 0.019649", \
            "0.018934, 0.019009, 0.019119, 0.019245, 0.019335", \
            "0.018988, 0.019059, 0.019162, 0.019288, 0.019377", \
            "0.019744, 0.019798, 0.019886, 0.020006, 0.02011", \
            "0.021223, 0.021256, 0.021321, 0.021429, 0.021541" \
          );
        }
      }
    }
  }
  cell (cup_inv_1) {
    area : 14.112;
    cell_leakage_power : 1.2822;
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
      value : 2.5145;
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
      value : 0.011665;
    }
    leakage_power () {
      related_pg_pin : "VDD";
      when : "A";
      value : 0.024794;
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
      value : 0.013539;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0028923;
      rise_capacitance : 0.0028922;
      fall_capacitance : 0.0028923;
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
            "0.027259, 0.040264, 0.065393, 0.12705, 0.27007", \
            "0.06381, 0.08096, 0.10634, 0.16874, 0.31314", \
            "0.10893, 0.14073, 0.18078, 0.2466, 0.39143", \
            "0.17852, 0.23665, 0.30888, 0.41745, 0.57399", \
            "0.25808, 0.35169, 0.46779, 0.6406, 0.87385" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.016862, 0.034325, 0.069269, 0.15657, 0.3603", \
            "0.029583, 0.040847, 0.070422, 0.15662, 0.36032", \
            "0.056812, 0.072609, 0.094646, 0.16262, 0.36035", \
            "0.10845, 0.13474, 0.16904, 0.22559, 0.37875", \
            "0.18104, 0.22281, 0.27468, 0.35608, 0.48316" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.025499, 0.036354, 0.057271, 0.10872, 0.22818", \
            "0.063024, 0.078376, 0.099946, 0.15201, 0.27239", \
            "0.11069, 0.13982, 0.17597, 0.23296, 0.35378", \
            "0.18659, 0.24156, 0.30839, 0.40694, 0.54334", \
            "0.2757, 0.3668, 0.47714, 0.63704, 0.84837" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.013232, 0.026918, 0.054331, 0.12284, 0.28271", \
            "0.025266, 0.033745, 0.055828, 0.12287, 0.28268", \
            "0.050711, 0.063643, 0.080764, 0.13031, 0.28262", \
            "0.10061, 0.12256, 0.15033, 0.19482, 0.30454", \
            "0.17277, 0.2084, 0.25123, 0.31649, 0.41249" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0031209, 0.003212, 0.0032736, 0.0033099, 0.0033253", \
            "0.0029752, 0.0030427, 0.0031228, 0.0032133, 0.0032801", \
            "0.0029288, 0.0029721, 0.0030297, 0.0031159, 0.0032084", \
            "0.0029161, 0.0029366, 0.0029707, 0.0030306, 0.0031146", \
            "0.0029452, 0.0029437, 0.0029551, 0.0029887, 0.0030491" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "-0.00032049, -0.00022986, -0.00017695, -0.00015049, -0.00013642", \
            "-0.00049147, -0.00040985, -0.0003177, -0.00022754, -0.0001724", \
            "-0.00054775, -0.00049633, -0.00042587, -0.00032526, -0.00023389", \
            "-0.00056538, -0.00054076, -0.00049965, -0.00042621, -0.00032716", \
            "-0.0005387, -0.00053764, -0.000522, -0.00047994, -0.00040513" \
          );
        }
      }
    }
  }
  cell (cup_tie) {
    area : 14.112;
    cell_leakage_power : 1.7006;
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
      value : 1.6889;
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
      value : 0.011665;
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
