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
    area : 21.7728;
    cell_leakage_power : 314.7;
    leakage_power () {
      value : 392;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 358;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 387.8;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 221;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 358;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 351.2;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 294.7;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 155.2;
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
            "0.07653, 0.08819, 0.1199, 0.1918, 0.349", \
            "0.1062, 0.1177, 0.1494, 0.2218, 0.3797", \
            "0.165, 0.1782, 0.212, 0.2851, 0.4434", \
            "0.2777, 0.2962, 0.3403, 0.4189, 0.5776", \
            "0.3605, 0.3831, 0.4381, 0.5278, 0.6905" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02109, 0.03087, 0.06635, 0.1657, 0.3953", \
            "0.02124, 0.0311, 0.06658, 0.1659, 0.3954", \
            "0.02721, 0.0369, 0.0706, 0.1673, 0.3957", \
            "0.04702, 0.05855, 0.09058, 0.1774, 0.3992", \
            "0.06676, 0.08014, 0.116, 0.1965, 0.4085" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.08612, 0.09839, 0.1296, 0.1932, 0.3258", \
            "0.1158, 0.128, 0.1592, 0.2233, 0.3564", \
            "0.1747, 0.1883, 0.2219, 0.2877, 0.4215", \
            "0.2796, 0.2977, 0.3405, 0.4138, 0.5501", \
            "0.3521, 0.374, 0.4262, 0.5104, 0.6528" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02328, 0.03217, 0.06127, 0.1381, 0.3181", \
            "0.02339, 0.03238, 0.06151, 0.1384, 0.3185", \
            "0.02951, 0.03843, 0.06654, 0.141, 0.319", \
            "0.04908, 0.05903, 0.0866, 0.1547, 0.3252", \
            "0.06883, 0.08013, 0.1102, 0.1753, 0.3378" \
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
            "0.07392, 0.08546, 0.117, 0.1888, 0.346", \
            "0.1045, 0.1159, 0.1474, 0.2196, 0.3775", \
            "0.1641, 0.1774, 0.2111, 0.2842, 0.4425", \
            "0.2769, 0.2955, 0.3397, 0.4183, 0.577", \
            "0.3596, 0.3823, 0.4374, 0.5271, 0.6897" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0206, 0.03038, 0.06602, 0.1656, 0.3953", \
            "0.02077, 0.03068, 0.0663, 0.1658, 0.3954", \
            "0.02723, 0.03694, 0.07049, 0.1672, 0.3958", \
            "0.04724, 0.0588, 0.0907, 0.1773, 0.3993", \
            "0.06688, 0.08038, 0.1161, 0.1964, 0.4085" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.089, 0.1013, 0.1325, 0.1961, 0.3287", \
            "0.118, 0.1302, 0.1614, 0.2255, 0.3587", \
            "0.1758, 0.1894, 0.223, 0.2888, 0.4227", \
            "0.28, 0.2981, 0.3408, 0.414, 0.5503", \
            "0.3522, 0.374, 0.4261, 0.5102, 0.6526" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02329, 0.03222, 0.0613, 0.1381, 0.318", \
            "0.02341, 0.03243, 0.06155, 0.1385, 0.3185", \
            "0.02935, 0.03835, 0.06652, 0.1412, 0.3191", \
            "0.04875, 0.05868, 0.08635, 0.1545, 0.3253", \
            "0.06851, 0.07982, 0.11, 0.1752, 0.3379" \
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
            "0.05918, 0.07065, 0.1022, 0.1739, 0.3313", \
            "0.08669, 0.09794, 0.1293, 0.2013, 0.3589", \
            "0.1325, 0.1461, 0.1802, 0.2537, 0.4123", \
            "0.2157, 0.2342, 0.279, 0.3579, 0.517", \
            "0.2754, 0.2974, 0.3519, 0.4423, 0.6063" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01903, 0.02923, 0.06556, 0.1655, 0.3953", \
            "0.02005, 0.02993, 0.06595, 0.1656, 0.3957", \
            "0.02854, 0.03845, 0.07173, 0.1686, 0.3966", \
            "0.04994, 0.06168, 0.09425, 0.1801, 0.4015", \
            "0.07102, 0.08391, 0.1206, 0.2018, 0.4146" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.07227, 0.08438, 0.1154, 0.1789, 0.3115", \
            "0.098, 0.1097, 0.1404, 0.2042, 0.3368", \
            "0.1451, 0.1588, 0.1926, 0.2591, 0.3937", \
            "0.2314, 0.2494, 0.2928, 0.366, 0.5023", \
            "0.2964, 0.3175, 0.37, 0.4551, 0.5981" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02133, 0.03054, 0.06041, 0.1379, 0.3181", \
            "0.02131, 0.03063, 0.06059, 0.138, 0.3182", \
            "0.03033, 0.0394, 0.06762, 0.143, 0.3203", \
            "0.05178, 0.06221, 0.09057, 0.1575, 0.328", \
            "0.07304, 0.08446, 0.1165, 0.1816, 0.3438" \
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
            "0.09106, 0.1027, 0.1342, 0.2063, 0.3638", \
            "0.1219, 0.1335, 0.1652, 0.2375, 0.3965", \
            "0.1788, 0.1905, 0.222, 0.2933, 0.4526", \
            "0.2697, 0.2824, 0.3152, 0.3879, 0.5463", \
            "0.3303, 0.3444, 0.3788, 0.453, 0.6136" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02157, 0.03129, 0.06659, 0.1657, 0.3953", \
            "0.02165, 0.0314, 0.06675, 0.1659, 0.3957", \
            "0.02207, 0.03164, 0.06635, 0.1652, 0.3953", \
            "0.02631, 0.03552, 0.06919, 0.1669, 0.395", \
            "0.03106, 0.04034, 0.07249, 0.1701, 0.3992" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.09429, 0.1065, 0.1376, 0.2013, 0.334", \
            "0.1252, 0.1374, 0.1685, 0.2327, 0.3668", \
            "0.1844, 0.1964, 0.2271, 0.2901, 0.424", \
            "0.2864, 0.2992, 0.3311, 0.3957, 0.5295", \
            "0.3607, 0.3744, 0.4079, 0.4744, 0.6115" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02334, 0.03232, 0.06143, 0.1382, 0.3181", \
            "0.02336, 0.03237, 0.06146, 0.1382, 0.3182", \
            "0.02313, 0.03202, 0.0606, 0.1369, 0.3181", \
            "0.02651, 0.03523, 0.06354, 0.1391, 0.3176", \
            "0.031, 0.03956, 0.06717, 0.1435, 0.3244" \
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
            "0.09106, 0.1027, 0.1342, 0.2063, 0.3638", \
            "0.1219, 0.1335, 0.1652, 0.2375, 0.3965", \
            "0.1788, 0.1905, 0.222, 0.2933, 0.4526", \
            "0.2697, 0.2824, 0.3152, 0.3879, 0.5463", \
            "0.3303, 0.3444, 0.3788, 0.453, 0.6136" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02157, 0.03129, 0.06659, 0.1657, 0.3953", \
            "0.02165, 0.0314, 0.06675, 0.1659, 0.3957", \
            "0.02854, 0.03845, 0.07173, 0.1686, 0.3966", \
            "0.04994, 0.06168, 0.09425, 0.1801, 0.4015", \
            "0.07102, 0.08391, 0.1206, 0.2018, 0.4146" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.09429, 0.1065, 0.1376, 0.2013, 0.334", \
            "0.1252, 0.1374, 0.1685, 0.2327, 0.3668", \
            "0.1844, 0.1964, 0.2271, 0.2901, 0.424", \
            "0.2864, 0.2992, 0.3311, 0.3957, 0.5295", \
            "0.3607, 0.3744, 0.4079, 0.4744, 0.6115" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02334, 0.03232, 0.06143, 0.1382, 0.3181", \
            "0.02336, 0.03237, 0.06146, 0.1382, 0.3182", \
            "0.03033, 0.0394, 0.06762, 0.143, 0.3203", \
            "0.05178, 0.06221, 0.09057, 0.1575, 0.328", \
            "0.07304, 0.08446, 0.1165, 0.1816, 0.3438" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01233, 0.01251, 0.01295, 0.01324, 0.01345", \
            "0.01218, 0.01228, 0.01262, 0.01293, 0.01294", \
            "0.01353, 0.01345, 0.01353, 0.01382, 0.01417", \
            "0.02249, 0.02197, 0.02149, 0.02136, 0.02148", \
            "0.03605, 0.03513, 0.03409, 0.03354, 0.0334" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02158, 0.02168, 0.02213, 0.02252, 0.02258", \
            "0.02143, 0.02151, 0.02186, 0.02223, 0.02242", \
            "0.02303, 0.02288, 0.02297, 0.02329, 0.02363", \
            "0.03243, 0.03177, 0.03123, 0.03116, 0.03133", \
            "0.0462, 0.04515, 0.04394, 0.04345, 0.04339" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.007924, 0.008107, 0.008571, 0.00886, 0.009082", \
            "0.007721, 0.007839, 0.008236, 0.008523, 0.008654", \
            "0.009048, 0.008973, 0.009057, 0.009352, 0.009657", \
            "0.01801, 0.01748, 0.017, 0.01688, 0.017", \
            "0.03157, 0.03064, 0.0296, 0.02905, 0.02891" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02604, 0.02603, 0.02663, 0.02708, 0.02696", \
            "0.02586, 0.02593, 0.02631, 0.02666, 0.02663", \
            "0.02745, 0.02729, 0.02738, 0.0277, 0.02807", \
            "0.03683, 0.03617, 0.03564, 0.03557, 0.03574", \
            "0.05061, 0.04955, 0.04836, 0.04786, 0.04781" \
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
            "0.006003, 0.006378, 0.006908, 0.007134, 0.007237", \
            "0.005123, 0.00529, 0.005702, 0.006075, 0.00613", \
            "0.007731, 0.007665, 0.00781, 0.008129, 0.00839", \
            "0.02453, 0.02393, 0.02351, 0.02349, 0.02366", \
            "0.04928, 0.04821, 0.04714, 0.04672, 0.04669" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02981, 0.03002, 0.03054, 0.03024, 0.03096", \
            "0.02913, 0.02928, 0.02972, 0.02999, 0.03", \
            "0.0322, 0.03206, 0.03222, 0.03261, 0.03281", \
            "0.04949, 0.04876, 0.04825, 0.04829, 0.04854", \
            "0.07443, 0.07324, 0.07194, 0.07157, 0.07162" \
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
            "0.03337, 0.0334, 0.03354, 0.03395, 0.03432", \
            "0.03369, 0.03382, 0.03406, 0.0344, 0.03515", \
            "0.03659, 0.03666, 0.03689, 0.03714, 0.03761", \
            "0.05037, 0.05032, 0.05039, 0.05071, 0.0509", \
            "0.07102, 0.07087, 0.07076, 0.07098, 0.07126" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01688, 0.017, 0.0173, 0.01766, 0.01799", \
            "0.01706, 0.01716, 0.01749, 0.01787, 0.0176", \
            "0.01962, 0.0197, 0.02002, 0.02038, 0.02079", \
            "0.03305, 0.03299, 0.03313, 0.03346, 0.03384", \
            "0.05366, 0.05344, 0.05336, 0.05352, 0.05385" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01969, 0.01989, 0.02023, 0.02054, 0.02078", \
            "0.01941, 0.01955, 0.01988, 0.02024, 0.02064", \
            "0.02216, 0.02216, 0.02235, 0.02263, 0.023", \
            "0.03745, 0.03713, 0.03695, 0.0371, 0.03728", \
            "0.06015, 0.05954, 0.05895, 0.05885, 0.05898" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02335, 0.02351, 0.02392, 0.02395, 0.02448", \
            "0.02309, 0.02322, 0.0236, 0.02393, 0.0238", \
            "0.02591, 0.02588, 0.02612, 0.0265, 0.0268", \
            "0.04127, 0.04087, 0.04069, 0.04087, 0.04119", \
            "0.06405, 0.06334, 0.06265, 0.06255, 0.06273" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005401;
      rise_capacitance : 0.005401;
      rise_capacitance_range (0.0054, 0.005401);
      fall_capacitance : 0.005401;
      fall_capacitance_range (0.005401, 0.005401);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001839");
        }
        fall_power (scalar) {
          values ("0.009747");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005479;
      rise_capacitance : 0.005478;
      rise_capacitance_range (0.005415, 0.005541);
      fall_capacitance : 0.005479;
      fall_capacitance_range (0.005416, 0.005542);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0008116");
        }
        fall_power (scalar) {
          values ("0.008687");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01172;
      rise_capacitance : 0.01172;
      rise_capacitance_range (0.009872, 0.01357);
      fall_capacitance : 0.01172;
      fall_capacitance_range (0.009872, 0.01357);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002914");
        }
        fall_power (scalar) {
          values ("0.0176");
        }
      }
    }
  }
}
