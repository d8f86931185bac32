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
    area : 107.0496;
    cell_footprint : "sermux";
    cell_leakage_power : 5588;
    leakage_power () {
      value : 4339;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 5782;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 5127;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 6439;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 4989;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 6565;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 5008;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 6453;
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
            "0.1721, 0.1905, 0.2403, 0.3515, 0.5924, 0.9949", \
            "0.2035, 0.2216, 0.2715, 0.3828, 0.6236, 1.024", \
            "0.3099, 0.3282, 0.3782, 0.4897, 0.7317, 1.133", \
            "0.5639, 0.5935, 0.6602, 0.7778, 1.02, 1.421", \
            "0.7513, 0.7898, 0.8781, 1.012, 1.254, 1.654" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04228, 0.05641, 0.1086, 0.2559, 0.5978, 1.171", \
            "0.04278, 0.05681, 0.109, 0.2565, 0.5982, 1.17", \
            "0.046, 0.05937, 0.1104, 0.2568, 0.5983, 1.171", \
            "0.09331, 0.1067, 0.1459, 0.2723, 0.6037, 1.173", \
            "0.1368, 0.1542, 0.1961, 0.302, 0.6135, 1.179" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1947, 0.2126, 0.2576, 0.3438, 0.5132, 0.7914", \
            "0.2288, 0.2467, 0.2918, 0.378, 0.5468, 0.823", \
            "0.3206, 0.3386, 0.3839, 0.471, 0.6417, 0.9179", \
            "0.5039, 0.5218, 0.5669, 0.6532, 0.8217, 1.094", \
            "0.6348, 0.6534, 0.6995, 0.7869, 0.9568, 1.232" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04681, 0.05816, 0.0946, 0.1868, 0.4009, 0.7672", \
            "0.04701, 0.05838, 0.09483, 0.1873, 0.4012, 0.7672", \
            "0.04676, 0.05833, 0.09498, 0.1874, 0.4012, 0.7674", \
            "0.04811, 0.05931, 0.09501, 0.1857, 0.396, 0.7625", \
            "0.05242, 0.06313, 0.0981, 0.1883, 0.3996, 0.7627" \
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
            "0.1992, 0.2169, 0.266, 0.3767, 0.6178, 1.02", \
            "0.2321, 0.2499, 0.2992, 0.41, 0.6513, 1.052", \
            "0.3324, 0.3504, 0.4, 0.5116, 0.754, 1.155", \
            "0.5369, 0.5554, 0.6052, 0.7159, 0.9562, 1.356", \
            "0.6846, 0.7043, 0.7554, 0.8669, 1.108, 1.508" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04264, 0.05665, 0.1087, 0.256, 0.5979, 1.171", \
            "0.04267, 0.05681, 0.1088, 0.2561, 0.5983, 1.171", \
            "0.04334, 0.0573, 0.1094, 0.2564, 0.5985, 1.171", \
            "0.04656, 0.05993, 0.1103, 0.2553, 0.5956, 1.169", \
            "0.05221, 0.06484, 0.1135, 0.2573, 0.5967, 1.167" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1878, 0.2058, 0.251, 0.3372, 0.5065, 0.7832", \
            "0.2185, 0.2365, 0.2818, 0.3678, 0.5367, 0.8128", \
            "0.3234, 0.3413, 0.3864, 0.4732, 0.6433, 0.9194", \
            "0.5779, 0.6044, 0.6646, 0.7621, 0.937, 1.214", \
            "0.7601, 0.7937, 0.8712, 0.9857, 1.166, 1.443" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0464, 0.05772, 0.09407, 0.1863, 0.4009, 0.7673", \
            "0.0467, 0.05807, 0.09456, 0.1871, 0.4011, 0.7675", \
            "0.048, 0.05925, 0.0954, 0.1874, 0.4011, 0.7674", \
            "0.09271, 0.1037, 0.1336, 0.2121, 0.4145, 0.7729", \
            "0.1344, 0.1482, 0.181, 0.2493, 0.4332, 0.7842" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0337, 0.03428, 0.03468, 0.03516, 0.03511, 0.03563", \
            "0.03112, 0.03132, 0.03159, 0.0316, 0.03165, 0.03209", \
            "0.03094, 0.03107, 0.03138, 0.03177, 0.03218, 0.03238", \
            "0.0383, 0.03829, 0.03844, 0.0387, 0.03895, 0.03916", \
            "0.05088, 0.05075, 0.05074, 0.05091, 0.05116, 0.05134" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03902, 0.0401, 0.04052, 0.04099, 0.0409, 0.04124", \
            "0.03681, 0.03708, 0.03748, 0.03744, 0.03735, 0.03772", \
            "0.03669, 0.03684, 0.03722, 0.03761, 0.03801, 0.03813", \
            "0.04407, 0.04404, 0.0442, 0.04448, 0.04472, 0.04488", \
            "0.05663, 0.05647, 0.05643, 0.05661, 0.05686, 0.05703" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005691;
      rise_capacitance : 0.00569;
      rise_capacitance_range (0.00569, 0.00569);
      fall_capacitance : 0.005691;
      fall_capacitance_range (0.005691, 0.005691);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.3123, 0.4025, 0.6552", \
            "0.4446, 0.5348, 0.786", \
            "0.6652, 0.7528, 0.9965" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.2556, 0.1747, 0.1233", \
            "0.387, 0.3047, 0.2581", \
            "0.6015, 0.5116, 0.4618" \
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
            "-0.1605, -0.3024, -0.508", \
            "-0.2921, -0.434, -0.6377", \
            "-0.5036, -0.6427, -0.8443" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.1243, -0.07675, -0.01762", \
            "-0.2552, -0.2088, -0.1537", \
            "-0.4569, -0.4052, -0.3595" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00569;
      rise_capacitance : 0.005689;
      rise_capacitance_range (0.005689, 0.005689);
      fall_capacitance : 0.00569;
      fall_capacitance_range (0.00569, 0.00569);
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.2708, 0.1936, 0.1487", \
            "0.4043, 0.326, 0.2862", \
            "0.6267, 0.5444, 0.5013" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.2693, 0.3741, 0.6019", \
            "0.4031, 0.5066, 0.7328", \
            "0.6241, 0.7204, 0.9406" \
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
            "-0.1295, -0.08865, -0.05027", \
            "-0.2606, -0.224, -0.1945", \
            "-0.4778, -0.4354, -0.4173" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.1673, -0.2977, -0.4859", \
            "-0.2994, -0.4297, -0.6154", \
            "-0.5083, -0.6347, -0.8183" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.0726;
      rise_capacitance : 0.07309;
      rise_capacitance_range (0.07126, 0.07491);
      fall_capacitance : 0.07212;
      fall_capacitance_range (0.06936, 0.07487);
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
