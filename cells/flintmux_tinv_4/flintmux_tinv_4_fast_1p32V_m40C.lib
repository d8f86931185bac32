/* flintmux_tinv_4_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_4_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_tinv_4_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_tinv_4_fast_1p32V_m40C;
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
    cell_leakage_power : 486.5;
    leakage_power () {
      value : 995.3;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 69.09;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 837.5;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 44.07;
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
            "0.02632, 0.04697, 0.116, 0.2961, 0.7002, 1.373", \
            "0.04857, 0.07764, 0.1543, 0.3364, 0.741, 1.414", \
            "0.09776, 0.1408, 0.2489, 0.4538, 0.8628, 1.537", \
            "0.1841, 0.3185, 0.5, 0.8089, 1.315, 2.023", \
            "0.2316, 0.4438, 0.7622, 1.157, 1.789, 2.608" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01992, 0.04461, 0.1399, 0.3944, 0.967, 1.921", \
            "0.04746, 0.07014, 0.1569, 0.4066, 0.9786, 1.933", \
            "0.1406, 0.1576, 0.24, 0.4664, 1.018, 1.968", \
            "0.5272, 0.5356, 0.5957, 0.8107, 1.306, 2.179", \
            "1.044, 1.051, 1.093, 1.281, 1.773, 2.598" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02355, 0.03858, 0.08701, 0.2135, 0.4978, 0.971", \
            "0.04656, 0.07156, 0.1315, 0.262, 0.5467, 1.02", \
            "0.08844, 0.1325, 0.2278, 0.3913, 0.6901, 1.166", \
            "0.1052, 0.2706, 0.4664, 0.7462, 1.166, 1.712", \
            "0.06339, 0.2984, 0.6878, 1.081, 1.637, 2.313" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01506, 0.03144, 0.0954, 0.2672, 0.654, 1.298", \
            "0.04386, 0.05988, 0.1186, 0.2841, 0.6685, 1.312", \
            "0.1351, 0.1491, 0.2082, 0.3623, 0.7252, 1.359", \
            "0.5077, 0.5174, 0.5688, 0.7253, 1.07, 1.649", \
            "1.007, 1.015, 1.058, 1.206, 1.558, 2.131" \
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
            "0.02783, 0.04661, 0.1142, 0.2939, 0.6976, 1.37", \
            "0.04719, 0.0758, 0.1533, 0.334, 0.7374, 1.41", \
            "0.03692, 0.0957, 0.2252, 0.434, 0.8439, 1.517", \
            "-0.2882, -0.1026, 0.2894, 0.7054, 1.228, 1.944", \
            "-0.775, -0.5899, 0.1145, 0.8103, 1.554, 2.391" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01855, 0.04327, 0.1379, 0.3924, 0.9652, 1.92", \
            "0.03356, 0.05912, 0.1466, 0.3941, 0.9657, 1.92", \
            "0.07509, 0.1145, 0.2066, 0.4231, 0.9728, 1.922", \
            "0.193, 0.2609, 0.4662, 0.6755, 1.123, 1.997", \
            "0.3354, 0.4016, 0.6809, 1.065, 1.447, 2.225" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04964, 0.06361, 0.1114, 0.2379, 0.5235, 0.9961", \
            "0.07969, 0.09488, 0.1434, 0.2707, 0.555, 1.028", \
            "0.1231, 0.1425, 0.1941, 0.3209, 0.6048, 1.078", \
            "0.2026, 0.2372, 0.3089, 0.445, 0.7311, 1.205", \
            "0.227, 0.2788, 0.3794, 0.5408, 0.8387, 1.315" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01349, 0.02967, 0.09288, 0.2646, 0.6513, 1.296", \
            "0.01569, 0.03137, 0.09366, 0.2648, 0.6512, 1.296", \
            "0.02256, 0.03741, 0.09595, 0.2655, 0.6516, 1.296", \
            "0.04491, 0.06217, 0.1171, 0.2752, 0.6539, 1.296", \
            "0.07061, 0.09291, 0.1536, 0.3031, 0.668, 1.302" \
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
            "0.03749, 0.03749, 0.03749, 0.03749, 0.03749, 0.03749", \
            "0.06066, 0.06066, 0.06066, 0.06066, 0.06066, 0.06066", \
            "0.1004, 0.1004, 0.1004, 0.1004, 0.1004, 0.1004", \
            "0.1895, 0.1895, 0.1895, 0.1895, 0.1895, 0.1895", \
            "0.2634, 0.2634, 0.2634, 0.2634, 0.2634, 0.2634" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02065, 0.02065, 0.02065, 0.02065, 0.02065, 0.02065", \
            "0.03653, 0.03653, 0.03653, 0.03653, 0.03653, 0.03653", \
            "0.07812, 0.07812, 0.07812, 0.07812, 0.07812, 0.07812", \
            "0.2192, 0.2192, 0.2192, 0.2192, 0.2192, 0.2192", \
            "0.3959, 0.3959, 0.3959, 0.3959, 0.3959, 0.3959" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01897, 0.01897, 0.01897, 0.01897, 0.01897, 0.01897", \
            "0.02368, 0.02368, 0.02368, 0.02368, 0.02368, 0.02368", \
            "0.05502, 0.05502, 0.05502, 0.05502, 0.05502, 0.05502", \
            "0.3398, 0.3398, 0.3398, 0.3398, 0.3398, 0.3398", \
            "0.6377, 0.6377, 0.6377, 0.6377, 0.6377, 0.6377" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02262, 0.02262, 0.02262, 0.02262, 0.02262, 0.02262", \
            "0.07567, 0.07567, 0.07567, 0.07567, 0.07567, 0.07567", \
            "0.2559, 0.2559, 0.2559, 0.2559, 0.2559, 0.2559", \
            "1.158, 1.158, 1.158, 1.158, 1.158, 1.158", \
            "2.307, 2.307, 2.307, 2.307, 2.307, 2.307" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01912, 0.02065, 0.02191, 0.02214, 0.0226, 0.02268", \
            "0.02149, 0.02006, 0.02065, 0.02151, 0.02197, 0.02218", \
            "0.04225, 0.03324, 0.02379, 0.02216, 0.02208, 0.02222", \
            "0.1337, 0.1208, 0.08323, 0.04398, 0.03165, 0.02726", \
            "0.2564, 0.2429, 0.1969, 0.1164, 0.06059, 0.04374" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "-0.00588, -0.004304, -0.003205, -0.002818, -0.00267, -0.002741", \
            "-0.003286, -0.005001, -0.004263, -0.003355, -0.002923, -0.002765", \
            "0.0172, 0.009658, -0.0008944, -0.002853, -0.002898, -0.0028", \
            "0.106, 0.09533, 0.06406, 0.02326, 0.006402, 0.001983", \
            "0.2253, 0.214, 0.1767, 0.1066, 0.04052, 0.0183" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04226, 0.04228, 0.04219, 0.04158, 0.042, 0.04201", \
            "0.0426, 0.04259, 0.04269, 0.04215, 0.04214, 0.04214", \
            "0.04762, 0.04695, 0.04654, 0.04635, 0.04634, 0.04634", \
            "0.0721, 0.07333, 0.06929, 0.06662, 0.06642, 0.06639", \
            "0.1011, 0.1067, 0.1079, 0.09729, 0.09513, 0.0949" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03078, 0.03078, 0.0308, 0.03051, 0.03013, 0.03081", \
            "0.03095, 0.03096, 0.03098, 0.03145, 0.03163, 0.03163", \
            "0.03424, 0.03427, 0.03428, 0.03432, 0.03435, 0.03436", \
            "0.05267, 0.05269, 0.05283, 0.05284, 0.05294, 0.05295", \
            "0.07958, 0.07953, 0.07972, 0.07986, 0.07995, 0.08001" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.009843;
      rise_capacitance : 0.00984;
      rise_capacitance_range (0.005501, 0.01418);
      fall_capacitance : 0.009846;
      fall_capacitance_range (0.005476, 0.01422);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002294");
        }
        fall_power (scalar) {
          values ("0.002299");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0113;
      rise_capacitance : 0.01129;
      rise_capacitance_range (0.01122, 0.01136);
      fall_capacitance : 0.0113;
      fall_capacitance_range (0.01121, 0.01138);
    }
  }
}
