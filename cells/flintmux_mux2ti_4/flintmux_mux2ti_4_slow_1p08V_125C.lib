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
    area : 19.9584;
    cell_footprint : "mux2ti";
    cell_leakage_power : 1931;
    leakage_power () {
      value : 2126;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 2405;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 2192;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1795;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1520;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 2471;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 1329;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1605;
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
            "0.2537, 0.2916, 0.3791, 0.5628, 0.9547, 1.603", \
            "0.2937, 0.3316, 0.4193, 0.6021, 0.9929, 1.641", \
            "0.3952, 0.4344, 0.5234, 0.7062, 1.097, 1.745", \
            "0.6687, 0.7156, 0.816, 1.003, 1.394, 2.041", \
            "0.9077, 0.9628, 1.079, 1.275, 1.665, 2.311" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07201, 0.09639, 0.1789, 0.4131, 0.9641, 1.89", \
            "0.07232, 0.09684, 0.1793, 0.4133, 0.9641, 1.89", \
            "0.07759, 0.1013, 0.1823, 0.4145, 0.9644, 1.89", \
            "0.1095, 0.1328, 0.2069, 0.4262, 0.9681, 1.891", \
            "0.149, 0.1731, 0.2427, 0.4459, 0.9755, 1.895" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.31, 0.3519, 0.4427, 0.6137, 0.9535, 1.506", \
            "0.3463, 0.387, 0.4784, 0.6495, 0.9881, 1.541", \
            "0.4368, 0.4778, 0.5697, 0.7407, 1.079, 1.632", \
            "0.6909, 0.7375, 0.8384, 1.016, 1.356, 1.908", \
            "0.9079, 0.9609, 1.075, 1.262, 1.605, 2.156" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.08794, 0.1114, 0.1824, 0.3655, 0.7959, 1.531", \
            "0.08809, 0.1115, 0.1827, 0.3658, 0.796, 1.531", \
            "0.09078, 0.1139, 0.1846, 0.3666, 0.7962, 1.531", \
            "0.1194, 0.1416, 0.2078, 0.3813, 0.8024, 1.533", \
            "0.1582, 0.1802, 0.2429, 0.406, 0.8146, 1.539" \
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
            "0.2507, 0.2882, 0.3753, 0.5588, 0.9503, 1.598", \
            "0.2918, 0.3294, 0.4167, 0.5994, 0.9901, 1.638", \
            "0.3945, 0.4334, 0.5221, 0.7048, 1.096, 1.744", \
            "0.669, 0.7158, 0.816, 1.003, 1.394, 2.041", \
            "0.9082, 0.9633, 1.079, 1.275, 1.665, 2.311" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07145, 0.09575, 0.1784, 0.4129, 0.964, 1.89", \
            "0.07194, 0.09621, 0.1787, 0.413, 0.964, 1.89", \
            "0.07717, 0.1009, 0.1819, 0.4145, 0.9643, 1.89", \
            "0.1094, 0.1324, 0.2067, 0.4261, 0.9683, 1.892", \
            "0.1491, 0.173, 0.2425, 0.4459, 0.9756, 1.895" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.3154, 0.3575, 0.4484, 0.6197, 0.9595, 1.511", \
            "0.3506, 0.3914, 0.4831, 0.6543, 0.9929, 1.545", \
            "0.44, 0.4812, 0.5733, 0.7444, 1.083, 1.636", \
            "0.693, 0.7397, 0.8408, 1.018, 1.358, 1.911", \
            "0.9096, 0.9627, 1.077, 1.264, 1.607, 2.158" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.08813, 0.1117, 0.1826, 0.3657, 0.796, 1.531", \
            "0.08829, 0.1119, 0.1832, 0.3658, 0.7961, 1.531", \
            "0.09096, 0.1142, 0.1847, 0.3666, 0.7963, 1.531", \
            "0.1195, 0.1418, 0.2081, 0.3816, 0.8027, 1.533", \
            "0.1582, 0.1803, 0.2432, 0.4062, 0.815, 1.539" \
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
            "0.2203, 0.2579, 0.3452, 0.5277, 0.9184, 1.566", \
            "0.2677, 0.3055, 0.393, 0.5753, 0.9661, 1.614", \
            "0.3747, 0.4149, 0.5045, 0.6873, 1.078, 1.726", \
            "0.6338, 0.6861, 0.7937, 0.981, 1.37, 2.017", \
            "0.8445, 0.9063, 1.037, 1.237, 1.624, 2.268" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07148, 0.09576, 0.1784, 0.4129, 0.964, 1.89", \
            "0.07279, 0.09689, 0.1795, 0.4133, 0.9641, 1.89", \
            "0.08401, 0.1064, 0.1845, 0.4148, 0.9644, 1.89", \
            "0.136, 0.1586, 0.2236, 0.4313, 0.9695, 1.892", \
            "0.1897, 0.2144, 0.2781, 0.4594, 0.9784, 1.896" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2695, 0.3106, 0.4019, 0.5723, 0.9109, 1.463", \
            "0.3084, 0.3491, 0.4405, 0.611, 0.9492, 1.501", \
            "0.4115, 0.4529, 0.5451, 0.716, 1.054, 1.606", \
            "0.6746, 0.7249, 0.8305, 1.008, 1.347, 1.898", \
            "0.8793, 0.9378, 1.063, 1.253, 1.593, 2.143" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.08796, 0.1114, 0.1823, 0.3655, 0.796, 1.531", \
            "0.08843, 0.1118, 0.183, 0.3662, 0.796, 1.531", \
            "0.09527, 0.1174, 0.1864, 0.3673, 0.7964, 1.531", \
            "0.148, 0.1677, 0.2245, 0.3886, 0.8051, 1.534", \
            "0.2058, 0.2265, 0.2799, 0.423, 0.82, 1.541" \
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
            "0.2778, 0.3216, 0.4091, 0.5915, 0.9833, 1.632", \
            "0.3266, 0.3645, 0.4522, 0.6349, 1.026, 1.674", \
            "0.4069, 0.4448, 0.5325, 0.715, 1.106, 1.754", \
            "0.5605, 0.5985, 0.6862, 0.8685, 1.259, 1.907", \
            "0.6732, 0.7116, 0.7998, 0.9822, 1.373, 2.02" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07197, 0.09637, 0.1789, 0.4129, 0.9638, 1.89", \
            "0.07218, 0.09637, 0.1791, 0.4135, 0.9637, 1.89", \
            "0.07188, 0.09646, 0.1794, 0.4133, 0.9641, 1.89", \
            "0.07239, 0.09696, 0.1796, 0.4127, 0.9636, 1.89", \
            "0.07466, 0.09875, 0.1802, 0.4135, 0.9634, 1.889" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.3447, 0.3853, 0.4762, 0.6467, 0.986, 1.538", \
            "0.3868, 0.4275, 0.5189, 0.6894, 1.028, 1.58", \
            "0.4622, 0.5028, 0.594, 0.7646, 1.103, 1.655", \
            "0.622, 0.6626, 0.7537, 0.9238, 1.261, 1.813", \
            "0.7541, 0.7949, 0.8863, 1.057, 1.394, 1.946" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0881, 0.1116, 0.1827, 0.3657, 0.7959, 1.531", \
            "0.08824, 0.1118, 0.183, 0.3658, 0.7961, 1.531", \
            "0.08783, 0.1114, 0.1829, 0.3657, 0.796, 1.531", \
            "0.08786, 0.1115, 0.1825, 0.3654, 0.795, 1.53", \
            "0.08891, 0.1125, 0.1837, 0.3658, 0.7952, 1.529" \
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
            "0.2778, 0.3216, 0.4091, 0.5915, 0.9833, 1.632", \
            "0.3266, 0.3645, 0.4522, 0.6349, 1.026, 1.674", \
            "0.4069, 0.4448, 0.5325, 0.715, 1.106, 1.754", \
            "0.6338, 0.6861, 0.7937, 0.981, 1.37, 2.017", \
            "0.8445, 0.9063, 1.037, 1.237, 1.624, 2.268" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07197, 0.09637, 0.1789, 0.4129, 0.964, 1.89", \
            "0.07279, 0.09689, 0.1795, 0.4135, 0.9641, 1.89", \
            "0.08401, 0.1064, 0.1845, 0.4148, 0.9644, 1.89", \
            "0.136, 0.1586, 0.2236, 0.4313, 0.9695, 1.892", \
            "0.1897, 0.2144, 0.2781, 0.4594, 0.9784, 1.896" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.3447, 0.3853, 0.4762, 0.6467, 0.986, 1.538", \
            "0.3868, 0.4275, 0.5189, 0.6894, 1.028, 1.58", \
            "0.4622, 0.5028, 0.594, 0.7646, 1.103, 1.655", \
            "0.6746, 0.7249, 0.8305, 1.008, 1.347, 1.898", \
            "0.8793, 0.9378, 1.063, 1.253, 1.593, 2.143" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0881, 0.1116, 0.1827, 0.3657, 0.796, 1.531", \
            "0.08843, 0.1118, 0.183, 0.3662, 0.7961, 1.531", \
            "0.09527, 0.1174, 0.1864, 0.3673, 0.7964, 1.531", \
            "0.148, 0.1677, 0.2245, 0.3886, 0.8051, 1.534", \
            "0.2058, 0.2265, 0.2799, 0.423, 0.82, 1.541" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01568, 0.01577, 0.0163, 0.01698, 0.0173, 0.01744", \
            "0.01561, 0.01562, 0.01617, 0.01687, 0.01721, 0.01735", \
            "0.01567, 0.01556, 0.01595, 0.01655, 0.01695, 0.01713", \
            "0.01685, 0.01614, 0.01604, 0.01641, 0.01684, 0.01712", \
            "0.01912, 0.01762, 0.01694, 0.017, 0.01733, 0.01762" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0195, 0.01928, 0.01978, 0.02034, 0.0206, 0.02085", \
            "0.01947, 0.01913, 0.01963, 0.02035, 0.02076, 0.02094", \
            "0.01952, 0.01912, 0.01948, 0.02015, 0.02059, 0.0208", \
            "0.02082, 0.01984, 0.01957, 0.02001, 0.02048, 0.02078", \
            "0.02321, 0.02148, 0.02049, 0.02057, 0.02097, 0.02127" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01428, 0.01438, 0.0149, 0.01563, 0.01598, 0.01611", \
            "0.0142, 0.01422, 0.01479, 0.01546, 0.0158, 0.01593", \
            "0.01424, 0.01413, 0.01453, 0.01513, 0.01554, 0.01571", \
            "0.01541, 0.0147, 0.0146, 0.01497, 0.0154, 0.01567", \
            "0.01767, 0.01617, 0.0155, 0.01555, 0.01589, 0.01617" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02094, 0.02074, 0.02119, 0.02176, 0.02212, 0.02237", \
            "0.02089, 0.02054, 0.02105, 0.02179, 0.02219, 0.02237", \
            "0.02093, 0.0205, 0.02087, 0.02155, 0.022, 0.02222", \
            "0.02221, 0.02122, 0.02095, 0.02139, 0.02188, 0.02218", \
            "0.02459, 0.02286, 0.02186, 0.02196, 0.02236, 0.02267" \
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
            "0.01414, 0.01432, 0.01499, 0.01557, 0.01579, 0.01589", \
            "0.01367, 0.01368, 0.01427, 0.015, 0.01533, 0.01546", \
            "0.01385, 0.0136, 0.01393, 0.01455, 0.01497, 0.01517", \
            "0.01694, 0.01572, 0.01529, 0.01553, 0.01594, 0.01621", \
            "0.02175, 0.01947, 0.01818, 0.01801, 0.01825, 0.01851" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02311, 0.0229, 0.02353, 0.02409, 0.0243, 0.02442", \
            "0.02265, 0.02235, 0.02291, 0.02359, 0.02392, 0.02407", \
            "0.02285, 0.02234, 0.02263, 0.02329, 0.02371, 0.02393", \
            "0.0263, 0.02476, 0.02403, 0.02429, 0.02471, 0.02499", \
            "0.03139, 0.02885, 0.02698, 0.02675, 0.02702, 0.02727" \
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
            "0.02344, 0.02348, 0.024, 0.02439, 0.02487, 0.02492", \
            "0.02326, 0.02329, 0.02382, 0.02438, 0.02471, 0.02488", \
            "0.0234, 0.02343, 0.02398, 0.02451, 0.02482, 0.02497", \
            "0.02429, 0.02431, 0.02482, 0.02541, 0.02574, 0.0259", \
            "0.02574, 0.02569, 0.02608, 0.02669, 0.02708, 0.02724" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0184, 0.01823, 0.01862, 0.01923, 0.01964, 0.01981", \
            "0.01812, 0.0178, 0.01829, 0.01895, 0.01932, 0.01948", \
            "0.01803, 0.01772, 0.01822, 0.01888, 0.01923, 0.01939", \
            "0.01869, 0.0184, 0.01886, 0.0195, 0.01988, 0.02004", \
            "0.0201, 0.01977, 0.02015, 0.02077, 0.02117, 0.02136" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01879, 0.0189, 0.01949, 0.01998, 0.02033, 0.02041", \
            "0.01847, 0.01848, 0.01905, 0.01969, 0.02002, 0.02017", \
            "0.01862, 0.01852, 0.01895, 0.01953, 0.0199, 0.02007", \
            "0.02061, 0.02001, 0.02005, 0.02047, 0.02084, 0.02105", \
            "0.02374, 0.02258, 0.02213, 0.02235, 0.02267, 0.02287" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02076, 0.02057, 0.02107, 0.02166, 0.02197, 0.02212", \
            "0.02039, 0.02008, 0.0206, 0.02127, 0.02162, 0.02178", \
            "0.02044, 0.02003, 0.02043, 0.02108, 0.02147, 0.02166", \
            "0.02249, 0.02158, 0.02144, 0.0219, 0.0223, 0.02252", \
            "0.02575, 0.02431, 0.02357, 0.02376, 0.0241, 0.02432" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002894;
      rise_capacitance : 0.002928;
      rise_capacitance_range (0.002617, 0.003232);
      fall_capacitance : 0.002861;
      fall_capacitance_range (0.002555, 0.003166);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001306");
        }
        fall_power (scalar) {
          values ("0.00134");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002866;
      rise_capacitance : 0.002899;
      rise_capacitance_range (0.002534, 0.003259);
      fall_capacitance : 0.002833;
      fall_capacitance_range (0.002472, 0.003193);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001606");
        }
        fall_power (scalar) {
          values ("0.00163");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006127;
      rise_capacitance : 0.006096;
      rise_capacitance_range (0.004884, 0.0073);
      fall_capacitance : 0.006159;
      fall_capacitance_range (0.005049, 0.007303);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006755");
        }
        fall_power (scalar) {
          values ("0.006488");
        }
      }
    }
  }
}
