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
            "0.005325, 0.005471, 0.005708, 0.005848, 0.005871, 0.005895", \
            "0.005186, 0.005296, 0.005513, 0.005721, 0.005784, 0.00581", \
            "0.005117, 0.005174, 0.005337, 0.005521, 0.00562, 0.005663", \
            "0.005856, 0.005814, 0.005847, 0.005965, 0.006091, 0.006168", \
            "0.007685, 0.007527, 0.007444, 0.007493, 0.007595, 0.007682" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.009101, 0.009312, 0.009495, 0.009711, 0.009586, 0.00969", \
            "0.008992, 0.009124, 0.009385, 0.009585, 0.00967, 0.009737", \
            "0.008989, 0.009035, 0.009249, 0.009456, 0.009581, 0.009649", \
            "0.009744, 0.009696, 0.009732, 0.009876, 0.01003, 0.01012", \
            "0.01161, 0.01143, 0.01132, 0.01138, 0.01154, 0.01164" \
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
            "0.003776, 0.003887, 0.004109, 0.004312, 0.004373, 0.004396", \
            "0.003681, 0.003736, 0.003899, 0.004084, 0.004183, 0.004226", \
            "0.004518, 0.004464, 0.004486, 0.0046, 0.004727, 0.004805", \
            "0.006626, 0.00644, 0.006332, 0.006375, 0.006479, 0.006569" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01052, 0.01075, 0.01093, 0.01112, 0.01112, 0.01127", \
            "0.01038, 0.01051, 0.01078, 0.011, 0.0111, 0.01116", \
            "0.01037, 0.0104, 0.01062, 0.01084, 0.01098, 0.01106", \
            "0.01121, 0.01116, 0.01118, 0.01132, 0.01149, 0.01159", \
            "0.01337, 0.01317, 0.01302, 0.01307, 0.01324, 0.01336" \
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
            "0.003115, 0.003239, 0.003479, 0.003722, 0.003784, 0.003807", \
            "0.003251, 0.00328, 0.003426, 0.003613, 0.003725, 0.003773", \
            "0.008021, 0.007825, 0.007764, 0.007856, 0.007987, 0.008076", \
            "0.01647, 0.01597, 0.01558, 0.01553, 0.01561, 0.0157" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01276, 0.01297, 0.01324, 0.01328, 0.01327, 0.01325", \
            "0.01224, 0.01238, 0.01262, 0.01278, 0.01283, 0.01285", \
            "0.01234, 0.01238, 0.01255, 0.01273, 0.01283, 0.01287", \
            "0.01687, 0.01667, 0.01661, 0.01672, 0.01686, 0.01694", \
            "0.02533, 0.02485, 0.02446, 0.02441, 0.02452, 0.02461" \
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
            "0.0134, 0.01353, 0.01366, 0.01373, 0.01392, 0.01392", \
            "0.0132, 0.01331, 0.01349, 0.01355, 0.01361, 0.01365", \
            "0.01321, 0.01331, 0.0135, 0.01361, 0.01367, 0.01373", \
            "0.01437, 0.01445, 0.01461, 0.01475, 0.01481, 0.01485", \
            "0.01625, 0.01631, 0.01645, 0.01661, 0.01669, 0.01671" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.008302, 0.00851, 0.008728, 0.00888, 0.009006, 0.009052", \
            "0.007852, 0.007994, 0.008245, 0.008413, 0.00849, 0.008533", \
            "0.007617, 0.007747, 0.007981, 0.008166, 0.008242, 0.008283", \
            "0.008534, 0.008611, 0.00881, 0.008987, 0.009083, 0.009131", \
            "0.01033, 0.01039, 0.01054, 0.01072, 0.01084, 0.01089" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.008575, 0.008747, 0.008949, 0.009041, 0.009099, 0.009103", \
            "0.008159, 0.008276, 0.008485, 0.008635, 0.008697, 0.008728", \
            "0.008231, 0.008297, 0.008461, 0.008613, 0.008696, 0.008751", \
            "0.01119, 0.01114, 0.01119, 0.0113, 0.0114, 0.01146", \
            "0.01636, 0.01614, 0.01601, 0.01607, 0.01615, 0.0162" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01053, 0.01074, 0.01098, 0.01108, 0.01114, 0.01115", \
            "0.01005, 0.01019, 0.01043, 0.0106, 0.01066, 0.01069", \
            "0.009981, 0.01006, 0.01027, 0.01045, 0.01053, 0.01058", \
            "0.0127, 0.01264, 0.01271, 0.01285, 0.01297, 0.01304", \
            "0.01783, 0.01762, 0.0175, 0.01757, 0.01768, 0.01775" \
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
