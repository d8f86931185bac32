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
  lu_table_template (flintmux_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  power_lut_template (flintmux_power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  cell (flintmux_mux2tg_4) {
    area : 25.4016;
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
      max_capacitance : 0.6;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1552, 0.1777, 0.2456, 0.4187, 0.8078", \
            "0.1869, 0.2095, 0.2773, 0.4502, 0.8386", \
            "0.2963, 0.3192, 0.3869, 0.5598, 0.9484", \
            "0.5619, 0.5983, 0.6755, 0.8477, 1.235", \
            "0.7594, 0.8086, 0.9064, 1.081, 1.466" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03144, 0.05272, 0.1413, 0.3874, 0.9433", \
            "0.03158, 0.05286, 0.1415, 0.3876, 0.9432", \
            "0.03461, 0.05456, 0.1418, 0.3875, 0.9432", \
            "0.073, 0.09066, 0.1583, 0.3916, 0.9444", \
            "0.1117, 0.1338, 0.1926, 0.4023, 0.9483" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1671, 0.1899, 0.2516, 0.3997, 0.7313", \
            "0.1941, 0.2168, 0.2785, 0.426, 0.7565", \
            "0.2993, 0.3222, 0.384, 0.5325, 0.863", \
            "0.5611, 0.5943, 0.6662, 0.8164, 1.146", \
            "0.7538, 0.7977, 0.8861, 1.041, 1.369" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03267, 0.05126, 0.1209, 0.3154, 0.7582", \
            "0.03274, 0.0514, 0.1211, 0.3157, 0.7582", \
            "0.03477, 0.05262, 0.1215, 0.3157, 0.7581", \
            "0.0704, 0.08587, 0.1417, 0.3234, 0.7605", \
            "0.1079, 0.1258, 0.1747, 0.3375, 0.7664" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1633, 0.1859, 0.2537, 0.4268, 0.816", \
            "0.191, 0.2135, 0.2813, 0.4543, 0.8427", \
            "0.2983, 0.3212, 0.3888, 0.5619, 0.9504", \
            "0.5631, 0.5995, 0.6766, 0.8489, 1.236", \
            "0.76, 0.8093, 0.907, 1.082, 1.467" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03147, 0.05277, 0.1413, 0.3874, 0.9432", \
            "0.0316, 0.05286, 0.1415, 0.3878, 0.9432", \
            "0.03448, 0.05448, 0.1418, 0.3875, 0.9433", \
            "0.07288, 0.09054, 0.1583, 0.3916, 0.9444", \
            "0.1117, 0.1338, 0.1926, 0.4023, 0.9483" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1554, 0.1782, 0.2399, 0.3882, 0.7194", \
            "0.1874, 0.2102, 0.2718, 0.4192, 0.7495", \
            "0.2954, 0.3183, 0.3801, 0.5286, 0.8591", \
            "0.5572, 0.5906, 0.6626, 0.8128, 1.143", \
            "0.7502, 0.7942, 0.8827, 1.038, 1.366" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03262, 0.05121, 0.1209, 0.3154, 0.758", \
            "0.03268, 0.05132, 0.1212, 0.3158, 0.7582", \
            "0.03501, 0.05272, 0.1215, 0.3158, 0.7582", \
            "0.07071, 0.0862, 0.1421, 0.3236, 0.7605", \
            "0.1081, 0.126, 0.175, 0.3377, 0.7665" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.2124, 0.2349, 0.3027, 0.4757, 0.8654", \
            "0.2478, 0.2704, 0.3383, 0.5118, 0.9001", \
            "0.3421, 0.3647, 0.4328, 0.6079, 0.9962", \
            "0.5312, 0.5538, 0.6218, 0.7965, 1.185", \
            "0.6735, 0.6963, 0.7643, 0.9387, 1.327" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03147, 0.05277, 0.1413, 0.3874, 0.9433", \
            "0.03155, 0.05282, 0.1415, 0.3877, 0.9432", \
            "0.0315, 0.0529, 0.1414, 0.3877, 0.9433", \
            "0.03184, 0.05307, 0.1415, 0.3875, 0.9433", \
            "0.03275, 0.05364, 0.1416, 0.3876, 0.9434" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.2268, 0.2496, 0.3113, 0.4593, 0.7907", \
            "0.2612, 0.284, 0.3459, 0.4946, 0.8249", \
            "0.3563, 0.3791, 0.4411, 0.5905, 0.9209", \
            "0.5414, 0.5642, 0.6261, 0.7757, 1.106", \
            "0.6735, 0.6964, 0.7584, 0.9078, 1.238" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03269, 0.05127, 0.1209, 0.3154, 0.7582", \
            "0.03274, 0.05137, 0.1211, 0.3154, 0.7579", \
            "0.03276, 0.05134, 0.1212, 0.3157, 0.7582", \
            "0.03302, 0.0516, 0.1212, 0.3156, 0.758", \
            "0.03361, 0.05205, 0.1214, 0.3156, 0.7582" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1757, 0.1982, 0.266, 0.4388, 0.8276", \
            "0.2099, 0.2325, 0.3005, 0.4741, 0.8624", \
            "0.3046, 0.3272, 0.3951, 0.5689, 0.9573", \
            "0.5071, 0.5322, 0.6009, 0.7747, 1.163", \
            "0.6541, 0.6829, 0.7537, 0.9268, 1.315" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03134, 0.05267, 0.1413, 0.3874, 0.9433", \
            "0.03139, 0.0528, 0.1415, 0.3876, 0.9434", \
            "0.03214, 0.0532, 0.1415, 0.3878, 0.9432", \
            "0.04078, 0.05972, 0.1436, 0.3881, 0.9432", \
            "0.05091, 0.06888, 0.1471, 0.3888, 0.9434" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1682, 0.191, 0.2527, 0.4005, 0.732", \
            "0.2033, 0.2262, 0.288, 0.4362, 0.7665", \
            "0.2962, 0.319, 0.3808, 0.5297, 0.8601", \
            "0.5005, 0.5248, 0.5879, 0.737, 1.067", \
            "0.6567, 0.6839, 0.7495, 0.8988, 1.229" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.0326, 0.05121, 0.1209, 0.3154, 0.758", \
            "0.03265, 0.05121, 0.121, 0.3155, 0.7582", \
            "0.03311, 0.05161, 0.1213, 0.3155, 0.758", \
            "0.03951, 0.05666, 0.1236, 0.316, 0.7582", \
            "0.04904, 0.06521, 0.1284, 0.3173, 0.7582" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.2124, 0.2349, 0.3027, 0.4757, 0.8654", \
            "0.2478, 0.2704, 0.3383, 0.5118, 0.9001", \
            "0.3421, 0.3647, 0.4328, 0.6079, 0.9962", \
            "0.5312, 0.5538, 0.6218, 0.7965, 1.185", \
            "0.6735, 0.6963, 0.7643, 0.9387, 1.327" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03147, 0.05277, 0.1413, 0.3874, 0.9433", \
            "0.03155, 0.05282, 0.1415, 0.3877, 0.9434", \
            "0.03214, 0.0532, 0.1415, 0.3878, 0.9433", \
            "0.04078, 0.05972, 0.1436, 0.3881, 0.9433", \
            "0.05091, 0.06888, 0.1471, 0.3888, 0.9434" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.2268, 0.2496, 0.3113, 0.4593, 0.7907", \
            "0.2612, 0.284, 0.3459, 0.4946, 0.8249", \
            "0.3563, 0.3791, 0.4411, 0.5905, 0.9209", \
            "0.5414, 0.5642, 0.6261, 0.7757, 1.106", \
            "0.6735, 0.6964, 0.7584, 0.9078, 1.238" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03269, 0.05127, 0.1209, 0.3154, 0.7582", \
            "0.03274, 0.05137, 0.1211, 0.3155, 0.7582", \
            "0.03311, 0.05161, 0.1213, 0.3157, 0.7582", \
            "0.03951, 0.05666, 0.1236, 0.316, 0.7582", \
            "0.04904, 0.06521, 0.1284, 0.3173, 0.7582" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.009274, 0.009836, 0.01066, 0.0111, 0.01126", \
            "0.00895, 0.009498, 0.01029, 0.01098, 0.01113", \
            "0.009, 0.009368, 0.009998, 0.01048, 0.01076", \
            "0.01159, 0.01144, 0.01167, 0.01214, 0.01255", \
            "0.01602, 0.01528, 0.01505, 0.01529, 0.01566" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02302, 0.02388, 0.02476, 0.02509, 0.02508", \
            "0.02297, 0.02364, 0.0245, 0.02473, 0.02617", \
            "0.02295, 0.02343, 0.02422, 0.02467, 0.02473", \
            "0.02528, 0.02513, 0.02548, 0.02607, 0.02648", \
            "0.0295, 0.02871, 0.02851, 0.02887, 0.02931" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01135, 0.01193, 0.01275, 0.01318, 0.01324", \
            "0.01109, 0.01164, 0.01244, 0.01317, 0.01332", \
            "0.01114, 0.01151, 0.01215, 0.01262, 0.01289", \
            "0.01373, 0.01359, 0.01382, 0.01429, 0.0147", \
            "0.01817, 0.01743, 0.0172, 0.01744, 0.01781" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.021, 0.02181, 0.02264, 0.02307, 0.02184", \
            "0.02083, 0.02151, 0.02234, 0.02219, 0.02375", \
            "0.02079, 0.02126, 0.02207, 0.02252, 0.02261", \
            "0.02313, 0.02296, 0.02331, 0.02391, 0.02432", \
            "0.02734, 0.02655, 0.02634, 0.02671, 0.02715" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01124, 0.01196, 0.01277, 0.01318, 0.01336", \
            "0.01111, 0.01167, 0.01248, 0.01291, 0.01307", \
            "0.01103, 0.01159, 0.01238, 0.01262, 0.01276", \
            "0.01179, 0.01231, 0.0131, 0.01347, 0.01365", \
            "0.01322, 0.01371, 0.01447, 0.01478, 0.01496" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.0273, 0.02999, 0.03085, 0.0313, 0.03035", \
            "0.02904, 0.02971, 0.03057, 0.03055, 0.0331", \
            "0.02901, 0.02969, 0.03061, 0.03108, 0.03085", \
            "0.02974, 0.03039, 0.03125, 0.03159, 0.03184", \
            "0.03112, 0.03171, 0.03257, 0.03298, 0.03328" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01857, 0.01921, 0.01991, 0.02053, 0.01468", \
            "0.01825, 0.01886, 0.01967, 0.01814, 0.02462", \
            "0.0179, 0.01855, 0.01931, 0.01958, 0.02012", \
            "0.01885, 0.01917, 0.01984, 0.02046, 0.02076", \
            "0.02062, 0.0208, 0.02136, 0.02195, 0.02229" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01971, 0.02064, 0.0215, 0.02187, 0.02206", \
            "0.01946, 0.02018, 0.02106, 0.02149, 0.0216", \
            "0.01923, 0.01986, 0.02071, 0.02108, 0.02122", \
            "0.02004, 0.02045, 0.02126, 0.02184, 0.02208", \
            "0.02184, 0.02206, 0.02277, 0.0234, 0.02373" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01491, 0.01559, 0.01634, 0.01686, 0.01402", \
            "0.01468, 0.01526, 0.01607, 0.01553, 0.01885", \
            "0.01447, 0.01507, 0.01585, 0.0161, 0.01644", \
            "0.01532, 0.01574, 0.01647, 0.01697, 0.0172", \
            "0.01692, 0.01725, 0.01792, 0.01837, 0.01862" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02351, 0.02531, 0.02618, 0.02659, 0.0262", \
            "0.02425, 0.02495, 0.02581, 0.02602, 0.02735", \
            "0.02412, 0.02477, 0.02566, 0.02608, 0.02604", \
            "0.02489, 0.02542, 0.02626, 0.02671, 0.02696", \
            "0.02648, 0.02689, 0.02767, 0.02819, 0.02851" \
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
