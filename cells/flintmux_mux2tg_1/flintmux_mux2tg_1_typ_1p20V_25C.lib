/* flintmux_mux2tg_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_1_typ_1p20V_25C) {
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
  operating_conditions (flintmux_mux2tg_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_mux2tg_1_typ_1p20V_25C;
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
  cell (flintmux_mux2tg_1) {
    area : 18.144;
    cell_footprint : "mux2tg";
    cell_leakage_power : 152.4;
    leakage_power () {
      value : 174.8;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 165.2;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 173.8;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 141;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 129.6;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 165;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 128.6;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 140.8;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09196, 0.1049, 0.1476, 0.2579, 0.5055, 0.9195", \
            "0.1297, 0.1431, 0.186, 0.297, 0.5455, 0.9583", \
            "0.1983, 0.214, 0.2576, 0.3686, 0.617, 1.03", \
            "0.3289, 0.3539, 0.4077, 0.5188, 0.7665, 1.179", \
            "0.4218, 0.4541, 0.5234, 0.6408, 0.8891, 1.302" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01837, 0.03273, 0.09131, 0.2508, 0.6105, 1.21", \
            "0.02059, 0.03418, 0.09181, 0.2512, 0.6106, 1.21", \
            "0.02806, 0.03988, 0.09352, 0.2519, 0.6111, 1.21", \
            "0.05147, 0.06506, 0.1078, 0.2551, 0.6126, 1.211", \
            "0.07209, 0.08989, 0.1327, 0.2653, 0.6159, 1.213" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09376, 0.1056, 0.1408, 0.2289, 0.4261, 0.7564", \
            "0.1279, 0.1403, 0.1761, 0.2649, 0.463, 0.7916", \
            "0.1927, 0.2069, 0.2444, 0.3336, 0.5317, 0.8602", \
            "0.311, 0.3331, 0.3804, 0.4717, 0.6694, 0.9983", \
            "0.3877, 0.4166, 0.4777, 0.5773, 0.7766, 1.106" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01654, 0.02757, 0.07019, 0.1881, 0.4552, 0.9003", \
            "0.01828, 0.02905, 0.07111, 0.1887, 0.4555, 0.9003", \
            "0.02468, 0.03453, 0.07394, 0.19, 0.4562, 0.9005", \
            "0.04689, 0.05766, 0.09, 0.1955, 0.4588, 0.9029", \
            "0.06744, 0.08144, 0.1144, 0.209, 0.4639, 0.9054" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09667, 0.1096, 0.1524, 0.2627, 0.5103, 0.9235", \
            "0.1327, 0.1461, 0.1891, 0.3001, 0.5485, 0.9613", \
            "0.2009, 0.2166, 0.2603, 0.3714, 0.6198, 1.033", \
            "0.3313, 0.3563, 0.4101, 0.5213, 0.7691, 1.182", \
            "0.4239, 0.4563, 0.5257, 0.6431, 0.8915, 1.304" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01842, 0.0328, 0.09132, 0.2508, 0.6105, 1.21", \
            "0.02062, 0.03424, 0.09194, 0.2512, 0.6106, 1.21", \
            "0.028, 0.03987, 0.09366, 0.252, 0.6111, 1.21", \
            "0.05144, 0.06507, 0.1078, 0.2552, 0.6128, 1.211", \
            "0.07215, 0.08994, 0.1327, 0.2654, 0.6161, 1.213" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08849, 0.1003, 0.1356, 0.2236, 0.421, 0.7512", \
            "0.126, 0.1384, 0.1743, 0.2632, 0.4614, 0.79", \
            "0.1915, 0.2058, 0.2434, 0.3328, 0.5309, 0.8595", \
            "0.3107, 0.3328, 0.3803, 0.4717, 0.6696, 0.9987", \
            "0.3879, 0.4168, 0.478, 0.5777, 0.7771, 1.106" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01653, 0.02757, 0.07022, 0.188, 0.4552, 0.9003", \
            "0.01846, 0.02922, 0.07132, 0.1887, 0.4555, 0.9003", \
            "0.02489, 0.03478, 0.07421, 0.1903, 0.4563, 0.9006", \
            "0.04701, 0.05778, 0.09007, 0.1958, 0.4592, 0.9033", \
            "0.06749, 0.08145, 0.1146, 0.2093, 0.4642, 0.9059" \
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
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1194, 0.1321, 0.1748, 0.2853, 0.5348, 0.9498", \
            "0.1566, 0.1694, 0.2123, 0.3244, 0.5755, 0.9882", \
            "0.2187, 0.2315, 0.2743, 0.3861, 0.6368, 1.05", \
            "0.3345, 0.3473, 0.39, 0.5014, 0.75, 1.163", \
            "0.4188, 0.4318, 0.4745, 0.5857, 0.8347, 1.247" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0176, 0.03227, 0.09114, 0.2508, 0.6104, 1.21", \
            "0.01756, 0.03231, 0.09116, 0.2509, 0.6107, 1.21", \
            "0.01764, 0.0323, 0.09115, 0.2509, 0.6106, 1.21", \
            "0.0181, 0.0326, 0.09127, 0.2508, 0.6106, 1.21", \
            "0.01886, 0.033, 0.09141, 0.251, 0.6106, 1.21" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.125, 0.1367, 0.1717, 0.26, 0.4587, 0.7887", \
            "0.1617, 0.1733, 0.2086, 0.2977, 0.498, 0.8266", \
            "0.2257, 0.2373, 0.2725, 0.3616, 0.5611, 0.8897", \
            "0.3386, 0.3504, 0.3857, 0.4746, 0.6734, 1.001", \
            "0.418, 0.4299, 0.4653, 0.5542, 0.7524, 1.081" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01601, 0.0271, 0.06997, 0.188, 0.4552, 0.9002", \
            "0.01599, 0.02717, 0.07008, 0.1881, 0.4555, 0.9003", \
            "0.01604, 0.02722, 0.0701, 0.1883, 0.4555, 0.9004", \
            "0.0165, 0.02756, 0.07023, 0.1882, 0.4554, 0.9004", \
            "0.01719, 0.02808, 0.07041, 0.1883, 0.4555, 0.9004" \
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
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09559, 0.1084, 0.151, 0.2616, 0.5105, 0.9219", \
            "0.1312, 0.1441, 0.1868, 0.298, 0.5474, 0.9602", \
            "0.1893, 0.2023, 0.2452, 0.3564, 0.6055, 1.018", \
            "0.295, 0.3095, 0.3528, 0.4638, 0.7122, 1.125", \
            "0.3695, 0.3861, 0.4303, 0.5414, 0.7896, 1.202" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01749, 0.03221, 0.09112, 0.2508, 0.6105, 1.21", \
            "0.01781, 0.03241, 0.09121, 0.251, 0.6107, 1.21", \
            "0.0192, 0.03327, 0.09142, 0.2511, 0.6107, 1.21", \
            "0.02449, 0.037, 0.09272, 0.2514, 0.6105, 1.21", \
            "0.02995, 0.04177, 0.09443, 0.2518, 0.6107, 1.21" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09029, 0.102, 0.1369, 0.225, 0.4227, 0.7534", \
            "0.1251, 0.1368, 0.172, 0.2609, 0.4591, 0.7877", \
            "0.1805, 0.1925, 0.228, 0.3167, 0.5149, 0.8435", \
            "0.2867, 0.3001, 0.3369, 0.426, 0.6238, 0.9524", \
            "0.3642, 0.3792, 0.4175, 0.5071, 0.7047, 1.033" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01592, 0.02704, 0.06995, 0.188, 0.4552, 0.9004", \
            "0.0162, 0.0273, 0.07017, 0.1883, 0.4552, 0.9004", \
            "0.0173, 0.02821, 0.07052, 0.1881, 0.4555, 0.9004", \
            "0.02189, 0.03208, 0.07276, 0.1887, 0.4554, 0.9004", \
            "0.02678, 0.03654, 0.07528, 0.19, 0.4557, 0.9005" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1194, 0.1321, 0.1748, 0.2853, 0.5348, 0.9498", \
            "0.1566, 0.1694, 0.2123, 0.3244, 0.5755, 0.9882", \
            "0.2187, 0.2315, 0.2743, 0.3861, 0.6368, 1.05", \
            "0.3345, 0.3473, 0.39, 0.5014, 0.75, 1.163", \
            "0.4188, 0.4318, 0.4745, 0.5857, 0.8347, 1.247" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0176, 0.03227, 0.09114, 0.2508, 0.6105, 1.21", \
            "0.01781, 0.03241, 0.09121, 0.251, 0.6107, 1.21", \
            "0.0192, 0.03327, 0.09142, 0.2511, 0.6107, 1.21", \
            "0.02449, 0.037, 0.09272, 0.2514, 0.6106, 1.21", \
            "0.02995, 0.04177, 0.09443, 0.2518, 0.6107, 1.21" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.125, 0.1367, 0.1717, 0.26, 0.4587, 0.7887", \
            "0.1617, 0.1733, 0.2086, 0.2977, 0.498, 0.8266", \
            "0.2257, 0.2373, 0.2725, 0.3616, 0.5611, 0.8897", \
            "0.3386, 0.3504, 0.3857, 0.4746, 0.6734, 1.001", \
            "0.418, 0.4299, 0.4653, 0.5542, 0.7524, 1.081" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01601, 0.0271, 0.06997, 0.188, 0.4552, 0.9004", \
            "0.0162, 0.0273, 0.07017, 0.1883, 0.4555, 0.9004", \
            "0.0173, 0.02821, 0.07052, 0.1883, 0.4555, 0.9004", \
            "0.02189, 0.03208, 0.07276, 0.1887, 0.4554, 0.9004", \
            "0.02678, 0.03654, 0.07528, 0.19, 0.4557, 0.9005" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.0001026, 0.000081, 0.0003497, 0.0005371, 0.0004724, 0.001292", \
            "-0.0002595, -0.0001197, 0.0001222, 0.0002485, 0.0001412, 0.0001576", \
            "0.0003679, 0.0004331, 0.0006129, 0.0008063, 0.000909, 0.0009567", \
            "0.004094, 0.00401, 0.004035, 0.004173, 0.004312, 0.004396", \
            "0.009387, 0.009141, 0.009014, 0.009067, 0.009183, 0.009258" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01475, 0.01498, 0.01522, 0.01529, 0.01533, 0.01595", \
            "0.01461, 0.0148, 0.01507, 0.0153, 0.01505, 0.01508", \
            "0.01518, 0.01528, 0.01552, 0.0157, 0.01573, 0.01578", \
            "0.01886, 0.01879, 0.01886, 0.01905, 0.01922, 0.0193", \
            "0.02427, 0.02402, 0.02391, 0.02399, 0.02414, 0.02427" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.002371, 0.002556, 0.002831, 0.003002, 0.002872, 0.003759", \
            "0.00228, 0.002421, 0.002666, 0.0028, 0.002668, 0.00268", \
            "0.00294, 0.003005, 0.003188, 0.003374, 0.003465, 0.00351", \
            "0.0067, 0.006614, 0.006647, 0.006786, 0.006912, 0.006998", \
            "0.01201, 0.01176, 0.01162, 0.01167, 0.01178, 0.01187" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01207, 0.0123, 0.01255, 0.01261, 0.01273, 0.01322", \
            "0.01195, 0.01214, 0.01241, 0.01262, 0.01243, 0.01245", \
            "0.01253, 0.01264, 0.01288, 0.01307, 0.0131, 0.01314", \
            "0.01624, 0.01617, 0.01623, 0.01641, 0.01661, 0.01669", \
            "0.02164, 0.0214, 0.02132, 0.02141, 0.02156, 0.02167" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.002521, 0.002718, 0.002977, 0.003137, 0.003031, 0.002992", \
            "0.002084, 0.002284, 0.002541, 0.002767, 0.003003, 0.003004", \
            "0.002253, 0.00245, 0.002701, 0.003052, 0.003026, 0.003035", \
            "0.004456, 0.004628, 0.00489, 0.005208, 0.005733, 0.005798", \
            "0.008073, 0.008228, 0.008484, 0.008497, 0.009099, 0.009147" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02262, 0.02286, 0.02309, 0.02318, 0.02321, 0.02294", \
            "0.02228, 0.02252, 0.02275, 0.02265, 0.02361, 0.02363", \
            "0.02255, 0.02277, 0.02301, 0.02304, 0.02264, 0.02267", \
            "0.02486, 0.02508, 0.02532, 0.02547, 0.02502, 0.02532", \
            "0.02857, 0.02877, 0.029, 0.02903, 0.02921, 0.02916" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01143, 0.01164, 0.0119, 0.01197, 0.01191, 0.0126", \
            "0.01094, 0.01113, 0.01139, 0.01171, 0.01112, 0.01112", \
            "0.0112, 0.01134, 0.01161, 0.01183, 0.0121, 0.01211", \
            "0.01392, 0.01402, 0.01423, 0.01442, 0.0147, 0.01471", \
            "0.01818, 0.01825, 0.01845, 0.01863, 0.01876, 0.01893" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01051, 0.01076, 0.01099, 0.01118, 0.01101, 0.01139", \
            "0.009933, 0.01017, 0.01041, 0.01054, 0.01021, 0.01021", \
            "0.01012, 0.01032, 0.01058, 0.01065, 0.01087, 0.01088", \
            "0.01271, 0.01284, 0.01311, 0.01328, 0.01326, 0.01329", \
            "0.01684, 0.01693, 0.01715, 0.01737, 0.01746, 0.01749" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.006976, 0.007179, 0.007438, 0.007555, 0.00747, 0.007796", \
            "0.006513, 0.006709, 0.006964, 0.007239, 0.007062, 0.007062", \
            "0.006725, 0.006895, 0.007155, 0.007439, 0.007561, 0.007573", \
            "0.009186, 0.009325, 0.00956, 0.009811, 0.01022, 0.01025", \
            "0.01313, 0.01324, 0.01347, 0.01356, 0.01393, 0.01404" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01657, 0.01681, 0.01704, 0.01718, 0.01711, 0.01716", \
            "0.01611, 0.01634, 0.01658, 0.0166, 0.01691, 0.01692", \
            "0.01633, 0.01654, 0.0168, 0.01684, 0.01676, 0.01678", \
            "0.01878, 0.01896, 0.01922, 0.01938, 0.01914, 0.0193", \
            "0.0227, 0.02285, 0.02308, 0.0232, 0.02334, 0.02332" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0061;
      rise_capacitance : 0.006099;
      rise_capacitance_range (0.002228, 0.009969);
      fall_capacitance : 0.006101;
      fall_capacitance_range (0.002228, 0.009974);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006652");
        }
        fall_power (scalar) {
          values ("0.0006642");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006344;
      rise_capacitance : 0.006343;
      rise_capacitance_range (0.002338, 0.01035);
      fall_capacitance : 0.006345;
      fall_capacitance_range (0.002338, 0.01035);
      internal_power () {
        rise_power (scalar) {
          values ("-0.00178");
        }
        fall_power (scalar) {
          values ("0.001779");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006602;
      rise_capacitance : 0.006614;
      rise_capacitance_range (0.00548, 0.007759);
      fall_capacitance : 0.00659;
      fall_capacitance_range (0.00545, 0.007725);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001287");
        }
        fall_power (scalar) {
          values ("0.009317");
        }
      }
    }
  }
}
