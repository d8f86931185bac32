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
            "0.01783, 0.02005, 0.02067, 0.02154, 0.02195, 0.02204", \
            "0.02016, 0.0199, 0.02044, 0.02128, 0.02183, 0.02203", \
            "0.02093, 0.02018, 0.02025, 0.02089, 0.02146, 0.02175", \
            "0.02743, 0.02451, 0.02274, 0.02237, 0.02264, 0.02298", \
            "0.03738, 0.03266, 0.02846, 0.02694, 0.02658, 0.02671" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01473, 0.02471, 0.02506, 0.02587, 0.02604, 0.02588", \
            "0.02522, 0.02446, 0.02491, 0.02575, 0.02611, 0.026", \
            "0.02607, 0.0248, 0.02476, 0.0255, 0.02598, 0.02595", \
            "0.03203, 0.02886, 0.02687, 0.02686, 0.0273, 0.02749", \
            "0.04182, 0.03709, 0.03237, 0.03114, 0.0312, 0.03144" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01647, 0.01823, 0.01885, 0.01974, 0.02017, 0.02022", \
            "0.01831, 0.01806, 0.0186, 0.01944, 0.02002, 0.02022", \
            "0.01912, 0.01834, 0.01838, 0.01901, 0.01957, 0.01987", \
            "0.02622, 0.02314, 0.02115, 0.0207, 0.02093, 0.02126", \
            "0.03723, 0.03236, 0.02769, 0.02593, 0.02548, 0.02557" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01571, 0.02659, 0.02693, 0.02775, 0.02797, 0.0278", \
            "0.02703, 0.02628, 0.02673, 0.02759, 0.028, 0.02788", \
            "0.02789, 0.0266, 0.02655, 0.0273, 0.02779, 0.02778", \
            "0.03429, 0.03103, 0.02884, 0.02879, 0.02923, 0.02942", \
            "0.04516, 0.04033, 0.03518, 0.03369, 0.0337, 0.03392" \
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
            "0.01671, 0.01781, 0.01861, 0.01945, 0.01956, 0.01965", \
            "0.01763, 0.01726, 0.0177, 0.01854, 0.01936, 0.01957", \
            "0.02037, 0.01904, 0.01852, 0.01887, 0.01944, 0.01979", \
            "0.04047, 0.03616, 0.03219, 0.03035, 0.02985, 0.02995", \
            "0.07044, 0.06426, 0.05582, 0.05135, 0.04913, 0.04838" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02241, 0.02903, 0.02955, 0.03037, 0.03035, 0.02989", \
            "0.02919, 0.02842, 0.02885, 0.02964, 0.03018, 0.03001", \
            "0.03178, 0.0301, 0.02952, 0.03003, 0.0305, 0.03049", \
            "0.05021, 0.04598, 0.04195, 0.04084, 0.04065, 0.04061", \
            "0.07899, 0.07313, 0.06462, 0.06064, 0.05928, 0.05887" \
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
            "0.01982, 0.02974, 0.03028, 0.03092, 0.03139, 0.03179", \
            "0.02966, 0.02957, 0.03021, 0.03091, 0.03127, 0.03147", \
            "0.03041, 0.03025, 0.03084, 0.03161, 0.03209, 0.0323", \
            "0.03446, 0.03418, 0.03461, 0.03535, 0.03589, 0.03613", \
            "0.03952, 0.03905, 0.03929, 0.03998, 0.04054, 0.04085" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01183, 0.02308, 0.02346, 0.0242, 0.02474, 0.02494", \
            "0.02333, 0.02258, 0.02309, 0.02387, 0.02451, 0.02471", \
            "0.02364, 0.02282, 0.02328, 0.02412, 0.02457, 0.02477", \
            "0.02702, 0.0261, 0.02635, 0.02713, 0.02768, 0.02793", \
            "0.03208, 0.03097, 0.03096, 0.03161, 0.03216, 0.03247" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01826, 0.02378, 0.02445, 0.02519, 0.02547, 0.02572", \
            "0.02364, 0.02341, 0.02396, 0.02472, 0.02532, 0.02552", \
            "0.02539, 0.02464, 0.02468, 0.02524, 0.02577, 0.02604", \
            "0.03746, 0.03517, 0.0334, 0.03285, 0.03287, 0.03304", \
            "0.05498, 0.05166, 0.04756, 0.04566, 0.04484, 0.04462" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01712, 0.02605, 0.0265, 0.02729, 0.02755, 0.02741", \
            "0.02626, 0.0255, 0.02597, 0.02675, 0.02734, 0.02736", \
            "0.02771, 0.02646, 0.0264, 0.02708, 0.02754, 0.02763", \
            "0.03862, 0.03604, 0.03415, 0.03399, 0.03417, 0.03427", \
            "0.05553, 0.05205, 0.04779, 0.04613, 0.04572, 0.04567" \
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
