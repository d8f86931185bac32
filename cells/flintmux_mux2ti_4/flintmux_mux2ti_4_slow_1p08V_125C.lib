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
  cell (flintmux_mux2ti_4) {
    area : 27.216;
    cell_footprint : "mux2ti";
    cell_leakage_power : 1916;
    leakage_power () {
      value : 2159;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 2425;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 2221;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1796;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1529;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 2488;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 1222;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1489;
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
            "0.2658, 0.3037, 0.393, 0.5763, 0.9681, 1.616", \
            "0.2962, 0.3344, 0.4237, 0.6071, 0.9984, 1.647", \
            "0.39, 0.4281, 0.5174, 0.7013, 1.093, 1.741", \
            "0.7007, 0.7484, 0.8491, 1.036, 1.426, 2.073", \
            "0.9523, 1.011, 1.135, 1.332, 1.721, 2.367" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0816, 0.106, 0.1871, 0.4183, 0.9673, 1.893", \
            "0.08183, 0.1063, 0.1876, 0.4187, 0.9673, 1.893", \
            "0.08186, 0.1063, 0.188, 0.4187, 0.9673, 1.893", \
            "0.1308, 0.1523, 0.2175, 0.4297, 0.9687, 1.893", \
            "0.1891, 0.2129, 0.2747, 0.4597, 0.979, 1.896" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.3553, 0.3997, 0.4963, 0.6742, 1.018, 1.571", \
            "0.3841, 0.4268, 0.5233, 0.7007, 1.044, 1.598", \
            "0.4716, 0.5142, 0.6107, 0.7887, 1.132, 1.686", \
            "0.7937, 0.8415, 0.9452, 1.126, 1.47, 2.023", \
            "1.059, 1.116, 1.238, 1.431, 1.78, 2.333" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1042, 0.1305, 0.2023, 0.3833, 0.8074, 1.538", \
            "0.1047, 0.1298, 0.2028, 0.3836, 0.8072, 1.538", \
            "0.1049, 0.1301, 0.2027, 0.3838, 0.8074, 1.538", \
            "0.1446, 0.1657, 0.2275, 0.3958, 0.8103, 1.539", \
            "0.2049, 0.2267, 0.2841, 0.4337, 0.8299, 1.546" \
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
            "0.2653, 0.3032, 0.3924, 0.5756, 0.9674, 1.615", \
            "0.2955, 0.3336, 0.4228, 0.6062, 0.9975, 1.646", \
            "0.3896, 0.4276, 0.5168, 0.7006, 1.092, 1.74", \
            "0.7005, 0.7482, 0.8489, 1.035, 1.425, 2.073", \
            "0.9522, 1.011, 1.135, 1.332, 1.72, 2.366" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.08152, 0.106, 0.187, 0.4183, 0.9673, 1.893", \
            "0.08175, 0.1062, 0.1875, 0.4186, 0.9673, 1.893", \
            "0.0818, 0.1062, 0.1879, 0.4187, 0.9672, 1.893", \
            "0.1308, 0.1523, 0.2175, 0.4297, 0.9687, 1.893", \
            "0.1891, 0.2129, 0.2747, 0.4597, 0.979, 1.896" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.3552, 0.3997, 0.4963, 0.6736, 1.018, 1.571", \
            "0.3844, 0.427, 0.5236, 0.7007, 1.044, 1.598", \
            "0.4718, 0.5144, 0.611, 0.7887, 1.132, 1.686", \
            "0.7939, 0.8416, 0.9453, 1.126, 1.47, 2.023", \
            "1.059, 1.116, 1.238, 1.431, 1.78, 2.333" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1042, 0.1305, 0.2024, 0.3833, 0.8074, 1.538", \
            "0.1048, 0.1298, 0.2028, 0.3836, 0.8072, 1.538", \
            "0.105, 0.1302, 0.2027, 0.3839, 0.8074, 1.538", \
            "0.1445, 0.1656, 0.2274, 0.3957, 0.8103, 1.539", \
            "0.2049, 0.2266, 0.2841, 0.4337, 0.83, 1.546" \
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
            "0.267, 0.3049, 0.394, 0.577, 0.9692, 1.617", \
            "0.2992, 0.3372, 0.4266, 0.6101, 1.001, 1.649", \
            "0.3896, 0.4276, 0.5169, 0.7008, 1.092, 1.74", \
            "0.6854, 0.7304, 0.8289, 1.016, 1.407, 2.054", \
            "0.9441, 0.9982, 1.114, 1.31, 1.701, 2.347" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07678, 0.1014, 0.184, 0.4172, 0.9672, 1.893", \
            "0.07695, 0.1016, 0.1846, 0.4173, 0.9671, 1.893", \
            "0.07704, 0.1017, 0.1845, 0.4175, 0.9672, 1.893", \
            "0.1069, 0.1297, 0.2042, 0.4252, 0.9687, 1.893", \
            "0.15, 0.1737, 0.2431, 0.4469, 0.9766, 1.896" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.3556, 0.4006, 0.4966, 0.6721, 1.014, 1.568", \
            "0.3872, 0.43, 0.5269, 0.7032, 1.045, 1.598", \
            "0.4671, 0.5099, 0.6067, 0.7833, 1.125, 1.678", \
            "0.744, 0.791, 0.8946, 1.076, 1.418, 1.971", \
            "0.9882, 1.042, 1.159, 1.352, 1.699, 2.252" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.09998, 0.1244, 0.1966, 0.3787, 0.8057, 1.538", \
            "0.1001, 0.1245, 0.1969, 0.379, 0.8055, 1.538", \
            "0.1001, 0.1245, 0.197, 0.379, 0.8057, 1.538", \
            "0.1247, 0.1476, 0.2152, 0.3888, 0.8086, 1.539", \
            "0.1658, 0.1886, 0.2532, 0.4174, 0.824, 1.545" \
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
            "0.3282, 0.3901, 0.4787, 0.662, 1.055, 1.703", \
            "0.3842, 0.4226, 0.5124, 0.6971, 1.089, 1.737", \
            "0.4798, 0.5181, 0.6079, 0.7924, 1.184, 1.832", \
            "0.6791, 0.7175, 0.8072, 0.9913, 1.383, 2.031", \
            "0.8273, 0.8659, 0.9558, 1.14, 1.531, 2.179" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07699, 0.1016, 0.1842, 0.4172, 0.9671, 1.893", \
            "0.0772, 0.1016, 0.1846, 0.4175, 0.9672, 1.893", \
            "0.07714, 0.1018, 0.1847, 0.4177, 0.9671, 1.893", \
            "0.07783, 0.1023, 0.185, 0.4173, 0.967, 1.893", \
            "0.07915, 0.1035, 0.1857, 0.4175, 0.9666, 1.892" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.4245, 0.4669, 0.5634, 0.7391, 1.082, 1.635", \
            "0.4594, 0.5022, 0.5991, 0.776, 1.117, 1.67", \
            "0.5517, 0.5945, 0.6914, 0.8681, 1.209, 1.762", \
            "0.749, 0.7917, 0.8883, 1.064, 1.405, 1.958", \
            "0.9047, 0.9474, 1.044, 1.221, 1.561, 2.114" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1, 0.1244, 0.1967, 0.3786, 0.8056, 1.538", \
            "0.1001, 0.1246, 0.197, 0.379, 0.8057, 1.538", \
            "0.1002, 0.1246, 0.197, 0.379, 0.8059, 1.538", \
            "0.1001, 0.1245, 0.1967, 0.3785, 0.8056, 1.538", \
            "0.1007, 0.1249, 0.1973, 0.3789, 0.8046, 1.537" \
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
            "0.3282, 0.3901, 0.4787, 0.662, 1.055, 1.703", \
            "0.3842, 0.4226, 0.5124, 0.6971, 1.089, 1.737", \
            "0.4798, 0.5181, 0.6079, 0.7924, 1.184, 1.832", \
            "0.6854, 0.7304, 0.8289, 1.016, 1.407, 2.054", \
            "0.9441, 0.9982, 1.114, 1.31, 1.701, 2.347" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07699, 0.1016, 0.1842, 0.4172, 0.9672, 1.893", \
            "0.0772, 0.1016, 0.1846, 0.4175, 0.9672, 1.893", \
            "0.07714, 0.1018, 0.1847, 0.4177, 0.9672, 1.893", \
            "0.1069, 0.1297, 0.2042, 0.4252, 0.9687, 1.893", \
            "0.15, 0.1737, 0.2431, 0.4469, 0.9766, 1.896" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.4245, 0.4669, 0.5634, 0.7391, 1.082, 1.635", \
            "0.4594, 0.5022, 0.5991, 0.776, 1.117, 1.67", \
            "0.5517, 0.5945, 0.6914, 0.8681, 1.209, 1.762", \
            "0.749, 0.7917, 0.8946, 1.076, 1.418, 1.971", \
            "0.9882, 1.042, 1.159, 1.352, 1.699, 2.252" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1, 0.1244, 0.1967, 0.3787, 0.8057, 1.538", \
            "0.1001, 0.1246, 0.197, 0.379, 0.8057, 1.538", \
            "0.1002, 0.1246, 0.197, 0.379, 0.8059, 1.538", \
            "0.1247, 0.1476, 0.2152, 0.3888, 0.8086, 1.539", \
            "0.1658, 0.1886, 0.2532, 0.4174, 0.824, 1.545" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01598, 0.01658, 0.01723, 0.01795, 0.01833, 0.01848", \
            "0.01637, 0.01643, 0.01706, 0.01774, 0.01811, 0.01825", \
            "0.01617, 0.01619, 0.01668, 0.01734, 0.0178, 0.018", \
            "0.0179, 0.01711, 0.0169, 0.01723, 0.0177, 0.01803", \
            "0.02116, 0.01934, 0.01832, 0.01823, 0.01853, 0.01884" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01758, 0.0232, 0.0236, 0.02432, 0.02451, 0.02453", \
            "0.02298, 0.02285, 0.0234, 0.02413, 0.02444, 0.02441", \
            "0.023, 0.02271, 0.0231, 0.02379, 0.0242, 0.02422", \
            "0.02504, 0.02389, 0.02341, 0.02374, 0.02422, 0.02442", \
            "0.02863, 0.02648, 0.02494, 0.02473, 0.02504, 0.02532" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01577, 0.01632, 0.01698, 0.0177, 0.01808, 0.01822", \
            "0.01612, 0.01618, 0.01681, 0.01749, 0.01785, 0.01798", \
            "0.01592, 0.01594, 0.01643, 0.01708, 0.01753, 0.01773", \
            "0.01765, 0.01685, 0.01665, 0.01697, 0.01743, 0.01775", \
            "0.0209, 0.01908, 0.01806, 0.01797, 0.01827, 0.01857" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0177, 0.02347, 0.02385, 0.02461, 0.02483, 0.02486", \
            "0.02323, 0.02311, 0.02366, 0.02438, 0.02473, 0.02469", \
            "0.02326, 0.02297, 0.02337, 0.02406, 0.02447, 0.0245", \
            "0.02532, 0.02416, 0.02368, 0.02402, 0.0245, 0.0247", \
            "0.02891, 0.02675, 0.02522, 0.02501, 0.02533, 0.0256" \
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
            "0.01657, 0.01711, 0.01775, 0.0185, 0.01887, 0.01901", \
            "0.0164, 0.01646, 0.017, 0.01764, 0.01802, 0.01816", \
            "0.01606, 0.01609, 0.01662, 0.01737, 0.01781, 0.01801", \
            "0.0178, 0.01729, 0.01729, 0.01774, 0.01824, 0.01855", \
            "0.02157, 0.02028, 0.01968, 0.01979, 0.02018, 0.0205" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02811, 0.03358, 0.03403, 0.03457, 0.03485, 0.0351", \
            "0.03296, 0.03282, 0.03334, 0.03395, 0.03426, 0.03431", \
            "0.0329, 0.0326, 0.03306, 0.0338, 0.03423, 0.03427", \
            "0.03485, 0.03395, 0.03375, 0.03424, 0.03478, 0.03498", \
            "0.03874, 0.03709, 0.03613, 0.03622, 0.03667, 0.03698" \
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
            "0.0223, 0.02979, 0.03029, 0.03108, 0.03119, 0.03169", \
            "0.02897, 0.02919, 0.02987, 0.03051, 0.03096, 0.03124", \
            "0.02897, 0.02909, 0.02977, 0.03044, 0.03085, 0.03103", \
            "0.02976, 0.02979, 0.03035, 0.03106, 0.03151, 0.03171", \
            "0.03119, 0.03117, 0.03165, 0.03232, 0.03278, 0.03301" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01327, 0.02189, 0.02229, 0.02302, 0.0236, 0.02377", \
            "0.02139, 0.02121, 0.02175, 0.02239, 0.02282, 0.023", \
            "0.02127, 0.02098, 0.02147, 0.02216, 0.02259, 0.02277", \
            "0.02202, 0.02165, 0.02205, 0.02279, 0.02323, 0.02343", \
            "0.02347, 0.02307, 0.02341, 0.02412, 0.02459, 0.0248" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01944, 0.02345, 0.02402, 0.02479, 0.02503, 0.02535", \
            "0.02268, 0.02283, 0.02343, 0.02408, 0.02449, 0.0247", \
            "0.02252, 0.02259, 0.02319, 0.02391, 0.02433, 0.02452", \
            "0.02378, 0.02354, 0.02382, 0.0244, 0.02487, 0.02513", \
            "0.02638, 0.02573, 0.02566, 0.02606, 0.02648, 0.02676" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02069, 0.02773, 0.02816, 0.02879, 0.02922, 0.02944", \
            "0.02718, 0.02701, 0.02754, 0.02817, 0.02854, 0.02865", \
            "0.02708, 0.02679, 0.02726, 0.02798, 0.02841, 0.02852", \
            "0.02844, 0.0278, 0.0279, 0.02851, 0.02901, 0.02921", \
            "0.03111, 0.03008, 0.02977, 0.03017, 0.03063, 0.03089" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003531;
      rise_capacitance : 0.003529;
      rise_capacitance_range (0.002695, 0.004341);
      fall_capacitance : 0.003532;
      fall_capacitance_range (0.002673, 0.004338);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001187");
        }
        fall_power (scalar) {
          values ("0.001319");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003532;
      rise_capacitance : 0.003531;
      rise_capacitance_range (0.002694, 0.004344);
      fall_capacitance : 0.003534;
      fall_capacitance_range (0.002672, 0.004341);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001708");
        }
        fall_power (scalar) {
          values ("0.001834");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01053;
      rise_capacitance : 0.01056;
      rise_capacitance_range (0.009975, 0.01141);
      fall_capacitance : 0.0105;
      fall_capacitance_range (0.009906, 0.01134);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001295");
        }
        fall_power (scalar) {
          values ("0.01075");
        }
      }
    }
  }
}
