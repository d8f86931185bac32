/* flintmux_mux2tg_4_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_4_fast_1p32V_m40C) {
  comment : "flintmux fast_1p32V_m40C: post-layout, own ngspice characterization";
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (flintmux_mux2tg_4_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_mux2tg_4_fast_1p32V_m40C;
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
    area : 25.4016;
    cell_footprint : "mux2tg";
    cell_leakage_power : 613.2;
    leakage_power () {
      value : 898.8;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 760.4;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 896;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 380.6;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 416.1;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 760.1;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 413.3;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 380.3;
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
            "0.07946, 0.08956, 0.1178, 0.1881, 0.3454, 0.6085", \
            "0.1309, 0.1435, 0.1737, 0.244, 0.401, 0.6628", \
            "0.2148, 0.2326, 0.2728, 0.346, 0.5023, 0.7637", \
            "0.3977, 0.4242, 0.4925, 0.6038, 0.779, 1.046", \
            "0.5489, 0.5816, 0.671, 0.8245, 1.047, 1.338" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01528, 0.02388, 0.05947, 0.1609, 0.3913, 0.7755", \
            "0.0226, 0.03113, 0.06302, 0.1619, 0.392, 0.7755", \
            "0.04026, 0.05099, 0.08042, 0.1686, 0.3938, 0.7765", \
            "0.09058, 0.106, 0.1502, 0.2331, 0.4298, 0.7932", \
            "0.1419, 0.161, 0.2191, 0.3242, 0.5124, 0.8509" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.08448, 0.09431, 0.1199, 0.1795, 0.3113, 0.532", \
            "0.1389, 0.1506, 0.1784, 0.2384, 0.3704, 0.5895", \
            "0.2229, 0.2392, 0.2758, 0.3402, 0.4719, 0.6907", \
            "0.4031, 0.4282, 0.4913, 0.5924, 0.7475, 0.9749", \
            "0.5372, 0.5689, 0.6532, 0.7944, 0.9964, 1.254" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01503, 0.02262, 0.0508, 0.1303, 0.313, 0.6181", \
            "0.0218, 0.02915, 0.05499, 0.1322, 0.3136, 0.6182", \
            "0.03976, 0.04843, 0.07249, 0.1409, 0.317, 0.6198", \
            "0.09116, 0.1042, 0.1402, 0.2076, 0.3612, 0.6433", \
            "0.1434, 0.1604, 0.2091, 0.2954, 0.4479, 0.7131" \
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
            "0.08228, 0.0924, 0.1206, 0.191, 0.3483, 0.6117", \
            "0.1328, 0.1454, 0.1756, 0.246, 0.4028, 0.6646", \
            "0.2164, 0.2342, 0.2747, 0.3481, 0.5042, 0.7656", \
            "0.4012, 0.4279, 0.4968, 0.6092, 0.7852, 1.052", \
            "0.5539, 0.5869, 0.6772, 0.8324, 1.057, 1.349" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0153, 0.0239, 0.05948, 0.1609, 0.3913, 0.7755", \
            "0.02267, 0.03121, 0.06307, 0.1619, 0.392, 0.7755", \
            "0.04048, 0.05127, 0.08082, 0.1688, 0.3939, 0.7765", \
            "0.09137, 0.1069, 0.1516, 0.235, 0.431, 0.7937", \
            "0.1431, 0.1625, 0.2213, 0.3274, 0.5157, 0.8531" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.08095, 0.09077, 0.1164, 0.176, 0.3079, 0.5284", \
            "0.1367, 0.1484, 0.1762, 0.2363, 0.3683, 0.5874", \
            "0.222, 0.2384, 0.2752, 0.3398, 0.4715, 0.6903", \
            "0.4059, 0.4312, 0.4949, 0.5969, 0.753, 0.9806", \
            "0.5406, 0.5726, 0.6578, 0.8006, 1.005, 1.263" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01499, 0.02257, 0.05079, 0.1303, 0.313, 0.618", \
            "0.02184, 0.02919, 0.05503, 0.1322, 0.3137, 0.6182", \
            "0.03999, 0.04872, 0.07284, 0.1412, 0.3171, 0.6197", \
            "0.09193, 0.1051, 0.1416, 0.2094, 0.3624, 0.6439", \
            "0.1446, 0.1619, 0.2111, 0.2985, 0.4512, 0.7153" \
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
            "0.09441, 0.1041, 0.1322, 0.2027, 0.3609, 0.6238", \
            "0.1268, 0.1365, 0.1646, 0.2358, 0.3957, 0.6576", \
            "0.1828, 0.1925, 0.2207, 0.2915, 0.4509, 0.7128", \
            "0.3001, 0.3099, 0.338, 0.4085, 0.567, 0.8289", \
            "0.3714, 0.3813, 0.4094, 0.48, 0.6382, 0.9" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01395, 0.02276, 0.05905, 0.1608, 0.3913, 0.7757", \
            "0.01386, 0.0228, 0.05906, 0.161, 0.3916, 0.7755", \
            "0.01392, 0.02285, 0.05908, 0.1609, 0.3916, 0.7757", \
            "0.01442, 0.0232, 0.05924, 0.1609, 0.3915, 0.7756", \
            "0.0149, 0.02354, 0.05928, 0.1611, 0.3915, 0.7755" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.09951, 0.1091, 0.1345, 0.1941, 0.3269, 0.5489", \
            "0.1307, 0.1403, 0.1658, 0.226, 0.3612, 0.5804", \
            "0.1852, 0.1948, 0.2202, 0.28, 0.4132, 0.6325", \
            "0.293, 0.3026, 0.3281, 0.3878, 0.5194, 0.7386", \
            "0.3365, 0.3462, 0.3717, 0.4314, 0.5639, 0.7831" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01406, 0.02175, 0.05033, 0.1302, 0.313, 0.6182", \
            "0.01404, 0.02177, 0.05044, 0.1304, 0.3132, 0.6181", \
            "0.01409, 0.02186, 0.05043, 0.1304, 0.3131, 0.6181", \
            "0.01437, 0.02209, 0.05056, 0.1303, 0.3135, 0.6182", \
            "0.01465, 0.02231, 0.05063, 0.1305, 0.3133, 0.6181" \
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
            "0.08122, 0.09091, 0.119, 0.1895, 0.3474, 0.6112", \
            "0.1254, 0.1353, 0.1634, 0.2339, 0.3926, 0.6544", \
            "0.2202, 0.2317, 0.2606, 0.331, 0.4874, 0.7491", \
            "0.4168, 0.4333, 0.4697, 0.5407, 0.6977, 0.9592", \
            "0.499, 0.5187, 0.564, 0.64, 0.7966, 1.058" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01389, 0.02276, 0.05904, 0.1608, 0.3913, 0.7757", \
            "0.01491, 0.02357, 0.05935, 0.161, 0.3915, 0.7755", \
            "0.02001, 0.028, 0.061, 0.1613, 0.3913, 0.7755", \
            "0.03571, 0.04542, 0.0733, 0.1647, 0.3924, 0.7759", \
            "0.04967, 0.06107, 0.09087, 0.1731, 0.3944, 0.7766" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.08045, 0.09005, 0.1154, 0.1749, 0.3073, 0.5298", \
            "0.126, 0.1357, 0.1612, 0.2209, 0.3536, 0.5728", \
            "0.2227, 0.2335, 0.26, 0.3195, 0.4502, 0.6695", \
            "0.4405, 0.4556, 0.489, 0.5509, 0.6825, 0.9012", \
            "0.5718, 0.5898, 0.6307, 0.6981, 0.8302, 1.049" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01404, 0.02174, 0.05033, 0.1302, 0.313, 0.618", \
            "0.01471, 0.02234, 0.05067, 0.1304, 0.3135, 0.618", \
            "0.01925, 0.02626, 0.05268, 0.1309, 0.3134, 0.6182", \
            "0.035, 0.0429, 0.06578, 0.1364, 0.3151, 0.6186", \
            "0.0487, 0.05781, 0.08194, 0.1462, 0.3184, 0.6199" \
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
            "0.09441, 0.1041, 0.1322, 0.2027, 0.3609, 0.6238", \
            "0.1268, 0.1365, 0.1646, 0.2358, 0.3957, 0.6576", \
            "0.2202, 0.2317, 0.2606, 0.331, 0.4874, 0.7491", \
            "0.4168, 0.4333, 0.4697, 0.5407, 0.6977, 0.9592", \
            "0.499, 0.5187, 0.564, 0.64, 0.7966, 1.058" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01395, 0.02276, 0.05905, 0.1608, 0.3913, 0.7757", \
            "0.01491, 0.02357, 0.05935, 0.161, 0.3916, 0.7755", \
            "0.02001, 0.028, 0.061, 0.1613, 0.3916, 0.7757", \
            "0.03571, 0.04542, 0.0733, 0.1647, 0.3924, 0.7759", \
            "0.04967, 0.06107, 0.09087, 0.1731, 0.3944, 0.7766" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.09951, 0.1091, 0.1345, 0.1941, 0.3269, 0.5489", \
            "0.1307, 0.1403, 0.1658, 0.226, 0.3612, 0.5804", \
            "0.2227, 0.2335, 0.26, 0.3195, 0.4502, 0.6695", \
            "0.4405, 0.4556, 0.489, 0.5509, 0.6825, 0.9012", \
            "0.5718, 0.5898, 0.6307, 0.6981, 0.8302, 1.049" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01406, 0.02175, 0.05033, 0.1302, 0.313, 0.6182", \
            "0.01471, 0.02234, 0.05067, 0.1304, 0.3135, 0.6181", \
            "0.01925, 0.02626, 0.05268, 0.1309, 0.3134, 0.6182", \
            "0.035, 0.0429, 0.06578, 0.1364, 0.3151, 0.6186", \
            "0.0487, 0.05781, 0.08194, 0.1462, 0.3184, 0.6199" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01494, 0.01543, 0.01667, 0.01757, 0.01826, 0.01833", \
            "0.01687, 0.01649, 0.01701, 0.01792, 0.01887, 0.01909", \
            "0.02959, 0.02715, 0.02596, 0.02619, 0.0268, 0.02714", \
            "0.09388, 0.0881, 0.07984, 0.07594, 0.07457, 0.07403", \
            "0.1819, 0.1748, 0.161, 0.1508, 0.1448, 0.1424" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0366, 0.03728, 0.0387, 0.03951, 0.04004, 0.0414", \
            "0.03846, 0.03811, 0.0389, 0.03993, 0.04097, 0.0412", \
            "0.05099, 0.0483, 0.04712, 0.04759, 0.04842, 0.04881", \
            "0.1155, 0.1091, 0.1007, 0.09646, 0.09544, 0.096", \
            "0.2032, 0.1965, 0.1827, 0.171, 0.1666, 0.1644" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01838, 0.01887, 0.02011, 0.021, 0.02164, 0.02424", \
            "0.02034, 0.01999, 0.02047, 0.02138, 0.02229, 0.02251", \
            "0.03319, 0.03079, 0.02952, 0.02973, 0.03037, 0.03071", \
            "0.09845, 0.09243, 0.08413, 0.08007, 0.07863, 0.07817", \
            "0.1872, 0.1802, 0.1664, 0.1558, 0.1498, 0.1473" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03312, 0.03382, 0.03524, 0.03604, 0.03663, 0.03764", \
            "0.03497, 0.03453, 0.0354, 0.03642, 0.0375, 0.03769", \
            "0.04762, 0.04478, 0.04371, 0.0442, 0.045, 0.04539", \
            "0.1125, 0.1067, 0.09805, 0.09386, 0.09283, 0.09317", \
            "0.202, 0.1953, 0.1813, 0.1696, 0.1648, 0.1626" \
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
            "0.01781, 0.01851, 0.01984, 0.02064, 0.02065, 0.02074", \
            "0.0175, 0.0182, 0.01952, 0.02028, 0.01953, 0.01967", \
            "0.01905, 0.01972, 0.02102, 0.02172, 0.02331, 0.02348", \
            "0.02793, 0.02847, 0.02967, 0.03029, 0.03038, 0.03049", \
            "0.04015, 0.0406, 0.04173, 0.04295, 0.04443, 0.0447" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04635, 0.04723, 0.04867, 0.04943, 0.04972, 0.05122", \
            "0.0462, 0.04708, 0.04851, 0.04934, 0.0484, 0.04847", \
            "0.04784, 0.04868, 0.05013, 0.0511, 0.04975, 0.04983", \
            "0.05697, 0.05769, 0.05911, 0.06004, 0.05974, 0.0598", \
            "0.06965, 0.07029, 0.07166, 0.07271, 0.07161, 0.07176" \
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
            "0.02908, 0.02979, 0.03113, 0.03188, 0.03237, 0.03236", \
            "0.02899, 0.02947, 0.03064, 0.03133, 0.03009, 0.03019", \
            "0.03449, 0.03431, 0.03493, 0.03592, 0.03581, 0.03602", \
            "0.06693, 0.06491, 0.06411, 0.06435, 0.06488, 0.0652", \
            "0.112, 0.1086, 0.1061, 0.1056, 0.1058, 0.1062" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0309, 0.0318, 0.03327, 0.03407, 0.03443, 0.03634", \
            "0.03071, 0.03135, 0.03274, 0.03361, 0.03326, 0.03336", \
            "0.03634, 0.03624, 0.03714, 0.03818, 0.03938, 0.03958", \
            "0.06842, 0.06631, 0.06559, 0.06615, 0.06682, 0.06716", \
            "0.1127, 0.1091, 0.1066, 0.1064, 0.1069, 0.1072" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02345, 0.02415, 0.02548, 0.02626, 0.02651, 0.02655", \
            "0.02325, 0.02383, 0.02508, 0.02581, 0.02481, 0.02493", \
            "0.02677, 0.02702, 0.02797, 0.02882, 0.02956, 0.02975", \
            "0.04743, 0.04669, 0.04689, 0.04732, 0.04763, 0.04785", \
            "0.07607, 0.07458, 0.07392, 0.07427, 0.07514, 0.07545" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03862, 0.03951, 0.04097, 0.04175, 0.04207, 0.04378", \
            "0.03845, 0.03921, 0.04062, 0.04148, 0.04083, 0.04092", \
            "0.04209, 0.04246, 0.04363, 0.04464, 0.04456, 0.04471", \
            "0.06269, 0.062, 0.06235, 0.06309, 0.06328, 0.06348", \
            "0.09119, 0.08969, 0.08911, 0.08955, 0.08925, 0.0895" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007502;
      rise_capacitance : 0.007502;
      rise_capacitance_range (0.002187, 0.01282);
      fall_capacitance : 0.007502;
      fall_capacitance_range (0.002186, 0.01282);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006813");
        }
        fall_power (scalar) {
          values ("0.0006804");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00747;
      rise_capacitance : 0.007467;
      rise_capacitance_range (0.002212, 0.01272);
      fall_capacitance : 0.007472;
      fall_capacitance_range (0.002212, 0.01273);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001986");
        }
        fall_power (scalar) {
          values ("0.001985");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006856;
      rise_capacitance : 0.006849;
      rise_capacitance_range (0.005643, 0.008057);
      fall_capacitance : 0.006863;
      fall_capacitance_range (0.005656, 0.008072);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001597");
        }
        fall_power (scalar) {
          values ("0.012");
        }
      }
    }
  }
}
