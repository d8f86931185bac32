/* flintmux_mux2ti_2_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_2_slow_1p08V_125C) {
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
  operating_conditions (flintmux_mux2ti_2_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_mux2ti_2_slow_1p08V_125C;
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
  cell (flintmux_mux2ti_2) {
    area : 16.3296;
    cell_footprint : "mux2ti";
    cell_leakage_power : 1322;
    leakage_power () {
      value : 1175;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 1454;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 1241;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1530;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1254;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 1520;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 1064;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1339;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.002;
      max_capacitance : 0.6;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1826, 0.2126, 0.2893, 0.4654, 0.8551, 1.503", \
            "0.2136, 0.2437, 0.3206, 0.497, 0.8865, 1.534", \
            "0.3016, 0.3317, 0.4085, 0.5851, 0.9747, 1.622", \
            "0.544, 0.5835, 0.6705, 0.8494, 1.239, 1.886", \
            "0.7433, 0.7931, 0.8958, 1.08, 1.469, 2.115" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04851, 0.07141, 0.156, 0.3971, 0.9518, 1.878", \
            "0.04863, 0.07159, 0.1563, 0.3972, 0.9518, 1.878", \
            "0.04973, 0.07237, 0.1567, 0.3973, 0.9517, 1.878", \
            "0.07932, 0.1004, 0.1748, 0.4033, 0.9533, 1.878", \
            "0.1125, 0.1361, 0.2037, 0.4163, 0.9579, 1.881" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2123, 0.2492, 0.3253, 0.4824, 0.8157, 1.367", \
            "0.2466, 0.2789, 0.3558, 0.5133, 0.8465, 1.398", \
            "0.3268, 0.359, 0.4358, 0.5938, 0.9272, 1.478", \
            "0.5448, 0.5847, 0.6718, 0.8352, 1.17, 1.72", \
            "0.7142, 0.7624, 0.8635, 1.035, 1.37, 1.921" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05618, 0.07745, 0.1467, 0.3336, 0.7716, 1.509", \
            "0.05623, 0.07757, 0.147, 0.3339, 0.7715, 1.509", \
            "0.05679, 0.07808, 0.1473, 0.3338, 0.7715, 1.509", \
            "0.08481, 0.1051, 0.1682, 0.3451, 0.7751, 1.51", \
            "0.1172, 0.1388, 0.1985, 0.3634, 0.7831, 1.514" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1791, 0.2088, 0.2852, 0.4614, 0.8511, 1.499", \
            "0.2111, 0.2409, 0.3174, 0.4938, 0.8832, 1.531", \
            "0.3006, 0.3304, 0.4069, 0.5834, 0.973, 1.621", \
            "0.5441, 0.5836, 0.6704, 0.8494, 1.239, 1.886", \
            "0.7436, 0.7934, 0.8961, 1.08, 1.469, 2.116" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04782, 0.07074, 0.1556, 0.3969, 0.9518, 1.878", \
            "0.04798, 0.07085, 0.156, 0.3972, 0.9518, 1.878", \
            "0.0492, 0.07174, 0.1563, 0.3972, 0.9517, 1.878", \
            "0.0792, 0.1003, 0.1746, 0.4034, 0.9535, 1.878", \
            "0.1126, 0.1361, 0.2036, 0.4163, 0.9582, 1.881" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2182, 0.2547, 0.331, 0.4882, 0.8215, 1.372", \
            "0.2509, 0.2833, 0.3604, 0.518, 0.8513, 1.402", \
            "0.3299, 0.3622, 0.4391, 0.5972, 0.9306, 1.482", \
            "0.5465, 0.5864, 0.6736, 0.8373, 1.172, 1.723", \
            "0.7156, 0.7638, 0.8648, 1.037, 1.372, 1.923" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05638, 0.07768, 0.1469, 0.3337, 0.7715, 1.509", \
            "0.05643, 0.07776, 0.1473, 0.3338, 0.7715, 1.509", \
            "0.057, 0.07824, 0.1475, 0.334, 0.7716, 1.509", \
            "0.08478, 0.1051, 0.1684, 0.3455, 0.7754, 1.51", \
            "0.1172, 0.1388, 0.1986, 0.3636, 0.7836, 1.515" \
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
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1474, 0.1773, 0.2539, 0.43, 0.8193, 1.467", \
            "0.177, 0.2069, 0.2834, 0.4597, 0.8491, 1.497", \
            "0.2687, 0.2994, 0.3759, 0.5524, 0.942, 1.59", \
            "0.4788, 0.5254, 0.6188, 0.7974, 1.186, 1.833", \
            "0.6386, 0.6972, 0.8144, 1.001, 1.388, 2.034" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04747, 0.07032, 0.1555, 0.3969, 0.9516, 1.878", \
            "0.04751, 0.0705, 0.1558, 0.3972, 0.9518, 1.878", \
            "0.05396, 0.07429, 0.1568, 0.397, 0.9516, 1.878", \
            "0.103, 0.1234, 0.1871, 0.4072, 0.9545, 1.878", \
            "0.1464, 0.1722, 0.2327, 0.426, 0.9606, 1.882" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1743, 0.2074, 0.2834, 0.4399, 0.7726, 1.323", \
            "0.2037, 0.2356, 0.3114, 0.4675, 0.7999, 1.35", \
            "0.2928, 0.3247, 0.4007, 0.5576, 0.8901, 1.441", \
            "0.4962, 0.5409, 0.6321, 0.7951, 1.129, 1.678", \
            "0.641, 0.6961, 0.8071, 0.98, 1.313, 1.863" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05473, 0.07605, 0.1457, 0.3331, 0.7713, 1.509", \
            "0.05471, 0.07597, 0.1458, 0.3331, 0.771, 1.509", \
            "0.05842, 0.07824, 0.1466, 0.3331, 0.7706, 1.508", \
            "0.1065, 0.1252, 0.1797, 0.3498, 0.7767, 1.51", \
            "0.1491, 0.1717, 0.2236, 0.3728, 0.7864, 1.517" \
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
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1956, 0.2455, 0.3219, 0.4981, 0.8887, 1.536", \
            "0.2519, 0.282, 0.3586, 0.5342, 0.9237, 1.571", \
            "0.3353, 0.3654, 0.4423, 0.6194, 1.009, 1.656", \
            "0.4935, 0.5238, 0.6006, 0.7774, 1.166, 1.814", \
            "0.6076, 0.639, 0.7167, 0.8936, 1.283, 1.93" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04856, 0.07144, 0.1561, 0.3971, 0.9516, 1.878", \
            "0.04856, 0.07157, 0.1564, 0.3971, 0.9518, 1.878", \
            "0.04872, 0.07159, 0.1563, 0.3974, 0.9517, 1.878", \
            "0.05001, 0.0726, 0.1565, 0.3964, 0.9513, 1.878", \
            "0.05411, 0.07588, 0.1583, 0.3975, 0.9508, 1.877" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2515, 0.2837, 0.3602, 0.5173, 0.8514, 1.402", \
            "0.2868, 0.3191, 0.3956, 0.5514, 0.8842, 1.435", \
            "0.3653, 0.3976, 0.4744, 0.6324, 0.9652, 1.516", \
            "0.5339, 0.5661, 0.6426, 0.7998, 1.131, 1.683", \
            "0.6722, 0.7049, 0.7821, 0.9399, 1.272, 1.822" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05639, 0.07772, 0.1469, 0.3337, 0.7716, 1.509", \
            "0.05647, 0.07784, 0.147, 0.3339, 0.7716, 1.509", \
            "0.05643, 0.0777, 0.1471, 0.334, 0.7716, 1.509", \
            "0.05661, 0.0779, 0.147, 0.3326, 0.7706, 1.509", \
            "0.05921, 0.08013, 0.1486, 0.3342, 0.7703, 1.507" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1956, 0.2455, 0.3219, 0.4981, 0.8887, 1.536", \
            "0.2519, 0.282, 0.3586, 0.5342, 0.9237, 1.571", \
            "0.3353, 0.3654, 0.4423, 0.6194, 1.009, 1.656", \
            "0.4935, 0.5254, 0.6188, 0.7974, 1.186, 1.833", \
            "0.6386, 0.6972, 0.8144, 1.001, 1.388, 2.034" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04856, 0.07144, 0.1561, 0.3971, 0.9516, 1.878", \
            "0.04856, 0.07157, 0.1564, 0.3972, 0.9518, 1.878", \
            "0.05396, 0.07429, 0.1568, 0.3974, 0.9517, 1.878", \
            "0.103, 0.1234, 0.1871, 0.4072, 0.9545, 1.878", \
            "0.1464, 0.1722, 0.2327, 0.426, 0.9606, 1.882" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2515, 0.2837, 0.3602, 0.5173, 0.8514, 1.402", \
            "0.2868, 0.3191, 0.3956, 0.5514, 0.8842, 1.435", \
            "0.3653, 0.3976, 0.4744, 0.6324, 0.9652, 1.516", \
            "0.5339, 0.5661, 0.6426, 0.7998, 1.131, 1.683", \
            "0.6722, 0.7049, 0.8071, 0.98, 1.313, 1.863" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05639, 0.07772, 0.1469, 0.3337, 0.7716, 1.509", \
            "0.05647, 0.07784, 0.147, 0.3339, 0.7716, 1.509", \
            "0.05842, 0.07824, 0.1471, 0.334, 0.7716, 1.509", \
            "0.1065, 0.1252, 0.1797, 0.3498, 0.7767, 1.51", \
            "0.1491, 0.1717, 0.2236, 0.3728, 0.7864, 1.517" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.007277, 0.00868, 0.009053, 0.009358, 0.009498, 0.009548", \
            "0.008394, 0.008572, 0.008978, 0.009201, 0.009327, 0.009376", \
            "0.008323, 0.008443, 0.008756, 0.00905, 0.009229, 0.009304", \
            "0.008875, 0.008773, 0.008868, 0.009116, 0.009349, 0.009486", \
            "0.01026, 0.009893, 0.00977, 0.009893, 0.0101, 0.01025" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.007679, 0.01237, 0.01275, 0.01309, 0.01311, 0.01308", \
            "0.01203, 0.01222, 0.01269, 0.01297, 0.01309, 0.01307", \
            "0.01203, 0.01214, 0.01252, 0.01287, 0.01304, 0.01304", \
            "0.01267, 0.01251, 0.01262, 0.01293, 0.01319, 0.01327", \
            "0.01413, 0.01368, 0.01352, 0.01369, 0.01393, 0.01407" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.006288, 0.007298, 0.007687, 0.007981, 0.008103, 0.008149", \
            "0.006987, 0.007172, 0.007587, 0.007814, 0.007933, 0.00798", \
            "0.006889, 0.007012, 0.007329, 0.007634, 0.007811, 0.007884", \
            "0.00743, 0.007328, 0.007424, 0.007672, 0.007905, 0.008041", \
            "0.008814, 0.008448, 0.008325, 0.008449, 0.008652, 0.008805" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.008508, 0.01382, 0.01416, 0.0145, 0.01455, 0.01453", \
            "0.0134, 0.0136, 0.01407, 0.01437, 0.01451, 0.01449", \
            "0.01338, 0.0135, 0.01389, 0.01426, 0.01444, 0.01444", \
            "0.01402, 0.01386, 0.01398, 0.0143, 0.01457, 0.01467", \
            "0.01547, 0.01502, 0.01487, 0.01505, 0.01531, 0.01546" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.006466, 0.007095, 0.007536, 0.007823, 0.007864, 0.007895", \
            "0.006341, 0.00657, 0.006998, 0.007229, 0.00733, 0.007366", \
            "0.006307, 0.00641, 0.00673, 0.007056, 0.007246, 0.007324", \
            "0.008396, 0.008151, 0.008177, 0.008407, 0.008638, 0.008776", \
            "0.01195, 0.01131, 0.01105, 0.01113, 0.01132, 0.01147" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01348, 0.01587, 0.01636, 0.01662, 0.0163, 0.01647", \
            "0.01521, 0.01544, 0.01587, 0.01606, 0.01615, 0.01609", \
            "0.0153, 0.01538, 0.01573, 0.01608, 0.01624, 0.01619", \
            "0.01744, 0.01712, 0.01713, 0.01739, 0.01761, 0.01767", \
            "0.02092, 0.02023, 0.0199, 0.02, 0.02021, 0.02033" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.009247, 0.01651, 0.0168, 0.01709, 0.01703, 0.01708", \
            "0.01616, 0.01636, 0.01667, 0.01681, 0.01696, 0.01707", \
            "0.01631, 0.01648, 0.01685, 0.01714, 0.01727, 0.01733", \
            "0.01713, 0.01727, 0.01761, 0.01792, 0.01809, 0.01815", \
            "0.01854, 0.01863, 0.01893, 0.01925, 0.01941, 0.01952" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.004451, 0.01136, 0.01171, 0.01205, 0.01225, 0.01233", \
            "0.01083, 0.01101, 0.01143, 0.01171, 0.01187, 0.01195", \
            "0.01072, 0.01088, 0.01131, 0.01166, 0.01181, 0.01188", \
            "0.01141, 0.01154, 0.01193, 0.01227, 0.01245, 0.01253", \
            "0.0129, 0.01297, 0.01331, 0.01367, 0.01388, 0.01398" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.007857, 0.0118, 0.01217, 0.01246, 0.01245, 0.01249", \
            "0.01125, 0.01147, 0.01184, 0.01202, 0.01214, 0.01222", \
            "0.01131, 0.01145, 0.01179, 0.0121, 0.01226, 0.01233", \
            "0.01276, 0.01271, 0.0129, 0.01316, 0.01336, 0.01346", \
            "0.01524, 0.01497, 0.01499, 0.01519, 0.01537, 0.01549" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.008963, 0.01362, 0.01404, 0.01434, 0.01428, 0.0144", \
            "0.01302, 0.01323, 0.01365, 0.01388, 0.01401, 0.01402", \
            "0.01301, 0.01313, 0.01352, 0.01387, 0.01402, 0.01403", \
            "0.01442, 0.01433, 0.01453, 0.01483, 0.01503, 0.0151", \
            "0.01691, 0.0166, 0.01661, 0.01684, 0.01705, 0.01716" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002897;
      rise_capacitance : 0.002931;
      rise_capacitance_range (0.002621, 0.003234);
      fall_capacitance : 0.002864;
      fall_capacitance_range (0.002557, 0.00317);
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
      capacitance : 0.00287;
      rise_capacitance : 0.002903;
      rise_capacitance_range (0.002538, 0.003262);
      fall_capacitance : 0.002836;
      fall_capacitance_range (0.002474, 0.003198);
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
      capacitance : 0.006139;
      rise_capacitance : 0.006109;
      rise_capacitance_range (0.004897, 0.007313);
      fall_capacitance : 0.006169;
      fall_capacitance_range (0.005059, 0.007313);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006692");
        }
        fall_power (scalar) {
          values ("0.006496");
        }
      }
    }
  }
}
