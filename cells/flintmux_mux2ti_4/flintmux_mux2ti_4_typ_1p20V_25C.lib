/* flintmux_mux2ti_4_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_4_typ_1p20V_25C) {
  comment : "flintmux typ_1p20V_25C: post-layout, own ngspice characterization";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (flintmux_mux2ti_4_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_mux2ti_4_typ_1p20V_25C;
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
  cell (flintmux_mux2ti_4) {
    area : 27.216;
    cell_footprint : "mux2ti";
    cell_leakage_power : 367.3;
    leakage_power () {
      value : 441.2;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 433.7;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 434.7;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 309.7;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 317.8;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 427.2;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 291;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 283.5;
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
            "0.1647, 0.1886, 0.2455, 0.3627, 0.6124, 1.026", \
            "0.1945, 0.2184, 0.2754, 0.3927, 0.6423, 1.056", \
            "0.2863, 0.3102, 0.367, 0.4844, 0.7341, 1.148", \
            "0.5134, 0.5462, 0.6183, 0.7407, 0.9895, 1.402", \
            "0.686, 0.7242, 0.8131, 0.9483, 1.196, 1.607" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05031, 0.06645, 0.1194, 0.2692, 0.6242, 1.223", \
            "0.05041, 0.06659, 0.1198, 0.2696, 0.6243, 1.223", \
            "0.05416, 0.069, 0.1208, 0.2699, 0.6242, 1.223", \
            "0.1018, 0.1167, 0.1594, 0.2874, 0.6289, 1.224", \
            "0.1453, 0.1608, 0.2071, 0.3178, 0.6393, 1.229" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2248, 0.2579, 0.3187, 0.4276, 0.6354, 0.9672", \
            "0.2573, 0.2838, 0.3446, 0.4535, 0.6613, 0.9928", \
            "0.3428, 0.3693, 0.4299, 0.5393, 0.7474, 1.079", \
            "0.5892, 0.6212, 0.6928, 0.8085, 1.019, 1.35", \
            "0.7738, 0.8103, 0.8957, 1.024, 1.239, 1.57" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.06586, 0.08233, 0.1274, 0.2372, 0.4912, 0.9301", \
            "0.0663, 0.08214, 0.1275, 0.2378, 0.4915, 0.9301", \
            "0.06659, 0.08257, 0.1281, 0.2379, 0.4913, 0.9301", \
            "0.113, 0.1262, 0.1645, 0.2602, 0.5019, 0.9336", \
            "0.1577, 0.1711, 0.2113, 0.2965, 0.5207, 0.9439" \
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
            "0.1644, 0.1882, 0.2451, 0.3623, 0.612, 1.026", \
            "0.1941, 0.218, 0.2749, 0.3922, 0.6417, 1.055", \
            "0.2861, 0.31, 0.3668, 0.4841, 0.7338, 1.147", \
            "0.5133, 0.5461, 0.6182, 0.7406, 0.9894, 1.402", \
            "0.6859, 0.7242, 0.813, 0.9482, 1.196, 1.607" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05027, 0.06641, 0.1194, 0.2692, 0.6242, 1.223", \
            "0.05035, 0.06654, 0.1197, 0.2696, 0.6243, 1.223", \
            "0.05414, 0.06905, 0.1208, 0.2698, 0.6242, 1.223", \
            "0.1019, 0.1168, 0.1594, 0.2874, 0.6289, 1.224", \
            "0.1453, 0.1609, 0.2071, 0.3178, 0.6393, 1.229" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2248, 0.2579, 0.3187, 0.4274, 0.6353, 0.9671", \
            "0.2574, 0.284, 0.3448, 0.4535, 0.6613, 0.9928", \
            "0.3429, 0.3694, 0.4301, 0.5393, 0.7474, 1.079", \
            "0.5893, 0.6213, 0.6929, 0.8087, 1.019, 1.35", \
            "0.7739, 0.8104, 0.8958, 1.024, 1.239, 1.57" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.06589, 0.08237, 0.1274, 0.2371, 0.4912, 0.9301", \
            "0.06633, 0.0821, 0.1275, 0.2378, 0.4915, 0.9301", \
            "0.06661, 0.08258, 0.1281, 0.2379, 0.4913, 0.9301", \
            "0.113, 0.1263, 0.1645, 0.2602, 0.5019, 0.9336", \
            "0.1577, 0.1711, 0.2113, 0.2965, 0.5207, 0.9439" \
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
            "0.1657, 0.1895, 0.2464, 0.3635, 0.6128, 1.027", \
            "0.1948, 0.2187, 0.2757, 0.3931, 0.6429, 1.056", \
            "0.2777, 0.3017, 0.3587, 0.4762, 0.7259, 1.14", \
            "0.4931, 0.5239, 0.5926, 0.7155, 0.9652, 1.378", \
            "0.6684, 0.7043, 0.7869, 0.9195, 1.17, 1.581" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04749, 0.0637, 0.1175, 0.2684, 0.6242, 1.223", \
            "0.04764, 0.06373, 0.1179, 0.2689, 0.6243, 1.223", \
            "0.04992, 0.06552, 0.1185, 0.2691, 0.6244, 1.223", \
            "0.08182, 0.0974, 0.1448, 0.2821, 0.6282, 1.224", \
            "0.1166, 0.1328, 0.1799, 0.3033, 0.6366, 1.228" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2258, 0.2587, 0.3193, 0.4278, 0.634, 0.9655", \
            "0.2575, 0.2841, 0.3451, 0.4541, 0.6605, 0.9917", \
            "0.3302, 0.3567, 0.4176, 0.5267, 0.7333, 1.065", \
            "0.5372, 0.5681, 0.638, 0.7545, 0.9641, 1.295", \
            "0.7065, 0.7411, 0.8216, 0.9483, 1.162, 1.494" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.06366, 0.07904, 0.1239, 0.2339, 0.4899, 0.9299", \
            "0.06372, 0.07908, 0.1241, 0.2345, 0.49, 0.9299", \
            "0.06402, 0.07943, 0.1244, 0.2347, 0.49, 0.9299", \
            "0.09356, 0.1078, 0.1495, 0.252, 0.4986, 0.933", \
            "0.1271, 0.141, 0.1823, 0.2781, 0.5137, 0.9415" \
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
            "0.2179, 0.2431, 0.2997, 0.4169, 0.6672, 1.082", \
            "0.2512, 0.2753, 0.3326, 0.4504, 0.7001, 1.114", \
            "0.3231, 0.3471, 0.4044, 0.5224, 0.7728, 1.186", \
            "0.4541, 0.4782, 0.5355, 0.6533, 0.9032, 1.317", \
            "0.5512, 0.5757, 0.6334, 0.7513, 1.001, 1.415" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04763, 0.06385, 0.1177, 0.2686, 0.6242, 1.223", \
            "0.04773, 0.0639, 0.1179, 0.2689, 0.6242, 1.223", \
            "0.04796, 0.06409, 0.118, 0.2689, 0.6242, 1.223", \
            "0.04868, 0.06473, 0.1185, 0.2688, 0.624, 1.223", \
            "0.05061, 0.06647, 0.1197, 0.2694, 0.6242, 1.222" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2721, 0.2986, 0.3594, 0.4679, 0.6749, 1.008", \
            "0.306, 0.3326, 0.3935, 0.5019, 0.7076, 1.039", \
            "0.3742, 0.4008, 0.4617, 0.571, 0.7775, 1.109", \
            "0.507, 0.5335, 0.5944, 0.7034, 0.9094, 1.24", \
            "0.6109, 0.6375, 0.6985, 0.8077, 1.014, 1.345" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.06369, 0.07908, 0.1239, 0.234, 0.4897, 0.9299", \
            "0.06379, 0.07918, 0.1242, 0.2346, 0.4898, 0.93", \
            "0.06381, 0.07918, 0.1242, 0.2342, 0.4901, 0.93", \
            "0.06386, 0.07921, 0.1242, 0.2342, 0.4892, 0.9294", \
            "0.06456, 0.07991, 0.1248, 0.2349, 0.4896, 0.9291" \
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
            "0.2179, 0.2431, 0.2997, 0.4169, 0.6672, 1.082", \
            "0.2512, 0.2753, 0.3326, 0.4504, 0.7001, 1.114", \
            "0.3231, 0.3471, 0.4044, 0.5224, 0.7728, 1.186", \
            "0.4931, 0.5239, 0.5926, 0.7155, 0.9652, 1.378", \
            "0.6684, 0.7043, 0.7869, 0.9195, 1.17, 1.581" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04763, 0.06385, 0.1177, 0.2686, 0.6242, 1.223", \
            "0.04773, 0.0639, 0.1179, 0.2689, 0.6243, 1.223", \
            "0.04992, 0.06552, 0.1185, 0.2691, 0.6244, 1.223", \
            "0.08182, 0.0974, 0.1448, 0.2821, 0.6282, 1.224", \
            "0.1166, 0.1328, 0.1799, 0.3033, 0.6366, 1.228" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2721, 0.2986, 0.3594, 0.4679, 0.6749, 1.008", \
            "0.306, 0.3326, 0.3935, 0.5019, 0.7076, 1.039", \
            "0.3742, 0.4008, 0.4617, 0.571, 0.7775, 1.109", \
            "0.5372, 0.5681, 0.638, 0.7545, 0.9641, 1.295", \
            "0.7065, 0.7411, 0.8216, 0.9483, 1.162, 1.494" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.06369, 0.07908, 0.1239, 0.234, 0.4899, 0.9299", \
            "0.06379, 0.07918, 0.1242, 0.2346, 0.49, 0.93", \
            "0.06402, 0.07943, 0.1244, 0.2347, 0.4901, 0.93", \
            "0.09356, 0.1078, 0.1495, 0.252, 0.4986, 0.933", \
            "0.1271, 0.141, 0.1823, 0.2781, 0.5137, 0.9415" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.018, 0.02094, 0.02162, 0.02257, 0.02307, 0.02335", \
            "0.02081, 0.02066, 0.02134, 0.02221, 0.02266, 0.02287", \
            "0.02107, 0.02064, 0.02088, 0.02162, 0.02221, 0.02255", \
            "0.02688, 0.02436, 0.02292, 0.02278, 0.02316, 0.02354", \
            "0.0349, 0.03065, 0.02718, 0.02605, 0.02595, 0.02618" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01403, 0.02955, 0.02979, 0.03068, 0.03095, 0.03069", \
            "0.02985, 0.02905, 0.02946, 0.03033, 0.03069, 0.03057", \
            "0.03018, 0.02909, 0.02911, 0.02988, 0.03043, 0.03041", \
            "0.03689, 0.03367, 0.03145, 0.03123, 0.03164, 0.03188", \
            "0.04535, 0.04061, 0.03592, 0.03454, 0.03447, 0.0347" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01788, 0.02062, 0.02131, 0.02225, 0.02275, 0.02302", \
            "0.02049, 0.02034, 0.02102, 0.02189, 0.02234, 0.02253", \
            "0.02075, 0.02032, 0.02057, 0.0213, 0.02189, 0.02222", \
            "0.02656, 0.02404, 0.0226, 0.02246, 0.02282, 0.0232", \
            "0.03458, 0.03033, 0.02685, 0.02572, 0.02562, 0.02585" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01413, 0.0299, 0.03015, 0.03099, 0.03133, 0.03103", \
            "0.03016, 0.02938, 0.02979, 0.03067, 0.03103, 0.03089", \
            "0.03051, 0.02942, 0.02945, 0.03023, 0.03077, 0.03077", \
            "0.03723, 0.03401, 0.03179, 0.03157, 0.03199, 0.03222", \
            "0.04569, 0.04096, 0.03626, 0.03489, 0.03482, 0.03505" \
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
            "0.0185, 0.0213, 0.02197, 0.02293, 0.02315, 0.0235", \
            "0.02058, 0.02044, 0.02106, 0.02216, 0.02238, 0.02258", \
            "0.0208, 0.02047, 0.02083, 0.02167, 0.02216, 0.02246", \
            "0.02712, 0.02528, 0.02441, 0.02455, 0.02504, 0.02545", \
            "0.03756, 0.03412, 0.03176, 0.03113, 0.03125, 0.03157" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02669, 0.04247, 0.04262, 0.04352, 0.04353, 0.04319", \
            "0.04231, 0.0415, 0.04186, 0.04278, 0.04303, 0.04292", \
            "0.04279, 0.04171, 0.04183, 0.04269, 0.04332, 0.04332", \
            "0.04963, 0.04706, 0.04565, 0.04582, 0.04638, 0.04666", \
            "0.06024, 0.05633, 0.05312, 0.05244, 0.05269, 0.05303" \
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
            "0.03642, 0.03741, 0.0379, 0.03888, 0.03909, 0.03936", \
            "0.03669, 0.0367, 0.03746, 0.03835, 0.03876, 0.03909", \
            "0.03708, 0.03696, 0.03765, 0.03842, 0.03919, 0.03945", \
            "0.03958, 0.03936, 0.03989, 0.04075, 0.04136, 0.04164", \
            "0.04371, 0.04337, 0.04374, 0.04453, 0.04517, 0.0455" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02737, 0.02767, 0.02789, 0.02886, 0.02923, 0.02947", \
            "0.0276, 0.02674, 0.0271, 0.02799, 0.0286, 0.02883", \
            "0.02783, 0.02683, 0.02715, 0.0281, 0.0287, 0.02894", \
            "0.03013, 0.02908, 0.02931, 0.0302, 0.03076, 0.03102", \
            "0.03412, 0.033, 0.03311, 0.03395, 0.03456, 0.03485" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02746, 0.02935, 0.02993, 0.0309, 0.03112, 0.03143", \
            "0.02863, 0.02857, 0.02926, 0.03026, 0.03057, 0.03084", \
            "0.02894, 0.02872, 0.02924, 0.03004, 0.03068, 0.03096", \
            "0.03335, 0.03232, 0.03215, 0.03265, 0.0332, 0.03355", \
            "0.04064, 0.03874, 0.03775, 0.03783, 0.03821, 0.03854" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02703, 0.03507, 0.03526, 0.03619, 0.03638, 0.03633", \
            "0.03495, 0.03412, 0.03448, 0.03538, 0.03581, 0.03587", \
            "0.03531, 0.03427, 0.03449, 0.03539, 0.03601, 0.03613", \
            "0.03988, 0.03807, 0.03748, 0.03801, 0.03857, 0.03884", \
            "0.04718, 0.04466, 0.04311, 0.04319, 0.04363, 0.04394" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00365;
      rise_capacitance : 0.003647;
      rise_capacitance_range (0.00277, 0.004501);
      fall_capacitance : 0.003653;
      fall_capacitance_range (0.002746, 0.004501);
      internal_power () {
        rise_power (scalar) {
          values ("-0.00151");
        }
        fall_power (scalar) {
          values ("0.001676");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003651;
      rise_capacitance : 0.003649;
      rise_capacitance_range (0.00277, 0.004504);
      fall_capacitance : 0.003654;
      fall_capacitance_range (0.002746, 0.004504);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002162");
        }
        fall_power (scalar) {
          values ("0.002323");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01084;
      rise_capacitance : 0.01086;
      rise_capacitance_range (0.01027, 0.01174);
      fall_capacitance : 0.01081;
      fall_capacitance_range (0.0102, 0.01167);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001928");
        }
        fall_power (scalar) {
          values ("0.01341");
        }
      }
    }
  }
}
