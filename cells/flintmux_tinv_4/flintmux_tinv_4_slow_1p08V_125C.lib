/* flintmux_tinv_4_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_4_slow_1p08V_125C) {
  comment : "flintmux slow_1p08V_125C: post-layout, own ngspice characterization";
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (flintmux_tinv_4_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_tinv_4_slow_1p08V_125C;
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
  cell (flintmux_tinv_4) {
    area : 19.9584;
    cell_footprint : "tinv";
    cell_leakage_power : 981.2;
    leakage_power () {
      value : 684.7;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 638.2;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 1708;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 893.6;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.004;
      three_state : "TE_B";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05474, 0.1045, 0.2748, 0.7252, 1.738, 3.425", \
            "0.08701, 0.1408, 0.3146, 0.7667, 1.779, 3.467", \
            "0.1583, 0.2402, 0.4378, 0.8925, 1.906, 3.594", \
            "0.3539, 0.5036, 0.8328, 1.389, 2.42, 4.105", \
            "0.4687, 0.7733, 1.217, 1.946, 3.091, 4.794" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04126, 0.1033, 0.3357, 0.9551, 2.349, 4.671", \
            "0.06439, 0.1197, 0.3476, 0.9665, 2.36, 4.682", \
            "0.1558, 0.2076, 0.4054, 1.003, 2.394, 4.716", \
            "0.5445, 0.5799, 0.7717, 1.276, 2.566, 4.858", \
            "1.073, 1.095, 1.266, 1.77, 2.934, 5.107" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04336, 0.07619, 0.1906, 0.4948, 1.178, 2.317", \
            "0.0795, 0.1214, 0.2417, 0.5466, 1.23, 2.369", \
            "0.1485, 0.2194, 0.3773, 0.6978, 1.384, 2.523", \
            "0.3088, 0.4669, 0.7613, 1.219, 1.981, 3.138", \
            "0.3317, 0.6916, 1.126, 1.756, 2.677, 3.921" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02689, 0.06688, 0.2177, 0.6191, 1.522, 3.027", \
            "0.05561, 0.09185, 0.2359, 0.635, 1.538, 3.042", \
            "0.1484, 0.1867, 0.3193, 0.6946, 1.586, 3.089", \
            "0.5273, 0.5619, 0.7076, 1.057, 1.868, 3.311", \
            "1.035, 1.063, 1.207, 1.579, 2.359, 3.717" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05436, 0.09833, 0.2618, 0.6982, 1.678, 3.311", \
            "0.09598, 0.1468, 0.3137, 0.7489, 1.729, 3.362", \
            "0.167, 0.2516, 0.4564, 0.8998, 1.88, 3.513", \
            "0.1606, 0.3732, 0.8053, 1.383, 2.404, 4.042", \
            "0.009968, 0.3655, 1.092, 1.917, 3.077, 4.758" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04084, 0.1026, 0.3346, 0.9542, 2.348, 4.671", \
            "0.05319, 0.1125, 0.3377, 0.9547, 2.349, 4.672", \
            "0.1023, 0.1697, 0.3742, 0.9616, 2.35, 4.673", \
            "0.2805, 0.4157, 0.6461, 1.114, 2.401, 4.686", \
            "0.4635, 0.6771, 1.043, 1.433, 2.591, 4.771" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1075, 0.1404, 0.2542, 0.5568, 1.236, 2.367", \
            "0.1535, 0.187, 0.3015, 0.6035, 1.282, 2.413", \
            "0.2506, 0.2882, 0.4045, 0.7072, 1.386, 2.517", \
            "0.44, 0.4966, 0.6292, 0.9342, 1.614, 2.746", \
            "0.5943, 0.6736, 0.8362, 1.152, 1.834, 2.966" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03046, 0.06838, 0.2163, 0.6175, 1.52, 3.026", \
            "0.0318, 0.06936, 0.2167, 0.6175, 1.52, 3.025", \
            "0.03906, 0.07475, 0.2185, 0.6179, 1.521, 3.025", \
            "0.06826, 0.1028, 0.232, 0.6207, 1.522, 3.026", \
            "0.1012, 0.1399, 0.263, 0.6304, 1.524, 3.027" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07504, 0.07504, 0.07504, 0.07504, 0.07504, 0.07504", \
            "0.1089, 0.1089, 0.1089, 0.1089, 0.1089, 0.1089", \
            "0.1686, 0.1686, 0.1686, 0.1686, 0.1686, 0.1686", \
            "0.3166, 0.3166, 0.3166, 0.3166, 0.3166, 0.3166", \
            "0.4368, 0.4368, 0.4368, 0.4368, 0.4368, 0.4368" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04452, 0.04452, 0.04452, 0.04452, 0.04452, 0.04452", \
            "0.06152, 0.06152, 0.06152, 0.06152, 0.06152, 0.06152", \
            "0.1068, 0.1068, 0.1068, 0.1068, 0.1068, 0.1068", \
            "0.2795, 0.2795, 0.2795, 0.2795, 0.2795, 0.2795", \
            "0.4752, 0.4752, 0.4752, 0.4752, 0.4752, 0.4752" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04056, 0.04056, 0.04056, 0.04056, 0.04056, 0.04056", \
            "0.0415, 0.0415, 0.0415, 0.0415, 0.0415, 0.0415", \
            "0.03809, 0.03809, 0.03809, 0.03809, 0.03809, 0.03809", \
            "0.05209, 0.05209, 0.05209, 0.05209, 0.05209, 0.05209", \
            "0.07742, 0.07742, 0.07742, 0.07742, 0.07742, 0.07742" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03851, 0.03851, 0.03851, 0.03851, 0.03851, 0.03851", \
            "0.08861, 0.08861, 0.08861, 0.08861, 0.08861, 0.08861", \
            "0.2433, 0.2433, 0.2433, 0.2433, 0.2433, 0.2433", \
            "0.9092, 0.9092, 0.9092, 0.9092, 0.9092, 0.9092", \
            "1.819, 1.819, 1.819, 1.819, 1.819, 1.819" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01258, 0.01357, 0.01376, 0.01397, 0.01394, 0.01384", \
            "0.0117, 0.01231, 0.01318, 0.01356, 0.01372, 0.01376", \
            "0.01289, 0.01218, 0.01253, 0.01315, 0.01354, 0.01371", \
            "0.02649, 0.02047, 0.01436, 0.01326, 0.01329, 0.01348", \
            "0.04668, 0.03881, 0.02271, 0.01578, 0.01417, 0.01381" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "-0.002499, -0.001715, -0.001468, -0.001409, -0.001462, -0.00146", \
            "-0.003508, -0.002751, -0.001864, -0.001513, -0.001397, -0.001357", \
            "-0.00203, -0.002866, -0.002487, -0.001885, -0.001574, -0.00145", \
            "0.01142, 0.006574, 0.0002065, -0.001522, -0.001618, -0.00152", \
            "0.03089, 0.02458, 0.01088, 0.002018, -0.0003839, -0.000963" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02609, 0.02607, 0.02636, 0.02598, 0.02598, 0.02598", \
            "0.02569, 0.0257, 0.02594, 0.02561, 0.02561, 0.02561", \
            "0.02583, 0.02583, 0.02588, 0.02588, 0.02587, 0.02587", \
            "0.02877, 0.02836, 0.02809, 0.02808, 0.02808, 0.02807", \
            "0.03386, 0.03352, 0.03204, 0.0319, 0.03188, 0.03187" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01939, 0.01938, 0.0193, 0.01895, 0.01921, 0.01921", \
            "0.01899, 0.01899, 0.01905, 0.01886, 0.01885, 0.01885", \
            "0.01905, 0.01905, 0.01906, 0.01913, 0.01913, 0.01913", \
            "0.02083, 0.02084, 0.02085, 0.02086, 0.02086, 0.02086", \
            "0.0242, 0.02423, 0.02425, 0.02427, 0.02428, 0.02428" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.009116;
      rise_capacitance : 0.00912;
      rise_capacitance_range (0.005349, 0.01289);
      fall_capacitance : 0.009111;
      fall_capacitance_range (0.005326, 0.0129);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001629");
        }
        fall_power (scalar) {
          values ("0.001638");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01019;
      rise_capacitance : 0.01017;
      rise_capacitance_range (0.0101, 0.01025);
      fall_capacitance : 0.0102;
      fall_capacitance_range (0.01013, 0.01027);
    }
  }
}
