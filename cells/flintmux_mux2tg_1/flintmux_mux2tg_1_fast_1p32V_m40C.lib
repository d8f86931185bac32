/* flintmux_mux2tg_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_1_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_mux2tg_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_mux2tg_1_fast_1p32V_m40C;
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
    area : 25.4016;
    cell_leakage_power : 294;
    leakage_power () {
      value : 366.4;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 332.3;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 362.1;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 205.2;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 342.2;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 325.6;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 278.9;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 139.4;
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
            "0.08469, 0.09912, 0.138, 0.2264, 0.4216", \
            "0.1141, 0.1285, 0.1675, 0.257, 0.4522", \
            "0.1751, 0.191, 0.232, 0.3221, 0.5175", \
            "0.2942, 0.3163, 0.3678, 0.4628, 0.6586", \
            "0.382, 0.4091, 0.4728, 0.5783, 0.7775" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02387, 0.03589, 0.07968, 0.2026, 0.4868", \
            "0.02386, 0.03628, 0.08004, 0.2032, 0.4869", \
            "0.02909, 0.04142, 0.08322, 0.2044, 0.4867", \
            "0.04787, 0.0622, 0.102, 0.2124, 0.4894", \
            "0.06653, 0.08347, 0.1271, 0.2302, 0.4967" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.09213, 0.1068, 0.1432, 0.2169, 0.3712", \
            "0.122, 0.1365, 0.1731, 0.248, 0.4027", \
            "0.1833, 0.1993, 0.2383, 0.3147, 0.4699", \
            "0.2934, 0.3147, 0.3637, 0.4479, 0.6058", \
            "0.3695, 0.3953, 0.455, 0.5504, 0.7142" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02518, 0.03576, 0.06968, 0.1593, 0.3692", \
            "0.02526, 0.03604, 0.07008, 0.1594, 0.3692", \
            "0.03086, 0.0415, 0.07453, 0.1624, 0.3697", \
            "0.04976, 0.06188, 0.09446, 0.1759, 0.3756", \
            "0.06868, 0.08247, 0.1179, 0.1954, 0.3864" \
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
            "0.08055, 0.09473, 0.1333, 0.2214, 0.4166", \
            "0.1112, 0.1254, 0.1641, 0.253, 0.4484", \
            "0.1737, 0.1896, 0.2304, 0.3204, 0.5158", \
            "0.2931, 0.3153, 0.3669, 0.4618, 0.6576", \
            "0.3808, 0.408, 0.4719, 0.5774, 0.7765" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02304, 0.0351, 0.07906, 0.2024, 0.4867", \
            "0.02321, 0.03548, 0.07964, 0.203, 0.4867", \
            "0.029, 0.04122, 0.08296, 0.2043, 0.4867", \
            "0.04808, 0.0624, 0.1019, 0.2122, 0.4895", \
            "0.06673, 0.08368, 0.1272, 0.2301, 0.4967" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.09625, 0.1109, 0.1474, 0.2211, 0.3754", \
            "0.1251, 0.1397, 0.1764, 0.2512, 0.4059", \
            "0.1849, 0.2009, 0.2399, 0.3164, 0.4715", \
            "0.2942, 0.3153, 0.3642, 0.4483, 0.6062", \
            "0.3698, 0.3956, 0.455, 0.5503, 0.7141" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02531, 0.03587, 0.06973, 0.1592, 0.3691", \
            "0.02544, 0.03608, 0.07013, 0.1598, 0.3693", \
            "0.03065, 0.04143, 0.07456, 0.1625, 0.3696", \
            "0.0493, 0.06146, 0.09406, 0.1757, 0.3757", \
            "0.06827, 0.08231, 0.1177, 0.1951, 0.3863" \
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
            "0.06404, 0.07802, 0.1164, 0.2045, 0.3999", \
            "0.09136, 0.105, 0.1431, 0.2315, 0.427", \
            "0.1369, 0.1528, 0.1941, 0.2855, 0.4812", \
            "0.2199, 0.2416, 0.2931, 0.389, 0.5859", \
            "0.2792, 0.3053, 0.3677, 0.4745, 0.6765" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0207, 0.03337, 0.07843, 0.2023, 0.4866", \
            "0.02137, 0.03381, 0.07877, 0.2029, 0.4869", \
            "0.02881, 0.04149, 0.08468, 0.2061, 0.4874", \
            "0.04833, 0.06285, 0.104, 0.2158, 0.4928", \
            "0.0675, 0.08379, 0.129, 0.2357, 0.5039" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.07595, 0.09011, 0.126, 0.1993, 0.3542", \
            "0.1014, 0.1149, 0.1504, 0.2244, 0.379", \
            "0.1471, 0.1629, 0.202, 0.2799, 0.4361", \
            "0.2306, 0.2512, 0.3001, 0.3849, 0.5439", \
            "0.2929, 0.3175, 0.3765, 0.4736, 0.64" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02207, 0.0331, 0.06827, 0.1588, 0.3693", \
            "0.0218, 0.03303, 0.06853, 0.1593, 0.3694", \
            "0.02985, 0.04113, 0.07595, 0.1646, 0.371", \
            "0.04896, 0.0617, 0.09642, 0.1791, 0.3796", \
            "0.06831, 0.08263, 0.1215, 0.2021, 0.3944" \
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
            "0.1073, 0.1216, 0.1604, 0.2489, 0.4443", \
            "0.1381, 0.1526, 0.1915, 0.2808, 0.4766", \
            "0.2025, 0.217, 0.2556, 0.3448, 0.5404", \
            "0.3084, 0.3244, 0.365, 0.4553, 0.6498", \
            "0.3806, 0.3984, 0.4413, 0.5335, 0.7307" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02438, 0.03638, 0.07995, 0.2027, 0.4868", \
            "0.02454, 0.03672, 0.08032, 0.2033, 0.4866", \
            "0.02487, 0.03687, 0.07965, 0.2028, 0.4869", \
            "0.02962, 0.04146, 0.08324, 0.2038, 0.4851", \
            "0.03502, 0.04686, 0.08745, 0.2079, 0.4892" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.109, 0.1235, 0.1599, 0.2338, 0.3882", \
            "0.14, 0.1546, 0.1912, 0.2657, 0.4214", \
            "0.2064, 0.2207, 0.2565, 0.3307, 0.4857", \
            "0.3236, 0.339, 0.3768, 0.4524, 0.6066", \
            "0.4092, 0.426, 0.466, 0.5442, 0.7022" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02535, 0.03605, 0.06994, 0.1592, 0.3694", \
            "0.02539, 0.03621, 0.07007, 0.1601, 0.3694", \
            "0.02507, 0.03563, 0.06884, 0.1588, 0.369", \
            "0.02909, 0.03958, 0.07278, 0.1602, 0.3674", \
            "0.03418, 0.04465, 0.07741, 0.1657, 0.3742" \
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
            "0.1073, 0.1216, 0.1604, 0.2489, 0.4443", \
            "0.1381, 0.1526, 0.1915, 0.2808, 0.4766", \
            "0.2025, 0.217, 0.2556, 0.3448, 0.5404", \
            "0.3084, 0.3244, 0.365, 0.4553, 0.6498", \
            "0.3806, 0.3984, 0.4413, 0.5335, 0.7307" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02438, 0.03638, 0.07995, 0.2027, 0.4868", \
            "0.02454, 0.03672, 0.08032, 0.2033, 0.4869", \
            "0.02881, 0.04149, 0.08468, 0.2061, 0.4874", \
            "0.04833, 0.06285, 0.104, 0.2158, 0.4928", \
            "0.0675, 0.08379, 0.129, 0.2357, 0.5039" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.109, 0.1235, 0.1599, 0.2338, 0.3882", \
            "0.14, 0.1546, 0.1912, 0.2657, 0.4214", \
            "0.2064, 0.2207, 0.2565, 0.3307, 0.4857", \
            "0.3236, 0.339, 0.3768, 0.4524, 0.6066", \
            "0.4092, 0.426, 0.466, 0.5442, 0.7022" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02535, 0.03605, 0.06994, 0.1592, 0.3694", \
            "0.02539, 0.03621, 0.07007, 0.1601, 0.3694", \
            "0.02985, 0.04113, 0.07595, 0.1646, 0.371", \
            "0.04896, 0.0617, 0.09642, 0.1791, 0.3796", \
            "0.06831, 0.08263, 0.1215, 0.2021, 0.3944" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01329, 0.01345, 0.01381, 0.01412, 0.01431", \
            "0.01315, 0.0133, 0.01341, 0.0137, 0.01377", \
            "0.01438, 0.01434, 0.01445, 0.01473, 0.01511", \
            "0.02283, 0.02244, 0.0221, 0.02206, 0.0222", \
            "0.03583, 0.03512, 0.03436, 0.03398, 0.0339" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02211, 0.02224, 0.02264, 0.02289, 0.02286", \
            "0.02203, 0.02212, 0.0225, 0.02262, 0.02254", \
            "0.02352, 0.0234, 0.02352, 0.02381, 0.02406", \
            "0.0324, 0.03191, 0.03152, 0.03152, 0.03168", \
            "0.04566, 0.04482, 0.04389, 0.0436, 0.04358" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.006901, 0.007089, 0.007451, 0.007775, 0.007937", \
            "0.00674, 0.006813, 0.007147, 0.007471, 0.007593", \
            "0.007957, 0.007917, 0.008041, 0.008305, 0.008622", \
            "0.0164, 0.01601, 0.01567, 0.01563, 0.01577", \
            "0.02941, 0.02869, 0.02793, 0.02755, 0.02747" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0285, 0.02864, 0.02901, 0.02932, 0.02881", \
            "0.02839, 0.02843, 0.02882, 0.02888, 0.02898", \
            "0.02986, 0.02974, 0.02986, 0.0302, 0.03044", \
            "0.03875, 0.03824, 0.03786, 0.03786, 0.03802", \
            "0.05201, 0.05117, 0.05029, 0.04994, 0.04993" \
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
            "0.004906, 0.005235, 0.005582, 0.005873, 0.006108", \
            "0.003733, 0.003918, 0.004392, 0.004651, 0.004683", \
            "0.00609, 0.00608, 0.006288, 0.006738, 0.006789", \
            "0.02232, 0.02194, 0.02171, 0.02179, 0.02195", \
            "0.04648, 0.04572, 0.04507, 0.04486, 0.04487" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03135, 0.03169, 0.03207, 0.03208, 0.03098", \
            "0.03049, 0.03071, 0.03115, 0.03131, 0.03096", \
            "0.03337, 0.03334, 0.03355, 0.03395, 0.03399", \
            "0.05011, 0.04961, 0.04935, 0.04949, 0.04969", \
            "0.07448, 0.07359, 0.07278, 0.07263, 0.0727" \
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
            "0.03749, 0.03754, 0.0379, 0.03802, 0.03777", \
            "0.03795, 0.03797, 0.03828, 0.03807, 0.03845", \
            "0.04075, 0.04083, 0.04105, 0.04135, 0.04179", \
            "0.05415, 0.05414, 0.05421, 0.05453, 0.05477", \
            "0.07434, 0.07416, 0.07409, 0.07429, 0.0746" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02136, 0.02156, 0.0217, 0.02217, 0.02225", \
            "0.0216, 0.02169, 0.02198, 0.02188, 0.02218", \
            "0.02399, 0.02406, 0.02436, 0.02476, 0.02506", \
            "0.037, 0.03695, 0.0371, 0.03743, 0.0376", \
            "0.05701, 0.05682, 0.05674, 0.0569, 0.05722" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0212, 0.02139, 0.02174, 0.02195, 0.02194", \
            "0.02084, 0.02094, 0.02133, 0.02136, 0.02157", \
            "0.02342, 0.02345, 0.02367, 0.02404, 0.02429", \
            "0.03823, 0.03804, 0.03796, 0.03816, 0.03836", \
            "0.06041, 0.05994, 0.05958, 0.05958, 0.05973" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02635, 0.02663, 0.02688, 0.02712, 0.02661", \
            "0.02605, 0.0262, 0.02656, 0.0266, 0.02657", \
            "0.02868, 0.0287, 0.02896, 0.02936, 0.02953", \
            "0.04356, 0.04328, 0.04323, 0.04346, 0.04365", \
            "0.06574, 0.0652, 0.06476, 0.06476, 0.06496" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005366;
      rise_capacitance : 0.005366;
      rise_capacitance_range (0.005365, 0.005366);
      fall_capacitance : 0.005365;
      fall_capacitance_range (0.005365, 0.005365);
      internal_power () {
        rise_power (scalar) {
          values ("-0.00189");
        }
        fall_power (scalar) {
          values ("0.009688");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005387;
      rise_capacitance : 0.005387;
      rise_capacitance_range (0.005304, 0.005387);
      fall_capacitance : 0.005387;
      fall_capacitance_range (0.005304, 0.005387);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0007649");
        }
        fall_power (scalar) {
          values ("0.008534");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01529;
      rise_capacitance : 0.01529;
      rise_capacitance_range (0.009924, 0.01529);
      fall_capacitance : 0.01529;
      fall_capacitance_range (0.009925, 0.01529);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002393");
        }
        fall_power (scalar) {
          values ("0.01945");
        }
      }
    }
  }
}
