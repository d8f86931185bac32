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
    cell_leakage_power : 467.2;
    leakage_power () {
      value : 863.1;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 250.7;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 593.4;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 161.8;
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
            "0.0636, 0.08253, 0.1347, 0.2659, 0.5599, 1.05", \
            "0.09014, 0.1102, 0.1634, 0.2952, 0.5894, 1.079", \
            "0.1349, 0.1589, 0.2141, 0.3464, 0.6409, 1.131", \
            "0.2338, 0.2708, 0.3384, 0.4729, 0.7678, 1.258", \
            "0.3229, 0.3727, 0.458, 0.6011, 0.901, 1.392" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01766, 0.03582, 0.1047, 0.2953, 0.7264, 1.445", \
            "0.02073, 0.03821, 0.1059, 0.2957, 0.7265, 1.445", \
            "0.02917, 0.04511, 0.1087, 0.2969, 0.7272, 1.445", \
            "0.05118, 0.06922, 0.1236, 0.3021, 0.7294, 1.447", \
            "0.07296, 0.09466, 0.1476, 0.3164, 0.7378, 1.45" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0604, 0.07693, 0.119, 0.2196, 0.4442, 0.8175", \
            "0.08313, 0.1007, 0.1444, 0.2458, 0.4704, 0.8438", \
            "0.1164, 0.1374, 0.1834, 0.2863, 0.5118, 0.8853", \
            "0.1688, 0.2011, 0.2591, 0.3656, 0.5918, 0.9664", \
            "0.1966, 0.2402, 0.3138, 0.4299, 0.6621, 1.039" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01535, 0.02956, 0.07901, 0.2153, 0.5265, 1.045", \
            "0.01823, 0.03208, 0.08082, 0.2163, 0.5265, 1.045", \
            "0.02616, 0.03881, 0.0846, 0.2186, 0.5284, 1.046", \
            "0.04662, 0.06118, 0.1011, 0.2261, 0.5318, 1.049", \
            "0.0671, 0.08466, 0.1246, 0.2422, 0.5426, 1.055" \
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
            "0.07692, 0.09507, 0.1467, 0.2783, 0.5734, 1.063", \
            "0.09392, 0.1122, 0.1643, 0.2964, 0.5897, 1.079", \
            "0.1131, 0.1314, 0.1833, 0.3161, 0.6092, 1.098", \
            "0.1354, 0.1546, 0.2068, 0.3386, 0.632, 1.121", \
            "0.1364, 0.157, 0.2101, 0.3417, 0.6353, 1.125" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01806, 0.0362, 0.1048, 0.2953, 0.7265, 1.445", \
            "0.01811, 0.03639, 0.105, 0.2957, 0.7266, 1.445", \
            "0.01828, 0.03652, 0.1049, 0.2958, 0.7266, 1.445", \
            "0.01996, 0.03774, 0.1055, 0.2959, 0.7265, 1.445", \
            "0.02257, 0.0399, 0.1065, 0.2961, 0.7266, 1.445" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.06269, 0.07865, 0.1204, 0.2211, 0.4464, 0.8197", \
            "0.08519, 0.1023, 0.1453, 0.2461, 0.4706, 0.8438", \
            "0.1132, 0.1341, 0.1803, 0.2822, 0.5068, 0.8801", \
            "0.1548, 0.1869, 0.2457, 0.3535, 0.5794, 0.953", \
            "0.1707, 0.213, 0.2861, 0.4044, 0.6379, 1.014" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01608, 0.03023, 0.07916, 0.2153, 0.5265, 1.045", \
            "0.01818, 0.03219, 0.08047, 0.2159, 0.5265, 1.046", \
            "0.02487, 0.03847, 0.0845, 0.2175, 0.5275, 1.046", \
            "0.04369, 0.05893, 0.1012, 0.2263, 0.531, 1.048", \
            "0.06126, 0.07909, 0.1223, 0.2432, 0.5434, 1.054" \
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
            "0.03381, 0.03381, 0.03381, 0.03381, 0.03381, 0.03381", \
            "0.06143, 0.06143, 0.06143, 0.06143, 0.06143, 0.06143", \
            "0.09953, 0.09953, 0.09953, 0.09953, 0.09953, 0.09953", \
            "0.1754, 0.1754, 0.1754, 0.1754, 0.1754, 0.1754", \
            "0.2386, 0.2386, 0.2386, 0.2386, 0.2386, 0.2386" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02032, 0.02032, 0.02032, 0.02032, 0.02032, 0.02032", \
            "0.04415, 0.04415, 0.04415, 0.04415, 0.04415, 0.04415", \
            "0.09625, 0.09625, 0.09625, 0.09625, 0.09625, 0.09625", \
            "0.2569, 0.2569, 0.2569, 0.2569, 0.2569, 0.2569", \
            "0.4406, 0.4406, 0.4406, 0.4406, 0.4406, 0.4406" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04623, 0.04623, 0.04623, 0.04623, 0.04623, 0.04623", \
            "0.06762, 0.06762, 0.06762, 0.06762, 0.06762, 0.06762", \
            "0.09995, 0.09995, 0.09995, 0.09995, 0.09995, 0.09995", \
            "0.1701, 0.1701, 0.1701, 0.1701, 0.1701, 0.1701", \
            "0.2331, 0.2331, 0.2331, 0.2331, 0.2331, 0.2331" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01764, 0.01764, 0.01764, 0.01764, 0.01764, 0.01764", \
            "0.02062, 0.02062, 0.02062, 0.02062, 0.02062, 0.02062", \
            "0.02879, 0.02879, 0.02879, 0.02879, 0.02879, 0.02879", \
            "0.05165, 0.05165, 0.05165, 0.05165, 0.05165, 0.05165", \
            "0.07375, 0.07375, 0.07375, 0.07375, 0.07375, 0.07375" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01103, 0.0119, 0.01264, 0.01309, 0.0126, 0.01255", \
            "0.01, 0.01058, 0.01139, 0.01177, 0.01255, 0.0126", \
            "0.01279, 0.01307, 0.01372, 0.01431, 0.01465, 0.01475", \
            "0.02968, 0.02976, 0.03021, 0.03077, 0.03119, 0.03141", \
            "0.05429, 0.05435, 0.0548, 0.05536, 0.05578, 0.05606" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02955, 0.0306, 0.03117, 0.03123, 0.03101, 0.03105", \
            "0.02872, 0.02947, 0.03033, 0.03092, 0.03166, 0.03174", \
            "0.03188, 0.03228, 0.03306, 0.03368, 0.03391, 0.03404", \
            "0.04934, 0.04946, 0.05, 0.05066, 0.05115, 0.05137", \
            "0.07414, 0.07424, 0.07464, 0.07526, 0.07594, 0.07625" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03366, 0.03368, 0.03368, 0.0334, 0.03307, 0.03304", \
            "0.03395, 0.03395, 0.03395, 0.03426, 0.03426, 0.03426", \
            "0.03829, 0.0383, 0.03828, 0.03895, 0.03887, 0.03888", \
            "0.05868, 0.05874, 0.05874, 0.05872, 0.05903, 0.05906", \
            "0.08729, 0.08732, 0.08729, 0.0873, 0.08751, 0.08754" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03666, 0.03666, 0.0367, 0.03665, 0.0365, 0.03612", \
            "0.03697, 0.03698, 0.03705, 0.03771, 0.037, 0.037", \
            "0.04253, 0.04254, 0.04255, 0.04232, 0.0426, 0.0426", \
            "0.07104, 0.0711, 0.07108, 0.07113, 0.0713, 0.07132", \
            "0.1112, 0.1113, 0.1112, 0.1112, 0.1115, 0.1116" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.008548;
      rise_capacitance : 0.008528;
      rise_capacitance_range (0.006388, 0.01067);
      fall_capacitance : 0.008567;
      fall_capacitance_range (0.006493, 0.01064);
      internal_power () {
        rise_power (scalar) {
          values ("-0.004889");
        }
        fall_power (scalar) {
          values ("0.005331");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01269;
      rise_capacitance : 0.01266;
      rise_capacitance_range (0.01211, 0.01321);
      fall_capacitance : 0.01271;
      fall_capacitance_range (0.01214, 0.01328);
    }
  }
}
