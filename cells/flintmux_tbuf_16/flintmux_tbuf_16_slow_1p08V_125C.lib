/* flintmux_tbuf_16_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_16_slow_1p08V_125C) {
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
  operating_conditions (flintmux_tbuf_16_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_tbuf_16_slow_1p08V_125C;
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
  cell (flintmux_tbuf_16) {
    area : 83.4624;
    cell_footprint : "tbuf";
    cell_leakage_power : 6380;
    leakage_power () {
      value : 11630;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 3225;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 6053;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 4614;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "A";
      min_capacitance : 0.016;
      three_state : "TE_B";
      max_capacitance : 4.8;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1421, 0.1906, 0.3569, 0.7926, 1.774, 3.405", \
            "0.1774, 0.2258, 0.3927, 0.829, 1.808, 3.44", \
            "0.2744, 0.323, 0.4904, 0.9276, 1.907, 3.539", \
            "0.485, 0.5405, 0.7099, 1.147, 2.126, 3.758", \
            "0.6448, 0.7079, 0.8846, 1.32, 2.299, 3.93" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05005, 0.1086, 0.3357, 0.9453, 2.317, 4.602", \
            "0.05017, 0.1088, 0.3359, 0.9454, 2.317, 4.601", \
            "0.05234, 0.1096, 0.3358, 0.9453, 2.317, 4.602", \
            "0.0712, 0.1247, 0.3392, 0.9455, 2.317, 4.602", \
            "0.09376, 0.1462, 0.3493, 0.9464, 2.317, 4.602" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1538, 0.1952, 0.3165, 0.6278, 1.324, 2.481", \
            "0.1889, 0.2285, 0.3514, 0.6627, 1.358, 2.516", \
            "0.2855, 0.3256, 0.4492, 0.7611, 1.457, 2.614", \
            "0.4978, 0.5447, 0.6746, 0.9874, 1.683, 2.841", \
            "0.6559, 0.7108, 0.8492, 1.163, 1.859, 3.017" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04521, 0.08687, 0.2394, 0.6512, 1.579, 3.124", \
            "0.0453, 0.08715, 0.2399, 0.6514, 1.579, 3.124", \
            "0.04694, 0.08832, 0.2399, 0.6514, 1.579, 3.124", \
            "0.06395, 0.1043, 0.248, 0.6525, 1.579, 3.124", \
            "0.08607, 0.1261, 0.2618, 0.6556, 1.58, 3.125" \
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
            "0.03205, 0.07193, 0.2282, 0.635, 1.549, 3.072", \
            "0.06162, 0.1048, 0.2607, 0.6679, 1.582, 3.105", \
            "0.0982, 0.1869, 0.3601, 0.7672, 1.681, 3.204", \
            "0.08799, 0.3041, 0.6787, 1.163, 2.077, 3.6", \
            "-0.0358, 0.3076, 0.9043, 1.632, 2.605, 4.127" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02711, 0.09775, 0.3325, 0.9454, 2.317, 4.602", \
            "0.04121, 0.1009, 0.3326, 0.9453, 2.317, 4.602", \
            "0.09025, 0.1593, 0.3456, 0.9454, 2.317, 4.602", \
            "0.237, 0.3792, 0.5865, 1.033, 2.317, 4.602", \
            "0.4104, 0.6132, 0.9047, 1.347, 2.423, 4.602" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0943, 0.1308, 0.2486, 0.5528, 1.236, 2.372", \
            "0.1281, 0.1654, 0.283, 0.5876, 1.27, 2.407", \
            "0.2132, 0.2542, 0.3725, 0.6769, 1.359, 2.496", \
            "0.3685, 0.4289, 0.5559, 0.8599, 1.541, 2.677", \
            "0.4728, 0.553, 0.6971, 1, 1.681, 2.816" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1037, 0.08842, 0.2388, 0.6512, 1.579, 3.125", \
            "0.05867, 0.08805, 0.2392, 0.6514, 1.579, 3.125", \
            "0.06349, 0.09373, 0.2399, 0.6513, 1.579, 3.125", \
            "0.1075, 0.1295, 0.2521, 0.6535, 1.579, 3.125", \
            "0.1533, 0.1741, 0.2774, 0.6587, 1.581, 3.124" \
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
            "0.05048, 0.05048, 0.05048, 0.05048, 0.05048, 0.05048", \
            "0.08494, 0.08494, 0.08494, 0.08494, 0.08494, 0.08494", \
            "0.1454, 0.1454, 0.1454, 0.1454, 0.1454, 0.1454", \
            "0.2621, 0.2621, 0.2621, 0.2621, 0.2621, 0.2621", \
            "0.3411, 0.3411, 0.3411, 0.3411, 0.3411, 0.3411" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02821, 0.02821, 0.02821, 0.02821, 0.02821, 0.02821", \
            "0.04904, 0.04904, 0.04904, 0.04904, 0.04904, 0.04904", \
            "0.1105, 0.1105, 0.1105, 0.1105, 0.1105, 0.1105", \
            "0.2996, 0.2996, 0.2996, 0.2996, 0.2996, 0.2996", \
            "0.4969, 0.4969, 0.4969, 0.4969, 0.4969, 0.4969" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01524, 0.01524, 0.01524, 0.01524, 0.01524, 0.01524", \
            "0.006587, 0.006587, 0.006587, 0.006587, 0.006587, 0.006587", \
            "-0.006848, -0.006848, -0.006848, -0.006848, -0.006848, -0.006848", \
            "-0.05165, -0.05165, -0.05165, -0.05165, -0.05165, -0.05165", \
            "-0.108, -0.108, -0.108, -0.108, -0.108, -0.108" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02367, 0.02367, 0.02367, 0.02367, 0.02367, 0.02367", \
            "0.07474, 0.07474, 0.07474, 0.07474, 0.07474, 0.07474", \
            "0.2384, 0.2384, 0.2384, 0.2384, 0.2384, 0.2384", \
            "0.9025, 0.9025, 0.9025, 0.9025, 0.9025, 0.9025", \
            "1.791, 1.791, 1.791, 1.791, 1.791, 1.791" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.08298, 0.08643, 0.08715, 0.08762, 0.08883, 0.08925", \
            "0.08207, 0.08372, 0.08563, 0.08626, 0.08696, 0.0874", \
            "0.0807, 0.0821, 0.08472, 0.08537, 0.0863, 0.08684", \
            "0.08698, 0.08767, 0.08924, 0.09101, 0.09225, 0.09295", \
            "0.1008, 0.1003, 0.101, 0.1024, 0.1037, 0.1045" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0998, 0.1081, 0.1085, 0.1095, 0.1095, 0.1099", \
            "0.1021, 0.1045, 0.1067, 0.1078, 0.1085, 0.1088", \
            "0.1014, 0.1034, 0.1064, 0.1075, 0.1091, 0.1085", \
            "0.109, 0.1095, 0.1115, 0.1136, 0.1149, 0.1152", \
            "0.1236, 0.1227, 0.1231, 0.1245, 0.1259, 0.1264" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0466, 0.04791, 0.04847, 0.04898, 0.04958, 0.05002", \
            "0.04556, 0.04689, 0.04766, 0.0484, 0.04898, 0.04941", \
            "0.0464, 0.04711, 0.04794, 0.04846, 0.04897, 0.04937", \
            "0.05065, 0.05041, 0.05041, 0.05092, 0.05148, 0.05191", \
            "0.0566, 0.05564, 0.05518, 0.05518, 0.05557, 0.05595" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04541, 0.04863, 0.04663, 0.04834, 0.04884, 0.04959", \
            "0.04618, 0.04622, 0.04699, 0.04761, 0.04827, 0.04879", \
            "0.04584, 0.04642, 0.04734, 0.04828, 0.04899, 0.04952", \
            "0.04786, 0.04853, 0.04961, 0.05055, 0.0512, 0.0517", \
            "0.0521, 0.05263, 0.05353, 0.05453, 0.05531, 0.0558" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.02499;
      rise_capacitance : 0.02499;
      rise_capacitance_range (0.02499, 0.02499);
      fall_capacitance : 0.02499;
      fall_capacitance_range (0.02499, 0.02499);
      internal_power () {
        rise_power (scalar) {
          values ("0.03484");
        }
        fall_power (scalar) {
          values ("0.05713");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.02226;
      rise_capacitance : 0.02225;
      rise_capacitance_range (0.01995, 0.02455);
      fall_capacitance : 0.02226;
      fall_capacitance_range (0.01996, 0.02456);
    }
  }
}
