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
            "0.08524, 0.1129, 0.1933, 0.399, 0.8628, 1.634", \
            "0.1137, 0.1411, 0.2218, 0.4277, 0.8908, 1.663", \
            "0.1818, 0.2128, 0.2957, 0.5027, 0.9659, 1.738", \
            "0.3168, 0.3636, 0.4555, 0.663, 1.127, 1.899", \
            "0.4289, 0.4909, 0.6002, 0.8105, 1.274, 2.047" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02456, 0.05293, 0.1617, 0.4598, 1.132, 2.253", \
            "0.02486, 0.05322, 0.1618, 0.46, 1.132, 2.253", \
            "0.03451, 0.0597, 0.1641, 0.4601, 1.132, 2.253", \
            "0.06364, 0.08744, 0.1758, 0.4646, 1.135, 2.254", \
            "0.0894, 0.1178, 0.1973, 0.471, 1.138, 2.256" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.08721, 0.1115, 0.1739, 0.3235, 0.6591, 1.217", \
            "0.1132, 0.1374, 0.2002, 0.3502, 0.6854, 1.244", \
            "0.1689, 0.1971, 0.2641, 0.4163, 0.7514, 1.309", \
            "0.2585, 0.2999, 0.3772, 0.5317, 0.8695, 1.429", \
            "0.3127, 0.3673, 0.4614, 0.6221, 0.9596, 1.52" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0222, 0.04314, 0.1153, 0.3138, 0.7666, 1.522", \
            "0.02263, 0.04351, 0.1155, 0.3142, 0.7667, 1.522", \
            "0.03248, 0.05142, 0.121, 0.3153, 0.7667, 1.522", \
            "0.05971, 0.0781, 0.1361, 0.3232, 0.7735, 1.525", \
            "0.08451, 0.1068, 0.1611, 0.3345, 0.7766, 1.53" \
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
            "0.1107, 0.1375, 0.2172, 0.4226, 0.8877, 1.658", \
            "0.136, 0.163, 0.2441, 0.4506, 0.913, 1.684", \
            "0.1707, 0.1977, 0.2779, 0.4848, 0.947, 1.718", \
            "0.2238, 0.2514, 0.3316, 0.5381, 1, 1.771", \
            "0.25, 0.2789, 0.3598, 0.5661, 1.028, 1.799" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02617, 0.05409, 0.1619, 0.4599, 1.133, 2.254", \
            "0.02617, 0.05416, 0.1622, 0.4601, 1.133, 2.254", \
            "0.02641, 0.05437, 0.1622, 0.4601, 1.133, 2.254", \
            "0.02767, 0.05525, 0.1624, 0.4602, 1.133, 2.254", \
            "0.03037, 0.05726, 0.1632, 0.4602, 1.133, 2.254" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.09185, 0.1157, 0.1781, 0.3278, 0.663, 1.221", \
            "0.1179, 0.1417, 0.2042, 0.3547, 0.6897, 1.248", \
            "0.1695, 0.1971, 0.2628, 0.4139, 0.7488, 1.307", \
            "0.253, 0.2942, 0.3728, 0.5278, 0.8637, 1.422", \
            "0.3032, 0.3576, 0.4531, 0.6163, 0.9535, 1.512" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02412, 0.04478, 0.1159, 0.3139, 0.7666, 1.522", \
            "0.02416, 0.04487, 0.1161, 0.3144, 0.7667, 1.522", \
            "0.03087, 0.05092, 0.1198, 0.315, 0.7668, 1.522", \
            "0.05512, 0.07545, 0.1366, 0.3221, 0.7703, 1.524", \
            "0.07821, 0.1014, 0.1601, 0.3349, 0.7749, 1.527" \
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
            "0.03768, 0.03768, 0.03768, 0.03768, 0.03768, 0.03768", \
            "0.07083, 0.07083, 0.07083, 0.07083, 0.07083, 0.07083", \
            "0.1278, 0.1278, 0.1278, 0.1278, 0.1278, 0.1278", \
            "0.2361, 0.2361, 0.2361, 0.2361, 0.2361, 0.2361", \
            "0.3205, 0.3205, 0.3205, 0.3205, 0.3205, 0.3205" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02035, 0.02035, 0.02035, 0.02035, 0.02035, 0.02035", \
            "0.04238, 0.04238, 0.04238, 0.04238, 0.04238, 0.04238", \
            "0.1053, 0.1053, 0.1053, 0.1053, 0.1053, 0.1053", \
            "0.2898, 0.2898, 0.2898, 0.2898, 0.2898, 0.2898", \
            "0.4913, 0.4913, 0.4913, 0.4913, 0.4913, 0.4913" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.06092, 0.06092, 0.06092, 0.06092, 0.06092, 0.06092", \
            "0.09016, 0.09016, 0.09016, 0.09016, 0.09016, 0.09016", \
            "0.137, 0.137, 0.137, 0.137, 0.137, 0.137", \
            "0.2334, 0.2334, 0.2334, 0.2334, 0.2334, 0.2334", \
            "0.3143, 0.3143, 0.3143, 0.3143, 0.3143, 0.3143" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02466, 0.02466, 0.02466, 0.02466, 0.02466, 0.02466", \
            "0.0266, 0.0266, 0.0266, 0.0266, 0.0266, 0.0266", \
            "0.03509, 0.03509, 0.03509, 0.03509, 0.03509, 0.03509", \
            "0.06254, 0.06254, 0.06254, 0.06254, 0.06254, 0.06254", \
            "0.08888, 0.08888, 0.08888, 0.08888, 0.08888, 0.08888" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.009421, 0.01015, 0.01056, 0.01059, 0.01072, 0.01071", \
            "0.008219, 0.008743, 0.009285, 0.009333, 0.00939, 0.009402", \
            "0.008464, 0.008809, 0.009359, 0.00983, 0.01003, 0.0101", \
            "0.01394, 0.01403, 0.01439, 0.01482, 0.01512, 0.01528", \
            "0.02269, 0.02268, 0.02295, 0.02335, 0.02368, 0.02387" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02402, 0.02483, 0.02506, 0.02503, 0.0242, 0.02423", \
            "0.02295, 0.02361, 0.02413, 0.02397, 0.02379, 0.0234", \
            "0.0233, 0.02376, 0.02441, 0.02473, 0.0247, 0.02435", \
            "0.02897, 0.02908, 0.02956, 0.03004, 0.03025, 0.03011", \
            "0.03787, 0.03782, 0.03817, 0.03864, 0.03898, 0.03902" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02699, 0.02698, 0.02689, 0.0269, 0.02678, 0.02679", \
            "0.02657, 0.0266, 0.02674, 0.02653, 0.02652, 0.02653", \
            "0.02763, 0.02764, 0.02764, 0.02774, 0.02774, 0.02774", \
            "0.03443, 0.03443, 0.03445, 0.03445, 0.03445, 0.03445", \
            "0.04455, 0.04455, 0.04455, 0.04466, 0.04466, 0.04467" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02924, 0.02925, 0.02923, 0.02921, 0.02919, 0.02919", \
            "0.02885, 0.02886, 0.02894, 0.02844, 0.02858, 0.02858", \
            "0.03008, 0.03008, 0.03009, 0.03046, 0.03046, 0.03046", \
            "0.03897, 0.03897, 0.03898, 0.03902, 0.03902, 0.03902", \
            "0.05302, 0.05303, 0.05305, 0.05307, 0.05307, 0.05308" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.008229;
      rise_capacitance : 0.008205;
      rise_capacitance_range (0.006196, 0.01021);
      fall_capacitance : 0.008253;
      fall_capacitance_range (0.00629, 0.01022);
      internal_power () {
        rise_power (scalar) {
          values ("-0.003915");
        }
        fall_power (scalar) {
          values ("0.004237");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01205;
      rise_capacitance : 0.01205;
      rise_capacitance_range (0.01151, 0.01259);
      fall_capacitance : 0.01205;
      fall_capacitance_range (0.01151, 0.01259);
    }
  }
}
