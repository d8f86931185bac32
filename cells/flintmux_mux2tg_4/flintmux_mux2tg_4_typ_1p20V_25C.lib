/* flintmux_mux2tg_4_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_4_typ_1p20V_25C) {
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
  operating_conditions (flintmux_mux2tg_4_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_mux2tg_4_typ_1p20V_25C;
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
    area : 30.8448;
    cell_footprint : "mux2tg";
    cell_leakage_power : 403.6;
    leakage_power () {
      value : 434.9;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 447.5;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 508.3;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 349.4;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 357.8;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 520.1;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 310.1;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 300.8;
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
            "0.1606, 0.1849, 0.2427, 0.3601, 0.6092, 1.023", \
            "0.1935, 0.2179, 0.2758, 0.3935, 0.6429, 1.056", \
            "0.2839, 0.3085, 0.3663, 0.4845, 0.7342, 1.148", \
            "0.5078, 0.5391, 0.6094, 0.7338, 0.9837, 1.396", \
            "0.6858, 0.7225, 0.8076, 0.9438, 1.195, 1.607" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04808, 0.06466, 0.1187, 0.269, 0.6241, 1.223", \
            "0.04817, 0.0648, 0.119, 0.2694, 0.6242, 1.223", \
            "0.05015, 0.06613, 0.1198, 0.2695, 0.6241, 1.223", \
            "0.08103, 0.09748, 0.1464, 0.2831, 0.6278, 1.224", \
            "0.1162, 0.1335, 0.1834, 0.3072, 0.6371, 1.227" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1985, 0.2287, 0.2902, 0.3994, 0.6054, 0.9366", \
            "0.2342, 0.2611, 0.3226, 0.432, 0.6383, 0.9693", \
            "0.3243, 0.3512, 0.4127, 0.5228, 0.7298, 1.061", \
            "0.5478, 0.5793, 0.6507, 0.7691, 0.9796, 1.311", \
            "0.7194, 0.7551, 0.8382, 0.9685, 1.185, 1.517" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.06349, 0.07928, 0.1248, 0.2352, 0.4903, 0.9298", \
            "0.06353, 0.07932, 0.125, 0.2356, 0.4904, 0.9297", \
            "0.06406, 0.07985, 0.1255, 0.2358, 0.4906, 0.9298", \
            "0.09386, 0.1088, 0.1517, 0.2543, 0.4992, 0.9324", \
            "0.1286, 0.1434, 0.1866, 0.2822, 0.5161, 0.9415" \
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
            "0.1562, 0.1803, 0.2377, 0.3549, 0.604, 1.018", \
            "0.1895, 0.2137, 0.2711, 0.3886, 0.638, 1.051", \
            "0.2819, 0.3062, 0.3636, 0.4816, 0.7313, 1.145", \
            "0.5069, 0.5381, 0.6082, 0.7326, 0.9825, 1.395", \
            "0.6848, 0.7215, 0.8066, 0.9427, 1.194, 1.606" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04725, 0.06373, 0.118, 0.2687, 0.6241, 1.223", \
            "0.04739, 0.06388, 0.1182, 0.2689, 0.6241, 1.223", \
            "0.04959, 0.06547, 0.1191, 0.2693, 0.6241, 1.223", \
            "0.08109, 0.09737, 0.1462, 0.2829, 0.6279, 1.224", \
            "0.1164, 0.1336, 0.1835, 0.3071, 0.6371, 1.228" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2037, 0.2335, 0.2951, 0.4044, 0.6104, 0.9415", \
            "0.2384, 0.2655, 0.3271, 0.4366, 0.6429, 0.974", \
            "0.3272, 0.3541, 0.4158, 0.526, 0.733, 1.064", \
            "0.5489, 0.5805, 0.6519, 0.7704, 0.9811, 1.312", \
            "0.72, 0.7557, 0.8388, 0.9691, 1.186, 1.518" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0636, 0.07946, 0.125, 0.2353, 0.4904, 0.9298", \
            "0.06367, 0.07952, 0.1252, 0.2357, 0.4903, 0.9298", \
            "0.06415, 0.08, 0.1257, 0.236, 0.4906, 0.9298", \
            "0.0937, 0.1087, 0.1518, 0.2544, 0.4993, 0.9326", \
            "0.1283, 0.1432, 0.1865, 0.2822, 0.5162, 0.9418" \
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
            "0.139, 0.1631, 0.2207, 0.3382, 0.5876, 1.001", \
            "0.1694, 0.1936, 0.2512, 0.3689, 0.6184, 1.032", \
            "0.2586, 0.2837, 0.3415, 0.4595, 0.7091, 1.123", \
            "0.454, 0.4893, 0.5667, 0.692, 0.9409, 1.353", \
            "0.6013, 0.6428, 0.739, 0.881, 1.13, 1.54" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04715, 0.06361, 0.1179, 0.2687, 0.624, 1.223", \
            "0.04722, 0.06368, 0.1182, 0.269, 0.624, 1.223", \
            "0.05416, 0.06866, 0.1202, 0.2696, 0.6241, 1.223", \
            "0.1025, 0.1192, 0.1629, 0.2893, 0.6302, 1.225", \
            "0.1441, 0.1636, 0.2132, 0.322, 0.6411, 1.23" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1914, 0.221, 0.2828, 0.3922, 0.5986, 0.9301", \
            "0.2208, 0.2478, 0.3095, 0.4192, 0.6257, 0.9567", \
            "0.3069, 0.3336, 0.3951, 0.5052, 0.7122, 1.043", \
            "0.5166, 0.5512, 0.628, 0.7476, 0.9581, 1.289", \
            "0.6718, 0.712, 0.8051, 0.9407, 1.155, 1.486" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.06333, 0.07909, 0.1246, 0.2351, 0.4903, 0.9298", \
            "0.06338, 0.07913, 0.1248, 0.2355, 0.4905, 0.9298", \
            "0.06472, 0.08009, 0.1256, 0.2361, 0.4905, 0.9297", \
            "0.1168, 0.1309, 0.1684, 0.2623, 0.5037, 0.9348", \
            "0.161, 0.177, 0.2181, 0.3006, 0.5227, 0.9459" \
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
            "0.1692, 0.2016, 0.2593, 0.3766, 0.626, 1.04", \
            "0.2107, 0.2351, 0.2928, 0.4105, 0.6599, 1.073", \
            "0.2976, 0.3221, 0.3801, 0.4983, 0.7483, 1.162", \
            "0.4532, 0.478, 0.5363, 0.6541, 0.9028, 1.315", \
            "0.5621, 0.5879, 0.6474, 0.766, 1.015, 1.428" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04832, 0.06484, 0.1189, 0.2691, 0.6241, 1.223", \
            "0.04836, 0.06496, 0.1191, 0.2695, 0.6243, 1.223", \
            "0.04853, 0.06523, 0.1193, 0.2695, 0.6241, 1.223", \
            "0.05101, 0.06714, 0.1201, 0.2688, 0.6222, 1.221", \
            "0.05595, 0.07169, 0.1231, 0.2704, 0.6233, 1.22" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.204, 0.231, 0.2925, 0.4018, 0.6079, 0.9397", \
            "0.2387, 0.2657, 0.3273, 0.4363, 0.6433, 0.9743", \
            "0.3262, 0.3532, 0.415, 0.5252, 0.7323, 1.063", \
            "0.4903, 0.5172, 0.5786, 0.6881, 0.8935, 1.222", \
            "0.6103, 0.6374, 0.6994, 0.8097, 1.016, 1.346" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0636, 0.07947, 0.1251, 0.2353, 0.4903, 0.9298", \
            "0.06368, 0.07952, 0.1253, 0.2358, 0.4905, 0.9298", \
            "0.06355, 0.07937, 0.1252, 0.2358, 0.4904, 0.9297", \
            "0.06394, 0.0796, 0.125, 0.2339, 0.4866, 0.9267", \
            "0.06627, 0.08176, 0.1268, 0.2361, 0.4889, 0.9258" \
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
            "0.1692, 0.2016, 0.2593, 0.3766, 0.626, 1.04", \
            "0.2107, 0.2351, 0.2928, 0.4105, 0.6599, 1.073", \
            "0.2976, 0.3221, 0.3801, 0.4983, 0.7483, 1.162", \
            "0.454, 0.4893, 0.5667, 0.692, 0.9409, 1.353", \
            "0.6013, 0.6428, 0.739, 0.881, 1.13, 1.54" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04832, 0.06484, 0.1189, 0.2691, 0.6241, 1.223", \
            "0.04836, 0.06496, 0.1191, 0.2695, 0.6243, 1.223", \
            "0.05416, 0.06866, 0.1202, 0.2696, 0.6241, 1.223", \
            "0.1025, 0.1192, 0.1629, 0.2893, 0.6302, 1.225", \
            "0.1441, 0.1636, 0.2132, 0.322, 0.6411, 1.23" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.204, 0.231, 0.2925, 0.4018, 0.6079, 0.9397", \
            "0.2387, 0.2657, 0.3273, 0.4363, 0.6433, 0.9743", \
            "0.3262, 0.3532, 0.415, 0.5252, 0.7323, 1.063", \
            "0.5166, 0.5512, 0.628, 0.7476, 0.9581, 1.289", \
            "0.6718, 0.712, 0.8051, 0.9407, 1.155, 1.486" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0636, 0.07947, 0.1251, 0.2353, 0.4903, 0.9298", \
            "0.06368, 0.07952, 0.1253, 0.2358, 0.4905, 0.9298", \
            "0.06472, 0.08009, 0.1256, 0.2361, 0.4905, 0.9297", \
            "0.1168, 0.1309, 0.1684, 0.2623, 0.5037, 0.9348", \
            "0.161, 0.177, 0.2181, 0.3006, 0.5227, 0.9459" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02068, 0.0242, 0.0249, 0.02582, 0.02629, 0.02651", \
            "0.02415, 0.02401, 0.02466, 0.02552, 0.02591, 0.02612", \
            "0.02446, 0.02412, 0.02442, 0.02513, 0.02572, 0.02605", \
            "0.02925, 0.02744, 0.02649, 0.02651, 0.02698, 0.02739", \
            "0.03682, 0.0334, 0.0309, 0.03007, 0.03009, 0.03038" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01898, 0.03132, 0.03169, 0.03253, 0.03276, 0.03239", \
            "0.03167, 0.03096, 0.03143, 0.03226, 0.03252, 0.03236", \
            "0.03226, 0.03119, 0.03123, 0.03199, 0.03256, 0.03253", \
            "0.03772, 0.03511, 0.03349, 0.03347, 0.03396, 0.0342", \
            "0.04555, 0.04158, 0.03807, 0.03706, 0.03714, 0.03741" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01822, 0.02069, 0.02143, 0.02235, 0.02283, 0.02303", \
            "0.02056, 0.02047, 0.02118, 0.02206, 0.02245, 0.02264", \
            "0.02087, 0.02055, 0.02087, 0.0216, 0.02217, 0.02249", \
            "0.02567, 0.02386, 0.02291, 0.02294, 0.0234, 0.02382", \
            "0.03325, 0.02982, 0.02732, 0.02649, 0.02651, 0.0268" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02129, 0.03491, 0.03524, 0.03611, 0.03634, 0.03588", \
            "0.03521, 0.03452, 0.03497, 0.03578, 0.03602, 0.03586", \
            "0.03579, 0.03473, 0.03476, 0.03553, 0.0361, 0.03609", \
            "0.04121, 0.03861, 0.037, 0.03699, 0.03748, 0.03773", \
            "0.04903, 0.04507, 0.04158, 0.04058, 0.04066, 0.04094" \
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
            "0.01802, 0.01976, 0.02069, 0.02164, 0.02182, 0.02195", \
            "0.01872, 0.0187, 0.01952, 0.02042, 0.02075, 0.0209", \
            "0.01924, 0.01876, 0.01904, 0.01984, 0.02044, 0.02073", \
            "0.02754, 0.02484, 0.02338, 0.02332, 0.02374, 0.02413", \
            "0.03943, 0.03511, 0.03151, 0.03054, 0.03054, 0.0308" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02845, 0.03855, 0.03906, 0.03988, 0.03995, 0.03929", \
            "0.0381, 0.03744, 0.03803, 0.03888, 0.03893, 0.03879", \
            "0.03885, 0.03775, 0.03781, 0.0386, 0.03915, 0.03909", \
            "0.0484, 0.04498, 0.0426, 0.04242, 0.04283, 0.04303", \
            "0.06067, 0.05593, 0.05098, 0.04969, 0.04969, 0.04992" \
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
            "0.02849, 0.04047, 0.04095, 0.04177, 0.04225, 0.04212", \
            "0.04019, 0.04022, 0.04079, 0.04145, 0.0418, 0.04206", \
            "0.04144, 0.0413, 0.04182, 0.04249, 0.0431, 0.04337", \
            "0.04609, 0.04572, 0.04601, 0.04667, 0.04722, 0.04754", \
            "0.05273, 0.05211, 0.05215, 0.05272, 0.05328, 0.05365" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01569, 0.02708, 0.02729, 0.02818, 0.02863, 0.02903", \
            "0.02751, 0.02679, 0.02722, 0.02792, 0.02838, 0.02862", \
            "0.02861, 0.0277, 0.02799, 0.02876, 0.02937, 0.02963", \
            "0.03315, 0.03207, 0.03215, 0.03288, 0.03346, 0.03377", \
            "0.03973, 0.03849, 0.03836, 0.039, 0.0396, 0.03995" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02326, 0.03011, 0.03082, 0.0317, 0.03203, 0.03204", \
            "0.02946, 0.02946, 0.03016, 0.03094, 0.03127, 0.03148", \
            "0.03034, 0.03003, 0.03043, 0.03116, 0.03177, 0.03205", \
            "0.03682, 0.03528, 0.03469, 0.03499, 0.03548, 0.03583", \
            "0.04608, 0.04361, 0.04183, 0.04163, 0.04191, 0.04222" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02207, 0.03282, 0.03318, 0.03403, 0.03429, 0.03416", \
            "0.03281, 0.03212, 0.03263, 0.0334, 0.03366, 0.0337", \
            "0.03373, 0.03273, 0.0329, 0.03368, 0.03426, 0.03436", \
            "0.04077, 0.03853, 0.03737, 0.03765, 0.03815, 0.0384", \
            "0.0502, 0.04721, 0.04467, 0.04435, 0.04465, 0.04494" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005229;
      rise_capacitance : 0.005229;
      rise_capacitance_range (0.005229, 0.005229);
      fall_capacitance : 0.005229;
      fall_capacitance_range (0.005229, 0.00523);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001507");
        }
        fall_power (scalar) {
          values ("0.007704");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005307;
      rise_capacitance : 0.005307;
      rise_capacitance_range (0.005244, 0.005369);
      fall_capacitance : 0.005307;
      fall_capacitance_range (0.005245, 0.00537);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006672");
        }
        fall_power (scalar) {
          values ("0.006834");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01146;
      rise_capacitance : 0.01146;
      rise_capacitance_range (0.009687, 0.01322);
      fall_capacitance : 0.01146;
      fall_capacitance_range (0.009688, 0.01323);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002216");
        }
        fall_power (scalar) {
          values ("0.01423");
        }
      }
    }
  }
}
