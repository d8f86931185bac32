/* flintmux_tinv_16_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_16_slow_1p08V_125C) {
  comment : "flintmux slow_1p08V_125C: post-layout, own ngspice characterization";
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (flintmux_tinv_16_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_tinv_16_slow_1p08V_125C;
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
    cell_leakage_power : 2841;
    leakage_power () {
      value : 2599;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 3246;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 3346;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 2172;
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
            "0.08267, 0.1316, 0.2949, 0.7257, 1.694, 3.308", \
            "0.1437, 0.2108, 0.386, 0.8182, 1.787, 3.401", \
            "0.2179, 0.3111, 0.5246, 0.9704, 1.941, 3.555", \
            "0.3673, 0.5206, 0.8711, 1.446, 2.465, 4.085", \
            "0.4778, 0.6889, 1.182, 1.951, 3.124, 4.797" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03655, 0.09496, 0.3237, 0.94, 2.327, 4.637", \
            "0.06451, 0.1254, 0.3414, 0.9518, 2.338, 4.649", \
            "0.1011, 0.1753, 0.3863, 0.9699, 2.347, 4.657", \
            "0.2181, 0.3178, 0.5807, 1.123, 2.405, 4.669", \
            "0.3614, 0.4853, 0.8249, 1.412, 2.617, 4.769" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.07564, 0.1173, 0.2452, 0.5764, 1.322, 2.564", \
            "0.1336, 0.1936, 0.3443, 0.6821, 1.429, 2.671", \
            "0.2094, 0.2917, 0.4836, 0.8504, 1.603, 2.846", \
            "0.3624, 0.5019, 0.815, 1.326, 2.173, 3.441", \
            "0.4736, 0.6706, 1.111, 1.8, 2.827, 4.203" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03374, 0.07654, 0.2395, 0.6825, 1.682, 3.347", \
            "0.06347, 0.1136, 0.2716, 0.7018, 1.698, 3.363", \
            "0.1026, 0.1621, 0.3294, 0.7392, 1.715, 3.375", \
            "0.2286, 0.3049, 0.5204, 0.9396, 1.84, 3.424", \
            "0.3748, 0.4749, 0.7486, 1.23, 2.127, 3.626" \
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
            "0.1169, 0.1599, 0.3145, 0.7275, 1.652, 3.194", \
            "0.1542, 0.1975, 0.3542, 0.765, 1.69, 3.231", \
            "0.229, 0.2725, 0.428, 0.839, 1.764, 3.305", \
            "0.3627, 0.4075, 0.5624, 0.973, 1.898, 3.439", \
            "0.456, 0.5034, 0.658, 1.068, 1.993, 3.534" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03337, 0.09213, 0.3223, 0.9387, 2.325, 4.637", \
            "0.03371, 0.09243, 0.3229, 0.9386, 2.325, 4.637", \
            "0.03476, 0.09264, 0.3224, 0.9387, 2.325, 4.637", \
            "0.04023, 0.0949, 0.3229, 0.9384, 2.325, 4.637", \
            "0.04748, 0.09859, 0.3235, 0.9385, 2.325, 4.636" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.08254, 0.1204, 0.2446, 0.5728, 1.309, 2.536", \
            "0.1302, 0.1702, 0.2948, 0.6221, 1.358, 2.585", \
            "0.2005, 0.2455, 0.3717, 0.6987, 1.435, 2.661", \
            "0.3106, 0.3741, 0.5084, 0.8345, 1.57, 2.796", \
            "0.3635, 0.4461, 0.5963, 0.9222, 1.656, 2.882" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03017, 0.07255, 0.2367, 0.6807, 1.68, 3.346", \
            "0.03538, 0.07573, 0.2376, 0.6808, 1.68, 3.346", \
            "0.04767, 0.08436, 0.2408, 0.6816, 1.68, 3.346", \
            "0.08657, 0.1188, 0.2549, 0.6868, 1.683, 3.347", \
            "0.1253, 0.1583, 0.2782, 0.6937, 1.686, 3.349" \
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
            "0.0649, 0.0649, 0.0649, 0.0649, 0.0649, 0.0649", \
            "0.1117, 0.1117, 0.1117, 0.1117, 0.1117, 0.1117", \
            "0.1844, 0.1844, 0.1844, 0.1844, 0.1844, 0.1844", \
            "0.3375, 0.3375, 0.3375, 0.3375, 0.3375, 0.3375", \
            "0.467, 0.467, 0.467, 0.467, 0.467, 0.467" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03533, 0.03533, 0.03533, 0.03533, 0.03533, 0.03533", \
            "0.06579, 0.06579, 0.06579, 0.06579, 0.06579, 0.06579", \
            "0.13, 0.13, 0.13, 0.13, 0.13, 0.13", \
            "0.3145, 0.3145, 0.3145, 0.3145, 0.3145, 0.3145", \
            "0.5037, 0.5037, 0.5037, 0.5037, 0.5037, 0.5037" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1233, 0.1233, 0.1233, 0.1233, 0.1233, 0.1233", \
            "0.1587, 0.1587, 0.1587, 0.1587, 0.1587, 0.1587", \
            "0.225, 0.225, 0.225, 0.225, 0.225, 0.225", \
            "0.357, 0.357, 0.357, 0.357, 0.357, 0.357", \
            "0.4552, 0.4552, 0.4552, 0.4552, 0.4552, 0.4552" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.056, 0.056, 0.056, 0.056, 0.056, 0.056", \
            "0.05762, 0.05762, 0.05762, 0.05762, 0.05762, 0.05762", \
            "0.06482, 0.06482, 0.06482, 0.06482, 0.06482, 0.06482", \
            "0.09735, 0.09735, 0.09735, 0.09735, 0.09735, 0.09735", \
            "0.1325, 0.1325, 0.1325, 0.1325, 0.1325, 0.1325" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03123, 0.0327, 0.03369, 0.0339, 0.03409, 0.0342", \
            "0.03134, 0.03173, 0.03302, 0.03368, 0.03399, 0.03405", \
            "0.03325, 0.03185, 0.03225, 0.03314, 0.03371, 0.03395", \
            "0.04444, 0.03817, 0.03446, 0.03339, 0.03346, 0.03371", \
            "0.05996, 0.04983, 0.04107, 0.03649, 0.03467, 0.0342" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "-0.01472, -0.01355, -0.01262, -0.01258, -0.01248, -0.01246", \
            "-0.01381, -0.01447, -0.01328, -0.0127, -0.01251, -0.01244", \
            "-0.01063, -0.01386, -0.0139, -0.01322, -0.01285, -0.0127", \
            "0.002417, -0.005446, -0.01079, -0.01246, -0.0127, -0.01267", \
            "0.01855, 0.007833, -0.003163, -0.008776, -0.01108, -0.01185" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04043, 0.04039, 0.0404, 0.03967, 0.03966, 0.03965", \
            "0.0399, 0.03988, 0.03977, 0.03952, 0.0395, 0.0395", \
            "0.04034, 0.04032, 0.03994, 0.03992, 0.03991, 0.03991", \
            "0.04409, 0.04411, 0.04393, 0.04392, 0.04392, 0.04391", \
            "0.04989, 0.04985, 0.04979, 0.04983, 0.04984, 0.04983" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01526, 0.01527, 0.01525, 0.01526, 0.01526, 0.01526", \
            "0.0145, 0.01453, 0.01452, 0.01453, 0.01453, 0.01453", \
            "0.01449, 0.01455, 0.01461, 0.01464, 0.01464, 0.01464", \
            "0.0171, 0.01714, 0.01717, 0.01718, 0.01718, 0.01718", \
            "0.02163, 0.02162, 0.02161, 0.02161, 0.02161, 0.02161" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0229;
      rise_capacitance : 0.02291;
      rise_capacitance_range (0.005654, 0.04016);
      fall_capacitance : 0.02289;
      fall_capacitance_range (0.005652, 0.04013);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001591");
        }
        fall_power (scalar) {
          values ("0.001588");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01666;
      rise_capacitance : 0.01666;
      rise_capacitance_range (0.01465, 0.01867);
      fall_capacitance : 0.01666;
      fall_capacitance_range (0.01466, 0.01865);
    }
  }
}
