/* flintmux_mux2ti_2_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_2_typ_1p20V_25C) {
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
  operating_conditions (flintmux_mux2ti_2_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_mux2ti_2_typ_1p20V_25C;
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
  cell (flintmux_mux2ti_2) {
    area : 32.6592;
    cell_leakage_power : 325.1;
    leakage_power () {
      value : 355.3;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 346.9;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 348.8;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 311;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 320;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 340.4;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 293.2;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 284.8;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.002;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.13, 0.1532, 0.2133, 0.3523, 0.6607", \
            "0.1595, 0.1827, 0.243, 0.3825, 0.6904", \
            "0.246, 0.2705, 0.3314, 0.4708, 0.7789", \
            "0.4295, 0.4651, 0.5396, 0.6815, 0.9895", \
            "0.5648, 0.6087, 0.7005, 0.8496, 1.156" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03781, 0.05603, 0.1231, 0.3151, 0.7593", \
            "0.0381, 0.0562, 0.1234, 0.3155, 0.7593", \
            "0.04579, 0.06213, 0.1256, 0.3155, 0.7591", \
            "0.08275, 0.1009, 0.1534, 0.3257, 0.7621", \
            "0.1149, 0.1364, 0.1904, 0.3425, 0.7663" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1734, 0.1985, 0.2565, 0.3708, 0.6061", \
            "0.1991, 0.2241, 0.282, 0.3972, 0.6313", \
            "0.2837, 0.3089, 0.367, 0.4821, 0.7167", \
            "0.4766, 0.511, 0.5825, 0.7046, 0.9423", \
            "0.6178, 0.6592, 0.7455, 0.8791, 1.119" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.04521, 0.0624, 0.1123, 0.2418, 0.5465", \
            "0.04551, 0.0624, 0.113, 0.2422, 0.5465", \
            "0.04984, 0.06543, 0.1142, 0.2429, 0.5465", \
            "0.08718, 0.1038, 0.1462, 0.2615, 0.5551", \
            "0.1194, 0.1381, 0.1828, 0.2854, 0.5643" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.131, 0.1541, 0.2144, 0.3533, 0.6618", \
            "0.1603, 0.1835, 0.2439, 0.3834, 0.6913", \
            "0.2465, 0.271, 0.332, 0.4714, 0.7795", \
            "0.4299, 0.4656, 0.54, 0.682, 0.99", \
            "0.5651, 0.6091, 0.7009, 0.85, 1.156" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03796, 0.05615, 0.1231, 0.3151, 0.7593", \
            "0.03822, 0.05639, 0.1236, 0.3155, 0.7593", \
            "0.04588, 0.06221, 0.1257, 0.3155, 0.7591", \
            "0.08277, 0.1009, 0.1535, 0.3257, 0.7622", \
            "0.1149, 0.1364, 0.1904, 0.3425, 0.7664" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1739, 0.1991, 0.2571, 0.3714, 0.6068", \
            "0.1995, 0.2246, 0.2826, 0.3977, 0.6318", \
            "0.2841, 0.3093, 0.3674, 0.4825, 0.7172", \
            "0.477, 0.5114, 0.5829, 0.705, 0.9428", \
            "0.6182, 0.6595, 0.7459, 0.8796, 1.12" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.04528, 0.06249, 0.1123, 0.2418, 0.5465", \
            "0.0455, 0.06237, 0.1131, 0.2419, 0.5465", \
            "0.04988, 0.06542, 0.1145, 0.2429, 0.5465", \
            "0.08727, 0.1038, 0.1465, 0.2615, 0.5552", \
            "0.1194, 0.1381, 0.183, 0.2855, 0.5643" \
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
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2068, 0.2301, 0.2904, 0.4299, 0.7416", \
            "0.2398, 0.2633, 0.3243, 0.4655, 0.7734", \
            "0.3121, 0.3355, 0.3972, 0.5385, 0.8464", \
            "0.4486, 0.472, 0.5328, 0.6733, 0.9815", \
            "0.5497, 0.5731, 0.6343, 0.7748, 1.083" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03503, 0.05367, 0.1218, 0.315, 0.7592", \
            "0.03531, 0.05375, 0.1224, 0.3154, 0.7593", \
            "0.03533, 0.05415, 0.1221, 0.3151, 0.7593", \
            "0.03536, 0.05411, 0.1226, 0.3152, 0.7597", \
            "0.0358, 0.05462, 0.1229, 0.3162, 0.7599" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2061, 0.2313, 0.2889, 0.4013, 0.6354", \
            "0.2386, 0.2637, 0.3227, 0.437, 0.6704", \
            "0.3255, 0.3505, 0.4083, 0.5211, 0.7548", \
            "0.5521, 0.5817, 0.6471, 0.7654, 1", \
            "0.7286, 0.7631, 0.8371, 0.9625, 1.199" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.04251, 0.0589, 0.1089, 0.2393, 0.546", \
            "0.04263, 0.05919, 0.1094, 0.24, 0.5458", \
            "0.04275, 0.0592, 0.1092, 0.2393, 0.5461", \
            "0.05819, 0.07495, 0.1232, 0.2483, 0.5489", \
            "0.07524, 0.09326, 0.1406, 0.2603, 0.5547" \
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
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.151, 0.179, 0.2394, 0.3786, 0.6879", \
            "0.1859, 0.2092, 0.2699, 0.4098, 0.7181", \
            "0.2345, 0.258, 0.3189, 0.4599, 0.768", \
            "0.3254, 0.3484, 0.4088, 0.5496, 0.858", \
            "0.3926, 0.4164, 0.477, 0.6179, 0.9265" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03511, 0.05362, 0.1217, 0.315, 0.7592", \
            "0.03538, 0.05413, 0.1223, 0.3153, 0.7592", \
            "0.035, 0.05414, 0.1225, 0.3156, 0.7593", \
            "0.03544, 0.0536, 0.1226, 0.316, 0.7595", \
            "0.0375, 0.05557, 0.1229, 0.3166, 0.76" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2155, 0.2404, 0.2983, 0.4115, 0.648", \
            "0.249, 0.2741, 0.3322, 0.446, 0.6796", \
            "0.3214, 0.3465, 0.405, 0.5192, 0.7529", \
            "0.4707, 0.4959, 0.5542, 0.6683, 0.9021", \
            "0.5899, 0.6155, 0.6744, 0.7887, 1.023" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.04256, 0.0589, 0.1087, 0.2393, 0.5458", \
            "0.04274, 0.05922, 0.1097, 0.2394, 0.5458", \
            "0.04278, 0.05915, 0.1097, 0.2395, 0.5461", \
            "0.04338, 0.05971, 0.1094, 0.2397, 0.5461", \
            "0.04563, 0.06157, 0.111, 0.2399, 0.5463" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2068, 0.2301, 0.2904, 0.4299, 0.7416", \
            "0.2398, 0.2633, 0.3243, 0.4655, 0.7734", \
            "0.3121, 0.3355, 0.3972, 0.5385, 0.8464", \
            "0.4486, 0.472, 0.5328, 0.6733, 0.9815", \
            "0.5497, 0.5731, 0.6343, 0.7748, 1.083" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03511, 0.05367, 0.1218, 0.315, 0.7592", \
            "0.03538, 0.05413, 0.1224, 0.3154, 0.7593", \
            "0.03533, 0.05415, 0.1225, 0.3156, 0.7593", \
            "0.03544, 0.05411, 0.1226, 0.316, 0.7597", \
            "0.0375, 0.05557, 0.1229, 0.3166, 0.76" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2155, 0.2404, 0.2983, 0.4115, 0.648", \
            "0.249, 0.2741, 0.3322, 0.446, 0.6796", \
            "0.3255, 0.3505, 0.4083, 0.5211, 0.7548", \
            "0.5521, 0.5817, 0.6471, 0.7654, 1", \
            "0.7286, 0.7631, 0.8371, 0.9625, 1.199" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.04256, 0.0589, 0.1089, 0.2393, 0.546", \
            "0.04274, 0.05922, 0.1097, 0.24, 0.5458", \
            "0.04278, 0.0592, 0.1097, 0.2395, 0.5461", \
            "0.05819, 0.07495, 0.1232, 0.2483, 0.5489", \
            "0.07524, 0.09326, 0.1406, 0.2603, 0.5547" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01038, 0.01073, 0.01132, 0.01176, 0.01191", \
            "0.01018, 0.01039, 0.01089, 0.01126, 0.01145", \
            "0.0102, 0.01024, 0.01055, 0.01098, 0.01128", \
            "0.01284, 0.01235, 0.01216, 0.01233, 0.0126", \
            "0.01723, 0.01618, 0.01552, 0.0154, 0.01555" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01666, 0.01964, 0.0201, 0.02051, 0.02075", \
            "0.019, 0.01918, 0.01974, 0.02034, 0.02025", \
            "0.0192, 0.01916, 0.01949, 0.01992, 0.02015", \
            "0.02223, 0.02152, 0.02125, 0.02146, 0.02175", \
            "0.02676, 0.02548, 0.02462, 0.02452, 0.02471" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01042, 0.01075, 0.01134, 0.01178, 0.01192", \
            "0.0102, 0.01041, 0.0109, 0.01127, 0.01146", \
            "0.01021, 0.01025, 0.01055, 0.01098, 0.01127", \
            "0.01284, 0.01235, 0.01216, 0.01232, 0.01259", \
            "0.01722, 0.01618, 0.01552, 0.01539, 0.01554" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0166, 0.01968, 0.0202, 0.02055, 0.02068", \
            "0.01903, 0.0192, 0.01975, 0.02036, 0.02035", \
            "0.01921, 0.01918, 0.01951, 0.01995, 0.02017", \
            "0.02226, 0.02154, 0.02128, 0.02149, 0.02178", \
            "0.02678, 0.02551, 0.02465, 0.02455, 0.02474" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01732, 0.0186, 0.01926, 0.01953, 0.01989", \
            "0.01738, 0.01748, 0.0182, 0.0183, 0.0185", \
            "0.01778, 0.01799, 0.01853, 0.01911, 0.01927", \
            "0.02315, 0.02335, 0.02389, 0.02441, 0.02461", \
            "0.03206, 0.03225, 0.0328, 0.0332, 0.03339" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03842, 0.04399, 0.04477, 0.04409, 0.05159", \
            "0.04338, 0.04346, 0.04396, 0.04423, 0.04583", \
            "0.04543, 0.04551, 0.04604, 0.04642, 0.04668", \
            "0.05333, 0.05312, 0.05338, 0.05371, 0.05403", \
            "0.06481, 0.06424, 0.06415, 0.06447, 0.06477" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03177, 0.03496, 0.03563, 0.036, 0.02894", \
            "0.03402, 0.03409, 0.03505, 0.03441, 0.0349", \
            "0.03505, 0.03525, 0.03577, 0.03625, 0.03658", \
            "0.04134, 0.0415, 0.04194, 0.0425, 0.04273", \
            "0.05068, 0.05082, 0.05123, 0.05163, 0.05198" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01834, 0.02367, 0.02422, 0.02481, 0.02484", \
            "0.02237, 0.02252, 0.0231, 0.02334, 0.02353", \
            "0.02288, 0.02301, 0.02349, 0.02449, 0.02469", \
            "0.02817, 0.02823, 0.02871, 0.02912, 0.02935", \
            "0.03667, 0.03665, 0.03702, 0.03752, 0.0378" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02455, 0.02678, 0.02745, 0.02776, 0.02441", \
            "0.0257, 0.02579, 0.02663, 0.02636, 0.0267", \
            "0.02641, 0.02662, 0.02715, 0.02768, 0.02793", \
            "0.03225, 0.03242, 0.03292, 0.03345, 0.03367", \
            "0.04137, 0.04153, 0.04202, 0.04241, 0.04268" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02838, 0.03383, 0.03449, 0.03445, 0.03821", \
            "0.03287, 0.03299, 0.03353, 0.03379, 0.03468", \
            "0.03415, 0.03426, 0.03477, 0.03545, 0.03568", \
            "0.04075, 0.04068, 0.04105, 0.04141, 0.04169", \
            "0.05074, 0.05045, 0.05059, 0.05099, 0.05128" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00432;
      rise_capacitance : 0.00432;
      rise_capacitance_range (0.002584, 0.00432);
      fall_capacitance : 0.00432;
      fall_capacitance_range (0.002551, 0.00432);
      internal_power () {
        rise_power (scalar) {
          values ("-0.00163");
        }
        fall_power (scalar) {
          values ("0.001776");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004351;
      rise_capacitance : 0.004351;
      rise_capacitance_range (0.002579, 0.004351);
      fall_capacitance : 0.004351;
      fall_capacitance_range (0.002545, 0.004351);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001912");
        }
        fall_power (scalar) {
          values ("0.002052");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01205;
      rise_capacitance : 0.01205;
      rise_capacitance_range (0.0117, 0.01205);
      fall_capacitance : 0.01205;
      fall_capacitance_range (0.0117, 0.01205);
      internal_power () {
        rise_power (scalar) {
          values ("0.004501");
        }
        fall_power (scalar) {
          values ("0.02134");
        }
      }
    }
  }
}
