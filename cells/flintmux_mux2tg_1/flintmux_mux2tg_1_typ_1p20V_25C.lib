/* flintmux_mux2tg_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_1_typ_1p20V_25C) {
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
  operating_conditions (flintmux_mux2tg_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_mux2tg_1_typ_1p20V_25C;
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
  cell (flintmux_mux2tg_1) {
    area : 18.144;
    cell_footprint : "mux2tg";
    cell_leakage_power : 152.4;
    leakage_power () {
      value : 174.8;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 165.2;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 173.8;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 141;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 129.6;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 165;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 128.6;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 140.8;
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
            "0.09196, 0.1049, 0.1476, 0.2579, 0.5055, 0.9195", \
            "0.1498, 0.1644, 0.2077, 0.3185, 0.5667, 0.9794", \
            "0.2492, 0.2705, 0.3194, 0.4304, 0.678, 1.091", \
            "0.4565, 0.4944, 0.5797, 0.7137, 0.9665, 1.38", \
            "0.6392, 0.6892, 0.8091, 0.9928, 1.273, 1.696" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01837, 0.03273, 0.09131, 0.2508, 0.6105, 1.21", \
            "0.02437, 0.03701, 0.09275, 0.2515, 0.6108, 1.21", \
            "0.04105, 0.05393, 0.101, 0.2537, 0.6119, 1.21", \
            "0.08644, 0.1088, 0.1613, 0.2869, 0.6232, 1.215", \
            "0.1314, 0.1614, 0.2347, 0.3619, 0.6671, 1.236" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09375, 0.1056, 0.1408, 0.2289, 0.4261, 0.7564", \
            "0.1516, 0.1649, 0.2017, 0.2904, 0.4886, 0.8171", \
            "0.2494, 0.2684, 0.3116, 0.4018, 0.5996, 0.9282", \
            "0.4358, 0.4705, 0.5471, 0.6647, 0.8719, 1.202", \
            "0.5703, 0.6172, 0.7269, 0.8916, 1.133, 1.48" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01654, 0.02757, 0.07019, 0.1881, 0.4552, 0.9003", \
            "0.02158, 0.03188, 0.07276, 0.1892, 0.4557, 0.9003", \
            "0.03741, 0.04773, 0.08291, 0.1932, 0.4577, 0.9013", \
            "0.08347, 0.1016, 0.143, 0.2351, 0.4763, 0.9096", \
            "0.1296, 0.1549, 0.2139, 0.3126, 0.5338, 0.9438" \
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
            "0.09667, 0.1096, 0.1524, 0.2627, 0.5103, 0.9235", \
            "0.1536, 0.1683, 0.2118, 0.3226, 0.5706, 0.9833", \
            "0.2559, 0.278, 0.3283, 0.4394, 0.687, 1.1", \
            "0.4802, 0.5201, 0.6109, 0.7518, 1.007, 1.42", \
            "0.6824, 0.7352, 0.8631, 1.06, 1.35, 1.776" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01842, 0.0328, 0.09132, 0.2508, 0.6105, 1.21", \
            "0.02482, 0.03743, 0.093, 0.2516, 0.6108, 1.21", \
            "0.0427, 0.05603, 0.1026, 0.2543, 0.6121, 1.211", \
            "0.09188, 0.1156, 0.1713, 0.2952, 0.626, 1.216", \
            "0.1401, 0.1721, 0.2511, 0.383, 0.6804, 1.241" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08849, 0.1003, 0.1356, 0.2236, 0.421, 0.7512", \
            "0.1497, 0.1632, 0.2002, 0.2889, 0.4871, 0.8156", \
            "0.2524, 0.2721, 0.3164, 0.4072, 0.6051, 0.9338", \
            "0.458, 0.4946, 0.5764, 0.7006, 0.911, 1.242", \
            "0.5991, 0.6488, 0.7664, 0.9435, 1.196, 1.547" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01653, 0.02757, 0.07022, 0.188, 0.4552, 0.9003", \
            "0.02194, 0.03226, 0.07313, 0.1896, 0.4557, 0.9003", \
            "0.03902, 0.04966, 0.0846, 0.1944, 0.4583, 0.9017", \
            "0.08899, 0.1084, 0.1524, 0.2441, 0.4807, 0.9113", \
            "0.1384, 0.1658, 0.2297, 0.3328, 0.5493, 0.9516" \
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
            "0.1194, 0.1321, 0.1748, 0.2853, 0.5348, 0.9498", \
            "0.158, 0.1708, 0.2136, 0.3253, 0.5745, 0.9872", \
            "0.2324, 0.2452, 0.288, 0.3995, 0.65, 1.063", \
            "0.3982, 0.411, 0.4537, 0.5647, 0.8136, 1.226", \
            "0.5277, 0.5405, 0.5832, 0.6941, 0.9428, 1.356" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0176, 0.03227, 0.09114, 0.2508, 0.6104, 1.21", \
            "0.01757, 0.03228, 0.09122, 0.251, 0.6105, 1.21", \
            "0.01764, 0.03234, 0.09122, 0.2509, 0.6107, 1.21", \
            "0.0181, 0.03259, 0.09127, 0.251, 0.6107, 1.21", \
            "0.01862, 0.03288, 0.09136, 0.251, 0.6106, 1.21" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.125, 0.1367, 0.1717, 0.26, 0.4587, 0.7887", \
            "0.1616, 0.1732, 0.2084, 0.2978, 0.4979, 0.8265", \
            "0.2357, 0.2474, 0.2825, 0.3713, 0.5701, 0.8986", \
            "0.3974, 0.4091, 0.4443, 0.533, 0.7307, 1.059", \
            "0.5136, 0.5254, 0.5607, 0.649, 0.8469, 1.176" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01601, 0.0271, 0.06997, 0.188, 0.4552, 0.9002", \
            "0.01597, 0.02713, 0.06998, 0.1883, 0.4553, 0.9003", \
            "0.01605, 0.02719, 0.07, 0.1883, 0.4552, 0.9003", \
            "0.01644, 0.0275, 0.07018, 0.1883, 0.4554, 0.9003", \
            "0.01685, 0.02777, 0.07033, 0.1884, 0.4555, 0.9004" \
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
            "0.09559, 0.1084, 0.151, 0.2616, 0.5105, 0.9219", \
            "0.1418, 0.1547, 0.1974, 0.3085, 0.5566, 0.9694", \
            "0.2445, 0.2584, 0.3014, 0.412, 0.6596, 1.072", \
            "0.5001, 0.5203, 0.5676, 0.6783, 0.9262, 1.338", \
            "0.6321, 0.6583, 0.7147, 0.8268, 1.075, 1.487" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01749, 0.03221, 0.09112, 0.2508, 0.6105, 1.21", \
            "0.01821, 0.03267, 0.09128, 0.251, 0.6107, 1.21", \
            "0.02248, 0.03545, 0.09213, 0.2511, 0.6106, 1.21", \
            "0.03887, 0.05095, 0.09862, 0.2529, 0.6112, 1.21", \
            "0.05338, 0.06805, 0.1112, 0.2561, 0.6123, 1.211" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09029, 0.102, 0.1369, 0.225, 0.4227, 0.7534", \
            "0.1384, 0.1502, 0.1853, 0.2737, 0.4727, 0.8013", \
            "0.2411, 0.254, 0.2904, 0.3788, 0.5761, 0.9046", \
            "0.4949, 0.513, 0.5548, 0.6447, 0.8423, 1.171", \
            "0.6674, 0.6906, 0.7406, 0.8334, 1.031, 1.36" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01592, 0.02704, 0.06995, 0.188, 0.4552, 0.9004", \
            "0.01657, 0.02757, 0.07025, 0.1883, 0.4554, 0.9004", \
            "0.02062, 0.03091, 0.07181, 0.1885, 0.4555, 0.9004", \
            "0.03553, 0.04536, 0.08065, 0.1926, 0.4567, 0.9005", \
            "0.04929, 0.06091, 0.09366, 0.1974, 0.4589, 0.902" \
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
            "0.1194, 0.1321, 0.1748, 0.2853, 0.5348, 0.9498", \
            "0.158, 0.1708, 0.2136, 0.3253, 0.5745, 0.9872", \
            "0.2445, 0.2584, 0.3014, 0.412, 0.6596, 1.072", \
            "0.5001, 0.5203, 0.5676, 0.6783, 0.9262, 1.338", \
            "0.6321, 0.6583, 0.7147, 0.8268, 1.075, 1.487" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0176, 0.03227, 0.09114, 0.2508, 0.6105, 1.21", \
            "0.01821, 0.03267, 0.09128, 0.251, 0.6107, 1.21", \
            "0.02248, 0.03545, 0.09213, 0.2511, 0.6107, 1.21", \
            "0.03887, 0.05095, 0.09862, 0.2529, 0.6112, 1.21", \
            "0.05338, 0.06805, 0.1112, 0.2561, 0.6123, 1.211" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.125, 0.1367, 0.1717, 0.26, 0.4587, 0.7887", \
            "0.1616, 0.1732, 0.2084, 0.2978, 0.4979, 0.8265", \
            "0.2411, 0.254, 0.2904, 0.3788, 0.5761, 0.9046", \
            "0.4949, 0.513, 0.5548, 0.6447, 0.8423, 1.171", \
            "0.6674, 0.6906, 0.7406, 0.8334, 1.031, 1.36" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01601, 0.0271, 0.06997, 0.188, 0.4552, 0.9004", \
            "0.01657, 0.02757, 0.07025, 0.1883, 0.4554, 0.9004", \
            "0.02062, 0.03091, 0.07181, 0.1885, 0.4555, 0.9004", \
            "0.03553, 0.04536, 0.08065, 0.1926, 0.4567, 0.9005", \
            "0.04929, 0.06091, 0.09366, 0.1974, 0.4589, 0.902" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.0001025, 0.00008102, 0.0003497, 0.0005372, 0.0004724, 0.001292", \
            "-0.0002064, -0.00009701, 0.0001342, 0.0003783, 0.0006338, 0.0006604", \
            "0.001213, 0.001221, 0.001359, 0.001547, 0.001706, 0.00177", \
            "0.01066, 0.01032, 0.01013, 0.01022, 0.01044, 0.01053", \
            "0.02483, 0.02414, 0.02347, 0.02319, 0.02328, 0.02343" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01475, 0.01498, 0.01522, 0.01529, 0.01533, 0.01593", \
            "0.01463, 0.01478, 0.01505, 0.01523, 0.01541, 0.01542", \
            "0.01595, 0.01598, 0.01616, 0.01639, 0.01654, 0.0166", \
            "0.02553, 0.02518, 0.025, 0.02513, 0.0253, 0.0255", \
            "0.04008, 0.0394, 0.03855, 0.03841, 0.03851, 0.03866" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.002371, 0.002556, 0.002831, 0.003002, 0.002872, 0.003759", \
            "0.002331, 0.002441, 0.002675, 0.002911, 0.00314, 0.003164", \
            "0.003871, 0.003874, 0.004014, 0.00421, 0.004369, 0.004435", \
            "0.01421, 0.01382, 0.01359, 0.01368, 0.01386, 0.01397", \
            "0.02959, 0.02892, 0.02804, 0.02769, 0.02773, 0.02786" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01207, 0.0123, 0.01255, 0.01261, 0.01273, 0.01322", \
            "0.01197, 0.01212, 0.0124, 0.01258, 0.01277, 0.01277", \
            "0.0134, 0.01342, 0.0136, 0.01383, 0.01399, 0.01405", \
            "0.0239, 0.0235, 0.02324, 0.02334, 0.02358, 0.02375", \
            "0.03971, 0.03888, 0.03807, 0.03777, 0.03784, 0.03799" \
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
            "0.002521, 0.002718, 0.002977, 0.003137, 0.003031, 0.002992", \
            "0.002098, 0.002297, 0.002555, 0.002476, 0.002217, 0.002219", \
            "0.002259, 0.002451, 0.002702, 0.002618, 0.003346, 0.003353", \
            "0.004959, 0.005129, 0.005382, 0.005531, 0.005878, 0.005912", \
            "0.009111, 0.009267, 0.009524, 0.009636, 0.01001, 0.01008" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02262, 0.02286, 0.02309, 0.02318, 0.02321, 0.02294", \
            "0.02229, 0.02252, 0.02276, 0.02273, 0.02292, 0.02292", \
            "0.02251, 0.02274, 0.02298, 0.02313, 0.02374, 0.02375", \
            "0.0253, 0.02551, 0.02576, 0.02596, 0.02632, 0.02544", \
            "0.0296, 0.0298, 0.03004, 0.03031, 0.03065, 0.03069" \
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
            "0.01143, 0.01164, 0.0119, 0.01196, 0.01191, 0.0126", \
            "0.01091, 0.01108, 0.01134, 0.01171, 0.01109, 0.01106", \
            "0.01164, 0.01175, 0.01198, 0.01215, 0.01204, 0.01206", \
            "0.02034, 0.02035, 0.02047, 0.02065, 0.02084, 0.02086", \
            "0.03378, 0.0337, 0.03376, 0.03391, 0.03407, 0.03416" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01051, 0.01076, 0.01099, 0.01118, 0.01101, 0.01139", \
            "0.009895, 0.01011, 0.01038, 0.01046, 0.01013, 0.01014", \
            "0.01068, 0.01084, 0.01111, 0.01129, 0.01131, 0.01133", \
            "0.01912, 0.01914, 0.01933, 0.01954, 0.01966, 0.01971", \
            "0.03202, 0.03195, 0.03204, 0.03226, 0.03242, 0.03249" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.006976, 0.007179, 0.007438, 0.007548, 0.00747, 0.007796", \
            "0.006501, 0.006691, 0.006947, 0.007092, 0.006652, 0.006642", \
            "0.006948, 0.007102, 0.007343, 0.007385, 0.007691, 0.007707", \
            "0.01265, 0.01274, 0.01292, 0.01309, 0.01336, 0.01338", \
            "0.02144, 0.02148, 0.02164, 0.02177, 0.02204, 0.02212" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01657, 0.01681, 0.01704, 0.01718, 0.01711, 0.01716", \
            "0.01609, 0.01632, 0.01657, 0.0166, 0.01652, 0.01653", \
            "0.0166, 0.01679, 0.01704, 0.01721, 0.01753, 0.01754", \
            "0.02221, 0.02233, 0.02254, 0.02275, 0.02299, 0.02257", \
            "0.03081, 0.03088, 0.03104, 0.03129, 0.03154, 0.03159" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0061;
      rise_capacitance : 0.006099;
      rise_capacitance_range (0.002228, 0.009969);
      fall_capacitance : 0.006101;
      fall_capacitance_range (0.002228, 0.009974);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006652");
        }
        fall_power (scalar) {
          values ("0.0006642");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006344;
      rise_capacitance : 0.006343;
      rise_capacitance_range (0.002338, 0.01035);
      fall_capacitance : 0.006345;
      fall_capacitance_range (0.002338, 0.01035);
      internal_power () {
        rise_power (scalar) {
          values ("-0.00178");
        }
        fall_power (scalar) {
          values ("0.001779");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006602;
      rise_capacitance : 0.006614;
      rise_capacitance_range (0.00548, 0.007759);
      fall_capacitance : 0.00659;
      fall_capacitance_range (0.00545, 0.007725);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001287");
        }
        fall_power (scalar) {
          values ("0.009317");
        }
      }
    }
  }
}
