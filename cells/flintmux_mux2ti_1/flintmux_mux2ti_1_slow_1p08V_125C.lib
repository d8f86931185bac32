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
            "0.2008, 0.2259, 0.2975, 0.4724, 0.8615, 1.509", \
            "0.3102, 0.3378, 0.4115, 0.5863, 0.9756, 1.623", \
            "0.5473, 0.5884, 0.6795, 0.8595, 1.249, 1.896", \
            "0.7717, 0.8262, 0.9434, 1.139, 1.53, 2.177" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03964, 0.06208, 0.1491, 0.3934, 0.9489, 1.875", \
            "0.04084, 0.06313, 0.1498, 0.3939, 0.9491, 1.875", \
            "0.04855, 0.06996, 0.1533, 0.3949, 0.9493, 1.875", \
            "0.0857, 0.1081, 0.1802, 0.4046, 0.9527, 1.877", \
            "0.1247, 0.153, 0.226, 0.4286, 0.9607, 1.881" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.176, 0.2031, 0.2709, 0.4232, 0.7569, 1.307", \
            "0.2165, 0.2428, 0.3117, 0.4646, 0.7967, 1.348", \
            "0.314, 0.3424, 0.4143, 0.5691, 0.9024, 1.454", \
            "0.528, 0.5678, 0.6565, 0.8197, 1.153, 1.704", \
            "0.7118, 0.7637, 0.8764, 1.059, 1.398, 1.949" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04305, 0.06276, 0.1316, 0.322, 0.763, 1.501", \
            "0.04376, 0.06352, 0.1321, 0.3223, 0.763, 1.501", \
            "0.05039, 0.06983, 0.1369, 0.3244, 0.7637, 1.501", \
            "0.08567, 0.1064, 0.168, 0.3409, 0.77, 1.505", \
            "0.1245, 0.1502, 0.2144, 0.3735, 0.784, 1.511" \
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
            "0.1996, 0.2246, 0.296, 0.471, 0.86, 1.507", \
            "0.3144, 0.3424, 0.4168, 0.5915, 0.9808, 1.628", \
            "0.5676, 0.6112, 0.707, 0.8891, 1.279, 1.926", \
            "0.8125, 0.8709, 0.9976, 1.202, 1.595, 2.242" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03903, 0.06151, 0.1488, 0.3934, 0.9489, 1.875", \
            "0.04056, 0.0629, 0.1496, 0.3939, 0.9491, 1.875", \
            "0.04959, 0.07095, 0.1541, 0.3952, 0.9494, 1.876", \
            "0.09143, 0.1151, 0.187, 0.4073, 0.9537, 1.878", \
            "0.1348, 0.1657, 0.2424, 0.4402, 0.9644, 1.882" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1814, 0.2087, 0.2766, 0.429, 0.7627, 1.314", \
            "0.2206, 0.2471, 0.3162, 0.4691, 0.8012, 1.352", \
            "0.3194, 0.3483, 0.4207, 0.5763, 0.9098, 1.461", \
            "0.5477, 0.5895, 0.6819, 0.8477, 1.182, 1.733", \
            "0.7507, 0.806, 0.9267, 1.118, 1.461, 2.013" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04326, 0.06301, 0.1318, 0.3221, 0.7631, 1.501", \
            "0.04406, 0.06386, 0.1326, 0.3224, 0.7631, 1.501", \
            "0.05137, 0.0709, 0.1379, 0.325, 0.7639, 1.502", \
            "0.09061, 0.1123, 0.1742, 0.3452, 0.7719, 1.506", \
            "0.1341, 0.162, 0.2295, 0.3872, 0.7907, 1.514" \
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
            "0.1729, 0.1989, 0.271, 0.4459, 0.8348, 1.482", \
            "0.2949, 0.3295, 0.4079, 0.5831, 0.9722, 1.619", \
            "0.62, 0.6843, 0.8179, 1.011, 1.399, 2.046", \
            "0.9245, 1.009, 1.201, 1.463, 1.861, 2.505" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03832, 0.06099, 0.1487, 0.3933, 0.9489, 1.875", \
            "0.04379, 0.06498, 0.1505, 0.3939, 0.949, 1.875", \
            "0.06991, 0.08782, 0.1609, 0.397, 0.9497, 1.875", \
            "0.1528, 0.1859, 0.2483, 0.4275, 0.9566, 1.879", \
            "0.2353, 0.2809, 0.376, 0.5234, 0.9827, 1.886" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1404, 0.1666, 0.2339, 0.3847, 0.7162, 1.266", \
            "0.1834, 0.2098, 0.2782, 0.4298, 0.7606, 1.311", \
            "0.302, 0.3342, 0.4088, 0.5633, 0.8947, 1.444", \
            "0.6206, 0.6783, 0.7968, 0.9714, 1.305, 1.855", \
            "0.8675, 0.9449, 1.116, 1.348, 1.696, 2.245" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04133, 0.06114, 0.1303, 0.321, 0.762, 1.5", \
            "0.04449, 0.06385, 0.1322, 0.3219, 0.7623, 1.5", \
            "0.06611, 0.08284, 0.1442, 0.3276, 0.7637, 1.501", \
            "0.1465, 0.1725, 0.2232, 0.3639, 0.7765, 1.507", \
            "0.2294, 0.2671, 0.3394, 0.4543, 0.8089, 1.518" \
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
            "0.2364, 0.2612, 0.3325, 0.508, 0.897, 1.544", \
            "0.3414, 0.3661, 0.4375, 0.6127, 1.002, 1.649", \
            "0.5507, 0.5758, 0.6472, 0.8221, 1.211, 1.858", \
            "0.6895, 0.7155, 0.7875, 0.9619, 1.351, 1.998" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03964, 0.06211, 0.1492, 0.3933, 0.9489, 1.875", \
            "0.03995, 0.06234, 0.1494, 0.3937, 0.9489, 1.875", \
            "0.0399, 0.06247, 0.1496, 0.3937, 0.949, 1.875", \
            "0.04224, 0.06388, 0.1498, 0.393, 0.9486, 1.875", \
            "0.04609, 0.06668, 0.151, 0.3935, 0.9483, 1.875" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2163, 0.2424, 0.3104, 0.4625, 0.7957, 1.346", \
            "0.2589, 0.2851, 0.3535, 0.5065, 0.8378, 1.388", \
            "0.3505, 0.3765, 0.4446, 0.596, 0.9274, 1.478", \
            "0.5737, 0.5997, 0.6678, 0.8195, 1.15, 1.701", \
            "0.7754, 0.8023, 0.8713, 1.023, 1.354, 1.904" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04324, 0.063, 0.1318, 0.3221, 0.763, 1.501", \
            "0.04349, 0.06332, 0.1321, 0.3224, 0.7631, 1.501", \
            "0.04302, 0.06285, 0.1321, 0.3228, 0.7633, 1.501", \
            "0.04464, 0.06409, 0.1323, 0.322, 0.7624, 1.501", \
            "0.04849, 0.06715, 0.1339, 0.3225, 0.7621, 1.5" \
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
            "0.2364, 0.2612, 0.3325, 0.508, 0.897, 1.544", \
            "0.3414, 0.3661, 0.4375, 0.6127, 1.002, 1.649", \
            "0.62, 0.6843, 0.8179, 1.011, 1.399, 2.046", \
            "0.9245, 1.009, 1.201, 1.463, 1.861, 2.505" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03964, 0.06211, 0.1492, 0.3933, 0.9489, 1.875", \
            "0.04379, 0.06498, 0.1505, 0.3939, 0.949, 1.875", \
            "0.06991, 0.08782, 0.1609, 0.397, 0.9497, 1.875", \
            "0.1528, 0.1859, 0.2483, 0.4275, 0.9566, 1.879", \
            "0.2353, 0.2809, 0.376, 0.5234, 0.9827, 1.886" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2163, 0.2424, 0.3104, 0.4625, 0.7957, 1.346", \
            "0.2589, 0.2851, 0.3535, 0.5065, 0.8378, 1.388", \
            "0.3505, 0.3765, 0.4446, 0.596, 0.9274, 1.478", \
            "0.6206, 0.6783, 0.7968, 0.9714, 1.305, 1.855", \
            "0.8675, 0.9449, 1.116, 1.348, 1.696, 2.245" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04324, 0.063, 0.1318, 0.3221, 0.763, 1.501", \
            "0.04449, 0.06385, 0.1322, 0.3224, 0.7631, 1.501", \
            "0.06611, 0.08284, 0.1442, 0.3276, 0.7637, 1.501", \
            "0.1465, 0.1725, 0.2232, 0.3639, 0.7765, 1.507", \
            "0.2294, 0.2671, 0.3394, 0.4543, 0.8089, 1.518" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.005217, 0.005465, 0.0057, 0.005842, 0.005865, 0.005891", \
            "0.005171, 0.005284, 0.005504, 0.005714, 0.005778, 0.005805", \
            "0.005099, 0.005161, 0.005325, 0.005513, 0.005614, 0.005658", \
            "0.006005, 0.005929, 0.005886, 0.005955, 0.006082, 0.006161", \
            "0.00788, 0.007694, 0.007552, 0.007516, 0.007585, 0.007673" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0084, 0.009294, 0.009473, 0.009682, 0.009524, 0.009581", \
            "0.008941, 0.009086, 0.009358, 0.009558, 0.009615, 0.009629", \
            "0.008863, 0.008969, 0.00921, 0.009427, 0.009532, 0.009548", \
            "0.009198, 0.009247, 0.009523, 0.009821, 0.009993, 0.01005", \
            "0.01095, 0.01085, 0.01094, 0.01126, 0.01149, 0.0116" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.003875, 0.004084, 0.004328, 0.004442, 0.004505, 0.004527", \
            "0.003762, 0.003876, 0.0041, 0.004305, 0.004367, 0.004391", \
            "0.003663, 0.003723, 0.003887, 0.004076, 0.004177, 0.004221", \
            "0.00465, 0.004563, 0.004517, 0.00459, 0.004718, 0.004799", \
            "0.006793, 0.00658, 0.006421, 0.00639, 0.006468, 0.00656" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.009559, 0.01073, 0.0109, 0.01109, 0.01105, 0.01115", \
            "0.0103, 0.01046, 0.01075, 0.01096, 0.01104, 0.01105", \
            "0.01019, 0.01031, 0.01057, 0.0108, 0.01092, 0.01095", \
            "0.01053, 0.01058, 0.0109, 0.01123, 0.01143, 0.01151", \
            "0.01257, 0.01247, 0.01256, 0.0129, 0.01318, 0.0133" \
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
            "0.003725, 0.003959, 0.004235, 0.004346, 0.004273, 0.004285", \
            "0.003102, 0.003227, 0.003471, 0.003716, 0.003779, 0.003804", \
            "0.003278, 0.003284, 0.003416, 0.003606, 0.003719, 0.003769", \
            "0.008452, 0.008172, 0.007917, 0.007859, 0.00798, 0.008071", \
            "0.0169, 0.01632, 0.0158, 0.0156, 0.0156, 0.01569" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01256, 0.01297, 0.01323, 0.01326, 0.01322, 0.01314", \
            "0.01221, 0.01236, 0.01261, 0.01277, 0.01278, 0.01275", \
            "0.01223, 0.01234, 0.01254, 0.01272, 0.01279, 0.01278", \
            "0.01563, 0.01573, 0.01627, 0.0167, 0.01684, 0.01688", \
            "0.02412, 0.02392, 0.02393, 0.02427, 0.02451, 0.02459" \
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
            "0.01189, 0.0135, 0.01362, 0.0137, 0.0139, 0.01389", \
            "0.01314, 0.01326, 0.01345, 0.01352, 0.01358, 0.01362", \
            "0.01314, 0.01325, 0.01345, 0.01358, 0.01364, 0.0137", \
            "0.01424, 0.01434, 0.01453, 0.0147, 0.01477, 0.01482", \
            "0.01607, 0.01615, 0.01634, 0.01654, 0.01664, 0.01668" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.006592, 0.008489, 0.008703, 0.008859, 0.008987, 0.009033", \
            "0.007803, 0.007956, 0.008217, 0.008391, 0.00847, 0.008513", \
            "0.007557, 0.007698, 0.007945, 0.00814, 0.00822, 0.008262", \
            "0.008493, 0.008575, 0.008759, 0.008943, 0.009052, 0.009105", \
            "0.01033, 0.01038, 0.01052, 0.01067, 0.01079, 0.01086" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.007808, 0.008731, 0.00893, 0.009024, 0.009084, 0.00909", \
            "0.008121, 0.008245, 0.008463, 0.008618, 0.008682, 0.008714", \
            "0.008208, 0.008268, 0.008433, 0.008593, 0.008679, 0.008737", \
            "0.01135, 0.01125, 0.01122, 0.01128, 0.01137, 0.01145", \
            "0.01648, 0.01623, 0.01607, 0.01607, 0.01612, 0.01618" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.009576, 0.01073, 0.01097, 0.01106, 0.0111, 0.01109", \
            "0.01001, 0.01016, 0.01041, 0.01058, 0.01063, 0.01063", \
            "0.009893, 0.01002, 0.01024, 0.01043, 0.0105, 0.01052", \
            "0.01206, 0.01215, 0.01251, 0.01282, 0.01295, 0.01299", \
            "0.01723, 0.01715, 0.01722, 0.01747, 0.01765, 0.01772" \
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
