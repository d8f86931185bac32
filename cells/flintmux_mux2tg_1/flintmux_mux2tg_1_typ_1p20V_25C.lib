/* flintmux_mux2tg_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_1_typ_1p20V_25C) {
  comment : "flintmux typ_1p20V_25C: post-layout, own ngspice characterization";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (flintmux_mux2tg_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_mux2tg_1_typ_1p20V_25C;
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
  cell (flintmux_mux2tg_1) {
    area : 21.7728;
    cell_leakage_power : 223.3;
    leakage_power () {
      value : 196.3;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 208.9;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 269.8;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 227.4;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 235.8;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 281.5;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 188.1;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 178.8;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.001;
      max_capacitance : 0.15;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1142, 0.1315, 0.1795, 0.2917, 0.5385", \
            "0.147, 0.1642, 0.2122, 0.325, 0.5735", \
            "0.2281, 0.2463, 0.2954, 0.4083, 0.6572", \
            "0.3993, 0.4252, 0.4853, 0.6021, 0.851", \
            "0.527, 0.5596, 0.6344, 0.76, 1.009" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03081, 0.04563, 0.1012, 0.2574, 0.6163", \
            "0.03084, 0.0457, 0.1013, 0.2576, 0.6165", \
            "0.03517, 0.04953, 0.1032, 0.258, 0.6165", \
            "0.05882, 0.07441, 0.1224, 0.2657, 0.6189", \
            "0.08274, 0.1014, 0.1501, 0.2802, 0.6227" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1345, 0.1532, 0.2002, 0.2954, 0.4931", \
            "0.1668, 0.1854, 0.2324, 0.3279, 0.5269", \
            "0.2494, 0.2689, 0.3169, 0.4134, 0.6131", \
            "0.4156, 0.4413, 0.5004, 0.6052, 0.8075", \
            "0.5345, 0.566, 0.6376, 0.7532, 0.9589" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03567, 0.04871, 0.09127, 0.2033, 0.4658", \
            "0.03571, 0.04886, 0.0915, 0.2034, 0.4659", \
            "0.03977, 0.05263, 0.09365, 0.2045, 0.4661", \
            "0.06256, 0.07645, 0.1159, 0.2186, 0.4724", \
            "0.08642, 0.1023, 0.1427, 0.2378, 0.4808" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.11, 0.127, 0.1748, 0.2868, 0.5336", \
            "0.1435, 0.1604, 0.2082, 0.3208, 0.5692", \
            "0.2264, 0.2446, 0.2935, 0.4063, 0.6553", \
            "0.3982, 0.4241, 0.4843, 0.6011, 0.8501", \
            "0.5257, 0.5584, 0.6333, 0.7589, 1.008" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02993, 0.04488, 0.1007, 0.2573, 0.6163", \
            "0.03003, 0.04505, 0.1009, 0.2575, 0.6165", \
            "0.03486, 0.04926, 0.1031, 0.2578, 0.6164", \
            "0.05909, 0.07463, 0.1223, 0.2657, 0.6191", \
            "0.08314, 0.1018, 0.1502, 0.2801, 0.6228" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1388, 0.1574, 0.2044, 0.2997, 0.4982", \
            "0.1705, 0.1891, 0.2361, 0.3316, 0.531", \
            "0.2517, 0.2712, 0.3192, 0.4157, 0.6153", \
            "0.4165, 0.4421, 0.5011, 0.6059, 0.8084", \
            "0.5349, 0.5664, 0.6378, 0.7533, 0.959" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03569, 0.04878, 0.09122, 0.2033, 0.4658", \
            "0.03576, 0.04887, 0.09159, 0.2035, 0.4658", \
            "0.03975, 0.05262, 0.09368, 0.2043, 0.4661", \
            "0.06208, 0.07609, 0.1157, 0.2188, 0.4727", \
            "0.08585, 0.1018, 0.1425, 0.2378, 0.4809" \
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
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.08705, 0.1041, 0.152, 0.2639, 0.5111", \
            "0.1169, 0.1336, 0.1812, 0.2936, 0.5415", \
            "0.1851, 0.2038, 0.2536, 0.3671, 0.6158", \
            "0.3096, 0.3364, 0.3977, 0.514, 0.7629", \
            "0.3991, 0.4322, 0.5075, 0.6329, 0.8818" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02812, 0.04358, 0.1002, 0.2572, 0.6162", \
            "0.02789, 0.04352, 0.1004, 0.2574, 0.6164", \
            "0.03682, 0.05122, 0.1051, 0.2588, 0.6164", \
            "0.06406, 0.08002, 0.1267, 0.2677, 0.6213", \
            "0.08956, 0.108, 0.1566, 0.2841, 0.6262" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.113, 0.1316, 0.1784, 0.2736, 0.4715", \
            "0.1388, 0.1569, 0.2034, 0.2988, 0.4979", \
            "0.2092, 0.2289, 0.2781, 0.3753, 0.5749", \
            "0.338, 0.3645, 0.4245, 0.5285, 0.7311", \
            "0.4331, 0.4648, 0.5374, 0.6526, 0.8572" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03309, 0.0466, 0.09015, 0.203, 0.4658", \
            "0.03247, 0.04629, 0.09011, 0.2033, 0.4658", \
            "0.0405, 0.05367, 0.09579, 0.2052, 0.466", \
            "0.06752, 0.08204, 0.1206, 0.2215, 0.4767", \
            "0.09265, 0.1091, 0.1506, 0.2432, 0.4845" \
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
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1394, 0.1568, 0.2045, 0.3168, 0.5641", \
            "0.1721, 0.1893, 0.2372, 0.3496, 0.5981", \
            "0.2551, 0.2722, 0.32, 0.433, 0.682", \
            "0.4026, 0.421, 0.4698, 0.5824, 0.8301", \
            "0.5036, 0.5237, 0.5742, 0.6881, 0.9367" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03146, 0.04619, 0.1014, 0.2575, 0.6161", \
            "0.03154, 0.04627, 0.1016, 0.2577, 0.6164", \
            "0.03156, 0.04605, 0.1016, 0.2578, 0.6164", \
            "0.03635, 0.05005, 0.1034, 0.2572, 0.6142", \
            "0.04254, 0.05558, 0.1068, 0.2596, 0.6159" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1452, 0.1638, 0.2106, 0.3061, 0.5042", \
            "0.1784, 0.1969, 0.2438, 0.339, 0.5385", \
            "0.2605, 0.2785, 0.3251, 0.4211, 0.6209", \
            "0.4165, 0.4354, 0.4826, 0.5784, 0.7765", \
            "0.5301, 0.5502, 0.5991, 0.6964, 0.8963" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03569, 0.04889, 0.09142, 0.2033, 0.4657", \
            "0.03572, 0.04892, 0.09165, 0.2038, 0.4659", \
            "0.03461, 0.04782, 0.09093, 0.2032, 0.4659", \
            "0.03786, 0.05067, 0.09229, 0.2028, 0.4619", \
            "0.04295, 0.05534, 0.096, 0.2057, 0.4655" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1394, 0.1568, 0.2045, 0.3168, 0.5641", \
            "0.1721, 0.1893, 0.2372, 0.3496, 0.5981", \
            "0.2551, 0.2722, 0.32, 0.433, 0.682", \
            "0.4026, 0.421, 0.4698, 0.5824, 0.8301", \
            "0.5036, 0.5237, 0.5742, 0.6881, 0.9367" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03146, 0.04619, 0.1014, 0.2575, 0.6162", \
            "0.03154, 0.04627, 0.1016, 0.2577, 0.6164", \
            "0.03682, 0.05122, 0.1051, 0.2588, 0.6164", \
            "0.06406, 0.08002, 0.1267, 0.2677, 0.6213", \
            "0.08956, 0.108, 0.1566, 0.2841, 0.6262" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1452, 0.1638, 0.2106, 0.3061, 0.5042", \
            "0.1784, 0.1969, 0.2438, 0.339, 0.5385", \
            "0.2605, 0.2785, 0.3251, 0.4211, 0.6209", \
            "0.4165, 0.4354, 0.4826, 0.5784, 0.7765", \
            "0.5301, 0.5502, 0.5991, 0.6964, 0.8963" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03569, 0.04889, 0.09142, 0.2033, 0.4658", \
            "0.03572, 0.04892, 0.09165, 0.2038, 0.4659", \
            "0.0405, 0.05367, 0.09579, 0.2052, 0.466", \
            "0.06752, 0.08204, 0.1206, 0.2215, 0.4767", \
            "0.09265, 0.1091, 0.1506, 0.2432, 0.4845" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01018, 0.01039, 0.01077, 0.01104, 0.01111", \
            "0.009939, 0.01009, 0.01042, 0.01069, 0.01064", \
            "0.01002, 0.01009, 0.0103, 0.01061, 0.01087", \
            "0.01238, 0.01227, 0.01224, 0.01239, 0.0126", \
            "0.01648, 0.01618, 0.01594, 0.01592, 0.01605" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01717, 0.01767, 0.01807, 0.01831, 0.01843", \
            "0.01723, 0.01737, 0.01775, 0.01799, 0.01818", \
            "0.01741, 0.01745, 0.01769, 0.01805, 0.01821", \
            "0.01994, 0.01976, 0.01972, 0.0199, 0.02013", \
            "0.02413, 0.02374, 0.02345, 0.02346, 0.02363" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.006674, 0.006886, 0.007264, 0.007534, 0.007631", \
            "0.006394, 0.006562, 0.00687, 0.00716, 0.007152", \
            "0.006447, 0.006516, 0.006735, 0.007034, 0.007303", \
            "0.008793, 0.008679, 0.008652, 0.008801, 0.009016", \
            "0.01288, 0.01259, 0.01235, 0.01233, 0.01247" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02057, 0.02126, 0.02165, 0.0219, 0.02182", \
            "0.02078, 0.02094, 0.02131, 0.02152, 0.02155", \
            "0.02095, 0.02098, 0.02123, 0.02158, 0.02173", \
            "0.02345, 0.02328, 0.02324, 0.02343, 0.02366", \
            "0.02766, 0.02727, 0.02698, 0.02699, 0.02716" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.005511, 0.00582, 0.00627, 0.006521, 0.006352", \
            "0.004364, 0.004576, 0.00491, 0.005189, 0.005205", \
            "0.004501, 0.004591, 0.004849, 0.005179, 0.005394", \
            "0.009222, 0.009106, 0.00913, 0.009322, 0.009532", \
            "0.0171, 0.01676, 0.01658, 0.01664, 0.01681" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02437, 0.02481, 0.02531, 0.0255, 0.02471", \
            "0.02351, 0.02374, 0.02411, 0.02421, 0.02421", \
            "0.02389, 0.02397, 0.02426, 0.02459, 0.02484", \
            "0.02882, 0.02863, 0.02865, 0.02888, 0.02911", \
            "0.03674, 0.03632, 0.03607, 0.03618, 0.03638" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02668, 0.02722, 0.0275, 0.02768, 0.02716", \
            "0.027, 0.02709, 0.02733, 0.02745, 0.02696", \
            "0.02788, 0.02797, 0.02823, 0.0285, 0.02873", \
            "0.03212, 0.03217, 0.0324, 0.03265, 0.03287", \
            "0.03852, 0.03853, 0.03867, 0.03893, 0.03916" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01339, 0.0142, 0.01449, 0.01485, 0.01493", \
            "0.01382, 0.01397, 0.01428, 0.01448, 0.01456", \
            "0.01448, 0.01461, 0.01492, 0.01521, 0.0154", \
            "0.01873, 0.01881, 0.01907, 0.01936, 0.01955", \
            "0.02522, 0.02524, 0.02541, 0.02568, 0.02592" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01609, 0.01652, 0.01689, 0.0171, 0.01676", \
            "0.01568, 0.01584, 0.01612, 0.01632, 0.01608", \
            "0.01619, 0.01628, 0.01654, 0.01684, 0.01706", \
            "0.02067, 0.02064, 0.02077, 0.02099, 0.0212", \
            "0.02781, 0.02765, 0.02762, 0.02779, 0.02798" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01888, 0.01951, 0.0199, 0.02018, 0.01982", \
            "0.01866, 0.01885, 0.01919, 0.01934, 0.01939", \
            "0.01918, 0.01929, 0.01959, 0.0199, 0.02012", \
            "0.02377, 0.02372, 0.02386, 0.02412, 0.02433", \
            "0.03098, 0.03078, 0.03074, 0.03093, 0.03115" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005229;
      rise_capacitance : 0.005229;
      rise_capacitance_range (0.005229, 0.005229);
      fall_capacitance : 0.005229;
      fall_capacitance_range (0.005229, 0.00523);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001507");
        }
        fall_power (scalar) {
          values ("0.007704");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005307;
      rise_capacitance : 0.005307;
      rise_capacitance_range (0.005244, 0.00537);
      fall_capacitance : 0.005307;
      fall_capacitance_range (0.005245, 0.00537);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006672");
        }
        fall_power (scalar) {
          values ("0.006834");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01146;
      rise_capacitance : 0.01146;
      rise_capacitance_range (0.009686, 0.01323);
      fall_capacitance : 0.01146;
      fall_capacitance_range (0.009686, 0.01323);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002246");
        }
        fall_power (scalar) {
          values ("0.0142");
        }
      }
    }
  }
}
