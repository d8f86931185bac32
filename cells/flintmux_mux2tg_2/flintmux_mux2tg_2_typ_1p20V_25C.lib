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
            "0.1433, 0.1585, 0.2022, 0.3132, 0.5614, 0.9742", \
            "0.219, 0.2371, 0.2824, 0.3932, 0.6414, 1.054", \
            "0.3695, 0.3972, 0.4548, 0.5661, 0.8132, 1.226", \
            "0.4801, 0.5148, 0.5887, 0.7073, 0.9538, 1.366" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02012, 0.03388, 0.09111, 0.2503, 0.6099, 1.209", \
            "0.02281, 0.03593, 0.09181, 0.2507, 0.6101, 1.209", \
            "0.03133, 0.04343, 0.09478, 0.2515, 0.6104, 1.21", \
            "0.05774, 0.07243, 0.114, 0.2565, 0.6124, 1.211", \
            "0.08232, 0.1005, 0.1437, 0.2695, 0.6163, 1.213" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1071, 0.121, 0.1584, 0.2472, 0.4444, 0.775", \
            "0.1435, 0.158, 0.196, 0.2851, 0.4834, 0.812", \
            "0.2163, 0.233, 0.2731, 0.3631, 0.5611, 0.8896", \
            "0.3562, 0.3811, 0.4327, 0.5257, 0.723, 1.051", \
            "0.4516, 0.4829, 0.5486, 0.651, 0.8489, 1.177" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0196, 0.03087, 0.07273, 0.1896, 0.4564, 0.9016", \
            "0.02157, 0.03259, 0.07382, 0.1902, 0.4567, 0.9016", \
            "0.02922, 0.03953, 0.0779, 0.1919, 0.4574, 0.9018", \
            "0.05525, 0.06694, 0.09898, 0.2007, 0.461, 0.9044", \
            "0.08002, 0.09438, 0.1278, 0.2176, 0.467, 0.9075" \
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
            "0.1465, 0.1617, 0.2056, 0.3166, 0.5648, 0.9776", \
            "0.2218, 0.2399, 0.2852, 0.3962, 0.6444, 1.057", \
            "0.3721, 0.3999, 0.4575, 0.5689, 0.8161, 1.229", \
            "0.4826, 0.5173, 0.5912, 0.71, 0.9566, 1.369" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02018, 0.03397, 0.09113, 0.2502, 0.6099, 1.209", \
            "0.0229, 0.03607, 0.092, 0.2508, 0.6101, 1.209", \
            "0.03127, 0.04344, 0.09487, 0.2516, 0.6106, 1.209", \
            "0.05772, 0.07245, 0.1141, 0.2567, 0.6127, 1.211", \
            "0.0823, 0.1006, 0.1437, 0.2696, 0.6165, 1.213" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1019, 0.1158, 0.1533, 0.242, 0.4394, 0.7691", \
            "0.1419, 0.1564, 0.1945, 0.2837, 0.482, 0.8106", \
            "0.2155, 0.2323, 0.2726, 0.3628, 0.5608, 0.8893", \
            "0.3563, 0.3813, 0.433, 0.5262, 0.7237, 1.052", \
            "0.4521, 0.4835, 0.5493, 0.6518, 0.8499, 1.178" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0196, 0.03091, 0.07277, 0.1895, 0.4564, 0.9014", \
            "0.02178, 0.03279, 0.0739, 0.1902, 0.4567, 0.9015", \
            "0.02951, 0.03981, 0.0782, 0.1922, 0.4576, 0.9018", \
            "0.05542, 0.06711, 0.09934, 0.201, 0.4614, 0.9049", \
            "0.08016, 0.0946, 0.128, 0.2178, 0.4674, 0.908" \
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
            "0.1672, 0.1814, 0.2249, 0.337, 0.587, 0.9998", \
            "0.2297, 0.2439, 0.2874, 0.3991, 0.6484, 1.061", \
            "0.3465, 0.3608, 0.4042, 0.5157, 0.7648, 1.178", \
            "0.4319, 0.4464, 0.4898, 0.6012, 0.8498, 1.263" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01917, 0.03322, 0.09089, 0.2502, 0.6098, 1.209", \
            "0.01916, 0.03325, 0.09099, 0.2505, 0.6099, 1.209", \
            "0.01919, 0.0333, 0.09098, 0.2505, 0.61, 1.209", \
            "0.01966, 0.03357, 0.09106, 0.2505, 0.61, 1.209", \
            "0.02042, 0.03411, 0.0912, 0.2505, 0.6101, 1.209" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1379, 0.1516, 0.1889, 0.2778, 0.4767, 0.807", \
            "0.1746, 0.1884, 0.2258, 0.3149, 0.5159, 0.8445", \
            "0.239, 0.2528, 0.2901, 0.3798, 0.5789, 0.9076", \
            "0.3529, 0.3668, 0.4041, 0.4936, 0.692, 1.021", \
            "0.4333, 0.4472, 0.4847, 0.5741, 0.7723, 1.101" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01906, 0.03043, 0.0725, 0.1895, 0.4564, 0.9015", \
            "0.01906, 0.03048, 0.0726, 0.1899, 0.4566, 0.9015", \
            "0.01907, 0.0305, 0.07256, 0.1897, 0.4565, 0.9016", \
            "0.01943, 0.03074, 0.07272, 0.1899, 0.4566, 0.9016", \
            "0.01994, 0.03119, 0.07281, 0.1898, 0.4566, 0.9017" \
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
            "0.1416, 0.1558, 0.1993, 0.3101, 0.5597, 0.9725", \
            "0.2005, 0.215, 0.2586, 0.3699, 0.6183, 1.031", \
            "0.3098, 0.3261, 0.3703, 0.4814, 0.7296, 1.143", \
            "0.3881, 0.4066, 0.4522, 0.5631, 0.8111, 1.224" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01905, 0.03316, 0.09089, 0.2502, 0.6098, 1.209", \
            "0.01942, 0.03345, 0.091, 0.2504, 0.6099, 1.209", \
            "0.02076, 0.03439, 0.09128, 0.2504, 0.6101, 1.209", \
            "0.02619, 0.03865, 0.0927, 0.2506, 0.6101, 1.209", \
            "0.03205, 0.04417, 0.09505, 0.2513, 0.6101, 1.209" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1029, 0.1167, 0.1539, 0.2426, 0.4405, 0.7714", \
            "0.1376, 0.1515, 0.1888, 0.2783, 0.4763, 0.8049", \
            "0.1936, 0.2076, 0.2451, 0.3344, 0.5327, 0.8614", \
            "0.3039, 0.3192, 0.3579, 0.4474, 0.6453, 0.9739", \
            "0.3858, 0.4028, 0.4433, 0.5333, 0.7309, 1.06" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01902, 0.03039, 0.07249, 0.1895, 0.4564, 0.9016", \
            "0.01924, 0.03063, 0.07269, 0.1897, 0.4567, 0.9015", \
            "0.02006, 0.03126, 0.07299, 0.1897, 0.4565, 0.9016", \
            "0.02454, 0.0351, 0.07498, 0.1903, 0.4566, 0.9016", \
            "0.02995, 0.04018, 0.07822, 0.1916, 0.4569, 0.9017" \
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
            "0.1672, 0.1814, 0.2249, 0.337, 0.587, 0.9998", \
            "0.2297, 0.2439, 0.2874, 0.3991, 0.6484, 1.061", \
            "0.3465, 0.3608, 0.4042, 0.5157, 0.7648, 1.178", \
            "0.4319, 0.4464, 0.4898, 0.6012, 0.8498, 1.263" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01917, 0.03322, 0.09089, 0.2502, 0.6098, 1.209", \
            "0.01942, 0.03345, 0.091, 0.2505, 0.6099, 1.209", \
            "0.02076, 0.03439, 0.09128, 0.2505, 0.6101, 1.209", \
            "0.02619, 0.03865, 0.0927, 0.2506, 0.6101, 1.209", \
            "0.03205, 0.04417, 0.09505, 0.2513, 0.6101, 1.209" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1379, 0.1516, 0.1889, 0.2778, 0.4767, 0.807", \
            "0.1746, 0.1884, 0.2258, 0.3149, 0.5159, 0.8445", \
            "0.239, 0.2528, 0.2901, 0.3798, 0.5789, 0.9076", \
            "0.3529, 0.3668, 0.4041, 0.4936, 0.692, 1.021", \
            "0.4333, 0.4472, 0.4847, 0.5741, 0.7723, 1.101" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01906, 0.03043, 0.0725, 0.1895, 0.4564, 0.9016", \
            "0.01924, 0.03063, 0.07269, 0.1899, 0.4567, 0.9015", \
            "0.02006, 0.03126, 0.07299, 0.1897, 0.4565, 0.9016", \
            "0.02454, 0.0351, 0.07498, 0.1903, 0.4566, 0.9016", \
            "0.02995, 0.04018, 0.07822, 0.1916, 0.4569, 0.9017" \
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
            "0.003836, 0.004075, 0.004553, 0.005012, 0.005097, 0.005148", \
            "0.004397, 0.004461, 0.004781, 0.005148, 0.005381, 0.005483", \
            "0.008376, 0.007962, 0.007849, 0.008075, 0.008309, 0.00848", \
            "0.01429, 0.01335, 0.01279, 0.01275, 0.01293, 0.01308" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01895, 0.01938, 0.01995, 0.02015, 0.02034, 0.02072", \
            "0.01873, 0.01907, 0.01963, 0.01993, 0.02012, 0.02015", \
            "0.01925, 0.01938, 0.01982, 0.02024, 0.02045, 0.02056", \
            "0.02321, 0.02279, 0.02277, 0.02302, 0.02335, 0.02353", \
            "0.02921, 0.02824, 0.02773, 0.02777, 0.02801, 0.02822" \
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
            "0.006443, 0.006689, 0.007177, 0.007644, 0.007727, 0.007772", \
            "0.007025, 0.007109, 0.007418, 0.007797, 0.008043, 0.008144", \
            "0.01103, 0.01062, 0.01052, 0.01072, 0.01097, 0.01114", \
            "0.01695, 0.01601, 0.01549, 0.01542, 0.01559, 0.01575" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01624, 0.0167, 0.01728, 0.01749, 0.01768, 0.01813", \
            "0.01603, 0.01637, 0.01694, 0.01723, 0.01745, 0.01749", \
            "0.01657, 0.01667, 0.01713, 0.01755, 0.01777, 0.01787", \
            "0.02056, 0.02013, 0.02008, 0.02037, 0.02069, 0.02087", \
            "0.02658, 0.0256, 0.02502, 0.02513, 0.02537, 0.02557" \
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
            "0.006292, 0.006661, 0.007199, 0.007514, 0.008547, 0.008591", \
            "0.006455, 0.006814, 0.007353, 0.007599, 0.007146, 0.007184", \
            "0.008646, 0.008967, 0.009496, 0.00983, 0.01047, 0.01058", \
            "0.01222, 0.01254, 0.01302, 0.01322, 0.01335, 0.01337" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02684, 0.0273, 0.02785, 0.02809, 0.02799, 0.02792", \
            "0.02649, 0.02695, 0.02751, 0.02774, 0.02843, 0.02846", \
            "0.02674, 0.02719, 0.02776, 0.028, 0.02787, 0.0279", \
            "0.029, 0.02943, 0.02995, 0.03031, 0.03014, 0.0307", \
            "0.03274, 0.03304, 0.03364, 0.0339, 0.03391, 0.03393" \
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
            "0.01579, 0.01617, 0.01672, 0.01694, 0.01708, 0.0176", \
            "0.01527, 0.01563, 0.01616, 0.01647, 0.01642, 0.01642", \
            "0.01546, 0.01576, 0.01628, 0.01653, 0.01656, 0.01665", \
            "0.01814, 0.01831, 0.01871, 0.01909, 0.01921, 0.01939", \
            "0.02238, 0.02244, 0.02273, 0.0231, 0.02332, 0.02354" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01466, 0.01515, 0.01571, 0.01604, 0.01593, 0.01626", \
            "0.01406, 0.01451, 0.01507, 0.01539, 0.01522, 0.01524", \
            "0.01421, 0.01459, 0.01515, 0.01547, 0.01577, 0.01581", \
            "0.01674, 0.01696, 0.01748, 0.01785, 0.01806, 0.01813", \
            "0.02085, 0.02095, 0.0214, 0.02183, 0.02209, 0.02217" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01126, 0.01163, 0.01219, 0.01246, 0.01247, 0.01248", \
            "0.01078, 0.01114, 0.01168, 0.01199, 0.01248, 0.01251", \
            "0.01096, 0.01129, 0.01181, 0.01207, 0.01185, 0.01192", \
            "0.01339, 0.01364, 0.0141, 0.01446, 0.01484, 0.01499", \
            "0.0173, 0.01749, 0.01788, 0.01816, 0.01834, 0.01845" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02075, 0.02122, 0.02178, 0.02207, 0.02196, 0.02209", \
            "0.02027, 0.02073, 0.02129, 0.02157, 0.02182, 0.02185", \
            "0.02047, 0.02089, 0.02145, 0.02173, 0.02182, 0.02186", \
            "0.02287, 0.02319, 0.02371, 0.02408, 0.0241, 0.02441", \
            "0.0268, 0.027, 0.02752, 0.02786, 0.028, 0.02805" \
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
