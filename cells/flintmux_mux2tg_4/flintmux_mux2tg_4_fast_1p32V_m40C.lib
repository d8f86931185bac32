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
            "0.06613, 0.07584, 0.1039, 0.1743, 0.3314, 0.5936", \
            "0.09832, 0.1081, 0.1361, 0.2065, 0.3623, 0.6241", \
            "0.1621, 0.1751, 0.2052, 0.2754, 0.433, 0.6947", \
            "0.2688, 0.2882, 0.3324, 0.407, 0.5636, 0.8246", \
            "0.3428, 0.3657, 0.4214, 0.5089, 0.6686, 0.9309" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01392, 0.02276, 0.05904, 0.1608, 0.3913, 0.7755", \
            "0.01452, 0.02323, 0.05921, 0.161, 0.3915, 0.7756", \
            "0.02472, 0.03277, 0.06339, 0.1619, 0.3917, 0.7756", \
            "0.05027, 0.06114, 0.08965, 0.1723, 0.3947, 0.7772", \
            "0.07266, 0.0851, 0.1193, 0.1941, 0.4053, 0.7826" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07143, 0.08103, 0.1064, 0.166, 0.2977, 0.5183", \
            "0.101, 0.1106, 0.136, 0.1956, 0.3266, 0.5458", \
            "0.163, 0.175, 0.2029, 0.2631, 0.3954, 0.6144", \
            "0.2666, 0.2841, 0.3236, 0.3894, 0.5212, 0.74", \
            "0.3373, 0.3583, 0.4081, 0.4856, 0.6221, 0.8424" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01403, 0.02175, 0.05033, 0.1302, 0.313, 0.618", \
            "0.01436, 0.02208, 0.05046, 0.1303, 0.3136, 0.6183", \
            "0.02369, 0.03073, 0.05558, 0.132, 0.3138, 0.6182", \
            "0.0485, 0.05709, 0.08017, 0.1447, 0.3184, 0.6209", \
            "0.07071, 0.08068, 0.1076, 0.1669, 0.3309, 0.6276" \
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
            "0.06897, 0.07868, 0.1067, 0.1771, 0.3343, 0.5968", \
            "0.09946, 0.1092, 0.1372, 0.2077, 0.3635, 0.6253", \
            "0.1629, 0.1758, 0.206, 0.2762, 0.4337, 0.6955", \
            "0.2692, 0.2886, 0.3327, 0.4073, 0.5639, 0.825", \
            "0.343, 0.3658, 0.4216, 0.509, 0.6688, 0.9311" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01391, 0.02277, 0.05904, 0.1608, 0.3913, 0.7755", \
            "0.01448, 0.02323, 0.05923, 0.161, 0.3914, 0.7755", \
            "0.02464, 0.0327, 0.06335, 0.1618, 0.3917, 0.7756", \
            "0.05027, 0.0611, 0.08961, 0.1722, 0.3947, 0.7772", \
            "0.07267, 0.08505, 0.1193, 0.1941, 0.4053, 0.7826" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.06774, 0.07734, 0.1027, 0.1622, 0.2939, 0.5144", \
            "0.09922, 0.1088, 0.1342, 0.1938, 0.3248, 0.544", \
            "0.1615, 0.1736, 0.2015, 0.2618, 0.394, 0.613", \
            "0.2657, 0.2832, 0.3227, 0.3885, 0.5203, 0.7391", \
            "0.3366, 0.3576, 0.4074, 0.4849, 0.6213, 0.8417" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01398, 0.02172, 0.05031, 0.1302, 0.313, 0.6181", \
            "0.01438, 0.02209, 0.05054, 0.1304, 0.3136, 0.6183", \
            "0.0238, 0.03084, 0.05576, 0.1321, 0.3138, 0.6182", \
            "0.04852, 0.05711, 0.0802, 0.1447, 0.3185, 0.6209", \
            "0.07072, 0.08063, 0.1076, 0.1668, 0.331, 0.6277" \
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
            "0.09072, 0.1004, 0.1285, 0.1989, 0.3561, 0.6183", \
            "0.1216, 0.1313, 0.1595, 0.2305, 0.3886, 0.6504", \
            "0.1684, 0.1781, 0.2063, 0.2773, 0.4375, 0.6993", \
            "0.2518, 0.2616, 0.2898, 0.3606, 0.5192, 0.7811", \
            "0.3121, 0.3222, 0.3504, 0.4211, 0.5797, 0.8416" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01394, 0.02276, 0.05904, 0.1608, 0.3913, 0.7756", \
            "0.01385, 0.02281, 0.05908, 0.1609, 0.3916, 0.7756", \
            "0.01392, 0.02284, 0.05913, 0.1609, 0.3916, 0.7756", \
            "0.01453, 0.02328, 0.05924, 0.161, 0.3917, 0.7756", \
            "0.01543, 0.02398, 0.05951, 0.1611, 0.3917, 0.7757" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0969, 0.1065, 0.1319, 0.1914, 0.3233, 0.5453", \
            "0.127, 0.1366, 0.1621, 0.2221, 0.3547, 0.5738", \
            "0.1725, 0.1821, 0.2076, 0.2677, 0.4023, 0.6215", \
            "0.2492, 0.2589, 0.2844, 0.3444, 0.4781, 0.6973", \
            "0.302, 0.3118, 0.3374, 0.3973, 0.5304, 0.7497" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01408, 0.02176, 0.05033, 0.1302, 0.313, 0.6181", \
            "0.01403, 0.02182, 0.05037, 0.1303, 0.3136, 0.6182", \
            "0.01408, 0.02185, 0.05046, 0.1304, 0.3135, 0.6183", \
            "0.01451, 0.0222, 0.05058, 0.1303, 0.3135, 0.6181", \
            "0.01516, 0.02271, 0.05087, 0.1304, 0.3135, 0.6183" \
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
            "0.07633, 0.08604, 0.1141, 0.1844, 0.3415, 0.6041", \
            "0.1056, 0.1153, 0.1434, 0.2142, 0.372, 0.6339", \
            "0.1549, 0.1651, 0.1934, 0.2641, 0.4228, 0.6846", \
            "0.2414, 0.2536, 0.2833, 0.3538, 0.5116, 0.7734", \
            "0.3019, 0.3159, 0.3479, 0.4183, 0.5759, 0.8376" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01386, 0.02271, 0.05903, 0.1608, 0.3913, 0.7756", \
            "0.01392, 0.02284, 0.05912, 0.1608, 0.3916, 0.7756", \
            "0.01591, 0.0244, 0.05959, 0.161, 0.3914, 0.7755", \
            "0.02181, 0.03004, 0.0622, 0.1616, 0.3916, 0.7755", \
            "0.02708, 0.03591, 0.0658, 0.1625, 0.3919, 0.7757" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07437, 0.08398, 0.1094, 0.1688, 0.3006, 0.5207", \
            "0.1037, 0.1133, 0.1387, 0.1987, 0.3314, 0.5507", \
            "0.1532, 0.1631, 0.1887, 0.2486, 0.3818, 0.6011", \
            "0.246, 0.2574, 0.2846, 0.3448, 0.4772, 0.6963", \
            "0.3139, 0.3268, 0.3562, 0.417, 0.549, 0.768" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01402, 0.02171, 0.0503, 0.1302, 0.313, 0.6181", \
            "0.01404, 0.02182, 0.05045, 0.1303, 0.3135, 0.6181", \
            "0.01535, 0.02289, 0.05094, 0.1303, 0.3133, 0.6182", \
            "0.02093, 0.02807, 0.05405, 0.1315, 0.3136, 0.6181", \
            "0.02628, 0.03363, 0.05806, 0.1331, 0.3141, 0.6184" \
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
            "0.09072, 0.1004, 0.1285, 0.1989, 0.3561, 0.6183", \
            "0.1216, 0.1313, 0.1595, 0.2305, 0.3886, 0.6504", \
            "0.1684, 0.1781, 0.2063, 0.2773, 0.4375, 0.6993", \
            "0.2518, 0.2616, 0.2898, 0.3606, 0.5192, 0.7811", \
            "0.3121, 0.3222, 0.3504, 0.4211, 0.5797, 0.8416" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01394, 0.02276, 0.05904, 0.1608, 0.3913, 0.7756", \
            "0.01392, 0.02284, 0.05912, 0.1609, 0.3916, 0.7756", \
            "0.01591, 0.0244, 0.05959, 0.161, 0.3916, 0.7756", \
            "0.02181, 0.03004, 0.0622, 0.1616, 0.3917, 0.7756", \
            "0.02708, 0.03591, 0.0658, 0.1625, 0.3919, 0.7757" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0969, 0.1065, 0.1319, 0.1914, 0.3233, 0.5453", \
            "0.127, 0.1366, 0.1621, 0.2221, 0.3547, 0.5738", \
            "0.1725, 0.1821, 0.2076, 0.2677, 0.4023, 0.6215", \
            "0.2492, 0.2589, 0.2846, 0.3448, 0.4781, 0.6973", \
            "0.3139, 0.3268, 0.3562, 0.417, 0.549, 0.768" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01408, 0.02176, 0.05033, 0.1302, 0.313, 0.6181", \
            "0.01404, 0.02182, 0.05045, 0.1303, 0.3136, 0.6182", \
            "0.01535, 0.02289, 0.05094, 0.1304, 0.3135, 0.6183", \
            "0.02093, 0.02807, 0.05405, 0.1315, 0.3136, 0.6181", \
            "0.02628, 0.03363, 0.05806, 0.1331, 0.3141, 0.6184" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01484, 0.01554, 0.01688, 0.01769, 0.01833, 0.01809", \
            "0.0151, 0.0155, 0.01654, 0.01718, 0.01776, 0.01788", \
            "0.0204, 0.01967, 0.01973, 0.02041, 0.02133, 0.02164", \
            "0.04585, 0.04219, 0.03946, 0.03865, 0.03875, 0.039", \
            "0.07898, 0.07342, 0.06757, 0.06496, 0.06412, 0.064" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03657, 0.03747, 0.03892, 0.03961, 0.03948, 0.03762", \
            "0.03681, 0.03742, 0.03871, 0.03933, 0.03925, 0.03877", \
            "0.04184, 0.04113, 0.04156, 0.04249, 0.04324, 0.04309", \
            "0.06697, 0.06315, 0.06055, 0.06024, 0.06068, 0.06089", \
            "0.1001, 0.09445, 0.08841, 0.08636, 0.08605, 0.08618" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01828, 0.01898, 0.02032, 0.02114, 0.02159, 0.02174", \
            "0.01856, 0.01898, 0.02004, 0.02063, 0.0212, 0.02132", \
            "0.02387, 0.02316, 0.02322, 0.0239, 0.02484, 0.02516", \
            "0.04934, 0.04568, 0.04295, 0.04215, 0.04225, 0.04251", \
            "0.08248, 0.07692, 0.07106, 0.06845, 0.06761, 0.06749" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0331, 0.03403, 0.03549, 0.03612, 0.03604, 0.03434", \
            "0.0333, 0.0339, 0.03519, 0.03584, 0.03581, 0.03531", \
            "0.03834, 0.03762, 0.03804, 0.03896, 0.03969, 0.03955", \
            "0.06347, 0.05965, 0.05705, 0.05673, 0.05718, 0.05738", \
            "0.09657, 0.09095, 0.08491, 0.08286, 0.08253, 0.08268" \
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
            "0.01772, 0.01842, 0.01975, 0.02047, 0.02094, 0.02107", \
            "0.01755, 0.01826, 0.01958, 0.02022, 0.02094, 0.02105", \
            "0.01898, 0.01966, 0.02097, 0.02194, 0.02176, 0.0218", \
            "0.02756, 0.0281, 0.02931, 0.03019, 0.02985, 0.02999", \
            "0.04021, 0.04059, 0.0417, 0.04264, 0.04278, 0.04293" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04626, 0.04714, 0.04858, 0.04924, 0.04939, 0.04963", \
            "0.04628, 0.04716, 0.0486, 0.0494, 0.04805, 0.04767", \
            "0.0479, 0.04874, 0.05019, 0.05099, 0.05105, 0.05068", \
            "0.05665, 0.05735, 0.05874, 0.05972, 0.06, 0.05917", \
            "0.06935, 0.06989, 0.07121, 0.07224, 0.07179, 0.07197" \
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
            "0.0291, 0.02984, 0.03121, 0.0319, 0.03195, 0.0321", \
            "0.02886, 0.02953, 0.03083, 0.03136, 0.03212, 0.03222", \
            "0.03089, 0.03122, 0.03231, 0.03303, 0.03421, 0.03434", \
            "0.04199, 0.04165, 0.04216, 0.04307, 0.04341, 0.04354", \
            "0.05771, 0.0568, 0.05682, 0.05758, 0.05796, 0.05837" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03095, 0.0319, 0.03337, 0.03403, 0.03441, 0.03312", \
            "0.03053, 0.03138, 0.03282, 0.03319, 0.0335, 0.0336", \
            "0.03234, 0.03286, 0.03418, 0.03509, 0.03467, 0.03477", \
            "0.0433, 0.04302, 0.04382, 0.04481, 0.04539, 0.0456", \
            "0.05901, 0.05802, 0.05828, 0.05921, 0.06, 0.06028" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02341, 0.02413, 0.02548, 0.02619, 0.02644, 0.02659", \
            "0.02321, 0.02389, 0.02521, 0.02579, 0.02653, 0.02663", \
            "0.02493, 0.02544, 0.02664, 0.02748, 0.02799, 0.02807", \
            "0.03478, 0.03487, 0.03573, 0.03663, 0.03663, 0.03676", \
            "0.04896, 0.0487, 0.04926, 0.05011, 0.05037, 0.05065" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0386, 0.03952, 0.04098, 0.04163, 0.0419, 0.04138", \
            "0.0384, 0.03927, 0.04071, 0.0413, 0.04078, 0.04063", \
            "0.04012, 0.0408, 0.04219, 0.04304, 0.04286, 0.04272", \
            "0.04998, 0.05018, 0.05128, 0.05227, 0.0527, 0.05238", \
            "0.06418, 0.06396, 0.06475, 0.06573, 0.06589, 0.06613" \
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
