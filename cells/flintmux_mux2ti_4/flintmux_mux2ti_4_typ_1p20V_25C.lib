/* flintmux_mux2ti_4_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_4_typ_1p20V_25C) {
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
  operating_conditions (flintmux_mux2ti_4_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_mux2ti_4_typ_1p20V_25C;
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
    area : 21.7728;
    cell_leakage_power : 354.2;
    leakage_power () {
      value : 417.5;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 429.7;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 413.3;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 307;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 315.8;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 425.6;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 266.6;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 257.8;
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
            "0.1506, 0.1738, 0.2288, 0.3443, 0.5932", \
            "0.1788, 0.2021, 0.2573, 0.3733, 0.6227", \
            "0.2596, 0.2833, 0.3386, 0.4547, 0.7039", \
            "0.4625, 0.4931, 0.5602, 0.681, 0.9297", \
            "0.626, 0.6617, 0.7425, 0.8723, 1.121" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04285, 0.05883, 0.1126, 0.2646, 0.6212", \
            "0.04296, 0.05884, 0.113, 0.2647, 0.6212", \
            "0.04599, 0.06112, 0.1139, 0.2649, 0.6213", \
            "0.077, 0.0924, 0.139, 0.2766, 0.6244", \
            "0.1102, 0.1263, 0.1727, 0.2964, 0.6321" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.2066, 0.2353, 0.2935, 0.3991, 0.6033", \
            "0.2354, 0.2613, 0.3198, 0.4259, 0.6306", \
            "0.3086, 0.3344, 0.3928, 0.4991, 0.7038", \
            "0.5084, 0.5389, 0.6067, 0.72, 0.9271", \
            "0.6707, 0.7052, 0.7836, 0.9066, 1.118" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.05782, 0.07286, 0.117, 0.2271, 0.4844", \
            "0.05786, 0.07294, 0.1172, 0.2274, 0.4847", \
            "0.05854, 0.07348, 0.1176, 0.2279, 0.4847", \
            "0.08786, 0.1018, 0.1425, 0.2445, 0.492", \
            "0.12, 0.1337, 0.174, 0.2689, 0.5059" \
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
            "0.1479, 0.1709, 0.2257, 0.3412, 0.5899", \
            "0.1772, 0.2003, 0.2552, 0.3711, 0.6204", \
            "0.2591, 0.2826, 0.3377, 0.4536, 0.7029", \
            "0.4626, 0.4932, 0.5602, 0.6809, 0.9297", \
            "0.6261, 0.6619, 0.7427, 0.8724, 1.121" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04237, 0.05826, 0.1122, 0.2644, 0.6212", \
            "0.04246, 0.05828, 0.1125, 0.2646, 0.6212", \
            "0.04571, 0.06081, 0.1135, 0.2649, 0.6213", \
            "0.07694, 0.09222, 0.1387, 0.2766, 0.6245", \
            "0.1102, 0.1262, 0.1726, 0.2963, 0.6322" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.2104, 0.2389, 0.2972, 0.4028, 0.6071", \
            "0.2381, 0.2641, 0.3227, 0.4289, 0.6335", \
            "0.3105, 0.3364, 0.395, 0.5013, 0.706", \
            "0.5096, 0.5401, 0.608, 0.7214, 0.9286", \
            "0.6717, 0.7061, 0.7845, 0.9076, 1.119" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.05788, 0.07299, 0.1171, 0.2273, 0.4845", \
            "0.05791, 0.07305, 0.1174, 0.2278, 0.4847", \
            "0.05863, 0.07361, 0.1177, 0.2279, 0.4847", \
            "0.0878, 0.1018, 0.1426, 0.2446, 0.4924", \
            "0.1199, 0.1337, 0.174, 0.269, 0.5062" \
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
            "0.1289, 0.1519, 0.2068, 0.3224, 0.5714", \
            "0.1588, 0.1818, 0.2367, 0.3526, 0.6017", \
            "0.2468, 0.271, 0.3263, 0.442, 0.6912", \
            "0.438, 0.4718, 0.5451, 0.6663, 0.9138", \
            "0.5815, 0.6206, 0.7115, 0.847, 1.093" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04237, 0.05827, 0.1122, 0.2644, 0.6212", \
            "0.04243, 0.05833, 0.1125, 0.2645, 0.6214", \
            "0.05021, 0.06414, 0.1147, 0.2653, 0.6215", \
            "0.09745, 0.1126, 0.1543, 0.2818, 0.6259", \
            "0.1407, 0.1569, 0.2024, 0.3109, 0.635" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.178, 0.2052, 0.2638, 0.3693, 0.5734", \
            "0.2055, 0.2314, 0.2899, 0.3956, 0.5998", \
            "0.2913, 0.3169, 0.3752, 0.4813, 0.6857", \
            "0.4992, 0.5321, 0.6048, 0.7192, 0.9255", \
            "0.6551, 0.6925, 0.7797, 0.9082, 1.118" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.05782, 0.07283, 0.1169, 0.2271, 0.4844", \
            "0.05784, 0.07286, 0.1171, 0.2274, 0.4846", \
            "0.06057, 0.07472, 0.1181, 0.2279, 0.4845", \
            "0.1122, 0.1247, 0.1597, 0.2524, 0.4953", \
            "0.1578, 0.1705, 0.2073, 0.2877, 0.5119" \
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
            "0.153, 0.1983, 0.2533, 0.3688, 0.6179", \
            "0.2088, 0.2321, 0.2872, 0.4026, 0.6519", \
            "0.2721, 0.2953, 0.3506, 0.4668, 0.7163", \
            "0.3873, 0.4108, 0.4661, 0.5823, 0.8314", \
            "0.4747, 0.4989, 0.5551, 0.6715, 0.921" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04287, 0.05881, 0.1126, 0.2646, 0.6212", \
            "0.04292, 0.05881, 0.1128, 0.265, 0.6214", \
            "0.04278, 0.05884, 0.113, 0.265, 0.6212", \
            "0.04404, 0.05988, 0.1133, 0.2645, 0.6206", \
            "0.04756, 0.06306, 0.1152, 0.2656, 0.6214" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.2281, 0.254, 0.3125, 0.4179, 0.6218", \
            "0.261, 0.2869, 0.3454, 0.4505, 0.6558", \
            "0.3173, 0.3433, 0.4019, 0.5083, 0.713", \
            "0.4301, 0.456, 0.5144, 0.6204, 0.8244", \
            "0.5209, 0.5469, 0.6057, 0.712, 0.9166" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.05788, 0.07298, 0.1171, 0.2273, 0.4844", \
            "0.05793, 0.07303, 0.1173, 0.2274, 0.4845", \
            "0.05779, 0.07291, 0.1173, 0.2273, 0.4845", \
            "0.05769, 0.07283, 0.1171, 0.2268, 0.4831", \
            "0.05913, 0.07425, 0.1183, 0.2282, 0.4843" \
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
            "0.153, 0.1983, 0.2533, 0.3688, 0.6179", \
            "0.2088, 0.2321, 0.2872, 0.4026, 0.6519", \
            "0.2721, 0.2953, 0.3506, 0.4668, 0.7163", \
            "0.438, 0.4718, 0.5451, 0.6663, 0.9138", \
            "0.5815, 0.6206, 0.7115, 0.847, 1.093" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04287, 0.05881, 0.1126, 0.2646, 0.6212", \
            "0.04292, 0.05881, 0.1128, 0.265, 0.6214", \
            "0.05021, 0.06414, 0.1147, 0.2653, 0.6215", \
            "0.09745, 0.1126, 0.1543, 0.2818, 0.6259", \
            "0.1407, 0.1569, 0.2024, 0.3109, 0.635" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.2281, 0.254, 0.3125, 0.4179, 0.6218", \
            "0.261, 0.2869, 0.3454, 0.4505, 0.6558", \
            "0.3173, 0.3433, 0.4019, 0.5083, 0.713", \
            "0.4992, 0.5321, 0.6048, 0.7192, 0.9255", \
            "0.6551, 0.6925, 0.7797, 0.9082, 1.118" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.05788, 0.07298, 0.1171, 0.2273, 0.4844", \
            "0.05793, 0.07303, 0.1173, 0.2274, 0.4846", \
            "0.06057, 0.07472, 0.1181, 0.2279, 0.4845", \
            "0.1122, 0.1247, 0.1597, 0.2524, 0.4953", \
            "0.1578, 0.1705, 0.2073, 0.2877, 0.5119" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01911, 0.02036, 0.02101, 0.02182, 0.02226", \
            "0.02034, 0.02023, 0.02088, 0.0218, 0.02198", \
            "0.02061, 0.02028, 0.02062, 0.02131, 0.02181", \
            "0.02464, 0.02277, 0.02194, 0.02205, 0.02249", \
            "0.0311, 0.02762, 0.02536, 0.02475, 0.02485" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01618, 0.02493, 0.0252, 0.02606, 0.02635", \
            "0.02553, 0.02468, 0.02509, 0.02591, 0.02622", \
            "0.02583, 0.02478, 0.02491, 0.02564, 0.02619", \
            "0.0303, 0.02772, 0.02639, 0.02652, 0.02703", \
            "0.03689, 0.03296, 0.0299, 0.02926, 0.02946" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01736, 0.01833, 0.01901, 0.0198, 0.0202", \
            "0.01825, 0.01816, 0.01883, 0.01978, 0.01988", \
            "0.01849, 0.01817, 0.01852, 0.01922, 0.01971", \
            "0.02251, 0.02065, 0.01982, 0.01993, 0.02036", \
            "0.02897, 0.0255, 0.02323, 0.02262, 0.02272" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01722, 0.02699, 0.02731, 0.02812, 0.02828", \
            "0.02759, 0.02676, 0.02718, 0.028, 0.02829", \
            "0.02786, 0.02683, 0.02694, 0.02767, 0.02823", \
            "0.0323, 0.02974, 0.0284, 0.02855, 0.02906", \
            "0.0389, 0.03496, 0.03191, 0.03127, 0.0315" \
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
            "0.01721, 0.01782, 0.01862, 0.01938, 0.01974", \
            "0.01729, 0.01722, 0.018, 0.01881, 0.01906", \
            "0.0184, 0.01784, 0.01801, 0.0187, 0.01915", \
            "0.02752, 0.02467, 0.02305, 0.02283, 0.02315", \
            "0.03993, 0.03532, 0.03158, 0.03041, 0.03027" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02411, 0.02965, 0.03018, 0.03084, 0.02984", \
            "0.02992, 0.02916, 0.02966, 0.03043, 0.03061", \
            "0.03106, 0.02987, 0.02981, 0.03053, 0.03093", \
            "0.04138, 0.03776, 0.03524, 0.03492, 0.03524", \
            "0.05426, 0.04918, 0.04403, 0.04254, 0.0424" \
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
            "0.02186, 0.0306, 0.03119, 0.03191, 0.03143", \
            "0.03055, 0.03057, 0.0312, 0.03187, 0.03308", \
            "0.03121, 0.03113, 0.03177, 0.03252, 0.03286", \
            "0.03401, 0.03383, 0.03434, 0.03512, 0.03563", \
            "0.03827, 0.03789, 0.03823, 0.03895, 0.03949" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01238, 0.02341, 0.02367, 0.02445, 0.02486", \
            "0.02382, 0.02298, 0.02338, 0.02415, 0.02459", \
            "0.02408, 0.02317, 0.02357, 0.02442, 0.02481", \
            "0.02647, 0.02553, 0.02584, 0.02666, 0.02719", \
            "0.03068, 0.02962, 0.02977, 0.03053, 0.03112" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01954, 0.02421, 0.02491, 0.02565, 0.02558", \
            "0.02392, 0.0239, 0.0246, 0.02534, 0.02607", \
            "0.02481, 0.02449, 0.02489, 0.02561, 0.026", \
            "0.03076, 0.02925, 0.02869, 0.02897, 0.02939", \
            "0.0391, 0.03661, 0.0349, 0.03468, 0.03488" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01824, 0.02653, 0.02693, 0.02764, 0.02735", \
            "0.02687, 0.02607, 0.02652, 0.02729, 0.0276", \
            "0.02757, 0.02652, 0.02669, 0.02747, 0.02787", \
            "0.03392, 0.03165, 0.03054, 0.03079, 0.03121", \
            "0.04247, 0.0394, 0.0369, 0.03654, 0.03676" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003369;
      rise_capacitance : 0.003405;
      rise_capacitance_range (0.003075, 0.003729);
      fall_capacitance : 0.003333;
      fall_capacitance_range (0.003005, 0.00366);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001711");
        }
        fall_power (scalar) {
          values ("0.001736");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003244;
      rise_capacitance : 0.00328;
      rise_capacitance_range (0.002902, 0.003652);
      fall_capacitance : 0.003208;
      fall_capacitance_range (0.002832, 0.003583);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002271");
        }
        fall_power (scalar) {
          values ("0.002286");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007027;
      rise_capacitance : 0.006994;
      rise_capacitance_range (0.005617, 0.008363);
      fall_capacitance : 0.00706;
      fall_capacitance_range (0.005795, 0.008363);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001056");
        }
        fall_power (scalar) {
          values ("0.008826");
        }
      }
    }
  }
}
