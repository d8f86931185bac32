/* flintmux_mux2ti_4_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_4_fast_1p32V_m40C) {
  comment : "flintmux fast_1p32V_m40C: post-layout, own ngspice characterization";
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (flintmux_mux2ti_4_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_mux2ti_4_fast_1p32V_m40C;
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
  cell (flintmux_mux2ti_4) {
    area : 38.1024;
    cell_leakage_power : 776.2;
    leakage_power () {
      value : 1033;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 896;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 981.5;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 552.1;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 690.8;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 844.6;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 674.2;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 537.2;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.004;
      max_capacitance : 0.6;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1123, 0.1302, 0.1742, 0.2657, 0.4619", \
            "0.1402, 0.1582, 0.2023, 0.2941, 0.4901", \
            "0.2179, 0.2372, 0.2826, 0.3748, 0.5707", \
            "0.3742, 0.3995, 0.4581, 0.5564, 0.7514", \
            "0.4923, 0.521, 0.5917, 0.7026, 0.8994" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.0333, 0.04667, 0.08979, 0.2093, 0.4913", \
            "0.03354, 0.04669, 0.09025, 0.2096, 0.4912", \
            "0.04224, 0.05429, 0.09491, 0.2108, 0.4911", \
            "0.07563, 0.08898, 0.1278, 0.2286, 0.4966", \
            "0.1064, 0.1206, 0.164, 0.2558, 0.5069" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1438, 0.1626, 0.2063, 0.2872, 0.4463", \
            "0.1688, 0.1874, 0.2313, 0.3123, 0.4711", \
            "0.246, 0.2652, 0.3096, 0.3911, 0.5498", \
            "0.4086, 0.4326, 0.4884, 0.5781, 0.7397", \
            "0.5321, 0.5592, 0.6249, 0.7267, 0.8942" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04008, 0.0525, 0.08813, 0.1762, 0.3816", \
            "0.04024, 0.05256, 0.08871, 0.1775, 0.3816", \
            "0.0467, 0.05794, 0.09188, 0.1787, 0.3818", \
            "0.08198, 0.09332, 0.1261, 0.2018, 0.3928", \
            "0.1132, 0.1252, 0.1606, 0.231, 0.4082" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1128, 0.1308, 0.1747, 0.2663, 0.4625", \
            "0.1406, 0.1587, 0.2027, 0.2946, 0.4906", \
            "0.2181, 0.2375, 0.2829, 0.3751, 0.571", \
            "0.3744, 0.3997, 0.4584, 0.5566, 0.7517", \
            "0.4925, 0.5213, 0.5919, 0.7028, 0.8997" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03337, 0.04671, 0.08983, 0.2093, 0.4913", \
            "0.03359, 0.04681, 0.0903, 0.2096, 0.4912", \
            "0.04222, 0.05445, 0.09499, 0.2108, 0.4911", \
            "0.07563, 0.08903, 0.1278, 0.2286, 0.4967", \
            "0.1064, 0.1206, 0.164, 0.2558, 0.5069" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1441, 0.163, 0.2067, 0.2876, 0.4467", \
            "0.1691, 0.1877, 0.2316, 0.3126, 0.4714", \
            "0.2463, 0.2655, 0.3099, 0.3914, 0.5501", \
            "0.4088, 0.4329, 0.4886, 0.5783, 0.74", \
            "0.5323, 0.5595, 0.6251, 0.7269, 0.8944" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04012, 0.05254, 0.08814, 0.1762, 0.3816", \
            "0.04027, 0.05262, 0.08862, 0.1775, 0.3816", \
            "0.04673, 0.05796, 0.09209, 0.1787, 0.3818", \
            "0.08198, 0.0933, 0.126, 0.2018, 0.3929", \
            "0.1132, 0.1252, 0.1605, 0.231, 0.4082" \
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
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.162, 0.1801, 0.2242, 0.3166, 0.5152", \
            "0.1915, 0.2097, 0.2542, 0.3468, 0.5428", \
            "0.2404, 0.2586, 0.3035, 0.3975, 0.5937", \
            "0.3313, 0.3496, 0.3943, 0.4885, 0.6849", \
            "0.3999, 0.4184, 0.4638, 0.5588, 0.7572" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03177, 0.04525, 0.08867, 0.2088, 0.491", \
            "0.03203, 0.0456, 0.08909, 0.2095, 0.4912", \
            "0.03202, 0.04555, 0.08937, 0.2097, 0.4912", \
            "0.03223, 0.04588, 0.08958, 0.2102, 0.4917", \
            "0.03306, 0.04686, 0.09137, 0.2123, 0.4947" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1596, 0.1785, 0.2219, 0.3028, 0.4638", \
            "0.1889, 0.2075, 0.2512, 0.3301, 0.4886", \
            "0.2627, 0.2815, 0.3254, 0.4068, 0.564", \
            "0.434, 0.456, 0.507, 0.5944, 0.755", \
            "0.5541, 0.5784, 0.6358, 0.7293, 0.8923" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03883, 0.05079, 0.086, 0.1741, 0.3808", \
            "0.03893, 0.05082, 0.08666, 0.1754, 0.3805", \
            "0.04053, 0.05212, 0.08693, 0.1755, 0.3807", \
            "0.05872, 0.07058, 0.1052, 0.1884, 0.3868", \
            "0.07574, 0.08781, 0.123, 0.2025, 0.3947" \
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
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1257, 0.1463, 0.1904, 0.2827, 0.479", \
            "0.1513, 0.1694, 0.2134, 0.3071, 0.5028", \
            "0.1822, 0.2005, 0.2451, 0.3382, 0.5349", \
            "0.2413, 0.2595, 0.3042, 0.3975, 0.5937", \
            "0.2853, 0.3038, 0.349, 0.4426, 0.6391" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03179, 0.04517, 0.08859, 0.2089, 0.4912", \
            "0.032, 0.04553, 0.08888, 0.2096, 0.491", \
            "0.03217, 0.04559, 0.08944, 0.2096, 0.4913", \
            "0.03227, 0.04592, 0.0904, 0.2101, 0.4914", \
            "0.03428, 0.04769, 0.09142, 0.2112, 0.4918" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1725, 0.1912, 0.235, 0.3165, 0.475", \
            "0.2021, 0.2208, 0.2647, 0.3462, 0.5038", \
            "0.2528, 0.2715, 0.3155, 0.3969, 0.5553", \
            "0.3552, 0.374, 0.4179, 0.4994, 0.6575", \
            "0.437, 0.4561, 0.5005, 0.5823, 0.7404" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03884, 0.05081, 0.08607, 0.1742, 0.3805", \
            "0.03895, 0.05106, 0.08678, 0.1746, 0.3808", \
            "0.03907, 0.05105, 0.08669, 0.175, 0.3807", \
            "0.03962, 0.05167, 0.08737, 0.1751, 0.3809", \
            "0.04185, 0.05365, 0.08875, 0.1767, 0.3811" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.162, 0.1801, 0.2242, 0.3166, 0.5152", \
            "0.1915, 0.2097, 0.2542, 0.3468, 0.5428", \
            "0.2404, 0.2586, 0.3035, 0.3975, 0.5937", \
            "0.3313, 0.3496, 0.3943, 0.4885, 0.6849", \
            "0.3999, 0.4184, 0.4638, 0.5588, 0.7572" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03179, 0.04525, 0.08867, 0.2089, 0.4912", \
            "0.03203, 0.0456, 0.08909, 0.2096, 0.4912", \
            "0.03217, 0.04559, 0.08944, 0.2097, 0.4913", \
            "0.03227, 0.04592, 0.0904, 0.2102, 0.4917", \
            "0.03428, 0.04769, 0.09142, 0.2123, 0.4947" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1725, 0.1912, 0.235, 0.3165, 0.475", \
            "0.2021, 0.2208, 0.2647, 0.3462, 0.5038", \
            "0.2627, 0.2815, 0.3254, 0.4068, 0.564", \
            "0.434, 0.456, 0.507, 0.5944, 0.755", \
            "0.5541, 0.5784, 0.6358, 0.7293, 0.8923" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03884, 0.05081, 0.08607, 0.1742, 0.3808", \
            "0.03895, 0.05106, 0.08678, 0.1754, 0.3808", \
            "0.04053, 0.05212, 0.08693, 0.1755, 0.3807", \
            "0.05872, 0.07058, 0.1052, 0.1884, 0.3868", \
            "0.07574, 0.08781, 0.123, 0.2025, 0.3947" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02421, 0.02375, 0.02419, 0.02516, 0.02565", \
            "0.02408, 0.02342, 0.02372, 0.02445, 0.02488", \
            "0.02675, 0.02502, 0.02432, 0.02478, 0.02522", \
            "0.04171, 0.03673, 0.03257, 0.03103, 0.03069", \
            "0.06088, 0.0539, 0.04598, 0.04229, 0.04075" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03381, 0.03532, 0.03517, 0.03594, 0.03616", \
            "0.03655, 0.03482, 0.03476, 0.03543, 0.03563", \
            "0.03918, 0.03658, 0.03543, 0.0358, 0.03614", \
            "0.05528, 0.04963, 0.04406, 0.04244, 0.04221", \
            "0.0745, 0.06728, 0.05756, 0.05359, 0.05228" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02424, 0.02377, 0.02419, 0.02517, 0.02566", \
            "0.02411, 0.02344, 0.02376, 0.02446, 0.02488", \
            "0.02675, 0.02502, 0.02432, 0.02477, 0.0252", \
            "0.0417, 0.03673, 0.03256, 0.03102, 0.03067", \
            "0.06087, 0.05389, 0.04596, 0.04228, 0.04073" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.0338, 0.03537, 0.0352, 0.03596, 0.03616", \
            "0.03658, 0.03486, 0.03478, 0.03548, 0.03568", \
            "0.03922, 0.03661, 0.03547, 0.03583, 0.03617", \
            "0.05531, 0.04967, 0.0441, 0.04248, 0.04224", \
            "0.07453, 0.06732, 0.0576, 0.05363, 0.05232" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03265, 0.03295, 0.03319, 0.03441, 0.03494", \
            "0.03288, 0.03223, 0.03364, 0.03392, 0.03447", \
            "0.0362, 0.03546, 0.03592, 0.03716, 0.03716", \
            "0.05536, 0.05464, 0.05497, 0.05607, 0.0564", \
            "0.08488, 0.08409, 0.08443, 0.08538, 0.08587" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.06108, 0.06382, 0.06338, 0.06432, 0.06755", \
            "0.06648, 0.06497, 0.06536, 0.06479, 0.06542", \
            "0.07311, 0.07107, 0.0706, 0.07176, 0.07163", \
            "0.1028, 0.0988, 0.09615, 0.09608, 0.09648", \
            "0.1413, 0.1359, 0.1311, 0.1299, 0.1299" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.05048, 0.05389, 0.05689, 0.05512, 0.05111", \
            "0.0544, 0.05382, 0.05376, 0.05483, 0.05534", \
            "0.05845, 0.05776, 0.05822, 0.05928, 0.06017", \
            "0.0788, 0.07808, 0.07841, 0.07908, 0.07979", \
            "0.1076, 0.1066, 0.1067, 0.1073, 0.108" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03654, 0.03958, 0.04027, 0.04069, 0.04082", \
            "0.04067, 0.03889, 0.0389, 0.03986, 0.0403", \
            "0.04397, 0.04217, 0.04196, 0.04263, 0.04268", \
            "0.06248, 0.06051, 0.06017, 0.06082, 0.06126", \
            "0.08962, 0.08735, 0.08665, 0.08724, 0.08768" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04156, 0.04342, 0.04504, 0.04476, 0.04303", \
            "0.04364, 0.04303, 0.0437, 0.04438, 0.0449", \
            "0.04733, 0.04661, 0.04707, 0.04822, 0.04866", \
            "0.06708, 0.06636, 0.06669, 0.06758, 0.06809", \
            "0.09625, 0.09536, 0.09556, 0.09635, 0.09692" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04881, 0.0517, 0.05182, 0.0525, 0.05418", \
            "0.05357, 0.05193, 0.05213, 0.05233, 0.05286", \
            "0.05854, 0.05662, 0.05628, 0.0572, 0.05715", \
            "0.08263, 0.07965, 0.07816, 0.07845, 0.07887", \
            "0.1155, 0.1116, 0.1089, 0.1086, 0.1088" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004492;
      rise_capacitance : 0.004491;
      rise_capacitance_range (0.002671, 0.004491);
      fall_capacitance : 0.004492;
      fall_capacitance_range (0.002639, 0.004492);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002037");
        }
        fall_power (scalar) {
          values ("0.002235");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004522;
      rise_capacitance : 0.004522;
      rise_capacitance_range (0.002666, 0.004522);
      fall_capacitance : 0.004523;
      fall_capacitance_range (0.002634, 0.004523);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002381");
        }
        fall_power (scalar) {
          values ("0.002572");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0125;
      rise_capacitance : 0.0125;
      rise_capacitance_range (0.01213, 0.0125);
      fall_capacitance : 0.0125;
      fall_capacitance_range (0.01214, 0.0125);
      internal_power () {
        rise_power (scalar) {
          values ("0.005594");
        }
        fall_power (scalar) {
          values ("0.02692");
        }
      }
    }
  }
}
