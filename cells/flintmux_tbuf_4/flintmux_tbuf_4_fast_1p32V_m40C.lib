/* flintmux_tbuf_4_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_4_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_tbuf_4_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_tbuf_4_fast_1p32V_m40C;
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
    cell_leakage_power : 713.3;
    leakage_power () {
      value : 1457;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 210.6;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 1056;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 129.6;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "A";
      min_capacitance : 0.004;
      three_state : "TE_B";
      max_capacitance : 1.2;
      capacitance : 0.009955;
      rise_capacitance : 0.01014;
      rise_capacitance_range (0.009382, 0.0109);
      fall_capacitance : 0.00977;
      fall_capacitance_range (0.009381, 0.01016);
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04326, 0.06392, 0.133, 0.3127, 0.7165, 1.389", \
            "0.06881, 0.08884, 0.1583, 0.3396, 0.7415, 1.414", \
            "0.107, 0.128, 0.1966, 0.3777, 0.7816, 1.455", \
            "0.1749, 0.203, 0.2745, 0.4551, 0.8591, 1.532", \
            "0.2244, 0.2573, 0.3383, 0.5216, 0.9279, 1.601" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01819, 0.04337, 0.1388, 0.3934, 0.966, 1.92", \
            "0.0198, 0.04389, 0.1388, 0.3937, 0.9661, 1.92", \
            "0.02723, 0.04762, 0.1398, 0.3939, 0.966, 1.92", \
            "0.04622, 0.06734, 0.1475, 0.3968, 0.9671, 1.921", \
            "0.06526, 0.08806, 0.1639, 0.4064, 0.9723, 1.922" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04457, 0.06007, 0.1089, 0.2353, 0.5188, 0.9917", \
            "0.07064, 0.08633, 0.1356, 0.2626, 0.546, 1.019", \
            "0.1081, 0.1259, 0.1757, 0.3034, 0.5873, 1.06", \
            "0.1718, 0.1957, 0.252, 0.38, 0.6642, 1.137", \
            "0.215, 0.2433, 0.3099, 0.443, 0.7311, 1.205" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01429, 0.03076, 0.09478, 0.2666, 0.6534, 1.298", \
            "0.01639, 0.03191, 0.09497, 0.267, 0.6533, 1.298", \
            "0.02422, 0.03786, 0.09725, 0.2677, 0.6533, 1.298", \
            "0.04403, 0.05839, 0.1092, 0.2729, 0.656, 1.299", \
            "0.06346, 0.0792, 0.1289, 0.285, 0.6639, 1.302" \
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
            "0.0264, 0.0448, 0.1122, 0.2913, 0.6947, 1.367", \
            "0.04114, 0.06538, 0.1347, 0.3141, 0.7174, 1.39", \
            "0.04138, 0.08854, 0.1899, 0.3779, 0.7819, 1.454", \
            "-0.09016, 0.02883, 0.2543, 0.5688, 1.035, 1.711", \
            "-0.3578, -0.1626, 0.199, 0.6718, 1.292, 2.046" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01835, 0.04326, 0.1388, 0.3935, 0.9663, 1.921", \
            "0.02745, 0.04994, 0.1395, 0.3938, 0.9663, 1.921", \
            "0.05863, 0.08757, 0.1702, 0.3993, 0.9661, 1.921", \
            "0.1622, 0.2149, 0.3301, 0.5509, 1.028, 1.928", \
            "0.2797, 0.3564, 0.5147, 0.773, 1.246, 2.045" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0467, 0.06157, 0.11, 0.2362, 0.5206, 0.9935", \
            "0.073, 0.08847, 0.1373, 0.2633, 0.5483, 1.021", \
            "0.11, 0.1282, 0.179, 0.3065, 0.5903, 1.063", \
            "0.1693, 0.1964, 0.256, 0.3855, 0.6702, 1.144", \
            "0.2042, 0.2402, 0.3116, 0.4472, 0.7348, 1.209" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0148, 0.0316, 0.09497, 0.2667, 0.6534, 1.298", \
            "0.01577, 0.03232, 0.09513, 0.267, 0.6534, 1.298", \
            "0.02038, 0.03604, 0.09677, 0.2675, 0.6536, 1.298", \
            "0.03398, 0.04935, 0.1044, 0.2698, 0.6545, 1.298", \
            "0.04791, 0.06402, 0.1171, 0.2765, 0.6576, 1.3" \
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
            "0.03561, 0.03561, 0.03561, 0.03561, 0.03561, 0.03561", \
            "0.06016, 0.06016, 0.06016, 0.06016, 0.06016, 0.06016", \
            "0.09182, 0.09182, 0.09182, 0.09182, 0.09182, 0.09182", \
            "0.1514, 0.1514, 0.1514, 0.1514, 0.1514, 0.1514", \
            "0.193, 0.193, 0.193, 0.193, 0.193, 0.193" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01847, 0.01847, 0.01847, 0.01847, 0.01847, 0.01847", \
            "0.03602, 0.03602, 0.03602, 0.03602, 0.03602, 0.03602", \
            "0.07029, 0.07029, 0.07029, 0.07029, 0.07029, 0.07029", \
            "0.1717, 0.1717, 0.1717, 0.1717, 0.1717, 0.1717", \
            "0.2803, 0.2803, 0.2803, 0.2803, 0.2803, 0.2803" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01965, 0.01965, 0.01965, 0.01965, 0.01965, 0.01965", \
            "0.02389, 0.02389, 0.02389, 0.02389, 0.02389, 0.02389", \
            "0.04716, 0.04716, 0.04716, 0.04716, 0.04716, 0.04716", \
            "0.1427, 0.1427, 0.1427, 0.1427, 0.1427, 0.1427", \
            "0.2702, 0.2702, 0.2702, 0.2702, 0.2702, 0.2702" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02555, 0.02555, 0.02555, 0.02555, 0.02555, 0.02555", \
            "0.07906, 0.07906, 0.07906, 0.07906, 0.07906, 0.07906", \
            "0.2512, 0.2512, 0.2512, 0.2512, 0.2512, 0.2512", \
            "0.9444, 0.9444, 0.9444, 0.9444, 0.9444, 0.9444", \
            "1.869, 1.869, 1.869, 1.869, 1.869, 1.869" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0157, 0.01797, 0.01905, 0.01841, 0.01955, 0.01969", \
            "0.01568, 0.0167, 0.01822, 0.01861, 0.01887, 0.01898", \
            "0.02046, 0.02069, 0.02173, 0.02248, 0.02393, 0.02413", \
            "0.04726, 0.04599, 0.04572, 0.04629, 0.04702, 0.0474", \
            "0.08618, 0.08311, 0.08154, 0.08134, 0.08173, 0.0821" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03304, 0.03478, 0.03577, 0.03571, 0.01588, 0.03477", \
            "0.0329, 0.03399, 0.03556, 0.0357, 0.03565, 0.03543", \
            "0.03811, 0.03837, 0.03961, 0.04043, 0.04122, 0.04082", \
            "0.06572, 0.06401, 0.06389, 0.06471, 0.06522, 0.06528", \
            "0.105, 0.1014, 0.09965, 0.09978, 0.1003, 0.1005" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04227, 0.04201, 0.04146, 0.04202, 0.04228, 0.04228", \
            "0.04232, 0.04239, 0.04256, 0.04291, 0.043, 0.04301", \
            "0.04478, 0.0448, 0.04487, 0.04492, 0.04492, 0.04492", \
            "0.05734, 0.0573, 0.05728, 0.05727, 0.05727, 0.05727", \
            "0.07499, 0.07497, 0.07491, 0.07487, 0.07485, 0.07487" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04158, 0.04131, 0.04098, 0.04138, 0.04153, 0.04146", \
            "0.04154, 0.04159, 0.04164, 0.04157, 0.04127, 0.04127", \
            "0.04407, 0.04409, 0.04405, 0.0439, 0.04443, 0.04443", \
            "0.05641, 0.05642, 0.05643, 0.05637, 0.05632, 0.05632", \
            "0.07391, 0.07394, 0.07395, 0.07406, 0.07408, 0.07406" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.009786;
      rise_capacitance : 0.009785;
      rise_capacitance_range (0.009785, 0.009785);
      fall_capacitance : 0.009786;
      fall_capacitance_range (0.009786, 0.009786);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0002716");
        }
        fall_power (scalar) {
          values ("0.02221");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01129;
      rise_capacitance : 0.01129;
      rise_capacitance_range (0.01121, 0.01137);
      fall_capacitance : 0.0113;
      fall_capacitance_range (0.01121, 0.01138);
    }
  }
}
