/* flintmux_mux2ti_1_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_1_slow_1p08V_125C) {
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
  operating_conditions (flintmux_mux2ti_1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_mux2ti_1_slow_1p08V_125C;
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
  cell (flintmux_mux2ti_1) {
    area : 14.5152;
    cell_footprint : "mux2ti";
    cell_leakage_power : 1018;
    leakage_power () {
      value : 700;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 979;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 765.9;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1397;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1122;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 1045;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 931;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1207;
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
            "0.1556, 0.1803, 0.2517, 0.4268, 0.8181, 1.465", \
            "0.1933, 0.2183, 0.2899, 0.4654, 0.8544, 1.502", \
            "0.2778, 0.3044, 0.3774, 0.5529, 0.9422, 1.59", \
            "0.4758, 0.5106, 0.592, 0.769, 1.158, 1.806", \
            "0.6347, 0.6785, 0.7731, 0.9538, 1.343, 1.99" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03964, 0.06208, 0.1491, 0.3934, 0.9489, 1.875", \
            "0.04035, 0.06276, 0.1496, 0.3938, 0.949, 1.875", \
            "0.04563, 0.06718, 0.152, 0.3946, 0.9493, 1.875", \
            "0.06949, 0.09007, 0.1657, 0.3991, 0.9514, 1.877", \
            "0.09494, 0.1179, 0.187, 0.4073, 0.9544, 1.879" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.176, 0.2031, 0.2709, 0.4232, 0.7569, 1.307", \
            "0.2109, 0.2371, 0.3057, 0.4588, 0.7907, 1.341", \
            "0.289, 0.3165, 0.3867, 0.5403, 0.8724, 1.423", \
            "0.4654, 0.5001, 0.5799, 0.7378, 1.071, 1.622", \
            "0.5968, 0.6395, 0.732, 0.8966, 1.23, 1.781" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04305, 0.06276, 0.1316, 0.322, 0.763, 1.501", \
            "0.04334, 0.06315, 0.1319, 0.3221, 0.7629, 1.501", \
            "0.04786, 0.06733, 0.1349, 0.3237, 0.7635, 1.501", \
            "0.07089, 0.0901, 0.1524, 0.3319, 0.7671, 1.504", \
            "0.0962, 0.1172, 0.1762, 0.3451, 0.7718, 1.507" \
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
            "0.1524, 0.1769, 0.2481, 0.423, 0.814, 1.461", \
            "0.1914, 0.2162, 0.2876, 0.463, 0.852, 1.499", \
            "0.2774, 0.3038, 0.3766, 0.5522, 0.9415, 1.589", \
            "0.4762, 0.511, 0.5924, 0.7694, 1.159, 1.806", \
            "0.6353, 0.6792, 0.7738, 0.9544, 1.344, 1.991" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03903, 0.06151, 0.1488, 0.3934, 0.9489, 1.875", \
            "0.03986, 0.06227, 0.1493, 0.3938, 0.949, 1.875", \
            "0.04532, 0.06694, 0.1518, 0.3946, 0.9493, 1.875", \
            "0.06962, 0.09013, 0.1655, 0.3992, 0.9516, 1.877", \
            "0.09516, 0.118, 0.1869, 0.4073, 0.9546, 1.879" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1814, 0.2087, 0.2766, 0.429, 0.7627, 1.314", \
            "0.2149, 0.2412, 0.31, 0.4632, 0.795, 1.346", \
            "0.2918, 0.3193, 0.3897, 0.5434, 0.8755, 1.427", \
            "0.4671, 0.5018, 0.5817, 0.7399, 1.073, 1.624", \
            "0.5982, 0.6409, 0.7333, 0.8981, 1.232, 1.783" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04326, 0.06301, 0.1318, 0.3221, 0.7631, 1.501", \
            "0.04363, 0.06342, 0.1323, 0.3224, 0.7631, 1.501", \
            "0.048, 0.06759, 0.1351, 0.3238, 0.7635, 1.501", \
            "0.07085, 0.09015, 0.1527, 0.3323, 0.7675, 1.504", \
            "0.09614, 0.1171, 0.1763, 0.3454, 0.7722, 1.507" \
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
            "0.1215, 0.1463, 0.2176, 0.3921, 0.7811, 1.428", \
            "0.1624, 0.1878, 0.2597, 0.4345, 0.8235, 1.471", \
            "0.2373, 0.2659, 0.34, 0.516, 0.9052, 1.552", \
            "0.3919, 0.4331, 0.5211, 0.698, 1.087, 1.735", \
            "0.5098, 0.5609, 0.6686, 0.8518, 1.24, 1.887" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03832, 0.06099, 0.1487, 0.3933, 0.9489, 1.875", \
            "0.04152, 0.06342, 0.1499, 0.3939, 0.949, 1.875", \
            "0.05262, 0.07256, 0.1542, 0.3952, 0.9494, 1.875", \
            "0.08617, 0.1087, 0.1764, 0.4023, 0.953, 1.878", \
            "0.1158, 0.1437, 0.2101, 0.4151, 0.9569, 1.881" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1404, 0.1666, 0.2339, 0.3847, 0.7162, 1.266", \
            "0.1761, 0.2021, 0.27, 0.4218, 0.7526, 1.303", \
            "0.2517, 0.28, 0.3507, 0.5041, 0.8353, 1.385", \
            "0.3992, 0.4376, 0.5207, 0.678, 1.011, 1.562", \
            "0.5031, 0.5501, 0.6494, 0.8146, 1.147, 1.697" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04133, 0.06114, 0.1303, 0.321, 0.762, 1.5", \
            "0.04307, 0.06265, 0.1315, 0.3216, 0.7623, 1.5", \
            "0.05239, 0.07086, 0.137, 0.3244, 0.763, 1.5", \
            "0.08486, 0.1042, 0.161, 0.3354, 0.7694, 1.505", \
            "0.1136, 0.1371, 0.1929, 0.3513, 0.7746, 1.509" \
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
            "0.189, 0.215, 0.286, 0.4606, 0.8518, 1.499", \
            "0.2326, 0.2574, 0.3287, 0.5042, 0.8931, 1.541", \
            "0.3113, 0.336, 0.4073, 0.5825, 0.9716, 1.619", \
            "0.4622, 0.4874, 0.559, 0.7341, 1.123, 1.77", \
            "0.57, 0.5965, 0.6691, 0.8445, 1.233, 1.88" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03964, 0.06211, 0.1492, 0.3933, 0.9489, 1.875", \
            "0.03977, 0.06219, 0.1495, 0.3935, 0.9489, 1.875", \
            "0.03973, 0.06214, 0.1491, 0.3938, 0.9489, 1.875", \
            "0.04206, 0.06391, 0.1498, 0.3933, 0.9483, 1.875", \
            "0.04684, 0.06757, 0.1517, 0.3941, 0.9483, 1.875" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2163, 0.2424, 0.3104, 0.4625, 0.7957, 1.346", \
            "0.2557, 0.2818, 0.3501, 0.5026, 0.8338, 1.384", \
            "0.329, 0.3549, 0.4229, 0.5751, 0.9064, 1.457", \
            "0.489, 0.5151, 0.5834, 0.7354, 1.066, 1.616", \
            "0.6193, 0.6463, 0.7157, 0.8686, 1.2, 1.75" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04324, 0.063, 0.1318, 0.3221, 0.763, 1.501", \
            "0.04332, 0.06319, 0.1323, 0.3222, 0.7631, 1.501", \
            "0.04294, 0.06279, 0.1318, 0.3222, 0.7631, 1.501", \
            "0.04433, 0.06391, 0.1324, 0.3217, 0.7619, 1.5", \
            "0.04816, 0.06721, 0.1345, 0.3233, 0.7626, 1.5" \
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
            "0.189, 0.215, 0.286, 0.4606, 0.8518, 1.499", \
            "0.2326, 0.2574, 0.3287, 0.5042, 0.8931, 1.541", \
            "0.3113, 0.336, 0.4073, 0.5825, 0.9716, 1.619", \
            "0.4622, 0.4874, 0.559, 0.7341, 1.123, 1.77", \
            "0.57, 0.5965, 0.6691, 0.8518, 1.24, 1.887" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03964, 0.06211, 0.1492, 0.3933, 0.9489, 1.875", \
            "0.04152, 0.06342, 0.1499, 0.3939, 0.949, 1.875", \
            "0.05262, 0.07256, 0.1542, 0.3952, 0.9494, 1.875", \
            "0.08617, 0.1087, 0.1764, 0.4023, 0.953, 1.878", \
            "0.1158, 0.1437, 0.2101, 0.4151, 0.9569, 1.881" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2163, 0.2424, 0.3104, 0.4625, 0.7957, 1.346", \
            "0.2557, 0.2818, 0.3501, 0.5026, 0.8338, 1.384", \
            "0.329, 0.3549, 0.4229, 0.5751, 0.9064, 1.457", \
            "0.489, 0.5151, 0.5834, 0.7354, 1.066, 1.616", \
            "0.6193, 0.6463, 0.7157, 0.8686, 1.2, 1.75" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04324, 0.063, 0.1318, 0.3221, 0.763, 1.501", \
            "0.04332, 0.06319, 0.1323, 0.3222, 0.7631, 1.501", \
            "0.05239, 0.07086, 0.137, 0.3244, 0.7631, 1.501", \
            "0.08486, 0.1042, 0.161, 0.3354, 0.7694, 1.505", \
            "0.1136, 0.1371, 0.1929, 0.3513, 0.7746, 1.509" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.005325, 0.005471, 0.005708, 0.005848, 0.005871, 0.005895", \
            "0.005185, 0.005297, 0.005513, 0.005736, 0.005796, 0.005821", \
            "0.005098, 0.005175, 0.00535, 0.005548, 0.00564, 0.005679", \
            "0.005475, 0.00547, 0.005549, 0.005686, 0.00581, 0.00588", \
            "0.006479, 0.006406, 0.006402, 0.006492, 0.006604, 0.006685" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0091, 0.00931, 0.009495, 0.009711, 0.009586, 0.00969", \
            "0.008992, 0.009127, 0.009384, 0.009603, 0.009686, 0.009757", \
            "0.008952, 0.009045, 0.009267, 0.009469, 0.009585, 0.009651", \
            "0.0094, 0.009368, 0.009482, 0.009643, 0.009788, 0.009868", \
            "0.01045, 0.01036, 0.01034, 0.01045, 0.0106, 0.01068" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.003937, 0.00409, 0.004335, 0.004448, 0.00451, 0.004531", \
            "0.003773, 0.003887, 0.004103, 0.004315, 0.004372, 0.004393", \
            "0.00366, 0.003738, 0.003913, 0.004111, 0.004202, 0.004241", \
            "0.004029, 0.004023, 0.004102, 0.004239, 0.004363, 0.004432", \
            "0.005035, 0.004961, 0.004957, 0.005046, 0.005159, 0.005241" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01052, 0.01076, 0.01093, 0.01112, 0.01112, 0.01126", \
            "0.01037, 0.01051, 0.01078, 0.011, 0.01111, 0.01117", \
            "0.01032, 0.01041, 0.01064, 0.01085, 0.01098, 0.01106", \
            "0.01078, 0.01074, 0.01086, 0.01102, 0.01118, 0.01126", \
            "0.01183, 0.01174, 0.01172, 0.01183, 0.01198, 0.01208" \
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
            "0.003746, 0.003964, 0.004242, 0.004352, 0.004278, 0.004288", \
            "0.003104, 0.003237, 0.003479, 0.003701, 0.003758, 0.003779", \
            "0.003061, 0.003133, 0.003315, 0.003539, 0.003634, 0.003673", \
            "0.00477, 0.004752, 0.004823, 0.004965, 0.005087, 0.005158", \
            "0.007675, 0.007558, 0.007547, 0.007644, 0.007751, 0.007831" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01276, 0.01298, 0.01324, 0.01328, 0.01324, 0.01325", \
            "0.01223, 0.01237, 0.01261, 0.01273, 0.01278, 0.01279", \
            "0.01223, 0.01232, 0.01252, 0.01269, 0.01277, 0.01283", \
            "0.01392, 0.01388, 0.01398, 0.01414, 0.01426, 0.01433", \
            "0.0168, 0.01667, 0.01664, 0.01675, 0.01689, 0.01697" \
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
            "0.0134, 0.01353, 0.01368, 0.01373, 0.01392, 0.01392", \
            "0.01319, 0.0133, 0.01347, 0.01359, 0.01365, 0.01368", \
            "0.01323, 0.01334, 0.01352, 0.01359, 0.01364, 0.01377", \
            "0.01394, 0.01404, 0.0142, 0.01437, 0.01442, 0.01445", \
            "0.01525, 0.01533, 0.01548, 0.01562, 0.01571, 0.01575" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.008302, 0.00851, 0.008728, 0.00888, 0.009006, 0.009052", \
            "0.007848, 0.00799, 0.008234, 0.008399, 0.008478, 0.008522", \
            "0.007638, 0.007771, 0.008006, 0.008172, 0.008249, 0.00829", \
            "0.008284, 0.008388, 0.008587, 0.008757, 0.008848, 0.008893", \
            "0.009703, 0.009779, 0.009952, 0.01011, 0.01021, 0.01027" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.008575, 0.008747, 0.008959, 0.009041, 0.009099, 0.009103", \
            "0.008148, 0.00827, 0.008477, 0.008648, 0.008703, 0.008731", \
            "0.008144, 0.008234, 0.008416, 0.008563, 0.008638, 0.008722", \
            "0.009357, 0.009395, 0.009511, 0.009666, 0.009752, 0.009805", \
            "0.01146, 0.01144, 0.01151, 0.01163, 0.01173, 0.01179" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01053, 0.01074, 0.01098, 0.01108, 0.01112, 0.01115", \
            "0.01004, 0.01018, 0.01042, 0.01056, 0.01063, 0.01066", \
            "0.009936, 0.01004, 0.01026, 0.01043, 0.01051, 0.01056", \
            "0.0111, 0.01113, 0.01128, 0.01145, 0.01155, 0.01161", \
            "0.01325, 0.01322, 0.01329, 0.01343, 0.01355, 0.01362" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002896;
      rise_capacitance : 0.002928;
      rise_capacitance_range (0.002617, 0.003233);
      fall_capacitance : 0.002863;
      fall_capacitance_range (0.002555, 0.00317);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001306");
        }
        fall_power (scalar) {
          values ("0.001341");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002868;
      rise_capacitance : 0.0029;
      rise_capacitance_range (0.002534, 0.003259);
      fall_capacitance : 0.002835;
      fall_capacitance_range (0.002472, 0.003198);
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
      capacitance : 0.006126;
      rise_capacitance : 0.006094;
      rise_capacitance_range (0.004879, 0.0073);
      fall_capacitance : 0.006158;
      fall_capacitance_range (0.005045, 0.007302);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006842");
        }
        fall_power (scalar) {
          values ("0.006473");
        }
      }
    }
  }
}
