/* flintmux_tbuf_1_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_1_slow_1p08V_125C) {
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
  operating_conditions (flintmux_tbuf_1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_tbuf_1_slow_1p08V_125C;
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
  cell (flintmux_tbuf_1) {
    area : 16.3296;
    cell_footprint : "tbuf";
    cell_leakage_power : 755.9;
    leakage_power () {
      value : 717.1;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 679.3;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 713.7;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 913.5;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      three_state : "TE_B";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09368, 0.1379, 0.2864, 0.6744, 1.549, 3.005", \
            "0.1269, 0.1702, 0.3193, 0.7079, 1.582, 3.038", \
            "0.1984, 0.2408, 0.3909, 0.7818, 1.656, 3.112", \
            "0.3386, 0.387, 0.5347, 0.9252, 1.8, 3.256", \
            "0.4387, 0.4991, 0.651, 1.039, 1.914, 3.37" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04503, 0.09844, 0.2988, 0.8329, 2.035, 4.037", \
            "0.04509, 0.09851, 0.2991, 0.833, 2.034, 4.037", \
            "0.04965, 0.1003, 0.2994, 0.833, 2.034, 4.037", \
            "0.07892, 0.1173, 0.3033, 0.8349, 2.035, 4.037", \
            "0.1087, 0.1473, 0.313, 0.8379, 2.036, 4.038" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09267, 0.1245, 0.2282, 0.4975, 1.106, 2.118", \
            "0.126, 0.1577, 0.2619, 0.5321, 1.139, 2.151", \
            "0.2003, 0.2328, 0.3386, 0.6103, 1.218, 2.23", \
            "0.3359, 0.3765, 0.4843, 0.7558, 1.364, 2.375", \
            "0.4287, 0.4791, 0.5959, 0.8664, 1.474, 2.486" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03333, 0.06815, 0.2015, 0.5584, 1.361, 2.699", \
            "0.0336, 0.06831, 0.2019, 0.5586, 1.361, 2.699", \
            "0.04089, 0.07255, 0.2026, 0.5586, 1.361, 2.699", \
            "0.07102, 0.09628, 0.2112, 0.5624, 1.363, 2.699", \
            "0.1006, 0.1268, 0.2274, 0.5668, 1.366, 2.701" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05583, 0.09451, 0.2388, 0.6234, 1.489, 2.932", \
            "0.08751, 0.1265, 0.2709, 0.6557, 1.521, 2.964", \
            "0.141, 0.1983, 0.3529, 0.7382, 1.604, 3.047", \
            "0.1875, 0.3215, 0.6034, 1.059, 1.928, 3.371", \
            "0.1207, 0.3435, 0.7846, 1.411, 2.355, 3.802" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04508, 0.09823, 0.2992, 0.8341, 2.037, 4.042", \
            "0.04728, 0.09855, 0.2999, 0.8341, 2.037, 4.042", \
            "0.07769, 0.1265, 0.3056, 0.8341, 2.037, 4.042", \
            "0.1989, 0.2717, 0.4559, 0.8917, 2.038, 4.042", \
            "0.3463, 0.4466, 0.6711, 1.106, 2.117, 4.043" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08658, 0.1155, 0.2174, 0.4868, 1.095, 2.106", \
            "0.1208, 0.1498, 0.2517, 0.5211, 1.127, 2.138", \
            "0.187, 0.2175, 0.3211, 0.5914, 1.198, 2.208", \
            "0.3022, 0.3396, 0.4471, 0.7186, 1.326, 2.336", \
            "0.3792, 0.4257, 0.5421, 0.8154, 1.423, 2.435" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03316, 0.06845, 0.2017, 0.5588, 1.362, 2.701", \
            "0.03319, 0.06855, 0.2021, 0.559, 1.362, 2.701", \
            "0.03607, 0.07069, 0.2028, 0.5591, 1.362, 2.701", \
            "0.04903, 0.08091, 0.2059, 0.5608, 1.363, 2.701", \
            "0.06461, 0.09626, 0.2139, 0.5623, 1.365, 2.703" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05969, 0.05969, 0.05969, 0.05969, 0.05969, 0.05969", \
            "0.09317, 0.09317, 0.09317, 0.09317, 0.09317, 0.09317", \
            "0.1416, 0.1416, 0.1416, 0.1416, 0.1416, 0.1416", \
            "0.2205, 0.2205, 0.2205, 0.2205, 0.2205, 0.2205", \
            "0.2776, 0.2776, 0.2776, 0.2776, 0.2776, 0.2776" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03324, 0.03324, 0.03324, 0.03324, 0.03324, 0.03324", \
            "0.05066, 0.05066, 0.05066, 0.05066, 0.05066, 0.05066", \
            "0.09492, 0.09492, 0.09492, 0.09492, 0.09492, 0.09492", \
            "0.2125, 0.2125, 0.2125, 0.2125, 0.2125, 0.2125", \
            "0.3394, 0.3394, 0.3394, 0.3394, 0.3394, 0.3394" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03328, 0.03328, 0.03328, 0.03328, 0.03328, 0.03328", \
            "0.03928, 0.03928, 0.03928, 0.03928, 0.03928, 0.03928", \
            "0.03644, 0.03644, 0.03644, 0.03644, 0.03644, 0.03644", \
            "0.04537, 0.04537, 0.04537, 0.04537, 0.04537, 0.04537", \
            "0.05803, 0.05803, 0.05803, 0.05803, 0.05803, 0.05803" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03401, 0.03401, 0.03401, 0.03401, 0.03401, 0.03401", \
            "0.09231, 0.09231, 0.09231, 0.09231, 0.09231, 0.09231", \
            "0.2478, 0.2478, 0.2478, 0.2478, 0.2478, 0.2478", \
            "0.8931, 0.8931, 0.8931, 0.8931, 0.8931, 0.8931", \
            "1.754, 1.754, 1.754, 1.754, 1.754, 1.754" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.003499, 0.003783, 0.003902, 0.003788, 0.003886, 0.003888", \
            "0.003138, 0.003364, 0.003594, 0.003609, 0.00363, 0.003638", \
            "0.003095, 0.003253, 0.003517, 0.003673, 0.003739, 0.003764", \
            "0.004258, 0.004313, 0.004489, 0.004689, 0.004816, 0.004873", \
            "0.006257, 0.006244, 0.006347, 0.006524, 0.006669, 0.006749" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.007988, 0.008268, 0.008384, 0.008267, 0.008135, 0.008162", \
            "0.007676, 0.007928, 0.008094, 0.008112, 0.008076, 0.008037", \
            "0.007637, 0.007827, 0.008101, 0.008289, 0.008192, 0.008288", \
            "0.008741, 0.008806, 0.009027, 0.009237, 0.009325, 0.009336", \
            "0.01069, 0.01066, 0.0108, 0.01101, 0.01114, 0.01117" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01091, 0.01089, 0.01091, 0.01076, 0.01076, 0.01076", \
            "0.01068, 0.01067, 0.0106, 0.0106, 0.0106, 0.0106", \
            "0.01082, 0.01082, 0.01082, 0.01081, 0.01081, 0.01081", \
            "0.01203, 0.01203, 0.01202, 0.01202, 0.01202, 0.01202", \
            "0.01398, 0.01398, 0.01397, 0.01397, 0.01397, 0.01397" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01093, 0.01092, 0.01089, 0.01085, 0.01071, 0.01071", \
            "0.01071, 0.0107, 0.01065, 0.01065, 0.01065, 0.01065", \
            "0.01084, 0.01084, 0.01086, 0.01088, 0.01088, 0.01088", \
            "0.01204, 0.01204, 0.01204, 0.01203, 0.01203, 0.01203", \
            "0.01397, 0.01397, 0.01397, 0.01396, 0.01396, 0.01396" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003854;
      rise_capacitance : 0.003854;
      rise_capacitance_range (0.003853, 0.003855);
      fall_capacitance : 0.003855;
      fall_capacitance_range (0.003854, 0.003855);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0001098");
        }
        fall_power (scalar) {
          values ("0.005206");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00604;
      rise_capacitance : 0.00604;
      rise_capacitance_range (0.006014, 0.006065);
      fall_capacitance : 0.00604;
      fall_capacitance_range (0.006015, 0.006066);
    }
  }
}
