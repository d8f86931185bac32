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
    area : 25.4016;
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
      max_capacitance : 0.6;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.06613, 0.07584, 0.1039, 0.1743, 0.3314", \
            "0.09832, 0.1081, 0.1361, 0.2065, 0.3623", \
            "0.1621, 0.1751, 0.2052, 0.2754, 0.433", \
            "0.2688, 0.2882, 0.3324, 0.407, 0.5636", \
            "0.3428, 0.3657, 0.4214, 0.5089, 0.6686" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01392, 0.02276, 0.05904, 0.1608, 0.3913", \
            "0.01452, 0.02323, 0.05921, 0.161, 0.3915", \
            "0.02472, 0.03277, 0.06339, 0.1619, 0.3917", \
            "0.05027, 0.06114, 0.08965, 0.1723, 0.3947", \
            "0.07266, 0.0851, 0.1193, 0.1941, 0.4053" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.07143, 0.08103, 0.1064, 0.166, 0.2977", \
            "0.101, 0.1106, 0.136, 0.1956, 0.3266", \
            "0.163, 0.175, 0.2029, 0.2631, 0.3954", \
            "0.2666, 0.2841, 0.3236, 0.3894, 0.5212", \
            "0.3373, 0.3583, 0.4081, 0.4856, 0.6221" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01403, 0.02175, 0.05033, 0.1302, 0.313", \
            "0.01436, 0.02208, 0.05046, 0.1303, 0.3136", \
            "0.02369, 0.03073, 0.05558, 0.132, 0.3138", \
            "0.0485, 0.05709, 0.08017, 0.1447, 0.3184", \
            "0.07071, 0.08068, 0.1076, 0.1669, 0.3309" \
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
            "0.06897, 0.07868, 0.1067, 0.1771, 0.3343", \
            "0.09946, 0.1092, 0.1372, 0.2077, 0.3635", \
            "0.1629, 0.1758, 0.206, 0.2762, 0.4337", \
            "0.2692, 0.2886, 0.3327, 0.4073, 0.5639", \
            "0.343, 0.3658, 0.4216, 0.509, 0.6688" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01391, 0.02277, 0.05904, 0.1608, 0.3913", \
            "0.01448, 0.02323, 0.05923, 0.161, 0.3914", \
            "0.02464, 0.0327, 0.06335, 0.1618, 0.3917", \
            "0.05027, 0.0611, 0.08961, 0.1722, 0.3947", \
            "0.07267, 0.08505, 0.1193, 0.1941, 0.4053" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.06774, 0.07734, 0.1027, 0.1622, 0.2939", \
            "0.09922, 0.1088, 0.1342, 0.1938, 0.3248", \
            "0.1615, 0.1736, 0.2015, 0.2618, 0.394", \
            "0.2657, 0.2832, 0.3227, 0.3885, 0.5203", \
            "0.3366, 0.3576, 0.4074, 0.4849, 0.6213" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01398, 0.02172, 0.05031, 0.1302, 0.313", \
            "0.01438, 0.02209, 0.05054, 0.1304, 0.3136", \
            "0.0238, 0.03084, 0.05576, 0.1321, 0.3138", \
            "0.04852, 0.05711, 0.0802, 0.1447, 0.3185", \
            "0.07072, 0.08063, 0.1076, 0.1668, 0.331" \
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
            "0.09072, 0.1004, 0.1285, 0.1989, 0.3561", \
            "0.1216, 0.1313, 0.1595, 0.2305, 0.3886", \
            "0.1684, 0.1781, 0.2063, 0.2773, 0.4375", \
            "0.2518, 0.2616, 0.2898, 0.3606, 0.5192", \
            "0.3121, 0.3222, 0.3504, 0.4211, 0.5797" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01394, 0.02276, 0.05904, 0.1608, 0.3913", \
            "0.01385, 0.02281, 0.05908, 0.1609, 0.3916", \
            "0.01392, 0.02284, 0.05913, 0.1609, 0.3916", \
            "0.01453, 0.02328, 0.05924, 0.161, 0.3917", \
            "0.01543, 0.02398, 0.05951, 0.1611, 0.3917" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.0969, 0.1065, 0.1319, 0.1914, 0.3233", \
            "0.127, 0.1366, 0.1621, 0.2221, 0.3547", \
            "0.1725, 0.1821, 0.2076, 0.2677, 0.4023", \
            "0.2492, 0.2589, 0.2844, 0.3444, 0.4781", \
            "0.302, 0.3118, 0.3374, 0.3973, 0.5304" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01408, 0.02176, 0.05033, 0.1302, 0.313", \
            "0.01403, 0.02182, 0.05037, 0.1303, 0.3136", \
            "0.01408, 0.02185, 0.05046, 0.1304, 0.3135", \
            "0.01451, 0.0222, 0.05058, 0.1303, 0.3135", \
            "0.01516, 0.02271, 0.05087, 0.1304, 0.3135" \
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
            "0.07633, 0.08604, 0.1141, 0.1844, 0.3415", \
            "0.1056, 0.1153, 0.1434, 0.2142, 0.372", \
            "0.1549, 0.1651, 0.1934, 0.2641, 0.4228", \
            "0.2414, 0.2536, 0.2833, 0.3538, 0.5116", \
            "0.3019, 0.3159, 0.3479, 0.4183, 0.5759" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01386, 0.02271, 0.05903, 0.1608, 0.3913", \
            "0.01392, 0.02284, 0.05912, 0.1608, 0.3916", \
            "0.01591, 0.0244, 0.05959, 0.161, 0.3914", \
            "0.02181, 0.03004, 0.0622, 0.1616, 0.3916", \
            "0.02708, 0.03591, 0.0658, 0.1625, 0.3919" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.07437, 0.08398, 0.1094, 0.1688, 0.3006", \
            "0.1037, 0.1133, 0.1387, 0.1987, 0.3314", \
            "0.1532, 0.1631, 0.1887, 0.2486, 0.3818", \
            "0.246, 0.2574, 0.2846, 0.3448, 0.4772", \
            "0.3139, 0.3268, 0.3562, 0.417, 0.549" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01402, 0.02171, 0.0503, 0.1302, 0.313", \
            "0.01404, 0.02182, 0.05045, 0.1303, 0.3135", \
            "0.01535, 0.02289, 0.05094, 0.1303, 0.3133", \
            "0.02093, 0.02807, 0.05405, 0.1315, 0.3136", \
            "0.02628, 0.03363, 0.05806, 0.1331, 0.3141" \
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
            "0.09072, 0.1004, 0.1285, 0.1989, 0.3561", \
            "0.1216, 0.1313, 0.1595, 0.2305, 0.3886", \
            "0.1684, 0.1781, 0.2063, 0.2773, 0.4375", \
            "0.2518, 0.2616, 0.2898, 0.3606, 0.5192", \
            "0.3121, 0.3222, 0.3504, 0.4211, 0.5797" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01394, 0.02276, 0.05904, 0.1608, 0.3913", \
            "0.01392, 0.02284, 0.05912, 0.1609, 0.3916", \
            "0.01591, 0.0244, 0.05959, 0.161, 0.3916", \
            "0.02181, 0.03004, 0.0622, 0.1616, 0.3917", \
            "0.02708, 0.03591, 0.0658, 0.1625, 0.3919" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.0969, 0.1065, 0.1319, 0.1914, 0.3233", \
            "0.127, 0.1366, 0.1621, 0.2221, 0.3547", \
            "0.1725, 0.1821, 0.2076, 0.2677, 0.4023", \
            "0.2492, 0.2589, 0.2846, 0.3448, 0.4781", \
            "0.3139, 0.3268, 0.3562, 0.417, 0.549" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01408, 0.02176, 0.05033, 0.1302, 0.313", \
            "0.01404, 0.02182, 0.05045, 0.1303, 0.3136", \
            "0.01535, 0.02289, 0.05094, 0.1304, 0.3135", \
            "0.02093, 0.02807, 0.05405, 0.1315, 0.3136", \
            "0.02628, 0.03363, 0.05806, 0.1331, 0.3141" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01467, 0.01559, 0.01688, 0.0177, 0.01834", \
            "0.01509, 0.01552, 0.01631, 0.01718, 0.01776", \
            "0.0204, 0.01967, 0.01973, 0.02041, 0.02133", \
            "0.04585, 0.04219, 0.03946, 0.03865, 0.03875", \
            "0.07898, 0.07342, 0.06757, 0.06496, 0.06412" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03656, 0.03744, 0.03894, 0.03958, 0.03988", \
            "0.03681, 0.03738, 0.03882, 0.03934, 0.03919", \
            "0.04184, 0.04113, 0.04156, 0.04249, 0.04332", \
            "0.06697, 0.06315, 0.06055, 0.06024, 0.06068", \
            "0.1001, 0.09445, 0.08841, 0.08635, 0.08605" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01845, 0.01905, 0.02032, 0.02113, 0.0216", \
            "0.01855, 0.01885, 0.01977, 0.02063, 0.0212", \
            "0.02387, 0.02316, 0.02322, 0.0239, 0.02484", \
            "0.04934, 0.04568, 0.04295, 0.04215, 0.04225", \
            "0.08248, 0.07692, 0.07106, 0.06845, 0.06761" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03307, 0.034, 0.03547, 0.03598, 0.03854", \
            "0.03327, 0.03383, 0.03531, 0.03585, 0.03548", \
            "0.03834, 0.03762, 0.03804, 0.03896, 0.03977", \
            "0.06346, 0.05965, 0.05704, 0.05673, 0.05718", \
            "0.09657, 0.09095, 0.08491, 0.08286, 0.08253" \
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
            "0.01752, 0.01842, 0.01976, 0.02047, 0.02094", \
            "0.01753, 0.01825, 0.01933, 0.02022, 0.02094", \
            "0.01898, 0.01965, 0.02097, 0.02194, 0.02176", \
            "0.02756, 0.0281, 0.02931, 0.03019, 0.02985", \
            "0.04021, 0.0406, 0.0417, 0.04264, 0.04282" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04649, 0.04714, 0.0485, 0.0491, 0.0499", \
            "0.04627, 0.04715, 0.04893, 0.04941, 0.04949", \
            "0.04789, 0.04875, 0.05019, 0.051, 0.05092", \
            "0.05662, 0.05735, 0.05873, 0.05972, 0.05995", \
            "0.06933, 0.06989, 0.07122, 0.07223, 0.07184" \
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
            "0.02938, 0.0299, 0.03132, 0.03207, 0.03215", \
            "0.02893, 0.02954, 0.03024, 0.03136, 0.03275", \
            "0.03089, 0.03121, 0.03231, 0.03303, 0.03413", \
            "0.04199, 0.04161, 0.04215, 0.04306, 0.04344", \
            "0.0577, 0.05679, 0.05682, 0.05756, 0.058" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03076, 0.0319, 0.03333, 0.03403, 0.03441", \
            "0.03053, 0.03138, 0.03303, 0.03319, 0.0335", \
            "0.03234, 0.03286, 0.03418, 0.03509, 0.03467", \
            "0.0433, 0.04302, 0.04381, 0.04481, 0.04539", \
            "0.05901, 0.05802, 0.05829, 0.05922, 0.06005" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02345, 0.02416, 0.02554, 0.02627, 0.02654", \
            "0.02323, 0.0239, 0.02479, 0.02579, 0.02685", \
            "0.02494, 0.02543, 0.02664, 0.02748, 0.02794", \
            "0.03478, 0.03486, 0.03573, 0.03662, 0.03664", \
            "0.04896, 0.04869, 0.04926, 0.0501, 0.05041" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03863, 0.03952, 0.04091, 0.04157, 0.04216", \
            "0.0384, 0.03927, 0.04098, 0.0413, 0.0415", \
            "0.04012, 0.04081, 0.04218, 0.04304, 0.0428", \
            "0.04996, 0.05018, 0.05127, 0.05227, 0.05267", \
            "0.06417, 0.06395, 0.06475, 0.06572, 0.06594" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007516;
      rise_capacitance : 0.007516;
      rise_capacitance_range (0.002187, 0.01285);
      fall_capacitance : 0.007516;
      fall_capacitance_range (0.002187, 0.01284);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006807");
        }
        fall_power (scalar) {
          values ("0.0006806");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007483;
      rise_capacitance : 0.007483;
      rise_capacitance_range (0.002213, 0.01275);
      fall_capacitance : 0.007483;
      fall_capacitance_range (0.002213, 0.01275);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001985");
        }
        fall_power (scalar) {
          values ("0.001985");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006857;
      rise_capacitance : 0.006856;
      rise_capacitance_range (0.005641, 0.008067);
      fall_capacitance : 0.006857;
      fall_capacitance_range (0.005642, 0.008068);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0016");
        }
        fall_power (scalar) {
          values ("0.01196");
        }
      }
    }
  }
}
