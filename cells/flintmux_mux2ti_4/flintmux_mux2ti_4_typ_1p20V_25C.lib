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
            "0.1601, 0.1838, 0.2399, 0.3567, 0.6072, 1.021", \
            "0.1951, 0.219, 0.2752, 0.392, 0.6413, 1.055", \
            "0.2771, 0.3025, 0.3606, 0.478, 0.7274, 1.141", \
            "0.4741, 0.5053, 0.5742, 0.6966, 0.9458, 1.358", \
            "0.6381, 0.6739, 0.7553, 0.8862, 1.136, 1.547" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04485, 0.06092, 0.1146, 0.2661, 0.6225, 1.221", \
            "0.04558, 0.06158, 0.1153, 0.2663, 0.6224, 1.221", \
            "0.05213, 0.06783, 0.1194, 0.2684, 0.6229, 1.222", \
            "0.08124, 0.09682, 0.1441, 0.2808, 0.6274, 1.223", \
            "0.1129, 0.1288, 0.1759, 0.3002, 0.6348, 1.227" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2023, 0.23, 0.2872, 0.3924, 0.5978, 0.9281", \
            "0.2349, 0.2604, 0.3179, 0.4231, 0.6276, 0.9583", \
            "0.3099, 0.3361, 0.3949, 0.501, 0.7054, 1.036", \
            "0.4946, 0.5249, 0.5927, 0.7057, 0.9126, 1.243", \
            "0.6435, 0.6776, 0.7554, 0.8777, 1.088, 1.418" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05648, 0.07131, 0.1152, 0.2255, 0.4833, 0.925", \
            "0.05668, 0.07149, 0.1156, 0.2261, 0.4836, 0.9251", \
            "0.06138, 0.07587, 0.1189, 0.2279, 0.4842, 0.9252", \
            "0.08893, 0.1027, 0.1433, 0.245, 0.4929, 0.929", \
            "0.1202, 0.1337, 0.1737, 0.2683, 0.5058, 0.9355" \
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
            "0.158, 0.1816, 0.2374, 0.3541, 0.6044, 1.018", \
            "0.1941, 0.2177, 0.2737, 0.3904, 0.6398, 1.053", \
            "0.2767, 0.302, 0.36, 0.4773, 0.7267, 1.14", \
            "0.4742, 0.5054, 0.5743, 0.6967, 0.9458, 1.358", \
            "0.6384, 0.6741, 0.7555, 0.8864, 1.136, 1.548" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04451, 0.06051, 0.1142, 0.266, 0.6224, 1.221", \
            "0.04526, 0.0612, 0.115, 0.2663, 0.6224, 1.221", \
            "0.05197, 0.06757, 0.1193, 0.2684, 0.6229, 1.222", \
            "0.08124, 0.09685, 0.1441, 0.2808, 0.6275, 1.224", \
            "0.1129, 0.1289, 0.176, 0.3002, 0.6348, 1.227" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2057, 0.2333, 0.2907, 0.3959, 0.6012, 0.9317", \
            "0.2374, 0.2629, 0.3206, 0.4259, 0.6303, 0.961", \
            "0.3117, 0.3379, 0.3968, 0.5031, 0.7075, 1.038", \
            "0.4956, 0.526, 0.5938, 0.707, 0.914, 1.245", \
            "0.6445, 0.6785, 0.7563, 0.8787, 1.089, 1.42" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05656, 0.07144, 0.1154, 0.2256, 0.4834, 0.9248", \
            "0.05677, 0.07157, 0.1156, 0.226, 0.4836, 0.9251", \
            "0.06147, 0.07597, 0.1192, 0.2282, 0.4843, 0.9252", \
            "0.08898, 0.1028, 0.1435, 0.2452, 0.4931, 0.9292", \
            "0.1202, 0.1337, 0.1738, 0.2685, 0.506, 0.9358" \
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
            "0.1822, 0.2061, 0.2623, 0.3789, 0.6283, 1.042", \
            "0.2689, 0.2955, 0.3546, 0.4718, 0.7208, 1.134", \
            "0.4549, 0.4893, 0.5649, 0.6881, 0.9356, 1.348", \
            "0.6011, 0.6401, 0.7315, 0.8684, 1.115, 1.525" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04456, 0.06057, 0.1143, 0.266, 0.6224, 1.221", \
            "0.04656, 0.06221, 0.1154, 0.2665, 0.6226, 1.221", \
            "0.0595, 0.07416, 0.1228, 0.2692, 0.6232, 1.222", \
            "0.1027, 0.1182, 0.161, 0.2867, 0.6285, 1.224", \
            "0.1436, 0.1597, 0.2058, 0.3151, 0.6377, 1.228" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1768, 0.2033, 0.2609, 0.3658, 0.57, 0.9006", \
            "0.2138, 0.2393, 0.2969, 0.4019, 0.6061, 0.9366", \
            "0.3012, 0.3279, 0.3873, 0.4935, 0.6977, 1.028", \
            "0.4915, 0.5243, 0.5971, 0.7113, 0.9169, 1.247", \
            "0.6348, 0.6716, 0.7581, 0.8857, 1.094, 1.422" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05652, 0.07132, 0.1152, 0.2255, 0.4832, 0.9248", \
            "0.05719, 0.07193, 0.1158, 0.2257, 0.4836, 0.9251", \
            "0.06761, 0.08111, 0.1221, 0.2293, 0.4848, 0.9253", \
            "0.1143, 0.1267, 0.1617, 0.2536, 0.4956, 0.9306", \
            "0.158, 0.1706, 0.2073, 0.2873, 0.5116, 0.9377" \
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
            "0.2153, 0.2391, 0.2952, 0.4125, 0.662, 1.075", \
            "0.2718, 0.2955, 0.3515, 0.4683, 0.7179, 1.131", \
            "0.3733, 0.3972, 0.4534, 0.5701, 0.8195, 1.233", \
            "0.4482, 0.4727, 0.5295, 0.6464, 0.8961, 1.309" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04481, 0.0609, 0.1146, 0.2661, 0.6224, 1.221", \
            "0.04495, 0.06104, 0.115, 0.2663, 0.6225, 1.221", \
            "0.04466, 0.06077, 0.1147, 0.2661, 0.6225, 1.221", \
            "0.04571, 0.06176, 0.1153, 0.2663, 0.6221, 1.221", \
            "0.04867, 0.06431, 0.1169, 0.267, 0.6225, 1.221" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2245, 0.25, 0.3073, 0.4125, 0.6175, 0.9507", \
            "0.258, 0.2835, 0.3411, 0.4464, 0.6505, 0.9811", \
            "0.3119, 0.3372, 0.3946, 0.4996, 0.7035, 1.034", \
            "0.4216, 0.447, 0.5044, 0.6095, 0.8132, 1.143", \
            "0.5133, 0.5389, 0.5967, 0.702, 0.9061, 1.237" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05654, 0.07142, 0.1153, 0.2256, 0.4833, 0.925", \
            "0.05658, 0.07143, 0.1156, 0.2261, 0.4834, 0.9251", \
            "0.05601, 0.07097, 0.1151, 0.2256, 0.4832, 0.925", \
            "0.05643, 0.0714, 0.1154, 0.2257, 0.4827, 0.9241", \
            "0.05781, 0.07264, 0.1166, 0.2265, 0.4836, 0.9246" \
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
            "0.2153, 0.2391, 0.2952, 0.4125, 0.662, 1.075", \
            "0.2718, 0.2955, 0.3546, 0.4718, 0.7208, 1.134", \
            "0.4549, 0.4893, 0.5649, 0.6881, 0.9356, 1.348", \
            "0.6011, 0.6401, 0.7315, 0.8684, 1.115, 1.525" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04481, 0.0609, 0.1146, 0.2661, 0.6224, 1.221", \
            "0.04656, 0.06221, 0.1154, 0.2665, 0.6226, 1.221", \
            "0.0595, 0.07416, 0.1228, 0.2692, 0.6232, 1.222", \
            "0.1027, 0.1182, 0.161, 0.2867, 0.6285, 1.224", \
            "0.1436, 0.1597, 0.2058, 0.3151, 0.6377, 1.228" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2245, 0.25, 0.3073, 0.4125, 0.6175, 0.9507", \
            "0.258, 0.2835, 0.3411, 0.4464, 0.6505, 0.9811", \
            "0.3119, 0.3372, 0.3946, 0.4996, 0.7035, 1.034", \
            "0.4915, 0.5243, 0.5971, 0.7113, 0.9169, 1.247", \
            "0.6348, 0.6716, 0.7581, 0.8857, 1.094, 1.422" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05654, 0.07142, 0.1153, 0.2256, 0.4833, 0.925", \
            "0.05719, 0.07193, 0.1158, 0.2261, 0.4836, 0.9251", \
            "0.06761, 0.08111, 0.1221, 0.2293, 0.4848, 0.9253", \
            "0.1143, 0.1267, 0.1617, 0.2536, 0.4956, 0.9306", \
            "0.158, 0.1706, 0.2073, 0.2873, 0.5116, 0.9377" \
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
            "0.02014, 0.0199, 0.02047, 0.02133, 0.02189, 0.02208", \
            "0.02063, 0.02004, 0.02024, 0.02094, 0.0215, 0.02178", \
            "0.02453, 0.02242, 0.02147, 0.02154, 0.02198, 0.02234", \
            "0.03054, 0.02692, 0.02456, 0.02393, 0.02404, 0.02432" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02549, 0.02473, 0.02509, 0.02593, 0.02629, 0.02658", \
            "0.02549, 0.02455, 0.02495, 0.0258, 0.02637, 0.02661", \
            "0.02598, 0.02475, 0.02479, 0.02555, 0.02613, 0.02644", \
            "0.03014, 0.0275, 0.02609, 0.02626, 0.02678, 0.02714", \
            "0.03636, 0.0324, 0.02928, 0.02871, 0.02896, 0.02928" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01835, 0.01823, 0.01885, 0.01975, 0.02018, 0.02024", \
            "0.01827, 0.01804, 0.01864, 0.01947, 0.02006, 0.02025", \
            "0.01874, 0.01815, 0.01836, 0.01908, 0.01963, 0.01991", \
            "0.02264, 0.02053, 0.01958, 0.01965, 0.0201, 0.02046", \
            "0.02866, 0.02503, 0.02266, 0.02204, 0.02215, 0.02244" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02735, 0.02661, 0.02695, 0.02782, 0.0282, 0.0285", \
            "0.02733, 0.02638, 0.02678, 0.02765, 0.02823, 0.02848", \
            "0.0278, 0.02655, 0.0266, 0.02737, 0.02796, 0.02828", \
            "0.03194, 0.0293, 0.02788, 0.02806, 0.02859, 0.02896", \
            "0.03815, 0.0342, 0.03107, 0.0305, 0.03076, 0.03109" \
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
            "0.01751, 0.01721, 0.01776, 0.01859, 0.01948, 0.01968", \
            "0.01893, 0.01795, 0.01788, 0.0185, 0.01906, 0.01935", \
            "0.02755, 0.02441, 0.02257, 0.0223, 0.0226, 0.02292", \
            "0.03902, 0.03428, 0.03035, 0.02916, 0.029, 0.02919" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02985, 0.02905, 0.02957, 0.03043, 0.03061, 0.03057", \
            "0.0294, 0.02849, 0.02893, 0.02966, 0.03055, 0.03075", \
            "0.03103, 0.02944, 0.02919, 0.02986, 0.03043, 0.03073", \
            "0.04061, 0.03689, 0.03426, 0.03391, 0.03427, 0.03458", \
            "0.05275, 0.04764, 0.04249, 0.04097, 0.0409, 0.04109" \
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
            "0.02996, 0.02977, 0.03031, 0.03095, 0.03142, 0.03182", \
            "0.02984, 0.02966, 0.03024, 0.0309, 0.03133, 0.03155", \
            "0.03033, 0.03016, 0.03075, 0.03154, 0.03204, 0.03221", \
            "0.03296, 0.03264, 0.03316, 0.03395, 0.03446, 0.03466", \
            "0.03686, 0.03645, 0.03668, 0.03747, 0.03806, 0.03831" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02384, 0.02309, 0.02348, 0.02423, 0.02476, 0.02496", \
            "0.02357, 0.02266, 0.02312, 0.02388, 0.0245, 0.0247", \
            "0.02364, 0.0228, 0.02325, 0.02404, 0.0245, 0.0247", \
            "0.02586, 0.02499, 0.02534, 0.02613, 0.02662, 0.02684", \
            "0.0297, 0.0287, 0.02891, 0.02964, 0.03017, 0.03043" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02394, 0.02379, 0.02446, 0.02521, 0.02549, 0.02574", \
            "0.02367, 0.02343, 0.024, 0.02475, 0.02541, 0.02561", \
            "0.02463, 0.02406, 0.02432, 0.02502, 0.02555, 0.02578", \
            "0.03026, 0.02853, 0.02787, 0.02812, 0.02853, 0.02879", \
            "0.03794, 0.03536, 0.03351, 0.03331, 0.03353, 0.03375" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02684, 0.02607, 0.02653, 0.02733, 0.02769, 0.02776", \
            "0.02648, 0.02557, 0.02602, 0.02677, 0.02752, 0.02772", \
            "0.02733, 0.02612, 0.02622, 0.02695, 0.02747, 0.02772", \
            "0.03324, 0.03094, 0.0298, 0.03002, 0.03045, 0.03071", \
            "0.04123, 0.03817, 0.0357, 0.0353, 0.03554, 0.03576" \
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
