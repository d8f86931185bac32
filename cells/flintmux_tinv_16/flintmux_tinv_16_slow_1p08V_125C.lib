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
            "0.06782, 0.1214, 0.3098, 0.8081, 1.928, 3.793", \
            "0.09575, 0.1493, 0.3395, 0.8384, 1.958, 3.824", \
            "0.1453, 0.2144, 0.4107, 0.9108, 2.031, 3.897", \
            "0.2295, 0.3553, 0.6494, 1.193, 2.314, 4.18", \
            "0.2895, 0.4616, 0.86, 1.532, 2.691, 4.558" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05065, 0.1191, 0.378, 1.07, 2.627, 5.221", \
            "0.05231, 0.1191, 0.3784, 1.07, 2.627, 5.221", \
            "0.07969, 0.1421, 0.3812, 1.07, 2.627, 5.221", \
            "0.1781, 0.2625, 0.5, 1.105, 2.627, 5.221", \
            "0.2727, 0.3893, 0.6734, 1.265, 2.669, 5.221" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.07149, 0.1101, 0.2421, 0.5888, 1.368, 2.666", \
            "0.09365, 0.1336, 0.2677, 0.6146, 1.394, 2.692", \
            "0.1407, 0.1957, 0.3409, 0.6902, 1.47, 2.769", \
            "0.2354, 0.3477, 0.5932, 1.007, 1.792, 3.091", \
            "0.306, 0.465, 0.8179, 1.364, 2.22, 3.522" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04274, 0.08931, 0.262, 0.7235, 1.761, 3.489", \
            "0.0437, 0.08944, 0.2622, 0.7236, 1.761, 3.489", \
            "0.06299, 0.1109, 0.2687, 0.7236, 1.761, 3.489", \
            "0.1562, 0.2263, 0.394, 0.7788, 1.763, 3.489", \
            "0.2527, 0.3548, 0.5677, 0.9617, 1.84, 3.493" \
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
            "0.03507, 0.08041, 0.2562, 0.7208, 1.765, 3.505", \
            "0.06445, 0.1122, 0.2876, 0.7525, 1.797, 3.537", \
            "0.1019, 0.1941, 0.3841, 0.8487, 1.893, 3.633", \
            "0.09327, 0.3134, 0.7042, 1.233, 2.276, 4.016", \
            "-0.02937, 0.3204, 0.9337, 1.706, 2.788, 4.527" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0311, 0.1079, 0.3753, 1.07, 2.627, 5.221", \
            "0.04355, 0.1102, 0.3751, 1.07, 2.627, 5.221", \
            "0.09269, 0.1654, 0.3851, 1.07, 2.627, 5.221", \
            "0.2404, 0.3829, 0.6184, 1.143, 2.627, 5.221", \
            "0.415, 0.6139, 0.9373, 1.439, 2.707, 5.221" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.09411, 0.1337, 0.264, 0.6049, 1.37, 2.645", \
            "0.1279, 0.1683, 0.2984, 0.6392, 1.405, 2.679", \
            "0.213, 0.2567, 0.3872, 0.7277, 1.493, 2.768", \
            "0.3678, 0.4312, 0.5688, 0.9081, 1.671, 2.945", \
            "0.4714, 0.5553, 0.7085, 1.046, 1.809, 3.081" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1051, 0.09411, 0.2623, 0.7235, 1.761, 3.489", \
            "0.07439, 0.09412, 0.2625, 0.7237, 1.761, 3.489", \
            "0.0672, 0.09906, 0.2631, 0.7236, 1.761, 3.489", \
            "0.1109, 0.1337, 0.2736, 0.7245, 1.76, 3.489", \
            "0.1573, 0.1782, 0.2969, 0.7293, 1.762, 3.489" \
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
            "0.05156, 0.05156, 0.05156, 0.05156, 0.05156, 0.05156", \
            "0.08701, 0.08701, 0.08701, 0.08701, 0.08701, 0.08701", \
            "0.1456, 0.1456, 0.1456, 0.1456, 0.1456, 0.1456", \
            "0.2624, 0.2624, 0.2624, 0.2624, 0.2624, 0.2624", \
            "0.342, 0.342, 0.342, 0.342, 0.342, 0.342" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.029, 0.029, 0.029, 0.029, 0.029, 0.029", \
            "0.05126, 0.05126, 0.05126, 0.05126, 0.05126, 0.05126", \
            "0.1103, 0.1103, 0.1103, 0.1103, 0.1103, 0.1103", \
            "0.2962, 0.2962, 0.2962, 0.2962, 0.2962, 0.2962", \
            "0.4894, 0.4894, 0.4894, 0.4894, 0.4894, 0.4894" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01551, 0.01551, 0.01551, 0.01551, 0.01551, 0.01551", \
            "0.008709, 0.008709, 0.008709, 0.008709, 0.008709, 0.008709", \
            "-0.001894, -0.001894, -0.001894, -0.001894, -0.001894, -0.001894", \
            "-0.03484, -0.03484, -0.03484, -0.03484, -0.03484, -0.03484", \
            "-0.07473, -0.07473, -0.07473, -0.07473, -0.07473, -0.07473" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02327, 0.02327, 0.02327, 0.02327, 0.02327, 0.02327", \
            "0.07574, 0.07574, 0.07574, 0.07574, 0.07574, 0.07574", \
            "0.2409, 0.2409, 0.2409, 0.2409, 0.2409, 0.2409", \
            "0.9131, 0.9131, 0.9131, 0.9131, 0.9131, 0.9131", \
            "1.813, 1.813, 1.813, 1.813, 1.813, 1.813" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06467, 0.06708, 0.06787, 0.06747, 0.07019, 0.06999", \
            "0.06321, 0.06491, 0.06651, 0.06871, 0.06936, 0.07001", \
            "0.0628, 0.06395, 0.06605, 0.06753, 0.06881, 0.06969", \
            "0.07295, 0.07081, 0.06887, 0.06857, 0.06923, 0.0699", \
            "0.09587, 0.09037, 0.08153, 0.07531, 0.07242, 0.07156" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.00221, 0.003319, 0.003579, 0.004369, 0.004253, 0.004447", \
            "-0.0003145, 0.001013, 0.002075, 0.002892, 0.003276, 0.003518", \
            "-0.001088, -0.0003144, 0.001194, 0.002387, 0.003016, 0.003357", \
            "0.008287, 0.006394, 0.004276, 0.00346, 0.003409, 0.003522", \
            "0.03068, 0.02552, 0.01707, 0.01062, 0.007173, 0.005686" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04386, 0.04482, 0.04517, 0.04571, 0.04615, 0.04648", \
            "0.04303, 0.04388, 0.04437, 0.04494, 0.04536, 0.0457", \
            "0.04357, 0.04409, 0.04463, 0.04493, 0.04528, 0.04558", \
            "0.04751, 0.04719, 0.04716, 0.04757, 0.04796, 0.04827", \
            "0.05328, 0.05225, 0.05176, 0.05174, 0.05202, 0.0523" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03793, 0.039, 0.03833, 0.03873, 0.03883, 0.03901", \
            "0.03764, 0.03781, 0.03788, 0.03795, 0.03817, 0.03836", \
            "0.03762, 0.03792, 0.03838, 0.03873, 0.03898, 0.03917", \
            "0.03976, 0.04014, 0.04059, 0.04092, 0.04115, 0.04133", \
            "0.04381, 0.04416, 0.04458, 0.04495, 0.04522, 0.0454" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.04805;
      rise_capacitance : 0.04876;
      rise_capacitance_range (0.04252, 0.05499);
      fall_capacitance : 0.04733;
      fall_capacitance_range (0.04102, 0.05365);
      internal_power () {
        rise_power (scalar) {
          values ("-0.02429");
        }
        fall_power (scalar) {
          values ("0.02487");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.02214;
      rise_capacitance : 0.02214;
      rise_capacitance_range (0.01973, 0.02454);
      fall_capacitance : 0.02214;
      fall_capacitance_range (0.01973, 0.02455);
    }
  }
}
