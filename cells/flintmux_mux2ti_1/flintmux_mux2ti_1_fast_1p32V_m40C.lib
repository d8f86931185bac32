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
            "0.06868, 0.07947, 0.1095, 0.1806, 0.3389, 0.6028", \
            "0.0926, 0.1038, 0.1342, 0.2057, 0.3644, 0.6264", \
            "0.1352, 0.1481, 0.1804, 0.2524, 0.4107, 0.6728", \
            "0.2237, 0.2414, 0.2818, 0.3573, 0.5163, 0.7785", \
            "0.2956, 0.3166, 0.3655, 0.4479, 0.6104, 0.8752" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01741, 0.02685, 0.06258, 0.1632, 0.3934, 0.7776", \
            "0.01881, 0.02819, 0.06338, 0.1635, 0.3934, 0.7777", \
            "0.02417, 0.03344, 0.06669, 0.1648, 0.3942, 0.7779", \
            "0.03976, 0.0507, 0.08144, 0.1718, 0.3971, 0.7796", \
            "0.05393, 0.06653, 0.09952, 0.1844, 0.4058, 0.7855" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.07621, 0.08736, 0.1155, 0.1768, 0.3092, 0.5308", \
            "0.09854, 0.1098, 0.1386, 0.2005, 0.334, 0.5534", \
            "0.1373, 0.1501, 0.1811, 0.2442, 0.3775, 0.5971", \
            "0.2124, 0.2293, 0.2681, 0.3365, 0.4713, 0.6913", \
            "0.2655, 0.2854, 0.3317, 0.408, 0.548, 0.7714" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01807, 0.02642, 0.05491, 0.133, 0.3148, 0.6198", \
            "0.01931, 0.02766, 0.05584, 0.1337, 0.3153, 0.6199", \
            "0.02449, 0.0329, 0.06003, 0.1357, 0.3164, 0.6204", \
            "0.03949, 0.04908, 0.07545, 0.1456, 0.3205, 0.6228", \
            "0.05346, 0.06436, 0.09272, 0.1603, 0.3316, 0.6307" \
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
            "0.06748, 0.07822, 0.1081, 0.1792, 0.3374, 0.6013", \
            "0.09216, 0.1033, 0.1337, 0.2051, 0.3639, 0.6258", \
            "0.1352, 0.1481, 0.1804, 0.2524, 0.4107, 0.6728", \
            "0.2238, 0.2415, 0.2821, 0.3575, 0.5165, 0.7788", \
            "0.2957, 0.3167, 0.3658, 0.4482, 0.6107, 0.8755" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01722, 0.02667, 0.06243, 0.1631, 0.3933, 0.7776", \
            "0.01869, 0.02811, 0.06332, 0.1635, 0.3934, 0.7777", \
            "0.02421, 0.03347, 0.06666, 0.1648, 0.3943, 0.778", \
            "0.03987, 0.05083, 0.08146, 0.1718, 0.3972, 0.7797", \
            "0.05407, 0.0667, 0.09961, 0.1843, 0.4058, 0.7856" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.07828, 0.08946, 0.1176, 0.1791, 0.3118, 0.533", \
            "0.09983, 0.1111, 0.14, 0.202, 0.3354, 0.5549", \
            "0.138, 0.1508, 0.1819, 0.245, 0.3785, 0.5981", \
            "0.2129, 0.2297, 0.2685, 0.3369, 0.4718, 0.6919", \
            "0.2658, 0.2857, 0.332, 0.4083, 0.5483, 0.7718" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01811, 0.02649, 0.05499, 0.1331, 0.3148, 0.6198", \
            "0.01937, 0.02774, 0.05601, 0.1338, 0.3153, 0.6199", \
            "0.02448, 0.03295, 0.06021, 0.1359, 0.3165, 0.6205", \
            "0.03943, 0.04903, 0.07543, 0.1457, 0.3207, 0.6229", \
            "0.05343, 0.06429, 0.09272, 0.1604, 0.3318, 0.6309" \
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
            "0.07995, 0.09168, 0.1225, 0.194, 0.3524, 0.6144", \
            "0.1176, 0.1321, 0.1656, 0.2375, 0.3958, 0.658", \
            "0.1903, 0.2099, 0.2554, 0.3328, 0.4917, 0.754", \
            "0.2461, 0.2688, 0.3244, 0.4131, 0.5769, 0.8428" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0172, 0.02661, 0.06243, 0.1631, 0.3933, 0.7775", \
            "0.02056, 0.02958, 0.06401, 0.1637, 0.3938, 0.7775", \
            "0.02868, 0.03816, 0.06903, 0.1654, 0.3947, 0.7782", \
            "0.04778, 0.06035, 0.09147, 0.1762, 0.3989, 0.7805", \
            "0.06605, 0.08005, 0.1166, 0.1957, 0.4114, 0.789" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06144, 0.07232, 0.1003, 0.1612, 0.2933, 0.5133", \
            "0.08533, 0.09681, 0.1257, 0.1875, 0.3205, 0.5398", \
            "0.1219, 0.1356, 0.1672, 0.2302, 0.3636, 0.5833", \
            "0.1882, 0.2065, 0.2485, 0.3179, 0.4525, 0.6724", \
            "0.2349, 0.2564, 0.3076, 0.388, 0.5287, 0.7528" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01741, 0.02575, 0.05441, 0.1327, 0.3145, 0.6197", \
            "0.02024, 0.02845, 0.0563, 0.1339, 0.3148, 0.6195", \
            "0.02808, 0.03633, 0.06201, 0.1367, 0.3168, 0.6206", \
            "0.04731, 0.05767, 0.08344, 0.1495, 0.3225, 0.6237", \
            "0.06577, 0.07763, 0.1076, 0.1702, 0.3372, 0.6339" \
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
            "0.1093, 0.12, 0.1499, 0.2213, 0.3811, 0.6431", \
            "0.1447, 0.1554, 0.1853, 0.2566, 0.4154, 0.6774", \
            "0.2051, 0.2165, 0.2471, 0.319, 0.4775, 0.7394", \
            "0.2428, 0.2555, 0.2871, 0.3599, 0.5188, 0.7808" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01744, 0.02688, 0.0626, 0.1631, 0.3933, 0.7776", \
            "0.01724, 0.0268, 0.06261, 0.1633, 0.3936, 0.7776", \
            "0.01747, 0.02697, 0.06256, 0.1631, 0.3935, 0.7776", \
            "0.02026, 0.02929, 0.06403, 0.1641, 0.3936, 0.7773", \
            "0.02393, 0.03277, 0.0662, 0.1659, 0.3945, 0.7771" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09273, 0.1037, 0.132, 0.1933, 0.3263, 0.5469", \
            "0.1162, 0.1271, 0.1552, 0.2168, 0.3504, 0.5699", \
            "0.1531, 0.164, 0.1921, 0.2534, 0.3866, 0.6058", \
            "0.2296, 0.2409, 0.2697, 0.3319, 0.4656, 0.685", \
            "0.2903, 0.3025, 0.3325, 0.3961, 0.5315, 0.7514" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01818, 0.0265, 0.05501, 0.1331, 0.3148, 0.6199", \
            "0.01784, 0.02627, 0.05493, 0.133, 0.3151, 0.6198", \
            "0.0179, 0.02633, 0.05481, 0.1327, 0.3146, 0.6196", \
            "0.02014, 0.02838, 0.05642, 0.1343, 0.3157, 0.6196", \
            "0.02351, 0.03158, 0.05894, 0.1371, 0.3181, 0.6204" \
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
            "0.1093, 0.12, 0.1499, 0.2213, 0.3811, 0.6431", \
            "0.1447, 0.1554, 0.1853, 0.2566, 0.4154, 0.6774", \
            "0.2051, 0.2165, 0.2554, 0.3328, 0.4917, 0.754", \
            "0.2461, 0.2688, 0.3244, 0.4131, 0.5769, 0.8428" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01744, 0.02688, 0.0626, 0.1631, 0.3933, 0.7776", \
            "0.02056, 0.02958, 0.06401, 0.1637, 0.3938, 0.7776", \
            "0.02868, 0.03816, 0.06903, 0.1654, 0.3947, 0.7782", \
            "0.04778, 0.06035, 0.09147, 0.1762, 0.3989, 0.7805", \
            "0.06605, 0.08005, 0.1166, 0.1957, 0.4114, 0.789" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09273, 0.1037, 0.132, 0.1933, 0.3263, 0.5469", \
            "0.1162, 0.1271, 0.1552, 0.2168, 0.3504, 0.5699", \
            "0.1531, 0.164, 0.1921, 0.2534, 0.3866, 0.6058", \
            "0.2296, 0.2409, 0.2697, 0.3319, 0.4656, 0.685", \
            "0.2903, 0.3025, 0.3325, 0.3961, 0.5315, 0.7528" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01818, 0.0265, 0.05501, 0.1331, 0.3148, 0.6199", \
            "0.02024, 0.02845, 0.0563, 0.1339, 0.3151, 0.6198", \
            "0.02808, 0.03633, 0.06201, 0.1367, 0.3168, 0.6206", \
            "0.04731, 0.05767, 0.08344, 0.1495, 0.3225, 0.6237", \
            "0.06577, 0.07763, 0.1076, 0.1702, 0.3372, 0.6339" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.008097, 0.008234, 0.008549, 0.008822, 0.008905, 0.008842", \
            "0.007939, 0.008005, 0.008267, 0.008541, 0.008961, 0.009015", \
            "0.008735, 0.008653, 0.008731, 0.00896, 0.009088, 0.00916", \
            "0.01539, 0.01492, 0.01457, 0.01451, 0.01462, 0.01471", \
            "0.02535, 0.02453, 0.02377, 0.0234, 0.02334, 0.02337" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0144, 0.01461, 0.01493, 0.01519, 0.01527, 0.0153", \
            "0.0143, 0.01438, 0.0147, 0.01503, 0.0152, 0.01528", \
            "0.01529, 0.0152, 0.01531, 0.01559, 0.01576, 0.01586", \
            "0.02228, 0.02176, 0.02139, 0.0214, 0.02162, 0.02174", \
            "0.03239, 0.03152, 0.03065, 0.03046, 0.03048, 0.0306" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.005732, 0.005875, 0.006197, 0.006431, 0.006566, 0.006417", \
            "0.005525, 0.005593, 0.00586, 0.006093, 0.006603, 0.006657", \
            "0.006316, 0.006236, 0.00631, 0.00654, 0.006698, 0.006769", \
            "0.01298, 0.01251, 0.01216, 0.0121, 0.01221, 0.0123", \
            "0.02295, 0.02213, 0.02136, 0.02101, 0.02093, 0.02096" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01676, 0.01699, 0.0173, 0.01759, 0.01768, 0.01759", \
            "0.01661, 0.0167, 0.01702, 0.01735, 0.01764, 0.01773", \
            "0.01759, 0.01744, 0.0176, 0.0179, 0.01808, 0.01819", \
            "0.02458, 0.02406, 0.02369, 0.0237, 0.02393, 0.02406", \
            "0.0347, 0.03382, 0.03295, 0.03265, 0.03279, 0.03292" \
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
            "0.004644, 0.004851, 0.005242, 0.005573, 0.005416, 0.005282", \
            "0.004456, 0.004524, 0.004807, 0.005157, 0.00545, 0.005493", \
            "0.007488, 0.00735, 0.007417, 0.007641, 0.00793, 0.008005", \
            "0.02347, 0.0228, 0.02236, 0.02227, 0.02238, 0.02247", \
            "0.0461, 0.045, 0.04397, 0.04352, 0.04345, 0.04346" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01942, 0.01963, 0.02004, 0.02021, 0.02013, 0.0195", \
            "0.0195, 0.01958, 0.01989, 0.02028, 0.02065, 0.0207", \
            "0.02283, 0.02267, 0.02277, 0.02304, 0.02345, 0.02353", \
            "0.03922, 0.03851, 0.03797, 0.03805, 0.03825, 0.03836", \
            "0.06207, 0.06095, 0.05967, 0.05944, 0.05943, 0.05957" \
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
            "0.02077, 0.02088, 0.02114, 0.02134, 0.02147, 0.02155", \
            "0.02085, 0.02097, 0.02125, 0.02149, 0.02163, 0.02169", \
            "0.02242, 0.02254, 0.02284, 0.0231, 0.02302, 0.02305", \
            "0.03038, 0.03042, 0.03061, 0.03082, 0.0308, 0.03087", \
            "0.04177, 0.04172, 0.04172, 0.04188, 0.04238, 0.04244" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01239, 0.01258, 0.01288, 0.0132, 0.01336, 0.01359", \
            "0.01197, 0.01212, 0.01248, 0.01282, 0.01306, 0.01313", \
            "0.01316, 0.01328, 0.01361, 0.01385, 0.01402, 0.01409", \
            "0.02138, 0.0214, 0.0216, 0.02188, 0.02196, 0.02205", \
            "0.03372, 0.03364, 0.03382, 0.03408, 0.03428, 0.03433" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0127, 0.01287, 0.01319, 0.01346, 0.01344, 0.01342", \
            "0.01265, 0.01275, 0.01303, 0.01332, 0.01354, 0.01359", \
            "0.01495, 0.01494, 0.01513, 0.01537, 0.01548, 0.01553", \
            "0.02692, 0.02661, 0.02648, 0.02655, 0.02659, 0.02667", \
            "0.04393, 0.04336, 0.04284, 0.0427, 0.04291, 0.04295" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01591, 0.01611, 0.01646, 0.01671, 0.01674, 0.01655", \
            "0.01573, 0.01585, 0.01619, 0.01655, 0.01686, 0.01691", \
            "0.01799, 0.01798, 0.01819, 0.01845, 0.01874, 0.01881", \
            "0.0303, 0.02995, 0.02979, 0.02997, 0.03011, 0.03021", \
            "0.0479, 0.0473, 0.04674, 0.04676, 0.04685, 0.04695" \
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
