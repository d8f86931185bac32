/* flintmux_mux2tg_4_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_4_slow_1p08V_125C) {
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
  operating_conditions (flintmux_mux2tg_4_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_mux2tg_4_slow_1p08V_125C;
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
  cell (flintmux_mux2tg_4) {
    area : 34.4736;
    cell_leakage_power : 2107;
    leakage_power () {
      value : 1865;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 2135;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 2617;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1980;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1714;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 2887;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 1696;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1962;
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
            "0.269, 0.3137, 0.4194, 0.6438, 1.126", \
            "0.303, 0.3483, 0.4541, 0.6778, 1.16", \
            "0.4026, 0.4481, 0.5546, 0.7782, 1.261", \
            "0.7076, 0.7607, 0.8764, 1.103, 1.585", \
            "0.9687, 1.034, 1.169, 1.405, 1.887" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.07807, 0.1089, 0.2113, 0.5011, 1.183", \
            "0.07885, 0.1093, 0.2125, 0.5012, 1.183", \
            "0.07849, 0.1091, 0.2125, 0.5011, 1.183", \
            "0.1044, 0.134, 0.2287, 0.5069, 1.183", \
            "0.1437, 0.176, 0.2656, 0.5258, 1.189" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.3142, 0.3635, 0.4722, 0.6741, 1.071", \
            "0.3491, 0.398, 0.5066, 0.7081, 1.105", \
            "0.4492, 0.4983, 0.6077, 0.8094, 1.206", \
            "0.7549, 0.8095, 0.9268, 1.133, 1.531", \
            "1.008, 1.072, 1.206, 1.426, 1.829" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.09617, 0.1256, 0.2108, 0.4246, 0.9276", \
            "0.09653, 0.1261, 0.2116, 0.4248, 0.9275", \
            "0.09631, 0.1259, 0.2111, 0.425, 0.9275", \
            "0.1198, 0.1484, 0.2288, 0.4333, 0.9293", \
            "0.1578, 0.1877, 0.2663, 0.4608, 0.9427" \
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
            "0.258, 0.3015, 0.4062, 0.6301, 1.113", \
            "0.2923, 0.3366, 0.4413, 0.6644, 1.147", \
            "0.3947, 0.4391, 0.5444, 0.7676, 1.25", \
            "0.7045, 0.7572, 0.8722, 1.099, 1.581", \
            "0.9662, 1.031, 1.166, 1.402, 1.884" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.0756, 0.1064, 0.2095, 0.5007, 1.183", \
            "0.07615, 0.1067, 0.2104, 0.5005, 1.183", \
            "0.07612, 0.1072, 0.2104, 0.5008, 1.183", \
            "0.1035, 0.1331, 0.2281, 0.5065, 1.183", \
            "0.1437, 0.1756, 0.2655, 0.5255, 1.189" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.3243, 0.3737, 0.483, 0.6849, 1.082", \
            "0.3586, 0.408, 0.5168, 0.7185, 1.115", \
            "0.4567, 0.5062, 0.6161, 0.8178, 1.215", \
            "0.7581, 0.813, 0.9306, 1.137, 1.534", \
            "1.01, 1.074, 1.208, 1.428, 1.831" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.09662, 0.1263, 0.211, 0.425, 0.9274", \
            "0.09702, 0.1266, 0.212, 0.4247, 0.9275", \
            "0.09696, 0.1266, 0.2123, 0.4248, 0.9275", \
            "0.1197, 0.1485, 0.229, 0.4333, 0.9293", \
            "0.1574, 0.1874, 0.2662, 0.4606, 0.9428" \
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
            "0.2242, 0.2683, 0.3737, 0.5974, 1.08", \
            "0.2531, 0.2977, 0.4029, 0.6261, 1.109", \
            "0.3475, 0.392, 0.4972, 0.7205, 1.203", \
            "0.6122, 0.6732, 0.7968, 1.025, 1.507", \
            "0.8142, 0.8902, 1.044, 1.284, 1.766" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.07501, 0.1058, 0.2091, 0.5007, 1.183", \
            "0.07546, 0.1062, 0.2095, 0.5006, 1.183", \
            "0.07559, 0.1062, 0.2107, 0.5004, 1.183", \
            "0.1295, 0.159, 0.2439, 0.5132, 1.185", \
            "0.1803, 0.2183, 0.3005, 0.5398, 1.196" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.2936, 0.3432, 0.4528, 0.6548, 1.051", \
            "0.3183, 0.3676, 0.4768, 0.6785, 1.075", \
            "0.4063, 0.4554, 0.5649, 0.7665, 1.163", \
            "0.6835, 0.7438, 0.8678, 1.079, 1.476", \
            "0.8918, 0.9651, 1.115, 1.34, 1.744" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.09541, 0.125, 0.2102, 0.4247, 0.9274", \
            "0.09564, 0.1249, 0.2111, 0.4247, 0.9275", \
            "0.09488, 0.125, 0.2113, 0.4246, 0.9275", \
            "0.1457, 0.1724, 0.2455, 0.4429, 0.9324", \
            "0.2026, 0.2337, 0.3035, 0.4805, 0.9551" \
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
            "0.3101, 0.3598, 0.4661, 0.69, 1.173", \
            "0.3478, 0.3931, 0.4989, 0.7223, 1.205", \
            "0.4536, 0.499, 0.6055, 0.8289, 1.312", \
            "0.7223, 0.7682, 0.8743, 1.096, 1.578", \
            "0.916, 0.9638, 1.072, 1.295, 1.775" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.07841, 0.1092, 0.2116, 0.5014, 1.183", \
            "0.07889, 0.11, 0.2124, 0.5013, 1.183", \
            "0.07887, 0.1099, 0.2124, 0.5014, 1.183", \
            "0.08125, 0.1112, 0.2121, 0.499, 1.182", \
            "0.08724, 0.1167, 0.2163, 0.4999, 1.178" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.3442, 0.3929, 0.5021, 0.7049, 1.102", \
            "0.379, 0.4282, 0.537, 0.7387, 1.135", \
            "0.4831, 0.5326, 0.6425, 0.844, 1.241", \
            "0.7564, 0.8053, 0.9136, 1.112, 1.508", \
            "0.9623, 1.012, 1.122, 1.323, 1.715" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.09662, 0.1262, 0.2113, 0.4246, 0.9275", \
            "0.09699, 0.1264, 0.2119, 0.425, 0.9275", \
            "0.097, 0.1264, 0.2118, 0.4249, 0.9275", \
            "0.09619, 0.1249, 0.2085, 0.4205, 0.9259", \
            "0.09976, 0.1287, 0.2129, 0.422, 0.9187" \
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
            "0.3101, 0.3598, 0.4661, 0.69, 1.173", \
            "0.3478, 0.3931, 0.4989, 0.7223, 1.205", \
            "0.4536, 0.499, 0.6055, 0.8289, 1.312", \
            "0.7223, 0.7682, 0.8743, 1.096, 1.578", \
            "0.916, 0.9638, 1.072, 1.295, 1.775" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.07841, 0.1092, 0.2116, 0.5014, 1.183", \
            "0.07889, 0.11, 0.2124, 0.5013, 1.183", \
            "0.07887, 0.1099, 0.2124, 0.5014, 1.183", \
            "0.1295, 0.159, 0.2439, 0.5132, 1.185", \
            "0.1803, 0.2183, 0.3005, 0.5398, 1.196" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.3442, 0.3929, 0.5021, 0.7049, 1.102", \
            "0.379, 0.4282, 0.537, 0.7387, 1.135", \
            "0.4831, 0.5326, 0.6425, 0.844, 1.241", \
            "0.7564, 0.8053, 0.9136, 1.112, 1.508", \
            "0.9623, 1.012, 1.122, 1.34, 1.744" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.09662, 0.1262, 0.2113, 0.4247, 0.9275", \
            "0.09699, 0.1264, 0.2119, 0.425, 0.9275", \
            "0.097, 0.1264, 0.2118, 0.4249, 0.9275", \
            "0.1457, 0.1724, 0.2455, 0.4429, 0.9324", \
            "0.2026, 0.2337, 0.3035, 0.4805, 0.9551" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01756, 0.01829, 0.01888, 0.01953, 0.01981", \
            "0.01798, 0.01811, 0.01865, 0.01922, 0.01951", \
            "0.01792, 0.01801, 0.01847, 0.01903, 0.01939", \
            "0.01898, 0.01868, 0.01873, 0.0191, 0.01952", \
            "0.02126, 0.02041, 0.02001, 0.02011, 0.02045" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02014, 0.02362, 0.02403, 0.02457, 0.02481", \
            "0.02315, 0.02325, 0.0238, 0.02439, 0.02457", \
            "0.02328, 0.0232, 0.02367, 0.02425, 0.02451", \
            "0.02461, 0.024, 0.0239, 0.02431, 0.02472", \
            "0.02702, 0.02584, 0.02516, 0.02525, 0.02561" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01375, 0.01421, 0.01484, 0.01547, 0.01574", \
            "0.01388, 0.01404, 0.01463, 0.0152, 0.01547", \
            "0.01379, 0.0139, 0.0144, 0.01496, 0.01531", \
            "0.01486, 0.01456, 0.01461, 0.01499, 0.01542", \
            "0.01714, 0.0163, 0.01589, 0.016, 0.01633" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02319, 0.02772, 0.02812, 0.02834, 0.02885", \
            "0.02718, 0.02733, 0.02787, 0.02832, 0.02862", \
            "0.02733, 0.02729, 0.02774, 0.02833, 0.02859", \
            "0.02866, 0.02806, 0.02796, 0.02837, 0.02878", \
            "0.03107, 0.02989, 0.02922, 0.02931, 0.02967" \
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
            "0.01331, 0.0138, 0.01466, 0.01525, 0.01541", \
            "0.01256, 0.01284, 0.01351, 0.01404, 0.0142", \
            "0.01196, 0.01212, 0.0127, 0.01329, 0.01361", \
            "0.01389, 0.01338, 0.01342, 0.01382, 0.01423", \
            "0.01787, 0.01657, 0.01604, 0.01618, 0.01653" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02787, 0.03074, 0.03109, 0.03176, 0.03158", \
            "0.02918, 0.02942, 0.03003, 0.03074, 0.03066", \
            "0.02891, 0.02893, 0.02954, 0.03006, 0.03031", \
            "0.03139, 0.0305, 0.03032, 0.0307, 0.03108", \
            "0.03561, 0.03391, 0.03294, 0.033, 0.03332" \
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
            "0.02885, 0.03384, 0.0341, 0.03508, 0.0345", \
            "0.03286, 0.03318, 0.03351, 0.03414, 0.03439", \
            "0.03351, 0.03368, 0.03416, 0.03458, 0.03496", \
            "0.03533, 0.03536, 0.03574, 0.03621, 0.03656", \
            "0.03779, 0.03772, 0.03801, 0.03846, 0.03863" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.0181, 0.02301, 0.02338, 0.0241, 0.02444", \
            "0.02261, 0.02274, 0.02313, 0.02368, 0.02402", \
            "0.02309, 0.02307, 0.02352, 0.02405, 0.02438", \
            "0.02486, 0.02469, 0.02504, 0.02556, 0.02592", \
            "0.02745, 0.02719, 0.02745, 0.02794, 0.02832" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02108, 0.02382, 0.02438, 0.02517, 0.02496", \
            "0.02271, 0.02301, 0.02351, 0.02409, 0.0243", \
            "0.02274, 0.0229, 0.02343, 0.02394, 0.02428", \
            "0.02461, 0.02437, 0.02458, 0.02502, 0.0254", \
            "0.02783, 0.02715, 0.02703, 0.02732, 0.02758" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02299, 0.02687, 0.02724, 0.02793, 0.02801", \
            "0.02589, 0.02608, 0.02658, 0.02721, 0.02734", \
            "0.026, 0.026, 0.02653, 0.02706, 0.02735", \
            "0.02812, 0.0276, 0.02768, 0.02813, 0.0285", \
            "0.03153, 0.03055, 0.0302, 0.03047, 0.03082" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005033;
      rise_capacitance : 0.005033;
      rise_capacitance_range (0.005032, 0.005033);
      fall_capacitance : 0.005033;
      fall_capacitance_range (0.005032, 0.005033);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001063");
        }
        fall_power (scalar) {
          values ("0.006145");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005054;
      rise_capacitance : 0.005054;
      rise_capacitance_range (0.004971, 0.005054);
      fall_capacitance : 0.005053;
      fall_capacitance_range (0.004972, 0.005053);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0003266");
        }
        fall_power (scalar) {
          values ("0.005386");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01462;
      rise_capacitance : 0.01462;
      rise_capacitance_range (0.009573, 0.01462);
      fall_capacitance : 0.01462;
      fall_capacitance_range (0.009574, 0.01462);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001108");
        }
        fall_power (scalar) {
          values ("0.0128");
        }
      }
    }
  }
}
