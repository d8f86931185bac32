/* flintmux_mux2tg_2_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_2_typ_1p20V_25C) {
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
  operating_conditions (flintmux_mux2tg_2_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_mux2tg_2_typ_1p20V_25C;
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
    cell_leakage_power : 212.5;
    leakage_power () {
      value : 254.4;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 244.7;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 253.3;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 181.7;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 170.3;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 244.6;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 169.2;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 181.5;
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
            "0.08959, 0.1038, 0.1471, 0.2578, 0.5055, 0.9195", \
            "0.1237, 0.1379, 0.1812, 0.2922, 0.5399, 0.9528", \
            "0.2104, 0.227, 0.2711, 0.3819, 0.6301, 1.043", \
            "0.373, 0.4004, 0.4572, 0.5681, 0.8152, 1.228", \
            "0.4897, 0.5247, 0.599, 0.7177, 0.9639, 1.376" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01916, 0.03321, 0.09089, 0.2503, 0.6099, 1.209", \
            "0.01935, 0.0334, 0.09102, 0.2504, 0.6099, 1.209", \
            "0.02774, 0.03967, 0.09285, 0.2507, 0.6101, 1.209", \
            "0.05717, 0.07146, 0.1127, 0.2559, 0.612, 1.21", \
            "0.08362, 0.1018, 0.1446, 0.2696, 0.6159, 1.213" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.09564, 0.1094, 0.1466, 0.2355, 0.4335, 0.7622", \
            "0.126, 0.1398, 0.177, 0.2658, 0.4628, 0.7914", \
            "0.2084, 0.2241, 0.2633, 0.3528, 0.5505, 0.8792", \
            "0.3565, 0.3811, 0.432, 0.5247, 0.7221, 1.051", \
            "0.455, 0.4865, 0.5523, 0.6546, 0.8524, 1.18" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01906, 0.03041, 0.07251, 0.1895, 0.4565, 0.9014", \
            "0.01913, 0.0305, 0.0726, 0.1898, 0.4567, 0.9017", \
            "0.02651, 0.03677, 0.07599, 0.1904, 0.4564, 0.9016", \
            "0.05461, 0.06603, 0.09779, 0.1999, 0.4606, 0.9039", \
            "0.08065, 0.09499, 0.1281, 0.2174, 0.4666, 0.9074" \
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
            "0.09476, 0.1089, 0.1523, 0.263, 0.5107, 0.9248", \
            "0.1264, 0.1406, 0.1839, 0.2948, 0.5422, 0.9549", \
            "0.2128, 0.2293, 0.2735, 0.3843, 0.6325, 1.045", \
            "0.3752, 0.4026, 0.4593, 0.5703, 0.8176, 1.23", \
            "0.4917, 0.5267, 0.601, 0.7197, 0.966, 1.378" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01912, 0.0332, 0.0909, 0.2502, 0.6098, 1.209", \
            "0.0193, 0.03335, 0.09096, 0.2505, 0.6099, 1.209", \
            "0.02753, 0.03946, 0.09295, 0.2506, 0.6101, 1.209", \
            "0.05702, 0.07131, 0.1126, 0.2561, 0.6124, 1.21", \
            "0.08352, 0.1017, 0.1445, 0.2697, 0.6161, 1.213" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.09041, 0.1042, 0.1414, 0.2303, 0.4274, 0.7562", \
            "0.124, 0.1377, 0.1749, 0.2638, 0.4609, 0.7895", \
            "0.2074, 0.2232, 0.2625, 0.3522, 0.5499, 0.8785", \
            "0.3563, 0.3809, 0.4319, 0.5248, 0.7224, 1.051", \
            "0.4553, 0.4867, 0.5526, 0.6549, 0.8529, 1.181" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01902, 0.03038, 0.07249, 0.1895, 0.4565, 0.9015", \
            "0.01909, 0.03053, 0.07266, 0.1898, 0.4567, 0.9015", \
            "0.0267, 0.03699, 0.07625, 0.1905, 0.4565, 0.9016", \
            "0.05465, 0.06607, 0.09803, 0.2002, 0.4611, 0.9043", \
            "0.08061, 0.09499, 0.1281, 0.2173, 0.467, 0.9077" \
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
            "0.1255, 0.1397, 0.183, 0.2937, 0.5409, 0.9556", \
            "0.1603, 0.1745, 0.218, 0.33, 0.579, 0.9917", \
            "0.2283, 0.2425, 0.286, 0.3977, 0.6472, 1.06", \
            "0.3515, 0.3658, 0.4092, 0.5207, 0.7694, 1.182", \
            "0.4407, 0.4551, 0.4986, 0.6099, 0.8585, 1.271" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01917, 0.03321, 0.0909, 0.2503, 0.6099, 1.209", \
            "0.01918, 0.03328, 0.09099, 0.2504, 0.61, 1.209", \
            "0.01915, 0.03325, 0.09094, 0.2505, 0.61, 1.209", \
            "0.01969, 0.03361, 0.09107, 0.2505, 0.6099, 1.209", \
            "0.0205, 0.03411, 0.09118, 0.2503, 0.6101, 1.209" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1352, 0.149, 0.1862, 0.275, 0.472, 0.8026", \
            "0.1687, 0.1825, 0.2198, 0.3098, 0.5082, 0.8368", \
            "0.2374, 0.2512, 0.2885, 0.3783, 0.5774, 0.9061", \
            "0.3551, 0.3689, 0.4063, 0.4957, 0.6941, 1.023", \
            "0.4373, 0.4512, 0.4887, 0.5781, 0.7765, 1.105" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01906, 0.03044, 0.07251, 0.1895, 0.4564, 0.9015", \
            "0.01907, 0.03044, 0.07262, 0.1897, 0.4565, 0.9015", \
            "0.01905, 0.03048, 0.07261, 0.1899, 0.4565, 0.9016", \
            "0.01943, 0.03075, 0.07275, 0.1899, 0.4565, 0.9016", \
            "0.01995, 0.0312, 0.07292, 0.1899, 0.4567, 0.9017" \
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
            "0.1015, 0.1157, 0.1591, 0.2696, 0.5166, 0.9312", \
            "0.1337, 0.1479, 0.1913, 0.3025, 0.5501, 0.9629", \
            "0.1963, 0.2108, 0.2543, 0.3656, 0.6142, 1.027", \
            "0.3095, 0.3258, 0.3699, 0.481, 0.7292, 1.142", \
            "0.3899, 0.4085, 0.4541, 0.5649, 0.813, 1.226" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01904, 0.03314, 0.09088, 0.2502, 0.6099, 1.209", \
            "0.01907, 0.03323, 0.09097, 0.2504, 0.6101, 1.209", \
            "0.02045, 0.0341, 0.09119, 0.2504, 0.6101, 1.209", \
            "0.02602, 0.03848, 0.09258, 0.2506, 0.61, 1.209", \
            "0.03213, 0.0442, 0.09506, 0.2513, 0.6101, 1.209" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0969, 0.1107, 0.1479, 0.2366, 0.4335, 0.7628", \
            "0.1293, 0.1431, 0.1803, 0.2698, 0.4677, 0.7964", \
            "0.1897, 0.2036, 0.2411, 0.3306, 0.5289, 0.8576", \
            "0.3064, 0.3216, 0.3603, 0.4498, 0.6477, 0.9764", \
            "0.3921, 0.4092, 0.4498, 0.5399, 0.7375, 1.066" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.019, 0.03037, 0.07248, 0.1895, 0.4564, 0.9016", \
            "0.019, 0.03043, 0.07265, 0.1896, 0.4567, 0.9016", \
            "0.01977, 0.03106, 0.0728, 0.1897, 0.4564, 0.9017", \
            "0.02443, 0.03498, 0.07496, 0.1903, 0.4568, 0.9016", \
            "0.03021, 0.04043, 0.07843, 0.1915, 0.4569, 0.9017" \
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
            "0.1255, 0.1397, 0.183, 0.2937, 0.5409, 0.9556", \
            "0.1603, 0.1745, 0.218, 0.33, 0.579, 0.9917", \
            "0.2283, 0.2425, 0.286, 0.3977, 0.6472, 1.06", \
            "0.3515, 0.3658, 0.4092, 0.5207, 0.7694, 1.182", \
            "0.4407, 0.4551, 0.4986, 0.6099, 0.8585, 1.271" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01917, 0.03321, 0.0909, 0.2503, 0.6099, 1.209", \
            "0.01918, 0.03328, 0.09099, 0.2504, 0.6101, 1.209", \
            "0.02045, 0.0341, 0.09119, 0.2505, 0.6101, 1.209", \
            "0.02602, 0.03848, 0.09258, 0.2506, 0.61, 1.209", \
            "0.03213, 0.0442, 0.09506, 0.2513, 0.6101, 1.209" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1352, 0.149, 0.1862, 0.275, 0.472, 0.8026", \
            "0.1687, 0.1825, 0.2198, 0.3098, 0.5082, 0.8368", \
            "0.2374, 0.2512, 0.2885, 0.3783, 0.5774, 0.9061", \
            "0.3551, 0.3689, 0.4063, 0.4957, 0.6941, 1.023", \
            "0.4373, 0.4512, 0.4887, 0.5781, 0.7765, 1.105" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01906, 0.03044, 0.07251, 0.1895, 0.4564, 0.9016", \
            "0.01907, 0.03044, 0.07265, 0.1897, 0.4567, 0.9016", \
            "0.01977, 0.03106, 0.0728, 0.1899, 0.4565, 0.9017", \
            "0.02443, 0.03498, 0.07496, 0.1903, 0.4568, 0.9016", \
            "0.03021, 0.04043, 0.07843, 0.1915, 0.4569, 0.9017" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.004106, 0.004479, 0.005028, 0.00534, 0.005691, 0.005351", \
            "0.003839, 0.004158, 0.004641, 0.004697, 0.005075, 0.005115", \
            "0.004367, 0.004472, 0.004811, 0.005137, 0.005548, 0.005654", \
            "0.008633, 0.008232, 0.00812, 0.008304, 0.00856, 0.008733", \
            "0.01504, 0.01408, 0.0135, 0.01342, 0.01359, 0.01375" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01898, 0.01945, 0.02001, 0.02018, 0.0202, 0.01978", \
            "0.01878, 0.01919, 0.01972, 0.01973, 0.01951, 0.01935", \
            "0.01924, 0.0194, 0.01986, 0.02028, 0.02052, 0.02043", \
            "0.02339, 0.02297, 0.02294, 0.02323, 0.02352, 0.02361", \
            "0.02975, 0.02875, 0.02819, 0.02824, 0.02848, 0.02865" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.006689, 0.007065, 0.007634, 0.007943, 0.008266, 0.008027", \
            "0.006454, 0.006784, 0.007284, 0.007349, 0.007685, 0.007719", \
            "0.006998, 0.007109, 0.007455, 0.007784, 0.008177, 0.00828", \
            "0.01128, 0.01088, 0.01077, 0.01096, 0.01121, 0.01139", \
            "0.01769, 0.01673, 0.01615, 0.01608, 0.01624, 0.01641" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01629, 0.01678, 0.01735, 0.01753, 0.01759, 0.017", \
            "0.01608, 0.01649, 0.01703, 0.01703, 0.01682, 0.01667", \
            "0.01655, 0.01672, 0.01717, 0.01758, 0.01784, 0.01776", \
            "0.02072, 0.02029, 0.02027, 0.02056, 0.02085, 0.02094", \
            "0.02708, 0.02608, 0.02553, 0.02558, 0.02581, 0.02598" \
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
            "0.006633, 0.007002, 0.007545, 0.00779, 0.007786, 0.009024", \
            "0.006295, 0.006665, 0.007238, 0.007791, 0.007545, 0.007565", \
            "0.006503, 0.006866, 0.007391, 0.00761, 0.007879, 0.007924", \
            "0.008907, 0.009231, 0.009755, 0.01021, 0.009856, 0.009883", \
            "0.01283, 0.01312, 0.01362, 0.01383, 0.01459, 0.01464" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02674, 0.02719, 0.02774, 0.0279, 0.02777, 0.02773", \
            "0.02649, 0.02696, 0.02748, 0.02766, 0.0274, 0.0272", \
            "0.02679, 0.02724, 0.02781, 0.02806, 0.02838, 0.02825", \
            "0.02925, 0.02965, 0.03021, 0.03045, 0.03048, 0.03044", \
            "0.03317, 0.03354, 0.0341, 0.03447, 0.03461, 0.03466" \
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
            "0.01575, 0.01614, 0.01669, 0.01693, 0.01682, 0.01743", \
            "0.01531, 0.01569, 0.01624, 0.0163, 0.01649, 0.01646", \
            "0.01552, 0.01581, 0.01632, 0.01663, 0.01714, 0.0172", \
            "0.01829, 0.01845, 0.01886, 0.01928, 0.0197, 0.0198", \
            "0.02275, 0.02281, 0.02312, 0.02351, 0.02366, 0.02397" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01464, 0.01514, 0.01569, 0.01586, 0.0159, 0.01597", \
            "0.01409, 0.01456, 0.01512, 0.01509, 0.01502, 0.01505", \
            "0.01425, 0.01464, 0.0152, 0.01556, 0.01577, 0.0158", \
            "0.01697, 0.0172, 0.01771, 0.01811, 0.01826, 0.01832", \
            "0.02142, 0.02152, 0.02194, 0.02237, 0.02255, 0.02263" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01119, 0.01157, 0.01212, 0.01236, 0.01231, 0.01322", \
            "0.0108, 0.01118, 0.01174, 0.01205, 0.01202, 0.01201", \
            "0.01101, 0.01134, 0.01186, 0.01212, 0.01251, 0.01256", \
            "0.0136, 0.01384, 0.01431, 0.01475, 0.01478, 0.01484", \
            "0.01779, 0.01796, 0.01837, 0.01867, 0.01913, 0.01931" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02069, 0.02116, 0.02172, 0.02188, 0.02183, 0.02185", \
            "0.02029, 0.02076, 0.0213, 0.02138, 0.02121, 0.02112", \
            "0.02052, 0.02094, 0.0215, 0.02181, 0.02207, 0.02202", \
            "0.02311, 0.02342, 0.02396, 0.02428, 0.02437, 0.02438", \
            "0.0273, 0.02753, 0.02802, 0.02842, 0.02858, 0.02865" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006121;
      rise_capacitance : 0.006121;
      rise_capacitance_range (0.002245, 0.009997);
      fall_capacitance : 0.00612;
      fall_capacitance_range (0.002244, 0.009996);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006177");
        }
        fall_power (scalar) {
          values ("0.0006175");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006408;
      rise_capacitance : 0.006408;
      rise_capacitance_range (0.002355, 0.01046);
      fall_capacitance : 0.006408;
      fall_capacitance_range (0.002355, 0.01046);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001789");
        }
        fall_power (scalar) {
          values ("0.001789");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006595;
      rise_capacitance : 0.006594;
      rise_capacitance_range (0.005461, 0.007724);
      fall_capacitance : 0.006595;
      fall_capacitance_range (0.005462, 0.007724);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001305");
        }
        fall_power (scalar) {
          values ("0.009433");
        }
      }
    }
  }
}
