/* flintmux_mux2tg_2_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_2_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_mux2tg_2_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_mux2tg_2_fast_1p32V_m40C;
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
    cell_leakage_power : 351.7;
    leakage_power () {
      value : 548.7;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 410.3;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 545.9;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 207.7;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 243.1;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 410;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 240.4;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 207.4;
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
            "0.07238, 0.08217, 0.1103, 0.1806, 0.3378, 0.6007", \
            "0.1014, 0.1119, 0.1404, 0.2109, 0.369, 0.6308", \
            "0.1533, 0.1667, 0.1975, 0.268, 0.4255, 0.6874", \
            "0.2497, 0.2689, 0.3121, 0.3867, 0.544, 0.8055", \
            "0.322, 0.3448, 0.3989, 0.4844, 0.645, 0.9083" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01427, 0.02306, 0.0591, 0.1608, 0.3912, 0.7755", \
            "0.01676, 0.02521, 0.05995, 0.161, 0.3915, 0.7755", \
            "0.02484, 0.03337, 0.06403, 0.1621, 0.3922, 0.7758", \
            "0.04587, 0.0571, 0.0861, 0.171, 0.395, 0.7773", \
            "0.06481, 0.07778, 0.1118, 0.1895, 0.4046, 0.783" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.07548, 0.0849, 0.1101, 0.1694, 0.3013, 0.5224", \
            "0.1017, 0.1117, 0.1374, 0.1973, 0.3298, 0.5489", \
            "0.1496, 0.1619, 0.1902, 0.2505, 0.383, 0.6022", \
            "0.2311, 0.2486, 0.2877, 0.3536, 0.4861, 0.7051", \
            "0.2829, 0.3039, 0.3529, 0.4295, 0.5667, 0.7882" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01368, 0.02124, 0.04969, 0.1295, 0.3123, 0.6175", \
            "0.01576, 0.02316, 0.05087, 0.13, 0.313, 0.6176", \
            "0.0235, 0.03079, 0.05567, 0.1321, 0.3138, 0.6181", \
            "0.04446, 0.05353, 0.07724, 0.1432, 0.318, 0.6205", \
            "0.0636, 0.07418, 0.1016, 0.1627, 0.3299, 0.6277" \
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
            "0.07544, 0.08525, 0.1134, 0.1837, 0.341, 0.6046", \
            "0.1034, 0.1139, 0.1425, 0.2131, 0.3711, 0.6329", \
            "0.1551, 0.1684, 0.1993, 0.2698, 0.4274, 0.6894", \
            "0.2512, 0.2704, 0.3137, 0.3883, 0.5457, 0.8073", \
            "0.3234, 0.3461, 0.4003, 0.4859, 0.6466, 0.91" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01439, 0.02315, 0.05915, 0.1607, 0.3912, 0.7755", \
            "0.01675, 0.02519, 0.06007, 0.1612, 0.3916, 0.7755", \
            "0.02483, 0.03337, 0.06406, 0.1622, 0.3923, 0.7759", \
            "0.04592, 0.05716, 0.08616, 0.1711, 0.3952, 0.7775", \
            "0.06486, 0.07788, 0.1119, 0.1895, 0.4047, 0.7832" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.07272, 0.08217, 0.1074, 0.1667, 0.2985, 0.5191", \
            "0.1008, 0.1109, 0.1367, 0.1967, 0.3291, 0.5482", \
            "0.1494, 0.1618, 0.1902, 0.2506, 0.3832, 0.6024", \
            "0.2314, 0.249, 0.2882, 0.3541, 0.4868, 0.7059", \
            "0.2834, 0.3045, 0.3535, 0.4302, 0.5675, 0.7891" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01369, 0.02128, 0.04973, 0.1295, 0.3123, 0.6175", \
            "0.01591, 0.02333, 0.05096, 0.1301, 0.313, 0.6176", \
            "0.02363, 0.03094, 0.05589, 0.1323, 0.314, 0.6182", \
            "0.04455, 0.05361, 0.07728, 0.1434, 0.3182, 0.6207", \
            "0.06366, 0.07424, 0.1016, 0.1628, 0.3301, 0.6279" \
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
            "0.08809, 0.09756, 0.1255, 0.1959, 0.3542, 0.6179", \
            "0.1173, 0.1268, 0.1548, 0.226, 0.3871, 0.6489", \
            "0.1597, 0.1692, 0.1972, 0.2682, 0.4295, 0.6915", \
            "0.2364, 0.246, 0.2741, 0.3449, 0.5034, 0.7653", \
            "0.2919, 0.3017, 0.3298, 0.4006, 0.5589, 0.8207" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01317, 0.02216, 0.05876, 0.1607, 0.3912, 0.7755", \
            "0.01307, 0.0222, 0.05885, 0.1607, 0.3915, 0.7755", \
            "0.01317, 0.02224, 0.05884, 0.1609, 0.3915, 0.7756", \
            "0.01372, 0.02261, 0.05897, 0.1608, 0.3916, 0.7755", \
            "0.0144, 0.02315, 0.05912, 0.1609, 0.3916, 0.7756" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.09197, 0.1012, 0.1261, 0.1856, 0.3183, 0.5399", \
            "0.1213, 0.1305, 0.1555, 0.2157, 0.3528, 0.572", \
            "0.1631, 0.1724, 0.1974, 0.2573, 0.3915, 0.6108", \
            "0.2347, 0.244, 0.2691, 0.3289, 0.4619, 0.6811", \
            "0.2838, 0.2931, 0.3183, 0.3781, 0.5111, 0.7306" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01285, 0.02055, 0.0493, 0.1294, 0.3123, 0.6176", \
            "0.0128, 0.02058, 0.04932, 0.1295, 0.3125, 0.6173", \
            "0.01287, 0.02065, 0.04942, 0.1296, 0.3127, 0.6176", \
            "0.01325, 0.02095, 0.04958, 0.1297, 0.3129, 0.6175", \
            "0.01379, 0.02137, 0.04977, 0.1297, 0.3129, 0.6176" \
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
            "0.07262, 0.08208, 0.11, 0.1804, 0.3384, 0.6044", \
            "0.0989, 0.1085, 0.1365, 0.2073, 0.3668, 0.6287", \
            "0.1377, 0.1476, 0.1758, 0.2465, 0.4056, 0.6674", \
            "0.2074, 0.2188, 0.2479, 0.3185, 0.4767, 0.7385", \
            "0.256, 0.269, 0.2996, 0.3702, 0.528, 0.7898" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01313, 0.02214, 0.05877, 0.1607, 0.3911, 0.7755", \
            "0.01348, 0.02249, 0.05893, 0.1607, 0.3915, 0.7756", \
            "0.01478, 0.02347, 0.05921, 0.1609, 0.3913, 0.7754", \
            "0.01925, 0.02751, 0.06096, 0.1613, 0.3915, 0.7754", \
            "0.02358, 0.03207, 0.06338, 0.1619, 0.3917, 0.7755" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0713, 0.08052, 0.1055, 0.1647, 0.2971, 0.5192", \
            "0.09637, 0.1056, 0.1306, 0.1903, 0.3252, 0.5445", \
            "0.1349, 0.1444, 0.1696, 0.2294, 0.3627, 0.5819", \
            "0.2083, 0.219, 0.2454, 0.3054, 0.4378, 0.6571", \
            "0.262, 0.2741, 0.3021, 0.3625, 0.4948, 0.714" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01282, 0.02053, 0.0493, 0.1294, 0.3123, 0.6175", \
            "0.01304, 0.02076, 0.0495, 0.1297, 0.3125, 0.6174", \
            "0.01399, 0.02156, 0.04987, 0.1296, 0.3128, 0.6176", \
            "0.01814, 0.02534, 0.05207, 0.1305, 0.3128, 0.6176", \
            "0.02238, 0.02966, 0.05497, 0.1317, 0.313, 0.6176" \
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
            "0.08809, 0.09756, 0.1255, 0.1959, 0.3542, 0.6179", \
            "0.1173, 0.1268, 0.1548, 0.226, 0.3871, 0.6489", \
            "0.1597, 0.1692, 0.1972, 0.2682, 0.4295, 0.6915", \
            "0.2364, 0.246, 0.2741, 0.3449, 0.5034, 0.7653", \
            "0.2919, 0.3017, 0.3298, 0.4006, 0.5589, 0.8207" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01317, 0.02216, 0.05877, 0.1607, 0.3912, 0.7755", \
            "0.01348, 0.02249, 0.05893, 0.1607, 0.3915, 0.7756", \
            "0.01478, 0.02347, 0.05921, 0.1609, 0.3915, 0.7756", \
            "0.01925, 0.02751, 0.06096, 0.1613, 0.3916, 0.7755", \
            "0.02358, 0.03207, 0.06338, 0.1619, 0.3917, 0.7756" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.09197, 0.1012, 0.1261, 0.1856, 0.3183, 0.5399", \
            "0.1213, 0.1305, 0.1555, 0.2157, 0.3528, 0.572", \
            "0.1631, 0.1724, 0.1974, 0.2573, 0.3915, 0.6108", \
            "0.2347, 0.244, 0.2691, 0.3289, 0.4619, 0.6811", \
            "0.2838, 0.2931, 0.3183, 0.3781, 0.5111, 0.7306" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01285, 0.02055, 0.0493, 0.1294, 0.3123, 0.6176", \
            "0.01304, 0.02076, 0.0495, 0.1297, 0.3125, 0.6174", \
            "0.01399, 0.02156, 0.04987, 0.1296, 0.3128, 0.6176", \
            "0.01814, 0.02534, 0.05207, 0.1305, 0.3129, 0.6176", \
            "0.02238, 0.02966, 0.05497, 0.1317, 0.313, 0.6176" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.005116, 0.005419, 0.006068, 0.006493, 0.00678, 0.00667", \
            "0.005336, 0.005449, 0.005925, 0.006435, 0.006598, 0.00723", \
            "0.007974, 0.007659, 0.00771, 0.008063, 0.008268, 0.008407", \
            "0.02097, 0.01945, 0.01836, 0.0181, 0.01822, 0.01836", \
            "0.03855, 0.03615, 0.03378, 0.0328, 0.03256, 0.0325" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02346, 0.02389, 0.0246, 0.02498, 0.02521, 0.02561", \
            "0.02369, 0.02392, 0.02454, 0.02501, 0.02496, 0.02506", \
            "0.02634, 0.02603, 0.02626, 0.02674, 0.0272, 0.02737", \
            "0.03945, 0.03788, 0.0369, 0.03683, 0.03707, 0.03727", \
            "0.05721, 0.05478, 0.05239, 0.05152, 0.05143, 0.05166" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.008382, 0.008687, 0.009351, 0.00978, 0.01005, 0.01174", \
            "0.008639, 0.008761, 0.00925, 0.009743, 0.0104, 0.01049", \
            "0.01132, 0.011, 0.01107, 0.01141, 0.01164, 0.01178", \
            "0.02434, 0.02282, 0.02177, 0.02152, 0.02159, 0.02174", \
            "0.04192, 0.03952, 0.03723, 0.03617, 0.03592, 0.03589" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02005, 0.02048, 0.02121, 0.02158, 0.02182, 0.02201", \
            "0.02029, 0.02051, 0.02114, 0.02162, 0.02159, 0.02169", \
            "0.02296, 0.02266, 0.02286, 0.02336, 0.02382, 0.02399", \
            "0.03615, 0.03456, 0.03348, 0.03339, 0.03374, 0.03393", \
            "0.05395, 0.05151, 0.04894, 0.04825, 0.04817, 0.04834" \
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
            "0.008091, 0.008491, 0.00917, 0.009561, 0.009576, 0.009728", \
            "0.007807, 0.008214, 0.008905, 0.009306, 0.007386, 0.007407", \
            "0.009106, 0.009488, 0.01014, 0.01058, 0.01001, 0.01003", \
            "0.01689, 0.0172, 0.01785, 0.01809, 0.01702, 0.01695", \
            "0.0284, 0.02864, 0.02922, 0.02962, 0.02968, 0.02957" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03328, 0.03378, 0.03449, 0.03485, 0.03492, 0.03572", \
            "0.03317, 0.03368, 0.03439, 0.03483, 0.03441, 0.03447", \
            "0.0346, 0.0351, 0.03584, 0.03623, 0.03597, 0.036", \
            "0.04257, 0.04301, 0.04364, 0.04411, 0.04391, 0.04406", \
            "0.05417, 0.05453, 0.05528, 0.05575, 0.05557, 0.0552" \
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
            "0.01935, 0.01977, 0.02045, 0.02078, 0.02085, 0.02108", \
            "0.01914, 0.0195, 0.02017, 0.02066, 0.0213, 0.02138", \
            "0.02085, 0.02104, 0.02167, 0.02226, 0.02154, 0.02157", \
            "0.03008, 0.03007, 0.03039, 0.03087, 0.03076, 0.03088", \
            "0.04319, 0.04297, 0.04304, 0.04341, 0.04394, 0.04393" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01782, 0.01835, 0.01907, 0.01943, 0.01967, 0.02001", \
            "0.01746, 0.01794, 0.01866, 0.0192, 0.02041, 0.02046", \
            "0.01903, 0.01938, 0.02006, 0.0205, 0.02123, 0.02129", \
            "0.02806, 0.0281, 0.02861, 0.02914, 0.02955, 0.02964", \
            "0.04107, 0.04085, 0.04117, 0.04167, 0.04179, 0.0419" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01372, 0.01413, 0.01481, 0.01517, 0.01521, 0.0154", \
            "0.01347, 0.01386, 0.01454, 0.01498, 0.01434, 0.01439", \
            "0.01498, 0.01527, 0.0159, 0.01642, 0.01577, 0.0158", \
            "0.02348, 0.02363, 0.02412, 0.02448, 0.02389, 0.02392", \
            "0.03579, 0.03581, 0.03613, 0.03652, 0.03681, 0.03675" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02555, 0.02607, 0.02678, 0.02714, 0.02729, 0.02786", \
            "0.02532, 0.02581, 0.02652, 0.02702, 0.02741, 0.02746", \
            "0.02681, 0.02724, 0.02795, 0.02836, 0.0286, 0.02865", \
            "0.03531, 0.03555, 0.03612, 0.03663, 0.03673, 0.03685", \
            "0.04762, 0.04769, 0.04822, 0.04871, 0.04868, 0.04855" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006214;
      rise_capacitance : 0.006211;
      rise_capacitance_range (0.002187, 0.01023);
      fall_capacitance : 0.006217;
      fall_capacitance_range (0.002186, 0.01025);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006812");
        }
        fall_power (scalar) {
          values ("0.0006803");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006504;
      rise_capacitance : 0.006498;
      rise_capacitance_range (0.002297, 0.0107);
      fall_capacitance : 0.00651;
      fall_capacitance_range (0.002297, 0.01072);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002108");
        }
        fall_power (scalar) {
          values ("0.002107");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006848;
      rise_capacitance : 0.006838;
      rise_capacitance_range (0.005632, 0.008026);
      fall_capacitance : 0.006858;
      fall_capacitance_range (0.005652, 0.008059);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001598");
        }
        fall_power (scalar) {
          values ("0.012");
        }
      }
    }
  }
}
