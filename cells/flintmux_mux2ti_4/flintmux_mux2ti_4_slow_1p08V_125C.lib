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
            "0.3012, 0.3392, 0.427, 0.6092, 1, 1.648", \
            "0.4263, 0.4662, 0.5562, 0.7386, 1.129, 1.777", \
            "0.7421, 0.7934, 0.9018, 1.094, 1.484, 2.13", \
            "1.055, 1.118, 1.252, 1.464, 1.856, 2.5" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07201, 0.09639, 0.1789, 0.4131, 0.9641, 1.89", \
            "0.07289, 0.09728, 0.1798, 0.4135, 0.9641, 1.89", \
            "0.08026, 0.104, 0.1843, 0.4154, 0.9644, 1.89", \
            "0.1263, 0.1503, 0.2229, 0.4348, 0.9704, 1.892", \
            "0.1847, 0.2112, 0.2834, 0.4734, 0.9852, 1.898" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.31, 0.3519, 0.4427, 0.6137, 0.9535, 1.506", \
            "0.352, 0.3928, 0.4841, 0.6552, 0.9941, 1.547", \
            "0.4615, 0.5031, 0.5961, 0.7681, 1.108, 1.661", \
            "0.758, 0.8077, 0.9148, 1.097, 1.438, 1.99", \
            "1.038, 1.098, 1.226, 1.428, 1.777, 2.328" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.08794, 0.1114, 0.1824, 0.3655, 0.7959, 1.531", \
            "0.08833, 0.1118, 0.183, 0.366, 0.796, 1.531", \
            "0.09275, 0.1159, 0.1861, 0.3676, 0.7967, 1.531", \
            "0.1342, 0.1568, 0.2224, 0.3917, 0.8071, 1.534", \
            "0.1912, 0.215, 0.2801, 0.4365, 0.8307, 1.545" \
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
            "0.2997, 0.3374, 0.4252, 0.6072, 0.998, 1.646", \
            "0.4289, 0.4689, 0.5591, 0.7419, 1.133, 1.78", \
            "0.7605, 0.8135, 0.9254, 1.12, 1.51, 2.157", \
            "1.094, 1.159, 1.301, 1.52, 1.915, 2.559" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07145, 0.09575, 0.1784, 0.4129, 0.964, 1.89", \
            "0.07261, 0.09689, 0.1794, 0.4133, 0.9641, 1.89", \
            "0.081, 0.1047, 0.185, 0.4156, 0.9645, 1.89", \
            "0.1315, 0.1562, 0.2292, 0.4386, 0.9716, 1.892", \
            "0.195, 0.223, 0.2987, 0.4856, 0.99, 1.899" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.3154, 0.3575, 0.4484, 0.6197, 0.9595, 1.511", \
            "0.3564, 0.3974, 0.4889, 0.6601, 0.999, 1.552", \
            "0.4664, 0.5083, 0.6017, 0.7747, 1.115, 1.668", \
            "0.7759, 0.8269, 0.9366, 1.121, 1.463, 2.015", \
            "1.076, 1.137, 1.272, 1.48, 1.833, 2.384" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.08813, 0.1117, 0.1826, 0.3657, 0.796, 1.531", \
            "0.08867, 0.1122, 0.1836, 0.3661, 0.7962, 1.531", \
            "0.09356, 0.1168, 0.187, 0.3683, 0.7969, 1.531", \
            "0.1386, 0.1617, 0.2277, 0.3962, 0.809, 1.535", \
            "0.2008, 0.2259, 0.293, 0.4482, 0.8377, 1.548" \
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
            "0.2784, 0.3165, 0.4046, 0.5867, 0.9776, 1.625", \
            "0.4428, 0.4848, 0.5766, 0.7596, 1.15, 1.798", \
            "0.9392, 0.9991, 1.123, 1.319, 1.707, 2.353", \
            "1.433, 1.507, 1.674, 1.907, 2.298, 2.94" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07148, 0.09576, 0.1784, 0.4129, 0.964, 1.89", \
            "0.0735, 0.09776, 0.1797, 0.4136, 0.9642, 1.89", \
            "0.08978, 0.1123, 0.189, 0.4169, 0.9647, 1.89", \
            "0.1696, 0.1941, 0.2568, 0.4476, 0.9731, 1.893", \
            "0.2687, 0.2962, 0.365, 0.5185, 0.9959, 1.9" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2695, 0.3106, 0.4019, 0.5723, 0.9109, 1.463", \
            "0.3159, 0.3567, 0.4483, 0.6188, 0.957, 1.509", \
            "0.4702, 0.5126, 0.6062, 0.7778, 1.116, 1.669", \
            "0.96, 1.016, 1.134, 1.319, 1.66, 2.211", \
            "1.413, 1.482, 1.635, 1.853, 2.202, 2.75" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.08796, 0.1114, 0.1823, 0.3655, 0.796, 1.531", \
            "0.08889, 0.1124, 0.1835, 0.3664, 0.7961, 1.531", \
            "0.0995, 0.1218, 0.19, 0.3694, 0.7971, 1.531", \
            "0.1783, 0.1991, 0.2536, 0.4059, 0.8119, 1.536", \
            "0.2765, 0.2997, 0.3557, 0.4794, 0.8443, 1.549" \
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
            "0.3304, 0.3683, 0.4562, 0.6388, 1.03, 1.678", \
            "0.4376, 0.4754, 0.563, 0.7456, 1.136, 1.784", \
            "0.6586, 0.6965, 0.7841, 0.9663, 1.357, 2.005", \
            "0.823, 0.8613, 0.949, 1.131, 1.522, 2.169" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07197, 0.09637, 0.1789, 0.4129, 0.9638, 1.89", \
            "0.07222, 0.09665, 0.1795, 0.4135, 0.964, 1.89", \
            "0.0722, 0.09664, 0.1795, 0.4136, 0.964, 1.89", \
            "0.07274, 0.09692, 0.1791, 0.413, 0.9639, 1.89", \
            "0.07516, 0.09901, 0.1805, 0.4134, 0.9635, 1.889" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.3447, 0.3853, 0.4762, 0.6467, 0.986, 1.538", \
            "0.3898, 0.4305, 0.5218, 0.693, 1.031, 1.583", \
            "0.4842, 0.5248, 0.616, 0.7859, 1.124, 1.676", \
            "0.7182, 0.7587, 0.8495, 1.019, 1.357, 1.909", \
            "0.9417, 0.9822, 1.073, 1.243, 1.581, 2.133" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0881, 0.1116, 0.1827, 0.3657, 0.7959, 1.531", \
            "0.08837, 0.1118, 0.1831, 0.3659, 0.796, 1.531", \
            "0.08806, 0.1116, 0.183, 0.3662, 0.796, 1.531", \
            "0.08783, 0.1113, 0.1825, 0.3655, 0.7956, 1.53", \
            "0.08926, 0.1125, 0.1835, 0.3654, 0.7952, 1.53" \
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
            "0.3304, 0.3683, 0.4562, 0.6388, 1.03, 1.678", \
            "0.4428, 0.4848, 0.5766, 0.7596, 1.15, 1.798", \
            "0.9392, 0.9991, 1.123, 1.319, 1.707, 2.353", \
            "1.433, 1.507, 1.674, 1.907, 2.298, 2.94" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07197, 0.09637, 0.1789, 0.4129, 0.964, 1.89", \
            "0.0735, 0.09776, 0.1797, 0.4136, 0.9642, 1.89", \
            "0.08978, 0.1123, 0.189, 0.4169, 0.9647, 1.89", \
            "0.1696, 0.1941, 0.2568, 0.4476, 0.9731, 1.893", \
            "0.2687, 0.2962, 0.365, 0.5185, 0.9959, 1.9" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.3447, 0.3853, 0.4762, 0.6467, 0.986, 1.538", \
            "0.3898, 0.4305, 0.5218, 0.693, 1.031, 1.583", \
            "0.4842, 0.5248, 0.616, 0.7859, 1.124, 1.676", \
            "0.96, 1.016, 1.134, 1.319, 1.66, 2.211", \
            "1.413, 1.482, 1.635, 1.853, 2.202, 2.75" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0881, 0.1116, 0.1827, 0.3657, 0.796, 1.531", \
            "0.08889, 0.1124, 0.1835, 0.3664, 0.7961, 1.531", \
            "0.0995, 0.1218, 0.19, 0.3694, 0.7971, 1.531", \
            "0.1783, 0.1991, 0.2536, 0.4059, 0.8119, 1.536", \
            "0.2765, 0.2997, 0.3557, 0.4794, 0.8443, 1.549" \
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
            "0.01562, 0.01562, 0.01617, 0.01685, 0.0172, 0.01734", \
            "0.01574, 0.01558, 0.01594, 0.01651, 0.01693, 0.01712", \
            "0.01763, 0.01661, 0.01627, 0.01652, 0.01693, 0.01722", \
            "0.0213, 0.01915, 0.01789, 0.01767, 0.01789, 0.01815" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0195, 0.01928, 0.01978, 0.02034, 0.0206, 0.02083", \
            "0.01948, 0.01914, 0.01963, 0.02033, 0.02074, 0.02092", \
            "0.0196, 0.01914, 0.01946, 0.02012, 0.02057, 0.02079", \
            "0.02156, 0.02031, 0.01977, 0.02009, 0.02056, 0.02086", \
            "0.02525, 0.023, 0.02136, 0.02115, 0.02145, 0.02174" \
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
            "0.01422, 0.01422, 0.01477, 0.01546, 0.0158, 0.01594", \
            "0.01434, 0.01416, 0.01451, 0.01509, 0.01551, 0.0157", \
            "0.01642, 0.0153, 0.01489, 0.01511, 0.01551, 0.01579", \
            "0.02048, 0.01818, 0.01673, 0.01642, 0.01661, 0.01686" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02094, 0.02074, 0.02119, 0.02177, 0.02212, 0.02237", \
            "0.02091, 0.02055, 0.02105, 0.02177, 0.02218, 0.02236", \
            "0.02102, 0.02054, 0.02085, 0.02152, 0.02198, 0.02222", \
            "0.02314, 0.02182, 0.02119, 0.02149, 0.02196, 0.02227", \
            "0.02721, 0.02484, 0.02308, 0.02271, 0.02297, 0.02326" \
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
            "0.01372, 0.01369, 0.01426, 0.01499, 0.01535, 0.01548", \
            "0.01419, 0.0138, 0.01394, 0.01448, 0.01494, 0.01518", \
            "0.02089, 0.01903, 0.01782, 0.01754, 0.01776, 0.01804", \
            "0.0325, 0.02917, 0.02613, 0.02482, 0.02445, 0.02451" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02311, 0.0229, 0.02353, 0.02409, 0.0243, 0.02442", \
            "0.02269, 0.02237, 0.02291, 0.02363, 0.02398, 0.02412", \
            "0.02311, 0.02248, 0.02259, 0.02322, 0.02368, 0.02391", \
            "0.02976, 0.0277, 0.02618, 0.02589, 0.02618, 0.02646", \
            "0.04117, 0.03785, 0.03438, 0.03288, 0.03257, 0.03268" \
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
            "0.02344, 0.02348, 0.024, 0.02439, 0.02488, 0.02492", \
            "0.02328, 0.0233, 0.02384, 0.02435, 0.02468, 0.02485", \
            "0.02341, 0.02344, 0.02398, 0.02454, 0.02485, 0.02501", \
            "0.02482, 0.0248, 0.02526, 0.02583, 0.02618, 0.02635", \
            "0.02693, 0.02684, 0.02719, 0.02773, 0.02813, 0.02832" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0184, 0.01823, 0.01862, 0.01923, 0.01964, 0.01981", \
            "0.01814, 0.01781, 0.01832, 0.01898, 0.01934, 0.0195", \
            "0.01803, 0.01772, 0.01823, 0.01888, 0.01923, 0.01939", \
            "0.01901, 0.01871, 0.01913, 0.01977, 0.02017, 0.02035", \
            "0.021, 0.02063, 0.02092, 0.02152, 0.02196, 0.02217" \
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
            "0.0185, 0.0185, 0.01905, 0.01967, 0.02001, 0.02016", \
            "0.0188, 0.01862, 0.01896, 0.01951, 0.0199, 0.02009", \
            "0.02285, 0.02192, 0.02154, 0.02168, 0.02197, 0.0222", \
            "0.02971, 0.028, 0.02666, 0.02628, 0.02629, 0.02642" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02076, 0.02057, 0.02107, 0.02166, 0.02197, 0.02212", \
            "0.02041, 0.02009, 0.02061, 0.0213, 0.02166, 0.02181", \
            "0.02057, 0.0201, 0.02041, 0.02105, 0.02146, 0.02165", \
            "0.02438, 0.02321, 0.02266, 0.02283, 0.02317, 0.02341", \
            "0.03108, 0.02924, 0.02765, 0.0272, 0.02727, 0.02743" \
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
