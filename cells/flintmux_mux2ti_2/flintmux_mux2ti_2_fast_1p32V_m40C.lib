/* flintmux_mux2ti_2_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_2_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_mux2ti_2_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_mux2ti_2_fast_1p32V_m40C;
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
  cell (flintmux_mux2ti_2) {
    area : 16.3296;
    cell_footprint : "mux2ti";
    cell_leakage_power : 399.5;
    leakage_power () {
      value : 535.4;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 501.8;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 485.3;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 278.1;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 405.9;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 451.7;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 332.7;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 204.8;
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
            "0.08239, 0.09534, 0.128, 0.2004, 0.3589, 0.623", \
            "0.1084, 0.1217, 0.1548, 0.2274, 0.3864, 0.6484", \
            "0.1582, 0.1731, 0.2084, 0.2818, 0.4401, 0.7022", \
            "0.2649, 0.2841, 0.3282, 0.406, 0.5645, 0.8263", \
            "0.3527, 0.3747, 0.4273, 0.513, 0.6744, 0.9378" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02133, 0.03137, 0.06646, 0.1654, 0.3949, 0.7791", \
            "0.0227, 0.03272, 0.06743, 0.1659, 0.3952, 0.7791", \
            "0.02873, 0.03876, 0.07178, 0.1677, 0.3958, 0.7793", \
            "0.04809, 0.05911, 0.09033, 0.1771, 0.3994, 0.7811", \
            "0.06684, 0.07864, 0.1121, 0.1928, 0.4082, 0.7865" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.09481, 0.1083, 0.1402, 0.2043, 0.3384, 0.5591", \
            "0.1189, 0.1324, 0.1647, 0.2292, 0.3634, 0.583", \
            "0.1649, 0.1797, 0.2143, 0.2802, 0.4143, 0.634", \
            "0.259, 0.2774, 0.3197, 0.3915, 0.5271, 0.747", \
            "0.3289, 0.3499, 0.3995, 0.4796, 0.6201, 0.8421" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02372, 0.03284, 0.06167, 0.1384, 0.3184, 0.623", \
            "0.02474, 0.03381, 0.06249, 0.1389, 0.3189, 0.6231", \
            "0.03062, 0.0397, 0.06753, 0.142, 0.3201, 0.6236", \
            "0.04946, 0.05895, 0.08598, 0.1544, 0.3257, 0.6263", \
            "0.0679, 0.07787, 0.1066, 0.1716, 0.338, 0.6338" \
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
            "0.08118, 0.09404, 0.1266, 0.199, 0.3574, 0.6214", \
            "0.108, 0.1212, 0.1542, 0.2268, 0.3857, 0.6478", \
            "0.1582, 0.173, 0.2083, 0.2817, 0.44, 0.7022", \
            "0.265, 0.2843, 0.3283, 0.4061, 0.5646, 0.8265", \
            "0.3528, 0.3748, 0.4275, 0.5132, 0.6746, 0.9381" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02116, 0.03118, 0.0663, 0.1653, 0.3948, 0.7791", \
            "0.02257, 0.03257, 0.06731, 0.1658, 0.3952, 0.7791", \
            "0.02875, 0.03873, 0.07172, 0.1677, 0.3959, 0.7794", \
            "0.04818, 0.05921, 0.09036, 0.1771, 0.3994, 0.7812", \
            "0.06697, 0.07873, 0.1122, 0.1928, 0.4082, 0.7866" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.09692, 0.1105, 0.1424, 0.2066, 0.3407, 0.5614", \
            "0.1203, 0.1338, 0.1662, 0.2308, 0.3649, 0.5846", \
            "0.1658, 0.1806, 0.2152, 0.2812, 0.4154, 0.6351", \
            "0.2596, 0.2779, 0.3202, 0.3921, 0.5278, 0.7477", \
            "0.3293, 0.3503, 0.3999, 0.48, 0.6206, 0.8426" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02377, 0.03293, 0.06177, 0.1384, 0.3184, 0.623", \
            "0.02481, 0.03394, 0.06267, 0.1389, 0.3189, 0.6231", \
            "0.03063, 0.03974, 0.06759, 0.1421, 0.3202, 0.6236", \
            "0.04943, 0.05894, 0.08602, 0.1545, 0.3258, 0.6264", \
            "0.06789, 0.07785, 0.1066, 0.1717, 0.3381, 0.6339" \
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
            "0.07, 0.08296, 0.1157, 0.188, 0.3459, 0.6086", \
            "0.09919, 0.1129, 0.1462, 0.2188, 0.3775, 0.6396", \
            "0.1478, 0.1642, 0.201, 0.2742, 0.4323, 0.6945", \
            "0.244, 0.2655, 0.3149, 0.3945, 0.5521, 0.8137", \
            "0.3194, 0.3436, 0.4033, 0.4956, 0.657, 0.9203" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02127, 0.03124, 0.06633, 0.1653, 0.3948, 0.7789", \
            "0.02489, 0.03438, 0.06806, 0.1659, 0.3953, 0.7789", \
            "0.0357, 0.04521, 0.07506, 0.1685, 0.3964, 0.7796", \
            "0.06223, 0.07354, 0.1032, 0.1822, 0.4007, 0.7819", \
            "0.0865, 0.09896, 0.1338, 0.2066, 0.4131, 0.7889" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.07839, 0.09181, 0.1238, 0.1878, 0.3208, 0.5409", \
            "0.1064, 0.1201, 0.1527, 0.2172, 0.351, 0.5706", \
            "0.1539, 0.1698, 0.2055, 0.2716, 0.4058, 0.6255", \
            "0.2427, 0.2633, 0.3101, 0.3836, 0.5184, 0.7378", \
            "0.3096, 0.3331, 0.3893, 0.4748, 0.6152, 0.8367" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02346, 0.03261, 0.06159, 0.1384, 0.3184, 0.623", \
            "0.0261, 0.03493, 0.06318, 0.1392, 0.3188, 0.6229", \
            "0.03689, 0.04534, 0.07096, 0.1434, 0.3211, 0.624", \
            "0.0629, 0.07262, 0.09809, 0.16, 0.3277, 0.6275", \
            "0.0866, 0.09775, 0.1269, 0.1849, 0.3427, 0.6359" \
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
            "0.09635, 0.1093, 0.1419, 0.2142, 0.3726, 0.6363", \
            "0.1224, 0.1353, 0.1679, 0.2405, 0.4004, 0.6625", \
            "0.1584, 0.1712, 0.2038, 0.2762, 0.4351, 0.6971", \
            "0.2211, 0.2344, 0.2675, 0.3403, 0.499, 0.7611", \
            "0.2621, 0.2765, 0.3106, 0.3842, 0.5436, 0.8055" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02134, 0.03138, 0.06647, 0.1654, 0.3948, 0.779", \
            "0.02113, 0.03131, 0.06645, 0.1654, 0.3952, 0.7791", \
            "0.02116, 0.03124, 0.06636, 0.1653, 0.3947, 0.7789", \
            "0.02349, 0.03335, 0.06769, 0.1661, 0.3952, 0.7788", \
            "0.02732, 0.03699, 0.06997, 0.1677, 0.3963, 0.7788" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1104, 0.1237, 0.1557, 0.2198, 0.3536, 0.5745", \
            "0.1345, 0.1478, 0.1797, 0.2439, 0.3782, 0.5979", \
            "0.1716, 0.1848, 0.2166, 0.2807, 0.4145, 0.634", \
            "0.2496, 0.263, 0.2952, 0.3596, 0.4938, 0.7134", \
            "0.3139, 0.3279, 0.361, 0.4264, 0.5622, 0.7831" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02381, 0.03294, 0.0618, 0.1384, 0.3184, 0.6228", \
            "0.02351, 0.03271, 0.06181, 0.1386, 0.3188, 0.623", \
            "0.02338, 0.03262, 0.06163, 0.1381, 0.3182, 0.6228", \
            "0.0249, 0.03398, 0.06258, 0.1392, 0.319, 0.6227", \
            "0.02829, 0.03712, 0.06488, 0.1414, 0.3219, 0.6244" \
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
            "0.09635, 0.1093, 0.1419, 0.2142, 0.3726, 0.6363", \
            "0.1224, 0.1353, 0.1679, 0.2405, 0.4004, 0.6625", \
            "0.1584, 0.1712, 0.2038, 0.2762, 0.4351, 0.6971", \
            "0.244, 0.2655, 0.3149, 0.3945, 0.5521, 0.8137", \
            "0.3194, 0.3436, 0.4033, 0.4956, 0.657, 0.9203" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02134, 0.03138, 0.06647, 0.1654, 0.3948, 0.779", \
            "0.02489, 0.03438, 0.06806, 0.1659, 0.3953, 0.7791", \
            "0.0357, 0.04521, 0.07506, 0.1685, 0.3964, 0.7796", \
            "0.06223, 0.07354, 0.1032, 0.1822, 0.4007, 0.7819", \
            "0.0865, 0.09896, 0.1338, 0.2066, 0.4131, 0.7889" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1104, 0.1237, 0.1557, 0.2198, 0.3536, 0.5745", \
            "0.1345, 0.1478, 0.1797, 0.2439, 0.3782, 0.5979", \
            "0.1716, 0.1848, 0.2166, 0.2807, 0.4145, 0.634", \
            "0.2496, 0.2633, 0.3101, 0.3836, 0.5184, 0.7378", \
            "0.3139, 0.3331, 0.3893, 0.4748, 0.6152, 0.8367" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02381, 0.03294, 0.0618, 0.1384, 0.3184, 0.623", \
            "0.0261, 0.03493, 0.06318, 0.1392, 0.3188, 0.623", \
            "0.03689, 0.04534, 0.07096, 0.1434, 0.3211, 0.624", \
            "0.0629, 0.07262, 0.09809, 0.16, 0.3277, 0.6275", \
            "0.0866, 0.09775, 0.1269, 0.1849, 0.3427, 0.6359" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01373, 0.01374, 0.01422, 0.01474, 0.01495, 0.0148", \
            "0.01371, 0.01358, 0.01391, 0.01443, 0.01474, 0.01484", \
            "0.01494, 0.0144, 0.01431, 0.01466, 0.01497, 0.01513", \
            "0.02333, 0.02158, 0.02031, 0.01994, 0.02002, 0.02017", \
            "0.03538, 0.03269, 0.03012, 0.02901, 0.02867, 0.02864" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02002, 0.01991, 0.02037, 0.02092, 0.02101, 0.02153", \
            "0.02004, 0.01974, 0.02012, 0.02069, 0.02101, 0.02116", \
            "0.02148, 0.02067, 0.02062, 0.02105, 0.02149, 0.02167", \
            "0.03014, 0.0282, 0.02682, 0.02656, 0.02682, 0.027", \
            "0.04226, 0.03947, 0.03664, 0.03562, 0.03557, 0.03568" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01136, 0.01138, 0.01188, 0.01236, 0.01264, 0.0125", \
            "0.0113, 0.01117, 0.01151, 0.012, 0.01241, 0.01251", \
            "0.01252, 0.01198, 0.01189, 0.01224, 0.01254, 0.0127", \
            "0.02093, 0.01917, 0.0179, 0.01753, 0.0176, 0.01775", \
            "0.03298, 0.03029, 0.02772, 0.0266, 0.02626, 0.02623" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02239, 0.02231, 0.02275, 0.0233, 0.02353, 0.02364", \
            "0.02236, 0.02206, 0.02245, 0.02302, 0.02343, 0.02358", \
            "0.02379, 0.02297, 0.02293, 0.02337, 0.02381, 0.02399", \
            "0.03244, 0.0305, 0.02912, 0.02886, 0.02913, 0.02932", \
            "0.04456, 0.04177, 0.03894, 0.03792, 0.03788, 0.038" \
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
            "0.01039, 0.01045, 0.01106, 0.01166, 0.01155, 0.01162", \
            "0.01043, 0.01019, 0.01049, 0.01107, 0.01135, 0.01145", \
            "0.0142, 0.01328, 0.01297, 0.01325, 0.01361, 0.01376", \
            "0.0326, 0.03019, 0.02823, 0.02764, 0.02763, 0.02773", \
            "0.05787, 0.05453, 0.0507, 0.04915, 0.04858, 0.04847" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02498, 0.02493, 0.02554, 0.02604, 0.0259, 0.02555", \
            "0.02516, 0.02481, 0.02519, 0.02582, 0.02627, 0.02637", \
            "0.02935, 0.0282, 0.0279, 0.02825, 0.02887, 0.02905", \
            "0.04824, 0.04568, 0.04341, 0.04293, 0.04317, 0.04333", \
            "0.07335, 0.0701, 0.06597, 0.0644, 0.06425, 0.06433" \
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
            "0.02618, 0.02616, 0.02655, 0.02696, 0.02714, 0.02736", \
            "0.02633, 0.02632, 0.02675, 0.02725, 0.02759, 0.02773", \
            "0.02802, 0.02801, 0.02844, 0.02893, 0.02913, 0.02929", \
            "0.03618, 0.03601, 0.03633, 0.03676, 0.03704, 0.0371", \
            "0.0478, 0.0472, 0.04727, 0.04758, 0.04806, 0.0482" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01783, 0.01772, 0.01814, 0.01872, 0.01896, 0.01906", \
            "0.01753, 0.01736, 0.01787, 0.01846, 0.01887, 0.01897", \
            "0.01875, 0.01857, 0.01904, 0.01955, 0.02001, 0.02012", \
            "0.02697, 0.02661, 0.02684, 0.02732, 0.02763, 0.02779", \
            "0.03964, 0.03908, 0.0391, 0.03954, 0.03992, 0.04004" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01828, 0.0183, 0.0188, 0.01931, 0.01934, 0.01949", \
            "0.01838, 0.01825, 0.01862, 0.01916, 0.01947, 0.01959", \
            "0.02111, 0.02064, 0.02071, 0.02109, 0.02137, 0.02153", \
            "0.03439, 0.0331, 0.03228, 0.0322, 0.03233, 0.03241", \
            "0.05283, 0.05087, 0.04898, 0.04836, 0.04832, 0.04833" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02141, 0.02132, 0.02184, 0.02238, 0.02243, 0.02231", \
            "0.02135, 0.02109, 0.02153, 0.02214, 0.02257, 0.02267", \
            "0.02405, 0.02339, 0.02347, 0.0239, 0.02444, 0.02458", \
            "0.0376, 0.03615, 0.03512, 0.03513, 0.0354, 0.03556", \
            "0.0565, 0.05459, 0.05253, 0.05197, 0.05208, 0.05218" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003221;
      rise_capacitance : 0.003254;
      rise_capacitance_range (0.002917, 0.003586);
      fall_capacitance : 0.003188;
      fall_capacitance_range (0.002852, 0.003523);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002242");
        }
        fall_power (scalar) {
          values ("0.002274");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003193;
      rise_capacitance : 0.003225;
      rise_capacitance_range (0.002834, 0.003611);
      fall_capacitance : 0.00316;
      fall_capacitance_range (0.002769, 0.003551);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002687");
        }
        fall_power (scalar) {
          values ("0.002711");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006613;
      rise_capacitance : 0.006576;
      rise_capacitance_range (0.005212, 0.007944);
      fall_capacitance : 0.00665;
      fall_capacitance_range (0.00539, 0.007939);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001224");
        }
        fall_power (scalar) {
          values ("0.0105");
        }
      }
    }
  }
}
