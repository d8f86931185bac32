/* flintmux_mux2tg_2_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_2_typ_1p20V_25C) {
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
  operating_conditions (flintmux_mux2tg_2_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_mux2tg_2_typ_1p20V_25C;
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
  cell (flintmux_mux2tg_2) {
    area : 19.9584;
    cell_footprint : "mux2tg";
    cell_leakage_power : 212.5;
    leakage_power () {
      value : 254.4;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 244.7;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 253.3;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 181.7;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 170.3;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 244.6;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 169.2;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 181.5;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.002;
      max_capacitance : 0.6;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1029, 0.1173, 0.1607, 0.2713, 0.5189, 0.932", \
            "0.1661, 0.1828, 0.2273, 0.338, 0.5859, 0.9987", \
            "0.2768, 0.3007, 0.3526, 0.4635, 0.7108, 1.123", \
            "0.5095, 0.5487, 0.6364, 0.771, 1.021, 1.432", \
            "0.7148, 0.7644, 0.8846, 1.068, 1.344, 1.763" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02012, 0.03388, 0.09111, 0.2503, 0.6099, 1.209", \
            "0.02703, 0.03964, 0.09332, 0.251, 0.6102, 1.209", \
            "0.04539, 0.05915, 0.1045, 0.2541, 0.6115, 1.21", \
            "0.09634, 0.1181, 0.1705, 0.2908, 0.6231, 1.214", \
            "0.1482, 0.1759, 0.2474, 0.3705, 0.6681, 1.235" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1071, 0.121, 0.1584, 0.2472, 0.4444, 0.775", \
            "0.1701, 0.1856, 0.2247, 0.3143, 0.5121, 0.8407", \
            "0.281, 0.3025, 0.3489, 0.4404, 0.6377, 0.9661", \
            "0.4947, 0.5306, 0.6095, 0.7278, 0.9325, 1.261", \
            "0.6611, 0.7076, 0.8175, 0.9814, 1.219, 1.561" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0196, 0.03087, 0.07273, 0.1896, 0.4564, 0.9016", \
            "0.02511, 0.03582, 0.07578, 0.1907, 0.4569, 0.9015", \
            "0.04303, 0.05411, 0.08879, 0.1966, 0.4592, 0.9027", \
            "0.0953, 0.1129, 0.1538, 0.2421, 0.4787, 0.9111", \
            "0.1485, 0.1718, 0.2287, 0.3239, 0.5377, 0.9442" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.108, 0.1225, 0.1659, 0.2765, 0.524, 0.9376", \
            "0.1701, 0.187, 0.2318, 0.3425, 0.5902, 1.003", \
            "0.2843, 0.3091, 0.3625, 0.4738, 0.721, 1.133", \
            "0.5373, 0.5785, 0.6723, 0.8151, 1.068, 1.479", \
            "0.7686, 0.821, 0.9503, 1.15, 1.439, 1.861" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02018, 0.03397, 0.09114, 0.2502, 0.6099, 1.209", \
            "0.02756, 0.04023, 0.09369, 0.2511, 0.6102, 1.209", \
            "0.04726, 0.06153, 0.1067, 0.2548, 0.6118, 1.21", \
            "0.1029, 0.1261, 0.1824, 0.3018, 0.6271, 1.216", \
            "0.1591, 0.1891, 0.2672, 0.3969, 0.6856, 1.242" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1019, 0.1158, 0.1533, 0.242, 0.4394, 0.7691", \
            "0.1683, 0.184, 0.2233, 0.313, 0.5107, 0.8392", \
            "0.2844, 0.3067, 0.3543, 0.4463, 0.644, 0.9724", \
            "0.521, 0.559, 0.6434, 0.7693, 0.9778, 1.307", \
            "0.706, 0.7556, 0.8742, 1.053, 1.305, 1.652" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0196, 0.03091, 0.07277, 0.1895, 0.4564, 0.9014", \
            "0.02553, 0.03626, 0.0762, 0.1911, 0.4569, 0.9015", \
            "0.04481, 0.05622, 0.09086, 0.1978, 0.4597, 0.9029", \
            "0.1019, 0.1208, 0.1648, 0.2532, 0.4844, 0.9134", \
            "0.1595, 0.185, 0.2476, 0.3485, 0.5576, 0.9547" \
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
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1298, 0.144, 0.1873, 0.2981, 0.5474, 0.9618", \
            "0.1685, 0.1828, 0.2262, 0.3381, 0.5885, 1.001", \
            "0.2433, 0.2575, 0.3009, 0.4125, 0.6616, 1.074", \
            "0.4102, 0.4244, 0.4678, 0.579, 0.8268, 1.24", \
            "0.541, 0.5554, 0.5988, 0.7099, 0.9579, 1.371" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01917, 0.03322, 0.09089, 0.2502, 0.6098, 1.209", \
            "0.01915, 0.03329, 0.09092, 0.2505, 0.6101, 1.209", \
            "0.01918, 0.03326, 0.09094, 0.2504, 0.6099, 1.209", \
            "0.01965, 0.03355, 0.09103, 0.2504, 0.61, 1.209", \
            "0.02016, 0.03393, 0.09114, 0.2503, 0.6101, 1.209" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1379, 0.1516, 0.1889, 0.2778, 0.4767, 0.807", \
            "0.1745, 0.1883, 0.2256, 0.3151, 0.5148, 0.8434", \
            "0.2489, 0.2627, 0.3, 0.3895, 0.5876, 0.9162", \
            "0.4116, 0.4253, 0.4627, 0.5517, 0.7492, 1.078", \
            "0.5292, 0.543, 0.5804, 0.6695, 0.8672, 1.196" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01906, 0.03043, 0.0725, 0.1895, 0.4564, 0.9015", \
            "0.01907, 0.03049, 0.07258, 0.1896, 0.4567, 0.9015", \
            "0.0191, 0.03048, 0.07267, 0.1896, 0.4567, 0.9016", \
            "0.01936, 0.03071, 0.07268, 0.1898, 0.4565, 0.9017", \
            "0.01962, 0.03095, 0.07284, 0.1897, 0.4566, 0.9017" \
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
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1057, 0.1199, 0.1633, 0.274, 0.5229, 0.9356", \
            "0.1524, 0.1667, 0.2101, 0.3209, 0.5696, 0.9824", \
            "0.258, 0.2735, 0.3173, 0.4279, 0.6752, 1.088", \
            "0.5261, 0.5486, 0.5981, 0.7085, 0.9559, 1.369", \
            "0.6692, 0.6977, 0.7572, 0.8693, 1.116, 1.528" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01905, 0.03316, 0.09089, 0.2502, 0.6098, 1.209", \
            "0.0198, 0.0337, 0.0911, 0.2503, 0.6099, 1.209", \
            "0.02411, 0.03682, 0.09199, 0.2506, 0.6101, 1.209", \
            "0.04226, 0.05499, 0.1009, 0.2526, 0.6105, 1.209", \
            "0.05881, 0.07418, 0.1163, 0.2571, 0.6118, 1.21" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1029, 0.1167, 0.1539, 0.2426, 0.4404, 0.7714", \
            "0.151, 0.1649, 0.2022, 0.2911, 0.4898, 0.8184", \
            "0.2572, 0.2719, 0.3101, 0.3991, 0.5963, 0.925", \
            "0.525, 0.5455, 0.59, 0.6808, 0.8779, 1.206", \
            "0.7091, 0.7347, 0.7879, 0.882, 1.08, 1.408" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01902, 0.03039, 0.07249, 0.1895, 0.4564, 0.9016", \
            "0.01948, 0.03082, 0.07279, 0.1899, 0.4566, 0.9016", \
            "0.02312, 0.03373, 0.07405, 0.19, 0.4567, 0.9016", \
            "0.04032, 0.05077, 0.08553, 0.1945, 0.4578, 0.9018", \
            "0.0564, 0.06856, 0.101, 0.2016, 0.4606, 0.9032" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1298, 0.144, 0.1873, 0.2981, 0.5474, 0.9618", \
            "0.1685, 0.1828, 0.2262, 0.3381, 0.5885, 1.001", \
            "0.258, 0.2735, 0.3173, 0.4279, 0.6752, 1.088", \
            "0.5261, 0.5486, 0.5981, 0.7085, 0.9559, 1.369", \
            "0.6692, 0.6977, 0.7572, 0.8693, 1.116, 1.528" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01917, 0.03322, 0.09089, 0.2502, 0.6098, 1.209", \
            "0.0198, 0.0337, 0.0911, 0.2505, 0.6101, 1.209", \
            "0.02411, 0.03682, 0.09199, 0.2506, 0.6101, 1.209", \
            "0.04226, 0.05499, 0.1009, 0.2526, 0.6105, 1.209", \
            "0.05881, 0.07418, 0.1163, 0.2571, 0.6118, 1.21" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1379, 0.1516, 0.1889, 0.2778, 0.4767, 0.807", \
            "0.1745, 0.1883, 0.2256, 0.3151, 0.5148, 0.8434", \
            "0.2572, 0.2719, 0.3101, 0.3991, 0.5963, 0.925", \
            "0.525, 0.5455, 0.59, 0.6808, 0.8779, 1.206", \
            "0.7091, 0.7347, 0.7879, 0.882, 1.08, 1.408" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01906, 0.03043, 0.0725, 0.1895, 0.4564, 0.9016", \
            "0.01948, 0.03082, 0.07279, 0.1899, 0.4567, 0.9016", \
            "0.02312, 0.03373, 0.07405, 0.19, 0.4567, 0.9016", \
            "0.04032, 0.05077, 0.08553, 0.1945, 0.4578, 0.9018", \
            "0.0564, 0.06856, 0.101, 0.2016, 0.4606, 0.9032" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.004074, 0.004408, 0.004959, 0.005315, 0.005404, 0.006278", \
            "0.003897, 0.004061, 0.004492, 0.004881, 0.005271, 0.005335", \
            "0.005281, 0.005136, 0.005288, 0.005643, 0.005902, 0.00604", \
            "0.0154, 0.01424, 0.01353, 0.01351, 0.01374, 0.0139", \
            "0.03111, 0.02917, 0.02715, 0.02635, 0.02629, 0.02644" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01895, 0.01938, 0.01995, 0.02015, 0.02033, 0.02072", \
            "0.01877, 0.01901, 0.01954, 0.01987, 0.02009, 0.02015", \
            "0.02011, 0.01997, 0.02022, 0.02062, 0.0209, 0.02103", \
            "0.03033, 0.02913, 0.02831, 0.02832, 0.02863, 0.02892", \
            "0.04639, 0.04447, 0.0422, 0.04148, 0.04147, 0.04165" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.006646, 0.006983, 0.007548, 0.007901, 0.007975, 0.008622", \
            "0.00651, 0.006678, 0.007107, 0.007503, 0.007856, 0.007914", \
            "0.008006, 0.007848, 0.007976, 0.00833, 0.008602, 0.008741", \
            "0.01932, 0.01809, 0.01718, 0.0171, 0.01733, 0.01751", \
            "0.03686, 0.03484, 0.03244, 0.03148, 0.03134, 0.03135" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01624, 0.0167, 0.01728, 0.01749, 0.01768, 0.01813", \
            "0.01607, 0.0163, 0.01684, 0.01718, 0.01743, 0.01749", \
            "0.01751, 0.01732, 0.01757, 0.01798, 0.01825, 0.01838", \
            "0.02892, 0.02756, 0.02665, 0.02661, 0.02693, 0.02719", \
            "0.04666, 0.04473, 0.04228, 0.04112, 0.04091, 0.04131" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.006734, 0.007101, 0.007649, 0.007974, 0.007859, 0.007361", \
            "0.006305, 0.006674, 0.00722, 0.007506, 0.008257, 0.008274", \
            "0.006453, 0.006811, 0.007349, 0.007622, 0.008746, 0.008793", \
            "0.009131, 0.009451, 0.009962, 0.01011, 0.01108, 0.01105", \
            "0.01325, 0.01356, 0.01405, 0.01424, 0.01427, 0.01428" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02684, 0.02729, 0.02785, 0.02809, 0.02799, 0.02792", \
            "0.0265, 0.02696, 0.02751, 0.02761, 0.02803, 0.02804", \
            "0.02672, 0.02716, 0.02772, 0.02788, 0.02826, 0.02832", \
            "0.02944, 0.02986, 0.03044, 0.03074, 0.03084, 0.03094", \
            "0.03376, 0.03411, 0.03468, 0.03502, 0.03544, 0.03547" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01579, 0.01617, 0.01672, 0.01693, 0.01708, 0.0176", \
            "0.01523, 0.01556, 0.01609, 0.01642, 0.01642, 0.01641", \
            "0.0159, 0.01609, 0.01654, 0.01699, 0.01704, 0.01709", \
            "0.02456, 0.02445, 0.0246, 0.02492, 0.02517, 0.02536", \
            "0.03812, 0.03772, 0.0376, 0.03786, 0.03812, 0.0383" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01466, 0.01515, 0.01571, 0.01604, 0.01593, 0.01626", \
            "0.01402, 0.01443, 0.01501, 0.01536, 0.0152, 0.01523", \
            "0.01475, 0.01501, 0.01554, 0.0159, 0.01599, 0.01605", \
            "0.02319, 0.02308, 0.02334, 0.02374, 0.02402, 0.02413", \
            "0.03623, 0.03579, 0.03579, 0.0361, 0.0364, 0.03655" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01126, 0.01163, 0.01219, 0.01245, 0.01247, 0.01248", \
            "0.01077, 0.01112, 0.01166, 0.01196, 0.01234, 0.01234", \
            "0.01117, 0.01145, 0.01194, 0.01231, 0.01289, 0.01294", \
            "0.01685, 0.01695, 0.01728, 0.01752, 0.01813, 0.01821", \
            "0.02569, 0.02564, 0.02583, 0.02605, 0.0262, 0.02629" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02075, 0.02122, 0.02178, 0.02207, 0.02196, 0.02209", \
            "0.02026, 0.0207, 0.02126, 0.02148, 0.02162, 0.02163", \
            "0.02073, 0.02109, 0.02163, 0.02189, 0.02212, 0.02218", \
            "0.02631, 0.02647, 0.02689, 0.02724, 0.02743, 0.02754", \
            "0.035, 0.03495, 0.03523, 0.03556, 0.03592, 0.03601" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006117;
      rise_capacitance : 0.006115;
      rise_capacitance_range (0.002244, 0.009986);
      fall_capacitance : 0.006118;
      fall_capacitance_range (0.002244, 0.009992);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006182");
        }
        fall_power (scalar) {
          values ("0.0006173");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006406;
      rise_capacitance : 0.006402;
      rise_capacitance_range (0.002355, 0.01045);
      fall_capacitance : 0.006409;
      fall_capacitance_range (0.002355, 0.01046);
      internal_power () {
        rise_power (scalar) {
          values ("-0.00179");
        }
        fall_power (scalar) {
          values ("0.001789");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006599;
      rise_capacitance : 0.00661;
      rise_capacitance_range (0.005474, 0.007756);
      fall_capacitance : 0.006587;
      fall_capacitance_range (0.005443, 0.007724);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001286");
        }
        fall_power (scalar) {
          values ("0.009425");
        }
      }
    }
  }
}
