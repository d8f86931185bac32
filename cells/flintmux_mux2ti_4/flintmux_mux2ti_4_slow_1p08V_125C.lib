/* flintmux_mux2ti_4_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_4_slow_1p08V_125C) {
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
  operating_conditions (flintmux_mux2ti_4_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_mux2ti_4_slow_1p08V_125C;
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
    cell_leakage_power : 2175;
    leakage_power () {
      value : 2281;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 2547;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 2343;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 2190;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1924;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 2610;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 1618;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1884;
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
            "0.2644, 0.3071, 0.4099, 0.6325, 1.115", \
            "0.2947, 0.3379, 0.4407, 0.6628, 1.146", \
            "0.3889, 0.4321, 0.5351, 0.7572, 1.24", \
            "0.6968, 0.7512, 0.8652, 1.089, 1.571", \
            "0.944, 1.012, 1.15, 1.381, 1.862" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.07895, 0.1083, 0.2099, 0.5005, 1.183", \
            "0.07916, 0.1092, 0.2102, 0.5004, 1.183", \
            "0.07976, 0.1092, 0.2109, 0.5004, 1.183", \
            "0.1255, 0.1513, 0.2359, 0.5083, 1.184", \
            "0.1789, 0.2089, 0.2856, 0.5306, 1.191" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.3477, 0.3962, 0.5022, 0.7034, 1.101", \
            "0.3758, 0.4232, 0.5292, 0.7298, 1.127", \
            "0.4633, 0.5108, 0.617, 0.8178, 1.215", \
            "0.7803, 0.8345, 0.9488, 1.153, 1.55", \
            "1.038, 1.103, 1.237, 1.453, 1.855" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.09836, 0.1284, 0.2116, 0.4248, 0.9275", \
            "0.09908, 0.1281, 0.2129, 0.4252, 0.9274", \
            "0.09936, 0.1283, 0.2129, 0.4249, 0.9275", \
            "0.1376, 0.1627, 0.2355, 0.4354, 0.9297", \
            "0.1933, 0.2202, 0.2876, 0.4684, 0.9458" \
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
            "0.266, 0.3088, 0.4117, 0.6343, 1.117", \
            "0.2962, 0.3394, 0.4423, 0.6644, 1.147", \
            "0.39, 0.4332, 0.5364, 0.7585, 1.241", \
            "0.6975, 0.7519, 0.866, 1.09, 1.572", \
            "0.9447, 1.013, 1.151, 1.382, 1.863" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.07916, 0.1086, 0.21, 0.5005, 1.183", \
            "0.07951, 0.1094, 0.2106, 0.5004, 1.183", \
            "0.07996, 0.1093, 0.2109, 0.5005, 1.183", \
            "0.1255, 0.1513, 0.2361, 0.5083, 1.184", \
            "0.179, 0.2089, 0.2856, 0.5307, 1.191" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.3486, 0.3972, 0.5032, 0.7038, 1.102", \
            "0.3767, 0.4241, 0.5302, 0.7308, 1.128", \
            "0.4641, 0.5116, 0.6178, 0.8186, 1.216", \
            "0.7809, 0.8351, 0.9495, 1.153, 1.551", \
            "1.038, 1.104, 1.238, 1.454, 1.856" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.09845, 0.1285, 0.2118, 0.4252, 0.9275", \
            "0.09919, 0.1282, 0.213, 0.4252, 0.9274", \
            "0.09943, 0.1284, 0.2131, 0.4249, 0.9275", \
            "0.1377, 0.1627, 0.2359, 0.4355, 0.9297", \
            "0.1934, 0.2201, 0.2876, 0.4685, 0.9459" \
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
            "0.3893, 0.4322, 0.5352, 0.7607, 1.243", \
            "0.4229, 0.4665, 0.5707, 0.7929, 1.276", \
            "0.5178, 0.5614, 0.6647, 0.8869, 1.37", \
            "0.7233, 0.7669, 0.8713, 1.094, 1.577", \
            "0.878, 0.9216, 1.026, 1.248, 1.731" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.07452, 0.1045, 0.2074, 0.4997, 1.183", \
            "0.07482, 0.1053, 0.2086, 0.4997, 1.183", \
            "0.07495, 0.1051, 0.2076, 0.5, 1.183", \
            "0.07546, 0.1055, 0.2086, 0.5001, 1.183", \
            "0.07557, 0.1056, 0.2089, 0.5005, 1.184" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.389, 0.4375, 0.5429, 0.7423, 1.138", \
            "0.4235, 0.471, 0.577, 0.7753, 1.171", \
            "0.5232, 0.5707, 0.6762, 0.8745, 1.27", \
            "0.8461, 0.8965, 1.007, 1.206, 1.602", \
            "1.143, 1.201, 1.323, 1.532, 1.93" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.09422, 0.1227, 0.2063, 0.4211, 0.9263", \
            "0.09447, 0.123, 0.2076, 0.4207, 0.9264", \
            "0.09457, 0.1231, 0.2076, 0.421, 0.9265", \
            "0.1071, 0.1348, 0.2155, 0.4238, 0.9269", \
            "0.135, 0.1632, 0.2414, 0.4432, 0.9344" \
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
            "0.2862, 0.3478, 0.4505, 0.675, 1.158", \
            "0.3385, 0.3821, 0.4849, 0.7075, 1.19", \
            "0.4107, 0.4544, 0.5586, 0.7811, 1.264", \
            "0.5441, 0.5878, 0.692, 0.9147, 1.398", \
            "0.6468, 0.6896, 0.7933, 1.017, 1.5" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.07448, 0.1044, 0.2071, 0.4998, 1.183", \
            "0.07495, 0.1049, 0.2082, 0.4999, 1.183", \
            "0.0748, 0.1051, 0.2084, 0.4999, 1.183", \
            "0.07455, 0.1051, 0.2093, 0.5004, 1.183", \
            "0.0742, 0.1039, 0.2094, 0.501, 1.184" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.4169, 0.4637, 0.5697, 0.77, 1.165", \
            "0.4517, 0.4994, 0.6059, 0.8043, 1.2", \
            "0.5465, 0.5942, 0.7009, 0.8994, 1.295", \
            "0.7635, 0.8112, 0.9178, 1.116, 1.512", \
            "0.942, 0.9897, 1.096, 1.295, 1.691" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.09423, 0.1227, 0.2064, 0.421, 0.9263", \
            "0.09458, 0.1229, 0.2076, 0.421, 0.9264", \
            "0.09461, 0.1229, 0.207, 0.4209, 0.9264", \
            "0.09483, 0.1235, 0.2073, 0.4212, 0.9266", \
            "0.09547, 0.1237, 0.2083, 0.4212, 0.9266" \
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
            "0.3893, 0.4322, 0.5352, 0.7607, 1.243", \
            "0.4229, 0.4665, 0.5707, 0.7929, 1.276", \
            "0.5178, 0.5614, 0.6647, 0.8869, 1.37", \
            "0.7233, 0.7669, 0.8713, 1.094, 1.577", \
            "0.878, 0.9216, 1.026, 1.248, 1.731" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.07452, 0.1045, 0.2074, 0.4998, 1.183", \
            "0.07495, 0.1053, 0.2086, 0.4999, 1.183", \
            "0.07495, 0.1051, 0.2084, 0.5, 1.183", \
            "0.07546, 0.1055, 0.2093, 0.5004, 1.183", \
            "0.07557, 0.1056, 0.2094, 0.501, 1.184" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.4169, 0.4637, 0.5697, 0.77, 1.165", \
            "0.4517, 0.4994, 0.6059, 0.8043, 1.2", \
            "0.5465, 0.5942, 0.7009, 0.8994, 1.295", \
            "0.8461, 0.8965, 1.007, 1.206, 1.602", \
            "1.143, 1.201, 1.323, 1.532, 1.93" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.09423, 0.1227, 0.2064, 0.4211, 0.9263", \
            "0.09458, 0.123, 0.2076, 0.421, 0.9264", \
            "0.09461, 0.1231, 0.2076, 0.421, 0.9265", \
            "0.1071, 0.1348, 0.2155, 0.4238, 0.9269", \
            "0.135, 0.1632, 0.2414, 0.4432, 0.9344" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01453, 0.01503, 0.01568, 0.01628, 0.01656", \
            "0.01469, 0.01485, 0.01547, 0.01606, 0.01634", \
            "0.01449, 0.01461, 0.01511, 0.01569, 0.01606", \
            "0.01572, 0.01526, 0.01524, 0.01561, 0.01603", \
            "0.01825, 0.01705, 0.01648, 0.01654, 0.01687" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01765, 0.02183, 0.02229, 0.02291, 0.02304", \
            "0.02144, 0.02153, 0.0221, 0.02278, 0.02294", \
            "0.02141, 0.02135, 0.02183, 0.02243, 0.02272", \
            "0.02297, 0.02221, 0.02203, 0.02242, 0.02283", \
            "0.02578, 0.02423, 0.02331, 0.02333, 0.02363" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01456, 0.01505, 0.0157, 0.01631, 0.01658", \
            "0.01472, 0.01488, 0.01549, 0.01608, 0.01635", \
            "0.01451, 0.01463, 0.01513, 0.0157, 0.01606", \
            "0.01574, 0.01527, 0.01525, 0.01561, 0.01603", \
            "0.01825, 0.01706, 0.01648, 0.01654, 0.01686" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01758, 0.02188, 0.02231, 0.02276, 0.02312", \
            "0.02143, 0.02154, 0.02214, 0.02278, 0.02297", \
            "0.02142, 0.02136, 0.02184, 0.02245, 0.02275", \
            "0.02298, 0.02223, 0.02205, 0.02243, 0.02285", \
            "0.0258, 0.02425, 0.02333, 0.02335, 0.02365" \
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
            "0.0196, 0.02162, 0.02225, 0.02299, 0.02329", \
            "0.02068, 0.02086, 0.02143, 0.02201, 0.0223", \
            "0.0204, 0.02058, 0.02116, 0.02176, 0.02207", \
            "0.02213, 0.02228, 0.02283, 0.02341, 0.02371", \
            "0.02541, 0.02556, 0.02611, 0.02668, 0.02699" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.0342, 0.04066, 0.04087, 0.04143, 0.04158", \
            "0.03997, 0.04003, 0.04051, 0.04062, 0.04142", \
            "0.04102, 0.04092, 0.04145, 0.04202, 0.04235", \
            "0.0444, 0.04408, 0.04434, 0.04488, 0.04527", \
            "0.04936, 0.04858, 0.04845, 0.04886, 0.04925" \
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
            "0.02968, 0.03407, 0.03525, 0.03566, 0.03575", \
            "0.03357, 0.03384, 0.03442, 0.03545, 0.0355", \
            "0.0335, 0.03375, 0.03458, 0.03523, 0.03546", \
            "0.03565, 0.03583, 0.03646, 0.03706, 0.0374", \
            "0.03915, 0.03927, 0.03981, 0.04039, 0.04077" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01876, 0.02536, 0.02588, 0.02671, 0.02701", \
            "0.02445, 0.02447, 0.02508, 0.0257, 0.02601", \
            "0.02431, 0.02424, 0.02473, 0.02535, 0.02566", \
            "0.02607, 0.02595, 0.02644, 0.02707, 0.02741", \
            "0.02928, 0.02911, 0.02953, 0.03014, 0.03051" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02464, 0.02785, 0.02875, 0.02933, 0.02952", \
            "0.02713, 0.02735, 0.02792, 0.02873, 0.0289", \
            "0.02695, 0.02717, 0.02787, 0.0285, 0.02876", \
            "0.02889, 0.02906, 0.02965, 0.03023, 0.03055", \
            "0.03228, 0.03242, 0.03296, 0.03353, 0.03388" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02648, 0.03301, 0.03338, 0.03407, 0.03429", \
            "0.03221, 0.03225, 0.03279, 0.03316, 0.03372", \
            "0.03266, 0.03258, 0.03309, 0.03369, 0.03401", \
            "0.03524, 0.03501, 0.03539, 0.03598, 0.03634", \
            "0.03932, 0.03885, 0.03899, 0.0395, 0.03988" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004159;
      rise_capacitance : 0.00416;
      rise_capacitance_range (0.002509, 0.00416);
      fall_capacitance : 0.004158;
      fall_capacitance_range (0.002477, 0.004158);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001286");
        }
        fall_power (scalar) {
          values ("0.001401");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00419;
      rise_capacitance : 0.004191;
      rise_capacitance_range (0.002504, 0.004191);
      fall_capacitance : 0.004189;
      fall_capacitance_range (0.002471, 0.004189);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001507");
        }
        fall_power (scalar) {
          values ("0.001615");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01164;
      rise_capacitance : 0.01164;
      rise_capacitance_range (0.01131, 0.01164);
      fall_capacitance : 0.01164;
      fall_capacitance_range (0.01131, 0.01164);
      internal_power () {
        rise_power (scalar) {
          values ("0.003961");
        }
        fall_power (scalar) {
          values ("0.01707");
        }
      }
    }
  }
}
