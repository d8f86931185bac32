/* flintmux_mux2tg_1_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_1_slow_1p08V_125C) {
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
  operating_conditions (flintmux_mux2tg_1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_mux2tg_1_slow_1p08V_125C;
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
  cell (flintmux_mux2tg_1) {
    area : 18.144;
    cell_footprint : "mux2tg";
    cell_leakage_power : 1037;
    leakage_power () {
      value : 1101;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 1358;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 1005;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1071;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 808.9;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 1264;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 713.6;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 975.6;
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
            "0.1251, 0.145, 0.2115, 0.3844, 0.7738, 1.421", \
            "0.1583, 0.1781, 0.2447, 0.4179, 0.8061, 1.453", \
            "0.2612, 0.2817, 0.3484, 0.5218, 0.9102, 1.557", \
            "0.4806, 0.5122, 0.5854, 0.7586, 1.147, 1.794", \
            "0.6388, 0.6828, 0.7735, 0.9485, 1.336, 1.983" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02746, 0.05028, 0.1414, 0.3882, 0.9441, 1.87", \
            "0.02758, 0.05037, 0.1415, 0.3883, 0.9441, 1.871", \
            "0.03202, 0.05291, 0.1419, 0.3885, 0.9441, 1.871", \
            "0.06325, 0.08027, 0.1526, 0.3916, 0.9455, 1.871", \
            "0.09435, 0.1154, 0.1773, 0.3981, 0.9481, 1.873" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1312, 0.15, 0.2078, 0.3549, 0.6861, 1.236", \
            "0.1598, 0.1785, 0.2363, 0.3829, 0.7128, 1.262", \
            "0.2577, 0.2774, 0.3361, 0.484, 0.8141, 1.364", \
            "0.4621, 0.4908, 0.5576, 0.7067, 1.038, 1.587", \
            "0.6024, 0.6417, 0.7236, 0.8764, 1.207, 1.757" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02573, 0.04417, 0.1156, 0.3118, 0.7549, 1.493", \
            "0.02582, 0.04425, 0.1158, 0.3122, 0.7549, 1.493", \
            "0.02996, 0.04735, 0.1166, 0.3121, 0.7549, 1.493", \
            "0.05777, 0.07261, 0.1306, 0.3176, 0.7578, 1.494", \
            "0.08763, 0.1049, 0.155, 0.3261, 0.7613, 1.498" \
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
            "0.1333, 0.1532, 0.2198, 0.3927, 0.7817, 1.429", \
            "0.1628, 0.1827, 0.2492, 0.4224, 0.8106, 1.458", \
            "0.2647, 0.2852, 0.3519, 0.5251, 0.9136, 1.561", \
            "0.484, 0.5155, 0.5887, 0.7621, 1.151, 1.798", \
            "0.6421, 0.686, 0.7766, 0.9517, 1.34, 1.987" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02746, 0.05027, 0.1414, 0.3881, 0.944, 1.871", \
            "0.02757, 0.05035, 0.1414, 0.3885, 0.944, 1.871", \
            "0.03181, 0.05278, 0.1418, 0.3884, 0.944, 1.871", \
            "0.06298, 0.08007, 0.1527, 0.392, 0.9458, 1.871", \
            "0.09415, 0.1152, 0.1772, 0.3983, 0.9485, 1.873" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1216, 0.1404, 0.1982, 0.3452, 0.6764, 1.226", \
            "0.1551, 0.1739, 0.2316, 0.3781, 0.7081, 1.258", \
            "0.2553, 0.2752, 0.334, 0.4819, 0.812, 1.362", \
            "0.4607, 0.4894, 0.5563, 0.7056, 1.037, 1.587", \
            "0.6018, 0.641, 0.723, 0.8759, 1.206, 1.757" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02563, 0.04408, 0.1156, 0.3118, 0.7549, 1.493", \
            "0.02573, 0.04419, 0.1156, 0.3122, 0.7548, 1.493", \
            "0.03021, 0.04758, 0.1168, 0.3119, 0.7548, 1.493", \
            "0.05781, 0.07273, 0.1309, 0.3181, 0.7583, 1.494", \
            "0.0876, 0.1048, 0.1551, 0.3264, 0.7619, 1.498" \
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
            "0.1819, 0.2017, 0.2683, 0.4409, 0.8311, 1.478", \
            "0.2172, 0.2371, 0.3038, 0.4776, 0.8658, 1.513", \
            "0.3096, 0.3295, 0.3964, 0.5709, 0.9591, 1.606", \
            "0.4943, 0.5142, 0.581, 0.7557, 1.144, 1.791", \
            "0.6311, 0.6511, 0.7179, 0.8921, 1.28, 1.927" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02748, 0.0503, 0.1414, 0.3882, 0.9441, 1.87", \
            "0.02753, 0.05036, 0.1415, 0.3883, 0.9441, 1.871", \
            "0.02751, 0.05036, 0.1414, 0.3883, 0.9442, 1.871", \
            "0.02793, 0.0506, 0.1415, 0.3883, 0.9441, 1.871", \
            "0.02878, 0.05109, 0.1416, 0.3886, 0.944, 1.871" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1917, 0.2105, 0.2683, 0.4152, 0.7463, 1.296", \
            "0.226, 0.2448, 0.3028, 0.4511, 0.781, 1.331", \
            "0.3194, 0.3382, 0.3964, 0.5454, 0.8753, 1.425", \
            "0.4996, 0.5184, 0.5766, 0.7253, 1.055, 1.605", \
            "0.6265, 0.6455, 0.7039, 0.8523, 1.182, 1.732" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02576, 0.04418, 0.1156, 0.3118, 0.7548, 1.493", \
            "0.02575, 0.04424, 0.1157, 0.3123, 0.7549, 1.493", \
            "0.02581, 0.04424, 0.1158, 0.3121, 0.7549, 1.493", \
            "0.02623, 0.04457, 0.1159, 0.3123, 0.7549, 1.493", \
            "0.02695, 0.0451, 0.116, 0.3122, 0.7549, 1.493" \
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
            "0.1417, 0.1615, 0.2281, 0.4004, 0.7895, 1.436", \
            "0.1757, 0.1956, 0.2623, 0.4354, 0.8235, 1.47", \
            "0.2612, 0.2812, 0.3479, 0.5222, 0.9104, 1.557", \
            "0.4289, 0.4502, 0.5174, 0.6914, 1.08, 1.727", \
            "0.5478, 0.5715, 0.6397, 0.8136, 1.202, 1.849" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02729, 0.0502, 0.1414, 0.3881, 0.9441, 1.87", \
            "0.02736, 0.05027, 0.1415, 0.3885, 0.944, 1.87", \
            "0.02825, 0.05081, 0.1416, 0.3883, 0.9442, 1.871", \
            "0.03432, 0.05463, 0.1428, 0.3885, 0.9441, 1.871", \
            "0.04166, 0.06032, 0.1446, 0.3893, 0.9442, 1.87" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1316, 0.1504, 0.2081, 0.3547, 0.6853, 1.235", \
            "0.1664, 0.1852, 0.243, 0.3896, 0.7195, 1.269", \
            "0.2496, 0.2685, 0.3266, 0.4749, 0.8049, 1.355", \
            "0.4198, 0.4401, 0.4997, 0.6479, 0.9779, 1.528", \
            "0.5459, 0.5683, 0.6297, 0.7785, 1.108, 1.658" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02559, 0.04406, 0.1156, 0.3118, 0.7549, 1.493", \
            "0.02563, 0.04416, 0.1156, 0.3123, 0.7549, 1.493", \
            "0.02638, 0.04471, 0.116, 0.3121, 0.7548, 1.493", \
            "0.03181, 0.04893, 0.1178, 0.3124, 0.755, 1.493", \
            "0.03861, 0.0548, 0.1211, 0.3134, 0.7549, 1.493" \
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
            "0.1819, 0.2017, 0.2683, 0.4409, 0.8311, 1.478", \
            "0.2172, 0.2371, 0.3038, 0.4776, 0.8658, 1.513", \
            "0.3096, 0.3295, 0.3964, 0.5709, 0.9591, 1.606", \
            "0.4943, 0.5142, 0.581, 0.7557, 1.144, 1.791", \
            "0.6311, 0.6511, 0.7179, 0.8921, 1.28, 1.927" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02748, 0.0503, 0.1414, 0.3882, 0.9441, 1.87", \
            "0.02753, 0.05036, 0.1415, 0.3885, 0.9441, 1.871", \
            "0.02825, 0.05081, 0.1416, 0.3883, 0.9442, 1.871", \
            "0.03432, 0.05463, 0.1428, 0.3885, 0.9441, 1.871", \
            "0.04166, 0.06032, 0.1446, 0.3893, 0.9442, 1.871" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1917, 0.2105, 0.2683, 0.4152, 0.7463, 1.296", \
            "0.226, 0.2448, 0.3028, 0.4511, 0.781, 1.331", \
            "0.3194, 0.3382, 0.3964, 0.5454, 0.8753, 1.425", \
            "0.4996, 0.5184, 0.5766, 0.7253, 1.055, 1.605", \
            "0.6265, 0.6455, 0.7039, 0.8523, 1.182, 1.732" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02576, 0.04418, 0.1156, 0.3118, 0.7549, 1.493", \
            "0.02575, 0.04424, 0.1157, 0.3123, 0.7549, 1.493", \
            "0.02638, 0.04471, 0.116, 0.3121, 0.7549, 1.493", \
            "0.03181, 0.04893, 0.1178, 0.3124, 0.755, 1.493", \
            "0.03861, 0.0548, 0.1211, 0.3134, 0.7549, 1.493" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.00005912, 0.0002169, 0.0004092, 0.0004965, 0.0008591, 0.0008593", \
            "-0.00015, -0.000005612, 0.0001651, 0.0001246, 0.0001413, 0.0001448", \
            "-0.00006059, 0.00003664, 0.0002126, 0.0003089, 0.0003744, 0.0003983", \
            "0.001414, 0.001424, 0.00151, 0.001635, 0.001738, 0.001796", \
            "0.003723, 0.00366, 0.003671, 0.003762, 0.003866, 0.003937" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0119, 0.01208, 0.01226, 0.01229, 0.01228, 0.01229", \
            "0.01176, 0.01193, 0.01208, 0.01191, 0.01191, 0.01185", \
            "0.0118, 0.01192, 0.01212, 0.01222, 0.01225, 0.01222", \
            "0.01312, 0.01314, 0.01326, 0.01342, 0.01352, 0.01353", \
            "0.01533, 0.01526, 0.01529, 0.01542, 0.01553, 0.0156" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.001957, 0.002115, 0.002317, 0.002397, 0.002742, 0.002743", \
            "0.001807, 0.001956, 0.002138, 0.002103, 0.002114, 0.002113", \
            "0.001923, 0.002022, 0.002201, 0.002295, 0.00236, 0.002381", \
            "0.003417, 0.003428, 0.003515, 0.003642, 0.003746, 0.003801", \
            "0.005732, 0.00567, 0.005681, 0.005773, 0.005877, 0.005948" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.009842, 0.01003, 0.0102, 0.01028, 0.01018, 0.01019", \
            "0.009695, 0.009869, 0.01001, 0.009866, 0.009825, 0.009764", \
            "0.009746, 0.009873, 0.01007, 0.01018, 0.0102, 0.01017", \
            "0.01108, 0.0111, 0.01122, 0.01138, 0.01148, 0.0115", \
            "0.0133, 0.01323, 0.01326, 0.01339, 0.0135, 0.01356" \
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
            "0.002191, 0.002343, 0.002527, 0.0026, 0.00242, 0.002419", \
            "0.001895, 0.002049, 0.002229, 0.002606, 0.002629, 0.002634", \
            "0.00184, 0.001991, 0.002146, 0.002229, 0.002244, 0.002246", \
            "0.002634, 0.002775, 0.00296, 0.003152, 0.003182, 0.003188", \
            "0.004103, 0.004232, 0.004422, 0.004687, 0.004718, 0.004726" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01798, 0.01819, 0.01836, 0.01843, 0.01805, 0.01814", \
            "0.01774, 0.01792, 0.01807, 0.01811, 0.01813, 0.01806", \
            "0.01774, 0.01791, 0.01807, 0.01806, 0.01805, 0.01801", \
            "0.01849, 0.01866, 0.01884, 0.01895, 0.01886, 0.01884", \
            "0.01989, 0.02005, 0.02024, 0.02039, 0.02035, 0.0204" \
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
            "0.0093, 0.009464, 0.009632, 0.009727, 0.00982, 0.00973", \
            "0.008925, 0.009085, 0.009263, 0.009244, 0.009283, 0.009317", \
            "0.008797, 0.008937, 0.009113, 0.009263, 0.00928, 0.009285", \
            "0.009648, 0.009748, 0.009924, 0.01007, 0.01013, 0.01012", \
            "0.01129, 0.01136, 0.01152, 0.01169, 0.01176, 0.01174" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.008631, 0.008828, 0.008984, 0.009039, 0.009176, 0.009184", \
            "0.008212, 0.008401, 0.008538, 0.008443, 0.008448, 0.008451", \
            "0.008064, 0.008232, 0.008425, 0.008583, 0.008612, 0.008622", \
            "0.008932, 0.009057, 0.009262, 0.009355, 0.0094, 0.009416", \
            "0.0106, 0.0107, 0.01089, 0.01104, 0.01111, 0.01113" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.005745, 0.005904, 0.00608, 0.006163, 0.00612, 0.006074", \
            "0.00541, 0.005567, 0.005746, 0.005925, 0.005956, 0.005976", \
            "0.005319, 0.005464, 0.005629, 0.005746, 0.005762, 0.005766", \
            "0.006141, 0.006261, 0.006442, 0.006613, 0.006656, 0.006655", \
            "0.007695, 0.007797, 0.007972, 0.008189, 0.008241, 0.008232" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01331, 0.01351, 0.01367, 0.01374, 0.01361, 0.01366", \
            "0.01298, 0.01316, 0.0133, 0.01327, 0.01329, 0.01326", \
            "0.0129, 0.01307, 0.01325, 0.01332, 0.01333, 0.01332", \
            "0.01371, 0.01386, 0.01405, 0.01415, 0.01413, 0.01413", \
            "0.01525, 0.01537, 0.01557, 0.01572, 0.01573, 0.01577" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006063;
      rise_capacitance : 0.006063;
      rise_capacitance_range (0.002316, 0.00981);
      fall_capacitance : 0.006063;
      fall_capacitance_range (0.002316, 0.00981);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006043");
        }
        fall_power (scalar) {
          values ("0.0006041");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006311;
      rise_capacitance : 0.006311;
      rise_capacitance_range (0.002427, 0.01019);
      fall_capacitance : 0.006311;
      fall_capacitance_range (0.002427, 0.01019);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001499");
        }
        fall_power (scalar) {
          values ("0.001499");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006353;
      rise_capacitance : 0.006353;
      rise_capacitance_range (0.005293, 0.007409);
      fall_capacitance : 0.006353;
      fall_capacitance_range (0.005293, 0.00741);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0008896");
        }
        fall_power (scalar) {
          values ("0.007409");
        }
      }
    }
  }
}
