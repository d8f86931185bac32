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
  cell (flintmux_mux2ti_2) {
    area : 16.3296;
    cell_footprint : "mux2ti";
    cell_leakage_power : 233.8;
    leakage_power () {
      value : 257.4;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 271.3;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 251.8;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 228.4;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 233.8;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 265.8;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 183.6;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 178.2;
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
            "0.1186, 0.1378, 0.1869, 0.2999, 0.5493, 0.9632", \
            "0.1518, 0.1712, 0.2206, 0.3339, 0.5824, 0.9955", \
            "0.2227, 0.244, 0.2955, 0.409, 0.6577, 1.071", \
            "0.3799, 0.4083, 0.4697, 0.586, 0.8343, 1.247", \
            "0.507, 0.541, 0.6146, 0.7374, 0.9856, 1.398" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03061, 0.04556, 0.1004, 0.2561, 0.6149, 1.214", \
            "0.0316, 0.04644, 0.1008, 0.2565, 0.615, 1.214", \
            "0.03787, 0.05235, 0.1048, 0.2578, 0.6156, 1.214", \
            "0.06157, 0.07704, 0.1232, 0.2653, 0.6182, 1.216", \
            "0.08489, 0.1023, 0.1482, 0.278, 0.6227, 1.218" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1439, 0.1648, 0.2125, 0.3086, 0.5091, 0.8388", \
            "0.174, 0.1944, 0.2426, 0.3385, 0.539, 0.8686", \
            "0.2397, 0.2615, 0.3116, 0.4091, 0.6093, 0.9389", \
            "0.3837, 0.4112, 0.4706, 0.5741, 0.7755, 1.105", \
            "0.4939, 0.5262, 0.5962, 0.7079, 0.9116, 1.241" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03589, 0.04923, 0.0914, 0.2035, 0.4665, 0.9108", \
            "0.03632, 0.04965, 0.0919, 0.2039, 0.4666, 0.9107", \
            "0.0417, 0.05484, 0.09596, 0.2061, 0.4675, 0.9111", \
            "0.06452, 0.07816, 0.1164, 0.2188, 0.4728, 0.9139", \
            "0.08783, 0.1026, 0.1409, 0.2361, 0.4811, 0.9179" \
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
            "0.1165, 0.1355, 0.1845, 0.2974, 0.5467, 0.9605", \
            "0.1508, 0.17, 0.2193, 0.3325, 0.581, 0.9941", \
            "0.2225, 0.2438, 0.2951, 0.4086, 0.6574, 1.071", \
            "0.3801, 0.4085, 0.4699, 0.5862, 0.8346, 1.248", \
            "0.5073, 0.5413, 0.615, 0.7377, 0.9859, 1.398" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03021, 0.04517, 0.1001, 0.2561, 0.6149, 1.214", \
            "0.03131, 0.04607, 0.1008, 0.2565, 0.615, 1.214", \
            "0.03777, 0.05222, 0.1046, 0.2578, 0.6157, 1.214", \
            "0.06167, 0.07703, 0.1231, 0.2653, 0.6183, 1.216", \
            "0.08506, 0.1024, 0.1482, 0.2779, 0.6228, 1.219" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1471, 0.1681, 0.2159, 0.3121, 0.5127, 0.8424", \
            "0.1763, 0.1968, 0.2451, 0.3411, 0.5416, 0.8711", \
            "0.2412, 0.2631, 0.3133, 0.4109, 0.6112, 0.9408", \
            "0.3846, 0.4122, 0.4716, 0.5752, 0.7767, 1.106", \
            "0.4947, 0.527, 0.597, 0.7087, 0.9126, 1.242" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03599, 0.04934, 0.09156, 0.2036, 0.4665, 0.9107", \
            "0.03641, 0.04981, 0.09198, 0.2042, 0.4667, 0.9109", \
            "0.04175, 0.05495, 0.09611, 0.2062, 0.4676, 0.9112", \
            "0.06451, 0.07816, 0.1165, 0.219, 0.473, 0.9142", \
            "0.08777, 0.1026, 0.1409, 0.2363, 0.4814, 0.9182" \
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
            "0.09832, 0.1174, 0.1665, 0.2792, 0.528, 0.9412", \
            "0.1361, 0.1559, 0.2054, 0.3186, 0.5672, 0.9803", \
            "0.2038, 0.2272, 0.2797, 0.3931, 0.6418, 1.055", \
            "0.3383, 0.3711, 0.4393, 0.556, 0.8032, 1.216", \
            "0.4415, 0.4801, 0.5647, 0.6921, 0.9386, 1.35" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03014, 0.04504, 0.1, 0.2561, 0.6149, 1.214", \
            "0.0334, 0.04757, 0.1013, 0.2565, 0.6152, 1.214", \
            "0.04592, 0.05904, 0.1075, 0.2584, 0.6157, 1.215", \
            "0.07973, 0.09562, 0.1367, 0.2694, 0.6192, 1.217", \
            "0.1098, 0.1284, 0.1733, 0.2892, 0.625, 1.219" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1173, 0.1378, 0.1856, 0.2812, 0.481, 0.8105", \
            "0.1522, 0.1727, 0.2205, 0.3164, 0.5161, 0.8453", \
            "0.2214, 0.2444, 0.2951, 0.3926, 0.5926, 0.9217", \
            "0.3537, 0.3849, 0.4497, 0.5536, 0.7538, 1.083", \
            "0.4518, 0.4885, 0.5676, 0.6833, 0.8852, 1.213" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03514, 0.04852, 0.09108, 0.2034, 0.4663, 0.9107", \
            "0.03667, 0.04982, 0.09175, 0.2036, 0.4664, 0.9107", \
            "0.04812, 0.06015, 0.09868, 0.2072, 0.4677, 0.9109", \
            "0.08233, 0.09605, 0.1295, 0.224, 0.4748, 0.9153", \
            "0.1124, 0.1284, 0.1649, 0.2482, 0.4845, 0.9195" \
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
            "0.1394, 0.159, 0.2079, 0.3207, 0.5701, 0.9844", \
            "0.1753, 0.1945, 0.2436, 0.3568, 0.606, 1.019", \
            "0.2312, 0.2503, 0.2993, 0.4124, 0.6613, 1.074", \
            "0.3314, 0.3509, 0.4003, 0.5133, 0.762, 1.175", \
            "0.4029, 0.4236, 0.474, 0.5874, 0.8364, 1.25" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03059, 0.04551, 0.1004, 0.2561, 0.6149, 1.214", \
            "0.03058, 0.04561, 0.1005, 0.2563, 0.6152, 1.214", \
            "0.0306, 0.04556, 0.1002, 0.2562, 0.615, 1.214", \
            "0.03273, 0.04725, 0.1012, 0.2561, 0.6147, 1.214", \
            "0.03697, 0.0509, 0.1033, 0.2574, 0.6152, 1.214" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1666, 0.187, 0.2349, 0.3309, 0.5314, 0.8637", \
            "0.1989, 0.2193, 0.2673, 0.3636, 0.5634, 0.8928", \
            "0.2521, 0.2724, 0.3202, 0.4161, 0.6157, 0.945", \
            "0.3622, 0.3826, 0.4305, 0.5265, 0.7261, 1.055", \
            "0.4527, 0.4737, 0.5223, 0.6189, 0.8192, 1.149" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03597, 0.04935, 0.09159, 0.2036, 0.4665, 0.9108", \
            "0.03588, 0.04929, 0.09178, 0.2036, 0.4667, 0.9108", \
            "0.03556, 0.04899, 0.09136, 0.2034, 0.4663, 0.9108", \
            "0.03644, 0.04982, 0.092, 0.2036, 0.4659, 0.9099", \
            "0.0393, 0.05224, 0.09359, 0.205, 0.4672, 0.9106" \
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
            "0.1394, 0.159, 0.2079, 0.3207, 0.5701, 0.9844", \
            "0.1753, 0.1945, 0.2436, 0.3568, 0.606, 1.019", \
            "0.2312, 0.2503, 0.2993, 0.4124, 0.6613, 1.074", \
            "0.3383, 0.3711, 0.4393, 0.556, 0.8032, 1.216", \
            "0.4415, 0.4801, 0.5647, 0.6921, 0.9386, 1.35" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03059, 0.04551, 0.1004, 0.2561, 0.6149, 1.214", \
            "0.0334, 0.04757, 0.1013, 0.2565, 0.6152, 1.214", \
            "0.04592, 0.05904, 0.1075, 0.2584, 0.6157, 1.215", \
            "0.07973, 0.09562, 0.1367, 0.2694, 0.6192, 1.217", \
            "0.1098, 0.1284, 0.1733, 0.2892, 0.625, 1.219" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1666, 0.187, 0.2349, 0.3309, 0.5314, 0.8637", \
            "0.1989, 0.2193, 0.2673, 0.3636, 0.5634, 0.8928", \
            "0.2521, 0.2724, 0.3202, 0.4161, 0.6157, 0.945", \
            "0.3622, 0.3849, 0.4497, 0.5536, 0.7538, 1.083", \
            "0.4527, 0.4885, 0.5676, 0.6833, 0.8852, 1.213" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03597, 0.04935, 0.09159, 0.2036, 0.4665, 0.9108", \
            "0.03667, 0.04982, 0.09178, 0.2036, 0.4667, 0.9108", \
            "0.04812, 0.06015, 0.09868, 0.2072, 0.4677, 0.9109", \
            "0.08233, 0.09605, 0.1295, 0.224, 0.4748, 0.9153", \
            "0.1124, 0.1284, 0.1649, 0.2482, 0.4845, 0.9195" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01077, 0.01096, 0.01146, 0.01188, 0.012, 0.01213", \
            "0.01063, 0.01076, 0.01119, 0.01164, 0.01199, 0.01208", \
            "0.01075, 0.01073, 0.01099, 0.01141, 0.01167, 0.0118", \
            "0.01279, 0.01228, 0.0121, 0.01226, 0.01254, 0.01272", \
            "0.01648, 0.01542, 0.01479, 0.01471, 0.01485, 0.01502" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0156, 0.01577, 0.01625, 0.01671, 0.01679, 0.0169", \
            "0.01547, 0.01556, 0.01606, 0.01654, 0.01682, 0.01693", \
            "0.0157, 0.01558, 0.0159, 0.01637, 0.01667, 0.01682", \
            "0.01796, 0.0173, 0.01712, 0.01735, 0.01768, 0.01787", \
            "0.0219, 0.02063, 0.01992, 0.01986, 0.02013, 0.02032" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.008937, 0.009137, 0.009658, 0.01006, 0.0102, 0.0103", \
            "0.008764, 0.008901, 0.009334, 0.009758, 0.01012, 0.0102", \
            "0.008859, 0.00884, 0.009109, 0.009515, 0.009794, 0.009914", \
            "0.0109, 0.01039, 0.01021, 0.01037, 0.01065, 0.01083", \
            "0.0146, 0.01353, 0.01291, 0.01282, 0.01296, 0.01314" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01746, 0.01764, 0.0181, 0.01859, 0.01869, 0.01884", \
            "0.01728, 0.01737, 0.01788, 0.01834, 0.01867, 0.01879", \
            "0.0175, 0.01737, 0.0177, 0.01817, 0.01849, 0.01865", \
            "0.01975, 0.01909, 0.01892, 0.01915, 0.01948, 0.01968", \
            "0.0237, 0.02242, 0.02171, 0.02166, 0.02193, 0.02213" \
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
            "0.008432, 0.0087, 0.009308, 0.009726, 0.0095, 0.009608", \
            "0.007826, 0.00795, 0.008418, 0.008854, 0.009393, 0.009474", \
            "0.008535, 0.008403, 0.008612, 0.008998, 0.009279, 0.009406", \
            "0.01418, 0.0133, 0.01292, 0.01304, 0.01329, 0.01347", \
            "0.02258, 0.021, 0.02, 0.01979, 0.01991, 0.02007" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01984, 0.02008, 0.02066, 0.02106, 0.02095, 0.02083", \
            "0.01932, 0.01943, 0.01995, 0.02048, 0.02096, 0.02104", \
            "0.02024, 0.02002, 0.02028, 0.02074, 0.02099, 0.02112", \
            "0.02626, 0.02518, 0.02477, 0.02494, 0.02523, 0.02543", \
            "0.03491, 0.03325, 0.03202, 0.03191, 0.03208, 0.03225" \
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
            "0.02075, 0.02093, 0.02132, 0.02168, 0.02183, 0.02193", \
            "0.02061, 0.02078, 0.02121, 0.02148, 0.02178, 0.02186", \
            "0.02103, 0.0212, 0.02163, 0.02201, 0.02223, 0.02232", \
            "0.02347, 0.02357, 0.02395, 0.02435, 0.02454, 0.02465", \
            "0.0272, 0.02721, 0.02747, 0.02785, 0.02813, 0.02822" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01417, 0.01433, 0.0148, 0.01524, 0.01544, 0.01557", \
            "0.01369, 0.01381, 0.01434, 0.0148, 0.01505, 0.01513", \
            "0.01374, 0.01386, 0.01437, 0.01481, 0.01499, 0.01508", \
            "0.01595, 0.016, 0.01642, 0.01684, 0.01707, 0.01718", \
            "0.01981, 0.01976, 0.02007, 0.02049, 0.02075, 0.02089" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01459, 0.01481, 0.01531, 0.0157, 0.01566, 0.01577", \
            "0.01422, 0.01436, 0.01481, 0.01517, 0.01558, 0.01567", \
            "0.01478, 0.0148, 0.01512, 0.0155, 0.01576, 0.01586", \
            "0.01882, 0.01843, 0.01844, 0.01869, 0.01892, 0.01906", \
            "0.02489, 0.02411, 0.02374, 0.02382, 0.02402, 0.02414" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01701, 0.01721, 0.01773, 0.01815, 0.0182, 0.0182", \
            "0.01651, 0.01662, 0.01714, 0.01764, 0.018, 0.01808", \
            "0.01699, 0.01694, 0.01733, 0.01778, 0.01799, 0.0181", \
            "0.0211, 0.02059, 0.0206, 0.02089, 0.02115, 0.0213", \
            "0.02736, 0.02651, 0.02605, 0.0262, 0.02641, 0.02657" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003043;
      rise_capacitance : 0.003076;
      rise_capacitance_range (0.002758, 0.003388);
      fall_capacitance : 0.003011;
      fall_capacitance_range (0.00269, 0.003331);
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
      rise_capacitance_range (0.002675, 0.003418);
      fall_capacitance : 0.002983;
      fall_capacitance_range (0.002607, 0.003359);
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
      capacitance : 0.006382;
      rise_capacitance : 0.006357;
      rise_capacitance_range (0.005063, 0.007642);
      fall_capacitance : 0.006408;
      fall_capacitance_range (0.005232, 0.007629);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0009986");
        }
        fall_power (scalar) {
          values ("0.008223");
        }
      }
    }
  }
}
