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
    area : 56.2464;
    cell_footprint : "tinv";
    cell_leakage_power : 3549;
    leakage_power () {
      value : 2302;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 1518;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 8212;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 2165;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.016;
      three_state : "TE_B";
      max_capacitance : 4.8;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.07069, 0.1245, 0.3129, 0.812, 1.931, 3.797", \
            "0.105, 0.1617, 0.3529, 0.8525, 1.973, 3.839", \
            "0.1728, 0.2467, 0.4536, 0.9566, 2.078, 3.944", \
            "0.2846, 0.4184, 0.7251, 1.293, 2.423, 4.285", \
            "0.3927, 0.5803, 1, 1.695, 2.902, 4.775" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05092, 0.1193, 0.3782, 1.07, 2.627, 5.221", \
            "0.0595, 0.1245, 0.3802, 1.072, 2.628, 5.222", \
            "0.1023, 0.1646, 0.4019, 1.078, 2.633, 5.227", \
            "0.2697, 0.3516, 0.5872, 1.194, 2.677, 5.248", \
            "0.4676, 0.5706, 0.8501, 1.448, 2.835, 5.321" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.07441, 0.113, 0.2455, 0.5932, 1.372, 2.67", \
            "0.1047, 0.148, 0.2839, 0.6323, 1.412, 2.71", \
            "0.1765, 0.2369, 0.394, 0.7496, 1.53, 2.828", \
            "0.2886, 0.4104, 0.6722, 1.114, 1.932, 3.234", \
            "0.4115, 0.5833, 0.96, 1.537, 2.454, 3.8" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04267, 0.08938, 0.2622, 0.7238, 1.761, 3.489", \
            "0.04875, 0.09546, 0.2658, 0.7257, 1.763, 3.491", \
            "0.08445, 0.1338, 0.2963, 0.7393, 1.77, 3.497", \
            "0.243, 0.3153, 0.4896, 0.8947, 1.857, 3.542", \
            "0.4301, 0.5265, 0.7507, 1.166, 2.074, 3.683" \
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
            "0.03764, 0.08348, 0.26, 0.7254, 1.77, 3.51", \
            "0.07226, 0.1303, 0.3103, 0.7749, 1.819, 3.559", \
            "0.1261, 0.2398, 0.4643, 0.9322, 1.976, 3.715", \
            "-0.159, 0.4152, 0.9376, 1.542, 2.615, 4.355", \
            "-0.7401, 0.2319, 1.328, 2.205, 3.421, 5.193" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03267, 0.1095, 0.3764, 1.071, 2.628, 5.222", \
            "0.05882, 0.1336, 0.3882, 1.08, 2.637, 5.231", \
            "0.1438, 0.2418, 0.4613, 1.112, 2.662, 5.257", \
            "0.4136, 0.6515, 0.8882, 1.392, 2.813, 5.366", \
            "0.7184, 1.032, 1.477, 1.908, 3.164, 5.585" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.09729, 0.1378, 0.2686, 0.6103, 1.376, 2.651", \
            "0.1361, 0.1825, 0.3167, 0.659, 1.425, 2.7", \
            "0.2223, 0.279, 0.4197, 0.7633, 1.53, 2.805", \
            "0.3974, 0.4713, 0.6266, 0.9788, 1.748, 3.025", \
            "0.5198, 0.607, 0.7871, 1.16, 1.943, 3.226" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1078, 0.09414, 0.2623, 0.7235, 1.761, 3.489", \
            "0.06285, 0.09544, 0.2629, 0.7237, 1.761, 3.489", \
            "0.06813, 0.1011, 0.2644, 0.7238, 1.761, 3.489", \
            "0.09816, 0.123, 0.2727, 0.7246, 1.761, 3.489", \
            "0.1239, 0.1443, 0.2841, 0.727, 1.761, 3.489" \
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
            "0.05487, 0.05487, 0.05487, 0.05487, 0.05487, 0.05487", \
            "0.08377, 0.08377, 0.08377, 0.08377, 0.08377, 0.08377", \
            "0.1429, 0.1429, 0.1429, 0.1429, 0.1429, 0.1429", \
            "0.2717, 0.2717, 0.2717, 0.2717, 0.2717, 0.2717", \
            "0.3748, 0.3748, 0.3748, 0.3748, 0.3748, 0.3748" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03116, 0.03116, 0.03116, 0.03116, 0.03116, 0.03116", \
            "0.04867, 0.04867, 0.04867, 0.04867, 0.04867, 0.04867", \
            "0.1035, 0.1035, 0.1035, 0.1035, 0.1035, 0.1035", \
            "0.2823, 0.2823, 0.2823, 0.2823, 0.2823, 0.2823", \
            "0.484, 0.484, 0.484, 0.484, 0.484, 0.484" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01082, 0.01082, 0.01082, 0.01082, 0.01082, 0.01082", \
            "0.009129, 0.009129, 0.009129, 0.009129, 0.009129, 0.009129", \
            "-0.0005482, -0.0005482, -0.0005482, -0.0005482, -0.0005482, -0.0005482", \
            "-0.03439, -0.03439, -0.03439, -0.03439, -0.03439, -0.03439", \
            "-0.08185, -0.08185, -0.08185, -0.08185, -0.08185, -0.08185" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01568, 0.01568, 0.01568, 0.01568, 0.01568, 0.01568", \
            "0.0716, 0.0716, 0.0716, 0.0716, 0.0716, 0.0716", \
            "0.2445, 0.2445, 0.2445, 0.2445, 0.2445, 0.2445", \
            "0.9558, 0.9558, 0.9558, 0.9558, 0.9558, 0.9558", \
            "1.914, 1.914, 1.914, 1.914, 1.914, 1.914" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0653, 0.06771, 0.06891, 0.0679, 0.07041, 0.07082", \
            "0.06323, 0.06498, 0.06728, 0.06945, 0.06985, 0.07044", \
            "0.06215, 0.06375, 0.06604, 0.06784, 0.06908, 0.07", \
            "0.07839, 0.0738, 0.0704, 0.06923, 0.0695, 0.07004", \
            "0.1247, 0.1106, 0.08981, 0.07817, 0.07363, 0.07219" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.002866, 0.004043, 0.005029, 0.003743, 0.002919, 0.003096", \
            "-0.0002753, 0.001142, 0.002894, 0.003962, 0.004332, 0.004568", \
            "-0.0001469, -0.00005325, 0.001352, 0.002413, 0.003019, 0.003351", \
            "0.02492, 0.01602, 0.0072, 0.004402, 0.003792, 0.003722", \
            "0.06741, 0.05174, 0.02829, 0.01427, 0.008498, 0.006325" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04402, 0.045, 0.04495, 0.04576, 0.04617, 0.04648", \
            "0.04268, 0.04387, 0.04447, 0.04519, 0.0457, 0.04604", \
            "0.04077, 0.04387, 0.04458, 0.04498, 0.04532, 0.0456", \
            "0.04246, 0.04688, 0.04777, 0.04806, 0.04832, 0.04858", \
            "0.05381, 0.06481, 0.05777, 0.05501, 0.05448, 0.05451" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03816, 0.03916, 0.03822, 0.03894, 0.0393, 0.03948", \
            "0.03781, 0.03795, 0.03828, 0.03848, 0.0387, 0.03889", \
            "0.03774, 0.03814, 0.03845, 0.0387, 0.03894, 0.03913", \
            "0.03992, 0.04076, 0.04143, 0.04183, 0.04213, 0.04237", \
            "0.0435, 0.0447, 0.04588, 0.04681, 0.04761, 0.04819" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.048;
      rise_capacitance : 0.04871;
      rise_capacitance_range (0.04244, 0.05497);
      fall_capacitance : 0.04729;
      fall_capacitance_range (0.04098, 0.0536);
      internal_power () {
        rise_power (scalar) {
          values ("-0.02427");
        }
        fall_power (scalar) {
          values ("0.02488");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0221;
      rise_capacitance : 0.0221;
      rise_capacitance_range (0.0197, 0.0245);
      fall_capacitance : 0.02211;
      fall_capacitance_range (0.01969, 0.02453);
    }
  }
}
