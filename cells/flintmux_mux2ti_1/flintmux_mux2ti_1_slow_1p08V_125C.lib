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
  cell (flintmux_mux2ti_1) {
    area : 16.3296;
    cell_leakage_power : 1016;
    leakage_power () {
      value : 718.2;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 980.2;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 791.1;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1369;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1111;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 1053;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 924.5;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1183;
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
            "0.1489, 0.1735, 0.2445, 0.4188, 0.8079", \
            "0.1796, 0.2042, 0.2754, 0.4501, 0.8391", \
            "0.2633, 0.2885, 0.3599, 0.5349, 0.9241", \
            "0.4684, 0.5023, 0.5826, 0.7592, 1.149", \
            "0.6278, 0.6716, 0.7661, 0.9464, 1.336" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0392, 0.06163, 0.1487, 0.3931, 0.9486", \
            "0.03931, 0.06179, 0.149, 0.3934, 0.9486", \
            "0.04204, 0.06364, 0.1495, 0.3934, 0.9487", \
            "0.06728, 0.0876, 0.1636, 0.3979, 0.9504", \
            "0.09422, 0.117, 0.186, 0.4061, 0.9533" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.183, 0.2107, 0.2796, 0.4321, 0.7638", \
            "0.2132, 0.2401, 0.3097, 0.4625, 0.7943", \
            "0.2919, 0.3189, 0.3887, 0.542, 0.8741", \
            "0.4846, 0.5194, 0.5997, 0.7582, 1.092", \
            "0.6314, 0.6744, 0.7678, 0.9335, 1.267" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.04486, 0.06475, 0.1334, 0.323, 0.7636", \
            "0.04495, 0.06486, 0.1337, 0.323, 0.7634", \
            "0.04678, 0.06615, 0.1343, 0.3235, 0.7636", \
            "0.0709, 0.09021, 0.1528, 0.3329, 0.7671", \
            "0.09668, 0.1179, 0.1773, 0.3461, 0.7723" \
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
            "0.145, 0.1694, 0.2402, 0.4143, 0.8032", \
            "0.1768, 0.2011, 0.272, 0.4466, 0.8355", \
            "0.2625, 0.2874, 0.3586, 0.5335, 0.9227", \
            "0.4687, 0.5027, 0.5828, 0.7594, 1.149", \
            "0.6283, 0.6722, 0.7667, 0.9469, 1.336" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03845, 0.06095, 0.1484, 0.393, 0.9486", \
            "0.03858, 0.06115, 0.1484, 0.3932, 0.9486", \
            "0.04162, 0.06322, 0.1491, 0.3933, 0.9487", \
            "0.06727, 0.08743, 0.1633, 0.3979, 0.9506", \
            "0.09434, 0.1171, 0.1858, 0.4061, 0.9535" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1887, 0.2166, 0.2856, 0.438, 0.7697", \
            "0.2177, 0.2446, 0.3144, 0.4672, 0.799", \
            "0.2951, 0.3221, 0.392, 0.5453, 0.8773", \
            "0.4864, 0.5211, 0.6015, 0.7603, 1.094", \
            "0.6329, 0.6758, 0.7692, 0.9351, 1.269" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.04503, 0.06492, 0.1336, 0.323, 0.7636", \
            "0.04508, 0.06504, 0.1338, 0.3234, 0.7636", \
            "0.04698, 0.06642, 0.1346, 0.3237, 0.7636", \
            "0.07078, 0.09021, 0.1531, 0.3332, 0.7675", \
            "0.0965, 0.1178, 0.1773, 0.3464, 0.7728" \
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
            "0.1144, 0.1389, 0.2098, 0.3837, 0.7726", \
            "0.1437, 0.168, 0.2389, 0.4134, 0.8023", \
            "0.224, 0.2505, 0.3229, 0.4978, 0.887", \
            "0.3831, 0.4229, 0.509, 0.6858, 1.076", \
            "0.4981, 0.5484, 0.6552, 0.8382, 1.227" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03764, 0.06036, 0.1482, 0.393, 0.9486", \
            "0.0377, 0.06059, 0.1485, 0.393, 0.9486", \
            "0.0466, 0.06731, 0.1509, 0.3932, 0.9486", \
            "0.08205, 0.1042, 0.173, 0.4011, 0.9519", \
            "0.1128, 0.1405, 0.2075, 0.4134, 0.9563" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1437, 0.1704, 0.2387, 0.3898, 0.7209", \
            "0.1703, 0.1965, 0.2649, 0.4163, 0.7472", \
            "0.2518, 0.2796, 0.3493, 0.5016, 0.8327", \
            "0.4147, 0.4529, 0.5363, 0.6948, 1.029", \
            "0.5318, 0.5789, 0.6791, 0.8458, 1.178" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.04283, 0.06282, 0.132, 0.3218, 0.7625", \
            "0.04271, 0.06294, 0.1323, 0.3223, 0.7627", \
            "0.04967, 0.0685, 0.1344, 0.3225, 0.7626", \
            "0.08317, 0.1028, 0.161, 0.3367, 0.7696", \
            "0.1123, 0.1362, 0.193, 0.3526, 0.7755" \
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
            "0.188, 0.216, 0.2868, 0.4608, 0.8512", \
            "0.2273, 0.2518, 0.3228, 0.4969, 0.8859", \
            "0.3132, 0.3378, 0.409, 0.5841, 0.9731", \
            "0.4815, 0.5066, 0.578, 0.753, 1.141", \
            "0.6045, 0.631, 0.7036, 0.8791, 1.267" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03928, 0.06172, 0.1488, 0.3931, 0.9487", \
            "0.03933, 0.06187, 0.149, 0.3933, 0.9487", \
            "0.03967, 0.06194, 0.1491, 0.3934, 0.9487", \
            "0.04194, 0.06371, 0.1496, 0.3924, 0.9482", \
            "0.04718, 0.0678, 0.1518, 0.3936, 0.9478" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.2225, 0.2492, 0.3184, 0.4705, 0.8034", \
            "0.2563, 0.2831, 0.3523, 0.5034, 0.8349", \
            "0.3327, 0.3595, 0.429, 0.5822, 0.9136", \
            "0.4988, 0.5255, 0.5948, 0.7473, 1.077", \
            "0.6304, 0.658, 0.7286, 0.882, 1.213" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.04503, 0.06495, 0.1336, 0.3231, 0.7636", \
            "0.04511, 0.06507, 0.1337, 0.3235, 0.7635", \
            "0.04509, 0.06506, 0.1338, 0.3233, 0.7635", \
            "0.04572, 0.06552, 0.1338, 0.3221, 0.7622", \
            "0.0495, 0.06884, 0.1362, 0.3239, 0.7622" \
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
            "0.188, 0.216, 0.2868, 0.4608, 0.8512", \
            "0.2273, 0.2518, 0.3228, 0.4969, 0.8859", \
            "0.3132, 0.3378, 0.409, 0.5841, 0.9731", \
            "0.4815, 0.5066, 0.578, 0.753, 1.141", \
            "0.6045, 0.631, 0.7036, 0.8791, 1.267" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03928, 0.06172, 0.1488, 0.3931, 0.9487", \
            "0.03933, 0.06187, 0.149, 0.3933, 0.9487", \
            "0.0466, 0.06731, 0.1509, 0.3934, 0.9487", \
            "0.08205, 0.1042, 0.173, 0.4011, 0.9519", \
            "0.1128, 0.1405, 0.2075, 0.4134, 0.9563" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.2225, 0.2492, 0.3184, 0.4705, 0.8034", \
            "0.2563, 0.2831, 0.3523, 0.5034, 0.8349", \
            "0.3327, 0.3595, 0.429, 0.5822, 0.9136", \
            "0.4988, 0.5255, 0.5948, 0.7473, 1.077", \
            "0.6304, 0.658, 0.7286, 0.882, 1.213" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.04503, 0.06495, 0.1336, 0.3231, 0.7636", \
            "0.04511, 0.06507, 0.1337, 0.3235, 0.7635", \
            "0.04967, 0.0685, 0.1344, 0.3233, 0.7635", \
            "0.08317, 0.1028, 0.161, 0.3367, 0.7696", \
            "0.1123, 0.1362, 0.193, 0.3526, 0.7755" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.005529, 0.00576, 0.005949, 0.00609, 0.00617", \
            "0.005514, 0.005626, 0.005839, 0.005912, 0.005968", \
            "0.005417, 0.005502, 0.005683, 0.005836, 0.005924", \
            "0.005807, 0.00581, 0.005895, 0.006038, 0.006162", \
            "0.006918, 0.006851, 0.006849, 0.006944, 0.007059" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00856, 0.009428, 0.009599, 0.009712, 0.01086", \
            "0.009109, 0.009259, 0.009525, 0.009653, 0.009726", \
            "0.009062, 0.00916, 0.009394, 0.009569, 0.009703", \
            "0.009504, 0.009502, 0.00961, 0.009799, 0.009947", \
            "0.01066, 0.01057, 0.01057, 0.0107, 0.01084" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00401, 0.004217, 0.00441, 0.004521, 0.004591", \
            "0.003933, 0.004066, 0.00426, 0.004319, 0.004358", \
            "0.003804, 0.003889, 0.004067, 0.004229, 0.004308", \
            "0.004177, 0.00418, 0.004263, 0.004405, 0.004525", \
            "0.005289, 0.005218, 0.005216, 0.00531, 0.005423" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00988, 0.0111, 0.01121, 0.01152, 0.01183", \
            "0.01068, 0.01085, 0.0111, 0.01124, 0.01134", \
            "0.01062, 0.01072, 0.01096, 0.01116, 0.0113", \
            "0.01103, 0.01103, 0.01115, 0.01135, 0.01151", \
            "0.01219, 0.0121, 0.01211, 0.01225, 0.0124" \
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
            "0.003732, 0.00397, 0.004166, 0.004285, 0.004269", \
            "0.003226, 0.00336, 0.003565, 0.003621, 0.003655", \
            "0.003156, 0.003238, 0.00342, 0.003608, 0.003699", \
            "0.004989, 0.004975, 0.005049, 0.005189, 0.005309", \
            "0.00814, 0.008036, 0.008014, 0.008104, 0.008217" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01313, 0.01348, 0.01359, 0.01362, 0.01276", \
            "0.0128, 0.01295, 0.01314, 0.01328, 0.01284", \
            "0.01282, 0.0129, 0.01311, 0.01329, 0.01338", \
            "0.01459, 0.01456, 0.01464, 0.01479, 0.0149", \
            "0.01764, 0.0175, 0.01748, 0.01758, 0.0177" \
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
            "0.01271, 0.01428, 0.01443, 0.01467, 0.01613", \
            "0.014, 0.01412, 0.01428, 0.01376, 0.01389", \
            "0.01403, 0.01412, 0.01434, 0.01445, 0.01455", \
            "0.01474, 0.01484, 0.01503, 0.0152, 0.01528", \
            "0.01613, 0.01622, 0.01638, 0.01656, 0.01664" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.006652, 0.008734, 0.0089, 0.009087, 0.009233", \
            "0.008152, 0.008294, 0.008535, 0.008653, 0.008745", \
            "0.007903, 0.008035, 0.00828, 0.008467, 0.00855", \
            "0.008548, 0.008655, 0.008882, 0.009077, 0.009178", \
            "0.01006, 0.01014, 0.01034, 0.01055, 0.01068" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.008219, 0.009125, 0.009296, 0.009477, 0.0102", \
            "0.008611, 0.008741, 0.00892, 0.008689, 0.008771", \
            "0.008591, 0.008681, 0.008878, 0.00903, 0.009125", \
            "0.009862, 0.009908, 0.01004, 0.01019, 0.01029", \
            "0.01214, 0.01213, 0.0122, 0.01233, 0.01243" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.009892, 0.01111, 0.01125, 0.01135, 0.011", \
            "0.01048, 0.01062, 0.01084, 0.01097, 0.01079", \
            "0.01036, 0.01047, 0.01069, 0.01088, 0.01097", \
            "0.01157, 0.01161, 0.01176, 0.01193, 0.01204", \
            "0.01385, 0.01382, 0.01391, 0.01407, 0.01419" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003218;
      rise_capacitance : 0.003254;
      rise_capacitance_range (0.002936, 0.003564);
      fall_capacitance : 0.003183;
      fall_capacitance_range (0.002869, 0.003497);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001302");
        }
        fall_power (scalar) {
          values ("0.001335");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003093;
      rise_capacitance : 0.003129;
      rise_capacitance_range (0.002763, 0.003487);
      fall_capacitance : 0.003058;
      fall_capacitance_range (0.002695, 0.00342);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001751");
        }
        fall_power (scalar) {
          values ("0.001773");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006789;
      rise_capacitance : 0.006758;
      rise_capacitance_range (0.005459, 0.008047);
      fall_capacitance : 0.00682;
      fall_capacitance_range (0.005625, 0.008047);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006981");
        }
        fall_power (scalar) {
          values ("0.006994");
        }
      }
    }
  }
}
