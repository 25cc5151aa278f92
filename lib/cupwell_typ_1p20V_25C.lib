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
      capacitance : 0.0060687;
      rise_capacitance : 0.0060732;
      fall_capacitance : 0.0060642;
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.00057649, 0.00026184, 0.00032188, 0.00094869, 0.002385");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.0078188, 0.0075398, 0.0076444, 0.0082924, 0.0096984");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0053304;
      rise_capacitance : 0.0035287;
      fall_capacitance : 0.0071321;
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
            "0.22, 0.14, 0.14", \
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
            "0.21, 0.29, 0.87", \
            "0.21, 0.28, 0.85", \
            "0.18, 0.24, 0.81" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.06, 0.13, 0.29", \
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
            "0.06, 0.08, 0.01", \
            "0.15, 0.13, 0.03", \
            "0.71, 0.51, 0.2" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.01, 0.03, 0.03", \
            "-0.04, -0.07, -0.11", \
            "-0.12, -0.27, -0.42" \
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
            "0.03, -0.09, -0.59", \
            "0.15, -0.02, -0.55", \
            "0.88, 0.83, -0.38" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "-0.02, -0.1, -0.24", \
            "-0.11, -0.24, -0.4", \
            "-0.32, -0.58, -1.08" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) { values ("0.002615"); }
        fall_power (scalar) { values ("0.0078054"); }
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
            "0.12528, 0.14955, 0.19479, 0.30316, 0.54926", \
            "0.15789, 0.18183, 0.22635, 0.33374, 0.5802", \
            "0.2105, 0.23452, 0.27858, 0.38479, 0.63117", \
            "0.28767, 0.31348, 0.35897, 0.46603, 0.71111", \
            "0.36564, 0.39523, 0.44394, 0.55323, 0.8004" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.055703, 0.082304, 0.13721, 0.2788, 0.60969", \
            "0.055609, 0.082422, 0.13712, 0.27864, 0.60976", \
            "0.059096, 0.084566, 0.13777, 0.27833, 0.60966", \
            "0.070398, 0.093761, 0.14438, 0.28036, 0.60966", \
            "0.086765, 0.10891, 0.15563, 0.2869, 0.6131" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.20839, 0.24336, 0.30191, 0.42047, 0.64369", \
            "0.2412, 0.27629, 0.33489, 0.45362, 0.67716", \
            "0.32669, 0.36269, 0.42256, 0.54302, 0.76839", \
            "0.54883, 0.58393, 0.6434, 0.76474, 0.99215", \
            "0.91923, 0.95962, 1.0227, 1.1447, 1.3735" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.13461, 0.16759, 0.22437, 0.34133, 0.56058", \
            "0.13549, 0.16833, 0.22494, 0.34171, 0.56082", \
            "0.14102, 0.17293, 0.22843, 0.34401, 0.56224", \
            "0.15363, 0.18204, 0.23462, 0.34777, 0.56451", \
            "0.22217, 0.24231, 0.28009, 0.3714, 0.57386" \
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
            "0.18471, 0.20886, 0.25357, 0.36023, 0.60621", \
            "0.21902, 0.24318, 0.28786, 0.39452, 0.64055", \
            "0.27003, 0.29415, 0.33877, 0.44531, 0.69131", \
            "0.34357, 0.36769, 0.41218, 0.51857, 0.7641", \
            "0.42912, 0.45331, 0.4978, 0.60404, 0.84914" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.055967, 0.082455, 0.13713, 0.27678, 0.60842", \
            "0.055816, 0.082531, 0.13713, 0.27677, 0.60843", \
            "0.056228, 0.082753, 0.1371, 0.27676, 0.60837", \
            "0.056756, 0.083323, 0.13758, 0.27671, 0.60818", \
            "0.058157, 0.084236, 0.13813, 0.27679, 0.60809" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.22106, 0.25111, 0.30365, 0.41468, 0.63054", \
            "0.25539, 0.2853, 0.33785, 0.4491, 0.66503", \
            "0.31269, 0.34349, 0.39741, 0.51053, 0.72832", \
            "0.39804, 0.43188, 0.49065, 0.61028, 0.83331", \
            "0.49764, 0.53252, 0.59187, 0.71372, 0.94561" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.11363, 0.14692, 0.20555, 0.32683, 0.55099", \
            "0.11359, 0.1468, 0.20547, 0.32682, 0.551", \
            "0.11669, 0.15027, 0.20912, 0.33008, 0.55335", \
            "0.12832, 0.16423, 0.22396, 0.34345, 0.56188", \
            "0.13452, 0.1691, 0.22869, 0.3512, 0.57755" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.016138, 0.016483, 0.017068, 0.018242, 0.020402", \
            "0.016092, 0.016415, 0.016956, 0.018082, 0.020263", \
            "0.016674, 0.016974, 0.017485, 0.018571, 0.020747", \
            "0.018379, 0.018661, 0.019144, 0.020185, 0.022327", \
            "0.02157, 0.021842, 0.02231, 0.023323, 0.025437" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.023613, 0.023672, 0.023747, 0.0238, 0.023797", \
            "0.023398, 0.023451, 0.02352, 0.023577, 0.023581", \
            "0.024179, 0.024205, 0.024253, 0.024305, 0.024318", \
            "0.026712, 0.026658, 0.026608, 0.026564, 0.026526", \
            "0.031467, 0.031328, 0.031141, 0.030894, 0.030659" \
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
      capacitance : 0.0076278;
      rise_capacitance : 0.0076256;
      fall_capacitance : 0.00763;
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.00079489, 0.00035957, 0.00034873, 0.00089224, 0.0022176");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          values ("0.0095552, 0.0091986, 0.0093047, 0.0099212, 0.011256");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0057137;
      rise_capacitance : 0.0039661;
      fall_capacitance : 0.0074614;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.29, 0.2, 0.23", \
            "0.28, 0.2, 0.23", \
            "0.29, 0.21, 0.23" \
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
            "0.06, 0.13, 0.32", \
            "0.18, 0.26, 0.48", \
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
            "0.07, 0.07, -0.03", \
            "0.16, 0.11, -0.03", \
            "0.71, 0.44, 0.07" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.25, 1.2");
          index_2 ("0.02, 0.25, 1.2");
          values ( \
            "0.02, 0.05, 0.05", \
            "-0.03, -0.06, -0.08", \
            "-0.11, -0.26, -0.42" \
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
            "0.01, -0.22, -0.86", \
            "0.1, -0.2, -0.83", \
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
        rise_power (scalar) { values ("0.0032603"); }
        fall_power (scalar) { values ("0.0084636"); }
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
            "0.12023, 0.14622, 0.19316, 0.30373, 0.55627", \
            "0.15423, 0.17988, 0.2261, 0.33564, 0.58813", \
            "0.21273, 0.23856, 0.28439, 0.39314, 0.64491", \
            "0.30767, 0.33674, 0.38547, 0.49662, 0.74723", \
            "0.42579, 0.4595, 0.51302, 0.62867, 0.88454" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.049946, 0.076195, 0.13029, 0.27169, 0.6053", \
            "0.049551, 0.076105, 0.13039, 0.27162, 0.6052", \
            "0.053703, 0.078684, 0.13115, 0.27123, 0.60486", \
            "0.0654, 0.089278, 0.13939, 0.2743, 0.60442", \
            "0.079219, 0.10293, 0.15045, 0.28198, 0.60864" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.22309, 0.26075, 0.32234, 0.44522, 0.67382", \
            "0.25116, 0.28886, 0.35048, 0.47334, 0.70195", \
            "0.32349, 0.36216, 0.42484, 0.54888, 0.77861", \
            "0.54251, 0.58053, 0.64317, 0.76824, 0.99972", \
            "0.91041, 0.95454, 1.0213, 1.1477, 1.3809" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.12013, 0.15351, 0.20991, 0.32385, 0.53366", \
            "0.12003, 0.15349, 0.20992, 0.32388, 0.53368", \
            "0.12466, 0.15762, 0.21322, 0.3261, 0.53502", \
            "0.13738, 0.16698, 0.21987, 0.33033, 0.53761", \
            "0.2018, 0.22394, 0.26249, 0.35245, 0.5472" \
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
            "0.21129, 0.23693, 0.28296, 0.39149, 0.64257", \
            "0.24525, 0.27092, 0.31693, 0.42548, 0.67662", \
            "0.30341, 0.329, 0.37492, 0.48326, 0.73435", \
            "0.39219, 0.41791, 0.46374, 0.57184, 0.82233", \
            "0.49509, 0.52109, 0.56719, 0.67526, 0.92475" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.050871, 0.076934, 0.13032, 0.27028, 0.60405", \
            "0.050628, 0.076882, 0.13038, 0.27031, 0.60404", \
            "0.050958, 0.076972, 0.13037, 0.27022, 0.60396", \
            "0.051629, 0.077621, 0.13068, 0.26998, 0.60352", \
            "0.053402, 0.079047, 0.13172, 0.2698, 0.60266" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.22878, 0.2629, 0.32075, 0.43888, 0.66231", \
            "0.26207, 0.29595, 0.35361, 0.47174, 0.69522", \
            "0.324, 0.35845, 0.41681, 0.53605, 0.76072", \
            "0.4225, 0.46061, 0.52465, 0.64882, 0.87785", \
            "0.53137, 0.56968, 0.63326, 0.76136, 1.002" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.10486, 0.13871, 0.19685, 0.31415, 0.52729", \
            "0.10468, 0.13842, 0.19655, 0.31393, 0.52715", \
            "0.10666, 0.14074, 0.19892, 0.31592, 0.52851", \
            "0.12011, 0.15622, 0.21431, 0.32813, 0.53541", \
            "0.12487, 0.15975, 0.21874, 0.33825, 0.55461" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.017581, 0.018071, 0.018898, 0.020599, 0.023885", \
            "0.017388, 0.017855, 0.018636, 0.020273, 0.023566", \
            "0.018061, 0.018504, 0.019249, 0.020838, 0.024113", \
            "0.020159, 0.020593, 0.021325, 0.022888, 0.026138", \
            "0.02408, 0.024516, 0.025249, 0.026809, 0.030058" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.6, 1.2");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ( \
            "0.024656, 0.024703, 0.024787, 0.024883, 0.024942", \
            "0.024294, 0.024337, 0.024416, 0.024512, 0.024575", \
            "0.024927, 0.024953, 0.025012, 0.025095, 0.025157", \
            "0.027415, 0.027363, 0.027325, 0.02731, 0.027307", \
            "0.032076, 0.031941, 0.031769, 0.031564, 0.031381" \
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
