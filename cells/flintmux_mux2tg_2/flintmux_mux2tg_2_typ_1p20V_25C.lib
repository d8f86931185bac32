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
  cell (flintmux_mux2tg_2) {
    area : 27.216;
    cell_leakage_power : 262.5;
    leakage_power () {
      value : 249.7;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 262.3;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 323.2;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 252.4;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 260.8;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 334.9;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 213.1;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 203.8;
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
            "0.1371, 0.1616, 0.2237, 0.3627, 0.6711", \
            "0.1697, 0.1944, 0.2566, 0.3966, 0.7045", \
            "0.255, 0.2804, 0.3431, 0.4835, 0.7914", \
            "0.4499, 0.4841, 0.5593, 0.704, 1.012", \
            "0.5994, 0.6419, 0.7333, 0.8867, 1.195" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03769, 0.05673, 0.1242, 0.3156, 0.759", \
            "0.03801, 0.05719, 0.1249, 0.3155, 0.7589", \
            "0.04077, 0.05933, 0.1256, 0.316, 0.7591", \
            "0.06487, 0.08529, 0.1458, 0.3239, 0.761", \
            "0.09066, 0.1144, 0.1752, 0.3383, 0.7651" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1596, 0.1861, 0.246, 0.3606, 0.5951", \
            "0.1922, 0.2184, 0.2785, 0.395, 0.6283", \
            "0.2797, 0.3062, 0.3669, 0.4832, 0.7177", \
            "0.4705, 0.5044, 0.5773, 0.7025, 0.94", \
            "0.6107, 0.6513, 0.7381, 0.8749, 1.116" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.04429, 0.06133, 0.112, 0.2419, 0.5464", \
            "0.0445, 0.06157, 0.1125, 0.2422, 0.5466", \
            "0.04685, 0.06334, 0.1138, 0.2428, 0.5466", \
            "0.07094, 0.08878, 0.1372, 0.2582, 0.5531", \
            "0.09699, 0.117, 0.1662, 0.2789, 0.5627" \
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
            "0.1302, 0.1541, 0.2155, 0.3542, 0.6624", \
            "0.1636, 0.1877, 0.2493, 0.389, 0.6968", \
            "0.252, 0.277, 0.3391, 0.4793, 0.7873", \
            "0.4483, 0.4826, 0.5577, 0.7021, 1.01", \
            "0.5977, 0.6403, 0.7318, 0.8851, 1.193" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03604, 0.05509, 0.1232, 0.3153, 0.7589", \
            "0.03631, 0.05557, 0.1238, 0.3155, 0.759", \
            "0.03992, 0.05833, 0.125, 0.3158, 0.759", \
            "0.06492, 0.08548, 0.1456, 0.3235, 0.7611", \
            "0.09089, 0.115, 0.1754, 0.338, 0.7651" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1659, 0.1923, 0.2524, 0.367, 0.6015", \
            "0.1978, 0.2241, 0.2843, 0.4006, 0.6341", \
            "0.2831, 0.3097, 0.3705, 0.4868, 0.7212", \
            "0.4719, 0.5057, 0.5786, 0.7038, 0.9413", \
            "0.6115, 0.6521, 0.7387, 0.8754, 1.117" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0444, 0.06149, 0.112, 0.2418, 0.5465", \
            "0.04445, 0.06181, 0.1131, 0.2425, 0.5465", \
            "0.04696, 0.06347, 0.1139, 0.2425, 0.5466", \
            "0.07043, 0.08853, 0.1371, 0.2581, 0.5531", \
            "0.09623, 0.1166, 0.1659, 0.2786, 0.5627" \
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
            "0.1063, 0.1304, 0.1921, 0.3312, 0.6393", \
            "0.1353, 0.1592, 0.2208, 0.3606, 0.6684", \
            "0.2108, 0.2375, 0.3019, 0.4423, 0.7501", \
            "0.3539, 0.3909, 0.4717, 0.6177, 0.9266", \
            "0.4599, 0.5034, 0.6013, 0.7588, 1.067" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0344, 0.05394, 0.1227, 0.3152, 0.7588", \
            "0.03395, 0.05412, 0.1232, 0.3154, 0.7589", \
            "0.04323, 0.06244, 0.1273, 0.316, 0.7589", \
            "0.07169, 0.09585, 0.1563, 0.329, 0.7646", \
            "0.09789, 0.1247, 0.1911, 0.3478, 0.7697" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1393, 0.1655, 0.2256, 0.3404, 0.5754", \
            "0.1635, 0.1892, 0.2491, 0.3645, 0.5988", \
            "0.2405, 0.2682, 0.3299, 0.4463, 0.6807", \
            "0.3877, 0.4242, 0.5024, 0.63, 0.8695", \
            "0.4974, 0.54, 0.6337, 0.7751, 1.017" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.04183, 0.05931, 0.111, 0.2414, 0.5466", \
            "0.04119, 0.05894, 0.1117, 0.2421, 0.5466", \
            "0.04887, 0.06602, 0.1147, 0.2433, 0.5466", \
            "0.0798, 0.1006, 0.1493, 0.2658, 0.5607", \
            "0.1071, 0.1308, 0.1849, 0.2917, 0.5698" \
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
            "0.1706, 0.197, 0.2589, 0.3982, 0.7073", \
            "0.2048, 0.2294, 0.2915, 0.431, 0.7391", \
            "0.2945, 0.3194, 0.382, 0.5224, 0.8302", \
            "0.4685, 0.4946, 0.5581, 0.6981, 1.004", \
            "0.5895, 0.618, 0.6841, 0.8255, 1.133" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03822, 0.05724, 0.1245, 0.3155, 0.7591", \
            "0.03842, 0.05737, 0.1253, 0.3157, 0.759", \
            "0.0387, 0.05789, 0.125, 0.316, 0.7591", \
            "0.04335, 0.06151, 0.1271, 0.3148, 0.7563", \
            "0.05021, 0.06812, 0.1309, 0.3175, 0.7571" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.181, 0.2072, 0.2673, 0.3822, 0.6172", \
            "0.2144, 0.2406, 0.3006, 0.4156, 0.6499", \
            "0.303, 0.3293, 0.3899, 0.5061, 0.7405", \
            "0.4852, 0.5116, 0.5722, 0.6875, 0.9189", \
            "0.6188, 0.6466, 0.709, 0.8261, 1.06" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0444, 0.06158, 0.1122, 0.2416, 0.5465", \
            "0.04456, 0.06181, 0.113, 0.242, 0.5464", \
            "0.04413, 0.06163, 0.1131, 0.2425, 0.5465", \
            "0.04603, 0.06298, 0.1126, 0.2402, 0.5409", \
            "0.05117, 0.06777, 0.1168, 0.2436, 0.5441" \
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
            "0.1706, 0.197, 0.2589, 0.3982, 0.7073", \
            "0.2048, 0.2294, 0.2915, 0.431, 0.7391", \
            "0.2945, 0.3194, 0.382, 0.5224, 0.8302", \
            "0.4685, 0.4946, 0.5581, 0.6981, 1.004", \
            "0.5895, 0.618, 0.6841, 0.8255, 1.133" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03822, 0.05724, 0.1245, 0.3155, 0.7591", \
            "0.03842, 0.05737, 0.1253, 0.3157, 0.759", \
            "0.04323, 0.06244, 0.1273, 0.316, 0.7591", \
            "0.07169, 0.09585, 0.1563, 0.329, 0.7646", \
            "0.09789, 0.1247, 0.1911, 0.3478, 0.7697" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.181, 0.2072, 0.2673, 0.3822, 0.6172", \
            "0.2144, 0.2406, 0.3006, 0.4156, 0.6499", \
            "0.303, 0.3293, 0.3899, 0.5061, 0.7405", \
            "0.4852, 0.5116, 0.5722, 0.6875, 0.9189", \
            "0.6188, 0.6466, 0.709, 0.8261, 1.06" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0444, 0.06158, 0.1122, 0.2416, 0.5466", \
            "0.04456, 0.06181, 0.113, 0.2421, 0.5466", \
            "0.04887, 0.06602, 0.1147, 0.2433, 0.5466", \
            "0.0798, 0.1006, 0.1493, 0.2658, 0.5607", \
            "0.1071, 0.1308, 0.1849, 0.2917, 0.5698" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01421, 0.01476, 0.01531, 0.01568, 0.0159", \
            "0.01435, 0.01456, 0.01499, 0.01531, 0.01551", \
            "0.0145, 0.01455, 0.01486, 0.01524, 0.01554", \
            "0.01709, 0.01676, 0.01664, 0.01683, 0.01712", \
            "0.02158, 0.02082, 0.0203, 0.0202, 0.02037" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01918, 0.02171, 0.02216, 0.02246, 0.02208", \
            "0.02124, 0.02145, 0.0219, 0.02249, 0.02221", \
            "0.02155, 0.02152, 0.02184, 0.02231, 0.02251", \
            "0.02446, 0.02393, 0.02372, 0.02395, 0.02424", \
            "0.02914, 0.02814, 0.02744, 0.02736, 0.02756" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.00931, 0.009628, 0.0102, 0.01055, 0.01081", \
            "0.009199, 0.009401, 0.009889, 0.01021, 0.0104", \
            "0.009309, 0.009371, 0.009695, 0.01008, 0.01038", \
            "0.0119, 0.01157, 0.01145, 0.01164, 0.01193", \
            "0.01638, 0.01562, 0.0151, 0.015, 0.01517" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02319, 0.02687, 0.02741, 0.0277, 0.02779", \
            "0.02638, 0.02657, 0.02702, 0.02749, 0.02763", \
            "0.02668, 0.02665, 0.02698, 0.02742, 0.02764", \
            "0.02956, 0.02904, 0.02884, 0.02908, 0.02936", \
            "0.03424, 0.03325, 0.03256, 0.03248, 0.03268" \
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
            "0.008302, 0.008731, 0.009505, 0.009728, 0.009651", \
            "0.006994, 0.007318, 0.007883, 0.008183, 0.008291", \
            "0.006986, 0.007077, 0.007488, 0.007971, 0.00824", \
            "0.01186, 0.01146, 0.01141, 0.01165, 0.01195", \
            "0.02011, 0.0192, 0.01873, 0.01875, 0.01896" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02815, 0.02995, 0.03029, 0.0306, 0.03089", \
            "0.02827, 0.02861, 0.02908, 0.02944, 0.02913", \
            "0.02868, 0.02865, 0.02909, 0.02961, 0.02983", \
            "0.03402, 0.03334, 0.03322, 0.03349, 0.03379", \
            "0.04245, 0.04126, 0.04055, 0.04059, 0.04082" \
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
            "0.03012, 0.034, 0.03346, 0.03477, 0.03329", \
            "0.03382, 0.03403, 0.03419, 0.03472, 0.03514", \
            "0.03483, 0.03495, 0.03532, 0.03568, 0.03586", \
            "0.0391, 0.03912, 0.03938, 0.03976, 0.04", \
            "0.04538, 0.04528, 0.04544, 0.04578, 0.04607" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01679, 0.02127, 0.02171, 0.02205, 0.02238", \
            "0.02095, 0.0211, 0.02144, 0.02164, 0.02186", \
            "0.02167, 0.02176, 0.02218, 0.02259, 0.02281", \
            "0.02582, 0.02581, 0.02613, 0.02654, 0.02679", \
            "0.03219, 0.03205, 0.03225, 0.03263, 0.03292" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01921, 0.02137, 0.02148, 0.02225, 0.02147", \
            "0.02041, 0.02067, 0.02104, 0.02145, 0.02172", \
            "0.02091, 0.02101, 0.0214, 0.02183, 0.02205", \
            "0.02548, 0.02529, 0.02539, 0.02571, 0.02597", \
            "0.03274, 0.03224, 0.03208, 0.03226, 0.03252" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02247, 0.02561, 0.026, 0.02632, 0.02664", \
            "0.02461, 0.02486, 0.02526, 0.02554, 0.0255", \
            "0.02517, 0.02521, 0.02564, 0.0261, 0.02632", \
            "0.02992, 0.02957, 0.02967, 0.03001, 0.03029", \
            "0.03732, 0.03666, 0.0364, 0.03661, 0.03687" \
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
      rise_capacitance : 0.005214;
      rise_capacitance_range (0.005133, 0.005214);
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
      capacitance : 0.01495;
      rise_capacitance : 0.01495;
      rise_capacitance_range (0.009738, 0.01495);
      fall_capacitance : 0.01495;
      fall_capacitance_range (0.009739, 0.01495);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001767");
        }
        fall_power (scalar) {
          values ("0.01577");
        }
      }
    }
  }
}
