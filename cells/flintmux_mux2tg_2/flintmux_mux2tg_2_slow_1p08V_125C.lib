/* flintmux_mux2tg_2_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_2_slow_1p08V_125C) {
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
  operating_conditions (flintmux_mux2tg_2_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_mux2tg_2_slow_1p08V_125C;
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
  cell (flintmux_mux2tg_2) {
    area : 19.9584;
    cell_footprint : "mux2tg";
    cell_leakage_power : 1341;
    leakage_power () {
      value : 1576;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 1834;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 1481;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1203;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 941.6;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 1739;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 846.3;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1108;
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
            "0.1409, 0.1629, 0.2306, 0.4037, 0.793, 1.44", \
            "0.1741, 0.1962, 0.2638, 0.4367, 0.825, 1.472", \
            "0.2814, 0.3041, 0.3716, 0.5448, 0.9333, 1.58", \
            "0.5277, 0.5638, 0.6412, 0.8142, 1.202, 1.848", \
            "0.7099, 0.7589, 0.8563, 1.032, 1.418, 2.064" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02978, 0.05157, 0.1408, 0.3872, 0.9431, 1.869", \
            "0.02986, 0.05167, 0.141, 0.3876, 0.9431, 1.869", \
            "0.03397, 0.05394, 0.1414, 0.3875, 0.9432, 1.869", \
            "0.07016, 0.08829, 0.1573, 0.3916, 0.9444, 1.87", \
            "0.1056, 0.1284, 0.189, 0.4012, 0.9482, 1.872" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1503, 0.1723, 0.2331, 0.3813, 0.7126, 1.262", \
            "0.1784, 0.2003, 0.2611, 0.4081, 0.7382, 1.288", \
            "0.281, 0.3034, 0.3647, 0.5129, 0.8432, 1.393", \
            "0.5152, 0.5484, 0.6204, 0.7708, 1.101, 1.65", \
            "0.681, 0.7251, 0.8138, 0.9692, 1.298, 1.848" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03008, 0.0487, 0.1187, 0.3136, 0.7564, 1.495", \
            "0.03015, 0.04877, 0.1188, 0.3137, 0.7564, 1.495", \
            "0.03344, 0.0509, 0.1195, 0.3138, 0.7564, 1.495", \
            "0.067, 0.08287, 0.1393, 0.3212, 0.7591, 1.495", \
            "0.1016, 0.1202, 0.1704, 0.3345, 0.7645, 1.499" \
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
            "0.1498, 0.1719, 0.2396, 0.4128, 0.802, 1.449", \
            "0.1791, 0.2012, 0.2688, 0.4417, 0.83, 1.477", \
            "0.285, 0.3076, 0.3751, 0.5483, 0.9368, 1.584", \
            "0.5313, 0.5674, 0.6447, 0.8178, 1.206, 1.852", \
            "0.7135, 0.7624, 0.8597, 1.035, 1.422, 2.068" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02979, 0.05156, 0.1408, 0.3872, 0.9431, 1.869", \
            "0.0299, 0.05164, 0.1409, 0.3875, 0.9431, 1.869", \
            "0.03365, 0.05365, 0.1413, 0.3875, 0.9431, 1.869", \
            "0.06984, 0.08795, 0.1573, 0.3918, 0.9446, 1.87", \
            "0.1053, 0.1282, 0.1888, 0.4014, 0.9486, 1.872" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1408, 0.1628, 0.2237, 0.3717, 0.7026, 1.252", \
            "0.1739, 0.1959, 0.2567, 0.4037, 0.7338, 1.284", \
            "0.2793, 0.3018, 0.3631, 0.5114, 0.8417, 1.392", \
            "0.5144, 0.5477, 0.6199, 0.7706, 1.102, 1.65", \
            "0.6809, 0.7251, 0.8138, 0.9695, 1.299, 1.849" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03003, 0.04864, 0.1187, 0.3135, 0.7564, 1.495", \
            "0.03008, 0.04873, 0.1189, 0.3137, 0.7563, 1.495", \
            "0.03373, 0.05105, 0.1194, 0.3137, 0.7564, 1.495", \
            "0.06713, 0.08306, 0.1397, 0.3218, 0.7597, 1.496", \
            "0.1016, 0.1203, 0.1704, 0.3348, 0.7651, 1.5" \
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
            "0.1984, 0.2204, 0.288, 0.461, 0.8509, 1.498", \
            "0.2337, 0.2558, 0.3236, 0.4974, 0.8856, 1.533", \
            "0.3265, 0.3486, 0.4166, 0.592, 0.9804, 1.627", \
            "0.5126, 0.5347, 0.6026, 0.7773, 1.166, 1.813", \
            "0.6509, 0.6732, 0.741, 0.9154, 1.304, 1.951" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02983, 0.0516, 0.1408, 0.3872, 0.9431, 1.87", \
            "0.02983, 0.05168, 0.141, 0.3876, 0.9431, 1.869", \
            "0.02982, 0.0517, 0.1409, 0.3874, 0.9431, 1.87", \
            "0.03021, 0.05192, 0.1409, 0.3873, 0.943, 1.869", \
            "0.0311, 0.05248, 0.1412, 0.3876, 0.9431, 1.869" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2109, 0.2329, 0.2937, 0.4414, 0.7728, 1.323", \
            "0.2452, 0.2672, 0.3282, 0.477, 0.807, 1.357", \
            "0.339, 0.361, 0.422, 0.5718, 0.902, 1.452", \
            "0.5205, 0.5425, 0.6037, 0.7529, 1.083, 1.633", \
            "0.6488, 0.6709, 0.7321, 0.8812, 1.211, 1.761" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0301, 0.04872, 0.1187, 0.3135, 0.7564, 1.495", \
            "0.03011, 0.04882, 0.1189, 0.314, 0.7564, 1.495", \
            "0.03013, 0.04883, 0.1189, 0.3137, 0.7564, 1.495", \
            "0.03041, 0.04902, 0.1189, 0.314, 0.7564, 1.495", \
            "0.03097, 0.04947, 0.1191, 0.3139, 0.7563, 1.495" \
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
            "0.1576, 0.1796, 0.2473, 0.42, 0.8091, 1.456", \
            "0.1916, 0.2137, 0.2815, 0.4549, 0.8432, 1.49", \
            "0.2777, 0.2999, 0.3677, 0.5415, 0.9299, 1.577", \
            "0.449, 0.4729, 0.5413, 0.7153, 1.104, 1.751", \
            "0.5728, 0.5994, 0.6691, 0.8428, 1.23, 1.878" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02964, 0.05149, 0.1408, 0.3871, 0.943, 1.869", \
            "0.02968, 0.0516, 0.1409, 0.3875, 0.9431, 1.869", \
            "0.03061, 0.05214, 0.1409, 0.3876, 0.9431, 1.87", \
            "0.03669, 0.0565, 0.1422, 0.3877, 0.943, 1.869", \
            "0.04442, 0.06291, 0.1446, 0.3882, 0.943, 1.869" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1503, 0.1724, 0.2332, 0.3807, 0.7117, 1.261", \
            "0.1851, 0.2071, 0.2679, 0.4149, 0.7451, 1.295", \
            "0.2683, 0.2904, 0.3515, 0.5002, 0.8305, 1.38", \
            "0.4424, 0.4656, 0.5277, 0.6767, 1.007, 1.557", \
            "0.5746, 0.6001, 0.6643, 0.8134, 1.143, 1.693" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03002, 0.04864, 0.1187, 0.3136, 0.7564, 1.495", \
            "0.03006, 0.04875, 0.1189, 0.314, 0.7565, 1.495", \
            "0.03058, 0.04914, 0.1191, 0.3138, 0.7563, 1.495", \
            "0.03529, 0.05287, 0.1207, 0.3141, 0.7565, 1.495", \
            "0.04255, 0.05922, 0.1242, 0.3151, 0.7565, 1.495" \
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
            "0.1984, 0.2204, 0.288, 0.461, 0.8509, 1.498", \
            "0.2337, 0.2558, 0.3236, 0.4974, 0.8856, 1.533", \
            "0.3265, 0.3486, 0.4166, 0.592, 0.9804, 1.627", \
            "0.5126, 0.5347, 0.6026, 0.7773, 1.166, 1.813", \
            "0.6509, 0.6732, 0.741, 0.9154, 1.304, 1.951" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02983, 0.0516, 0.1408, 0.3872, 0.9431, 1.87", \
            "0.02983, 0.05168, 0.141, 0.3876, 0.9431, 1.869", \
            "0.03061, 0.05214, 0.1409, 0.3876, 0.9431, 1.87", \
            "0.03669, 0.0565, 0.1422, 0.3877, 0.943, 1.869", \
            "0.04442, 0.06291, 0.1446, 0.3882, 0.9431, 1.869" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2109, 0.2329, 0.2937, 0.4414, 0.7728, 1.323", \
            "0.2452, 0.2672, 0.3282, 0.477, 0.807, 1.357", \
            "0.339, 0.361, 0.422, 0.5718, 0.902, 1.452", \
            "0.5205, 0.5425, 0.6037, 0.7529, 1.083, 1.633", \
            "0.6488, 0.6709, 0.7321, 0.8812, 1.211, 1.761" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0301, 0.04872, 0.1187, 0.3136, 0.7564, 1.495", \
            "0.03011, 0.04882, 0.1189, 0.314, 0.7565, 1.495", \
            "0.03058, 0.04914, 0.1191, 0.3138, 0.7564, 1.495", \
            "0.03529, 0.05287, 0.1207, 0.3141, 0.7565, 1.495", \
            "0.04255, 0.05922, 0.1242, 0.3151, 0.7565, 1.495" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.003288, 0.003589, 0.004003, 0.004218, 0.004502, 0.004515", \
            "0.003045, 0.003333, 0.003713, 0.003943, 0.004003, 0.004019", \
            "0.003052, 0.003238, 0.003565, 0.003799, 0.003938, 0.00399", \
            "0.004511, 0.004462, 0.00459, 0.004828, 0.005033, 0.005151", \
            "0.007001, 0.006707, 0.006625, 0.006759, 0.006949, 0.007086" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01512, 0.01552, 0.01595, 0.01607, 0.01596, 0.01593", \
            "0.01499, 0.01534, 0.01572, 0.01578, 0.01578, 0.01569", \
            "0.01496, 0.0152, 0.01559, 0.01581, 0.01588, 0.01582", \
            "0.01629, 0.01624, 0.01643, 0.01672, 0.01692, 0.01697", \
            "0.01868, 0.01837, 0.0183, 0.01849, 0.01871, 0.01883" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.005275, 0.005582, 0.006011, 0.006212, 0.006353, 0.006358", \
            "0.005067, 0.00536, 0.005755, 0.006022, 0.006077, 0.006087", \
            "0.005087, 0.005278, 0.005608, 0.005846, 0.005981, 0.006029", \
            "0.00656, 0.006514, 0.006645, 0.006883, 0.007088, 0.007204", \
            "0.009055, 0.008762, 0.008682, 0.008818, 0.009007, 0.009145" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01306, 0.01347, 0.01391, 0.01407, 0.01404, 0.01388", \
            "0.01289, 0.01325, 0.01364, 0.01367, 0.01366, 0.01357", \
            "0.01287, 0.01311, 0.01351, 0.01373, 0.0138, 0.01375", \
            "0.01421, 0.01417, 0.01435, 0.01465, 0.01485, 0.01489", \
            "0.01661, 0.01629, 0.01623, 0.01642, 0.01664, 0.01676" \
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
            "0.005411, 0.00575, 0.00615, 0.006325, 0.006375, 0.006388", \
            "0.005158, 0.005455, 0.005857, 0.006136, 0.006193, 0.006209", \
            "0.005094, 0.005389, 0.005784, 0.005816, 0.005863, 0.005875", \
            "0.005874, 0.006149, 0.006543, 0.006651, 0.006723, 0.006745", \
            "0.007329, 0.007581, 0.007965, 0.008169, 0.008247, 0.008269" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02067, 0.02165, 0.02204, 0.02221, 0.02209, 0.02185", \
            "0.02102, 0.02138, 0.02178, 0.02185, 0.02189, 0.02175", \
            "0.02101, 0.02137, 0.02177, 0.0218, 0.02182, 0.02173", \
            "0.02176, 0.0221, 0.02252, 0.02269, 0.02278, 0.0227", \
            "0.02315, 0.02346, 0.02389, 0.02413, 0.02404, 0.02419" \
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
            "0.01264, 0.01297, 0.01337, 0.01355, 0.0135, 0.01357", \
            "0.01229, 0.0126, 0.01301, 0.01329, 0.01335, 0.01334", \
            "0.01214, 0.01241, 0.01281, 0.01303, 0.0131, 0.01313", \
            "0.01293, 0.01312, 0.01347, 0.01369, 0.01381, 0.01393", \
            "0.01454, 0.01467, 0.01497, 0.01527, 0.01542, 0.01552" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01181, 0.01225, 0.01265, 0.01281, 0.01286, 0.01288", \
            "0.01142, 0.0118, 0.01218, 0.01232, 0.01236, 0.01237", \
            "0.01126, 0.01159, 0.01202, 0.01226, 0.01233, 0.01235", \
            "0.01208, 0.01232, 0.01273, 0.013, 0.01311, 0.01315", \
            "0.01373, 0.01389, 0.01426, 0.01457, 0.01471, 0.01477" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.009025, 0.009359, 0.009761, 0.009936, 0.009938, 0.009977", \
            "0.008724, 0.009027, 0.009431, 0.009715, 0.009771, 0.009774", \
            "0.008615, 0.008899, 0.009298, 0.009421, 0.00948, 0.0095", \
            "0.009404, 0.009634, 0.01001, 0.01017, 0.01027, 0.01034", \
            "0.01094, 0.01112, 0.01147, 0.01172, 0.01183, 0.01189" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01624, 0.01695, 0.01735, 0.01751, 0.01748, 0.01736", \
            "0.01622, 0.01659, 0.01698, 0.01708, 0.01712, 0.01706", \
            "0.01613, 0.01648, 0.0169, 0.01703, 0.01707, 0.01704", \
            "0.01692, 0.01721, 0.01763, 0.01784, 0.01795, 0.01792", \
            "0.01844, 0.01867, 0.01907, 0.01935, 0.01938, 0.01948" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006069;
      rise_capacitance : 0.00607;
      rise_capacitance_range (0.002323, 0.009816);
      fall_capacitance : 0.006069;
      fall_capacitance_range (0.002323, 0.009816);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0005598");
        }
        fall_power (scalar) {
          values ("0.0005596");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006357;
      rise_capacitance : 0.006357;
      rise_capacitance_range (0.002433, 0.01028);
      fall_capacitance : 0.006357;
      fall_capacitance_range (0.002434, 0.01028);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001501");
        }
        fall_power (scalar) {
          values ("0.001501");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006351;
      rise_capacitance : 0.00635;
      rise_capacitance_range (0.00529, 0.007407);
      fall_capacitance : 0.006351;
      fall_capacitance_range (0.00529, 0.007408);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0008869");
        }
        fall_power (scalar) {
          values ("0.007499");
        }
      }
    }
  }
}
