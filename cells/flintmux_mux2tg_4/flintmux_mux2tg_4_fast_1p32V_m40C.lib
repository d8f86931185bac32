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
    area : 30.8448;
    cell_footprint : "mux2tg";
    cell_leakage_power : 659.6;
    leakage_power () {
      value : 855.1;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 821.1;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 850.9;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 447.7;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 584.6;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 814.3;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 521.3;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 381.9;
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
            "0.1085, 0.1245, 0.1635, 0.2403, 0.3987, 0.6613", \
            "0.1387, 0.1547, 0.1937, 0.2709, 0.4303, 0.6926", \
            "0.2114, 0.2282, 0.2685, 0.346, 0.5055, 0.7679", \
            "0.3666, 0.3872, 0.4376, 0.523, 0.6836, 0.9453", \
            "0.4872, 0.5105, 0.5705, 0.6681, 0.8328, 1.094" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03308, 0.04443, 0.08006, 0.1756, 0.4018, 0.7851", \
            "0.03311, 0.04447, 0.08028, 0.176, 0.4018, 0.7852", \
            "0.03848, 0.04948, 0.08363, 0.1772, 0.4024, 0.7852", \
            "0.06572, 0.07674, 0.1105, 0.1943, 0.4086, 0.7873", \
            "0.09531, 0.1063, 0.1425, 0.2202, 0.421, 0.7925" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1297, 0.1467, 0.1873, 0.2602, 0.3975, 0.6178", \
            "0.1596, 0.1765, 0.2171, 0.2903, 0.4281, 0.649", \
            "0.2329, 0.2503, 0.2917, 0.3655, 0.5038, 0.7247", \
            "0.3824, 0.4027, 0.4524, 0.5351, 0.6778, 0.8991", \
            "0.4934, 0.5161, 0.5737, 0.6672, 0.8165, 1.039" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04123, 0.0517, 0.08304, 0.1586, 0.3333, 0.6346", \
            "0.04126, 0.05174, 0.08327, 0.1588, 0.3336, 0.6345", \
            "0.046, 0.05603, 0.08626, 0.1603, 0.3341, 0.6346", \
            "0.07305, 0.08271, 0.1126, 0.181, 0.3457, 0.6395", \
            "0.1023, 0.1116, 0.1425, 0.2078, 0.3627, 0.6482" \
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
            "0.1058, 0.1217, 0.1604, 0.237, 0.3954, 0.6581", \
            "0.1365, 0.1524, 0.1912, 0.2682, 0.4274, 0.6898", \
            "0.2104, 0.2271, 0.2673, 0.3448, 0.5042, 0.7666", \
            "0.3659, 0.3866, 0.4369, 0.5223, 0.6829, 0.9446", \
            "0.4865, 0.5098, 0.5698, 0.6674, 0.8321, 1.094" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03262, 0.04393, 0.07962, 0.1755, 0.4017, 0.785", \
            "0.0327, 0.04402, 0.07994, 0.1758, 0.4019, 0.7852", \
            "0.03835, 0.0493, 0.08354, 0.177, 0.4023, 0.7852", \
            "0.06584, 0.07681, 0.1105, 0.1943, 0.4087, 0.7874", \
            "0.09545, 0.1064, 0.1426, 0.2202, 0.421, 0.7926" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1328, 0.1499, 0.1906, 0.2636, 0.4008, 0.6211", \
            "0.1623, 0.1793, 0.2199, 0.2932, 0.4311, 0.6519", \
            "0.2344, 0.2518, 0.2934, 0.3672, 0.5055, 0.7264", \
            "0.3829, 0.4032, 0.4529, 0.5357, 0.6784, 0.8998", \
            "0.4937, 0.5164, 0.5739, 0.6674, 0.8167, 1.039" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04135, 0.05183, 0.08319, 0.1586, 0.3334, 0.6346", \
            "0.04137, 0.05193, 0.0834, 0.1589, 0.3338, 0.6346", \
            "0.04602, 0.05612, 0.08626, 0.1604, 0.3342, 0.6346", \
            "0.07293, 0.0826, 0.1125, 0.181, 0.3458, 0.6397", \
            "0.1021, 0.1116, 0.1424, 0.2078, 0.3627, 0.6483" \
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
            "0.09501, 0.111, 0.1498, 0.2266, 0.3853, 0.6479", \
            "0.1237, 0.1397, 0.1785, 0.2555, 0.4149, 0.6773", \
            "0.1937, 0.2114, 0.2529, 0.3307, 0.4901, 0.7523", \
            "0.3279, 0.351, 0.4074, 0.4959, 0.6556, 0.917", \
            "0.4323, 0.4582, 0.5257, 0.631, 0.7958, 1.056" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03253, 0.04382, 0.07955, 0.1754, 0.4018, 0.7852", \
            "0.03255, 0.04384, 0.07962, 0.1757, 0.4021, 0.7851", \
            "0.0445, 0.05478, 0.08698, 0.1782, 0.4021, 0.7852", \
            "0.08115, 0.09328, 0.1267, 0.2021, 0.4112, 0.7887", \
            "0.1133, 0.127, 0.1663, 0.2381, 0.428, 0.7954" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.124, 0.1411, 0.1818, 0.2549, 0.3925, 0.6132", \
            "0.1503, 0.1673, 0.2079, 0.2812, 0.4192, 0.64", \
            "0.2216, 0.2393, 0.2815, 0.3555, 0.4939, 0.7146", \
            "0.3607, 0.383, 0.4376, 0.5229, 0.665, 0.886", \
            "0.4697, 0.4948, 0.5592, 0.6594, 0.8087, 1.03" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04113, 0.05159, 0.08289, 0.1585, 0.3334, 0.6346", \
            "0.04111, 0.05156, 0.0831, 0.159, 0.3336, 0.6345", \
            "0.05078, 0.06006, 0.08881, 0.1611, 0.3343, 0.6346", \
            "0.08962, 0.09976, 0.1283, 0.1896, 0.349, 0.6422", \
            "0.123, 0.1344, 0.1667, 0.2254, 0.3697, 0.6514" \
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
            "0.1167, 0.1333, 0.1722, 0.249, 0.4079, 0.6704", \
            "0.149, 0.1651, 0.204, 0.2811, 0.4409, 0.7034", \
            "0.2106, 0.2265, 0.2651, 0.3419, 0.5019, 0.7643", \
            "0.3081, 0.3244, 0.3638, 0.441, 0.6003, 0.8618", \
            "0.3762, 0.3932, 0.4339, 0.5119, 0.6727, 0.9357" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0332, 0.04456, 0.08017, 0.1757, 0.4018, 0.7852", \
            "0.03319, 0.04464, 0.08025, 0.176, 0.4021, 0.7852", \
            "0.03329, 0.04454, 0.07984, 0.1755, 0.4021, 0.7851", \
            "0.03633, 0.0473, 0.08205, 0.1762, 0.4011, 0.7833", \
            "0.04119, 0.05194, 0.08555, 0.1786, 0.4042, 0.7858" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1322, 0.1491, 0.1897, 0.2627, 0.4003, 0.6204", \
            "0.1643, 0.1813, 0.2219, 0.2953, 0.4337, 0.6545", \
            "0.2297, 0.2462, 0.2861, 0.3593, 0.4978, 0.7187", \
            "0.3377, 0.3545, 0.3951, 0.4684, 0.6064, 0.8261", \
            "0.4197, 0.4367, 0.478, 0.552, 0.6916, 0.914" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04135, 0.05187, 0.08322, 0.1587, 0.3334, 0.6345", \
            "0.0414, 0.05188, 0.08338, 0.1591, 0.3338, 0.6345", \
            "0.04072, 0.05098, 0.0823, 0.1585, 0.3334, 0.6346", \
            "0.04267, 0.05298, 0.0841, 0.1591, 0.3323, 0.6317", \
            "0.04617, 0.0561, 0.08661, 0.1611, 0.3361, 0.6362" \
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
            "0.1167, 0.1333, 0.1722, 0.249, 0.4079, 0.6704", \
            "0.149, 0.1651, 0.204, 0.2811, 0.4409, 0.7034", \
            "0.2106, 0.2265, 0.2651, 0.3419, 0.5019, 0.7643", \
            "0.3279, 0.351, 0.4074, 0.4959, 0.6556, 0.917", \
            "0.4323, 0.4582, 0.5257, 0.631, 0.7958, 1.056" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0332, 0.04456, 0.08017, 0.1757, 0.4018, 0.7852", \
            "0.03319, 0.04464, 0.08025, 0.176, 0.4021, 0.7852", \
            "0.0445, 0.05478, 0.08698, 0.1782, 0.4021, 0.7852", \
            "0.08115, 0.09328, 0.1267, 0.2021, 0.4112, 0.7887", \
            "0.1133, 0.127, 0.1663, 0.2381, 0.428, 0.7954" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1322, 0.1491, 0.1897, 0.2627, 0.4003, 0.6204", \
            "0.1643, 0.1813, 0.2219, 0.2953, 0.4337, 0.6545", \
            "0.2297, 0.2462, 0.2861, 0.3593, 0.4978, 0.7187", \
            "0.3607, 0.383, 0.4376, 0.5229, 0.665, 0.886", \
            "0.4697, 0.4948, 0.5592, 0.6594, 0.8087, 1.03" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04135, 0.05187, 0.08322, 0.1587, 0.3334, 0.6346", \
            "0.0414, 0.05188, 0.08338, 0.1591, 0.3338, 0.6345", \
            "0.05078, 0.06006, 0.08881, 0.1611, 0.3343, 0.6346", \
            "0.08962, 0.09976, 0.1283, 0.1896, 0.349, 0.6422", \
            "0.123, 0.1344, 0.1667, 0.2254, 0.3697, 0.6514" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03162, 0.03085, 0.03107, 0.03189, 0.03251, 0.03273", \
            "0.03206, 0.03074, 0.0308, 0.03164, 0.03196, 0.03222", \
            "0.03491, 0.03277, 0.03182, 0.03217, 0.03297, 0.03333", \
            "0.05167, 0.04648, 0.04175, 0.03988, 0.03952, 0.03965", \
            "0.07419, 0.06691, 0.05784, 0.05344, 0.05158, 0.05106" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03941, 0.04034, 0.03967, 0.0404, 0.04057, 0.04007", \
            "0.04267, 0.04013, 0.03943, 0.04019, 0.04039, 0.04015", \
            "0.04582, 0.04247, 0.04055, 0.04083, 0.04137, 0.04131", \
            "0.06324, 0.05735, 0.05091, 0.04883, 0.04857, 0.04866", \
            "0.08578, 0.07827, 0.06728, 0.06238, 0.06073, 0.06036" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02724, 0.02638, 0.0267, 0.02756, 0.02818, 0.02836", \
            "0.02749, 0.02624, 0.02638, 0.02726, 0.02762, 0.02787", \
            "0.0304, 0.02827, 0.02735, 0.02772, 0.02855, 0.02891", \
            "0.0472, 0.042, 0.03726, 0.0354, 0.03505, 0.03518", \
            "0.06972, 0.06243, 0.05335, 0.04895, 0.0471, 0.04658" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04331, 0.04485, 0.04414, 0.04488, 0.04497, 0.04442", \
            "0.04716, 0.04461, 0.04387, 0.04462, 0.04478, 0.04456", \
            "0.05026, 0.0469, 0.04497, 0.04524, 0.04577, 0.04572", \
            "0.06762, 0.06173, 0.0553, 0.05323, 0.05298, 0.05307", \
            "0.09016, 0.08264, 0.07167, 0.06677, 0.06514, 0.06476" \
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
            "0.02573, 0.02489, 0.02539, 0.0263, 0.02687, 0.02713", \
            "0.02498, 0.0238, 0.02413, 0.02509, 0.02541, 0.02561", \
            "0.03035, 0.02756, 0.02621, 0.02648, 0.02708, 0.02741", \
            "0.0568, 0.05062, 0.04403, 0.04179, 0.04132, 0.04138", \
            "0.09107, 0.08345, 0.07173, 0.06647, 0.06448, 0.06391" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04845, 0.04887, 0.04845, 0.04931, 0.04925, 0.04831", \
            "0.05041, 0.04794, 0.04737, 0.04827, 0.04837, 0.04806", \
            "0.05605, 0.05227, 0.04995, 0.05014, 0.05051, 0.05042", \
            "0.08391, 0.07726, 0.06863, 0.06597, 0.06557, 0.06558", \
            "0.1183, 0.1105, 0.09685, 0.0906, 0.08874, 0.08827" \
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
            "0.04885, 0.05099, 0.05094, 0.05163, 0.0521, 0.05234", \
            "0.05256, 0.05134, 0.05142, 0.05211, 0.05244, 0.05277", \
            "0.05589, 0.05448, 0.05435, 0.05499, 0.05575, 0.05605", \
            "0.07034, 0.06846, 0.06778, 0.06821, 0.06881, 0.06918", \
            "0.0916, 0.08907, 0.08756, 0.08746, 0.08816, 0.0887" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03357, 0.03474, 0.03382, 0.03449, 0.03534, 0.03553", \
            "0.03746, 0.03495, 0.03422, 0.03493, 0.03519, 0.03547", \
            "0.04035, 0.03766, 0.0368, 0.03747, 0.03808, 0.0384", \
            "0.05417, 0.05118, 0.04982, 0.05028, 0.05093, 0.05131", \
            "0.07476, 0.0713, 0.06915, 0.06904, 0.06971, 0.07033" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03729, 0.03794, 0.03817, 0.03896, 0.03948, 0.03974", \
            "0.03877, 0.03757, 0.03778, 0.0386, 0.03893, 0.03919", \
            "0.04312, 0.04102, 0.04028, 0.04073, 0.04141, 0.04173", \
            "0.06357, 0.05954, 0.0559, 0.055, 0.05506, 0.05528", \
            "0.09134, 0.08626, 0.07964, 0.07696, 0.07632, 0.0763" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04101, 0.04181, 0.04114, 0.0419, 0.0423, 0.04192", \
            "0.04394, 0.04145, 0.04079, 0.0416, 0.04178, 0.04176", \
            "0.0482, 0.04497, 0.04337, 0.04381, 0.0443, 0.04441", \
            "0.06904, 0.06422, 0.05922, 0.05813, 0.05825, 0.05844", \
            "0.09652, 0.09093, 0.083, 0.07982, 0.07922, 0.0793" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005401;
      rise_capacitance : 0.005401;
      rise_capacitance_range (0.0054, 0.005401);
      fall_capacitance : 0.005401;
      fall_capacitance_range (0.005401, 0.005401);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001839");
        }
        fall_power (scalar) {
          values ("0.009747");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005479;
      rise_capacitance : 0.005478;
      rise_capacitance_range (0.005415, 0.005541);
      fall_capacitance : 0.005479;
      fall_capacitance_range (0.005416, 0.005541);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0008116");
        }
        fall_power (scalar) {
          values ("0.008687");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01172;
      rise_capacitance : 0.01172;
      rise_capacitance_range (0.009874, 0.01357);
      fall_capacitance : 0.01172;
      fall_capacitance_range (0.009874, 0.01357);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002893");
        }
        fall_power (scalar) {
          values ("0.01762");
        }
      }
    }
  }
}
