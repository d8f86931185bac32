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
            "0.08284, 0.1196, 0.2071, 0.3888, 0.7815, 1.435", \
            "0.1383, 0.1977, 0.3373, 0.5717, 0.9882, 1.646", \
            "0.2461, 0.364, 0.6183, 1.033, 1.641, 2.412", \
            "0.2594, 0.489, 0.8616, 1.431, 2.256, 3.23" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01977, 0.04425, 0.1368, 0.3915, 0.9663, 1.924", \
            "0.04823, 0.07726, 0.1657, 0.4082, 0.9781, 1.936", \
            "0.1327, 0.167, 0.2728, 0.5022, 1.037, 1.975", \
            "0.4729, 0.5008, 0.6371, 0.9296, 1.455, 2.308", \
            "0.931, 0.9502, 1.08, 1.427, 2.034, 2.895" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03939, 0.05895, 0.1138, 0.2474, 0.5464, 1.044", \
            "0.07635, 0.1086, 0.1853, 0.3326, 0.6346, 1.133", \
            "0.1355, 0.1908, 0.3156, 0.5207, 0.862, 1.373", \
            "0.2617, 0.3703, 0.609, 0.9843, 1.52, 2.177", \
            "0.3317, 0.5213, 0.8666, 1.394, 2.135, 2.992" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01872, 0.03704, 0.1036, 0.2858, 0.7007, 1.393", \
            "0.04724, 0.06982, 0.1394, 0.3116, 0.717, 1.407", \
            "0.1305, 0.1586, 0.2443, 0.4212, 0.8019, 1.466", \
            "0.4618, 0.4888, 0.602, 0.8377, 1.251, 1.88", \
            "0.907, 0.9283, 1.044, 1.326, 1.813, 2.486" \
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
            "0.07913, 0.09802, 0.1639, 0.3405, 0.7312, 1.383", \
            "0.1215, 0.1409, 0.2062, 0.379, 0.7697, 1.421", \
            "0.1971, 0.2191, 0.2846, 0.4573, 0.8478, 1.499", \
            "0.2203, 0.2454, 0.311, 0.4845, 0.8749, 1.526" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01458, 0.03865, 0.1338, 0.3893, 0.9643, 1.922", \
            "0.01496, 0.0388, 0.1339, 0.3894, 0.9643, 1.922", \
            "0.01661, 0.03945, 0.1339, 0.3894, 0.9642, 1.922", \
            "0.02298, 0.04272, 0.1346, 0.3896, 0.9642, 1.922", \
            "0.02918, 0.04686, 0.1354, 0.3899, 0.9643, 1.922" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04, 0.05615, 0.1069, 0.24, 0.5391, 1.036", \
            "0.0708, 0.09039, 0.1423, 0.2753, 0.5742, 1.072", \
            "0.1085, 0.1404, 0.2014, 0.3331, 0.6315, 1.129", \
            "0.04712, 0.0887, 0.1789, 0.3346, 0.6393, 1.135", \
            "-0.2779, -0.08443, 0.01018, 0.1826, 0.5101, 1.019" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01342, 0.03083, 0.09845, 0.2828, 0.6981, 1.39", \
            "0.0203, 0.03603, 0.1003, 0.2836, 0.6982, 1.39", \
            "0.03939, 0.05658, 0.1111, 0.2861, 0.699, 1.39", \
            "0.08827, 0.1165, 0.1773, 0.3304, 0.7169, 1.395", \
            "0.1331, 0.1722, 0.2501, 0.4061, 0.7822, 1.434" \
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
            "0.07472, 0.07472, 0.07472, 0.07472, 0.07472, 0.07472", \
            "0.161, 0.161, 0.161, 0.161, 0.161, 0.161", \
            "0.4361, 0.4361, 0.4361, 0.4361, 0.4361, 0.4361", \
            "0.7365, 0.7365, 0.7365, 0.7365, 0.7365, 0.7365" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0207, 0.0207, 0.0207, 0.0207, 0.0207, 0.0207", \
            "0.05398, 0.05398, 0.05398, 0.05398, 0.05398, 0.05398", \
            "0.1482, 0.1482, 0.1482, 0.1482, 0.1482, 0.1482", \
            "0.5051, 0.5051, 0.5051, 0.5051, 0.5051, 0.5051", \
            "0.9562, 0.9562, 0.9562, 0.9562, 0.9562, 0.9562" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0609, 0.0609, 0.0609, 0.0609, 0.0609, 0.0609", \
            "0.08495, 0.08495, 0.08495, 0.08495, 0.08495, 0.08495", \
            "0.1312, 0.1312, 0.1312, 0.1312, 0.1312, 0.1312", \
            "0.2394, 0.2394, 0.2394, 0.2394, 0.2394, 0.2394", \
            "0.3159, 0.3159, 0.3159, 0.3159, 0.3159, 0.3159" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02713, 0.02713, 0.02713, 0.02713, 0.02713, 0.02713", \
            "0.02977, 0.02977, 0.02977, 0.02977, 0.02977, 0.02977", \
            "0.04248, 0.04248, 0.04248, 0.04248, 0.04248, 0.04248", \
            "0.08387, 0.08387, 0.08387, 0.08387, 0.08387, 0.08387", \
            "0.1221, 0.1221, 0.1221, 0.1221, 0.1221, 0.1221" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05086, 0.05156, 0.05343, 0.05438, 0.05388, 0.05468", \
            "0.06199, 0.05416, 0.05286, 0.05363, 0.0541, 0.05431", \
            "0.1131, 0.08763, 0.065, 0.058, 0.0558, 0.05518", \
            "0.3407, 0.2971, 0.198, 0.1222, 0.08888, 0.07407", \
            "0.6488, 0.6, 0.4598, 0.2806, 0.1739, 0.1271" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "-0.02203, -0.02294, -0.02151, -0.02085, -0.02068, -0.02069", \
            "-0.008049, -0.01861, -0.02153, -0.02088, -0.02064, -0.02056", \
            "0.0422, 0.0184, -0.00911, -0.01686, -0.01914, -0.01991", \
            "0.2645, 0.2244, 0.1313, 0.04548, 0.01031, -0.003258", \
            "0.5681, 0.5226, 0.3926, 0.2125, 0.09099, 0.04362" \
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
            "0.06523, 0.06521, 0.06532, 0.06956, 0.06962, 0.06965", \
            "0.07296, 0.07293, 0.07315, 0.07231, 0.0723, 0.07229", \
            "0.1122, 0.112, 0.1122, 0.1109, 0.1108, 0.1108", \
            "0.167, 0.1669, 0.1671, 0.1663, 0.1661, 0.1661" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02281, 0.02285, 0.02287, 0.02305, 0.02298, 0.02323", \
            "0.02327, 0.02337, 0.02344, 0.02362, 0.02366, 0.02365", \
            "0.03392, 0.03403, 0.03434, 0.03448, 0.03459, 0.03461", \
            "0.09376, 0.09282, 0.09132, 0.09068, 0.09075, 0.09078", \
            "0.1698, 0.1696, 0.1686, 0.1668, 0.1661, 0.166" \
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
