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
    area : 34.4736;
    cell_leakage_power : 361.8;
    leakage_power () {
      value : 382.6;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 395.2;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 456.1;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 318;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 326.4;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 467.8;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 278.7;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 269.4;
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
            "0.1654, 0.1936, 0.261, 0.4034, 0.7124", \
            "0.1981, 0.2266, 0.2944, 0.4372, 0.7456", \
            "0.2875, 0.3162, 0.3841, 0.5272, 0.8358", \
            "0.5105, 0.5473, 0.6276, 0.7762, 1.085", \
            "0.6874, 0.7315, 0.828, 0.9868, 1.296" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04831, 0.0686, 0.1354, 0.3234, 0.7646", \
            "0.04843, 0.06893, 0.1364, 0.3237, 0.7646", \
            "0.05005, 0.06973, 0.1369, 0.3236, 0.7644", \
            "0.07787, 0.09885, 0.1601, 0.3343, 0.7668", \
            "0.1097, 0.1327, 0.1939, 0.3531, 0.7734" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1959, 0.2296, 0.2978, 0.4207, 0.6596", \
            "0.2316, 0.2623, 0.3304, 0.4542, 0.6924", \
            "0.322, 0.3526, 0.4211, 0.5455, 0.7843", \
            "0.5433, 0.5799, 0.6593, 0.7921, 1.034", \
            "0.7118, 0.7542, 0.847, 0.9919, 1.239" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.06065, 0.0793, 0.1319, 0.2612, 0.5616", \
            "0.06076, 0.07931, 0.1327, 0.2617, 0.5613", \
            "0.0614, 0.08022, 0.1335, 0.2614, 0.5616", \
            "0.0891, 0.1075, 0.158, 0.2786, 0.5684", \
            "0.121, 0.1403, 0.1909, 0.3037, 0.5828" \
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
            "0.1582, 0.1859, 0.2526, 0.3954, 0.7036", \
            "0.1916, 0.2195, 0.2864, 0.4289, 0.7375", \
            "0.284, 0.3121, 0.3794, 0.5222, 0.8308", \
            "0.5089, 0.5456, 0.6257, 0.7741, 1.082", \
            "0.6858, 0.7299, 0.8265, 0.9851, 1.294" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04671, 0.06693, 0.1341, 0.3228, 0.7644", \
            "0.04713, 0.0671, 0.1346, 0.3231, 0.7645", \
            "0.04916, 0.0685, 0.136, 0.3231, 0.7645", \
            "0.07788, 0.0987, 0.1595, 0.3341, 0.7669", \
            "0.1099, 0.1329, 0.1937, 0.3529, 0.7733" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.2031, 0.2362, 0.3046, 0.4275, 0.6664", \
            "0.2376, 0.2684, 0.3367, 0.4606, 0.6989", \
            "0.3258, 0.3566, 0.4253, 0.5497, 0.7885", \
            "0.5447, 0.5814, 0.661, 0.7938, 1.036", \
            "0.7126, 0.7549, 0.8478, 0.9927, 1.24" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.06082, 0.07962, 0.1321, 0.2612, 0.5615", \
            "0.06091, 0.07974, 0.1326, 0.2614, 0.5614", \
            "0.0615, 0.08023, 0.1337, 0.2617, 0.5614", \
            "0.08879, 0.1074, 0.158, 0.2786, 0.5685", \
            "0.1205, 0.14, 0.1908, 0.3037, 0.5828" \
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
            "0.1379, 0.1658, 0.2329, 0.3757, 0.6841", \
            "0.1672, 0.1953, 0.2625, 0.4053, 0.7137", \
            "0.254, 0.2836, 0.3515, 0.4945, 0.803", \
            "0.4361, 0.4786, 0.5675, 0.7176, 1.026", \
            "0.572, 0.6219, 0.7323, 0.8973, 1.205" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04636, 0.0666, 0.134, 0.3228, 0.7645", \
            "0.04666, 0.06676, 0.1343, 0.3232, 0.7646", \
            "0.05452, 0.07281, 0.1369, 0.3231, 0.7644", \
            "0.09867, 0.1212, 0.1766, 0.3407, 0.7698", \
            "0.1356, 0.1622, 0.2249, 0.3679, 0.7782" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1846, 0.2177, 0.2861, 0.4093, 0.6488", \
            "0.2118, 0.2426, 0.311, 0.4351, 0.6733", \
            "0.297, 0.3274, 0.3959, 0.5202, 0.7589", \
            "0.4907, 0.5319, 0.6187, 0.7544, 0.9981", \
            "0.6339, 0.6819, 0.7871, 0.9391, 1.186" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.06003, 0.07879, 0.1315, 0.261, 0.5613", \
            "0.06005, 0.07864, 0.1319, 0.2612, 0.5615", \
            "0.06302, 0.08058, 0.1332, 0.2618, 0.5615", \
            "0.1124, 0.1309, 0.1764, 0.2887, 0.5751", \
            "0.1527, 0.1742, 0.2242, 0.3237, 0.5916" \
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
            "0.1864, 0.224, 0.2913, 0.4337, 0.7433", \
            "0.2284, 0.257, 0.3245, 0.4675, 0.7757", \
            "0.32, 0.3487, 0.4169, 0.5602, 0.8688", \
            "0.498, 0.5274, 0.596, 0.7387, 1.045", \
            "0.623, 0.6541, 0.7247, 0.8685, 1.176" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04867, 0.06887, 0.1355, 0.3234, 0.7646", \
            "0.04866, 0.0688, 0.1364, 0.3238, 0.7645", \
            "0.04919, 0.0693, 0.1364, 0.3234, 0.7645", \
            "0.0524, 0.07208, 0.1376, 0.3223, 0.762", \
            "0.05838, 0.07774, 0.1417, 0.3247, 0.7625" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.2155, 0.246, 0.3143, 0.4384, 0.6769", \
            "0.2496, 0.2803, 0.3482, 0.4717, 0.7104", \
            "0.3406, 0.3715, 0.4405, 0.5648, 0.8034", \
            "0.527, 0.5577, 0.6261, 0.7492, 0.9849", \
            "0.6634, 0.6946, 0.7642, 0.8886, 1.126" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.06081, 0.07967, 0.1323, 0.261, 0.5613", \
            "0.061, 0.07983, 0.1333, 0.2614, 0.5613", \
            "0.06102, 0.07982, 0.1327, 0.2611, 0.5615", \
            "0.06148, 0.08015, 0.132, 0.2586, 0.5561", \
            "0.06488, 0.08339, 0.1355, 0.2618, 0.5584" \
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
            "0.1864, 0.224, 0.2913, 0.4337, 0.7433", \
            "0.2284, 0.257, 0.3245, 0.4675, 0.7757", \
            "0.32, 0.3487, 0.4169, 0.5602, 0.8688", \
            "0.498, 0.5274, 0.596, 0.7387, 1.045", \
            "0.623, 0.6541, 0.7323, 0.8973, 1.205" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04867, 0.06887, 0.1355, 0.3234, 0.7646", \
            "0.04866, 0.0688, 0.1364, 0.3238, 0.7646", \
            "0.05452, 0.07281, 0.1369, 0.3234, 0.7645", \
            "0.09867, 0.1212, 0.1766, 0.3407, 0.7698", \
            "0.1356, 0.1622, 0.2249, 0.3679, 0.7782" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.2155, 0.246, 0.3143, 0.4384, 0.6769", \
            "0.2496, 0.2803, 0.3482, 0.4717, 0.7104", \
            "0.3406, 0.3715, 0.4405, 0.5648, 0.8034", \
            "0.527, 0.5577, 0.6261, 0.7544, 0.9981", \
            "0.6634, 0.6946, 0.7871, 0.9391, 1.186" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.06081, 0.07967, 0.1323, 0.261, 0.5613", \
            "0.061, 0.07983, 0.1333, 0.2614, 0.5615", \
            "0.06302, 0.08058, 0.1332, 0.2618, 0.5615", \
            "0.1124, 0.1309, 0.1764, 0.2887, 0.5751", \
            "0.1527, 0.1742, 0.2242, 0.3237, 0.5916" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01968, 0.02279, 0.02354, 0.02417, 0.02471", \
            "0.0226, 0.02261, 0.02326, 0.02391, 0.0243", \
            "0.02284, 0.0227, 0.02309, 0.02367, 0.0242", \
            "0.02661, 0.02543, 0.02489, 0.02506, 0.0255", \
            "0.03286, 0.03045, 0.02888, 0.0284, 0.02855" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01933, 0.02978, 0.03024, 0.03084, 0.03155", \
            "0.02958, 0.02932, 0.02989, 0.03071, 0.03081", \
            "0.03011, 0.0295, 0.02976, 0.03051, 0.03088", \
            "0.03455, 0.03268, 0.03174, 0.0319, 0.03234", \
            "0.04115, 0.03812, 0.03585, 0.03529, 0.03548" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01595, 0.01764, 0.01844, 0.01915, 0.0196", \
            "0.0174, 0.01739, 0.01819, 0.01885, 0.01923", \
            "0.01762, 0.0175, 0.01792, 0.01851, 0.01904", \
            "0.02141, 0.02023, 0.0197, 0.01987, 0.02032", \
            "0.02767, 0.02525, 0.02368, 0.0232, 0.02336" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02236, 0.03483, 0.03539, 0.036, 0.03592", \
            "0.0347, 0.03442, 0.03503, 0.03571, 0.03606", \
            "0.03524, 0.03464, 0.03488, 0.03566, 0.03604", \
            "0.03964, 0.03778, 0.03686, 0.03702, 0.03746", \
            "0.04623, 0.04321, 0.04095, 0.04041, 0.0406" \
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
            "0.0156, 0.01686, 0.01796, 0.01845, 0.01867", \
            "0.01541, 0.01539, 0.01642, 0.01711, 0.0174", \
            "0.01553, 0.01533, 0.01576, 0.01654, 0.01704", \
            "0.02226, 0.02039, 0.01964, 0.01982, 0.02026", \
            "0.03268, 0.02936, 0.02724, 0.02678, 0.02696" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03017, 0.03806, 0.03884, 0.039, 0.03901", \
            "0.03682, 0.0368, 0.03728, 0.03834, 0.03775", \
            "0.03734, 0.03676, 0.03707, 0.03787, 0.03821", \
            "0.04536, 0.04277, 0.04137, 0.04146, 0.04185", \
            "0.05625, 0.0524, 0.04918, 0.04852, 0.04866" \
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
            "0.02925, 0.042, 0.04216, 0.04252, 0.04173", \
            "0.04147, 0.04157, 0.04205, 0.04215, 0.04383", \
            "0.04273, 0.04274, 0.04328, 0.04384, 0.04415", \
            "0.04723, 0.04702, 0.04731, 0.04789, 0.04836", \
            "0.0537, 0.05325, 0.05335, 0.05386, 0.05433" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01647, 0.02876, 0.02917, 0.02976, 0.03036", \
            "0.02883, 0.02856, 0.02896, 0.02949, 0.0299", \
            "0.02986, 0.0294, 0.02987, 0.03054, 0.03096", \
            "0.03419, 0.03355, 0.03381, 0.03444, 0.0349", \
            "0.04066, 0.03984, 0.03989, 0.04046, 0.04094" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02243, 0.02943, 0.03006, 0.03049, 0.0302", \
            "0.02844, 0.02848, 0.02924, 0.02963, 0.03062", \
            "0.02913, 0.02903, 0.02952, 0.03019, 0.0306", \
            "0.03475, 0.0337, 0.03348, 0.03386, 0.03431", \
            "0.04319, 0.0413, 0.04029, 0.04032, 0.04065" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02332, 0.03341, 0.03401, 0.03438, 0.03468", \
            "0.03282, 0.03268, 0.03312, 0.03391, 0.03383", \
            "0.0336, 0.03308, 0.03347, 0.03421, 0.03458", \
            "0.03978, 0.03816, 0.03759, 0.03795, 0.03838", \
            "0.04846, 0.04612, 0.04454, 0.04449, 0.0448" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005195;
      rise_capacitance : 0.005195;
      rise_capacitance_range (0.005192, 0.005195);
      fall_capacitance : 0.005194;
      fall_capacitance_range (0.005193, 0.005194);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001553");
        }
        fall_power (scalar) {
          values ("0.007652");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005214;
      rise_capacitance : 0.005213;
      rise_capacitance_range (0.005133, 0.005213);
      fall_capacitance : 0.005214;
      fall_capacitance_range (0.005133, 0.005214);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006323");
        }
        fall_power (scalar) {
          values ("0.006705");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01494;
      rise_capacitance : 0.01494;
      rise_capacitance_range (0.009741, 0.01494);
      fall_capacitance : 0.01494;
      fall_capacitance_range (0.009742, 0.01494);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001741");
        }
        fall_power (scalar) {
          values ("0.01581");
        }
      }
    }
  }
}
