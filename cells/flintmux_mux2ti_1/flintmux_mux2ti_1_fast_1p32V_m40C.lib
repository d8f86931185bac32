/* flintmux_mux2ti_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_1_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_mux2ti_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_mux2ti_1_fast_1p32V_m40C;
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
  cell (flintmux_mux2ti_1) {
    area : 14.5152;
    cell_footprint : "mux2ti";
    cell_leakage_power : 284.5;
    leakage_power () {
      value : 381;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 347.4;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 330.9;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 202.5;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 330.4;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 297.3;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 257.1;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 129.2;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06617, 0.07695, 0.1069, 0.1781, 0.3355, 0.5983", \
            "0.08948, 0.1003, 0.1302, 0.2014, 0.3588, 0.6209", \
            "0.1358, 0.1485, 0.1805, 0.2524, 0.4105, 0.6726", \
            "0.23, 0.2478, 0.2886, 0.3642, 0.523, 0.7853", \
            "0.3058, 0.3271, 0.3769, 0.4601, 0.6228, 0.8875" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01733, 0.02678, 0.06254, 0.1631, 0.3934, 0.7775", \
            "0.01777, 0.02715, 0.06273, 0.1633, 0.3937, 0.7776", \
            "0.02375, 0.03292, 0.06626, 0.1645, 0.3941, 0.7775", \
            "0.04053, 0.0515, 0.08207, 0.172, 0.3972, 0.7795", \
            "0.05565, 0.06842, 0.1015, 0.1856, 0.4061, 0.7853" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0742, 0.08532, 0.1134, 0.1747, 0.3068, 0.5268", \
            "0.09589, 0.1068, 0.1351, 0.1966, 0.3289, 0.5484", \
            "0.1373, 0.15, 0.1808, 0.2437, 0.3769, 0.5964", \
            "0.2157, 0.2327, 0.2716, 0.3402, 0.475, 0.695", \
            "0.2701, 0.2902, 0.3372, 0.414, 0.5544, 0.7778" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01804, 0.02637, 0.05487, 0.133, 0.3147, 0.6198", \
            "0.01836, 0.02669, 0.05514, 0.1332, 0.3152, 0.6199", \
            "0.0242, 0.03254, 0.05968, 0.1355, 0.3159, 0.62", \
            "0.04003, 0.04962, 0.07595, 0.1457, 0.3209, 0.6228", \
            "0.05473, 0.06568, 0.09424, 0.1614, 0.3329, 0.6309" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06475, 0.07547, 0.1054, 0.1765, 0.3337, 0.5964", \
            "0.08897, 0.09969, 0.1296, 0.2007, 0.3581, 0.6202", \
            "0.1358, 0.1485, 0.1804, 0.2523, 0.4105, 0.6725", \
            "0.2301, 0.248, 0.2888, 0.3644, 0.5231, 0.7855", \
            "0.3058, 0.3272, 0.3771, 0.4602, 0.623, 0.8877" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01714, 0.02657, 0.06238, 0.1631, 0.3934, 0.7775", \
            "0.01765, 0.02696, 0.06261, 0.1633, 0.3937, 0.7776", \
            "0.02377, 0.03294, 0.0662, 0.1645, 0.3941, 0.7775", \
            "0.04062, 0.0516, 0.08205, 0.172, 0.3972, 0.7797", \
            "0.05577, 0.06852, 0.1016, 0.1855, 0.4061, 0.7854" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.07635, 0.08748, 0.1157, 0.177, 0.3085, 0.5291", \
            "0.09722, 0.1082, 0.1365, 0.1981, 0.3303, 0.5498", \
            "0.138, 0.1507, 0.1815, 0.2445, 0.3778, 0.5973", \
            "0.216, 0.233, 0.2719, 0.3405, 0.4755, 0.6955", \
            "0.2704, 0.2905, 0.3373, 0.4142, 0.5546, 0.7781" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01808, 0.02642, 0.05495, 0.133, 0.3148, 0.6199", \
            "0.01838, 0.02672, 0.05514, 0.1332, 0.3152, 0.6199", \
            "0.02415, 0.03255, 0.05978, 0.1358, 0.316, 0.62", \
            "0.03997, 0.04955, 0.07588, 0.1459, 0.3211, 0.6231", \
            "0.05467, 0.06563, 0.09417, 0.1617, 0.333, 0.6311" \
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
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05025, 0.06103, 0.09089, 0.1618, 0.3193, 0.5818", \
            "0.07585, 0.08699, 0.117, 0.1882, 0.3458, 0.6077", \
            "0.1169, 0.131, 0.164, 0.236, 0.3944, 0.6563", \
            "0.1939, 0.2136, 0.2594, 0.3368, 0.4956, 0.7578", \
            "0.2525, 0.2754, 0.3318, 0.4214, 0.5854, 0.8512" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01649, 0.0261, 0.06221, 0.1631, 0.3933, 0.7775", \
            "0.01874, 0.02776, 0.06275, 0.1633, 0.3935, 0.7777", \
            "0.02781, 0.03706, 0.0682, 0.1655, 0.3941, 0.7777", \
            "0.04842, 0.06098, 0.09201, 0.1764, 0.3987, 0.7805", \
            "0.06808, 0.08197, 0.119, 0.1977, 0.4118, 0.7888" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05715, 0.06797, 0.09575, 0.1565, 0.288, 0.508", \
            "0.08191, 0.09287, 0.1209, 0.182, 0.3141, 0.5334", \
            "0.1206, 0.134, 0.1652, 0.2283, 0.3619, 0.581", \
            "0.1895, 0.2078, 0.2498, 0.3192, 0.4538, 0.6737", \
            "0.2377, 0.2593, 0.3109, 0.3919, 0.5329, 0.7569" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01699, 0.02538, 0.05418, 0.1326, 0.3145, 0.6197", \
            "0.0188, 0.02677, 0.05476, 0.1329, 0.3147, 0.6195", \
            "0.02728, 0.0354, 0.06131, 0.137, 0.3164, 0.6197", \
            "0.04756, 0.05793, 0.08363, 0.1494, 0.3223, 0.6244", \
            "0.06702, 0.07888, 0.109, 0.1714, 0.3375, 0.634" \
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
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08036, 0.09112, 0.1209, 0.192, 0.3496, 0.6122", \
            "0.107, 0.1178, 0.1477, 0.2193, 0.3765, 0.6385", \
            "0.1444, 0.1551, 0.185, 0.2562, 0.415, 0.677", \
            "0.2072, 0.2187, 0.2493, 0.3212, 0.4801, 0.7419", \
            "0.2458, 0.2585, 0.2903, 0.3632, 0.5223, 0.7841" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01736, 0.02681, 0.06258, 0.1631, 0.3933, 0.7775", \
            "0.01739, 0.02689, 0.06262, 0.1632, 0.3935, 0.7775", \
            "0.01745, 0.02694, 0.06249, 0.1629, 0.3937, 0.7777", \
            "0.02043, 0.02943, 0.06411, 0.164, 0.3936, 0.777", \
            "0.02431, 0.03321, 0.06647, 0.166, 0.3943, 0.7772" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08951, 0.1005, 0.1287, 0.1898, 0.3219, 0.5413", \
            "0.1142, 0.1251, 0.1534, 0.2151, 0.3469, 0.5663", \
            "0.1539, 0.1647, 0.1928, 0.2539, 0.3873, 0.6068", \
            "0.2349, 0.2463, 0.2752, 0.3374, 0.471, 0.6902", \
            "0.2986, 0.311, 0.3411, 0.4049, 0.5406, 0.7602" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01808, 0.02643, 0.05498, 0.1331, 0.3148, 0.6198", \
            "0.01807, 0.0265, 0.05498, 0.1331, 0.3151, 0.6197", \
            "0.01787, 0.02627, 0.05476, 0.1327, 0.3148, 0.62", \
            "0.02034, 0.02856, 0.05656, 0.1343, 0.3154, 0.6191", \
            "0.024, 0.03205, 0.05932, 0.1376, 0.3186, 0.6204" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08036, 0.09112, 0.1209, 0.192, 0.3496, 0.6122", \
            "0.107, 0.1178, 0.1477, 0.2193, 0.3765, 0.6385", \
            "0.1444, 0.1551, 0.185, 0.2562, 0.415, 0.677", \
            "0.2072, 0.2187, 0.2594, 0.3368, 0.4956, 0.7578", \
            "0.2525, 0.2754, 0.3318, 0.4214, 0.5854, 0.8512" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01736, 0.02681, 0.06258, 0.1631, 0.3933, 0.7775", \
            "0.01874, 0.02776, 0.06275, 0.1633, 0.3935, 0.7777", \
            "0.02781, 0.03706, 0.0682, 0.1655, 0.3941, 0.7777", \
            "0.04842, 0.06098, 0.09201, 0.1764, 0.3987, 0.7805", \
            "0.06808, 0.08197, 0.119, 0.1977, 0.4118, 0.7888" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08951, 0.1005, 0.1287, 0.1898, 0.3219, 0.5413", \
            "0.1142, 0.1251, 0.1534, 0.2151, 0.3469, 0.5663", \
            "0.1539, 0.1647, 0.1928, 0.2539, 0.3873, 0.6068", \
            "0.2349, 0.2463, 0.2752, 0.3374, 0.471, 0.6902", \
            "0.2986, 0.311, 0.3411, 0.4049, 0.5406, 0.7602" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01808, 0.02643, 0.05498, 0.1331, 0.3148, 0.6198", \
            "0.0188, 0.02677, 0.05498, 0.1331, 0.3151, 0.6197", \
            "0.02728, 0.0354, 0.06131, 0.137, 0.3164, 0.62", \
            "0.04756, 0.05793, 0.08363, 0.1494, 0.3223, 0.6244", \
            "0.06702, 0.07888, 0.109, 0.1714, 0.3375, 0.634" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.008062, 0.008215, 0.008527, 0.008731, 0.008894, 0.008959", \
            "0.007898, 0.007983, 0.008259, 0.008454, 0.008526, 0.008573", \
            "0.008793, 0.008717, 0.008801, 0.009025, 0.009089, 0.009169", \
            "0.01615, 0.01566, 0.01529, 0.01521, 0.01533, 0.01542", \
            "0.02702, 0.02617, 0.02534, 0.02495, 0.02487, 0.0249" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01435, 0.01458, 0.0149, 0.0151, 0.01522, 0.01496", \
            "0.01424, 0.01434, 0.01468, 0.01494, 0.01503, 0.01497", \
            "0.01531, 0.01523, 0.01537, 0.01565, 0.01575, 0.01574", \
            "0.02287, 0.02233, 0.022, 0.02203, 0.02219, 0.02228", \
            "0.03375, 0.03284, 0.03201, 0.03175, 0.03178, 0.03187" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.005692, 0.005853, 0.006177, 0.0064, 0.006517, 0.006503", \
            "0.005483, 0.005571, 0.005855, 0.006072, 0.006093, 0.006138", \
            "0.006373, 0.006297, 0.00638, 0.006608, 0.006702, 0.006779", \
            "0.01374, 0.01325, 0.01287, 0.0128, 0.01291, 0.013", \
            "0.02462, 0.02376, 0.02293, 0.02254, 0.02245, 0.02248" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01669, 0.01694, 0.01725, 0.01748, 0.01757, 0.01736", \
            "0.01653, 0.01664, 0.01698, 0.01726, 0.01725, 0.01722", \
            "0.01758, 0.0175, 0.01766, 0.01795, 0.01807, 0.01807", \
            "0.02511, 0.02457, 0.02426, 0.02431, 0.02448, 0.0246", \
            "0.03599, 0.03508, 0.03426, 0.03402, 0.03407, 0.03417" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.004527, 0.004781, 0.00516, 0.005234, 0.005495, 0.005709", \
            "0.004424, 0.004524, 0.00482, 0.005159, 0.005229, 0.005268", \
            "0.007677, 0.007555, 0.007629, 0.007872, 0.00816, 0.008236", \
            "0.02496, 0.02428, 0.0238, 0.02371, 0.02383, 0.02392", \
            "0.04944, 0.04831, 0.04718, 0.04671, 0.04661, 0.04663" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01931, 0.01956, 0.01995, 0.02003, 0.01999, 0.01964", \
            "0.0195, 0.01961, 0.01993, 0.02031, 0.02027, 0.02022", \
            "0.02302, 0.02288, 0.023, 0.02323, 0.02357, 0.02355", \
            "0.04053, 0.03979, 0.0393, 0.03929, 0.0394, 0.03948", \
            "0.06506, 0.06388, 0.06267, 0.06229, 0.06226, 0.06232" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02065, 0.02078, 0.02102, 0.02112, 0.02134, 0.02138", \
            "0.02085, 0.02097, 0.02126, 0.02141, 0.02134, 0.02138", \
            "0.02255, 0.02266, 0.02295, 0.02317, 0.02322, 0.02325", \
            "0.0311, 0.03114, 0.0314, 0.03166, 0.03195, 0.03198", \
            "0.04346, 0.04339, 0.04351, 0.04377, 0.04388, 0.04417" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01235, 0.01256, 0.01284, 0.01306, 0.01319, 0.0133", \
            "0.01198, 0.01213, 0.01249, 0.01264, 0.0124, 0.01245", \
            "0.01328, 0.01341, 0.01376, 0.01401, 0.01414, 0.01419", \
            "0.0222, 0.02222, 0.02244, 0.02276, 0.02285, 0.02295", \
            "0.03558, 0.0355, 0.03567, 0.03596, 0.03612, 0.03621" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01259, 0.01278, 0.01309, 0.01318, 0.01342, 0.01355", \
            "0.01264, 0.01275, 0.01304, 0.01329, 0.01329, 0.01333", \
            "0.01511, 0.01511, 0.01529, 0.01552, 0.01569, 0.01574", \
            "0.02803, 0.02771, 0.0276, 0.02768, 0.02789, 0.02795", \
            "0.04645, 0.04585, 0.04534, 0.04524, 0.04525, 0.0454" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01583, 0.01606, 0.01639, 0.01654, 0.01659, 0.01647", \
            "0.01574, 0.01587, 0.01621, 0.01648, 0.01633, 0.01634", \
            "0.01815, 0.01814, 0.01838, 0.01862, 0.01886, 0.01887", \
            "0.03137, 0.031, 0.03087, 0.03103, 0.03113, 0.03122", \
            "0.05032, 0.04969, 0.04917, 0.04913, 0.04919, 0.04927" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003219;
      rise_capacitance : 0.003249;
      rise_capacitance_range (0.002918, 0.003577);
      fall_capacitance : 0.003188;
      fall_capacitance_range (0.002854, 0.003522);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002244");
        }
        fall_power (scalar) {
          values ("0.002272");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003191;
      rise_capacitance : 0.003222;
      rise_capacitance_range (0.002834, 0.003605);
      fall_capacitance : 0.003161;
      fall_capacitance_range (0.00277, 0.00355);
      internal_power () {
        rise_power (scalar) {
          values ("-0.00269");
        }
        fall_power (scalar) {
          values ("0.002709");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006622;
      rise_capacitance : 0.006589;
      rise_capacitance_range (0.005213, 0.007957);
      fall_capacitance : 0.006655;
      fall_capacitance_range (0.005388, 0.007957);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001222");
        }
        fall_power (scalar) {
          values ("0.01049");
        }
      }
    }
  }
}
