/* flintmux_mux2tg_4_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_4_typ_1p20V_25C) {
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
  operating_conditions (flintmux_mux2tg_4_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_mux2tg_4_typ_1p20V_25C;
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
    area : 25.4016;
    cell_footprint : "mux2tg";
    cell_leakage_power : 362.3;
    leakage_power () {
      value : 437.6;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 427.9;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 436.5;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 298.2;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 286.8;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 427.7;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 285.7;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 298;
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
            "0.1133, 0.1282, 0.1717, 0.2823, 0.5294, 0.9429", \
            "0.18, 0.1975, 0.2423, 0.3528, 0.6005, 1.013", \
            "0.3013, 0.3265, 0.3803, 0.491, 0.7376, 1.15", \
            "0.5606, 0.601, 0.6939, 0.8353, 1.086, 1.497", \
            "0.7854, 0.8359, 0.9625, 1.159, 1.444, 1.863" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02144, 0.03488, 0.09148, 0.2504, 0.61, 1.209", \
            "0.02936, 0.04179, 0.09425, 0.2514, 0.6104, 1.209", \
            "0.05017, 0.06429, 0.1085, 0.2553, 0.6116, 1.21", \
            "0.1095, 0.1315, 0.1864, 0.3034, 0.6277, 1.216", \
            "0.17, 0.1978, 0.2729, 0.4, 0.6864, 1.242" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1193, 0.1338, 0.1719, 0.2609, 0.458, 0.7866", \
            "0.1883, 0.2046, 0.2444, 0.3341, 0.5318, 0.8603", \
            "0.3157, 0.3383, 0.3863, 0.4784, 0.6753, 1.003", \
            "0.5779, 0.615, 0.6982, 0.8226, 1.029, 1.357", \
            "0.8032, 0.8507, 0.9665, 1.142, 1.39, 1.734" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02151, 0.03278, 0.07437, 0.1908, 0.4575, 0.9026", \
            "0.02787, 0.03851, 0.07792, 0.1924, 0.458, 0.9027", \
            "0.04845, 0.05966, 0.09381, 0.1993, 0.4607, 0.9039", \
            "0.1097, 0.1273, 0.1698, 0.2564, 0.4865, 0.9145", \
            "0.1721, 0.1953, 0.2551, 0.3535, 0.5602, 0.9569" \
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
            "0.1181, 0.133, 0.1765, 0.2871, 0.5343, 0.9478", \
            "0.183, 0.2006, 0.2455, 0.3559, 0.6034, 1.016", \
            "0.3038, 0.3291, 0.3831, 0.4938, 0.7404, 1.153", \
            "0.565, 0.6056, 0.6994, 0.8421, 1.093, 1.504", \
            "0.7932, 0.844, 0.9719, 1.171, 1.458, 1.878" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02144, 0.0349, 0.09147, 0.2504, 0.6099, 1.209", \
            "0.02945, 0.04183, 0.09429, 0.2514, 0.6104, 1.209", \
            "0.05045, 0.06463, 0.1088, 0.2553, 0.6115, 1.21", \
            "0.1104, 0.1326, 0.1882, 0.3054, 0.6284, 1.216", \
            "0.1716, 0.1997, 0.2759, 0.4039, 0.689, 1.243" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1128, 0.1273, 0.1653, 0.2543, 0.4516, 0.7816", \
            "0.1849, 0.2012, 0.241, 0.3306, 0.5283, 0.8569", \
            "0.3134, 0.336, 0.3842, 0.4765, 0.6733, 1.001", \
            "0.5798, 0.6172, 0.7012, 0.8268, 1.034, 1.362", \
            "0.8096, 0.8576, 0.9746, 1.152, 1.402, 1.747" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02146, 0.03274, 0.07436, 0.1908, 0.4576, 0.9027", \
            "0.02789, 0.0385, 0.07794, 0.1924, 0.4581, 0.9027", \
            "0.04872, 0.05995, 0.09405, 0.1995, 0.4606, 0.9039", \
            "0.1106, 0.1284, 0.1714, 0.2582, 0.4874, 0.9149", \
            "0.1735, 0.1971, 0.2576, 0.3568, 0.5633, 0.9585" \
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
            "0.1394, 0.1539, 0.1974, 0.3081, 0.5573, 0.9722", \
            "0.1793, 0.1938, 0.2374, 0.3493, 0.5989, 1.012", \
            "0.2558, 0.2703, 0.3139, 0.4254, 0.6748, 1.088", \
            "0.4285, 0.4431, 0.4866, 0.5978, 0.8461, 1.259", \
            "0.5652, 0.58, 0.6235, 0.7346, 0.9826, 1.395" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0203, 0.03403, 0.09119, 0.2503, 0.61, 1.209", \
            "0.0203, 0.03408, 0.0913, 0.2505, 0.61, 1.209", \
            "0.02029, 0.03407, 0.09121, 0.2506, 0.6102, 1.209", \
            "0.02073, 0.03438, 0.09136, 0.2505, 0.6102, 1.209", \
            "0.0214, 0.03482, 0.09147, 0.2504, 0.6102, 1.209" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1486, 0.1629, 0.2008, 0.29, 0.4889, 0.8184", \
            "0.1859, 0.2003, 0.2383, 0.3282, 0.5281, 0.8568", \
            "0.2623, 0.2766, 0.3145, 0.4043, 0.6028, 0.9315", \
            "0.4305, 0.4448, 0.4828, 0.5721, 0.7699, 1.099", \
            "0.5537, 0.5681, 0.6061, 0.6955, 0.8933, 1.222" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02084, 0.03219, 0.07406, 0.1908, 0.4576, 0.9026", \
            "0.02083, 0.03228, 0.07412, 0.1911, 0.4578, 0.9026", \
            "0.02085, 0.03228, 0.07423, 0.1911, 0.4578, 0.9028", \
            "0.02115, 0.03245, 0.07431, 0.1909, 0.4579, 0.9027", \
            "0.02147, 0.03271, 0.07437, 0.191, 0.4576, 0.9027" \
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
            "0.1184, 0.1329, 0.1764, 0.2872, 0.536, 0.9489", \
            "0.1694, 0.184, 0.2276, 0.3389, 0.5869, 0.9998", \
            "0.2903, 0.3063, 0.3501, 0.4607, 0.7079, 1.121", \
            "0.6009, 0.6246, 0.6753, 0.7852, 1.032, 1.445", \
            "0.7922, 0.822, 0.8843, 0.9967, 1.243, 1.654" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02023, 0.03397, 0.09118, 0.2503, 0.61, 1.209", \
            "0.02098, 0.03455, 0.0914, 0.2506, 0.6102, 1.209", \
            "0.02588, 0.03817, 0.09245, 0.2507, 0.6102, 1.209", \
            "0.0468, 0.05948, 0.1033, 0.253, 0.6106, 1.21", \
            "0.06562, 0.08125, 0.1224, 0.259, 0.612, 1.21" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1153, 0.1296, 0.1675, 0.2565, 0.4549, 0.7841", \
            "0.1693, 0.1837, 0.2216, 0.3108, 0.5096, 0.8383", \
            "0.2913, 0.3065, 0.3451, 0.4344, 0.6316, 0.9603", \
            "0.6043, 0.6257, 0.6713, 0.7621, 0.9585, 1.287", \
            "0.8372, 0.8638, 0.9191, 1.014, 1.211, 1.538" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02079, 0.03216, 0.07403, 0.1908, 0.4576, 0.9027", \
            "0.02126, 0.03255, 0.07436, 0.1911, 0.4577, 0.9027", \
            "0.02499, 0.03545, 0.07564, 0.1911, 0.4579, 0.9027", \
            "0.04528, 0.05546, 0.08889, 0.1961, 0.4586, 0.9028", \
            "0.06372, 0.07585, 0.1077, 0.2053, 0.4618, 0.904" \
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
            "0.1394, 0.1539, 0.1974, 0.3081, 0.5573, 0.9722", \
            "0.1793, 0.1938, 0.2374, 0.3493, 0.5989, 1.012", \
            "0.2903, 0.3063, 0.3501, 0.4607, 0.7079, 1.121", \
            "0.6009, 0.6246, 0.6753, 0.7852, 1.032, 1.445", \
            "0.7922, 0.822, 0.8843, 0.9967, 1.243, 1.654" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0203, 0.03403, 0.09119, 0.2503, 0.61, 1.209", \
            "0.02098, 0.03455, 0.0914, 0.2506, 0.6102, 1.209", \
            "0.02588, 0.03817, 0.09245, 0.2507, 0.6102, 1.209", \
            "0.0468, 0.05948, 0.1033, 0.253, 0.6106, 1.21", \
            "0.06562, 0.08125, 0.1224, 0.259, 0.612, 1.21" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1486, 0.1629, 0.2008, 0.29, 0.4889, 0.8184", \
            "0.1859, 0.2003, 0.2383, 0.3282, 0.5281, 0.8568", \
            "0.2913, 0.3065, 0.3451, 0.4344, 0.6316, 0.9603", \
            "0.6043, 0.6257, 0.6713, 0.7621, 0.9585, 1.287", \
            "0.8372, 0.8638, 0.9191, 1.014, 1.211, 1.538" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02084, 0.03219, 0.07406, 0.1908, 0.4576, 0.9027", \
            "0.02126, 0.03255, 0.07436, 0.1911, 0.4578, 0.9027", \
            "0.02499, 0.03545, 0.07564, 0.1911, 0.4579, 0.9028", \
            "0.04528, 0.05546, 0.08889, 0.1961, 0.4586, 0.9028", \
            "0.06372, 0.07585, 0.1077, 0.2053, 0.4618, 0.904" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01171, 0.01232, 0.0134, 0.01412, 0.01452, 0.01514", \
            "0.01162, 0.0119, 0.0127, 0.01352, 0.01394, 0.01409", \
            "0.01448, 0.01401, 0.01417, 0.01482, 0.01536, 0.01566", \
            "0.03444, 0.03153, 0.02936, 0.02904, 0.02939, 0.02971", \
            "0.06478, 0.06021, 0.05475, 0.05261, 0.05191, 0.05202" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02922, 0.03002, 0.03118, 0.03169, 0.0321, 0.03208", \
            "0.02911, 0.02946, 0.03052, 0.03135, 0.03157, 0.03171", \
            "0.03186, 0.03125, 0.03165, 0.03244, 0.03302, 0.0333", \
            "0.05186, 0.04868, 0.04643, 0.04618, 0.0467, 0.04721", \
            "0.08251, 0.07813, 0.07248, 0.06982, 0.06975, 0.06995" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01442, 0.01503, 0.0161, 0.01681, 0.01724, 0.01708", \
            "0.01437, 0.01464, 0.01544, 0.01627, 0.01664, 0.01678", \
            "0.01728, 0.01675, 0.01692, 0.01758, 0.01812, 0.01841", \
            "0.03755, 0.03454, 0.03234, 0.03199, 0.03233, 0.03268", \
            "0.06822, 0.06366, 0.05813, 0.05585, 0.05532, 0.05526" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02649, 0.02731, 0.02847, 0.02898, 0.02939, 0.02991", \
            "0.02633, 0.0267, 0.02775, 0.02859, 0.02884, 0.02898", \
            "0.02904, 0.02851, 0.02888, 0.02968, 0.03025, 0.03053", \
            "0.04927, 0.04623, 0.0439, 0.04364, 0.04416, 0.04465", \
            "0.08057, 0.07615, 0.07037, 0.06774, 0.06715, 0.06772" \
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
            "0.01435, 0.01503, 0.01611, 0.01679, 0.01658, 0.01644", \
            "0.01391, 0.01459, 0.01566, 0.0163, 0.01739, 0.01748", \
            "0.01404, 0.0147, 0.01577, 0.01659, 0.01758, 0.01767", \
            "0.01676, 0.01736, 0.01836, 0.019, 0.02006, 0.02016", \
            "0.02096, 0.0215, 0.02246, 0.02321, 0.02336, 0.02348" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03711, 0.03797, 0.03911, 0.03965, 0.0397, 0.03916", \
            "0.03676, 0.03762, 0.03877, 0.03954, 0.04014, 0.04028", \
            "0.03697, 0.0378, 0.03895, 0.0394, 0.03969, 0.03977", \
            "0.03972, 0.04049, 0.04164, 0.04235, 0.04226, 0.04269", \
            "0.04404, 0.04475, 0.04589, 0.04647, 0.04664, 0.04675" \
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
            "0.02342, 0.02412, 0.02521, 0.02575, 0.02614, 0.02664", \
            "0.02281, 0.02341, 0.02445, 0.02484, 0.02574, 0.0257", \
            "0.02349, 0.02382, 0.02467, 0.02535, 0.0264, 0.02654", \
            "0.03347, 0.03302, 0.03323, 0.03386, 0.03441, 0.03464", \
            "0.04928, 0.04811, 0.04776, 0.04808, 0.04868, 0.04903" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02496, 0.02585, 0.02703, 0.02764, 0.0278, 0.0278", \
            "0.02424, 0.025, 0.02616, 0.02693, 0.02722, 0.02728", \
            "0.025, 0.02542, 0.02645, 0.02739, 0.02804, 0.02818", \
            "0.03474, 0.0343, 0.03465, 0.03542, 0.03601, 0.03626", \
            "0.05001, 0.04873, 0.04844, 0.04901, 0.04958, 0.0499" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01888, 0.01957, 0.02066, 0.02127, 0.02136, 0.02154", \
            "0.01836, 0.019, 0.02006, 0.02057, 0.02157, 0.02159", \
            "0.01877, 0.01926, 0.02022, 0.02097, 0.02199, 0.02211", \
            "0.02512, 0.02519, 0.0258, 0.02643, 0.02724, 0.0274", \
            "0.03512, 0.03481, 0.03511, 0.03565, 0.03602, 0.03625" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03104, 0.03191, 0.03307, 0.03364, 0.03375, 0.03348", \
            "0.0305, 0.03131, 0.03246, 0.03324, 0.03368, 0.03378", \
            "0.03098, 0.03161, 0.0327, 0.0334, 0.03386, 0.03397", \
            "0.03723, 0.03739, 0.03814, 0.03889, 0.03913, 0.03947", \
            "0.04703, 0.04674, 0.04716, 0.04774, 0.04811, 0.04832" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007346;
      rise_capacitance : 0.007346;
      rise_capacitance_range (0.002244, 0.01245);
      fall_capacitance : 0.007346;
      fall_capacitance_range (0.002244, 0.01245);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006182");
        }
        fall_power (scalar) {
          values ("0.0006173");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007314;
      rise_capacitance : 0.007312;
      rise_capacitance_range (0.00227, 0.01235);
      fall_capacitance : 0.007316;
      fall_capacitance_range (0.00227, 0.01236);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001688");
        }
        fall_power (scalar) {
          values ("0.001688");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006598;
      rise_capacitance : 0.006605;
      rise_capacitance_range (0.005463, 0.007745);
      fall_capacitance : 0.006592;
      fall_capacitance_range (0.00546, 0.007726);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001283");
        }
        fall_power (scalar) {
          values ("0.00943");
        }
      }
    }
  }
}
