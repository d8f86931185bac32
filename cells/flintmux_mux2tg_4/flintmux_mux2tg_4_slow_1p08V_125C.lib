/* flintmux_mux2tg_4_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_4_slow_1p08V_125C) {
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
  operating_conditions (flintmux_mux2tg_4_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_mux2tg_4_slow_1p08V_125C;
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
  cell (flintmux_mux2tg_4) {
    area : 25.4016;
    cell_footprint : "mux2tg";
    cell_leakage_power : 2127;
    leakage_power () {
      value : 2611;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 2869;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 2516;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1739;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1478;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 2774;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 1383;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1644;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.004;
      max_capacitance : 1.2;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1552, 0.1777, 0.2456, 0.4187, 0.8078, 1.455", \
            "0.1869, 0.2095, 0.2773, 0.4502, 0.8386, 1.486", \
            "0.2963, 0.3192, 0.3869, 0.5598, 0.9484, 1.595", \
            "0.5619, 0.5983, 0.6755, 0.8477, 1.235, 1.881", \
            "0.7594, 0.8086, 0.9064, 1.081, 1.466, 2.112" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03144, 0.05272, 0.1413, 0.3874, 0.9433, 1.87", \
            "0.03158, 0.05286, 0.1415, 0.3876, 0.9432, 1.87", \
            "0.03461, 0.05456, 0.1418, 0.3875, 0.9432, 1.87", \
            "0.073, 0.09066, 0.1583, 0.3916, 0.9444, 1.87", \
            "0.1117, 0.1338, 0.1926, 0.4023, 0.9483, 1.872" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1671, 0.1899, 0.2516, 0.3997, 0.7313, 1.281", \
            "0.1941, 0.2168, 0.2785, 0.426, 0.7565, 1.306", \
            "0.2993, 0.3222, 0.384, 0.5325, 0.863, 1.413", \
            "0.5611, 0.5943, 0.6662, 0.8164, 1.146, 1.695", \
            "0.7538, 0.7977, 0.8861, 1.041, 1.369, 1.918" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03267, 0.05126, 0.1209, 0.3154, 0.7582, 1.496", \
            "0.03274, 0.0514, 0.1211, 0.3157, 0.7582, 1.496", \
            "0.03477, 0.05262, 0.1215, 0.3157, 0.7581, 1.496", \
            "0.0704, 0.08587, 0.1417, 0.3234, 0.7605, 1.497", \
            "0.1079, 0.1258, 0.1747, 0.3375, 0.7664, 1.501" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1633, 0.1859, 0.2537, 0.4268, 0.816, 1.463", \
            "0.191, 0.2135, 0.2813, 0.4543, 0.8427, 1.49", \
            "0.2983, 0.3212, 0.3888, 0.5619, 0.9504, 1.597", \
            "0.5631, 0.5995, 0.6766, 0.8489, 1.236, 1.882", \
            "0.76, 0.8093, 0.907, 1.082, 1.467, 2.112" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03147, 0.05277, 0.1413, 0.3874, 0.9432, 1.87", \
            "0.0316, 0.05286, 0.1415, 0.3878, 0.9432, 1.87", \
            "0.03448, 0.05448, 0.1418, 0.3875, 0.9433, 1.87", \
            "0.07288, 0.09054, 0.1583, 0.3916, 0.9444, 1.87", \
            "0.1117, 0.1338, 0.1926, 0.4023, 0.9483, 1.872" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1554, 0.1782, 0.2399, 0.3882, 0.7194, 1.269", \
            "0.1874, 0.2102, 0.2718, 0.4192, 0.7495, 1.299", \
            "0.2954, 0.3183, 0.3801, 0.5286, 0.8591, 1.409", \
            "0.5572, 0.5906, 0.6626, 0.8128, 1.143, 1.692", \
            "0.7502, 0.7942, 0.8827, 1.038, 1.366, 1.915" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03262, 0.05121, 0.1209, 0.3154, 0.758, 1.496", \
            "0.03268, 0.05132, 0.1212, 0.3158, 0.7582, 1.496", \
            "0.03501, 0.05272, 0.1215, 0.3158, 0.7582, 1.496", \
            "0.07071, 0.0862, 0.1421, 0.3236, 0.7605, 1.497", \
            "0.1081, 0.126, 0.175, 0.3377, 0.7665, 1.501" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2124, 0.2349, 0.3027, 0.4757, 0.8654, 1.512", \
            "0.2478, 0.2704, 0.3383, 0.5118, 0.9001, 1.547", \
            "0.3421, 0.3647, 0.4328, 0.6079, 0.9962, 1.643", \
            "0.5312, 0.5538, 0.6218, 0.7965, 1.185, 1.832", \
            "0.6735, 0.6963, 0.7643, 0.9387, 1.327, 1.974" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03147, 0.05277, 0.1413, 0.3874, 0.9433, 1.87", \
            "0.03155, 0.05282, 0.1415, 0.3877, 0.9432, 1.87", \
            "0.0315, 0.0529, 0.1414, 0.3877, 0.9433, 1.87", \
            "0.03184, 0.05307, 0.1415, 0.3875, 0.9433, 1.87", \
            "0.03275, 0.05364, 0.1416, 0.3876, 0.9434, 1.87" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2268, 0.2496, 0.3113, 0.4593, 0.7907, 1.34", \
            "0.2612, 0.284, 0.3459, 0.4946, 0.8249, 1.375", \
            "0.3563, 0.3791, 0.4411, 0.5905, 0.9209, 1.471", \
            "0.5414, 0.5642, 0.6261, 0.7757, 1.106, 1.656", \
            "0.6735, 0.6964, 0.7584, 0.9078, 1.238, 1.788" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03269, 0.05127, 0.1209, 0.3154, 0.7582, 1.496", \
            "0.03274, 0.05137, 0.1211, 0.3154, 0.7579, 1.496", \
            "0.03276, 0.05134, 0.1212, 0.3157, 0.7582, 1.496", \
            "0.03302, 0.0516, 0.1212, 0.3156, 0.758, 1.496", \
            "0.03361, 0.05205, 0.1214, 0.3156, 0.7582, 1.496" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1757, 0.1982, 0.266, 0.4388, 0.8276, 1.475", \
            "0.2099, 0.2325, 0.3005, 0.4741, 0.8624, 1.509", \
            "0.3046, 0.3272, 0.3951, 0.5689, 0.9573, 1.604", \
            "0.5071, 0.5322, 0.6009, 0.7747, 1.163, 1.81", \
            "0.6541, 0.6829, 0.7537, 0.9268, 1.315, 1.962" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03134, 0.05267, 0.1413, 0.3874, 0.9433, 1.87", \
            "0.03139, 0.0528, 0.1415, 0.3876, 0.9434, 1.87", \
            "0.03214, 0.0532, 0.1415, 0.3878, 0.9432, 1.87", \
            "0.04078, 0.05972, 0.1436, 0.3881, 0.9432, 1.87", \
            "0.05091, 0.06888, 0.1471, 0.3888, 0.9434, 1.87" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1682, 0.191, 0.2527, 0.4005, 0.732, 1.282", \
            "0.2033, 0.2262, 0.288, 0.4362, 0.7665, 1.316", \
            "0.2962, 0.319, 0.3808, 0.5297, 0.8601, 1.41", \
            "0.5005, 0.5248, 0.5879, 0.737, 1.067, 1.617", \
            "0.6567, 0.6839, 0.7495, 0.8988, 1.229, 1.778" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0326, 0.05121, 0.1209, 0.3154, 0.758, 1.496", \
            "0.03265, 0.05121, 0.121, 0.3155, 0.7582, 1.496", \
            "0.03311, 0.05161, 0.1213, 0.3155, 0.758, 1.496", \
            "0.03951, 0.05666, 0.1236, 0.316, 0.7582, 1.496", \
            "0.04904, 0.06521, 0.1284, 0.3173, 0.7582, 1.496" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2124, 0.2349, 0.3027, 0.4757, 0.8654, 1.512", \
            "0.2478, 0.2704, 0.3383, 0.5118, 0.9001, 1.547", \
            "0.3421, 0.3647, 0.4328, 0.6079, 0.9962, 1.643", \
            "0.5312, 0.5538, 0.6218, 0.7965, 1.185, 1.832", \
            "0.6735, 0.6963, 0.7643, 0.9387, 1.327, 1.974" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03147, 0.05277, 0.1413, 0.3874, 0.9433, 1.87", \
            "0.03155, 0.05282, 0.1415, 0.3877, 0.9434, 1.87", \
            "0.03214, 0.0532, 0.1415, 0.3878, 0.9433, 1.87", \
            "0.04078, 0.05972, 0.1436, 0.3881, 0.9433, 1.87", \
            "0.05091, 0.06888, 0.1471, 0.3888, 0.9434, 1.87" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2268, 0.2496, 0.3113, 0.4593, 0.7907, 1.34", \
            "0.2612, 0.284, 0.3459, 0.4946, 0.8249, 1.375", \
            "0.3563, 0.3791, 0.4411, 0.5905, 0.9209, 1.471", \
            "0.5414, 0.5642, 0.6261, 0.7757, 1.106, 1.656", \
            "0.6735, 0.6964, 0.7584, 0.9078, 1.238, 1.788" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03269, 0.05127, 0.1209, 0.3154, 0.7582, 1.496", \
            "0.03274, 0.05137, 0.1211, 0.3155, 0.7582, 1.496", \
            "0.03311, 0.05161, 0.1213, 0.3157, 0.7582, 1.496", \
            "0.03951, 0.05666, 0.1236, 0.316, 0.7582, 1.496", \
            "0.04904, 0.06521, 0.1284, 0.3173, 0.7582, 1.496" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.009274, 0.009836, 0.01067, 0.0111, 0.01126, 0.0113", \
            "0.00895, 0.009499, 0.01029, 0.01098, 0.01113, 0.01118", \
            "0.009, 0.009368, 0.009998, 0.01048, 0.01076, 0.01086", \
            "0.01159, 0.01144, 0.01167, 0.01214, 0.01255, 0.0128", \
            "0.01602, 0.01528, 0.01505, 0.01529, 0.01566, 0.01593" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02295, 0.02388, 0.02476, 0.02509, 0.02502, 0.02492", \
            "0.02297, 0.02364, 0.0245, 0.02485, 0.02485, 0.0247", \
            "0.02295, 0.02343, 0.02423, 0.02465, 0.0248, 0.02469", \
            "0.02528, 0.02513, 0.02548, 0.02607, 0.02647, 0.02656", \
            "0.0295, 0.02871, 0.0285, 0.02887, 0.02931, 0.02955" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01135, 0.01193, 0.01275, 0.01318, 0.01324, 0.01328", \
            "0.01109, 0.01164, 0.01244, 0.01317, 0.01332, 0.01336", \
            "0.01114, 0.01151, 0.01215, 0.01262, 0.01289, 0.01301", \
            "0.01373, 0.01359, 0.01382, 0.01429, 0.0147, 0.01494", \
            "0.01817, 0.01743, 0.0172, 0.01744, 0.01781, 0.01809" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02094, 0.02181, 0.02267, 0.02303, 0.02292, 0.02275", \
            "0.02082, 0.02151, 0.02235, 0.02265, 0.02269, 0.02258", \
            "0.02079, 0.02126, 0.02206, 0.0225, 0.02265, 0.02254", \
            "0.02313, 0.02297, 0.02331, 0.0239, 0.02431, 0.0244", \
            "0.02734, 0.02655, 0.02634, 0.02671, 0.02715, 0.02739" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01114, 0.01196, 0.01277, 0.01318, 0.01336, 0.01339", \
            "0.01111, 0.01167, 0.01248, 0.01291, 0.01307, 0.01311", \
            "0.01103, 0.01159, 0.01238, 0.01262, 0.01276, 0.0128", \
            "0.01179, 0.01231, 0.0131, 0.01347, 0.01365, 0.01371", \
            "0.01322, 0.01371, 0.01447, 0.01477, 0.01497, 0.01503" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02637, 0.02999, 0.03085, 0.03113, 0.03091, 0.03089", \
            "0.02904, 0.02972, 0.03057, 0.03087, 0.03089, 0.03076", \
            "0.02902, 0.0297, 0.03057, 0.03078, 0.03082, 0.03068", \
            "0.02974, 0.03038, 0.03125, 0.03162, 0.03184, 0.03174", \
            "0.03112, 0.03171, 0.03257, 0.03297, 0.03328, 0.03328" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01844, 0.01921, 0.02004, 0.02045, 0.02025, 0.02029", \
            "0.01826, 0.01884, 0.01967, 0.02034, 0.02043, 0.02043", \
            "0.01804, 0.01855, 0.01931, 0.01969, 0.01983, 0.01989", \
            "0.01885, 0.01917, 0.01985, 0.02045, 0.02076, 0.02088", \
            "0.02062, 0.0208, 0.02136, 0.02196, 0.02229, 0.0224" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01966, 0.02064, 0.0215, 0.02187, 0.02206, 0.0221", \
            "0.01946, 0.02018, 0.02106, 0.02149, 0.0216, 0.02163", \
            "0.01923, 0.01986, 0.02071, 0.02108, 0.02122, 0.02127", \
            "0.02004, 0.02045, 0.02126, 0.02184, 0.02208, 0.02218", \
            "0.02184, 0.02206, 0.02276, 0.02341, 0.02373, 0.02386" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01479, 0.01559, 0.0164, 0.01681, 0.01681, 0.01684", \
            "0.01468, 0.01525, 0.01607, 0.01662, 0.01675, 0.01677", \
            "0.01454, 0.01507, 0.01585, 0.01615, 0.01629, 0.01634", \
            "0.01532, 0.01574, 0.01647, 0.01696, 0.01721, 0.0173", \
            "0.01692, 0.01726, 0.01792, 0.01836, 0.01863, 0.01871" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02302, 0.02531, 0.02617, 0.0265, 0.02648, 0.0265", \
            "0.02425, 0.02495, 0.02581, 0.02618, 0.02624, 0.0262", \
            "0.02412, 0.02478, 0.02564, 0.02593, 0.02602, 0.02597", \
            "0.02489, 0.02542, 0.02625, 0.02673, 0.02696, 0.02696", \
            "0.02648, 0.02689, 0.02767, 0.02819, 0.0285, 0.02857" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00724;
      rise_capacitance : 0.007241;
      rise_capacitance_range (0.002323, 0.01216);
      fall_capacitance : 0.00724;
      fall_capacitance_range (0.002323, 0.01216);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0005598");
        }
        fall_power (scalar) {
          values ("0.0005596");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007208;
      rise_capacitance : 0.007208;
      rise_capacitance_range (0.002349, 0.01207);
      fall_capacitance : 0.007208;
      fall_capacitance_range (0.002349, 0.01207);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001419");
        }
        fall_power (scalar) {
          values ("0.001419");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006351;
      rise_capacitance : 0.006351;
      rise_capacitance_range (0.005286, 0.007412);
      fall_capacitance : 0.006352;
      fall_capacitance_range (0.005287, 0.007413);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0008843");
        }
        fall_power (scalar) {
          values ("0.007504");
        }
      }
    }
  }
}
