/* flintmux_tbuf_4_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_4_typ_1p20V_25C) {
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
  operating_conditions (flintmux_tbuf_4_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_tbuf_4_typ_1p20V_25C;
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
    cell_leakage_power : 310.5;
    leakage_power () {
      value : 390.6;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 254.6;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 388;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 208.8;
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
            "0.09119, 0.119, 0.1996, 0.4058, 0.8694, 1.641", \
            "0.1363, 0.1668, 0.249, 0.4562, 0.9192, 1.691", \
            "0.2372, 0.2816, 0.3724, 0.58, 1.043, 1.815", \
            "0.5389, 0.6343, 0.7975, 1.027, 1.491, 2.263", \
            "0.8813, 1.032, 1.281, 1.575, 2.053, 2.826" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02511, 0.05327, 0.1618, 0.4598, 1.132, 2.253", \
            "0.03157, 0.05791, 0.1634, 0.4602, 1.132, 2.253", \
            "0.05503, 0.0805, 0.1725, 0.4629, 1.133, 2.253", \
            "0.1237, 0.1721, 0.2531, 0.4864, 1.138, 2.256", \
            "0.1965, 0.2677, 0.3678, 0.5559, 1.156, 2.26" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0911, 0.1156, 0.1781, 0.3284, 0.6641, 1.222", \
            "0.1282, 0.1549, 0.2201, 0.3712, 0.7063, 1.265", \
            "0.2127, 0.2502, 0.3249, 0.4797, 0.816, 1.374", \
            "0.4038, 0.4853, 0.627, 0.8181, 1.161, 1.722", \
            "0.3651, 0.4961, 0.717, 0.9794, 1.351, 1.915" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02261, 0.04348, 0.1155, 0.3139, 0.7666, 1.522", \
            "0.02772, 0.04801, 0.1185, 0.3151, 0.7666, 1.522", \
            "0.04834, 0.06807, 0.1313, 0.3222, 0.769, 1.522", \
            "0.1132, 0.152, 0.2169, 0.3635, 0.7821, 1.529", \
            "0.1834, 0.2439, 0.3273, 0.4526, 0.8204, 1.542" \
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
            "0.1129, 0.1398, 0.2196, 0.427, 0.892, 1.663", \
            "0.1419, 0.1688, 0.2492, 0.4577, 0.92, 1.691", \
            "0.1936, 0.2207, 0.3007, 0.5067, 0.9691, 1.74", \
            "0.2687, 0.2988, 0.3803, 0.5865, 1.049, 1.819", \
            "0.2559, 0.2908, 0.3748, 0.5808, 1.043, 1.813" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02616, 0.05409, 0.1619, 0.46, 1.133, 2.254", \
            "0.0263, 0.05421, 0.162, 0.4602, 1.133, 2.254", \
            "0.02669, 0.05459, 0.1622, 0.4601, 1.133, 2.254", \
            "0.03222, 0.05876, 0.1637, 0.4603, 1.133, 2.254", \
            "0.04081, 0.06616, 0.1668, 0.4609, 1.133, 2.254" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.09462, 0.1185, 0.1809, 0.3313, 0.667, 1.225", \
            "0.134, 0.1588, 0.2218, 0.3724, 0.7079, 1.266", \
            "0.2246, 0.2562, 0.3246, 0.4764, 0.8114, 1.369", \
            "0.3669, 0.4351, 0.5415, 0.7066, 1.043, 1.601", \
            "0.3545, 0.4616, 0.6268, 0.834, 1.182, 1.74" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02415, 0.04483, 0.1159, 0.3139, 0.7665, 1.522", \
            "0.02612, 0.04651, 0.1169, 0.3142, 0.7667, 1.522", \
            "0.0392, 0.05762, 0.1236, 0.3167, 0.7672, 1.522", \
            "0.1046, 0.1234, 0.171, 0.335, 0.7725, 1.524", \
            "0.1717, 0.2036, 0.2573, 0.3918, 0.7926, 1.53" \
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
            "0.04294, 0.04294, 0.04294, 0.04294, 0.04294, 0.04294", \
            "0.08619, 0.08619, 0.08619, 0.08619, 0.08619, 0.08619", \
            "0.1766, 0.1766, 0.1766, 0.1766, 0.1766, 0.1766", \
            "0.3996, 0.3996, 0.3996, 0.3996, 0.3996, 0.3996", \
            "0.5983, 0.5983, 0.5983, 0.5983, 0.5983, 0.5983" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02506, 0.02506, 0.02506, 0.02506, 0.02506, 0.02506", \
            "0.05722, 0.05722, 0.05722, 0.05722, 0.05722, 0.05722", \
            "0.1504, 0.1504, 0.1504, 0.1504, 0.1504, 0.1504", \
            "0.4602, 0.4602, 0.4602, 0.4602, 0.4602, 0.4602", \
            "0.8193, 0.8193, 0.8193, 0.8193, 0.8193, 0.8193" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.06445, 0.06445, 0.06445, 0.06445, 0.06445, 0.06445", \
            "0.09601, 0.09601, 0.09601, 0.09601, 0.09601, 0.09601", \
            "0.1605, 0.1605, 0.1605, 0.1605, 0.1605, 0.1605", \
            "0.3327, 0.3327, 0.3327, 0.3327, 0.3327, 0.3327", \
            "0.5075, 0.5075, 0.5075, 0.5075, 0.5075, 0.5075" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02505, 0.02505, 0.02505, 0.02505, 0.02505, 0.02505", \
            "0.02877, 0.02877, 0.02877, 0.02877, 0.02877, 0.02877", \
            "0.04556, 0.04556, 0.04556, 0.04556, 0.04556, 0.04556", \
            "0.1029, 0.1029, 0.1029, 0.1029, 0.1029, 0.1029", \
            "0.1622, 0.1622, 0.1622, 0.1622, 0.1622, 0.1622" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.00954, 0.01025, 0.01079, 0.01093, 0.01067, 0.01066", \
            "0.008155, 0.008649, 0.009324, 0.009802, 0.009894, 0.00992", \
            "0.009271, 0.009505, 0.01005, 0.01058, 0.01083, 0.01093", \
            "0.02515, 0.02505, 0.02555, 0.02626, 0.02677, 0.02704", \
            "0.04979, 0.04953, 0.0498, 0.0506, 0.05131, 0.05172" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02417, 0.02499, 0.02529, 0.02527, 0.02524, 0.02512", \
            "0.02286, 0.02353, 0.02416, 0.02446, 0.02452, 0.02456", \
            "0.0239, 0.02422, 0.0249, 0.02539, 0.0256, 0.02568", \
            "0.03998, 0.03976, 0.0402, 0.04107, 0.04167, 0.04196", \
            "0.065, 0.06455, 0.06473, 0.0655, 0.06645, 0.06695" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02709, 0.0271, 0.02716, 0.02675, 0.02695, 0.02695", \
            "0.02653, 0.02652, 0.0266, 0.02656, 0.02656, 0.02656", \
            "0.02808, 0.02809, 0.02813, 0.02806, 0.02805, 0.02805", \
            "0.04035, 0.04035, 0.04036, 0.04037, 0.04035, 0.04035", \
            "0.05855, 0.05857, 0.05857, 0.05857, 0.05857, 0.05857" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02946, 0.02945, 0.02946, 0.02942, 0.02913, 0.02913", \
            "0.02887, 0.02887, 0.02887, 0.0288, 0.029, 0.029", \
            "0.0313, 0.03129, 0.03131, 0.03137, 0.03137, 0.03137", \
            "0.05183, 0.05198, 0.05218, 0.05232, 0.05237, 0.05239", \
            "0.08322, 0.08332, 0.08365, 0.08393, 0.08416, 0.08423" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.008227;
      rise_capacitance : 0.0082;
      rise_capacitance_range (0.006193, 0.01021);
      fall_capacitance : 0.008253;
      fall_capacitance_range (0.006288, 0.01022);
      internal_power () {
        rise_power (scalar) {
          values ("-0.003912");
        }
        fall_power (scalar) {
          values ("0.004239");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01205;
      rise_capacitance : 0.01206;
      rise_capacitance_range (0.01151, 0.0126);
      fall_capacitance : 0.01205;
      fall_capacitance_range (0.01152, 0.01258);
    }
  }
}
