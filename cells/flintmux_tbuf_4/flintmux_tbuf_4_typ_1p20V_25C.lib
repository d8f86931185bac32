/* flintmux_tbuf_4_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_4_typ_1p20V_25C) {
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
  operating_conditions (flintmux_tbuf_4_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_tbuf_4_typ_1p20V_25C;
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
  cell (flintmux_tbuf_4) {
    area : 27.216;
    cell_footprint : "tbuf";
    cell_leakage_power : 359.9;
    leakage_power () {
      value : 559;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 190;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 458;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 232.7;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "A";
      min_capacitance : 0.004;
      three_state : "TE_B";
      max_capacitance : 1.2;
      capacitance : 0.009756;
      rise_capacitance : 0.009975;
      rise_capacitance_range (0.009158, 0.01079);
      fall_capacitance : 0.009537;
      fall_capacitance_range (0.009156, 0.009918);
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.06208, 0.09464, 0.2041, 0.4901, 1.133, 2.205", \
            "0.09343, 0.125, 0.2352, 0.5221, 1.165, 2.237", \
            "0.1494, 0.1808, 0.2905, 0.5781, 1.222, 2.293", \
            "0.2502, 0.2905, 0.3991, 0.6854, 1.329, 2.4", \
            "0.3216, 0.371, 0.4871, 0.7725, 1.415, 2.487" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02766, 0.06746, 0.2173, 0.6166, 1.515, 3.013", \
            "0.02818, 0.06754, 0.2173, 0.6167, 1.515, 3.013", \
            "0.03564, 0.07016, 0.218, 0.6169, 1.515, 3.013", \
            "0.06071, 0.09001, 0.2223, 0.6187, 1.516, 3.013", \
            "0.08383, 0.1165, 0.2344, 0.6227, 1.517, 3.013" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.06458, 0.08705, 0.1578, 0.3413, 0.7546, 1.442", \
            "0.0962, 0.1184, 0.1896, 0.3733, 0.786, 1.474", \
            "0.154, 0.1784, 0.2507, 0.4354, 0.8482, 1.536", \
            "0.2538, 0.2871, 0.3642, 0.548, 0.9606, 1.648", \
            "0.3232, 0.364, 0.4527, 0.6381, 1.05, 1.738" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02066, 0.04403, 0.135, 0.3792, 0.9289, 1.845", \
            "0.0213, 0.04436, 0.135, 0.3795, 0.9289, 1.845", \
            "0.03082, 0.05056, 0.1371, 0.38, 0.929, 1.845", \
            "0.05655, 0.07509, 0.1477, 0.3836, 0.931, 1.845", \
            "0.08046, 0.1015, 0.1673, 0.3914, 0.9343, 1.847" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03795, 0.0669, 0.174, 0.4587, 1.101, 2.17", \
            "0.06212, 0.09387, 0.2012, 0.4866, 1.128, 2.198", \
            "0.08993, 0.1447, 0.2741, 0.5605, 1.202, 2.272", \
            "0.0546, 0.1889, 0.4482, 0.8379, 1.496, 2.567", \
            "-0.09945, 0.1216, 0.5326, 1.087, 1.875, 2.957" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02801, 0.06733, 0.2173, 0.6169, 1.515, 3.013", \
            "0.03406, 0.06981, 0.2177, 0.6171, 1.515, 3.013", \
            "0.0642, 0.1043, 0.2324, 0.6169, 1.516, 3.013", \
            "0.1718, 0.2382, 0.3904, 0.714, 1.53, 3.013", \
            "0.2972, 0.3923, 0.5878, 0.9403, 1.666, 3.043" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.06883, 0.09053, 0.1608, 0.3442, 0.7581, 1.445", \
            "0.101, 0.1228, 0.1933, 0.3766, 0.7888, 1.476", \
            "0.1593, 0.1841, 0.2567, 0.4412, 0.8537, 1.541", \
            "0.2587, 0.2938, 0.3752, 0.5611, 0.9744, 1.662", \
            "0.3249, 0.3707, 0.4648, 0.6552, 1.069, 1.757" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02133, 0.04528, 0.1353, 0.3793, 0.929, 1.845", \
            "0.02149, 0.04541, 0.1355, 0.3797, 0.9291, 1.845", \
            "0.02637, 0.04913, 0.1368, 0.3797, 0.929, 1.845", \
            "0.04219, 0.06394, 0.1438, 0.3813, 0.93, 1.845", \
            "0.05824, 0.08083, 0.1562, 0.3853, 0.9308, 1.846" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04783, 0.04783, 0.04783, 0.04783, 0.04783, 0.04783", \
            "0.07901, 0.07901, 0.07901, 0.07901, 0.07901, 0.07901", \
            "0.122, 0.122, 0.122, 0.122, 0.122, 0.122", \
            "0.2046, 0.2046, 0.2046, 0.2046, 0.2046, 0.2046", \
            "0.2612, 0.2612, 0.2612, 0.2612, 0.2612, 0.2612" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02667, 0.02667, 0.02667, 0.02667, 0.02667, 0.02667", \
            "0.04427, 0.04427, 0.04427, 0.04427, 0.04427, 0.04427", \
            "0.08354, 0.08354, 0.08354, 0.08354, 0.08354, 0.08354", \
            "0.2017, 0.2017, 0.2017, 0.2017, 0.2017, 0.2017", \
            "0.324, 0.324, 0.324, 0.324, 0.324, 0.324" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02664, 0.02664, 0.02664, 0.02664, 0.02664, 0.02664", \
            "0.02784, 0.02784, 0.02784, 0.02784, 0.02784, 0.02784", \
            "0.03638, 0.03638, 0.03638, 0.03638, 0.03638, 0.03638", \
            "0.0794, 0.0794, 0.0794, 0.0794, 0.0794, 0.0794", \
            "0.137, 0.137, 0.137, 0.137, 0.137, 0.137" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03057, 0.03057, 0.03057, 0.03057, 0.03057, 0.03057", \
            "0.08238, 0.08238, 0.08238, 0.08238, 0.08238, 0.08238", \
            "0.2446, 0.2446, 0.2446, 0.2446, 0.2446, 0.2446", \
            "0.9049, 0.9049, 0.9049, 0.9049, 0.9049, 0.9049", \
            "1.785, 1.785, 1.785, 1.785, 1.785, 1.785" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01343, 0.01487, 0.01559, 0.01552, 0.01607, 0.01608", \
            "0.01243, 0.0134, 0.01447, 0.01458, 0.01472, 0.01476", \
            "0.0132, 0.0137, 0.01475, 0.01528, 0.01564, 0.01577", \
            "0.02117, 0.02101, 0.02146, 0.02228, 0.02284, 0.02313", \
            "0.03381, 0.03299, 0.03292, 0.03344, 0.03402, 0.03437" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02685, 0.02801, 0.02869, 0.02468, 0.02801, 0.01869", \
            "0.02577, 0.02691, 0.02789, 0.02816, 0.02796, 0.02645", \
            "0.02669, 0.02733, 0.02851, 0.02896, 0.02912, 0.02857", \
            "0.03491, 0.03464, 0.0353, 0.03615, 0.03652, 0.03659", \
            "0.04781, 0.04665, 0.04666, 0.04735, 0.0479, 0.048" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03352, 0.03314, 0.03319, 0.0334, 0.03333, 0.03335", \
            "0.0331, 0.03308, 0.03323, 0.03336, 0.03337, 0.03336", \
            "0.03371, 0.03371, 0.03362, 0.03371, 0.03371, 0.03372", \
            "0.03754, 0.03752, 0.03752, 0.03755, 0.03755, 0.03755", \
            "0.04337, 0.04335, 0.04332, 0.0433, 0.04331, 0.0433" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03297, 0.03279, 0.03314, 0.03305, 0.03288, 0.03288", \
            "0.0326, 0.03256, 0.03241, 0.0325, 0.0325, 0.0325", \
            "0.03313, 0.03314, 0.03317, 0.033, 0.03299, 0.03299", \
            "0.03691, 0.03692, 0.03693, 0.03692, 0.03692, 0.03692", \
            "0.04262, 0.04263, 0.04264, 0.0427, 0.04268, 0.04269" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.009329;
      rise_capacitance : 0.009328;
      rise_capacitance_range (0.009328, 0.009329);
      fall_capacitance : 0.00933;
      fall_capacitance_range (0.00933, 0.00933);
      internal_power () {
        rise_power (scalar) {
          values ("-0.000204");
        }
        fall_power (scalar) {
          values ("0.01718");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01072;
      rise_capacitance : 0.01072;
      rise_capacitance_range (0.01063, 0.0108);
      fall_capacitance : 0.01072;
      fall_capacitance_range (0.01064, 0.0108);
    }
  }
}
