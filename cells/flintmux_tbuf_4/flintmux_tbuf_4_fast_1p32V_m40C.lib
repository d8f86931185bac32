/* flintmux_tbuf_4_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_4_fast_1p32V_m40C) {
  comment : "flintmux fast_1p32V_m40C: post-layout, own ngspice characterization";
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (flintmux_tbuf_4_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_tbuf_4_fast_1p32V_m40C;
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
  cell (flintmux_tbuf_4) {
    area : 21.7728;
    cell_footprint : "tbuf";
    cell_leakage_power : 467.2;
    leakage_power () {
      value : 863.1;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 250.7;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 593.4;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 161.8;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "A";
      min_capacitance : 0.004;
      three_state : "TE_B";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05826, 0.07689, 0.1288, 0.2597, 0.5528, 1.043", \
            "0.08509, 0.1038, 0.1561, 0.2874, 0.5809, 1.07", \
            "0.134, 0.1571, 0.2117, 0.3442, 0.6384, 1.128", \
            "0.239, 0.276, 0.3431, 0.4775, 0.7723, 1.263", \
            "0.3336, 0.3841, 0.47, 0.6132, 0.9127, 1.403" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01686, 0.03529, 0.1045, 0.2952, 0.7264, 1.445", \
            "0.01844, 0.03608, 0.1048, 0.2952, 0.7265, 1.445", \
            "0.02781, 0.04362, 0.1082, 0.2966, 0.7264, 1.445", \
            "0.05143, 0.06908, 0.1231, 0.3017, 0.7295, 1.447", \
            "0.07463, 0.09612, 0.1485, 0.3163, 0.737, 1.45" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05662, 0.07285, 0.1146, 0.215, 0.4386, 0.8127", \
            "0.08023, 0.09712, 0.1395, 0.2403, 0.4644, 0.8378", \
            "0.1152, 0.1358, 0.1815, 0.285, 0.5096, 0.8829", \
            "0.1695, 0.2018, 0.2597, 0.3662, 0.5923, 0.9675", \
            "0.1975, 0.2419, 0.3163, 0.4328, 0.665, 1.041" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01473, 0.02904, 0.07873, 0.2152, 0.5263, 1.045", \
            "0.01696, 0.03037, 0.07917, 0.2156, 0.5264, 1.045", \
            "0.02538, 0.03788, 0.08426, 0.2187, 0.5269, 1.045", \
            "0.04705, 0.06141, 0.1009, 0.2257, 0.5322, 1.049", \
            "0.06876, 0.08619, 0.1259, 0.2426, 0.5427, 1.055" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07517, 0.09331, 0.1449, 0.2758, 0.5701, 1.059", \
            "0.09249, 0.1107, 0.1628, 0.2943, 0.5883, 1.077", \
            "0.1123, 0.1306, 0.1825, 0.315, 0.6077, 1.097", \
            "0.1353, 0.1544, 0.2067, 0.3386, 0.6322, 1.121", \
            "0.1353, 0.156, 0.2092, 0.3408, 0.6343, 1.123" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01803, 0.03622, 0.1048, 0.2953, 0.7266, 1.445", \
            "0.01812, 0.03634, 0.1048, 0.2958, 0.7265, 1.445", \
            "0.01823, 0.03648, 0.105, 0.2958, 0.7265, 1.445", \
            "0.02005, 0.03775, 0.1054, 0.2957, 0.7264, 1.445", \
            "0.02284, 0.04015, 0.1065, 0.2957, 0.7266, 1.445" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.06004, 0.07593, 0.1177, 0.2179, 0.4416, 0.8154", \
            "0.08054, 0.09697, 0.139, 0.2396, 0.4639, 0.8372", \
            "0.1103, 0.1308, 0.1765, 0.2787, 0.503, 0.8762", \
            "0.1545, 0.1867, 0.2454, 0.3532, 0.579, 0.9529", \
            "0.1703, 0.2132, 0.2871, 0.4061, 0.6399, 1.016" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01597, 0.03013, 0.07912, 0.2153, 0.5266, 1.045", \
            "0.01721, 0.03086, 0.07947, 0.2157, 0.5265, 1.046", \
            "0.02406, 0.03768, 0.084, 0.2175, 0.5267, 1.046", \
            "0.04382, 0.05902, 0.1012, 0.2263, 0.531, 1.048", \
            "0.06245, 0.08036, 0.1236, 0.2444, 0.5439, 1.054" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02911, 0.02911, 0.02911, 0.02911, 0.02911, 0.02911", \
            "0.05665, 0.05665, 0.05665, 0.05665, 0.05665, 0.05665", \
            "0.09778, 0.09778, 0.09778, 0.09778, 0.09778, 0.09778", \
            "0.1783, 0.1783, 0.1783, 0.1783, 0.1783, 0.1783", \
            "0.2453, 0.2453, 0.2453, 0.2453, 0.2453, 0.2453" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01568, 0.01568, 0.01568, 0.01568, 0.01568, 0.01568", \
            "0.04006, 0.04006, 0.04006, 0.04006, 0.04006, 0.04006", \
            "0.09819, 0.09819, 0.09819, 0.09819, 0.09819, 0.09819", \
            "0.2759, 0.2759, 0.2759, 0.2759, 0.2759, 0.2759", \
            "0.4799, 0.4799, 0.4799, 0.4799, 0.4799, 0.4799" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04383, 0.04383, 0.04383, 0.04383, 0.04383, 0.04383", \
            "0.06613, 0.06613, 0.06613, 0.06613, 0.06613, 0.06613", \
            "0.1002, 0.1002, 0.1002, 0.1002, 0.1002, 0.1002", \
            "0.1744, 0.1744, 0.1744, 0.1744, 0.1744, 0.1744", \
            "0.2413, 0.2413, 0.2413, 0.2413, 0.2413, 0.2413" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01717, 0.01717, 0.01717, 0.01717, 0.01717, 0.01717", \
            "0.01979, 0.01979, 0.01979, 0.01979, 0.01979, 0.01979", \
            "0.0283, 0.0283, 0.0283, 0.0283, 0.0283, 0.0283", \
            "0.0526, 0.0526, 0.0526, 0.0526, 0.0526, 0.0526", \
            "0.07617, 0.07617, 0.07617, 0.07617, 0.07617, 0.07617" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.011, 0.01192, 0.01253, 0.01244, 0.01231, 0.01289", \
            "0.01003, 0.01063, 0.01144, 0.01175, 0.01172, 0.01175", \
            "0.013, 0.0133, 0.01394, 0.01458, 0.01475, 0.01485", \
            "0.03109, 0.03117, 0.03161, 0.03215, 0.03257, 0.03279", \
            "0.05752, 0.0576, 0.05801, 0.05855, 0.05902, 0.05931" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02951, 0.03056, 0.03101, 0.03079, 0.0298, 0.02983", \
            "0.02879, 0.02956, 0.03042, 0.0311, 0.0303, 0.02966", \
            "0.03214, 0.03253, 0.03331, 0.03392, 0.03399, 0.03352", \
            "0.05084, 0.05092, 0.05147, 0.0521, 0.05247, 0.05238", \
            "0.07755, 0.0776, 0.07809, 0.07873, 0.07922, 0.07942" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0336, 0.03361, 0.03359, 0.03364, 0.03379, 0.03376", \
            "0.03404, 0.03403, 0.03416, 0.03412, 0.03423, 0.03422", \
            "0.03859, 0.03859, 0.03869, 0.03908, 0.03931, 0.03932", \
            "0.0606, 0.0606, 0.0606, 0.06072, 0.06076, 0.06077", \
            "0.09143, 0.09143, 0.09143, 0.09133, 0.09131, 0.0913" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03647, 0.0365, 0.03643, 0.03639, 0.03615, 0.03652", \
            "0.03701, 0.03702, 0.03712, 0.038, 0.03761, 0.03761", \
            "0.04275, 0.04275, 0.04274, 0.04286, 0.0427, 0.0427", \
            "0.07335, 0.07337, 0.07339, 0.07341, 0.07347, 0.07347", \
            "0.1167, 0.1167, 0.1167, 0.1168, 0.1168, 0.1168" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.008532;
      rise_capacitance : 0.008506;
      rise_capacitance_range (0.006393, 0.01062);
      fall_capacitance : 0.008558;
      fall_capacitance_range (0.006497, 0.01062);
      internal_power () {
        rise_power (scalar) {
          values ("-0.004896");
        }
        fall_power (scalar) {
          values ("0.005328");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01266;
      rise_capacitance : 0.01266;
      rise_capacitance_range (0.01211, 0.01321);
      fall_capacitance : 0.01266;
      fall_capacitance_range (0.01211, 0.01321);
    }
  }
}
