/* flintmux_mux2ti_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_1_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_mux2ti_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_mux2ti_1_fast_1p32V_m40C;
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
  cell (flintmux_mux2ti_1) {
    area : 18.144;
    cell_footprint : "mux2ti";
    cell_leakage_power : 326.9;
    leakage_power () {
      value : 484;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 349.6;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 432.6;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 202.5;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 338.7;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 298.1;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 322.1;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 187.6;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.07533, 0.08673, 0.118, 0.1898, 0.3474, 0.6101", \
            "0.103, 0.1143, 0.1454, 0.2173, 0.3747, 0.6368", \
            "0.1615, 0.1749, 0.2081, 0.2809, 0.4391, 0.7013", \
            "0.2678, 0.287, 0.331, 0.4075, 0.5658, 0.8281", \
            "0.3445, 0.3674, 0.4224, 0.5094, 0.6709, 0.9348" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02245, 0.03177, 0.06664, 0.1658, 0.3956, 0.7795", \
            "0.02292, 0.03228, 0.06689, 0.1659, 0.3957, 0.7798", \
            "0.03403, 0.04245, 0.07313, 0.1683, 0.3961, 0.7796", \
            "0.05947, 0.06973, 0.09902, 0.1805, 0.4001, 0.7824", \
            "0.08107, 0.0933, 0.1281, 0.2032, 0.4119, 0.7882" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09266, 0.1047, 0.1353, 0.1992, 0.3324, 0.5522", \
            "0.1177, 0.1296, 0.1601, 0.2243, 0.3575, 0.5771", \
            "0.1777, 0.1912, 0.224, 0.2894, 0.4236, 0.6432", \
            "0.2877, 0.3058, 0.3478, 0.4199, 0.5562, 0.7768", \
            "0.3701, 0.3917, 0.4429, 0.5268, 0.6694, 0.8915" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02478, 0.03385, 0.06266, 0.139, 0.3183, 0.6228", \
            "0.02497, 0.03402, 0.06295, 0.1393, 0.3186, 0.6229", \
            "0.03474, 0.04311, 0.06986, 0.1431, 0.3197, 0.6229", \
            "0.05905, 0.0687, 0.09481, 0.1585, 0.3269, 0.6276", \
            "0.08065, 0.09187, 0.1219, 0.1827, 0.3414, 0.6342" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.07523, 0.08659, 0.1178, 0.1896, 0.3472, 0.61", \
            "0.1029, 0.1142, 0.1453, 0.2172, 0.3745, 0.6366", \
            "0.1614, 0.1748, 0.208, 0.2808, 0.4391, 0.7012", \
            "0.2678, 0.2869, 0.331, 0.4074, 0.5657, 0.828", \
            "0.3444, 0.3673, 0.4223, 0.5093, 0.6708, 0.9348" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02241, 0.03174, 0.06662, 0.1658, 0.3956, 0.7796", \
            "0.0229, 0.03226, 0.06687, 0.1659, 0.3957, 0.7798", \
            "0.03404, 0.04248, 0.07311, 0.1683, 0.3961, 0.7796", \
            "0.05949, 0.06975, 0.09903, 0.1805, 0.4001, 0.7824", \
            "0.0811, 0.09333, 0.1281, 0.2034, 0.4119, 0.7882" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09265, 0.1047, 0.1354, 0.1991, 0.3323, 0.5521", \
            "0.1177, 0.1296, 0.1602, 0.2243, 0.3576, 0.5771", \
            "0.1778, 0.1912, 0.224, 0.2894, 0.4237, 0.6433", \
            "0.2878, 0.3059, 0.3479, 0.42, 0.5563, 0.7768", \
            "0.3702, 0.3918, 0.443, 0.5268, 0.6695, 0.8916" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02482, 0.03388, 0.06267, 0.139, 0.3183, 0.6228", \
            "0.02499, 0.03404, 0.06297, 0.1393, 0.3187, 0.6229", \
            "0.03476, 0.0431, 0.06987, 0.1431, 0.3197, 0.6229", \
            "0.05903, 0.06864, 0.0948, 0.1585, 0.3269, 0.6276", \
            "0.08065, 0.09182, 0.1219, 0.1827, 0.3414, 0.6342" \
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
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.07637, 0.08774, 0.119, 0.1907, 0.3484, 0.6111", \
            "0.1007, 0.112, 0.1432, 0.2151, 0.3728, 0.6348", \
            "0.1512, 0.1643, 0.1975, 0.2704, 0.4289, 0.691", \
            "0.252, 0.27, 0.3123, 0.3893, 0.5482, 0.8107", \
            "0.3303, 0.3517, 0.4031, 0.4885, 0.6508, 0.9149" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02043, 0.03008, 0.06561, 0.1656, 0.3955, 0.7796", \
            "0.02068, 0.0303, 0.06577, 0.1657, 0.3958, 0.7798", \
            "0.0271, 0.03648, 0.06985, 0.1673, 0.3962, 0.7799", \
            "0.04601, 0.057, 0.08791, 0.1761, 0.3998, 0.782", \
            "0.06344, 0.07591, 0.1096, 0.1916, 0.4085, 0.7872" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09371, 0.1059, 0.1365, 0.1996, 0.3325, 0.5523", \
            "0.115, 0.127, 0.1576, 0.2212, 0.3545, 0.5741", \
            "0.1621, 0.1754, 0.2084, 0.2736, 0.4075, 0.6272", \
            "0.2575, 0.2748, 0.3156, 0.3869, 0.5228, 0.7432", \
            "0.3294, 0.3496, 0.3982, 0.4781, 0.6194, 0.8424" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02281, 0.03153, 0.0603, 0.1375, 0.318, 0.6228", \
            "0.02287, 0.03166, 0.06054, 0.1377, 0.3186, 0.6229", \
            "0.02877, 0.03753, 0.06541, 0.1406, 0.3193, 0.623", \
            "0.04635, 0.05595, 0.08312, 0.1526, 0.3251, 0.6268", \
            "0.06312, 0.07374, 0.103, 0.1697, 0.3373, 0.6337" \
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
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1097, 0.1213, 0.1524, 0.2243, 0.3829, 0.6461", \
            "0.1384, 0.1498, 0.1811, 0.2533, 0.4112, 0.6734", \
            "0.1841, 0.1955, 0.2268, 0.299, 0.4581, 0.7203", \
            "0.2643, 0.2762, 0.308, 0.3803, 0.5388, 0.8008", \
            "0.3198, 0.3324, 0.365, 0.4376, 0.596, 0.8582" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02062, 0.03023, 0.06573, 0.1656, 0.3955, 0.7797", \
            "0.02065, 0.03033, 0.06577, 0.1657, 0.3958, 0.7798", \
            "0.02097, 0.03056, 0.0659, 0.1656, 0.3958, 0.7798", \
            "0.02286, 0.0323, 0.06699, 0.1661, 0.3955, 0.7793", \
            "0.02556, 0.03491, 0.06859, 0.1667, 0.396, 0.7795" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1218, 0.1338, 0.1645, 0.2277, 0.3611, 0.5816", \
            "0.1503, 0.1623, 0.193, 0.2568, 0.3901, 0.6097", \
            "0.1962, 0.2082, 0.2388, 0.3021, 0.4364, 0.656", \
            "0.2843, 0.2965, 0.3275, 0.3912, 0.5247, 0.7441", \
            "0.3511, 0.3639, 0.3958, 0.4601, 0.5938, 0.8133" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02288, 0.0316, 0.06038, 0.1375, 0.3181, 0.6226", \
            "0.02292, 0.03168, 0.06057, 0.1378, 0.3185, 0.6228", \
            "0.02292, 0.03167, 0.06039, 0.1375, 0.3184, 0.6228", \
            "0.02425, 0.03293, 0.06144, 0.1381, 0.3179, 0.6221", \
            "0.02665, 0.03532, 0.06331, 0.139, 0.3187, 0.6226" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1097, 0.1213, 0.1524, 0.2243, 0.3829, 0.6461", \
            "0.1384, 0.1498, 0.1811, 0.2533, 0.4112, 0.6734", \
            "0.1841, 0.1955, 0.2268, 0.299, 0.4581, 0.7203", \
            "0.2643, 0.2762, 0.3123, 0.3893, 0.5482, 0.8107", \
            "0.3303, 0.3517, 0.4031, 0.4885, 0.6508, 0.9149" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02062, 0.03023, 0.06573, 0.1656, 0.3955, 0.7797", \
            "0.02068, 0.03033, 0.06577, 0.1657, 0.3958, 0.7798", \
            "0.0271, 0.03648, 0.06985, 0.1673, 0.3962, 0.7799", \
            "0.04601, 0.057, 0.08791, 0.1761, 0.3998, 0.782", \
            "0.06344, 0.07591, 0.1096, 0.1916, 0.4085, 0.7872" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1218, 0.1338, 0.1645, 0.2277, 0.3611, 0.5816", \
            "0.1503, 0.1623, 0.193, 0.2568, 0.3901, 0.6097", \
            "0.1962, 0.2082, 0.2388, 0.3021, 0.4364, 0.656", \
            "0.2843, 0.2965, 0.3275, 0.3912, 0.5247, 0.7441", \
            "0.3511, 0.3639, 0.3982, 0.4781, 0.6194, 0.8424" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02288, 0.0316, 0.06038, 0.1375, 0.3181, 0.6228", \
            "0.02292, 0.03168, 0.06057, 0.1378, 0.3186, 0.6229", \
            "0.02877, 0.03753, 0.06541, 0.1406, 0.3193, 0.623", \
            "0.04635, 0.05595, 0.08312, 0.1526, 0.3251, 0.6268", \
            "0.06312, 0.07374, 0.103, 0.1697, 0.3373, 0.6337" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.008248, 0.008459, 0.008933, 0.009242, 0.009416, 0.009459", \
            "0.007882, 0.007988, 0.008346, 0.008688, 0.008831, 0.0089", \
            "0.009135, 0.008995, 0.009048, 0.009319, 0.009689, 0.009828", \
            "0.01737, 0.01666, 0.01605, 0.01586, 0.01596, 0.01609", \
            "0.02947, 0.02832, 0.02702, 0.02636, 0.02616, 0.02618" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01923, 0.01946, 0.01991, 0.02024, 0.02037, 0.02013", \
            "0.01893, 0.01902, 0.01941, 0.01978, 0.01977, 0.01973", \
            "0.02046, 0.02025, 0.02033, 0.02065, 0.02102, 0.02105", \
            "0.02898, 0.02816, 0.02748, 0.02739, 0.02754, 0.02767", \
            "0.04113, 0.03988, 0.03842, 0.03785, 0.03778, 0.03786" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.007848, 0.008045, 0.008527, 0.00883, 0.009008, 0.009056", \
            "0.007475, 0.007579, 0.007932, 0.008272, 0.00843, 0.008495", \
            "0.008724, 0.008582, 0.008633, 0.008896, 0.00925, 0.009385", \
            "0.01695, 0.01624, 0.01563, 0.01544, 0.01553, 0.01566", \
            "0.02904, 0.0279, 0.02659, 0.02593, 0.02574, 0.02575" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01965, 0.01989, 0.02033, 0.02068, 0.02081, 0.02058", \
            "0.01935, 0.01945, 0.01984, 0.02022, 0.02019, 0.02016", \
            "0.02089, 0.02068, 0.02076, 0.02108, 0.02147, 0.0215", \
            "0.02942, 0.0286, 0.02792, 0.02783, 0.02798, 0.02811", \
            "0.04157, 0.04032, 0.03887, 0.0383, 0.03822, 0.0383" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.008444, 0.00864, 0.009092, 0.009447, 0.009466, 0.009872", \
            "0.007601, 0.00773, 0.008122, 0.008414, 0.00843, 0.008488", \
            "0.00965, 0.0096, 0.009752, 0.01009, 0.01035, 0.01047", \
            "0.02542, 0.02492, 0.02454, 0.02451, 0.02464, 0.02479", \
            "0.04914, 0.04824, 0.04734, 0.04694, 0.04693, 0.04701" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03513, 0.03542, 0.03582, 0.03608, 0.03635, 0.03568", \
            "0.03452, 0.03464, 0.03509, 0.03547, 0.03532, 0.03528", \
            "0.03701, 0.03692, 0.03713, 0.03752, 0.0377, 0.03774", \
            "0.05327, 0.05269, 0.05234, 0.05244, 0.05272, 0.05285", \
            "0.07711, 0.07613, 0.07519, 0.07494, 0.07505, 0.07521" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02868, 0.02903, 0.02934, 0.02965, 0.02999, 0.03013", \
            "0.02834, 0.02851, 0.02893, 0.02934, 0.02922, 0.02931", \
            "0.02978, 0.02991, 0.03033, 0.03065, 0.03087, 0.0309", \
            "0.03857, 0.03862, 0.03891, 0.03929, 0.03934, 0.03946", \
            "0.05157, 0.05156, 0.05175, 0.05209, 0.05237, 0.05242" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01679, 0.01704, 0.01748, 0.01785, 0.01793, 0.01834", \
            "0.0161, 0.01624, 0.01672, 0.01696, 0.01694, 0.01702", \
            "0.01721, 0.01733, 0.01777, 0.01817, 0.01834, 0.01842", \
            "0.02564, 0.02568, 0.02602, 0.02643, 0.02676, 0.02686", \
            "0.03849, 0.03845, 0.0387, 0.03908, 0.03944, 0.03955" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01856, 0.01884, 0.01921, 0.01955, 0.01973, 0.02", \
            "0.01797, 0.01812, 0.01852, 0.01887, 0.01883, 0.0189", \
            "0.01971, 0.01976, 0.02004, 0.02037, 0.02061, 0.02069", \
            "0.03199, 0.03177, 0.03173, 0.0319, 0.03199, 0.03212", \
            "0.05036, 0.0499, 0.04954, 0.04952, 0.04965, 0.04971" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02596, 0.02623, 0.02665, 0.02696, 0.02714, 0.02701", \
            "0.02531, 0.02544, 0.02591, 0.02622, 0.02613, 0.02615", \
            "0.02711, 0.02712, 0.02745, 0.02784, 0.02802, 0.02808", \
            "0.03945, 0.03919, 0.03918, 0.03943, 0.03974, 0.03985", \
            "0.0578, 0.05729, 0.05694, 0.05701, 0.05724, 0.05738" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00378;
      rise_capacitance : 0.003775;
      rise_capacitance_range (0.002856, 0.004672);
      fall_capacitance : 0.003784;
      fall_capacitance_range (0.002834, 0.004673);
      internal_power () {
        rise_power (scalar) {
          values ("-0.00189");
        }
        fall_power (scalar) {
          values ("0.002113");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003781;
      rise_capacitance : 0.003777;
      rise_capacitance_range (0.002855, 0.004676);
      fall_capacitance : 0.003786;
      fall_capacitance_range (0.002834, 0.004676);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002682");
        }
        fall_power (scalar) {
          values ("0.002899");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01118;
      rise_capacitance : 0.0112;
      rise_capacitance_range (0.01061, 0.0121);
      fall_capacitance : 0.01115;
      fall_capacitance_range (0.01054, 0.01204);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002526");
        }
        fall_power (scalar) {
          values ("0.01676");
        }
      }
    }
  }
}
