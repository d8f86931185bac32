/* flintmux_tinv_16_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_16_typ_1p20V_25C) {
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
  operating_conditions (flintmux_tinv_16_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_tinv_16_typ_1p20V_25C;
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
  cell (flintmux_tinv_16) {
    area : 56.2464;
    cell_footprint : "tinv";
    cell_leakage_power : 649.8;
    leakage_power () {
      value : 877;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 488.7;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 989.7;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 243.9;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.016;
      three_state : "TE_B";
      max_capacitance : 4.8;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04813, 0.08268, 0.203, 0.5201, 1.232, 2.418", \
            "0.07584, 0.1144, 0.2371, 0.5546, 1.267, 2.453", \
            "0.1155, 0.1692, 0.3117, 0.6357, 1.347, 2.533", \
            "0.2098, 0.3056, 0.5309, 0.9319, 1.675, 2.861", \
            "0.292, 0.4303, 0.7354, 1.244, 2.079, 3.302" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0343, 0.0781, 0.2449, 0.6913, 1.696, 3.369", \
            "0.04562, 0.08643, 0.2478, 0.6928, 1.697, 3.371", \
            "0.08942, 0.1302, 0.2791, 0.7042, 1.701, 3.375", \
            "0.2424, 0.3, 0.4665, 0.856, 1.778, 3.408", \
            "0.4357, 0.4997, 0.6998, 1.112, 1.987, 3.533" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04965, 0.0737, 0.1542, 0.3638, 0.8338, 1.616", \
            "0.07535, 0.1043, 0.1896, 0.4007, 0.8708, 1.654", \
            "0.1137, 0.1587, 0.2678, 0.4937, 0.966, 1.749", \
            "0.2041, 0.294, 0.4936, 0.81, 1.34, 2.14", \
            "0.2899, 0.4172, 0.699, 1.135, 1.774, 2.638" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02744, 0.05578, 0.1606, 0.441, 1.071, 2.122", \
            "0.03496, 0.064, 0.1658, 0.4431, 1.073, 2.123", \
            "0.07407, 0.1061, 0.2036, 0.4654, 1.082, 2.129", \
            "0.2207, 0.2713, 0.3951, 0.6437, 1.206, 2.2", \
            "0.4037, 0.4633, 0.6256, 0.9109, 1.454, 2.393" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02802, 0.06007, 0.1792, 0.4939, 1.201, 2.379", \
            "0.05572, 0.1036, 0.2291, 0.5435, 1.25, 2.428", \
            "0.07457, 0.1876, 0.37, 0.6965, 1.403, 2.581", \
            "-0.3724, 0.1585, 0.726, 1.234, 2.009, 3.196", \
            "-0.8968, -0.6529, 0.8662, 1.736, 2.708, 3.973" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02312, 0.07262, 0.2449, 0.6926, 1.697, 3.371", \
            "0.05019, 0.1001, 0.2589, 0.7011, 1.706, 3.379", \
            "0.1241, 0.2037, 0.341, 0.7392, 1.732, 3.405", \
            "0.353, 0.5207, 0.7527, 1.053, 1.918, 3.528", \
            "0.6372, 0.7968, 1.289, 1.575, 2.318, 3.801" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06453, 0.09089, 0.1718, 0.3811, 0.8502, 1.631", \
            "0.09914, 0.1306, 0.2145, 0.4248, 0.8938, 1.675", \
            "0.1626, 0.2016, 0.2897, 0.5008, 0.9702, 1.751", \
            "0.2788, 0.3278, 0.4331, 0.6569, 1.133, 1.918", \
            "0.3391, 0.4034, 0.532, 0.7779, 1.274, 2.07" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06816, 0.05923, 0.1606, 0.4407, 1.071, 2.121", \
            "0.04189, 0.06091, 0.1612, 0.4412, 1.071, 2.121", \
            "0.04781, 0.06623, 0.1632, 0.4412, 1.071, 2.121", \
            "0.06938, 0.08275, 0.1704, 0.4422, 1.071, 2.121", \
            "0.08468, 0.0955, 0.1786, 0.445, 1.072, 2.121" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03748, 0.03748, 0.03748, 0.03748, 0.03748, 0.03748", \
            "0.06262, 0.06262, 0.06262, 0.06262, 0.06262, 0.06262", \
            "0.1085, 0.1085, 0.1085, 0.1085, 0.1085, 0.1085", \
            "0.2044, 0.2044, 0.2044, 0.2044, 0.2044, 0.2044", \
            "0.2821, 0.2821, 0.2821, 0.2821, 0.2821, 0.2821" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02097, 0.02097, 0.02097, 0.02097, 0.02097, 0.02097", \
            "0.03905, 0.03905, 0.03905, 0.03905, 0.03905, 0.03905", \
            "0.08875, 0.08875, 0.08875, 0.08875, 0.08875, 0.08875", \
            "0.2478, 0.2478, 0.2478, 0.2478, 0.2478, 0.2478", \
            "0.4354, 0.4354, 0.4354, 0.4354, 0.4354, 0.4354" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.007571, 0.007571, 0.007571, 0.007571, 0.007571, 0.007571", \
            "0.006061, 0.006061, 0.006061, 0.006061, 0.006061, 0.006061", \
            "0.003005, 0.003005, 0.003005, 0.003005, 0.003005, 0.003005", \
            "-0.001873, -0.001873, -0.001873, -0.001873, -0.001873, -0.001873", \
            "-0.002878, -0.002878, -0.002878, -0.002878, -0.002878, -0.002878" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01375, 0.01375, 0.01375, 0.01375, 0.01375, 0.01375", \
            "0.0716, 0.0716, 0.0716, 0.0716, 0.0716, 0.0716", \
            "0.2494, 0.2494, 0.2494, 0.2494, 0.2494, 0.2494", \
            "0.9813, 0.9813, 0.9813, 0.9813, 0.9813, 0.9813", \
            "1.979, 1.979, 1.979, 1.979, 1.979, 1.979" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.08391, 0.08655, 0.08663, 0.08703, 0.08908, 0.0859", \
            "0.08083, 0.08278, 0.08577, 0.08717, 0.08777, 0.08909", \
            "0.08557, 0.08464, 0.08516, 0.0868, 0.08821, 0.08905", \
            "0.1522, 0.1363, 0.1131, 0.09955, 0.09385, 0.0919", \
            "0.273, 0.2462, 0.1893, 0.1401, 0.1152, 0.1043" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.001429, 0.002672, 0.003463, 0.003308, 0.00333, 0.003486", \
            "-0.002438, -0.0009267, 0.001327, 0.002381, 0.002823, 0.003053", \
            "0.004904, 0.001482, 0.0007493, 0.00173, 0.002301, 0.002609", \
            "0.08131, 0.06105, 0.03043, 0.01391, 0.00779, 0.005476", \
            "0.1923, 0.164, 0.1054, 0.05375, 0.02773, 0.01701" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05614, 0.05693, 0.05686, 0.05739, 0.05792, 0.05802", \
            "0.05448, 0.05587, 0.05677, 0.05613, 0.05655, 0.05725", \
            "0.05386, 0.05691, 0.05748, 0.05823, 0.05856, 0.05883", \
            "0.0658, 0.07491, 0.06959, 0.06847, 0.06805, 0.06808", \
            "0.08318, 0.1099, 0.1029, 0.08924, 0.08582, 0.08492" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04778, 0.04832, 0.04787, 0.04845, 0.04842, 0.04856", \
            "0.04713, 0.04742, 0.04757, 0.04795, 0.04814, 0.04827", \
            "0.04794, 0.04867, 0.0491, 0.04936, 0.04952, 0.04966", \
            "0.05449, 0.05622, 0.05772, 0.05875, 0.05956, 0.06011", \
            "0.06323, 0.06578, 0.0684, 0.07073, 0.07303, 0.07485" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.05078;
      rise_capacitance : 0.05146;
      rise_capacitance_range (0.04504, 0.05789);
      fall_capacitance : 0.0501;
      fall_capacitance_range (0.04349, 0.0567);
      internal_power () {
        rise_power (scalar) {
          values ("-0.03193");
        }
        fall_power (scalar) {
          values ("0.0325");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.02307;
      rise_capacitance : 0.02306;
      rise_capacitance_range (0.02018, 0.02595);
      fall_capacitance : 0.02308;
      fall_capacitance_range (0.02022, 0.02593);
    }
  }
}
