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
            "-0.0001023, 0.00008099, 0.0003496, 0.0005366, 0.0004715, 0.001291", \
            "0.0001521, 0.00004588, 0.0001372, 0.0003778, 0.0006328, 0.0006591", \
            "0.003219, 0.002809, 0.001906, 0.001566, 0.001705, 0.001769", \
            "0.0141, 0.01369, 0.01306, 0.01177, 0.01064, 0.01054", \
            "0.02793, 0.02738, 0.02657, 0.02571, 0.02441, 0.02362" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01475, 0.01498, 0.01522, 0.01527, 0.01526, 0.01577", \
            "0.01457, 0.0148, 0.01505, 0.01522, 0.01534, 0.01526", \
            "0.01394, 0.01452, 0.01591, 0.01639, 0.01648, 0.01645", \
            "0.02124, 0.02117, 0.02166, 0.02361, 0.02528, 0.02539", \
            "0.03524, 0.03499, 0.03487, 0.03556, 0.03752, 0.03862" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.002371, 0.002556, 0.002831, 0.003001, 0.002871, 0.003758", \
            "0.00249, 0.002501, 0.002676, 0.00291, 0.003139, 0.003162", \
            "0.004873, 0.004653, 0.004273, 0.004218, 0.004368, 0.004434", \
            "0.01584, 0.01548, 0.01507, 0.01443, 0.01395, 0.01397", \
            "0.03087, 0.03035, 0.02957, 0.02894, 0.02829, 0.02795" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01207, 0.0123, 0.01255, 0.0126, 0.01266, 0.01306", \
            "0.01192, 0.01212, 0.0124, 0.01256, 0.0127, 0.01261", \
            "0.0119, 0.01235, 0.01342, 0.01383, 0.01393, 0.01389", \
            "0.02058, 0.02044, 0.02074, 0.02222, 0.02353, 0.02364", \
            "0.03592, 0.03561, 0.03528, 0.03567, 0.03711, 0.03793" \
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
            "0.002521, 0.002718, 0.002977, 0.003136, 0.00303, 0.002991", \
            "0.002098, 0.002297, 0.002554, 0.002475, 0.002216, 0.002218", \
            "0.002271, 0.002457, 0.002702, 0.002618, 0.003346, 0.003352", \
            "0.005075, 0.005229, 0.00543, 0.005539, 0.005877, 0.005912", \
            "0.009262, 0.009407, 0.009618, 0.009676, 0.01002, 0.01008" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02262, 0.02286, 0.02309, 0.02316, 0.02314, 0.02278", \
            "0.02229, 0.02252, 0.02276, 0.02272, 0.02286, 0.02277", \
            "0.0225, 0.02274, 0.02298, 0.02313, 0.02371, 0.02364", \
            "0.02509, 0.02534, 0.0257, 0.02596, 0.02632, 0.0254", \
            "0.02931, 0.02954, 0.0299, 0.03028, 0.03066, 0.03068" \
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
            "0.0109, 0.01108, 0.01134, 0.01171, 0.01109, 0.01106", \
            "0.01143, 0.01166, 0.01198, 0.01215, 0.01204, 0.01206", \
            "0.01885, 0.01906, 0.0198, 0.02059, 0.02084, 0.02086", \
            "0.03217, 0.03221, 0.03261, 0.03347, 0.03404, 0.03416" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01051, 0.01076, 0.01099, 0.01118, 0.01101, 0.01139", \
            "0.009896, 0.01011, 0.01038, 0.01046, 0.01013, 0.01014", \
            "0.0108, 0.0109, 0.01111, 0.01129, 0.01131, 0.01133", \
            "0.01965, 0.01961, 0.0196, 0.0196, 0.01966, 0.01971", \
            "0.03259, 0.03249, 0.03247, 0.03246, 0.03245, 0.03249" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.006976, 0.007179, 0.007438, 0.007548, 0.007469, 0.007795", \
            "0.006501, 0.006691, 0.006947, 0.007092, 0.006651, 0.006641", \
            "0.006852, 0.00706, 0.007342, 0.007385, 0.007691, 0.007706", \
            "0.01196, 0.01214, 0.01262, 0.01307, 0.01336, 0.01338", \
            "0.02072, 0.02081, 0.02111, 0.02157, 0.02203, 0.02212" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01657, 0.01681, 0.01704, 0.01717, 0.01708, 0.01709", \
            "0.01609, 0.01632, 0.01657, 0.01659, 0.0165, 0.01645", \
            "0.01665, 0.01682, 0.01705, 0.01721, 0.01751, 0.01749", \
            "0.02237, 0.02248, 0.02265, 0.02278, 0.02299, 0.02256", \
            "0.03095, 0.03101, 0.03119, 0.03137, 0.03155, 0.03159" \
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
