/* flintmux_tinv_16_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_16_slow_1p08V_125C) {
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
  operating_conditions (flintmux_tinv_16_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_tinv_16_slow_1p08V_125C;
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
  cell (flintmux_tinv_16) {
    area : 67.1328;
    cell_footprint : "tinv";
    cell_leakage_power : 4393;
    leakage_power () {
      value : 3105;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 1666;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 10600;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 2201;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.016;
      three_state : "TE_B";
      max_capacitance : 4.8;
      capacitance : 0.01449;
      rise_capacitance : 0.01449;
      rise_capacitance_range (0.01448, 0.0145);
      fall_capacitance : 0.01449;
      fall_capacitance_range (0.01449, 0.0145);
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06621, 0.1136, 0.2788, 0.715, 1.694, 3.326", \
            "0.09225, 0.1395, 0.3061, 0.7436, 1.723, 3.356", \
            "0.1323, 0.1934, 0.3691, 0.807, 1.787, 3.419", \
            "0.1994, 0.3051, 0.5614, 1.05, 2.032, 3.664", \
            "0.2482, 0.3909, 0.7296, 1.323, 2.359, 3.991" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04686, 0.107, 0.335, 0.9447, 2.316, 4.601", \
            "0.0491, 0.1069, 0.3353, 0.9447, 2.316, 4.601", \
            "0.0721, 0.1302, 0.3407, 0.9447, 2.316, 4.601", \
            "0.1587, 0.2335, 0.4509, 0.9907, 2.317, 4.601", \
            "0.243, 0.3446, 0.5997, 1.146, 2.38, 4.603" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.07193, 0.1073, 0.2257, 0.535, 1.23, 2.387", \
            "0.09164, 0.1283, 0.2485, 0.5589, 1.254, 2.411", \
            "0.1288, 0.1779, 0.3109, 0.6231, 1.319, 2.476", \
            "0.2055, 0.3013, 0.517, 0.8941, 1.598, 2.756", \
            "0.2651, 0.3981, 0.7011, 1.186, 1.97, 3.132" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04109, 0.08302, 0.2374, 0.6501, 1.578, 3.123", \
            "0.04251, 0.08326, 0.2375, 0.6501, 1.578, 3.123", \
            "0.05795, 0.1027, 0.2463, 0.6501, 1.578, 3.123", \
            "0.1415, 0.2035, 0.3575, 0.7126, 1.585, 3.123", \
            "0.2284, 0.3182, 0.5095, 0.8769, 1.674, 3.139" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0322, 0.07215, 0.228, 0.6346, 1.549, 3.072", \
            "0.06165, 0.1051, 0.2604, 0.6675, 1.582, 3.105", \
            "0.09821, 0.187, 0.3599, 0.7668, 1.681, 3.204", \
            "0.088, 0.3043, 0.6785, 1.163, 2.077, 3.599", \
            "-0.03579, 0.3076, 0.9042, 1.632, 2.605, 4.126" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02735, 0.09741, 0.3318, 0.9448, 2.316, 4.601", \
            "0.04132, 0.1007, 0.332, 0.9447, 2.316, 4.601", \
            "0.09034, 0.1591, 0.3451, 0.9448, 2.316, 4.601", \
            "0.237, 0.3791, 0.5862, 1.033, 2.316, 4.601", \
            "0.4104, 0.6132, 0.9045, 1.347, 2.422, 4.601" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.09439, 0.1308, 0.2482, 0.5521, 1.235, 2.371", \
            "0.1281, 0.1654, 0.2826, 0.5868, 1.269, 2.406", \
            "0.2133, 0.2542, 0.3721, 0.6761, 1.358, 2.495", \
            "0.3686, 0.4289, 0.5557, 0.8592, 1.54, 2.675", \
            "0.4728, 0.553, 0.697, 0.9996, 1.68, 2.814" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1035, 0.0882, 0.2378, 0.6501, 1.578, 3.123", \
            "0.05887, 0.08784, 0.2382, 0.6502, 1.578, 3.123", \
            "0.0637, 0.0935, 0.2389, 0.6502, 1.578, 3.123", \
            "0.1075, 0.1293, 0.2517, 0.6524, 1.578, 3.123", \
            "0.1533, 0.174, 0.2772, 0.6581, 1.58, 3.123" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05049, 0.05049, 0.05049, 0.05049, 0.05049, 0.05049", \
            "0.08493, 0.08493, 0.08493, 0.08493, 0.08493, 0.08493", \
            "0.1454, 0.1454, 0.1454, 0.1454, 0.1454, 0.1454", \
            "0.2621, 0.2621, 0.2621, 0.2621, 0.2621, 0.2621", \
            "0.3412, 0.3412, 0.3412, 0.3412, 0.3412, 0.3412" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02839, 0.02839, 0.02839, 0.02839, 0.02839, 0.02839", \
            "0.04924, 0.04924, 0.04924, 0.04924, 0.04924, 0.04924", \
            "0.1106, 0.1106, 0.1106, 0.1106, 0.1106, 0.1106", \
            "0.2997, 0.2997, 0.2997, 0.2997, 0.2997, 0.2997", \
            "0.497, 0.497, 0.497, 0.497, 0.497, 0.497" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01545, 0.01545, 0.01545, 0.01545, 0.01545, 0.01545", \
            "0.00666, 0.00666, 0.00666, 0.00666, 0.00666, 0.00666", \
            "-0.006787, -0.006787, -0.006787, -0.006787, -0.006787, -0.006787", \
            "-0.05162, -0.05162, -0.05162, -0.05162, -0.05162, -0.05162", \
            "-0.108, -0.108, -0.108, -0.108, -0.108, -0.108" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02404, 0.02404, 0.02404, 0.02404, 0.02404, 0.02404", \
            "0.07489, 0.07489, 0.07489, 0.07489, 0.07489, 0.07489", \
            "0.2384, 0.2384, 0.2384, 0.2384, 0.2384, 0.2384", \
            "0.9024, 0.9024, 0.9024, 0.9024, 0.9024, 0.9024", \
            "1.791, 1.791, 1.791, 1.791, 1.791, 1.791" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.08531, 0.08713, 0.08789, 0.05525, 0.09109, -0.03932", \
            "0.08231, 0.08412, 0.08622, 0.08999, 0.09066, 0.0903", \
            "0.08135, 0.08297, 0.08528, 0.08739, 0.09026, 0.08483", \
            "0.09754, 0.09453, 0.09119, 0.08997, 0.08939, 0.09097", \
            "0.1307, 0.124, 0.1118, 0.1018, 0.09588, 0.09433" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "-0.005996, -0.003827, -0.003477, -0.002442, -0.002577, -0.002334", \
            "-0.008993, -0.007148, -0.005723, -0.00468, -0.004169, -0.003859", \
            "-0.009576, -0.008752, -0.006959, -0.005474, -0.004647, -0.004204", \
            "0.005088, 0.0024, -0.001102, -0.002965, -0.003547, -0.003651", \
            "0.03775, 0.03128, 0.01954, 0.00939, 0.003318, 0.0004402" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04701, 0.04803, 0.04843, 0.04902, 0.04965, 0.05009", \
            "0.04562, 0.04696, 0.04763, 0.04837, 0.04894, 0.04938", \
            "0.04644, 0.04714, 0.04795, 0.04841, 0.04888, 0.04928", \
            "0.05068, 0.05042, 0.05041, 0.05093, 0.05148, 0.0519", \
            "0.0566, 0.05563, 0.0552, 0.05517, 0.05556, 0.05594" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03914, 0.04024, 0.04013, 0.03998, 0.04028, 0.0405", \
            "0.03869, 0.03893, 0.03905, 0.03917, 0.03946, 0.03969", \
            "0.03864, 0.039, 0.03944, 0.03992, 0.04023, 0.04047", \
            "0.04086, 0.04124, 0.04173, 0.04213, 0.04241, 0.04264", \
            "0.04496, 0.04529, 0.04572, 0.04616, 0.04649, 0.04671" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.06844;
      rise_capacitance : 0.06947;
      rise_capacitance_range (0.06061, 0.07834);
      fall_capacitance : 0.0674;
      fall_capacitance_range (0.05835, 0.07645);
      internal_power () {
        rise_power (scalar) {
          values ("-0.03499");
        }
        fall_power (scalar) {
          values ("0.03586");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.02226;
      rise_capacitance : 0.02225;
      rise_capacitance_range (0.01995, 0.02455);
      fall_capacitance : 0.02226;
      fall_capacitance_range (0.01996, 0.02456);
    }
  }
}
