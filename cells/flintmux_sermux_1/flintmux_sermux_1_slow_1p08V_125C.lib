/* flintmux_sermux_1_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_sermux_1_slow_1p08V_125C) {
  comment : "flintmux slow_1p08V_125C: post-layout, own ngspice characterization";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (flintmux_sermux_1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_sermux_1_slow_1p08V_125C;
  lu_table_template (flintmux_delay_5x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
  }
  power_lut_template (flintmux_power_5x6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
  }
  lu_table_template (flintmux_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.3294, 1.263");
    index_2 ("0.0186, 0.3294, 1.263");
  }
  cell (flintmux_sermux_1) {
    area : 88.9056;
    cell_footprint : "sermux";
    cell_leakage_power : 4223;
    leakage_power () {
      value : 4029;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 4620;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 3626;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 5201;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 4616;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 4222;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 3442;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 4031;
      when : "D0&D1&CK";
    }
    pin (Y) {
      direction : "output";
      function : "(CK&IQD0)|(!CK&IQD1)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2401, 0.2528, 0.2893, 0.3772, 0.5722, 0.8959", \
            "0.2803, 0.293, 0.3296, 0.418, 0.6142, 0.9374", \
            "0.3593, 0.372, 0.4085, 0.4968, 0.6921, 1.016", \
            "0.5398, 0.5527, 0.5894, 0.6775, 0.8727, 1.196", \
            "0.6778, 0.6909, 0.7277, 0.8159, 1.011, 1.335" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0297, 0.04, 0.08186, 0.2028, 0.4802, 0.9434", \
            "0.02965, 0.04003, 0.08198, 0.2031, 0.4806, 0.9434", \
            "0.02939, 0.03981, 0.08176, 0.203, 0.4806, 0.9434", \
            "0.03031, 0.04055, 0.08224, 0.2031, 0.4805, 0.9434", \
            "0.03158, 0.04164, 0.08276, 0.2032, 0.4806, 0.9436" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2344, 0.2473, 0.2822, 0.3589, 0.5247, 0.8004", \
            "0.2924, 0.3053, 0.3402, 0.4174, 0.5845, 0.8594", \
            "0.4319, 0.445, 0.4803, 0.5574, 0.7237, 0.9989", \
            "0.8003, 0.8158, 0.8542, 0.9328, 1.099, 1.374", \
            "1.127, 1.146, 1.192, 1.273, 1.44, 1.714" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02949, 0.03899, 0.07306, 0.1678, 0.3878, 0.7568", \
            "0.02981, 0.03928, 0.07336, 0.1678, 0.3882, 0.757", \
            "0.03134, 0.04065, 0.07429, 0.1683, 0.3881, 0.7569", \
            "0.04362, 0.05193, 0.08203, 0.1717, 0.3888, 0.7571", \
            "0.06163, 0.07024, 0.09731, 0.1799, 0.3918, 0.7577" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2462, 0.2589, 0.2955, 0.3835, 0.5783, 0.9021", \
            "0.2966, 0.3095, 0.3461, 0.4342, 0.6299, 0.9534", \
            "0.4375, 0.4506, 0.4875, 0.5757, 0.7707, 1.094", \
            "0.826, 0.8421, 0.8819, 0.9701, 1.164, 1.488", \
            "1.183, 1.204, 1.251, 1.341, 1.535, 1.858" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02984, 0.04016, 0.08194, 0.2029, 0.4802, 0.9434", \
            "0.03022, 0.04048, 0.08216, 0.2031, 0.4806, 0.9433", \
            "0.03195, 0.04199, 0.08291, 0.2032, 0.4805, 0.9435", \
            "0.04401, 0.05304, 0.08906, 0.2051, 0.481, 0.9436", \
            "0.06243, 0.07207, 0.1035, 0.2101, 0.4822, 0.9439" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2436, 0.2564, 0.2912, 0.368, 0.5342, 0.8096", \
            "0.2857, 0.2985, 0.3334, 0.4105, 0.578, 0.8531", \
            "0.3838, 0.3966, 0.4315, 0.5087, 0.6756, 0.9507", \
            "0.6214, 0.6343, 0.6692, 0.7463, 0.9127, 1.188", \
            "0.8516, 0.8646, 0.8998, 0.9769, 1.143, 1.418" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02927, 0.0388, 0.07294, 0.1677, 0.3879, 0.7567", \
            "0.02932, 0.03886, 0.07309, 0.1679, 0.3882, 0.757", \
            "0.02926, 0.03876, 0.07296, 0.168, 0.3882, 0.757", \
            "0.02992, 0.03939, 0.07329, 0.1681, 0.3881, 0.7569", \
            "0.03094, 0.04031, 0.07391, 0.1681, 0.388, 0.757" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03153, 0.03204, 0.03237, 0.03289, 0.03278, 0.03269", \
            "0.03009, 0.03027, 0.03065, 0.03104, 0.03131, 0.03135", \
            "0.02975, 0.02991, 0.03025, 0.03058, 0.03068, 0.03074", \
            "0.03377, 0.03407, 0.03484, 0.03555, 0.03572, 0.03579", \
            "0.04426, 0.04445, 0.04503, 0.04596, 0.0466, 0.04668" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02813, 0.02886, 0.02926, 0.02976, 0.02946, 0.02948", \
            "0.02683, 0.02707, 0.02753, 0.02793, 0.02812, 0.02817", \
            "0.02665, 0.02684, 0.02724, 0.02758, 0.02777, 0.0278", \
            "0.03157, 0.03182, 0.03245, 0.03296, 0.03312, 0.03321", \
            "0.04225, 0.0424, 0.0429, 0.04363, 0.044, 0.04405" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005813;
      rise_capacitance : 0.005887;
      rise_capacitance_range (0.005247, 0.006528);
      fall_capacitance : 0.005739;
      fall_capacitance_range (0.005089, 0.00639);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1278, 0.07799, 0.1114", \
            "0.2782, 0.2, 0.1414", \
            "0.5556, 0.4117, 0.3043" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.2066, 0.3017, 0.4897", \
            "0.3539, 0.4328, 0.605", \
            "0.6249, 0.6653, 0.7948" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.02056, 0.0299, 0.117", \
            "-0.1129, -0.07329, 0.01762", \
            "-0.2179, -0.1851, -0.1003" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.09612, -0.1959, -0.3264", \
            "-0.2127, -0.3083, -0.428", \
            "-0.3581, -0.4684, -0.5615" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005814;
      rise_capacitance : 0.005888;
      rise_capacitance_range (0.005251, 0.006525);
      fall_capacitance : 0.005741;
      fall_capacitance_range (0.005093, 0.006388);
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1575, 0.2575, 0.4406", \
            "0.3161, 0.3994, 0.5599", \
            "0.602, 0.6551, 0.7795" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1626, 0.1016, 0.08359", \
            "0.3029, 0.2178, 0.1673", \
            "0.5645, 0.4101, 0.2958" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.07144, -0.1758, -0.3137", \
            "-0.1913, -0.2917, -0.4176", \
            "-0.3474, -0.4809, -0.5876" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.03896, 0.002606, 0.04529", \
            "-0.1375, -0.1039, -0.06105", \
            "-0.2447, -0.2088, -0.1582" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.03796;
      rise_capacitance : 0.03793;
      rise_capacitance_range (0.0355, 0.04035);
      fall_capacitance : 0.038;
      fall_capacitance_range (0.03568, 0.04031);
    }
    ff (IQD0,IQND0) {
      clocked_on : "CK";
      next_state : "D0";
    }
    ff (IQD1,IQND1) {
      clocked_on : "!CK";
      next_state : "D1";
    }
  }
}
