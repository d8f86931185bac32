/* flintmux_mux2ti_4_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_4_slow_1p08V_125C) {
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
  operating_conditions (flintmux_mux2ti_4_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_mux2ti_4_slow_1p08V_125C;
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
  cell (flintmux_mux2ti_4) {
    area : 21.7728;
    cell_leakage_power : 1928;
    leakage_power () {
      value : 2144;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 2406;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 2217;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1767;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1509;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 2479;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 1323;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1581;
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
            "0.24, 0.2768, 0.3629, 0.5435, 0.9347", \
            "0.2713, 0.3083, 0.3947, 0.5758, 0.9664", \
            "0.3607, 0.3977, 0.484, 0.6655, 1.056", \
            "0.6426, 0.6872, 0.7831, 0.9676, 1.357", \
            "0.8845, 0.9385, 1.051, 1.244, 1.633" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.06875, 0.09299, 0.1756, 0.4106, 0.9621", \
            "0.06892, 0.09307, 0.1762, 0.4109, 0.9622", \
            "0.06901, 0.09337, 0.1763, 0.411, 0.962", \
            "0.09978, 0.1223, 0.1964, 0.4184, 0.9635", \
            "0.1414, 0.1649, 0.2334, 0.4382, 0.9703" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.3192, 0.3618, 0.454, 0.6251, 0.9648", \
            "0.3503, 0.3918, 0.4848, 0.6566, 0.9958", \
            "0.4312, 0.4727, 0.5656, 0.7377, 1.077", \
            "0.701, 0.7473, 0.8476, 1.024, 1.364", \
            "0.9342, 0.9874, 1.102, 1.289, 1.632" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.09018, 0.114, 0.1854, 0.368, 0.7975", \
            "0.09024, 0.1141, 0.1855, 0.3683, 0.7976", \
            "0.09023, 0.1142, 0.1859, 0.3684, 0.7976", \
            "0.1161, 0.1383, 0.2046, 0.3782, 0.8004", \
            "0.1561, 0.1784, 0.2415, 0.405, 0.8136" \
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
            "0.2363, 0.2727, 0.3584, 0.539, 0.9302", \
            "0.2686, 0.3052, 0.3911, 0.5721, 0.9627", \
            "0.3594, 0.3959, 0.4818, 0.6632, 1.054", \
            "0.6427, 0.6872, 0.7829, 0.9672, 1.357", \
            "0.8849, 0.9388, 1.052, 1.244, 1.634" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.068, 0.09214, 0.1751, 0.4104, 0.9621", \
            "0.06805, 0.0923, 0.1756, 0.4108, 0.9622", \
            "0.06828, 0.09255, 0.1757, 0.4108, 0.962", \
            "0.09954, 0.1218, 0.1959, 0.4184, 0.9636", \
            "0.1412, 0.1648, 0.233, 0.4381, 0.9705" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.3249, 0.3677, 0.46, 0.6312, 0.971", \
            "0.355, 0.3967, 0.4899, 0.6618, 1.001", \
            "0.4349, 0.4765, 0.5696, 0.7418, 1.081", \
            "0.7033, 0.7496, 0.8501, 1.027, 1.367", \
            "0.936, 0.9893, 1.103, 1.291, 1.634" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.09037, 0.1143, 0.1857, 0.3683, 0.7975", \
            "0.09043, 0.1144, 0.1858, 0.3685, 0.7976", \
            "0.09048, 0.1144, 0.1861, 0.3687, 0.7976", \
            "0.1162, 0.1385, 0.205, 0.3787, 0.8006", \
            "0.156, 0.1784, 0.2415, 0.4052, 0.8141" \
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
            "0.2064, 0.2429, 0.3288, 0.5095, 0.9003", \
            "0.2366, 0.2733, 0.3592, 0.5401, 0.9307", \
            "0.3317, 0.3682, 0.454, 0.6353, 1.026", \
            "0.6029, 0.6527, 0.7543, 0.9385, 1.327", \
            "0.8134, 0.8744, 1.001, 1.197, 1.584" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.06798, 0.09207, 0.175, 0.4104, 0.9619", \
            "0.06816, 0.09227, 0.1754, 0.4108, 0.9621", \
            "0.06875, 0.09293, 0.1754, 0.4108, 0.962", \
            "0.124, 0.1451, 0.2096, 0.4226, 0.9643", \
            "0.1809, 0.205, 0.2666, 0.4505, 0.9734" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.2748, 0.3167, 0.4095, 0.5807, 0.9199", \
            "0.3021, 0.3436, 0.4364, 0.6077, 0.9466", \
            "0.3909, 0.4323, 0.525, 0.6968, 1.036", \
            "0.6763, 0.7258, 0.83, 1.007, 1.346", \
            "0.8966, 0.9555, 1.081, 1.271, 1.612" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.09017, 0.1139, 0.1852, 0.368, 0.7975", \
            "0.09026, 0.114, 0.1856, 0.3684, 0.7976", \
            "0.09025, 0.1141, 0.1857, 0.3683, 0.7975", \
            "0.1416, 0.161, 0.2186, 0.3847, 0.802", \
            "0.203, 0.2237, 0.2771, 0.4213, 0.8198" \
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
            "0.2683, 0.3148, 0.4008, 0.5815, 0.9735", \
            "0.314, 0.3511, 0.4373, 0.6181, 1.009", \
            "0.4018, 0.4388, 0.5253, 0.7071, 1.098", \
            "0.5731, 0.6102, 0.6966, 0.8779, 1.268", \
            "0.7013, 0.7391, 0.826, 1.008, 1.398" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.06875, 0.09298, 0.1756, 0.4106, 0.9619", \
            "0.06894, 0.09323, 0.1758, 0.4107, 0.9622", \
            "0.0689, 0.09299, 0.1758, 0.411, 0.962", \
            "0.06951, 0.09365, 0.1762, 0.4102, 0.9618", \
            "0.0722, 0.09607, 0.1776, 0.411, 0.9611" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.3524, 0.3937, 0.4864, 0.6575, 0.9983", \
            "0.3889, 0.4304, 0.523, 0.6933, 1.032", \
            "0.4683, 0.5099, 0.603, 0.7751, 1.114", \
            "0.6334, 0.6748, 0.7675, 0.9388, 1.277", \
            "0.7662, 0.8078, 0.9009, 1.073, 1.411" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.09037, 0.1143, 0.1856, 0.3681, 0.7976", \
            "0.09047, 0.1144, 0.186, 0.3682, 0.7975", \
            "0.09045, 0.1144, 0.1859, 0.3685, 0.7975", \
            "0.08987, 0.1138, 0.1852, 0.3667, 0.7968", \
            "0.09104, 0.1149, 0.1864, 0.3682, 0.7958" \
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
            "0.2683, 0.3148, 0.4008, 0.5815, 0.9735", \
            "0.314, 0.3511, 0.4373, 0.6181, 1.009", \
            "0.4018, 0.4388, 0.5253, 0.7071, 1.098", \
            "0.6029, 0.6527, 0.7543, 0.9385, 1.327", \
            "0.8134, 0.8744, 1.001, 1.197, 1.584" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.06875, 0.09298, 0.1756, 0.4106, 0.9619", \
            "0.06894, 0.09323, 0.1758, 0.4108, 0.9622", \
            "0.0689, 0.09299, 0.1758, 0.411, 0.962", \
            "0.124, 0.1451, 0.2096, 0.4226, 0.9643", \
            "0.1809, 0.205, 0.2666, 0.4505, 0.9734" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.3524, 0.3937, 0.4864, 0.6575, 0.9983", \
            "0.3889, 0.4304, 0.523, 0.6933, 1.032", \
            "0.4683, 0.5099, 0.603, 0.7751, 1.114", \
            "0.6763, 0.7258, 0.83, 1.007, 1.346", \
            "0.8966, 0.9555, 1.081, 1.271, 1.612" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.09037, 0.1143, 0.1856, 0.3681, 0.7976", \
            "0.09047, 0.1144, 0.186, 0.3684, 0.7976", \
            "0.09045, 0.1144, 0.1859, 0.3685, 0.7975", \
            "0.1416, 0.161, 0.2186, 0.3847, 0.802", \
            "0.203, 0.2237, 0.2771, 0.4213, 0.8198" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01576, 0.016, 0.0166, 0.01721, 0.01754", \
            "0.01585, 0.01592, 0.0165, 0.01707, 0.01738", \
            "0.0158, 0.01583, 0.01632, 0.01693, 0.01731", \
            "0.0169, 0.01637, 0.01636, 0.01675, 0.01719", \
            "0.01925, 0.01792, 0.01733, 0.01742, 0.01776" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01724, 0.01914, 0.01984, 0.0202, 0.01967", \
            "0.01946, 0.01925, 0.01976, 0.02042, 0.02072", \
            "0.01951, 0.01923, 0.01962, 0.02028, 0.02067", \
            "0.02082, 0.01991, 0.01971, 0.02015, 0.02062", \
            "0.02335, 0.02167, 0.02074, 0.0208, 0.02119" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01423, 0.01447, 0.01507, 0.01567, 0.01597", \
            "0.01428, 0.01436, 0.01495, 0.01552, 0.01581", \
            "0.0142, 0.01424, 0.01473, 0.01535, 0.01572", \
            "0.01528, 0.01474, 0.01474, 0.01513, 0.01556", \
            "0.01762, 0.01629, 0.0157, 0.01579, 0.01612" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01847, 0.021, 0.02146, 0.02211, 0.02184", \
            "0.02105, 0.02086, 0.02136, 0.02201, 0.02232", \
            "0.02109, 0.0208, 0.02121, 0.02187, 0.02225", \
            "0.02238, 0.02146, 0.02127, 0.02172, 0.0222", \
            "0.02489, 0.02321, 0.02229, 0.02236, 0.02276" \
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
            "0.01405, 0.01425, 0.01499, 0.01556, 0.01582", \
            "0.01366, 0.01378, 0.01447, 0.01505, 0.01531", \
            "0.01363, 0.01362, 0.01408, 0.01471, 0.0151", \
            "0.01674, 0.01577, 0.01547, 0.01576, 0.01616", \
            "0.02182, 0.01974, 0.01858, 0.01846, 0.01871" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02215, 0.02333, 0.02393, 0.02446, 0.02504", \
            "0.02307, 0.02287, 0.02346, 0.02391, 0.02405", \
            "0.02311, 0.02281, 0.02322, 0.02393, 0.02425", \
            "0.02668, 0.02527, 0.02465, 0.02493, 0.02534", \
            "0.03206, 0.02958, 0.02783, 0.02757, 0.02782" \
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
            "0.0213, 0.02376, 0.02477, 0.02545, 0.02439", \
            "0.02386, 0.02402, 0.02458, 0.02525, 0.02522", \
            "0.02409, 0.02421, 0.02481, 0.02543, 0.02572", \
            "0.0251, 0.02514, 0.02567, 0.02627, 0.02663", \
            "0.0266, 0.02658, 0.02702, 0.02761, 0.02802" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01511, 0.01841, 0.01878, 0.01942, 0.01987", \
            "0.01826, 0.01805, 0.01853, 0.01915, 0.01954", \
            "0.0183, 0.018, 0.01848, 0.01918, 0.01955", \
            "0.01903, 0.01872, 0.01916, 0.01982, 0.02021", \
            "0.02054, 0.02019, 0.02055, 0.02119, 0.02162" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01767, 0.019, 0.01988, 0.0205, 0.02011", \
            "0.01876, 0.0189, 0.01953, 0.02015, 0.02027", \
            "0.01886, 0.01892, 0.01945, 0.02007, 0.02041", \
            "0.02092, 0.02045, 0.02057, 0.02101, 0.02139", \
            "0.02421, 0.02316, 0.0228, 0.02303, 0.02336" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01863, 0.02087, 0.02135, 0.02194, 0.02245", \
            "0.02067, 0.02046, 0.021, 0.02153, 0.02179", \
            "0.0207, 0.02041, 0.02085, 0.02156, 0.0219", \
            "0.02286, 0.022, 0.02191, 0.02237, 0.02278", \
            "0.0263, 0.02489, 0.02419, 0.02438, 0.02472" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003216;
      rise_capacitance : 0.003253;
      rise_capacitance_range (0.002936, 0.003562);
      fall_capacitance : 0.00318;
      fall_capacitance_range (0.002869, 0.003491);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001302");
        }
        fall_power (scalar) {
          values ("0.001334");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003091;
      rise_capacitance : 0.003128;
      rise_capacitance_range (0.002763, 0.003486);
      fall_capacitance : 0.003055;
      fall_capacitance_range (0.002695, 0.003414);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001751");
        }
        fall_power (scalar) {
          values ("0.001772");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00679;
      rise_capacitance : 0.006759;
      rise_capacitance_range (0.005464, 0.008047);
      fall_capacitance : 0.00682;
      fall_capacitance_range (0.005629, 0.008047);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006866");
        }
        fall_power (scalar) {
          values ("0.007011");
        }
      }
    }
  }
}
