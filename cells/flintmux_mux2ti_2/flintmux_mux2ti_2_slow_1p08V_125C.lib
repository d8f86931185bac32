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
  lu_table_template (flintmux_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  power_lut_template (flintmux_power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  cell (flintmux_mux2ti_2) {
    area : 16.3296;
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
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1826, 0.2126, 0.2893, 0.4654, 0.8551", \
            "0.2136, 0.2437, 0.3206, 0.497, 0.8865", \
            "0.3016, 0.3317, 0.4085, 0.5851, 0.9747", \
            "0.544, 0.5835, 0.6705, 0.8494, 1.239", \
            "0.7433, 0.7931, 0.8958, 1.08, 1.469" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.04851, 0.07141, 0.156, 0.3971, 0.9518", \
            "0.04863, 0.07159, 0.1563, 0.3972, 0.9518", \
            "0.04973, 0.07237, 0.1567, 0.3973, 0.9517", \
            "0.07932, 0.1004, 0.1748, 0.4033, 0.9533", \
            "0.1125, 0.1361, 0.2037, 0.4163, 0.9579" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2123, 0.2492, 0.3253, 0.4824, 0.8157", \
            "0.2466, 0.2789, 0.3558, 0.5133, 0.8465", \
            "0.3268, 0.359, 0.4358, 0.5938, 0.9272", \
            "0.5448, 0.5847, 0.6718, 0.8352, 1.17", \
            "0.7142, 0.7624, 0.8635, 1.035, 1.37" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.05618, 0.07745, 0.1467, 0.3336, 0.7716", \
            "0.05623, 0.07757, 0.147, 0.3339, 0.7715", \
            "0.05679, 0.07808, 0.1473, 0.3338, 0.7715", \
            "0.08481, 0.1051, 0.1682, 0.3451, 0.7751", \
            "0.1172, 0.1388, 0.1985, 0.3634, 0.7831" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1791, 0.2088, 0.2852, 0.4614, 0.8511", \
            "0.2111, 0.2409, 0.3174, 0.4938, 0.8832", \
            "0.3006, 0.3304, 0.4069, 0.5834, 0.973", \
            "0.5441, 0.5836, 0.6704, 0.8494, 1.239", \
            "0.7436, 0.7934, 0.8961, 1.08, 1.469" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.04782, 0.07074, 0.1556, 0.3969, 0.9518", \
            "0.04798, 0.07085, 0.156, 0.3972, 0.9518", \
            "0.0492, 0.07174, 0.1563, 0.3972, 0.9517", \
            "0.0792, 0.1003, 0.1746, 0.4034, 0.9535", \
            "0.1126, 0.1361, 0.2036, 0.4163, 0.9582" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2182, 0.2547, 0.331, 0.4882, 0.8215", \
            "0.2509, 0.2833, 0.3604, 0.518, 0.8513", \
            "0.3299, 0.3622, 0.4391, 0.5972, 0.9306", \
            "0.5465, 0.5864, 0.6736, 0.8373, 1.172", \
            "0.7156, 0.7638, 0.8648, 1.037, 1.372" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.05638, 0.07768, 0.1469, 0.3337, 0.7715", \
            "0.05643, 0.07776, 0.1473, 0.3338, 0.7715", \
            "0.057, 0.07824, 0.1475, 0.334, 0.7716", \
            "0.08478, 0.1051, 0.1684, 0.3455, 0.7754", \
            "0.1172, 0.1388, 0.1986, 0.3636, 0.7836" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1474, 0.1773, 0.2539, 0.43, 0.8193", \
            "0.177, 0.2069, 0.2834, 0.4597, 0.8491", \
            "0.2687, 0.2994, 0.3759, 0.5524, 0.942", \
            "0.4788, 0.5254, 0.6188, 0.7974, 1.186", \
            "0.6386, 0.6972, 0.8144, 1.001, 1.388" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.04747, 0.07032, 0.1555, 0.3969, 0.9516", \
            "0.04751, 0.0705, 0.1558, 0.3972, 0.9518", \
            "0.05396, 0.07429, 0.1568, 0.397, 0.9516", \
            "0.103, 0.1234, 0.1871, 0.4072, 0.9545", \
            "0.1464, 0.1722, 0.2327, 0.426, 0.9606" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1743, 0.2074, 0.2834, 0.4399, 0.7726", \
            "0.2037, 0.2356, 0.3114, 0.4675, 0.7999", \
            "0.2928, 0.3247, 0.4007, 0.5576, 0.8901", \
            "0.4962, 0.5409, 0.6321, 0.7951, 1.129", \
            "0.641, 0.6961, 0.8071, 0.98, 1.313" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.05473, 0.07605, 0.1457, 0.3331, 0.7713", \
            "0.05471, 0.07597, 0.1458, 0.3331, 0.771", \
            "0.05842, 0.07824, 0.1466, 0.3331, 0.7706", \
            "0.1065, 0.1252, 0.1797, 0.3498, 0.7767", \
            "0.1491, 0.1717, 0.2236, 0.3728, 0.7864" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1956, 0.2455, 0.3219, 0.4981, 0.8887", \
            "0.2519, 0.282, 0.3586, 0.5342, 0.9237", \
            "0.3353, 0.3654, 0.4423, 0.6194, 1.009", \
            "0.4935, 0.5238, 0.6006, 0.7774, 1.166", \
            "0.6076, 0.639, 0.7167, 0.8936, 1.283" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.04856, 0.07144, 0.1561, 0.3971, 0.9516", \
            "0.04856, 0.07157, 0.1564, 0.3971, 0.9518", \
            "0.04872, 0.07159, 0.1563, 0.3974, 0.9517", \
            "0.05001, 0.0726, 0.1565, 0.3964, 0.9513", \
            "0.05411, 0.07588, 0.1583, 0.3975, 0.9508" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2515, 0.2837, 0.3602, 0.5173, 0.8514", \
            "0.2868, 0.3191, 0.3956, 0.5514, 0.8842", \
            "0.3653, 0.3976, 0.4744, 0.6324, 0.9652", \
            "0.5339, 0.5661, 0.6426, 0.7998, 1.131", \
            "0.6722, 0.7049, 0.7821, 0.9399, 1.272" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.05639, 0.07772, 0.1469, 0.3337, 0.7716", \
            "0.05647, 0.07784, 0.147, 0.3339, 0.7716", \
            "0.05643, 0.0777, 0.1471, 0.334, 0.7716", \
            "0.05661, 0.0779, 0.147, 0.3326, 0.7706", \
            "0.05921, 0.08013, 0.1486, 0.3342, 0.7703" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1956, 0.2455, 0.3219, 0.4981, 0.8887", \
            "0.2519, 0.282, 0.3586, 0.5342, 0.9237", \
            "0.3353, 0.3654, 0.4423, 0.6194, 1.009", \
            "0.4935, 0.5254, 0.6188, 0.7974, 1.186", \
            "0.6386, 0.6972, 0.8144, 1.001, 1.388" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.04856, 0.07144, 0.1561, 0.3971, 0.9516", \
            "0.04856, 0.07157, 0.1564, 0.3972, 0.9518", \
            "0.05396, 0.07429, 0.1568, 0.3974, 0.9517", \
            "0.103, 0.1234, 0.1871, 0.4072, 0.9545", \
            "0.1464, 0.1722, 0.2327, 0.426, 0.9606" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2515, 0.2837, 0.3602, 0.5173, 0.8514", \
            "0.2868, 0.3191, 0.3956, 0.5514, 0.8842", \
            "0.3653, 0.3976, 0.4744, 0.6324, 0.9652", \
            "0.5339, 0.5661, 0.6426, 0.7998, 1.131", \
            "0.6722, 0.7049, 0.8071, 0.98, 1.313" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.05639, 0.07772, 0.1469, 0.3337, 0.7716", \
            "0.05647, 0.07784, 0.147, 0.3339, 0.7716", \
            "0.05842, 0.07824, 0.1471, 0.334, 0.7716", \
            "0.1065, 0.1252, 0.1797, 0.3498, 0.7767", \
            "0.1491, 0.1717, 0.2236, 0.3728, 0.7864" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.00746, 0.00868, 0.009053, 0.009359, 0.009498", \
            "0.008402, 0.008572, 0.008978, 0.009201, 0.009327", \
            "0.008324, 0.008444, 0.008757, 0.009051, 0.009229", \
            "0.008877, 0.008775, 0.008869, 0.009115, 0.009349", \
            "0.01026, 0.009896, 0.009772, 0.009894, 0.0101" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.008243, 0.01238, 0.01275, 0.01284, 0.01443", \
            "0.01204, 0.01223, 0.01269, 0.01296, 0.01307", \
            "0.01203, 0.01214, 0.01252, 0.01287, 0.01305", \
            "0.01268, 0.01251, 0.01262, 0.01294, 0.0132", \
            "0.01414, 0.01368, 0.01352, 0.01369, 0.01393" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.006407, 0.007298, 0.007687, 0.007982, 0.008103", \
            "0.006992, 0.007172, 0.007587, 0.007814, 0.007934", \
            "0.00689, 0.007013, 0.00733, 0.007635, 0.007812", \
            "0.007432, 0.007329, 0.007425, 0.007672, 0.007905", \
            "0.008817, 0.008449, 0.008322, 0.008449, 0.008651" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.009054, 0.01388, 0.01416, 0.01449, 0.01501", \
            "0.01342, 0.0136, 0.01407, 0.01437, 0.01448", \
            "0.01339, 0.01349, 0.01388, 0.01425, 0.01445", \
            "0.01402, 0.01386, 0.01398, 0.01431, 0.01458", \
            "0.01548, 0.01503, 0.01487, 0.01505, 0.01531" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.006496, 0.007095, 0.007536, 0.007824, 0.007865", \
            "0.006338, 0.006571, 0.006999, 0.00723, 0.00733", \
            "0.006308, 0.006411, 0.006731, 0.007057, 0.007246", \
            "0.008397, 0.008152, 0.008178, 0.008408, 0.008639", \
            "0.01195, 0.01131, 0.01105, 0.01113, 0.01132" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0138, 0.0159, 0.01637, 0.01649, 0.01535", \
            "0.01523, 0.01544, 0.01587, 0.016, 0.0161", \
            "0.0153, 0.01538, 0.01572, 0.01609, 0.01624", \
            "0.01744, 0.01712, 0.01712, 0.01739, 0.01762", \
            "0.02092, 0.02023, 0.0199, 0.02, 0.02021" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01085, 0.01659, 0.0168, 0.01702, 0.01698", \
            "0.01617, 0.01637, 0.01668, 0.01664, 0.01676", \
            "0.01631, 0.01649, 0.01685, 0.01714, 0.01727", \
            "0.01713, 0.01727, 0.01761, 0.01792, 0.01809", \
            "0.01854, 0.01865, 0.01893, 0.01926, 0.01942" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.005085, 0.01136, 0.01171, 0.01205, 0.01225", \
            "0.01084, 0.01103, 0.01143, 0.01171, 0.01187", \
            "0.01072, 0.01088, 0.01131, 0.01166, 0.01181", \
            "0.01141, 0.01154, 0.01193, 0.01228, 0.01245", \
            "0.0129, 0.01298, 0.01331, 0.01367, 0.01388" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.008671, 0.01184, 0.01217, 0.01242, 0.01242", \
            "0.01125, 0.01147, 0.01184, 0.01193, 0.01204", \
            "0.01131, 0.01145, 0.01179, 0.0121, 0.01226", \
            "0.01276, 0.01271, 0.0129, 0.01316, 0.01336", \
            "0.01524, 0.01498, 0.01499, 0.01519, 0.01537" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.009444, 0.01363, 0.01404, 0.01427, 0.0138", \
            "0.01303, 0.01324, 0.01365, 0.01385, 0.01398", \
            "0.01301, 0.01313, 0.01352, 0.01387, 0.01402", \
            "0.01443, 0.01433, 0.01453, 0.01483, 0.01503", \
            "0.01691, 0.0166, 0.01661, 0.01684, 0.01705" \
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
          values ("-0.0006687");
        }
        fall_power (scalar) {
          values ("0.006497");
        }
      }
    }
  }
}
