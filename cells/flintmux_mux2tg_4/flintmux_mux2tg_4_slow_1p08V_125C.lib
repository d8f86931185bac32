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
    area : 30.8448;
    cell_footprint : "mux2tg";
    cell_leakage_power : 2340;
    leakage_power () {
      value : 2235;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 2505;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 2987;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 2077;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1810;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 3257;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 1792;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 2058;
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
            "0.2603, 0.299, 0.3896, 0.5732, 0.965, 1.613", \
            "0.2946, 0.3335, 0.4241, 0.6081, 0.9992, 1.647", \
            "0.395, 0.4339, 0.5247, 0.7096, 1.101, 1.749", \
            "0.7012, 0.747, 0.8474, 1.036, 1.426, 2.074", \
            "0.9626, 1.018, 1.137, 1.337, 1.728, 2.374" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07777, 0.103, 0.1859, 0.4179, 0.9668, 1.892", \
            "0.07793, 0.103, 0.1863, 0.4181, 0.9668, 1.892", \
            "0.07801, 0.1032, 0.1863, 0.418, 0.9668, 1.892", \
            "0.1067, 0.1305, 0.2066, 0.4264, 0.9679, 1.892", \
            "0.1499, 0.1752, 0.2476, 0.4498, 0.9765, 1.895" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.3159, 0.3598, 0.4575, 0.634, 0.9763, 1.529", \
            "0.3508, 0.394, 0.4916, 0.6683, 1.01, 1.563", \
            "0.4505, 0.4938, 0.5917, 0.7694, 1.111, 1.664", \
            "0.7571, 0.8048, 0.91, 1.093, 1.435, 1.988", \
            "1.013, 1.068, 1.188, 1.384, 1.733, 2.285" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1, 0.125, 0.1982, 0.3805, 0.8062, 1.538", \
            "0.1001, 0.1251, 0.1987, 0.3809, 0.8061, 1.538", \
            "0.1001, 0.1252, 0.1987, 0.381, 0.8062, 1.538", \
            "0.1248, 0.1486, 0.2174, 0.3909, 0.8088, 1.538", \
            "0.1658, 0.19, 0.257, 0.4211, 0.8251, 1.544" \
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
            "0.2538, 0.292, 0.3819, 0.5652, 0.957, 1.605", \
            "0.2882, 0.3267, 0.4166, 0.6003, 0.9914, 1.639", \
            "0.3903, 0.4287, 0.5189, 0.7034, 1.095, 1.743", \
            "0.6995, 0.7451, 0.8451, 1.034, 1.424, 2.072", \
            "0.9612, 1.016, 1.135, 1.335, 1.727, 2.373" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07648, 0.1015, 0.1848, 0.4175, 0.9667, 1.892", \
            "0.07673, 0.1018, 0.1851, 0.4179, 0.9668, 1.892", \
            "0.07678, 0.1019, 0.1853, 0.4178, 0.9668, 1.892", \
            "0.1065, 0.1301, 0.2061, 0.4263, 0.968, 1.892", \
            "0.15, 0.1752, 0.2475, 0.4498, 0.9767, 1.895" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.3232, 0.3671, 0.4651, 0.6417, 0.984, 1.537", \
            "0.3576, 0.4011, 0.4989, 0.6758, 1.018, 1.57", \
            "0.456, 0.4994, 0.5976, 0.7755, 1.118, 1.67", \
            "0.7596, 0.8075, 0.9129, 1.096, 1.438, 1.991", \
            "1.014, 1.069, 1.19, 1.386, 1.734, 2.287" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1003, 0.1254, 0.1985, 0.3806, 0.8063, 1.538", \
            "0.1003, 0.1254, 0.199, 0.3809, 0.8062, 1.538", \
            "0.1003, 0.1255, 0.1992, 0.381, 0.8061, 1.538", \
            "0.1248, 0.1487, 0.2176, 0.3911, 0.8088, 1.538", \
            "0.1656, 0.1899, 0.257, 0.4212, 0.8254, 1.544" \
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
            "0.2251, 0.2635, 0.3538, 0.5376, 0.929, 1.577", \
            "0.2557, 0.2943, 0.3846, 0.5686, 0.9596, 1.607", \
            "0.3517, 0.3901, 0.4803, 0.6648, 1.056, 1.704", \
            "0.6316, 0.683, 0.7894, 0.9785, 1.368, 2.015", \
            "0.8492, 0.9126, 1.046, 1.249, 1.638, 2.284" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07632, 0.1013, 0.1847, 0.4175, 0.9666, 1.892", \
            "0.07651, 0.1015, 0.185, 0.4179, 0.9668, 1.892", \
            "0.07668, 0.1018, 0.1853, 0.4179, 0.9666, 1.892", \
            "0.1318, 0.1544, 0.2204, 0.4318, 0.9694, 1.892", \
            "0.1892, 0.2161, 0.2818, 0.4638, 0.9813, 1.897" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.3022, 0.3463, 0.4444, 0.6215, 0.9639, 1.517", \
            "0.3296, 0.373, 0.4711, 0.6483, 0.9902, 1.543", \
            "0.4199, 0.4632, 0.5613, 0.7391, 1.081, 1.634", \
            "0.713, 0.7641, 0.8732, 1.057, 1.4, 1.952", \
            "0.9399, 1.001, 1.133, 1.332, 1.679, 2.232" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.09983, 0.1248, 0.198, 0.3804, 0.8061, 1.538", \
            "0.09993, 0.1248, 0.1983, 0.3806, 0.8062, 1.538", \
            "0.09976, 0.1248, 0.1986, 0.3809, 0.8062, 1.538", \
            "0.1484, 0.1694, 0.2305, 0.3976, 0.8112, 1.538", \
            "0.2101, 0.2336, 0.2912, 0.437, 0.8331, 1.548" \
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
            "0.2804, 0.3231, 0.4135, 0.5971, 0.9893, 1.637", \
            "0.3179, 0.3568, 0.4473, 0.6312, 1.022, 1.67", \
            "0.4228, 0.4617, 0.5526, 0.7374, 1.128, 1.776", \
            "0.6629, 0.702, 0.7928, 0.9762, 1.366, 2.014", \
            "0.8312, 0.8714, 0.9634, 1.148, 1.537, 2.183" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07798, 0.1032, 0.1861, 0.418, 0.9668, 1.892", \
            "0.07814, 0.1032, 0.1865, 0.4184, 0.9667, 1.892", \
            "0.07816, 0.1034, 0.1867, 0.4184, 0.9668, 1.892", \
            "0.07997, 0.1045, 0.1864, 0.4162, 0.9654, 1.892", \
            "0.0845, 0.1087, 0.1895, 0.4178, 0.9633, 1.889" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.3226, 0.3658, 0.4636, 0.6404, 0.9836, 1.536", \
            "0.358, 0.4014, 0.4991, 0.6757, 1.018, 1.57", \
            "0.4614, 0.5049, 0.603, 0.781, 1.123, 1.676", \
            "0.7081, 0.7511, 0.8484, 1.024, 1.365, 1.918", \
            "0.8888, 0.9323, 1.03, 1.208, 1.548, 2.097" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1003, 0.1253, 0.1987, 0.3807, 0.8062, 1.538", \
            "0.1004, 0.1255, 0.1991, 0.3808, 0.8063, 1.538", \
            "0.1004, 0.1255, 0.199, 0.3811, 0.8062, 1.538", \
            "0.09982, 0.1245, 0.1971, 0.3773, 0.804, 1.537", \
            "0.1021, 0.127, 0.1995, 0.3796, 0.8009, 1.532" \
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
            "0.2804, 0.3231, 0.4135, 0.5971, 0.9893, 1.637", \
            "0.3179, 0.3568, 0.4473, 0.6312, 1.022, 1.67", \
            "0.4228, 0.4617, 0.5526, 0.7374, 1.128, 1.776", \
            "0.6629, 0.702, 0.7928, 0.9785, 1.368, 2.015", \
            "0.8492, 0.9126, 1.046, 1.249, 1.638, 2.284" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07798, 0.1032, 0.1861, 0.418, 0.9668, 1.892", \
            "0.07814, 0.1032, 0.1865, 0.4184, 0.9668, 1.892", \
            "0.07816, 0.1034, 0.1867, 0.4184, 0.9668, 1.892", \
            "0.1318, 0.1544, 0.2204, 0.4318, 0.9694, 1.892", \
            "0.1892, 0.2161, 0.2818, 0.4638, 0.9813, 1.897" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.3226, 0.3658, 0.4636, 0.6404, 0.9836, 1.536", \
            "0.358, 0.4014, 0.4991, 0.6757, 1.018, 1.57", \
            "0.4614, 0.5049, 0.603, 0.781, 1.123, 1.676", \
            "0.713, 0.7641, 0.8732, 1.057, 1.4, 1.952", \
            "0.9399, 1.001, 1.133, 1.332, 1.679, 2.232" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1003, 0.1253, 0.1987, 0.3807, 0.8062, 1.538", \
            "0.1004, 0.1255, 0.1991, 0.3808, 0.8063, 1.538", \
            "0.1004, 0.1255, 0.199, 0.3811, 0.8062, 1.538", \
            "0.1484, 0.1694, 0.2305, 0.3976, 0.8112, 1.538", \
            "0.2101, 0.2336, 0.2912, 0.437, 0.8331, 1.548" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01857, 0.01929, 0.01994, 0.0206, 0.02103, 0.02116", \
            "0.01907, 0.01913, 0.01974, 0.02036, 0.02072, 0.02087", \
            "0.019, 0.01901, 0.01949, 0.02012, 0.02057, 0.02077", \
            "0.02038, 0.01986, 0.01978, 0.02015, 0.02063, 0.02095", \
            "0.02323, 0.02192, 0.02122, 0.02121, 0.02154, 0.02187" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0207, 0.02472, 0.02521, 0.02585, 0.02605, 0.02604", \
            "0.02455, 0.02446, 0.02503, 0.02567, 0.02595, 0.0259", \
            "0.02468, 0.02441, 0.02481, 0.02549, 0.02585, 0.02587", \
            "0.02637, 0.02544, 0.02511, 0.02549, 0.02599, 0.02617", \
            "0.02935, 0.02767, 0.02656, 0.02649, 0.02686, 0.02715" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01601, 0.01654, 0.01722, 0.01787, 0.01829, 0.01842", \
            "0.01628, 0.01637, 0.01702, 0.01765, 0.018, 0.01814", \
            "0.01619, 0.01623, 0.01672, 0.01736, 0.01781, 0.01801", \
            "0.01757, 0.01705, 0.01698, 0.01735, 0.01783, 0.01816", \
            "0.02042, 0.01911, 0.01841, 0.0184, 0.01874, 0.01906" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02278, 0.02755, 0.02807, 0.02874, 0.02893, 0.02893", \
            "0.02731, 0.02726, 0.02784, 0.02843, 0.02875, 0.02867", \
            "0.02745, 0.0272, 0.02759, 0.02827, 0.02865, 0.02865", \
            "0.02914, 0.0282, 0.02788, 0.02826, 0.02876, 0.02894", \
            "0.0321, 0.03042, 0.02931, 0.02925, 0.02963, 0.02991" \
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
            "0.01552, 0.01595, 0.01681, 0.01748, 0.01779, 0.01789", \
            "0.01503, 0.01518, 0.01593, 0.01651, 0.01678, 0.01688", \
            "0.01459, 0.01464, 0.01519, 0.01587, 0.0163, 0.01647", \
            "0.01719, 0.01631, 0.01611, 0.01648, 0.01694, 0.01725", \
            "0.02195, 0.02001, 0.01897, 0.01894, 0.01926, 0.01955" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02742, 0.03081, 0.03134, 0.03192, 0.03199, 0.03217", \
            "0.02992, 0.02987, 0.03051, 0.03109, 0.03127, 0.03122", \
            "0.02973, 0.0295, 0.02999, 0.03068, 0.03103, 0.03103", \
            "0.03282, 0.03154, 0.03102, 0.03135, 0.0318, 0.03196", \
            "0.03784, 0.03555, 0.03392, 0.03374, 0.03405, 0.03431" \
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
            "0.02794, 0.03225, 0.03271, 0.03318, 0.03353, 0.03375", \
            "0.03168, 0.0319, 0.03242, 0.03289, 0.03338, 0.03359", \
            "0.03225, 0.03238, 0.03292, 0.03347, 0.03387, 0.03412", \
            "0.03416, 0.03411, 0.03451, 0.03505, 0.03547, 0.03571", \
            "0.03669, 0.03655, 0.03684, 0.03736, 0.03778, 0.03802" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01717, 0.02151, 0.02189, 0.02256, 0.0231, 0.02329", \
            "0.02123, 0.02115, 0.02162, 0.02216, 0.02259, 0.02278", \
            "0.02174, 0.02151, 0.02196, 0.02258, 0.023, 0.0232", \
            "0.02366, 0.02327, 0.02356, 0.02417, 0.02462, 0.02485", \
            "0.02632, 0.02586, 0.02605, 0.02662, 0.02708, 0.02734" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02173, 0.0241, 0.02476, 0.02533, 0.02566, 0.02582", \
            "0.02335, 0.02354, 0.02418, 0.0247, 0.02508, 0.02523", \
            "0.02342, 0.02351, 0.02405, 0.02467, 0.02508, 0.0253", \
            "0.02567, 0.02521, 0.02531, 0.02576, 0.0262, 0.02648", \
            "0.02932, 0.02828, 0.0279, 0.02815, 0.02852, 0.02879" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02229, 0.02616, 0.02662, 0.02724, 0.02755, 0.02773", \
            "0.02557, 0.02551, 0.02606, 0.02663, 0.02693, 0.027", \
            "0.02574, 0.02551, 0.02598, 0.02663, 0.02702, 0.02712", \
            "0.02824, 0.02741, 0.02729, 0.02776, 0.02821, 0.02841", \
            "0.03208, 0.0307, 0.02998, 0.03018, 0.03057, 0.03082" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005069;
      rise_capacitance : 0.005069;
      rise_capacitance_range (0.005069, 0.005069);
      fall_capacitance : 0.005069;
      fall_capacitance_range (0.005068, 0.005069);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001022");
        }
        fall_power (scalar) {
          values ("0.006193");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005147;
      rise_capacitance : 0.005147;
      rise_capacitance_range (0.005084, 0.00521);
      fall_capacitance : 0.005146;
      fall_capacitance_range (0.005084, 0.005209);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0003511");
        }
        fall_power (scalar) {
          values ("0.005496");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01121;
      rise_capacitance : 0.01121;
      rise_capacitance_range (0.009517, 0.01291);
      fall_capacitance : 0.01121;
      fall_capacitance_range (0.009518, 0.0129);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001509");
        }
        fall_power (scalar) {
          values ("0.01151");
        }
      }
    }
  }
}
