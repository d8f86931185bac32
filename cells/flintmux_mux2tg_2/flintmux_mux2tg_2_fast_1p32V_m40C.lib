/* flintmux_mux2tg_2_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_2_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_mux2tg_2_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_mux2tg_2_fast_1p32V_m40C;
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
  cell (flintmux_mux2tg_2) {
    area : 27.216;
    cell_leakage_power : 388.3;
    leakage_power () {
      value : 495.1;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 461;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 490.8;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 265;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 402;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 454.3;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 338.7;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 199.2;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.002;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.09148, 0.108, 0.1492, 0.2387, 0.4339", \
            "0.1211, 0.1376, 0.1791, 0.2697, 0.4651", \
            "0.1863, 0.2042, 0.2475, 0.3386, 0.5341", \
            "0.3174, 0.3413, 0.3956, 0.4925, 0.6883", \
            "0.4161, 0.4446, 0.5111, 0.619, 0.8179" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02565, 0.03859, 0.082, 0.2036, 0.487", \
            "0.0257, 0.03888, 0.08235, 0.2041, 0.487", \
            "0.03089, 0.0439, 0.08563, 0.2049, 0.487", \
            "0.05133, 0.06635, 0.1067, 0.2159, 0.4902", \
            "0.07272, 0.08963, 0.1337, 0.2351, 0.498" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1018, 0.1187, 0.1584, 0.2348, 0.3902", \
            "0.1317, 0.1485, 0.1884, 0.2659, 0.4216", \
            "0.1976, 0.2157, 0.2577, 0.3364, 0.4925", \
            "0.3204, 0.3435, 0.3956, 0.4828, 0.642", \
            "0.4075, 0.4348, 0.4972, 0.5959, 0.7612" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0287, 0.04024, 0.07492, 0.1636, 0.372", \
            "0.02873, 0.04042, 0.07507, 0.1649, 0.3722", \
            "0.03409, 0.04582, 0.07964, 0.1658, 0.3727", \
            "0.05513, 0.06776, 0.1015, 0.1825, 0.3797", \
            "0.077, 0.09088, 0.127, 0.2045, 0.3922" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.08722, 0.1034, 0.1442, 0.2335, 0.4288", \
            "0.118, 0.1342, 0.1752, 0.2655, 0.4609", \
            "0.1848, 0.2026, 0.2457, 0.3367, 0.5321", \
            "0.3163, 0.3402, 0.3947, 0.4915, 0.6873", \
            "0.4149, 0.4435, 0.5101, 0.618, 0.8168" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02482, 0.03766, 0.08127, 0.2033, 0.4869", \
            "0.02498, 0.03777, 0.08183, 0.2038, 0.487", \
            "0.03061, 0.04363, 0.08559, 0.2047, 0.487", \
            "0.05153, 0.06646, 0.107, 0.2158, 0.4902", \
            "0.0729, 0.08994, 0.1338, 0.2349, 0.498" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.106, 0.1229, 0.1628, 0.2392, 0.3945", \
            "0.135, 0.1519, 0.1919, 0.2694, 0.4251", \
            "0.1994, 0.2175, 0.2595, 0.3382, 0.4943", \
            "0.3211, 0.3442, 0.3962, 0.4833, 0.6426", \
            "0.4078, 0.4351, 0.4975, 0.596, 0.7613" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02881, 0.0404, 0.07494, 0.1638, 0.3721", \
            "0.02882, 0.04061, 0.07573, 0.1648, 0.3721", \
            "0.03404, 0.04573, 0.07977, 0.1657, 0.3726", \
            "0.05475, 0.06745, 0.1012, 0.1824, 0.3799", \
            "0.07657, 0.0905, 0.1268, 0.2043, 0.3922" \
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
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.07195, 0.08817, 0.1291, 0.2184, 0.4142", \
            "0.0998, 0.1157, 0.1565, 0.2462, 0.4415", \
            "0.1526, 0.1718, 0.2165, 0.3088, 0.5041", \
            "0.2498, 0.2745, 0.3329, 0.4319, 0.6281", \
            "0.3226, 0.3507, 0.42, 0.5331, 0.7337" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02339, 0.03657, 0.08089, 0.2032, 0.4869", \
            "0.02343, 0.03687, 0.08142, 0.2036, 0.4869", \
            "0.03339, 0.04714, 0.08862, 0.2066, 0.487", \
            "0.05567, 0.07244, 0.1158, 0.2212, 0.4932", \
            "0.07803, 0.09569, 0.1454, 0.2461, 0.5049" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.08848, 0.1053, 0.145, 0.2213, 0.3772", \
            "0.1135, 0.1298, 0.1693, 0.2464, 0.402", \
            "0.1679, 0.1868, 0.2303, 0.3109, 0.467", \
            "0.267, 0.291, 0.3466, 0.436, 0.5959", \
            "0.3432, 0.3707, 0.437, 0.5406, 0.7076" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02688, 0.03874, 0.07407, 0.1634, 0.3721", \
            "0.02626, 0.03854, 0.07416, 0.1641, 0.372", \
            "0.03675, 0.04866, 0.08304, 0.169, 0.3732", \
            "0.06085, 0.07516, 0.1109, 0.1884, 0.3843", \
            "0.08429, 0.09996, 0.1409, 0.217, 0.3997" \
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
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1121, 0.1287, 0.1698, 0.2593, 0.455", \
            "0.1433, 0.1598, 0.201, 0.2915, 0.4872", \
            "0.2091, 0.2255, 0.2665, 0.3569, 0.5525", \
            "0.3172, 0.335, 0.3779, 0.4688, 0.6635", \
            "0.3916, 0.4111, 0.4562, 0.5489, 0.7458" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02608, 0.03881, 0.08225, 0.2036, 0.4868", \
            "0.02616, 0.03916, 0.08245, 0.2041, 0.4871", \
            "0.02649, 0.03907, 0.08208, 0.2038, 0.4869", \
            "0.0308, 0.04353, 0.08515, 0.2048, 0.4849", \
            "0.03631, 0.04943, 0.09001, 0.2084, 0.489" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1167, 0.1335, 0.1733, 0.2498, 0.4053", \
            "0.148, 0.1649, 0.2049, 0.282, 0.4386", \
            "0.2161, 0.2326, 0.2716, 0.3488, 0.5048", \
            "0.3357, 0.353, 0.3936, 0.4715, 0.6267", \
            "0.4241, 0.4426, 0.4853, 0.565, 0.7234" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02883, 0.04047, 0.07515, 0.1637, 0.3722", \
            "0.02895, 0.04071, 0.0758, 0.1642, 0.3722", \
            "0.02828, 0.03962, 0.07411, 0.1638, 0.3721", \
            "0.03182, 0.04329, 0.07742, 0.1643, 0.3699", \
            "0.03713, 0.04841, 0.08185, 0.1688, 0.3759" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1121, 0.1287, 0.1698, 0.2593, 0.455", \
            "0.1433, 0.1598, 0.201, 0.2915, 0.4872", \
            "0.2091, 0.2255, 0.2665, 0.3569, 0.5525", \
            "0.3172, 0.335, 0.3779, 0.4688, 0.6635", \
            "0.3916, 0.4111, 0.4562, 0.5489, 0.7458" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02608, 0.03881, 0.08225, 0.2036, 0.4869", \
            "0.02616, 0.03916, 0.08245, 0.2041, 0.4871", \
            "0.03339, 0.04714, 0.08862, 0.2066, 0.487", \
            "0.05567, 0.07244, 0.1158, 0.2212, 0.4932", \
            "0.07803, 0.09569, 0.1454, 0.2461, 0.5049" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1167, 0.1335, 0.1733, 0.2498, 0.4053", \
            "0.148, 0.1649, 0.2049, 0.282, 0.4386", \
            "0.2161, 0.2326, 0.2716, 0.3488, 0.5048", \
            "0.3357, 0.353, 0.3936, 0.4715, 0.6267", \
            "0.4241, 0.4426, 0.4853, 0.565, 0.7234" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02883, 0.04047, 0.07515, 0.1637, 0.3722", \
            "0.02895, 0.04071, 0.0758, 0.1642, 0.3722", \
            "0.03675, 0.04866, 0.08304, 0.169, 0.3732", \
            "0.06085, 0.07516, 0.1109, 0.1884, 0.3843", \
            "0.08429, 0.09996, 0.1409, 0.217, 0.3997" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01806, 0.01811, 0.01862, 0.01917, 0.01946", \
            "0.01796, 0.01799, 0.01823, 0.01866, 0.01885", \
            "0.01952, 0.01919, 0.01921, 0.01962, 0.02012", \
            "0.02946, 0.02815, 0.02711, 0.02678, 0.02689", \
            "0.04428, 0.04211, 0.03996, 0.03886, 0.0385" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0268, 0.0269, 0.02744, 0.0278, 0.02742", \
            "0.02692, 0.02676, 0.02715, 0.0275, 0.02814", \
            "0.02883, 0.02823, 0.02816, 0.02862, 0.0289", \
            "0.03939, 0.03772, 0.03641, 0.03615, 0.03627", \
            "0.0545, 0.05205, 0.04943, 0.04835, 0.0481" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01163, 0.01173, 0.01225, 0.01283, 0.01309", \
            "0.01152, 0.01162, 0.01206, 0.0124, 0.01262", \
            "0.01308, 0.01276, 0.01279, 0.01319, 0.01368", \
            "0.02302, 0.02171, 0.02067, 0.02035, 0.02046", \
            "0.03785, 0.03567, 0.03353, 0.03243, 0.03207" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03308, 0.03327, 0.03384, 0.0342, 0.03311", \
            "0.03329, 0.03315, 0.03357, 0.0338, 0.03438", \
            "0.03517, 0.03456, 0.0345, 0.03497, 0.03523", \
            "0.04571, 0.04406, 0.04274, 0.04249, 0.04262", \
            "0.06082, 0.05839, 0.05577, 0.0547, 0.05444" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.009725, 0.01007, 0.01035, 0.01127, 0.01148", \
            "0.008534, 0.008731, 0.009367, 0.009809, 0.009891", \
            "0.01124, 0.01087, 0.011, 0.01151, 0.01177", \
            "0.02906, 0.02747, 0.02643, 0.02626, 0.0264", \
            "0.05512, 0.05262, 0.05027, 0.04936, 0.04916" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03629, 0.03648, 0.03744, 0.03735, 0.03761", \
            "0.0353, 0.03535, 0.03599, 0.03628, 0.03617", \
            "0.03883, 0.03812, 0.03817, 0.0385, 0.03877", \
            "0.05749, 0.05551, 0.05405, 0.05392, 0.05408", \
            "0.08393, 0.08116, 0.07804, 0.0771, 0.07697" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.04169, 0.04197, 0.0423, 0.04246, 0.04225", \
            "0.04247, 0.04247, 0.04296, 0.04282, 0.04282", \
            "0.04541, 0.04528, 0.04561, 0.04612, 0.0465", \
            "0.05908, 0.05873, 0.05874, 0.05913, 0.05946", \
            "0.07935, 0.07875, 0.07839, 0.0786, 0.07895" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02551, 0.02586, 0.02607, 0.02663, 0.02692", \
            "0.02622, 0.02608, 0.02645, 0.02659, 0.02692", \
            "0.02872, 0.0285, 0.02883, 0.02942, 0.02971", \
            "0.04193, 0.04146, 0.04153, 0.04198, 0.04228", \
            "0.06205, 0.06126, 0.0609, 0.06107, 0.06149" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02571, 0.02602, 0.02632, 0.02686, 0.02687", \
            "0.0255, 0.0256, 0.02616, 0.02632, 0.02636", \
            "0.02832, 0.02808, 0.0283, 0.02881, 0.02913", \
            "0.04407, 0.0431, 0.04258, 0.0427, 0.04293", \
            "0.06723, 0.06569, 0.06433, 0.06398, 0.06406" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0309, 0.03117, 0.03175, 0.03199, 0.03226", \
            "0.03076, 0.03072, 0.03122, 0.03143, 0.03155", \
            "0.03377, 0.03331, 0.0335, 0.03396, 0.03424", \
            "0.04971, 0.04849, 0.04779, 0.04795, 0.04818", \
            "0.07299, 0.07121, 0.06947, 0.06908, 0.06923" \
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
      fall_capacitance : 0.005386;
      fall_capacitance_range (0.005304, 0.005386);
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
      fall_capacitance_range (0.009924, 0.01529);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002374");
        }
        fall_power (scalar) {
          values ("0.01946");
        }
      }
    }
  }
}
