/* flintmux_tinv_16_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_16_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_tinv_16_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_tinv_16_fast_1p32V_m40C;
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
  cell (flintmux_tinv_16) {
    area : 30.8448;
    cell_footprint : "tinv";
    cell_leakage_power : 476.5;
    leakage_power () {
      value : 1139;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 232;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 346;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 189.5;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.016;
      three_state : "TE_B";
      max_capacitance : 4.8;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04319, 0.06597, 0.134, 0.3084, 0.7002, 1.353", \
            "0.07471, 0.1091, 0.193, 0.3728, 0.7652, 1.418", \
            "0.1027, 0.1518, 0.2689, 0.4797, 0.8822, 1.536", \
            "0.1519, 0.2381, 0.442, 0.784, 1.308, 2.019", \
            "0.1827, 0.2976, 0.573, 1.035, 1.72, 2.565" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01977, 0.04425, 0.1368, 0.3915, 0.9663, 1.924", \
            "0.04022, 0.06913, 0.1579, 0.4024, 0.9736, 1.931", \
            "0.06953, 0.1049, 0.206, 0.4378, 0.9848, 1.933", \
            "0.1617, 0.2202, 0.372, 0.6489, 1.165, 2.038", \
            "0.2562, 0.3362, 0.5374, 0.8878, 1.458, 2.309" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03939, 0.05895, 0.1138, 0.2474, 0.5464, 1.044", \
            "0.07019, 0.1003, 0.173, 0.317, 0.618, 1.116", \
            "0.1022, 0.1475, 0.2497, 0.4283, 0.7483, 1.25", \
            "0.1572, 0.2402, 0.4259, 0.7255, 1.175, 1.76", \
            "0.1937, 0.3054, 0.5626, 0.9749, 1.574, 2.297" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01872, 0.03704, 0.1036, 0.2858, 0.7007, 1.393", \
            "0.03985, 0.06177, 0.1304, 0.3037, 0.711, 1.402", \
            "0.07173, 0.09819, 0.1762, 0.348, 0.7337, 1.408", \
            "0.1659, 0.2156, 0.3333, 0.5506, 0.9413, 1.565", \
            "0.2608, 0.3325, 0.4964, 0.772, 1.221, 1.861" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05333, 0.07197, 0.1374, 0.3122, 0.704, 1.355", \
            "0.07815, 0.09701, 0.1629, 0.3386, 0.7293, 1.381", \
            "0.1107, 0.1299, 0.1957, 0.3701, 0.7608, 1.412", \
            "0.1641, 0.1852, 0.2509, 0.4251, 0.8157, 1.467", \
            "0.1978, 0.2215, 0.2875, 0.4614, 0.8519, 1.503" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01458, 0.03865, 0.1338, 0.3893, 0.9643, 1.922", \
            "0.01492, 0.03881, 0.134, 0.3895, 0.9643, 1.922", \
            "0.01616, 0.03933, 0.1339, 0.3894, 0.9642, 1.922", \
            "0.02079, 0.04171, 0.1344, 0.3896, 0.9641, 1.922", \
            "0.0258, 0.04511, 0.1352, 0.3897, 0.9642, 1.922" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04001, 0.05615, 0.1069, 0.24, 0.5391, 1.036", \
            "0.06517, 0.08354, 0.1351, 0.2683, 0.5669, 1.064", \
            "0.08852, 0.1115, 0.165, 0.2983, 0.5964, 1.094", \
            "0.09858, 0.1348, 0.1998, 0.3348, 0.6332, 1.13", \
            "0.06985, 0.1185, 0.1992, 0.341, 0.6439, 1.142" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01342, 0.03083, 0.09845, 0.2828, 0.6981, 1.39", \
            "0.0182, 0.03432, 0.09986, 0.2836, 0.6982, 1.39", \
            "0.0276, 0.04229, 0.1031, 0.2848, 0.6986, 1.39", \
            "0.05234, 0.06774, 0.1189, 0.2912, 0.7017, 1.392", \
            "0.07653, 0.09411, 0.1423, 0.3054, 0.7109, 1.396" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03642, 0.03642, 0.03642, 0.03642, 0.03642, 0.03642", \
            "0.06684, 0.06684, 0.06684, 0.06684, 0.06684, 0.06684", \
            "0.1098, 0.1098, 0.1098, 0.1098, 0.1098, 0.1098", \
            "0.2122, 0.2122, 0.2122, 0.2122, 0.2122, 0.2122", \
            "0.313, 0.313, 0.313, 0.313, 0.313, 0.313" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0207, 0.0207, 0.0207, 0.0207, 0.0207, 0.0207", \
            "0.04644, 0.04644, 0.04644, 0.04644, 0.04644, 0.04644", \
            "0.09492, 0.09492, 0.09492, 0.09492, 0.09492, 0.09492", \
            "0.2368, 0.2368, 0.2368, 0.2368, 0.2368, 0.2368", \
            "0.3949, 0.3949, 0.3949, 0.3949, 0.3949, 0.3949" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0609, 0.0609, 0.0609, 0.0609, 0.0609, 0.0609", \
            "0.08332, 0.08332, 0.08332, 0.08332, 0.08332, 0.08332", \
            "0.1165, 0.1165, 0.1165, 0.1165, 0.1165, 0.1165", \
            "0.18, 0.18, 0.18, 0.18, 0.18, 0.18", \
            "0.2269, 0.2269, 0.2269, 0.2269, 0.2269, 0.2269" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02713, 0.02713, 0.02713, 0.02713, 0.02713, 0.02713", \
            "0.02922, 0.02922, 0.02922, 0.02922, 0.02922, 0.02922", \
            "0.03639, 0.03639, 0.03639, 0.03639, 0.03639, 0.03639", \
            "0.05936, 0.05936, 0.05936, 0.05936, 0.05936, 0.05936", \
            "0.08101, 0.08101, 0.08101, 0.08101, 0.08101, 0.08101" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05086, 0.05156, 0.05342, 0.05438, 0.05388, 0.05468", \
            "0.05846, 0.05301, 0.05256, 0.05376, 0.05381, 0.05406", \
            "0.0777, 0.06577, 0.05759, 0.05496, 0.05447, 0.05449", \
            "0.1548, 0.1347, 0.1043, 0.0817, 0.06833, 0.06212", \
            "0.2556, 0.2312, 0.1849, 0.1388, 0.1047, 0.08514" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "-0.02203, -0.02294, -0.02151, -0.02085, -0.02068, -0.02069", \
            "-0.01193, -0.0203, -0.02188, -0.02099, -0.0207, -0.0206", \
            "0.007575, -0.006233, -0.01684, -0.01967, -0.0204, -0.02058", \
            "0.08205, 0.06149, 0.02716, 0.003832, -0.008308, -0.01373", \
            "0.1798, 0.1552, 0.104, 0.05458, 0.0225, 0.005634" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06444, 0.06437, 0.06441, 0.06511, 0.06436, 0.06435", \
            "0.06531, 0.0653, 0.06555, 0.06634, 0.06638, 0.06639", \
            "0.07202, 0.07207, 0.07259, 0.07099, 0.071, 0.071", \
            "0.1027, 0.1026, 0.1024, 0.1017, 0.1017, 0.1018", \
            "0.1441, 0.1442, 0.1443, 0.144, 0.144, 0.144" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02281, 0.02285, 0.02287, 0.02305, 0.02298, 0.02323", \
            "0.02307, 0.02316, 0.0232, 0.02346, 0.02345, 0.02346", \
            "0.02823, 0.0283, 0.02834, 0.02879, 0.02895, 0.02895", \
            "0.05342, 0.05288, 0.05259, 0.05257, 0.0525, 0.05249", \
            "0.08848, 0.0873, 0.08631, 0.086, 0.08606, 0.08604" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.02436;
      rise_capacitance : 0.02434;
      rise_capacitance_range (0.005384, 0.0433);
      fall_capacitance : 0.02437;
      fall_capacitance_range (0.005382, 0.04336);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002007");
        }
        fall_power (scalar) {
          values ("0.002006");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01811;
      rise_capacitance : 0.0181;
      rise_capacitance_range (0.01575, 0.02045);
      fall_capacitance : 0.01812;
      fall_capacitance_range (0.01583, 0.02042);
    }
  }
}
