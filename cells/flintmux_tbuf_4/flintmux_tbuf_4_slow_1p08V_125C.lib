/* flintmux_tbuf_4_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_4_slow_1p08V_125C) {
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
  operating_conditions (flintmux_tbuf_4_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_tbuf_4_slow_1p08V_125C;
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
    cell_leakage_power : 1830;
    leakage_power () {
      value : 1574;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 2012;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 2068;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 1664;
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
            "0.1431, 0.1865, 0.3125, 0.6356, 1.362, 2.572", \
            "0.1841, 0.2286, 0.3555, 0.6793, 1.406, 2.616", \
            "0.2658, 0.3138, 0.4429, 0.7676, 1.494, 2.704", \
            "0.4452, 0.5109, 0.6488, 0.9738, 1.701, 2.912", \
            "0.5906, 0.6749, 0.8298, 1.155, 1.882, 3.093" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03907, 0.08265, 0.2505, 0.7114, 1.751, 3.485", \
            "0.04251, 0.08515, 0.2513, 0.7115, 1.751, 3.485", \
            "0.0517, 0.09159, 0.2543, 0.7126, 1.752, 3.485", \
            "0.08645, 0.1221, 0.266, 0.717, 1.754, 3.486", \
            "0.1186, 0.1579, 0.2862, 0.7219, 1.757, 3.488" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1408, 0.1797, 0.2815, 0.5315, 1.091, 2.022", \
            "0.1744, 0.2142, 0.3175, 0.568, 1.127, 2.059", \
            "0.2467, 0.2898, 0.3968, 0.649, 1.208, 2.14", \
            "0.3822, 0.4402, 0.5573, 0.8119, 1.374, 2.307", \
            "0.4692, 0.543, 0.6766, 0.9335, 1.495, 2.429" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0355, 0.06932, 0.1885, 0.5179, 1.267, 2.516", \
            "0.03815, 0.07157, 0.1897, 0.5181, 1.267, 2.516", \
            "0.04688, 0.07841, 0.1946, 0.5202, 1.267, 2.516", \
            "0.08061, 0.1083, 0.2099, 0.5284, 1.274, 2.519", \
            "0.1116, 0.1425, 0.2335, 0.5355, 1.278, 2.525" \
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
            "0.1783, 0.22, 0.3434, 0.6637, 1.379, 2.57", \
            "0.2121, 0.254, 0.3793, 0.6973, 1.412, 2.604", \
            "0.2646, 0.3065, 0.4305, 0.7493, 1.464, 2.656", \
            "0.3522, 0.3944, 0.5183, 0.8367, 1.552, 2.743", \
            "0.4063, 0.4496, 0.5739, 0.8922, 1.607, 2.799" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04149, 0.08453, 0.2509, 0.7117, 1.752, 3.486", \
            "0.0417, 0.08477, 0.2514, 0.7119, 1.752, 3.486", \
            "0.04183, 0.08487, 0.2512, 0.7118, 1.752, 3.486", \
            "0.04266, 0.08553, 0.2515, 0.7118, 1.752, 3.485", \
            "0.04492, 0.087, 0.2521, 0.7117, 1.752, 3.486" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.145, 0.1829, 0.2843, 0.5336, 1.091, 2.018", \
            "0.1851, 0.2234, 0.3252, 0.5743, 1.131, 2.058", \
            "0.2578, 0.2996, 0.4042, 0.6536, 1.21, 2.137", \
            "0.3926, 0.4497, 0.5674, 0.8199, 1.377, 2.305", \
            "0.4763, 0.5506, 0.6866, 0.9444, 1.502, 2.43" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03832, 0.07169, 0.1893, 0.5181, 1.267, 2.517", \
            "0.03933, 0.07258, 0.1899, 0.5182, 1.267, 2.517", \
            "0.04564, 0.07823, 0.193, 0.5191, 1.267, 2.517", \
            "0.07379, 0.105, 0.21, 0.5257, 1.271, 2.518", \
            "0.1047, 0.1379, 0.2343, 0.5346, 1.274, 2.521" \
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
            "0.06077, 0.06077, 0.06077, 0.06077, 0.06077, 0.06077", \
            "0.1071, 0.1071, 0.1071, 0.1071, 0.1071, 0.1071", \
            "0.1793, 0.1793, 0.1793, 0.1793, 0.1793, 0.1793", \
            "0.3262, 0.3262, 0.3262, 0.3262, 0.3262, 0.3262", \
            "0.4391, 0.4391, 0.4391, 0.4391, 0.4391, 0.4391" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03574, 0.03574, 0.03574, 0.03574, 0.03574, 0.03574", \
            "0.06485, 0.06485, 0.06485, 0.06485, 0.06485, 0.06485", \
            "0.1285, 0.1285, 0.1285, 0.1285, 0.1285, 0.1285", \
            "0.3267, 0.3267, 0.3267, 0.3267, 0.3267, 0.3267", \
            "0.535, 0.535, 0.535, 0.535, 0.535, 0.535" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.09448, 0.09448, 0.09448, 0.09448, 0.09448, 0.09448", \
            "0.131, 0.131, 0.131, 0.131, 0.131, 0.131", \
            "0.1943, 0.1943, 0.1943, 0.1943, 0.1943, 0.1943", \
            "0.3243, 0.3243, 0.3243, 0.3243, 0.3243, 0.3243", \
            "0.429, 0.429, 0.429, 0.429, 0.429, 0.429" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03724, 0.03724, 0.03724, 0.03724, 0.03724, 0.03724", \
            "0.04021, 0.04021, 0.04021, 0.04021, 0.04021, 0.04021", \
            "0.04919, 0.04919, 0.04919, 0.04919, 0.04919, 0.04919", \
            "0.08172, 0.08172, 0.08172, 0.08172, 0.08172, 0.08172", \
            "0.1134, 0.1134, 0.1134, 0.1134, 0.1134, 0.1134" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.008051, 0.00861, 0.00902, 0.009097, 0.00878, 0.008777", \
            "0.006925, 0.007363, 0.007845, 0.008096, 0.008131, 0.008129", \
            "0.006535, 0.00685, 0.007308, 0.007632, 0.00774, 0.007771", \
            "0.00827, 0.008413, 0.008749, 0.009079, 0.009289, 0.009376", \
            "0.01153, 0.01156, 0.01181, 0.01212, 0.01236, 0.01249" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01944, 0.02004, 0.02022, 0.02007, 0.02004, 0.02017", \
            "0.01835, 0.0189, 0.01926, 0.0194, 0.01943, 0.01944", \
            "0.01795, 0.01838, 0.01888, 0.01911, 0.01921, 0.01924", \
            "0.01969, 0.01983, 0.02024, 0.02061, 0.0208, 0.02089", \
            "0.02297, 0.02295, 0.02323, 0.02359, 0.02383, 0.02394" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02146, 0.02144, 0.02146, 0.02137, 0.02144, 0.02144", \
            "0.02082, 0.02084, 0.02079, 0.02086, 0.02086, 0.02086", \
            "0.02091, 0.02092, 0.02085, 0.0211, 0.0211, 0.0211", \
            "0.02318, 0.02318, 0.02317, 0.02315, 0.02315, 0.02316", \
            "0.02687, 0.02688, 0.02688, 0.02688, 0.02688, 0.02688" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02326, 0.0233, 0.02332, 0.02339, 0.0232, 0.0232", \
            "0.02262, 0.02262, 0.02272, 0.02289, 0.02289, 0.02289", \
            "0.02273, 0.02274, 0.02273, 0.02281, 0.02281, 0.02281", \
            "0.02552, 0.0255, 0.02552, 0.02552, 0.02552, 0.02552", \
            "0.03046, 0.03047, 0.03046, 0.03047, 0.03048, 0.03048" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007941;
      rise_capacitance : 0.007918;
      rise_capacitance_range (0.006008, 0.009827);
      fall_capacitance : 0.007964;
      fall_capacitance_range (0.006098, 0.009831);
      internal_power () {
        rise_power (scalar) {
          values ("-0.00306");
        }
        fall_power (scalar) {
          values ("0.003313");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0115;
      rise_capacitance : 0.0115;
      rise_capacitance_range (0.01097, 0.01202);
      fall_capacitance : 0.0115;
      fall_capacitance_range (0.01098, 0.01203);
    }
  }
}
