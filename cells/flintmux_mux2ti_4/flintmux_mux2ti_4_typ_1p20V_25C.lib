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
    area : 19.9584;
    cell_footprint : "mux2ti";
    cell_leakage_power : 354;
    leakage_power () {
      value : 416.4;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 430.4;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 410.9;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 309.7;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 315.1;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 424.8;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 265;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 259.5;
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
            "0.1601, 0.1839, 0.2399, 0.3568, 0.6072, 1.021", \
            "0.2037, 0.2276, 0.2838, 0.4002, 0.6501, 1.064", \
            "0.2994, 0.3256, 0.3852, 0.5038, 0.7536, 1.167", \
            "0.5495, 0.5842, 0.6618, 0.7907, 1.04, 1.452", \
            "0.7812, 0.8217, 0.919, 1.069, 1.325, 1.736" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04485, 0.06092, 0.1146, 0.2661, 0.6225, 1.221", \
            "0.04605, 0.06208, 0.1157, 0.2664, 0.6225, 1.221", \
            "0.05515, 0.07085, 0.1221, 0.2695, 0.6233, 1.222", \
            "0.0987, 0.1153, 0.1632, 0.2925, 0.631, 1.224", \
            "0.1465, 0.1643, 0.2175, 0.3353, 0.6503, 1.232" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2023, 0.23, 0.2872, 0.3924, 0.5978, 0.9281", \
            "0.2412, 0.2668, 0.3244, 0.43, 0.6339, 0.9646", \
            "0.3268, 0.3535, 0.4133, 0.5208, 0.726, 1.057", \
            "0.5617, 0.5947, 0.6691, 0.7887, 0.9983, 1.329", \
            "0.7695, 0.8078, 0.8988, 1.039, 1.26, 1.593" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05648, 0.07131, 0.1152, 0.2255, 0.4833, 0.925", \
            "0.05701, 0.07184, 0.1159, 0.2263, 0.4836, 0.9251", \
            "0.06373, 0.07821, 0.1211, 0.2296, 0.4847, 0.9255", \
            "0.1046, 0.119, 0.1601, 0.2586, 0.5, 0.9319", \
            "0.1522, 0.1672, 0.2116, 0.3046, 0.5295, 0.9468" \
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
            "0.1581, 0.1816, 0.2374, 0.3541, 0.6045, 1.018", \
            "0.2031, 0.227, 0.283, 0.3994, 0.6497, 1.063", \
            "0.3031, 0.3296, 0.3895, 0.5085, 0.7584, 1.172", \
            "0.567, 0.6028, 0.6837, 0.8157, 1.066, 1.478", \
            "0.8177, 0.8597, 0.9623, 1.121, 1.381, 1.792" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04451, 0.06051, 0.1142, 0.266, 0.6224, 1.221", \
            "0.04599, 0.06194, 0.1156, 0.2665, 0.6225, 1.221", \
            "0.0561, 0.07184, 0.1229, 0.27, 0.6235, 1.222", \
            "0.1033, 0.1206, 0.1698, 0.2976, 0.6328, 1.225", \
            "0.1552, 0.174, 0.2308, 0.3493, 0.6578, 1.235" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2057, 0.2334, 0.2907, 0.3959, 0.6012, 0.9317", \
            "0.2438, 0.2694, 0.3273, 0.4329, 0.6369, 0.9677", \
            "0.3307, 0.3576, 0.418, 0.5258, 0.731, 1.062", \
            "0.5789, 0.6128, 0.6896, 0.8118, 1.023, 1.353", \
            "0.8053, 0.845, 0.9407, 1.087, 1.314, 1.649" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05656, 0.07145, 0.1154, 0.2256, 0.4834, 0.9248", \
            "0.05716, 0.07209, 0.1161, 0.2263, 0.4837, 0.9251", \
            "0.06445, 0.07903, 0.1219, 0.2302, 0.4851, 0.9256", \
            "0.1087, 0.1236, 0.1655, 0.2635, 0.5025, 0.9331", \
            "0.1607, 0.1766, 0.2236, 0.3182, 0.5394, 0.9522" \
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
            "0.1401, 0.1637, 0.2196, 0.3362, 0.5857, 0.9994", \
            "0.197, 0.2212, 0.2776, 0.3942, 0.6443, 1.058", \
            "0.3419, 0.3701, 0.4317, 0.5494, 0.7987, 1.212", \
            "0.7458, 0.7855, 0.8765, 1.013, 1.261, 1.671", \
            "1.117, 1.165, 1.286, 1.466, 1.728, 2.136" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04456, 0.06057, 0.1143, 0.266, 0.6224, 1.221", \
            "0.04754, 0.06332, 0.1161, 0.2669, 0.6225, 1.221", \
            "0.06559, 0.0805, 0.1279, 0.2713, 0.6237, 1.222", \
            "0.1371, 0.154, 0.1992, 0.31, 0.6346, 1.225", \
            "0.2293, 0.2473, 0.3013, 0.3981, 0.6719, 1.236" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1768, 0.2033, 0.2609, 0.3658, 0.57, 0.9006", \
            "0.2249, 0.2505, 0.3085, 0.414, 0.6176, 0.9481", \
            "0.3659, 0.3934, 0.4544, 0.5614, 0.7657, 1.096", \
            "0.7638, 0.8008, 0.8852, 1.01, 1.219, 1.549", \
            "1.065, 1.109, 1.219, 1.381, 1.609, 1.939" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05652, 0.07132, 0.1152, 0.2255, 0.4832, 0.9248", \
            "0.05781, 0.07265, 0.1164, 0.2264, 0.4837, 0.9251", \
            "0.07245, 0.08594, 0.1263, 0.2322, 0.4858, 0.9256", \
            "0.1443, 0.1576, 0.1936, 0.2766, 0.5061, 0.9343", \
            "0.2293, 0.244, 0.286, 0.3599, 0.552, 0.9535" \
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
            "0.1662, 0.2034, 0.2594, 0.376, 0.626, 1.04", \
            "0.2212, 0.245, 0.3009, 0.4177, 0.6679, 1.081", \
            "0.3033, 0.327, 0.3828, 0.4991, 0.7488, 1.162", \
            "0.4501, 0.474, 0.5299, 0.646, 0.895, 1.308", \
            "0.5444, 0.5686, 0.6249, 0.7413, 0.9904, 1.404" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04481, 0.0609, 0.1146, 0.2661, 0.6224, 1.221", \
            "0.04498, 0.0611, 0.1147, 0.2665, 0.6225, 1.221", \
            "0.04471, 0.06087, 0.1149, 0.2666, 0.6226, 1.221", \
            "0.04587, 0.06173, 0.1153, 0.2661, 0.6222, 1.221", \
            "0.04853, 0.06394, 0.1163, 0.2664, 0.6223, 1.221" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2245, 0.25, 0.3073, 0.4125, 0.6175, 0.9507", \
            "0.2625, 0.288, 0.3456, 0.4512, 0.6555, 0.986", \
            "0.3351, 0.3604, 0.4177, 0.5225, 0.7267, 1.057", \
            "0.5128, 0.5381, 0.5953, 0.6999, 0.9032, 1.233", \
            "0.6746, 0.7, 0.7574, 0.8622, 1.066, 1.396" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05654, 0.07142, 0.1153, 0.2256, 0.4833, 0.925", \
            "0.05676, 0.07158, 0.1156, 0.2262, 0.4834, 0.925", \
            "0.05611, 0.07107, 0.1152, 0.2259, 0.4837, 0.925", \
            "0.05644, 0.07127, 0.1154, 0.2252, 0.4828, 0.9246", \
            "0.05826, 0.0728, 0.1162, 0.2259, 0.4831, 0.9243" \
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
            "0.1662, 0.2034, 0.2594, 0.376, 0.626, 1.04", \
            "0.2212, 0.245, 0.3009, 0.4177, 0.6679, 1.081", \
            "0.3419, 0.3701, 0.4317, 0.5494, 0.7987, 1.212", \
            "0.7458, 0.7855, 0.8765, 1.013, 1.261, 1.671", \
            "1.117, 1.165, 1.286, 1.466, 1.728, 2.136" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04481, 0.0609, 0.1146, 0.2661, 0.6224, 1.221", \
            "0.04754, 0.06332, 0.1161, 0.2669, 0.6225, 1.221", \
            "0.06559, 0.0805, 0.1279, 0.2713, 0.6237, 1.222", \
            "0.1371, 0.154, 0.1992, 0.31, 0.6346, 1.225", \
            "0.2293, 0.2473, 0.3013, 0.3981, 0.6719, 1.236" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2245, 0.25, 0.3073, 0.4125, 0.6175, 0.9507", \
            "0.2625, 0.288, 0.3456, 0.4512, 0.6555, 0.986", \
            "0.3659, 0.3934, 0.4544, 0.5614, 0.7657, 1.096", \
            "0.7638, 0.8008, 0.8852, 1.01, 1.219, 1.549", \
            "1.065, 1.109, 1.219, 1.381, 1.609, 1.939" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05654, 0.07142, 0.1153, 0.2256, 0.4833, 0.925", \
            "0.05781, 0.07265, 0.1164, 0.2264, 0.4837, 0.9251", \
            "0.07245, 0.08594, 0.1263, 0.2322, 0.4858, 0.9256", \
            "0.1443, 0.1576, 0.1936, 0.2766, 0.5061, 0.9343", \
            "0.2293, 0.244, 0.286, 0.3599, 0.552, 0.9535" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0202, 0.02006, 0.02067, 0.02155, 0.02195, 0.02205", \
            "0.02018, 0.01991, 0.02044, 0.02129, 0.02184, 0.02204", \
            "0.02094, 0.02019, 0.02027, 0.0209, 0.02147, 0.02175", \
            "0.02726, 0.02437, 0.02266, 0.02236, 0.02265, 0.02299", \
            "0.03715, 0.03245, 0.0283, 0.02687, 0.02658, 0.02672" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02549, 0.02473, 0.02509, 0.02592, 0.0263, 0.02659", \
            "0.02552, 0.02456, 0.02494, 0.02579, 0.02633, 0.02659", \
            "0.02626, 0.02489, 0.02481, 0.02553, 0.02613, 0.02645", \
            "0.03263, 0.02938, 0.0272, 0.02696, 0.02736, 0.02773", \
            "0.04255, 0.03776, 0.0329, 0.03136, 0.03128, 0.03151" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01835, 0.01823, 0.01885, 0.01975, 0.02017, 0.02022", \
            "0.01833, 0.01807, 0.01861, 0.01945, 0.02003, 0.02022", \
            "0.01914, 0.01835, 0.0184, 0.01902, 0.01958, 0.01988", \
            "0.02607, 0.02301, 0.02109, 0.02069, 0.02094, 0.02127", \
            "0.03703, 0.03218, 0.02755, 0.02588, 0.02548, 0.02558" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02735, 0.02661, 0.02696, 0.02781, 0.02823, 0.02851", \
            "0.02738, 0.0264, 0.02678, 0.02764, 0.02822, 0.02847", \
            "0.02814, 0.02672, 0.02662, 0.02735, 0.02795, 0.02828", \
            "0.03504, 0.03167, 0.02927, 0.02892, 0.02931, 0.02967", \
            "0.04603, 0.04114, 0.03581, 0.03399, 0.0338, 0.03402" \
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
            "0.01791, 0.01782, 0.01862, 0.01946, 0.01957, 0.01965", \
            "0.01765, 0.01727, 0.01771, 0.01854, 0.01937, 0.01958", \
            "0.02036, 0.01904, 0.01852, 0.01888, 0.01945, 0.0198", \
            "0.04002, 0.03578, 0.03196, 0.0303, 0.02986, 0.02996", \
            "0.06999, 0.06385, 0.05551, 0.05119, 0.0491, 0.04839" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02985, 0.02904, 0.02957, 0.03043, 0.03061, 0.03057", \
            "0.02954, 0.02853, 0.02889, 0.02968, 0.03041, 0.03063", \
            "0.03213, 0.03027, 0.02957, 0.03007, 0.03068, 0.03102", \
            "0.05174, 0.04723, 0.04267, 0.04096, 0.04071, 0.04089", \
            "0.0804, 0.07439, 0.06553, 0.06101, 0.05935, 0.05894" \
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
            "0.02996, 0.02977, 0.03032, 0.03095, 0.03142, 0.03182", \
            "0.02985, 0.02967, 0.03025, 0.03094, 0.0313, 0.0315", \
            "0.0305, 0.03032, 0.03089, 0.03165, 0.03212, 0.03233", \
            "0.03458, 0.03429, 0.0347, 0.03541, 0.03593, 0.03616", \
            "0.03971, 0.03923, 0.03943, 0.04006, 0.0406, 0.04089" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02384, 0.02309, 0.02348, 0.02423, 0.02476, 0.02496", \
            "0.02358, 0.02267, 0.02312, 0.02389, 0.02453, 0.02473", \
            "0.02372, 0.02288, 0.02332, 0.02415, 0.02459, 0.02479", \
            "0.02704, 0.02613, 0.0264, 0.02718, 0.02772, 0.02796", \
            "0.03204, 0.03094, 0.03096, 0.03164, 0.03221, 0.0325" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02394, 0.02379, 0.02447, 0.02521, 0.02549, 0.02574", \
            "0.02375, 0.02347, 0.02398, 0.02474, 0.02533, 0.02554", \
            "0.02543, 0.02468, 0.02471, 0.02526, 0.02579, 0.02606", \
            "0.0373, 0.03504, 0.03333, 0.03286, 0.0329, 0.03306", \
            "0.05485, 0.05154, 0.04747, 0.04563, 0.04485, 0.04464" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02684, 0.02607, 0.02653, 0.02733, 0.02769, 0.02776", \
            "0.02656, 0.0256, 0.026, 0.02679, 0.02747, 0.02768", \
            "0.02792, 0.02658, 0.02644, 0.02711, 0.02763, 0.0279", \
            "0.03939, 0.03668, 0.03453, 0.03407, 0.03421, 0.03443", \
            "0.05622, 0.05267, 0.04825, 0.04633, 0.04578, 0.04572" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003043;
      rise_capacitance : 0.003076;
      rise_capacitance_range (0.002758, 0.003387);
      fall_capacitance : 0.00301;
      fall_capacitance_range (0.00269, 0.003329);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001718");
        }
        fall_power (scalar) {
          values ("0.001747");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003016;
      rise_capacitance : 0.003049;
      rise_capacitance_range (0.002675, 0.003417);
      fall_capacitance : 0.002982;
      fall_capacitance_range (0.002607, 0.003357);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002094");
        }
        fall_power (scalar) {
          values ("0.002114");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006381;
      rise_capacitance : 0.006356;
      rise_capacitance_range (0.005066, 0.007639);
      fall_capacitance : 0.006406;
      fall_capacitance_range (0.005231, 0.007625);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0009917");
        }
        fall_power (scalar) {
          values ("0.00823");
        }
      }
    }
  }
}
