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
      capacitance : 0.0059098;
      rise_capacitance : 0.005913;
      fall_capacitance : 0.0059066;
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.0005525, 0.0003204, 0.00023975, 0.00039737, 0.00089304");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.0063193, 0.0060332, 0.0059809, 0.0061422, 0.0065981");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0052091;
      rise_capacitance : 0.0035003;
      fall_capacitance : 0.0069179;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.56, 0.46, 0.42", \
            "0.55, 0.44, 0.41", \
            "0.58, 0.47, 0.44" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.18, 0.09, 0.02", \
            "0.3, 0.21, 0.14", \
            "0.83, 0.75, 0.61" \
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
            "0.42, 0.43, 0.97", \
            "0.4, 0.42, 0.94", \
            "0.41, 0.41, 0.91" \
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
            "0.68, 0.71, 0.29" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.02, 0.05, 0.05", \
            "-0.04, -0.06, -0.07", \
            "-0.12, -0.26, -0.43" \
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
            "0.1, -0.03, -0.46", \
            "0.19, 0.1, -0.39", \
            "0.96, 1, -0.12" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "-0.03, -0.14, -0.34", \
            "-0.12, -0.26, -0.49", \
            "-0.36, -0.65, -1.13" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.0019439"); }
        fall_power (scalar) { values ("0.0062081"); }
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
            "0.21844, 0.26225, 0.34408, 0.54041, 0.98654", \
            "0.25154, 0.29513, 0.37628, 0.57162, 1.0182", \
            "0.31277, 0.35559, 0.43575, 0.62968, 1.0769", \
            "0.42703, 0.47087, 0.55144, 0.74362, 1.1901", \
            "0.55574, 0.6029, 0.68615, 0.88143, 1.3267" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.09885, 0.14742, 0.2465, 0.50136, 1.0959", \
            "0.098862, 0.14737, 0.24651, 0.50135, 1.0955", \
            "0.09893, 0.14748, 0.24623, 0.5011, 1.0957", \
            "0.10856, 0.1543, 0.24972, 0.50064, 1.0952", \
            "0.1276, 0.16949, 0.2609, 0.50516, 1.0961" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.36191, 0.42801, 0.53774, 0.75756, 1.1674", \
            "0.39654, 0.46257, 0.57209, 0.79201, 1.202", \
            "0.46873, 0.5356, 0.64603, 0.86711, 1.2785", \
            "0.68087, 0.7491, 0.86186, 1.0867, 1.5019", \
            "1.0553, 1.1225, 1.2349, 1.4614, 1.8803" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.24853, 0.3123, 0.42033, 0.63937, 1.0436", \
            "0.24871, 0.3124, 0.42038, 0.63944, 1.0437", \
            "0.25318, 0.3161, 0.42324, 0.64139, 1.0448", \
            "0.26334, 0.32443, 0.42956, 0.64558, 1.0475", \
            "0.29816, 0.34857, 0.44404, 0.65381, 1.0523" \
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
            "0.3137, 0.35712, 0.43782, 0.63085, 1.077", \
            "0.3479, 0.39131, 0.47199, 0.66504, 1.1111", \
            "0.41261, 0.45598, 0.53656, 0.72951, 1.1758", \
            "0.51851, 0.56187, 0.64233, 0.83503, 1.281", \
            "0.63902, 0.68225, 0.7624, 0.95489, 1.4002" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.099054, 0.14726, 0.24581, 0.49747, 1.0935", \
            "0.098911, 0.14723, 0.24578, 0.49737, 1.0935", \
            "0.098921, 0.14725, 0.24578, 0.49761, 1.0932", \
            "0.099305, 0.14754, 0.24604, 0.49739, 1.0932", \
            "0.10046, 0.1484, 0.24648, 0.49709, 1.0926" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.37973, 0.4352, 0.53186, 0.73577, 1.1302", \
            "0.41372, 0.46898, 0.56575, 0.7698, 1.1641", \
            "0.47985, 0.53515, 0.63224, 0.83718, 1.2321", \
            "0.60163, 0.6597, 0.76068, 0.97089, 1.3713", \
            "0.73378, 0.79597, 0.9039, 1.1263, 1.5364" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.20838, 0.27167, 0.38251, 0.60954, 1.0233", \
            "0.20817, 0.27143, 0.38233, 0.60945, 1.0233", \
            "0.20874, 0.27207, 0.38307, 0.61025, 1.0239", \
            "0.21874, 0.28257, 0.39385, 0.61984, 1.031", \
            "0.23197, 0.30043, 0.41656, 0.64279, 1.0483" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.012932, 0.013212, 0.013679, 0.014576, 0.016236", \
            "0.012744, 0.013019, 0.01346, 0.014343, 0.016013", \
            "0.0129, 0.013154, 0.013569, 0.014426, 0.01611", \
            "0.013571, 0.013813, 0.014213, 0.015046, 0.016719", \
            "0.014844, 0.01508, 0.01547, 0.016287, 0.017948" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.01863, 0.018674, 0.018717, 0.018762, 0.018765", \
            "0.018307, 0.018347, 0.0184, 0.018441, 0.018448", \
            "0.01847, 0.018504, 0.01855, 0.018593, 0.018609", \
            "0.019466, 0.019466, 0.019488, 0.019522, 0.019546", \
            "0.021467, 0.021416, 0.02137, 0.021337, 0.021322" \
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
      capacitance : 0.0074579;
      rise_capacitance : 0.0074539;
      fall_capacitance : 0.007462;
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.00078166, 0.00043768, 0.00030026, 0.00040747, 0.00084963");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.0077821, 0.0074113, 0.0073435, 0.0074901, 0.0079209");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0055899;
      rise_capacitance : 0.0039344;
      fall_capacitance : 0.0072453;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.55, 0.44, 0.37", \
            "0.53, 0.42, 0.36", \
            "0.56, 0.45, 0.38" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.19, 0.1, -0.02", \
            "0.31, 0.21, 0.1", \
            "0.8, 0.74, 0.59" \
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
            "0.1, 0.18, 0.44", \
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
            "0.07, 0.11, 0.03", \
            "0.16, 0.21, 0.06", \
            "0.68, 0.72, 0.19" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.03, 0.07, 0.11", \
            "-0.03, -0.04, -0.04", \
            "-0.11, -0.24, -0.41" \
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
            "0.06, -0.1, -0.89", \
            "0.19, -0.04, -0.85", \
            "0.94, 0.49, -0.77" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "-0.03, -0.14, -0.36", \
            "-0.13, -0.27, -0.51", \
            "-0.4, -0.67, -1.14" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.0024672"); }
        fall_power (scalar) { values ("0.0067402"); }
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
            "0.21059, 0.25731, 0.34227, 0.54282, 1.0015", \
            "0.24441, 0.29097, 0.37524, 0.57465, 1.0334", \
            "0.31014, 0.35586, 0.43901, 0.63723, 1.0957", \
            "0.44152, 0.48937, 0.57345, 0.77083, 1.2277", \
            "0.60663, 0.65991, 0.74931, 0.95271, 1.4093" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.08777, 0.13566, 0.23402, 0.48889, 1.0879", \
            "0.087742, 0.13567, 0.23403, 0.48879, 1.0881", \
            "0.088101, 0.13597, 0.23413, 0.48834, 1.0879", \
            "0.099248, 0.14389, 0.23795, 0.48745, 1.0871", \
            "0.1177, 0.16008, 0.25091, 0.49423, 1.0869" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.38377, 0.45495, 0.57059, 0.79927, 1.2205", \
            "0.41564, 0.48691, 0.60252, 0.83111, 1.2524", \
            "0.47496, 0.54662, 0.66252, 0.89149, 1.3131", \
            "0.67178, 0.74553, 0.86422, 1.0966, 1.5213", \
            "1.0445, 1.1174, 1.2362, 1.4704, 1.8985" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.22166, 0.28684, 0.39475, 0.60906, 0.99662", \
            "0.22157, 0.28673, 0.39483, 0.60898, 0.99662", \
            "0.22297, 0.28813, 0.39586, 0.60976, 0.9971", \
            "0.23526, 0.29881, 0.40424, 0.61534, 1.0005", \
            "0.26834, 0.32191, 0.4183, 0.62381, 1.0056" \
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
            "0.35792, 0.40389, 0.48698, 0.68376, 1.1399", \
            "0.39095, 0.43692, 0.52, 0.71677, 1.173", \
            "0.45863, 0.50458, 0.58763, 0.78433, 1.2407", \
            "0.58336, 0.62932, 0.7122, 0.90848, 1.3645", \
            "0.7292, 0.7752, 0.8579, 1.0535, 1.5086" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.089026, 0.13655, 0.2335, 0.48587, 1.0858", \
            "0.088947, 0.13649, 0.23354, 0.48595, 1.0859", \
            "0.088909, 0.13652, 0.23355, 0.48594, 1.0858", \
            "0.089565, 0.13691, 0.23379, 0.48567, 1.0852", \
            "0.090589, 0.13775, 0.23394, 0.48495, 1.0847" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.39022, 0.45415, 0.56182, 0.78049, 1.1911", \
            "0.42179, 0.48534, 0.59272, 0.81131, 1.2219", \
            "0.48952, 0.5528, 0.66003, 0.87892, 1.2899", \
            "0.6258, 0.69118, 0.80113, 1.0238, 1.4387", \
            "0.77647, 0.84697, 0.96561, 1.1998, 1.623" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.19315, 0.25816, 0.36883, 0.58932, 0.98348", \
            "0.19267, 0.25757, 0.36815, 0.58875, 0.98311", \
            "0.19274, 0.25761, 0.36822, 0.58891, 0.98317", \
            "0.20006, 0.26572, 0.3765, 0.59581, 0.9881", \
            "0.2169, 0.28773, 0.40174, 0.619, 1.0023" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.014155, 0.014559, 0.015219, 0.016555, 0.019124", \
            "0.013853, 0.014251, 0.014893, 0.016197, 0.018774", \
            "0.013999, 0.014371, 0.014981, 0.016253, 0.018833", \
            "0.014829, 0.015195, 0.015795, 0.017044, 0.019611", \
            "0.016464, 0.016834, 0.017437, 0.01869, 0.02126" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.019486, 0.019522, 0.019588, 0.019649, 0.019694", \
            "0.019123, 0.019158, 0.019218, 0.019286, 0.019325", \
            "0.019175, 0.019206, 0.01926, 0.019326, 0.019368", \
            "0.020112, 0.020115, 0.020143, 0.020191, 0.020232", \
            "0.022075, 0.022026, 0.021989, 0.021971, 0.021968" \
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
