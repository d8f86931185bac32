/* flintmux_tbuf_4_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_4_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_tbuf_4_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_tbuf_4_fast_1p32V_m40C;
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
  cell (flintmux_tbuf_4) {
    area : 21.7728;
    cell_footprint : "tbuf";
    cell_leakage_power : 496.4;
    leakage_power () {
      value : 923.7;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 251.8;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 646.4;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 163.8;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "A";
      min_capacitance : 0.004;
      three_state : "TE_B";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04955, 0.0667, 0.1175, 0.2482, 0.5414, 1.032", \
            "0.07448, 0.09226, 0.1435, 0.2748, 0.5683, 1.058", \
            "0.1145, 0.136, 0.189, 0.3215, 0.6155, 1.105", \
            "0.1894, 0.2246, 0.2893, 0.4234, 0.7185, 1.209", \
            "0.2458, 0.2945, 0.3774, 0.5197, 0.8203, 1.311" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01472, 0.03303, 0.1031, 0.2943, 0.7255, 1.444", \
            "0.01682, 0.03428, 0.1033, 0.2946, 0.7254, 1.444", \
            "0.02535, 0.04061, 0.1061, 0.2958, 0.7255, 1.444", \
            "0.04817, 0.06507, 0.1196, 0.3005, 0.7287, 1.446", \
            "0.07061, 0.09127, 0.1433, 0.3148, 0.7372, 1.45" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0583, 0.07474, 0.1167, 0.2171, 0.4406, 0.8149", \
            "0.08277, 0.0997, 0.1423, 0.2431, 0.4672, 0.8405", \
            "0.122, 0.1426, 0.1886, 0.2922, 0.5168, 0.8901", \
            "0.1988, 0.231, 0.2886, 0.3953, 0.6216, 0.997", \
            "0.2598, 0.3037, 0.3773, 0.4941, 0.727, 1.103" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01493, 0.02927, 0.07892, 0.2153, 0.5264, 1.045", \
            "0.01697, 0.03043, 0.07935, 0.2155, 0.5265, 1.045", \
            "0.025, 0.03771, 0.08443, 0.2185, 0.527, 1.045", \
            "0.04562, 0.05978, 0.1001, 0.2256, 0.5322, 1.049", \
            "0.0664, 0.08328, 0.1237, 0.2424, 0.5429, 1.055" \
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
            "0.067, 0.08359, 0.1341, 0.2648, 0.5589, 1.048", \
            "0.08625, 0.103, 0.1538, 0.2847, 0.5786, 1.068", \
            "0.1117, 0.1285, 0.1793, 0.3134, 0.6051, 1.094", \
            "0.157, 0.1748, 0.226, 0.3579, 0.6513, 1.14", \
            "0.1873, 0.2066, 0.2586, 0.39, 0.6835, 1.173" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01569, 0.03371, 0.1032, 0.2943, 0.7256, 1.444", \
            "0.01575, 0.03389, 0.1034, 0.2947, 0.7256, 1.444", \
            "0.01598, 0.034, 0.1033, 0.2949, 0.7257, 1.444", \
            "0.01792, 0.03545, 0.1039, 0.295, 0.7256, 1.444", \
            "0.02069, 0.0377, 0.1048, 0.2951, 0.7258, 1.444" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.06191, 0.07803, 0.12, 0.2203, 0.4439, 0.8178", \
            "0.08254, 0.09912, 0.1413, 0.2421, 0.4663, 0.8396", \
            "0.1154, 0.136, 0.1818, 0.2842, 0.5085, 0.8817", \
            "0.1809, 0.2124, 0.2708, 0.3788, 0.6048, 0.9788", \
            "0.2274, 0.2692, 0.3419, 0.4613, 0.6961, 1.072" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0162, 0.03042, 0.07931, 0.2153, 0.5266, 1.045", \
            "0.01736, 0.03111, 0.07969, 0.2157, 0.5265, 1.046", \
            "0.02389, 0.03764, 0.08414, 0.2177, 0.5268, 1.046", \
            "0.04222, 0.05753, 0.1005, 0.2264, 0.5311, 1.048", \
            "0.05968, 0.07758, 0.1216, 0.2444, 0.5445, 1.054" \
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
            "0.02488, 0.02488, 0.02488, 0.02488, 0.02488, 0.02488", \
            "0.04919, 0.04919, 0.04919, 0.04919, 0.04919, 0.04919", \
            "0.08104, 0.08104, 0.08104, 0.08104, 0.08104, 0.08104", \
            "0.1312, 0.1312, 0.1312, 0.1312, 0.1312, 0.1312", \
            "0.1608, 0.1608, 0.1608, 0.1608, 0.1608, 0.1608" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01308, 0.01308, 0.01308, 0.01308, 0.01308, 0.01308", \
            "0.03689, 0.03689, 0.03689, 0.03689, 0.03689, 0.03689", \
            "0.09301, 0.09301, 0.09301, 0.09301, 0.09301, 0.09301", \
            "0.2694, 0.2694, 0.2694, 0.2694, 0.2694, 0.2694", \
            "0.4744, 0.4744, 0.4744, 0.4744, 0.4744, 0.4744" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04291, 0.04291, 0.04291, 0.04291, 0.04291, 0.04291", \
            "0.0624, 0.0624, 0.0624, 0.0624, 0.0624, 0.0624", \
            "0.08986, 0.08986, 0.08986, 0.08986, 0.08986, 0.08986", \
            "0.1396, 0.1396, 0.1396, 0.1396, 0.1396, 0.1396", \
            "0.1743, 0.1743, 0.1743, 0.1743, 0.1743, 0.1743" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01776, 0.01776, 0.01776, 0.01776, 0.01776, 0.01776", \
            "0.01992, 0.01992, 0.01992, 0.01992, 0.01992, 0.01992", \
            "0.02794, 0.02794, 0.02794, 0.02794, 0.02794, 0.02794", \
            "0.05173, 0.05173, 0.05173, 0.05173, 0.05173, 0.05173", \
            "0.07459, 0.07459, 0.07459, 0.07459, 0.07459, 0.07459" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01112, 0.01204, 0.01256, 0.01233, 0.01228, 0.01298", \
            "0.01015, 0.01077, 0.01156, 0.01198, 0.01181, 0.01184", \
            "0.01383, 0.01414, 0.0148, 0.01535, 0.01582, 0.01592", \
            "0.0355, 0.03562, 0.03608, 0.03666, 0.03708, 0.03731", \
            "0.06684, 0.06697, 0.06741, 0.06796, 0.06844, 0.06874" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0306, 0.03165, 0.03212, 0.03187, 0.03082, 0.03096", \
            "0.03003, 0.0308, 0.03158, 0.03182, 0.03149, 0.03084", \
            "0.03412, 0.03456, 0.03536, 0.03598, 0.03599, 0.03542", \
            "0.05619, 0.05639, 0.05702, 0.05769, 0.05805, 0.05797", \
            "0.0877, 0.0879, 0.08849, 0.08915, 0.08966, 0.08985" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03522, 0.03522, 0.03516, 0.03519, 0.03548, 0.0354", \
            "0.0359, 0.03589, 0.03607, 0.03585, 0.03595, 0.03595", \
            "0.04136, 0.04136, 0.04139, 0.04234, 0.04263, 0.04263", \
            "0.06734, 0.06734, 0.06736, 0.06704, 0.06698, 0.06699", \
            "0.1037, 0.1036, 0.1037, 0.1036, 0.1037, 0.1037" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03857, 0.0386, 0.03853, 0.03843, 0.03812, 0.03858", \
            "0.03932, 0.03933, 0.0394, 0.04026, 0.03977, 0.03977", \
            "0.04628, 0.04627, 0.04628, 0.04622, 0.04648, 0.04648", \
            "0.08251, 0.08252, 0.08255, 0.08262, 0.0825, 0.08251", \
            "0.1334, 0.1335, 0.1336, 0.1336, 0.1336, 0.1336" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.009317;
      rise_capacitance : 0.009282;
      rise_capacitance_range (0.006939, 0.01163);
      fall_capacitance : 0.009352;
      fall_capacitance_range (0.007078, 0.01163);
      internal_power () {
        rise_power (scalar) {
          values ("-0.004974");
        }
        fall_power (scalar) {
          values ("0.005551");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01411;
      rise_capacitance : 0.01411;
      rise_capacitance_range (0.0135, 0.01473);
      fall_capacitance : 0.01411;
      fall_capacitance_range (0.0135, 0.01473);
    }
  }
}
