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
    area : 23.5872;
    cell_leakage_power : 581.6;
    leakage_power () {
      value : 857.4;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 719.1;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 854.7;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 358.8;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 394.2;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 718.8;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 391.5;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 358.5;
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
            "0.07409, 0.08533, 0.1151, 0.1859, 0.343", \
            "0.1069, 0.1182, 0.1479, 0.2188, 0.3753", \
            "0.1792, 0.1932, 0.2256, 0.2965, 0.454", \
            "0.3118, 0.3315, 0.3778, 0.4543, 0.6102", \
            "0.4114, 0.4342, 0.4915, 0.5817, 0.7402" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01752, 0.02677, 0.06207, 0.1628, 0.3931", \
            "0.01786, 0.0271, 0.06221, 0.1629, 0.3935", \
            "0.02838, 0.03715, 0.06757, 0.164, 0.3933", \
            "0.05783, 0.06838, 0.09748, 0.1773, 0.3975", \
            "0.0849, 0.09624, 0.1305, 0.203, 0.4082" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.0806, 0.09183, 0.1197, 0.1805, 0.3124", \
            "0.1101, 0.1213, 0.1491, 0.21, 0.3419", \
            "0.1786, 0.192, 0.2226, 0.2843, 0.4166", \
            "0.295, 0.3133, 0.3558, 0.4248, 0.557", \
            "0.3724, 0.3936, 0.4458, 0.5273, 0.6641" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01842, 0.02664, 0.055, 0.1335, 0.3156", \
            "0.01852, 0.02683, 0.05517, 0.1337, 0.3157", \
            "0.02868, 0.0363, 0.06139, 0.136, 0.3161", \
            "0.0581, 0.06658, 0.09058, 0.1529, 0.3227", \
            "0.08496, 0.09416, 0.1215, 0.1792, 0.3369" \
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
            "0.07732, 0.08855, 0.1183, 0.1892, 0.3464", \
            "0.1085, 0.1198, 0.1494, 0.2204, 0.377", \
            "0.1806, 0.1946, 0.227, 0.2979, 0.4554", \
            "0.3129, 0.3327, 0.3789, 0.4554, 0.6114", \
            "0.4124, 0.4352, 0.4925, 0.5827, 0.7413" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.0175, 0.02677, 0.06206, 0.1628, 0.3931", \
            "0.01781, 0.02708, 0.06224, 0.1628, 0.3935", \
            "0.02826, 0.03701, 0.06749, 0.1641, 0.3933", \
            "0.05777, 0.06831, 0.09743, 0.1774, 0.3976", \
            "0.08491, 0.0962, 0.1304, 0.203, 0.4083" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.07804, 0.08928, 0.1171, 0.1779, 0.3095", \
            "0.1094, 0.1206, 0.1484, 0.2093, 0.3413", \
            "0.1785, 0.1919, 0.2225, 0.2844, 0.4167", \
            "0.2953, 0.3136, 0.3561, 0.4251, 0.5575", \
            "0.3729, 0.394, 0.4462, 0.5277, 0.6646" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01839, 0.02664, 0.05499, 0.1335, 0.3156", \
            "0.01851, 0.02684, 0.05512, 0.1337, 0.3157", \
            "0.02878, 0.0364, 0.06148, 0.1361, 0.3161", \
            "0.05812, 0.0666, 0.09065, 0.1529, 0.3229", \
            "0.085, 0.09418, 0.1215, 0.179, 0.3372" \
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
            "0.09842, 0.1096, 0.1394, 0.2102, 0.3676", \
            "0.1287, 0.14, 0.1699, 0.2413, 0.3994", \
            "0.1745, 0.1858, 0.2156, 0.287, 0.447", \
            "0.2558, 0.2671, 0.297, 0.3683, 0.5274", \
            "0.3142, 0.3257, 0.3556, 0.4268, 0.5855" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01755, 0.02677, 0.06206, 0.1628, 0.3931", \
            "0.01749, 0.02679, 0.06212, 0.163, 0.3933", \
            "0.01751, 0.02679, 0.06217, 0.163, 0.3933", \
            "0.01802, 0.02727, 0.06233, 0.163, 0.3934", \
            "0.01864, 0.02779, 0.0626, 0.163, 0.3936" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1062, 0.1174, 0.1453, 0.2061, 0.3382", \
            "0.1359, 0.1472, 0.1751, 0.2361, 0.3681", \
            "0.1803, 0.1915, 0.2194, 0.2806, 0.4146", \
            "0.2546, 0.2658, 0.2938, 0.355, 0.4886", \
            "0.3054, 0.3167, 0.3448, 0.4059, 0.5392" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01841, 0.02664, 0.05499, 0.1335, 0.3156", \
            "0.0184, 0.02672, 0.0551, 0.1337, 0.3157", \
            "0.0184, 0.02672, 0.05513, 0.1336, 0.3157", \
            "0.01871, 0.02697, 0.0552, 0.1338, 0.316", \
            "0.01908, 0.02735, 0.05551, 0.1339, 0.3157" \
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
            "0.08206, 0.0933, 0.123, 0.1938, 0.3511", \
            "0.1094, 0.1206, 0.1504, 0.2217, 0.3795", \
            "0.1512, 0.1627, 0.1927, 0.2638, 0.4227", \
            "0.2279, 0.2406, 0.2716, 0.3426, 0.5008", \
            "0.2826, 0.2967, 0.3296, 0.4007, 0.5584" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01748, 0.02674, 0.06206, 0.1628, 0.3932", \
            "0.0175, 0.02686, 0.06219, 0.1629, 0.3935", \
            "0.01863, 0.02777, 0.06258, 0.1631, 0.3932", \
            "0.023, 0.03182, 0.06454, 0.1634, 0.3934", \
            "0.02805, 0.03706, 0.06786, 0.1644, 0.3937" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.08278, 0.09403, 0.1219, 0.1827, 0.3147", \
            "0.1094, 0.1207, 0.1486, 0.2099, 0.3421", \
            "0.1512, 0.1626, 0.1906, 0.2517, 0.3852", \
            "0.2333, 0.2454, 0.2743, 0.3357, 0.4686", \
            "0.2948, 0.3081, 0.3388, 0.4008, 0.5333" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01841, 0.02662, 0.05499, 0.1335, 0.3155", \
            "0.01841, 0.02672, 0.05508, 0.1337, 0.3157", \
            "0.01895, 0.02718, 0.05538, 0.1338, 0.3157", \
            "0.02274, 0.0306, 0.05744, 0.1345, 0.3158", \
            "0.02786, 0.03569, 0.06121, 0.136, 0.3163" \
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
            "0.09842, 0.1096, 0.1394, 0.2102, 0.3676", \
            "0.1287, 0.14, 0.1699, 0.2413, 0.3994", \
            "0.1745, 0.1858, 0.2156, 0.287, 0.447", \
            "0.2558, 0.2671, 0.297, 0.3683, 0.5274", \
            "0.3142, 0.3257, 0.3556, 0.4268, 0.5855" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01755, 0.02677, 0.06206, 0.1628, 0.3932", \
            "0.0175, 0.02686, 0.06219, 0.163, 0.3935", \
            "0.01863, 0.02777, 0.06258, 0.1631, 0.3933", \
            "0.023, 0.03182, 0.06454, 0.1634, 0.3934", \
            "0.02805, 0.03706, 0.06786, 0.1644, 0.3937" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1062, 0.1174, 0.1453, 0.2061, 0.3382", \
            "0.1359, 0.1472, 0.1751, 0.2361, 0.3681", \
            "0.1803, 0.1915, 0.2194, 0.2806, 0.4146", \
            "0.2546, 0.2658, 0.2938, 0.355, 0.4886", \
            "0.3054, 0.3167, 0.3448, 0.4059, 0.5392" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01841, 0.02664, 0.05499, 0.1335, 0.3156", \
            "0.01841, 0.02672, 0.0551, 0.1337, 0.3157", \
            "0.01895, 0.02718, 0.05538, 0.1338, 0.3157", \
            "0.02274, 0.0306, 0.05744, 0.1345, 0.316", \
            "0.02786, 0.03569, 0.06121, 0.136, 0.3163" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01667, 0.01707, 0.0183, 0.01918, 0.0196", \
            "0.01663, 0.0168, 0.01754, 0.01846, 0.019", \
            "0.02052, 0.01937, 0.01915, 0.01973, 0.02081", \
            "0.0398, 0.03516, 0.03145, 0.03019, 0.03016", \
            "0.06456, 0.05785, 0.05017, 0.04678, 0.04553" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03453, 0.03497, 0.03635, 0.03716, 0.03591", \
            "0.03452, 0.03474, 0.03592, 0.03666, 0.03657", \
            "0.03857, 0.03717, 0.03717, 0.03798, 0.03886", \
            "0.05809, 0.05316, 0.04913, 0.04826, 0.04846", \
            "0.08279, 0.07604, 0.06769, 0.06462, 0.06386" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02001, 0.02045, 0.02179, 0.02261, 0.023", \
            "0.01995, 0.02019, 0.0212, 0.02186, 0.02235", \
            "0.02385, 0.02271, 0.02251, 0.0231, 0.02419", \
            "0.04314, 0.03851, 0.0348, 0.03355, 0.03352", \
            "0.06791, 0.0612, 0.05353, 0.05014, 0.04888" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03125, 0.03159, 0.03305, 0.0337, 0.03399", \
            "0.03116, 0.03137, 0.03252, 0.03332, 0.03326", \
            "0.03522, 0.03381, 0.0338, 0.03461, 0.03549", \
            "0.05474, 0.0498, 0.04577, 0.0449, 0.0451", \
            "0.07944, 0.07269, 0.06433, 0.06126, 0.0605" \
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
            "0.01958, 0.01995, 0.02115, 0.02197, 0.02266", \
            "0.01938, 0.01971, 0.021, 0.02204, 0.02211", \
            "0.02082, 0.02121, 0.02242, 0.02344, 0.02412", \
            "0.02937, 0.02965, 0.03073, 0.03165, 0.03111", \
            "0.04191, 0.04207, 0.04306, 0.04401, 0.04386" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04424, 0.04463, 0.04584, 0.04671, 0.0457", \
            "0.04424, 0.0447, 0.04575, 0.04679, 0.04758", \
            "0.04587, 0.04627, 0.0476, 0.04864, 0.04845", \
            "0.05459, 0.05487, 0.05614, 0.0571, 0.0574", \
            "0.06719, 0.06736, 0.06854, 0.06946, 0.06981" \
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
            "0.03089, 0.03064, 0.03238, 0.03327, 0.03501", \
            "0.03074, 0.03109, 0.03258, 0.03288, 0.03361", \
            "0.03257, 0.03274, 0.03371, 0.03464, 0.03465", \
            "0.04276, 0.0423, 0.04276, 0.04364, 0.04404", \
            "0.05736, 0.0563, 0.0562, 0.05688, 0.05735" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02894, 0.02934, 0.03078, 0.03147, 0.03184", \
            "0.02855, 0.02893, 0.03009, 0.03092, 0.03049", \
            "0.03022, 0.03041, 0.03162, 0.03256, 0.03278", \
            "0.0403, 0.03981, 0.04051, 0.0415, 0.04183", \
            "0.05502, 0.05377, 0.05389, 0.05475, 0.05529" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02524, 0.0253, 0.02676, 0.02762, 0.02883", \
            "0.02506, 0.0254, 0.02679, 0.02746, 0.02786", \
            "0.0267, 0.02698, 0.02806, 0.02904, 0.02939", \
            "0.03606, 0.03598, 0.03675, 0.03764, 0.03758", \
            "0.04963, 0.04918, 0.04963, 0.05045, 0.0506" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03659, 0.03699, 0.03831, 0.03909, 0.03877", \
            "0.0364, 0.03681, 0.03792, 0.03886, 0.03903", \
            "0.03804, 0.03834, 0.03961, 0.0406, 0.04061", \
            "0.04745, 0.04734, 0.04832, 0.0493, 0.04961", \
            "0.0611, 0.06056, 0.06121, 0.0621, 0.06255" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006218;
      rise_capacitance : 0.006218;
      rise_capacitance_range (0.002189, 0.01025);
      fall_capacitance : 0.006218;
      fall_capacitance_range (0.002189, 0.01025);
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
      capacitance : 0.006504;
      rise_capacitance : 0.006504;
      rise_capacitance_range (0.002297, 0.01071);
      fall_capacitance : 0.006504;
      fall_capacitance_range (0.002297, 0.01071);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002107");
        }
        fall_power (scalar) {
          values ("0.002107");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006854;
      rise_capacitance : 0.006854;
      rise_capacitance_range (0.005643, 0.008061);
      fall_capacitance : 0.006855;
      fall_capacitance_range (0.005644, 0.008062);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0016");
        }
        fall_power (scalar) {
          values ("0.01195");
        }
      }
    }
  }
}
