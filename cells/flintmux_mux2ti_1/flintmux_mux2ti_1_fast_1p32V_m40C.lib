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
            "0.06923, 0.08005, 0.11, 0.1812, 0.3394, 0.6031", \
            "0.1002, 0.1116, 0.1422, 0.2139, 0.3722, 0.6341", \
            "0.1527, 0.1669, 0.2012, 0.2737, 0.4316, 0.6938", \
            "0.2845, 0.306, 0.3568, 0.4426, 0.6058, 0.8689", \
            "0.4084, 0.435, 0.5009, 0.6088, 0.7879, 1.061" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01744, 0.02689, 0.0626, 0.1632, 0.3934, 0.7776", \
            "0.01942, 0.0288, 0.06382, 0.1636, 0.3936, 0.7777", \
            "0.02792, 0.03761, 0.06979, 0.1659, 0.3947, 0.7781", \
            "0.05346, 0.06672, 0.1018, 0.1876, 0.4049, 0.7826", \
            "0.07962, 0.09569, 0.1395, 0.2269, 0.4349, 0.8031" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.07665, 0.08783, 0.1159, 0.1773, 0.3096, 0.5313", \
            "0.1038, 0.1153, 0.1445, 0.2065, 0.3401, 0.5596", \
            "0.1529, 0.1668, 0.1997, 0.2638, 0.3971, 0.6168", \
            "0.2645, 0.2849, 0.3331, 0.4129, 0.5549, 0.7773", \
            "0.3516, 0.3772, 0.4396, 0.5414, 0.7041, 0.9411" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01811, 0.02645, 0.05492, 0.133, 0.3148, 0.6198", \
            "0.01989, 0.02825, 0.05639, 0.1339, 0.3154, 0.6199", \
            "0.02785, 0.03659, 0.06338, 0.1376, 0.3167, 0.6206", \
            "0.05319, 0.06473, 0.09514, 0.1645, 0.3331, 0.6285", \
            "0.07983, 0.09393, 0.1319, 0.2065, 0.3722, 0.6591" \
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
            "0.06807, 0.07883, 0.1087, 0.1799, 0.3379, 0.6016", \
            "0.1008, 0.1123, 0.143, 0.2145, 0.3726, 0.6346", \
            "0.1567, 0.1714, 0.2065, 0.2793, 0.4373, 0.6995", \
            "0.3008, 0.3235, 0.3777, 0.468, 0.6336, 0.8974", \
            "0.4409, 0.4692, 0.5404, 0.658, 0.8446, 1.121" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01728, 0.02672, 0.06247, 0.1631, 0.3933, 0.7776", \
            "0.01962, 0.02901, 0.06391, 0.1636, 0.3936, 0.7777", \
            "0.02906, 0.03895, 0.07096, 0.1664, 0.3949, 0.7782", \
            "0.05742, 0.07155, 0.1087, 0.1941, 0.4083, 0.7839", \
            "0.08685, 0.1042, 0.1517, 0.2429, 0.4467, 0.8094" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.07873, 0.08993, 0.1181, 0.1795, 0.3121, 0.5335", \
            "0.1055, 0.1171, 0.1464, 0.2085, 0.3421, 0.5617", \
            "0.1571, 0.1713, 0.2048, 0.2694, 0.4029, 0.6226", \
            "0.28, 0.3016, 0.3527, 0.4369, 0.5819, 0.8055", \
            "0.3775, 0.4048, 0.4723, 0.583, 0.7546, 0.9963" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01817, 0.02652, 0.05504, 0.1331, 0.3148, 0.6198", \
            "0.02006, 0.02846, 0.0566, 0.1341, 0.3155, 0.62", \
            "0.02871, 0.03759, 0.06446, 0.1385, 0.317, 0.6207", \
            "0.05709, 0.06932, 0.1015, 0.1715, 0.3381, 0.6308", \
            "0.08729, 0.1026, 0.1437, 0.2222, 0.3861, 0.6687" \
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
            "0.05589, 0.06675, 0.09675, 0.1678, 0.3254, 0.588", \
            "0.0948, 0.1076, 0.1393, 0.2109, 0.3688, 0.6307", \
            "0.1749, 0.1942, 0.2362, 0.3099, 0.4673, 0.7293", \
            "0.3609, 0.3905, 0.4659, 0.5829, 0.7546, 1.018", \
            "0.4814, 0.5175, 0.6149, 0.7793, 1.006, 1.291" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0172, 0.02661, 0.06243, 0.1631, 0.3933, 0.7775", \
            "0.02441, 0.03286, 0.06553, 0.1642, 0.3936, 0.7777", \
            "0.04459, 0.05564, 0.08255, 0.1695, 0.3955, 0.7785", \
            "0.1015, 0.1191, 0.1656, 0.2394, 0.4249, 0.7884", \
            "0.1615, 0.1823, 0.2444, 0.3487, 0.5192, 0.8424" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06144, 0.07231, 0.1003, 0.1612, 0.2933, 0.5133", \
            "0.0977, 0.1099, 0.1397, 0.2016, 0.3342, 0.5534", \
            "0.1778, 0.1952, 0.2331, 0.2987, 0.4303, 0.65", \
            "0.3248, 0.3524, 0.4196, 0.5203, 0.6692, 0.8921", \
            "0.3763, 0.4105, 0.4996, 0.6433, 0.8359, 1.081" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01741, 0.02575, 0.05441, 0.1327, 0.3145, 0.6197", \
            "0.02317, 0.031, 0.05801, 0.1344, 0.3153, 0.6196", \
            "0.04191, 0.05076, 0.07345, 0.1417, 0.3186, 0.6213", \
            "0.09817, 0.1123, 0.1463, 0.2028, 0.349, 0.6339", \
            "0.1582, 0.176, 0.2244, 0.2995, 0.4309, 0.6873" \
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
            "0.08361, 0.09439, 0.1242, 0.1953, 0.3539, 0.6178", \
            "0.1163, 0.1271, 0.157, 0.2282, 0.3872, 0.6493", \
            "0.1652, 0.1759, 0.2058, 0.2771, 0.4352, 0.6972", \
            "0.2376, 0.2488, 0.2789, 0.3501, 0.5072, 0.769", \
            "0.2339, 0.2455, 0.276, 0.3475, 0.5049, 0.7668" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01744, 0.02688, 0.0626, 0.1631, 0.3933, 0.7776", \
            "0.0173, 0.02689, 0.06275, 0.1632, 0.3937, 0.7776", \
            "0.01755, 0.02698, 0.06262, 0.1631, 0.3933, 0.7775", \
            "0.01963, 0.02866, 0.06342, 0.1633, 0.3934, 0.7771", \
            "0.02139, 0.03015, 0.06426, 0.1639, 0.3937, 0.7774" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09272, 0.1037, 0.1319, 0.1933, 0.3263, 0.5469", \
            "0.1215, 0.1323, 0.1605, 0.222, 0.3552, 0.5745", \
            "0.1728, 0.1836, 0.2117, 0.2728, 0.4056, 0.625", \
            "0.2906, 0.3018, 0.3304, 0.3916, 0.5229, 0.7422", \
            "0.3748, 0.3864, 0.4155, 0.4774, 0.6095, 0.829" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01818, 0.0265, 0.05501, 0.1331, 0.3148, 0.6199", \
            "0.01794, 0.02641, 0.05503, 0.1334, 0.3153, 0.6197", \
            "0.01792, 0.02629, 0.05482, 0.1331, 0.3151, 0.6199", \
            "0.02001, 0.02814, 0.05598, 0.1334, 0.3146, 0.6192", \
            "0.02189, 0.02981, 0.05715, 0.1343, 0.3158, 0.6198" \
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
            "0.08361, 0.09439, 0.1242, 0.1953, 0.3539, 0.6178", \
            "0.1163, 0.1271, 0.157, 0.2282, 0.3872, 0.6493", \
            "0.1749, 0.1942, 0.2362, 0.3099, 0.4673, 0.7293", \
            "0.3609, 0.3905, 0.4659, 0.5829, 0.7546, 1.018", \
            "0.4814, 0.5175, 0.6149, 0.7793, 1.006, 1.291" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01744, 0.02688, 0.0626, 0.1631, 0.3933, 0.7776", \
            "0.02441, 0.03286, 0.06553, 0.1642, 0.3937, 0.7777", \
            "0.04459, 0.05564, 0.08255, 0.1695, 0.3955, 0.7785", \
            "0.1015, 0.1191, 0.1656, 0.2394, 0.4249, 0.7884", \
            "0.1615, 0.1823, 0.2444, 0.3487, 0.5192, 0.8424" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09272, 0.1037, 0.1319, 0.1933, 0.3263, 0.5469", \
            "0.1215, 0.1323, 0.1605, 0.222, 0.3552, 0.5745", \
            "0.1778, 0.1952, 0.2331, 0.2987, 0.4303, 0.65", \
            "0.3248, 0.3524, 0.4196, 0.5203, 0.6692, 0.8921", \
            "0.3763, 0.4105, 0.4996, 0.6433, 0.8359, 1.081" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01818, 0.0265, 0.05501, 0.1331, 0.3148, 0.6199", \
            "0.02317, 0.031, 0.05801, 0.1344, 0.3153, 0.6197", \
            "0.04191, 0.05076, 0.07345, 0.1417, 0.3186, 0.6213", \
            "0.09817, 0.1123, 0.1463, 0.2028, 0.349, 0.6339", \
            "0.1582, 0.176, 0.2244, 0.2995, 0.4309, 0.6873" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0081, 0.008236, 0.008553, 0.008829, 0.0089, 0.008852", \
            "0.007979, 0.008025, 0.008267, 0.008565, 0.008878, 0.008931", \
            "0.009522, 0.009362, 0.009351, 0.009532, 0.009694, 0.009782", \
            "0.02156, 0.02081, 0.02012, 0.01984, 0.01986, 0.01993", \
            "0.03978, 0.03857, 0.03704, 0.03615, 0.03578, 0.03569" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0144, 0.01461, 0.01493, 0.0152, 0.01527, 0.01523", \
            "0.01434, 0.0144, 0.0147, 0.01503, 0.01521, 0.01528", \
            "0.01601, 0.01583, 0.01585, 0.01611, 0.01635, 0.01647", \
            "0.02836, 0.02755, 0.02677, 0.02666, 0.02676, 0.02689", \
            "0.04713, 0.04589, 0.04412, 0.04338, 0.04313, 0.0432" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.005739, 0.005878, 0.006202, 0.00644, 0.006557, 0.00643", \
            "0.005574, 0.005617, 0.005854, 0.006135, 0.006513, 0.006568", \
            "0.007291, 0.007112, 0.007086, 0.007259, 0.007473, 0.007561", \
            "0.02082, 0.02001, 0.01921, 0.01888, 0.01888, 0.01895", \
            "0.04119, 0.03994, 0.0382, 0.03713, 0.03668, 0.03656" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01677, 0.01699, 0.0173, 0.0176, 0.01769, 0.01756", \
            "0.01665, 0.01671, 0.01702, 0.01735, 0.01762, 0.0177", \
            "0.01845, 0.01825, 0.01825, 0.01852, 0.01878, 0.01892", \
            "0.0323, 0.03144, 0.03054, 0.03038, 0.03048, 0.03063", \
            "0.05334, 0.05207, 0.05008, 0.04913, 0.04879, 0.04885" \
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
            "0.004644, 0.004851, 0.005242, 0.005573, 0.005414, 0.005283", \
            "0.004938, 0.00491, 0.00511, 0.005472, 0.005665, 0.005717", \
            "0.01322, 0.01277, 0.01254, 0.01262, 0.01283, 0.01292", \
            "0.05691, 0.05543, 0.05335, 0.05225, 0.05184, 0.05172", \
            "0.1169, 0.115, 0.1111, 0.1081, 0.1064, 0.1056" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01942, 0.01963, 0.02004, 0.02021, 0.02013, 0.0195", \
            "0.0198, 0.01979, 0.02004, 0.02037, 0.02055, 0.02059", \
            "0.02776, 0.02729, 0.02708, 0.02726, 0.02745, 0.02755", \
            "0.071, 0.06959, 0.06745, 0.06653, 0.06627, 0.06627", \
            "0.1307, 0.1289, 0.1251, 0.1223, 0.1207, 0.1203" \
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
            "0.02077, 0.02089, 0.02113, 0.02134, 0.02147, 0.02155", \
            "0.02086, 0.02098, 0.02126, 0.02156, 0.02176, 0.02183", \
            "0.02334, 0.02343, 0.02369, 0.02393, 0.02379, 0.02387", \
            "0.03327, 0.03328, 0.03343, 0.03366, 0.03372, 0.0338", \
            "0.04499, 0.04491, 0.04509, 0.04531, 0.04508, 0.04513" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01239, 0.01258, 0.01288, 0.0132, 0.01336, 0.01359", \
            "0.01196, 0.01211, 0.01246, 0.0128, 0.01314, 0.0132", \
            "0.01373, 0.01384, 0.01416, 0.01444, 0.01482, 0.01487", \
            "0.02305, 0.02305, 0.02323, 0.02347, 0.02372, 0.02379", \
            "0.03512, 0.03506, 0.03518, 0.03536, 0.0355, 0.03557" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01271, 0.01287, 0.01319, 0.01346, 0.01344, 0.01342", \
            "0.0129, 0.01294, 0.01318, 0.01351, 0.01371, 0.01377", \
            "0.01828, 0.0181, 0.01812, 0.01828, 0.01831, 0.0184", \
            "0.04509, 0.04436, 0.04339, 0.04296, 0.04278, 0.04276", \
            "0.08095, 0.07995, 0.07811, 0.07669, 0.07575, 0.07539" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01591, 0.01611, 0.01646, 0.01671, 0.01674, 0.01655", \
            "0.01588, 0.01595, 0.01625, 0.01659, 0.01685, 0.0169", \
            "0.02074, 0.02057, 0.02062, 0.02085, 0.02113, 0.02121", \
            "0.04703, 0.04632, 0.04534, 0.045, 0.045, 0.04503", \
            "0.08289, 0.08196, 0.08016, 0.07881, 0.07812, 0.07791" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003222;
      rise_capacitance : 0.003256;
      rise_capacitance_range (0.002917, 0.003591);
      fall_capacitance : 0.003188;
      fall_capacitance_range (0.002852, 0.003523);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002241");
        }
        fall_power (scalar) {
          values ("0.002274");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003194;
      rise_capacitance : 0.003229;
      rise_capacitance_range (0.002834, 0.003618);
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
      rise_capacitance : 0.006571;
      rise_capacitance_range (0.005208, 0.007933);
      fall_capacitance : 0.006655;
      fall_capacitance_range (0.005401, 0.007952);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001223");
        }
        fall_power (scalar) {
          values ("0.01049");
        }
      }
    }
  }
}
