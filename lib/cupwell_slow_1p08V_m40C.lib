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
      capacitance : 0.0059061;
      rise_capacitance : 0.0059181;
      fall_capacitance : 0.0058941;
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.00058268, 0.00037875, 0.00019162, 9.4769e-05, 5.8887e-05");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.0063699, 0.0059589, 0.0059356, 0.005813, 0.0057568");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0053116;
      rise_capacitance : 0.0032486;
      fall_capacitance : 0.0073745;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "2.06, 1.95, 1.63", \
            "2.01, 1.9, 1.58", \
            "2.07, 1.95, 1.64" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.13, 0.03, -0.09", \
            "0.25, 0.15, 0.04", \
            "0.81, 0.74, 0.57" \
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
            "1.63, 1.58, 1.98", \
            "1.59, 1.54, 1.95", \
            "1.65, 1.6, 2.01" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.09, 0.19, 0.57", \
            "0.22, 0.32, 0.75", \
            "0.77, 0.88, 1.54" \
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
            "0.05, 0.12, 0.19", \
            "0.1, 0.19, 0.24", \
            "0.44, 0.55, 0.38" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.02, 0.08, 0.17", \
            "-0.05, -0.04, 0.02", \
            "-0.21, -0.32, -0.44" \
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
            "0.24, 0.36, 0.56", \
            "0.36, 0.48, 0.66", \
            "0.83, 0.98, 2.16" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "-0.03, -0.17, -0.51", \
            "-0.15, -0.31, -0.67", \
            "-0.51, -0.78, -1.33" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.0019536"); }
        fall_power (scalar) { values ("0.0068861"); }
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
            "0.20107, 0.23887, 0.31015, 0.48096, 0.86967", \
            "0.24079, 0.27848, 0.3491, 0.51898, 0.90807", \
            "0.31337, 0.35029, 0.42014, 0.58944, 0.97881", \
            "0.46928, 0.50653, 0.57609, 0.74476, 1.1336", \
            "0.68605, 0.72512, 0.79588, 0.96583, 1.3552" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.08445, 0.12461, 0.20807, 0.42126, 0.9222", \
            "0.08354, 0.12388, 0.20754, 0.42134, 0.92221", \
            "0.084456, 0.12455, 0.208, 0.42128, 0.92215", \
            "0.086828, 0.12629, 0.2092, 0.42129, 0.92203", \
            "0.097866, 0.13541, 0.21445, 0.42487, 0.92307" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "1.1341, 1.4242, 1.9004, 2.8544, 4.6319", \
            "1.1804, 1.4708, 1.9469, 2.9017, 4.6811", \
            "1.2865, 1.5782, 2.0562, 3.0128, 4.7948", \
            "1.5345, 1.8253, 2.3063, 3.27, 5.0583", \
            "1.9582, 2.2453, 2.7233, 3.6886, 5.4824" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.99913, 1.2493, 1.6606, 2.4679, 3.9019", \
            "0.99924, 1.2496, 1.661, 2.4681, 3.902", \
            "0.99989, 1.2503, 1.6619, 2.4686, 3.9023", \
            "1.0001, 1.2507, 1.6622, 2.469, 3.9026", \
            "1.0004, 1.2514, 1.6629, 2.4697, 3.9027" \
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
            "0.29649, 0.33389, 0.40439, 0.57445, 0.96366", \
            "0.33599, 0.37351, 0.44412, 0.6143, 1.0037", \
            "0.41426, 0.45175, 0.5221, 0.69209, 1.0815", \
            "0.56158, 0.59911, 0.66945, 0.83925, 1.2288", \
            "0.74878, 0.78611, 0.85619, 1.0256, 1.415" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.084307, 0.12467, 0.20808, 0.42081, 0.9215", \
            "0.084386, 0.12444, 0.20778, 0.42095, 0.92155", \
            "0.083079, 0.12435, 0.20807, 0.42075, 0.92145", \
            "0.082739, 0.12401, 0.20796, 0.42095, 0.92153", \
            "0.084664, 0.12454, 0.20776, 0.42102, 0.92156" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "1.0275, 1.2981, 1.7478, 2.6621, 4.3981", \
            "1.0561, 1.3242, 1.7718, 2.6844, 4.4172", \
            "1.1468, 1.416, 1.8661, 2.7848, 4.5242", \
            "1.3357, 1.6093, 2.0659, 2.9964, 4.7498", \
            "1.5947, 1.8765, 2.3439, 3.2902, 5.0622" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.97362, 1.2281, 1.6431, 2.4533, 3.8891", \
            "0.96985, 1.2253, 1.6409, 2.4519, 3.8879", \
            "0.97425, 1.2286, 1.6436, 2.4539, 3.8895", \
            "0.98289, 1.2354, 1.6492, 2.4581, 3.8924", \
            "0.99941, 1.2469, 1.6577, 2.4639, 3.8962" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.013626, 0.013909, 0.014382, 0.01532, 0.01707", \
            "0.013438, 0.013716, 0.014169, 0.015083, 0.016851", \
            "0.013564, 0.013816, 0.014239, 0.015127, 0.016908", \
            "0.014023, 0.014276, 0.014693, 0.015568, 0.017347", \
            "0.014824, 0.015081, 0.015497, 0.016364, 0.018141" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.018269, 0.018378, 0.018505, 0.01862, 0.018677", \
            "0.01823, 0.018335, 0.01846, 0.01858, 0.018646", \
            "0.018139, 0.018235, 0.018354, 0.018478, 0.018556", \
            "0.019001, 0.019071, 0.019171, 0.019301, 0.019408", \
            "0.020467, 0.020517, 0.020592, 0.020707, 0.020829" \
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
      value : 7.12;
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
      capacitance : 0.0074562;
      rise_capacitance : 0.0074632;
      fall_capacitance : 0.0074492;
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.00082389, 0.000494, 0.00029694, 0.00016585, 0.00010979");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.0078098, 0.0074703, 0.007343, 0.0072606, 0.0072295");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.005678;
      rise_capacitance : 0.003641;
      fall_capacitance : 0.007715;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "2.09, 1.98, 1.59", \
            "2.04, 1.92, 1.53", \
            "2.08, 1.97, 1.58" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.15, 0.03, -0.15", \
            "0.28, 0.16, -0.02", \
            "0.82, 0.75, 0.54" \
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
            "1.97, 1.91, 2.26", \
            "1.91, 1.85, 2.2", \
            "1.95, 1.89, 2.24" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.1, 0.19, 0.58", \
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
            "0.05, 0.12, 0.2", \
            "0.08, 0.19, 0.26", \
            "0.34, 0.53, 0.39" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.02, 0.09, 0.23", \
            "-0.04, -0.03, 0.08", \
            "-0.18, -0.3, -0.4" \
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
            "0.29, 0.39, 0.85", \
            "0.4, 0.49, 0.9", \
            "0.87, 1, 1.93" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "-0.04, -0.17, -0.53", \
            "-0.17, -0.31, -0.69", \
            "-0.56, -0.8, -1.34" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.0024599"); }
        fall_power (scalar) { values ("0.0074561"); }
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
            "0.19534, 0.23555, 0.30911, 0.4842, 0.88149", \
            "0.23624, 0.27618, 0.34897, 0.52278, 0.92005", \
            "0.31362, 0.35237, 0.42412, 0.59712, 0.99443", \
            "0.48602, 0.52563, 0.5973, 0.7697, 1.1664", \
            "0.73855, 0.78165, 0.8562, 1.0314, 1.4291" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.073588, 0.1135, 0.19713, 0.41107, 0.91321", \
            "0.074024, 0.11362, 0.19743, 0.41114, 0.91327", \
            "0.074749, 0.11456, 0.19746, 0.41104, 0.91315", \
            "0.076866, 0.11748, 0.19838, 0.41117, 0.91315", \
            "0.088762, 0.1254, 0.20449, 0.41465, 0.91362" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "1.0958, 1.4042, 1.8996, 2.8805, 4.6948", \
            "1.1313, 1.4395, 1.9344, 2.915, 4.7292", \
            "1.2233, 1.532, 2.0279, 3.0089, 4.8239", \
            "1.4748, 1.7838, 2.2823, 3.2676, 5.0854", \
            "1.899, 2.205, 2.7025, 3.6909, 5.5131" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.88447, 1.1403, 1.5528, 2.3523, 3.7717", \
            "0.88455, 1.1402, 1.5523, 2.3523, 3.7718", \
            "0.88478, 1.1407, 1.5526, 2.3525, 3.7721", \
            "0.88544, 1.142, 1.5534, 2.353, 3.7723", \
            "0.88619, 1.1421, 1.5541, 2.3538, 3.7725" \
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
            "0.34503, 0.38456, 0.45678, 0.63005, 1.0269", \
            "0.38385, 0.42332, 0.49557, 0.66881, 1.0658", \
            "0.46289, 0.50214, 0.5743, 0.74757, 1.1445", \
            "0.62763, 0.66687, 0.73871, 0.91144, 1.3082", \
            "0.84141, 0.8807, 0.95245, 1.125, 1.5215" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.075027, 0.11452, 0.19787, 0.41088, 0.91234", \
            "0.075694, 0.11506, 0.1981, 0.41084, 0.91236", \
            "0.076326, 0.11577, 0.19805, 0.41077, 0.91225", \
            "0.07495, 0.11452, 0.1979, 0.4109, 0.91235", \
            "0.076681, 0.11581, 0.19837, 0.41066, 0.91231" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "1.0289, 1.3311, 1.8217, 2.7921, 4.5896", \
            "1.0727, 1.3753, 1.8665, 2.8389, 4.6385", \
            "1.1437, 1.4446, 1.9336, 2.9049, 4.7045", \
            "1.3373, 1.6392, 2.1297, 3.1058, 4.9129", \
            "1.6178, 1.9245, 2.4208, 3.4054, 5.223" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.87224, 1.1312, 1.5453, 2.3471, 3.7685", \
            "0.87367, 1.1325, 1.5463, 2.3479, 3.7688", \
            "0.87177, 1.1309, 1.5453, 2.3472, 3.7683", \
            "0.87677, 1.135, 1.5483, 2.3494, 3.7697", \
            "0.88712, 1.1427, 1.5538, 2.353, 3.7724" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.014998, 0.015393, 0.016034, 0.017344, 0.019913", \
            "0.014771, 0.015157, 0.015767, 0.017034, 0.019605", \
            "0.014855, 0.015206, 0.015783, 0.017023, 0.0196", \
            "0.015577, 0.015928, 0.016499, 0.017716, 0.020277", \
            "0.016821, 0.017203, 0.017801, 0.019037, 0.021614" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.019295, 0.019371, 0.019483, 0.019613, 0.019695", \
            "0.01893, 0.019006, 0.019115, 0.019244, 0.01933", \
            "0.019018, 0.019089, 0.019193, 0.019318, 0.019407", \
            "0.019767, 0.019821, 0.019909, 0.02003, 0.020133", \
            "0.021208, 0.021241, 0.021305, 0.021413, 0.021526" \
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
