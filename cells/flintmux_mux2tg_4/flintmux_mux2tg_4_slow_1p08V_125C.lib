/* flintmux_mux2tg_4_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_4_slow_1p08V_125C) {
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
  operating_conditions (flintmux_mux2tg_4_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_mux2tg_4_slow_1p08V_125C;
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
    cell_leakage_power : 2127;
    leakage_power () {
      value : 2611;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 2869;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 2516;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1739;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1478;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 2774;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 1383;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1644;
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
            "0.169, 0.1918, 0.2596, 0.4322, 0.8202, 1.467", \
            "0.2269, 0.2509, 0.3192, 0.4927, 0.881, 1.528", \
            "0.3276, 0.354, 0.4234, 0.5969, 0.9851, 1.632", \
            "0.569, 0.6076, 0.6879, 0.8604, 1.247, 1.894", \
            "0.7549, 0.8049, 0.9048, 1.081, 1.466, 2.111" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03223, 0.05333, 0.1415, 0.3874, 0.9432, 1.87", \
            "0.03664, 0.05676, 0.1429, 0.3881, 0.9433, 1.87", \
            "0.04433, 0.06297, 0.1451, 0.3887, 0.9435, 1.87", \
            "0.0781, 0.09698, 0.1635, 0.3935, 0.9459, 1.871", \
            "0.1135, 0.1366, 0.1964, 0.4045, 0.9492, 1.873" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1785, 0.2014, 0.2633, 0.4113, 0.742, 1.292", \
            "0.229, 0.2526, 0.3153, 0.4645, 0.7947, 1.344", \
            "0.3276, 0.3529, 0.4169, 0.5664, 0.8966, 1.446", \
            "0.5695, 0.6042, 0.6782, 0.8289, 1.159, 1.708", \
            "0.7546, 0.7993, 0.8892, 1.045, 1.373, 1.922" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03312, 0.05164, 0.1211, 0.3154, 0.758, 1.496", \
            "0.03606, 0.05411, 0.1224, 0.3158, 0.7581, 1.496", \
            "0.04246, 0.05959, 0.1254, 0.3172, 0.7585, 1.496", \
            "0.07457, 0.0906, 0.1458, 0.3253, 0.7622, 1.498", \
            "0.11, 0.1284, 0.1779, 0.3392, 0.7673, 1.502" \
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
            "0.1773, 0.2, 0.2678, 0.4405, 0.8287, 1.476", \
            "0.2309, 0.2549, 0.3233, 0.4968, 0.885, 1.532", \
            "0.3298, 0.3562, 0.4256, 0.5991, 0.9873, 1.634", \
            "0.5703, 0.6088, 0.6891, 0.8616, 1.249, 1.895", \
            "0.7556, 0.8056, 0.9055, 1.081, 1.466, 2.112" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03228, 0.05335, 0.1415, 0.3874, 0.9433, 1.87", \
            "0.03663, 0.05672, 0.1429, 0.3881, 0.9433, 1.87", \
            "0.04419, 0.06284, 0.1451, 0.3886, 0.9435, 1.87", \
            "0.07797, 0.09682, 0.1634, 0.3935, 0.9459, 1.871", \
            "0.1135, 0.1364, 0.1965, 0.4045, 0.9493, 1.873" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1666, 0.1895, 0.2514, 0.3993, 0.7298, 1.279", \
            "0.2231, 0.2467, 0.3094, 0.4585, 0.7887, 1.339", \
            "0.3234, 0.3487, 0.4128, 0.5623, 0.8925, 1.442", \
            "0.5657, 0.6005, 0.6746, 0.8254, 1.155, 1.704", \
            "0.7511, 0.7958, 0.8858, 1.042, 1.37, 1.919" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03305, 0.0516, 0.1211, 0.3154, 0.7581, 1.496", \
            "0.03599, 0.0541, 0.1226, 0.316, 0.7582, 1.496", \
            "0.04272, 0.05977, 0.1257, 0.3173, 0.7585, 1.496", \
            "0.07487, 0.09089, 0.146, 0.3253, 0.7622, 1.498", \
            "0.1102, 0.1287, 0.178, 0.3394, 0.7673, 1.502" \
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
            "0.2174, 0.24, 0.3077, 0.4813, 0.8714, 1.518", \
            "0.2619, 0.2845, 0.3527, 0.5276, 0.916, 1.563", \
            "0.3499, 0.3725, 0.4407, 0.616, 1.004, 1.651", \
            "0.529, 0.5516, 0.6196, 0.7942, 1.183, 1.83", \
            "0.665, 0.6878, 0.7558, 0.9302, 1.319, 1.966" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03148, 0.05277, 0.1413, 0.3874, 0.9433, 1.87", \
            "0.03156, 0.05286, 0.1415, 0.3877, 0.9433, 1.87", \
            "0.03155, 0.0528, 0.1415, 0.3876, 0.9433, 1.87", \
            "0.03193, 0.05309, 0.1415, 0.3878, 0.9433, 1.87", \
            "0.03273, 0.05364, 0.1416, 0.3875, 0.9434, 1.87" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2301, 0.2529, 0.3147, 0.4633, 0.7957, 1.345", \
            "0.2713, 0.2941, 0.3561, 0.5065, 0.8368, 1.387", \
            "0.3627, 0.3855, 0.4475, 0.5974, 0.9277, 1.478", \
            "0.5411, 0.5639, 0.6258, 0.7753, 1.106, 1.656", \
            "0.6699, 0.6928, 0.7548, 0.9042, 1.235, 1.784" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03269, 0.05127, 0.1209, 0.3153, 0.7581, 1.496", \
            "0.03273, 0.05132, 0.1212, 0.3157, 0.7582, 1.496", \
            "0.03275, 0.05132, 0.121, 0.3157, 0.7582, 1.496", \
            "0.03303, 0.05159, 0.1213, 0.3155, 0.7581, 1.496", \
            "0.0336, 0.05202, 0.1213, 0.3158, 0.7582, 1.496" \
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
            "0.1802, 0.2027, 0.2706, 0.444, 0.8339, 1.481", \
            "0.2258, 0.2484, 0.3164, 0.4908, 0.8792, 1.526", \
            "0.3181, 0.341, 0.4091, 0.5833, 0.9716, 1.619", \
            "0.512, 0.5374, 0.6062, 0.7799, 1.168, 1.815", \
            "0.6545, 0.6835, 0.7544, 0.9276, 1.316, 1.962" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03135, 0.05268, 0.1413, 0.3874, 0.9432, 1.87", \
            "0.03166, 0.05298, 0.1415, 0.3878, 0.9433, 1.87", \
            "0.03326, 0.05402, 0.1418, 0.3879, 0.9432, 1.87", \
            "0.04159, 0.06039, 0.1437, 0.3881, 0.9434, 1.87", \
            "0.0514, 0.06927, 0.1475, 0.3885, 0.9434, 1.87" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1747, 0.1975, 0.2592, 0.4077, 0.739, 1.289", \
            "0.2236, 0.2464, 0.3082, 0.4573, 0.7876, 1.337", \
            "0.3114, 0.3343, 0.3963, 0.5454, 0.8757, 1.426", \
            "0.5041, 0.5286, 0.592, 0.7411, 1.071, 1.621", \
            "0.6524, 0.6798, 0.7455, 0.8949, 1.225, 1.774" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0326, 0.0512, 0.1209, 0.3154, 0.7581, 1.496", \
            "0.03285, 0.05141, 0.121, 0.3158, 0.7581, 1.496", \
            "0.03389, 0.05226, 0.1214, 0.3158, 0.7582, 1.496", \
            "0.04039, 0.05752, 0.1238, 0.316, 0.7581, 1.496", \
            "0.04938, 0.06559, 0.1286, 0.3176, 0.7583, 1.496" \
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
            "0.2174, 0.24, 0.3077, 0.4813, 0.8714, 1.518", \
            "0.2619, 0.2845, 0.3527, 0.5276, 0.916, 1.563", \
            "0.3499, 0.3725, 0.4407, 0.616, 1.004, 1.651", \
            "0.529, 0.5516, 0.6196, 0.7942, 1.183, 1.83", \
            "0.665, 0.6878, 0.7558, 0.9302, 1.319, 1.966" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03148, 0.05277, 0.1413, 0.3874, 0.9433, 1.87", \
            "0.03166, 0.05298, 0.1415, 0.3878, 0.9433, 1.87", \
            "0.03326, 0.05402, 0.1418, 0.3879, 0.9433, 1.87", \
            "0.04159, 0.06039, 0.1437, 0.3881, 0.9434, 1.87", \
            "0.0514, 0.06927, 0.1475, 0.3885, 0.9434, 1.87" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2301, 0.2529, 0.3147, 0.4633, 0.7957, 1.345", \
            "0.2713, 0.2941, 0.3561, 0.5065, 0.8368, 1.387", \
            "0.3627, 0.3855, 0.4475, 0.5974, 0.9277, 1.478", \
            "0.5411, 0.5639, 0.6258, 0.7753, 1.106, 1.656", \
            "0.6699, 0.6928, 0.7548, 0.9042, 1.235, 1.784" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03269, 0.05127, 0.1209, 0.3154, 0.7581, 1.496", \
            "0.03285, 0.05141, 0.1212, 0.3158, 0.7582, 1.496", \
            "0.03389, 0.05226, 0.1214, 0.3158, 0.7582, 1.496", \
            "0.04039, 0.05752, 0.1238, 0.316, 0.7581, 1.496", \
            "0.04938, 0.06559, 0.1286, 0.3176, 0.7583, 1.496" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.009258, 0.00981, 0.01064, 0.01107, 0.01139, 0.01143", \
            "0.008909, 0.00934, 0.01011, 0.01062, 0.01084, 0.01092", \
            "0.009048, 0.009336, 0.009951, 0.01049, 0.01081, 0.01095", \
            "0.01158, 0.01138, 0.01159, 0.01206, 0.01248, 0.01272", \
            "0.01576, 0.01499, 0.01477, 0.01503, 0.01538, 0.01565" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02318, 0.02385, 0.02473, 0.0251, 0.02532, 0.02535", \
            "0.02289, 0.02345, 0.02433, 0.02475, 0.02494, 0.02502", \
            "0.02298, 0.02333, 0.02413, 0.02474, 0.02503, 0.02515", \
            "0.02531, 0.0251, 0.02541, 0.026, 0.02645, 0.02667", \
            "0.02937, 0.02855, 0.02831, 0.02864, 0.02914, 0.02942" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01135, 0.0119, 0.01273, 0.01318, 0.01334, 0.01339", \
            "0.01104, 0.01148, 0.01225, 0.01276, 0.01298, 0.01306", \
            "0.01119, 0.01147, 0.0121, 0.01264, 0.01295, 0.01308", \
            "0.01374, 0.01354, 0.01373, 0.01421, 0.01463, 0.01486", \
            "0.0179, 0.01716, 0.01691, 0.01717, 0.01753, 0.0178" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02108, 0.02178, 0.02265, 0.02301, 0.02327, 0.02327", \
            "0.02074, 0.0213, 0.02218, 0.02258, 0.02276, 0.02284", \
            "0.02082, 0.02118, 0.02197, 0.02258, 0.02286, 0.02299", \
            "0.02311, 0.02292, 0.02325, 0.02384, 0.02428, 0.02451", \
            "0.02722, 0.02635, 0.02616, 0.02651, 0.02698, 0.02726" \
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
            "0.01151, 0.01207, 0.0129, 0.01336, 0.01345, 0.01351", \
            "0.01112, 0.01168, 0.01249, 0.01307, 0.01319, 0.01323", \
            "0.01101, 0.01157, 0.01236, 0.01266, 0.01279, 0.01283", \
            "0.01173, 0.01225, 0.01302, 0.01338, 0.01348, 0.01359", \
            "0.01305, 0.01353, 0.0143, 0.0149, 0.01507, 0.01514" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02941, 0.03009, 0.03096, 0.03133, 0.03153, 0.03137", \
            "0.02905, 0.02974, 0.0306, 0.03093, 0.03106, 0.03111", \
            "0.029, 0.02968, 0.03055, 0.03088, 0.03101, 0.03124", \
            "0.02961, 0.03027, 0.03117, 0.03168, 0.03171, 0.03187", \
            "0.03095, 0.03155, 0.03238, 0.03294, 0.03302, 0.03312" \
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
            "0.01871, 0.01929, 0.02012, 0.02047, 0.02084, 0.02087", \
            "0.0182, 0.01876, 0.01958, 0.0199, 0.02003, 0.0201", \
            "0.018, 0.01849, 0.01928, 0.01967, 0.01989, 0.02007", \
            "0.0188, 0.01912, 0.01977, 0.02042, 0.02074, 0.02083", \
            "0.02048, 0.02067, 0.02125, 0.02187, 0.02223, 0.02235" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01997, 0.0207, 0.02159, 0.02204, 0.02223, 0.02227", \
            "0.0194, 0.02008, 0.02096, 0.02134, 0.02148, 0.02153", \
            "0.01918, 0.01978, 0.02064, 0.02111, 0.02129, 0.02135", \
            "0.01999, 0.02038, 0.02119, 0.02175, 0.02201, 0.02209", \
            "0.02168, 0.0219, 0.02259, 0.02325, 0.02357, 0.0237" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01511, 0.01568, 0.01651, 0.01692, 0.01715, 0.01719", \
            "0.01466, 0.01522, 0.01603, 0.01648, 0.01661, 0.01666", \
            "0.01451, 0.01503, 0.01582, 0.01617, 0.01634, 0.01645", \
            "0.01526, 0.01568, 0.0164, 0.0169, 0.01711, 0.01721", \
            "0.01677, 0.0171, 0.01778, 0.01839, 0.01865, 0.01874" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02469, 0.0254, 0.02627, 0.02668, 0.02688, 0.02682", \
            "0.02422, 0.02491, 0.02578, 0.02614, 0.02627, 0.02632", \
            "0.02409, 0.02473, 0.0256, 0.026, 0.02615, 0.02629", \
            "0.0248, 0.02532, 0.02618, 0.02672, 0.02686, 0.02698", \
            "0.02631, 0.02673, 0.02748, 0.02809, 0.0283, 0.02841" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007233;
      rise_capacitance : 0.007235;
      rise_capacitance_range (0.002323, 0.01215);
      fall_capacitance : 0.007232;
      fall_capacitance_range (0.002322, 0.01214);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0005603");
        }
        fall_power (scalar) {
          values ("0.0005594");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007199;
      rise_capacitance : 0.007202;
      rise_capacitance_range (0.002348, 0.01205);
      fall_capacitance : 0.007197;
      fall_capacitance_range (0.002348, 0.01205);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001419");
        }
        fall_power (scalar) {
          values ("0.001418");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006339;
      rise_capacitance : 0.006336;
      rise_capacitance_range (0.005274, 0.007394);
      fall_capacitance : 0.006342;
      fall_capacitance_range (0.00528, 0.007401);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0008918");
        }
        fall_power (scalar) {
          values ("0.007486");
        }
      }
    }
  }
}
