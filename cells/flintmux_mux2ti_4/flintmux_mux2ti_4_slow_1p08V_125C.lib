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
            "0.2496, 0.2872, 0.3746, 0.556, 0.9476, 1.596", \
            "0.281, 0.3188, 0.4065, 0.5885, 0.9793, 1.627", \
            "0.3708, 0.4086, 0.4962, 0.6786, 1.07, 1.718", \
            "0.66, 0.7051, 0.802, 0.9871, 1.377, 2.025", \
            "0.9126, 0.9668, 1.08, 1.274, 1.664, 2.309" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07196, 0.09639, 0.1789, 0.4131, 0.9641, 1.89", \
            "0.07212, 0.09642, 0.179, 0.4132, 0.964, 1.89", \
            "0.07225, 0.09667, 0.1792, 0.4131, 0.9641, 1.89", \
            "0.1027, 0.1252, 0.199, 0.4207, 0.9654, 1.89", \
            "0.145, 0.1683, 0.237, 0.4412, 0.9724, 1.892" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.3069, 0.3488, 0.4393, 0.6088, 0.9478, 1.5", \
            "0.3383, 0.3789, 0.4702, 0.6404, 0.9789, 1.531", \
            "0.4193, 0.4599, 0.5511, 0.7216, 1.06, 1.613", \
            "0.6842, 0.7297, 0.8285, 1.004, 1.343, 1.895", \
            "0.9089, 0.9615, 1.074, 1.26, 1.602, 2.153" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.08791, 0.1114, 0.1824, 0.3655, 0.796, 1.531", \
            "0.08797, 0.1114, 0.1827, 0.366, 0.796, 1.531", \
            "0.08799, 0.1115, 0.1827, 0.3659, 0.7959, 1.531", \
            "0.1151, 0.1368, 0.2025, 0.3762, 0.799, 1.531", \
            "0.1558, 0.1776, 0.2393, 0.4026, 0.8121, 1.536" \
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
            "0.2462, 0.2835, 0.3706, 0.552, 0.9435, 1.591", \
            "0.2786, 0.3161, 0.4033, 0.5852, 0.976, 1.624", \
            "0.3695, 0.407, 0.4942, 0.6764, 1.067, 1.715", \
            "0.6601, 0.705, 0.8016, 0.9868, 1.377, 2.024", \
            "0.9129, 0.967, 1.081, 1.274, 1.664, 2.31" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07138, 0.09569, 0.1784, 0.4129, 0.9641, 1.89", \
            "0.07148, 0.09563, 0.1787, 0.4129, 0.964, 1.89", \
            "0.07167, 0.09595, 0.1786, 0.4131, 0.9641, 1.89", \
            "0.1026, 0.1249, 0.1987, 0.4208, 0.9654, 1.89", \
            "0.145, 0.1683, 0.2368, 0.4412, 0.9727, 1.893" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.3123, 0.3543, 0.445, 0.6145, 0.9536, 1.506", \
            "0.3427, 0.3835, 0.4749, 0.6454, 0.9839, 1.536", \
            "0.4226, 0.4633, 0.5548, 0.7254, 1.064, 1.617", \
            "0.6861, 0.7317, 0.8308, 1.006, 1.345, 1.897", \
            "0.9105, 0.963, 1.076, 1.261, 1.604, 2.155" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.08809, 0.1116, 0.1827, 0.3656, 0.796, 1.531", \
            "0.08818, 0.1117, 0.183, 0.3661, 0.796, 1.531", \
            "0.08818, 0.1117, 0.183, 0.3659, 0.796, 1.531", \
            "0.1151, 0.1369, 0.2027, 0.3765, 0.7992, 1.531", \
            "0.1558, 0.1775, 0.2399, 0.403, 0.8125, 1.536" \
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
            "0.2151, 0.2524, 0.3397, 0.5213, 0.9123, 1.56", \
            "0.2453, 0.2828, 0.3701, 0.5519, 0.9426, 1.591", \
            "0.3405, 0.3779, 0.465, 0.6471, 1.038, 1.686", \
            "0.6218, 0.6717, 0.7741, 0.959, 1.348, 1.995", \
            "0.8446, 0.9055, 1.033, 1.23, 1.617, 2.261" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07137, 0.09561, 0.1782, 0.4129, 0.9639, 1.89", \
            "0.07158, 0.09582, 0.1783, 0.413, 0.9641, 1.89", \
            "0.07198, 0.09618, 0.1791, 0.413, 0.9641, 1.89", \
            "0.127, 0.148, 0.2125, 0.4247, 0.9661, 1.89", \
            "0.1851, 0.2088, 0.2703, 0.4539, 0.9754, 1.894" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2179, 0.3065, 0.3976, 0.5672, 0.9056, 1.458", \
            "0.2932, 0.3339, 0.425, 0.5947, 0.9328, 1.485", \
            "0.3824, 0.4229, 0.5139, 0.684, 1.022, 1.574", \
            "0.6623, 0.711, 0.8134, 0.9887, 1.327, 1.878", \
            "0.8749, 0.9328, 1.056, 1.244, 1.584, 2.134" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.08644, 0.1113, 0.1823, 0.3654, 0.7959, 1.531", \
            "0.08799, 0.1113, 0.1827, 0.3655, 0.796, 1.531", \
            "0.08801, 0.1115, 0.1828, 0.366, 0.796, 1.531", \
            "0.1405, 0.1594, 0.2162, 0.3822, 0.8005, 1.531", \
            "0.2021, 0.2222, 0.2745, 0.4183, 0.8175, 1.539" \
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
            "0.2719, 0.3175, 0.4048, 0.5863, 0.9785, 1.627", \
            "0.3161, 0.354, 0.4415, 0.6229, 1.014, 1.662", \
            "0.4004, 0.4383, 0.5261, 0.7087, 1.1, 1.748", \
            "0.5597, 0.5977, 0.6854, 0.8675, 1.258, 1.906", \
            "0.6757, 0.7142, 0.8023, 0.9847, 1.375, 2.022" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07196, 0.09634, 0.1789, 0.4131, 0.9638, 1.89", \
            "0.07206, 0.09652, 0.1793, 0.4134, 0.9641, 1.89", \
            "0.07214, 0.09658, 0.1793, 0.4134, 0.964, 1.89", \
            "0.07237, 0.09681, 0.1794, 0.4124, 0.9638, 1.89", \
            "0.07472, 0.09869, 0.1804, 0.4134, 0.9631, 1.889" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.3394, 0.3798, 0.4708, 0.6402, 0.9802, 1.532", \
            "0.3758, 0.4164, 0.5074, 0.6761, 1.014, 1.566", \
            "0.456, 0.4967, 0.5881, 0.7586, 1.097, 1.649", \
            "0.6241, 0.6646, 0.7556, 0.9254, 1.263, 1.815", \
            "0.7622, 0.803, 0.8944, 1.065, 1.402, 1.953" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.08809, 0.1116, 0.1827, 0.3656, 0.796, 1.531", \
            "0.08819, 0.1117, 0.1831, 0.3659, 0.7961, 1.531", \
            "0.08821, 0.1117, 0.1828, 0.366, 0.7961, 1.531", \
            "0.08773, 0.1113, 0.1824, 0.3644, 0.7955, 1.531", \
            "0.0889, 0.1124, 0.1833, 0.3657, 0.7945, 1.529" \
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
            "0.2719, 0.3175, 0.4048, 0.5863, 0.9785, 1.627", \
            "0.3161, 0.354, 0.4415, 0.6229, 1.014, 1.662", \
            "0.4004, 0.4383, 0.5261, 0.7087, 1.1, 1.748", \
            "0.6218, 0.6717, 0.7741, 0.959, 1.348, 1.995", \
            "0.8446, 0.9055, 1.033, 1.23, 1.617, 2.261" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07196, 0.09634, 0.1789, 0.4131, 0.9639, 1.89", \
            "0.07206, 0.09652, 0.1793, 0.4134, 0.9641, 1.89", \
            "0.07214, 0.09658, 0.1793, 0.4134, 0.9641, 1.89", \
            "0.127, 0.148, 0.2125, 0.4247, 0.9661, 1.89", \
            "0.1851, 0.2088, 0.2703, 0.4539, 0.9754, 1.894" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.3394, 0.3798, 0.4708, 0.6402, 0.9802, 1.532", \
            "0.3758, 0.4164, 0.5074, 0.6761, 1.014, 1.566", \
            "0.456, 0.4967, 0.5881, 0.7586, 1.097, 1.649", \
            "0.6623, 0.711, 0.8134, 0.9887, 1.327, 1.878", \
            "0.8749, 0.9328, 1.056, 1.244, 1.584, 2.134" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.08809, 0.1116, 0.1827, 0.3656, 0.796, 1.531", \
            "0.08819, 0.1117, 0.1831, 0.3659, 0.7961, 1.531", \
            "0.08821, 0.1117, 0.1828, 0.366, 0.7961, 1.531", \
            "0.1405, 0.1594, 0.2162, 0.3822, 0.8005, 1.531", \
            "0.2021, 0.2222, 0.2745, 0.4183, 0.8175, 1.539" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01536, 0.01568, 0.01625, 0.01687, 0.01722, 0.01735", \
            "0.01556, 0.01559, 0.01615, 0.01673, 0.01706, 0.01719", \
            "0.01551, 0.01551, 0.01598, 0.01659, 0.01698, 0.01715", \
            "0.01664, 0.01605, 0.01602, 0.01641, 0.01685, 0.01712", \
            "0.01903, 0.01762, 0.01699, 0.01706, 0.01739, 0.01768" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01707, 0.01921, 0.01968, 0.02034, 0.02055, 0.02044", \
            "0.01919, 0.01904, 0.01961, 0.02024, 0.02054, 0.0205", \
            "0.01927, 0.01901, 0.01946, 0.02013, 0.02048, 0.02049", \
            "0.0206, 0.0197, 0.01953, 0.01998, 0.02045, 0.02061", \
            "0.02312, 0.02143, 0.02052, 0.0206, 0.021, 0.02126" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01402, 0.01429, 0.01488, 0.01549, 0.01583, 0.01596", \
            "0.01415, 0.01419, 0.01475, 0.01535, 0.01567, 0.0158", \
            "0.01407, 0.01408, 0.01456, 0.01518, 0.01557, 0.01573", \
            "0.01519, 0.01461, 0.01458, 0.01497, 0.01541, 0.01568", \
            "0.01759, 0.01617, 0.01554, 0.01562, 0.01595, 0.01623" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01817, 0.02066, 0.0211, 0.02177, 0.02195, 0.02195", \
            "0.02057, 0.02043, 0.021, 0.02165, 0.02195, 0.02193", \
            "0.02064, 0.02038, 0.02084, 0.02153, 0.02188, 0.02191", \
            "0.02195, 0.02106, 0.02089, 0.02135, 0.02183, 0.022", \
            "0.02447, 0.02278, 0.02187, 0.02197, 0.02238, 0.02265" \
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
            "0.006839, 0.01407, 0.01479, 0.01537, 0.01566, 0.01575", \
            "0.01355, 0.01363, 0.0143, 0.0149, 0.01518, 0.01529", \
            "0.01354, 0.0135, 0.01395, 0.01459, 0.015, 0.01518", \
            "0.01672, 0.01567, 0.01534, 0.01562, 0.01604, 0.01631", \
            "0.02182, 0.01964, 0.01841, 0.01826, 0.01852, 0.01878" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.008611, 0.02273, 0.02328, 0.02387, 0.02398, 0.0237", \
            "0.02217, 0.02223, 0.02286, 0.02343, 0.02363, 0.02355", \
            "0.02245, 0.02218, 0.02263, 0.02331, 0.02365, 0.02363", \
            "0.02602, 0.02463, 0.02403, 0.02433, 0.02474, 0.02488", \
            "0.03137, 0.02889, 0.02715, 0.02691, 0.02717, 0.02739" \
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
            "0.0204, 0.02329, 0.02384, 0.02429, 0.02452, 0.02489", \
            "0.02301, 0.02315, 0.02367, 0.02415, 0.02453, 0.02465", \
            "0.0233, 0.02336, 0.02394, 0.02456, 0.02487, 0.02505", \
            "0.02428, 0.0243, 0.02481, 0.02542, 0.02577, 0.02592", \
            "0.02577, 0.02572, 0.02616, 0.02675, 0.02715, 0.02732" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01503, 0.01804, 0.01845, 0.01908, 0.01952, 0.01969", \
            "0.01783, 0.01768, 0.01821, 0.01883, 0.0192, 0.01937", \
            "0.01793, 0.01769, 0.0182, 0.0189, 0.01926, 0.01942", \
            "0.0187, 0.01843, 0.0189, 0.01956, 0.01994, 0.02011", \
            "0.02018, 0.01987, 0.02026, 0.02091, 0.02133, 0.02152" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01362, 0.01868, 0.01931, 0.01983, 0.02009, 0.02032", \
            "0.01828, 0.01839, 0.01899, 0.01952, 0.01985, 0.01997", \
            "0.01842, 0.01843, 0.01895, 0.01957, 0.01994, 0.02012", \
            "0.0205, 0.01999, 0.02008, 0.02052, 0.0209, 0.02112", \
            "0.02379, 0.02268, 0.02228, 0.02251, 0.02284, 0.02305" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01182, 0.02039, 0.02086, 0.02147, 0.02175, 0.02169", \
            "0.02, 0.01996, 0.02053, 0.02113, 0.02141, 0.02146", \
            "0.02019, 0.01993, 0.02042, 0.02111, 0.02145, 0.02153", \
            "0.02236, 0.02153, 0.02147, 0.02194, 0.02234, 0.02249", \
            "0.02578, 0.02438, 0.0237, 0.02391, 0.02425, 0.02445" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002896;
      rise_capacitance : 0.00293;
      rise_capacitance_range (0.002621, 0.003233);
      fall_capacitance : 0.002862;
      fall_capacitance_range (0.002557, 0.003167);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001307");
        }
        fall_power (scalar) {
          values ("0.00134");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002868;
      rise_capacitance : 0.002903;
      rise_capacitance_range (0.002538, 0.003261);
      fall_capacitance : 0.002834;
      fall_capacitance_range (0.002474, 0.003194);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001608");
        }
        fall_power (scalar) {
          values ("0.001629");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00614;
      rise_capacitance : 0.00611;
      rise_capacitance_range (0.0049, 0.007313);
      fall_capacitance : 0.00617;
      fall_capacitance_range (0.005062, 0.007313);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006637");
        }
        fall_power (scalar) {
          values ("0.006505");
        }
      }
    }
  }
}
