/* cupwell_typ_1p20V_25C
 * Written by python3 -m cupwell.characterise from the netlist of
 * signoff extract, do not edit */
library (cupwell_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (VPW, 0);
  voltage_map (VNW, 1.2);
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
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
    cell_leakage_power : 195.9;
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
      value : 229.06;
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
      value : 0.07518;
    }
    leakage_power () {
      related_pg_pin : "VDD";
      when : "!CK&D&Q";
      value : 201.25;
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
      value : 0.062804;
    }
    leakage_power () {
      related_pg_pin : "VDD";
      when : "CK&!D&!Q";
      value : 193.03;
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
      value : 0.14873;
    }
    leakage_power () {
      related_pg_pin : "VDD";
      when : "CK&D&Q";
      value : 159.83;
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
      value : 0.13635;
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
      capacitance : 0.0060683;
      rise_capacitance : 0.0060711;
      fall_capacitance : 0.0060656;
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.00056994, 0.00026188, 0.00032503, 0.00095614, 0.0023914");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.0078203, 0.0075377, 0.0076509, 0.0083018, 0.0097035");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0053315;
      rise_capacitance : 0.0035305;
      fall_capacitance : 0.0071325;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.29, 0.22, 0.27", \
            "0.29, 0.21, 0.27", \
            "0.28, 0.21, 0.28" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.1, 0.03, 0.02", \
            "0.21, 0.14, 0.14", \
            "0.67, 0.61, 0.59" \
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
            "0.21, 0.29, 0.88", \
            "0.21, 0.28, 0.85", \
            "0.18, 0.24, 0.81" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.06, 0.13, 0.3", \
            "0.18, 0.26, 0.46", \
            "0.57, 0.65, 1.46" \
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
            "0.06, 0.07, 0.01", \
            "0.15, 0.13, 0.03", \
            "0.72, 0.52, 0.19" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.01, 0.02, 0.01", \
            "-0.03, -0.07, -0.11", \
            "-0.09, -0.27, -0.42" \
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
            "0.03, -0.08, -0.59", \
            "0.15, -0.02, -0.54", \
            "0.88, 0.84, -0.38" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "-0.02, -0.11, -0.24", \
            "-0.11, -0.24, -0.4", \
            "-0.33, -0.58, -1.08" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.0026155"); }
        fall_power (scalar) { values ("0.0078121"); }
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
            "0.12568, 0.14998, 0.19522, 0.30363, 0.54981", \
            "0.15785, 0.18177, 0.22631, 0.33373, 0.58026", \
            "0.21045, 0.23444, 0.27851, 0.38474, 0.63116", \
            "0.28767, 0.31344, 0.35891, 0.46599, 0.71107", \
            "0.36561, 0.39522, 0.44391, 0.55321, 0.80043" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.055297, 0.082183, 0.13718, 0.2788, 0.61022", \
            "0.055292, 0.082184, 0.13706, 0.27875, 0.61027", \
            "0.058569, 0.084219, 0.13772, 0.27835, 0.60978", \
            "0.06984, 0.093719, 0.14431, 0.28033, 0.61004", \
            "0.086739, 0.10904, 0.1558, 0.28696, 0.61324" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.20908, 0.24409, 0.30268, 0.42122, 0.64438", \
            "0.24127, 0.2764, 0.33501, 0.45374, 0.67721", \
            "0.32673, 0.36275, 0.42262, 0.54305, 0.76832", \
            "0.54876, 0.58389, 0.64338, 0.76467, 0.99197", \
            "0.91895, 0.95949, 1.0226, 1.1446, 1.3732" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.13468, 0.16764, 0.22442, 0.3413, 0.56042", \
            "0.13556, 0.16837, 0.22496, 0.34167, 0.56065", \
            "0.14096, 0.1729, 0.22839, 0.34396, 0.56205", \
            "0.15359, 0.18198, 0.23459, 0.34775, 0.56434", \
            "0.22276, 0.24268, 0.28028, 0.37165, 0.5738" \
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
            "0.18517, 0.20932, 0.25405, 0.36072, 0.60676", \
            "0.21899, 0.24314, 0.28784, 0.39451, 0.6406", \
            "0.26989, 0.29402, 0.33864, 0.44522, 0.69127", \
            "0.34348, 0.36758, 0.41208, 0.51848, 0.76407", \
            "0.42902, 0.4532, 0.49769, 0.60395, 0.84907" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.055572, 0.082345, 0.13703, 0.27695, 0.60897", \
            "0.055553, 0.082346, 0.13702, 0.27693, 0.60897", \
            "0.055813, 0.082497, 0.13713, 0.2768, 0.60886", \
            "0.056471, 0.083039, 0.13755, 0.27674, 0.60853", \
            "0.057667, 0.08397, 0.13806, 0.27689, 0.60817" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.22168, 0.25177, 0.30438, 0.41543, 0.6313", \
            "0.25549, 0.28546, 0.33809, 0.44934, 0.66526", \
            "0.31263, 0.34343, 0.39736, 0.51048, 0.72824", \
            "0.39798, 0.4318, 0.49061, 0.61024, 0.83322", \
            "0.4976, 0.5325, 0.59186, 0.7137, 0.94548" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.1138, 0.14707, 0.20573, 0.32691, 0.55088", \
            "0.11374, 0.14698, 0.20566, 0.32689, 0.55089", \
            "0.11674, 0.15036, 0.20921, 0.33009, 0.55319", \
            "0.12835, 0.16432, 0.22403, 0.34342, 0.56173", \
            "0.13455, 0.16915, 0.22873, 0.35117, 0.5774" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.016133, 0.016473, 0.017062, 0.018233, 0.020395", \
            "0.016089, 0.016413, 0.016956, 0.018081, 0.020264", \
            "0.016677, 0.016979, 0.017491, 0.018578, 0.020754", \
            "0.018393, 0.018675, 0.019157, 0.0202, 0.022342", \
            "0.021584, 0.021855, 0.022324, 0.023336, 0.02545" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.023638, 0.023697, 0.023772, 0.023827, 0.023821", \
            "0.023404, 0.023456, 0.023527, 0.023583, 0.023586", \
            "0.024189, 0.024215, 0.024262, 0.024316, 0.024329", \
            "0.026727, 0.026674, 0.026624, 0.02658, 0.026541", \
            "0.031481, 0.03134, 0.031153, 0.030907, 0.030672" \
          );
        }
      }
    }
  }
  cell (cup_detff17_1) {
    area : 62.093;
    dont_use : true;
    cell_leakage_power : 191.64;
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
      value : 215.92;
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
      value : 0.078429;
    }
    leakage_power () {
      related_pg_pin : "VDD";
      when : "!CK&D&Q";
      value : 205.48;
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
      value : 0.062951;
    }
    leakage_power () {
      related_pg_pin : "VDD";
      when : "CK&!D&!Q";
      value : 178.76;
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
      value : 0.15198;
    }
    leakage_power () {
      related_pg_pin : "VDD";
      when : "CK&D&Q";
      value : 165.97;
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
      value : 0.1365;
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
      capacitance : 0.0076274;
      rise_capacitance : 0.0076228;
      fall_capacitance : 0.0076321;
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.00077729, 0.00035521, 0.000352, 0.00090097, 0.0022241");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.0095597, 0.0092, 0.0093109, 0.00993, 0.011261");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0057145;
      rise_capacitance : 0.0039674;
      fall_capacitance : 0.0074615;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.29, 0.2, 0.23", \
            "0.28, 0.2, 0.23", \
            "0.27, 0.21, 0.23" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.11, 0.02, -0.01", \
            "0.22, 0.14, 0.11", \
            "0.66, 0.61, 0.57" \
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
            "0.25, 0.32, 0.89", \
            "0.23, 0.3, 0.87", \
            "0.23, 0.27, 0.81" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.06, 0.13, 0.31", \
            "0.18, 0.26, 0.46", \
            "0.56, 0.67, 1.46" \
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
            "0.06, 0.06, -0.03", \
            "0.15, 0.11, -0.03", \
            "0.72, 0.44, 0.07" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.01, 0.04, 0.06", \
            "-0.02, -0.06, -0.08", \
            "-0.08, -0.26, -0.42" \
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
            "0.02, -0.21, -0.85", \
            "0.1, -0.2, -0.82", \
            "0.71, -0.12, -0.77" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "-0.03, -0.11, -0.25", \
            "-0.12, -0.25, -0.41", \
            "-0.36, -0.59, -1.09" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.0032618"); }
        fall_power (scalar) { values ("0.00847"); }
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
            "0.12068, 0.14663, 0.19358, 0.30418, 0.55679", \
            "0.15421, 0.17982, 0.22607, 0.33564, 0.58818", \
            "0.21274, 0.23852, 0.28435, 0.39313, 0.64492", \
            "0.30772, 0.33675, 0.38545, 0.49662, 0.74723", \
            "0.42579, 0.45954, 0.51302, 0.62868, 0.88461" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.049272, 0.075799, 0.1302, 0.27188, 0.60558", \
            "0.04936, 0.075904, 0.13032, 0.27166, 0.60569", \
            "0.053174, 0.078262, 0.13107, 0.27139, 0.60539", \
            "0.065212, 0.088868, 0.13926, 0.2743, 0.60459", \
            "0.078732, 0.1029, 0.15051, 0.2821, 0.60877" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.22364, 0.26129, 0.32291, 0.44576, 0.67427", \
            "0.25127, 0.289, 0.35063, 0.47348, 0.70202", \
            "0.32355, 0.36221, 0.42492, 0.54893, 0.77853", \
            "0.54243, 0.58049, 0.64315, 0.76817, 0.99951", \
            "0.90996, 0.95436, 1.0212, 1.1475, 1.3806" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.12004, 0.15352, 0.20991, 0.32381, 0.53343", \
            "0.11998, 0.15352, 0.20993, 0.32386, 0.53346", \
            "0.12459, 0.15758, 0.21324, 0.32605, 0.5348", \
            "0.1375, 0.16695, 0.21985, 0.3303, 0.5374", \
            "0.20198, 0.22393, 0.26269, 0.35264, 0.54703" \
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
            "0.21176, 0.2374, 0.28345, 0.39199, 0.64313", \
            "0.24523, 0.27086, 0.3169, 0.42545, 0.67665", \
            "0.30328, 0.32886, 0.3748, 0.48316, 0.73429", \
            "0.39216, 0.41782, 0.46367, 0.57178, 0.82232", \
            "0.49505, 0.52103, 0.56713, 0.67523, 0.92474" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.050232, 0.076563, 0.13034, 0.27044, 0.60446", \
            "0.050268, 0.076561, 0.13032, 0.27046, 0.60455", \
            "0.050363, 0.076634, 0.13031, 0.27039, 0.60446", \
            "0.051244, 0.077258, 0.13059, 0.27005, 0.60365", \
            "0.052864, 0.078659, 0.13163, 0.26995, 0.6028" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.22933, 0.26347, 0.32138, 0.43953, 0.6629", \
            "0.2621, 0.29604, 0.35375, 0.47191, 0.69533", \
            "0.32389, 0.35836, 0.41673, 0.53596, 0.76056", \
            "0.42239, 0.46052, 0.52458, 0.64876, 0.8777", \
            "0.5313, 0.56964, 0.63321, 0.7613, 1.0018" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.10495, 0.13882, 0.19697, 0.31419, 0.52713", \
            "0.10471, 0.13852, 0.19665, 0.31398, 0.527", \
            "0.10673, 0.14078, 0.19896, 0.31592, 0.52833", \
            "0.12012, 0.15629, 0.21435, 0.32811, 0.53525", \
            "0.12476, 0.15976, 0.21876, 0.33821, 0.5544" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.017573, 0.01806, 0.01889, 0.020592, 0.023879", \
            "0.017387, 0.017852, 0.018633, 0.020272, 0.023567", \
            "0.018069, 0.01851, 0.019255, 0.020844, 0.024121", \
            "0.020175, 0.020608, 0.021338, 0.022902, 0.026154", \
            "0.024094, 0.024529, 0.025263, 0.026824, 0.030074" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.024664, 0.024718, 0.024797, 0.024897, 0.024954", \
            "0.024297, 0.024338, 0.024417, 0.024514, 0.024576", \
            "0.024932, 0.02496, 0.025018, 0.025101, 0.025162", \
            "0.027427, 0.027378, 0.02734, 0.027324, 0.027321", \
            "0.032085, 0.031951, 0.03178, 0.031575, 0.031393" \
          );
        }
      }
    }
  }
  cell (cup_inv_1) {
    area : 14.112;
    cell_leakage_power : 45.773;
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
      value : 37.481;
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
      value : 0.015831;
    }
    leakage_power () {
      related_pg_pin : "VDD";
      when : "A";
      value : 53.892;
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
      value : 0.15643;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0029977;
      rise_capacitance : 0.0029976;
      fall_capacitance : 0.0029978;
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
            "0.019683, 0.028357, 0.045232, 0.086617, 0.18252", \
            "0.040292, 0.057147, 0.079357, 0.12124, 0.2177", \
            "0.057696, 0.085857, 0.12396, 0.18463, 0.28321", \
            "0.078048, 0.1216, 0.1829, 0.28399, 0.42982", \
            "0.095148, 0.15519, 0.24144, 0.38841, 0.60704" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.012087, 0.023506, 0.047472, 0.1075, 0.24737", \
            "0.029765, 0.040061, 0.056261, 0.10847, 0.24749", \
            "0.052069, 0.06976, 0.092944, 0.13384, 0.25173", \
            "0.089112, 0.11806, 0.15727, 0.21922, 0.31577", \
            "0.139, 0.18035, 0.23793, 0.33152, 0.4655" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.018303, 0.025244, 0.03865, 0.071502, 0.14767", \
            "0.039571, 0.054487, 0.073942, 0.10796, 0.18464", \
            "0.059527, 0.085062, 0.11906, 0.17242, 0.25342", \
            "0.08599, 0.12665, 0.1827, 0.27327, 0.4018", \
            "0.11354, 0.17056, 0.25114, 0.38548, 0.58087" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0093007, 0.017473, 0.035306, 0.079873, 0.18389", \
            "0.025736, 0.033782, 0.045226, 0.081776, 0.18384", \
            "0.047301, 0.061663, 0.079939, 0.10974, 0.19105", \
            "0.084127, 0.1088, 0.14083, 0.18971, 0.26059", \
            "0.13442, 0.17105, 0.2198, 0.29601, 0.4014" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.0038116, 0.0039379, 0.0040499, 0.0041405, 0.0041846", \
            "0.0038324, 0.0038336, 0.003876, 0.0039756, 0.0040845", \
            "0.0042542, 0.0041359, 0.0040436, 0.0039985, 0.0040356", \
            "0.00553, 0.0052168, 0.0048954, 0.0045527, 0.0043034", \
            "0.0079837, 0.0074391, 0.0068056, 0.0060309, 0.0052972" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "-0.0005976, -0.00046022, -0.00035232, -0.00028156, -0.0002426", \
            "-0.00062949, -0.00060925, -0.00054098, -0.00042616, -0.00032668", \
            "-0.00023161, -0.00034166, -0.0004161, -0.00042858, -0.00036991", \
            "0.0010245, 0.00070663, 0.0003877, 6.6701e-05, -0.00014147", \
            "0.003465, 0.0029056, 0.0022555, 0.0014782, 0.00077724" \
          );
        }
      }
    }
  }
  cell (cup_tie) {
    area : 14.112;
    cell_leakage_power : 31.898;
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
      value : 31.881;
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
      value : 0.016192;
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
