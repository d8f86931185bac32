/* flintmux_tinv_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_1_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_tinv_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_tinv_1_fast_1p32V_m40C;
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
  cell (flintmux_tinv_1) {
    area : 10.8864;
    cell_footprint : "tinv";
    cell_leakage_power : 145.2;
    leakage_power () {
      value : 274.9;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 36.76;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 239.1;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 29.82;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.001;
      three_state : "TE_B";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02843, 0.04814, 0.1167, 0.2952, 0.6961, 1.364", \
            "0.0468, 0.07263, 0.1416, 0.3206, 0.722, 1.39", \
            "0.07022, 0.1131, 0.2168, 0.4008, 0.8016, 1.47", \
            "0.1107, 0.185, 0.3661, 0.6752, 1.131, 1.794", \
            "0.137, 0.2357, 0.4764, 0.8873, 1.507, 2.237" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02085, 0.04608, 0.1406, 0.3928, 0.9601, 1.905", \
            "0.0367, 0.05621, 0.1407, 0.3931, 0.96, 1.905", \
            "0.0668, 0.09982, 0.1816, 0.3982, 0.9601, 1.905", \
            "0.1495, 0.2057, 0.344, 0.586, 1.034, 1.909", \
            "0.2386, 0.3137, 0.496, 0.8124, 1.301, 2.054" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02381, 0.03822, 0.08813, 0.2182, 0.5107, 0.9983", \
            "0.04222, 0.06374, 0.1161, 0.2466, 0.5394, 1.027", \
            "0.06554, 0.1034, 0.1913, 0.3342, 0.6267, 1.114", \
            "0.1029, 0.1725, 0.336, 0.6016, 0.9794, 1.467", \
            "0.1246, 0.2185, 0.442, 0.8068, 1.334, 1.938" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01424, 0.03201, 0.09855, 0.2759, 0.6749, 1.339", \
            "0.02894, 0.04373, 0.09979, 0.2761, 0.6748, 1.339", \
            "0.05982, 0.08509, 0.1456, 0.2874, 0.6748, 1.339", \
            "0.1447, 0.1934, 0.3027, 0.4828, 0.7802, 1.359", \
            "0.2358, 0.3042, 0.4576, 0.7002, 1.061, 1.55" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02789, 0.04569, 0.1125, 0.2903, 0.6911, 1.359", \
            "0.04502, 0.06754, 0.1356, 0.3136, 0.7143, 1.382", \
            "0.05091, 0.09396, 0.1924, 0.3783, 0.7795, 1.448", \
            "-0.06338, 0.04514, 0.2626, 0.573, 1.035, 1.707", \
            "-0.3125, -0.1343, 0.2142, 0.6809, 1.296, 2.046" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02084, 0.04608, 0.1407, 0.393, 0.9607, 1.907", \
            "0.031, 0.05265, 0.1414, 0.3934, 0.9607, 1.907", \
            "0.06469, 0.0916, 0.1721, 0.3989, 0.9607, 1.907", \
            "0.175, 0.2224, 0.3335, 0.5509, 1.022, 1.914", \
            "0.2989, 0.3682, 0.5195, 0.7735, 1.24, 2.03" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0406, 0.05385, 0.1027, 0.2327, 0.526, 1.013", \
            "0.06283, 0.0766, 0.126, 0.2576, 0.5488, 1.036", \
            "0.09079, 0.106, 0.1559, 0.2876, 0.5805, 1.068", \
            "0.1337, 0.1551, 0.2107, 0.3434, 0.6369, 1.125", \
            "0.1558, 0.1842, 0.2492, 0.3868, 0.6839, 1.173" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01509, 0.03235, 0.09861, 0.276, 0.6751, 1.34", \
            "0.01616, 0.03315, 0.09893, 0.2766, 0.6752, 1.34", \
            "0.01949, 0.03533, 0.09973, 0.2771, 0.6753, 1.34", \
            "0.03071, 0.0459, 0.1051, 0.2792, 0.6762, 1.341", \
            "0.0429, 0.05897, 0.1154, 0.2856, 0.6805, 1.342" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02961, 0.02961, 0.02961, 0.02961, 0.02961, 0.02961", \
            "0.05013, 0.05013, 0.05013, 0.05013, 0.05013, 0.05013", \
            "0.07208, 0.07208, 0.07208, 0.07208, 0.07208, 0.07208", \
            "0.1145, 0.1145, 0.1145, 0.1145, 0.1145, 0.1145", \
            "0.1446, 0.1446, 0.1446, 0.1446, 0.1446, 0.1446" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01423, 0.01423, 0.01423, 0.01423, 0.01423, 0.01423", \
            "0.03122, 0.03122, 0.03122, 0.03122, 0.03122, 0.03122", \
            "0.05967, 0.05967, 0.05967, 0.05967, 0.05967, 0.05967", \
            "0.1478, 0.1478, 0.1478, 0.1478, 0.1478, 0.1478", \
            "0.2453, 0.2453, 0.2453, 0.2453, 0.2453, 0.2453" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01826, 0.01826, 0.01826, 0.01826, 0.01826, 0.01826", \
            "0.02197, 0.02197, 0.02197, 0.02197, 0.02197, 0.02197", \
            "0.04436, 0.04436, 0.04436, 0.04436, 0.04436, 0.04436", \
            "0.1363, 0.1363, 0.1363, 0.1363, 0.1363, 0.1363", \
            "0.2626, 0.2626, 0.2626, 0.2626, 0.2626, 0.2626" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02421, 0.02421, 0.02421, 0.02421, 0.02421, 0.02421", \
            "0.07774, 0.07774, 0.07774, 0.07774, 0.07774, 0.07774", \
            "0.2495, 0.2495, 0.2495, 0.2495, 0.2495, 0.2495", \
            "0.9407, 0.9407, 0.9407, 0.9407, 0.9407, 0.9407", \
            "1.866, 1.866, 1.866, 1.866, 1.866, 1.866" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.006326, 0.006707, 0.00706, 0.007223, 0.006864, 0.006859", \
            "0.006399, 0.006429, 0.006686, 0.007012, 0.007152, 0.007207", \
            "0.007958, 0.007594, 0.007151, 0.007013, 0.007079, 0.007145", \
            "0.01567, 0.01463, 0.01262, 0.01055, 0.009032, 0.008249", \
            "0.02649, 0.02502, 0.02177, 0.01778, 0.01411, 0.01167" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.001564, -0.001168, -0.0008514, -0.0007386, -0.0006996, -0.0006916", \
            "-0.001637, -0.001532, -0.001175, -0.0008886, -0.0007709, -0.000726", \
            "-0.000188, -0.0005607, -0.0009016, -0.0008932, -0.0007977, -0.00074", \
            "0.00746, 0.006303, 0.0041, 0.002093, 0.0008133, 0.0001955", \
            "0.01826, 0.01665, 0.01301, 0.008717, 0.005234, 0.003123" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01617, 0.01618, 0.01619, 0.01625, 0.01644, 0.01644", \
            "0.01645, 0.01644, 0.01669, 0.01669, 0.01678, 0.01678", \
            "0.01841, 0.01841, 0.0184, 0.01861, 0.01861, 0.01861", \
            "0.02776, 0.02775, 0.02775, 0.02774, 0.02774, 0.02774", \
            "0.04079, 0.04078, 0.04077, 0.04076, 0.04076, 0.04076" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01282, 0.01283, 0.01281, 0.01271, 0.01294, 0.01292", \
            "0.0131, 0.0131, 0.01309, 0.01305, 0.01324, 0.01324", \
            "0.01506, 0.01506, 0.01506, 0.01502, 0.01531, 0.01531", \
            "0.02435, 0.02436, 0.02436, 0.0244, 0.02439, 0.02439", \
            "0.03733, 0.03734, 0.03735, 0.03736, 0.03736, 0.03736" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003095;
      rise_capacitance : 0.0031;
      rise_capacitance_range (0.001829, 0.004371);
      fall_capacitance : 0.003091;
      fall_capacitance_range (0.001811, 0.004371);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0009279");
        }
        fall_power (scalar) {
          values ("0.0009254");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006065;
      rise_capacitance : 0.006065;
      rise_capacitance_range (0.006037, 0.006092);
      fall_capacitance : 0.006066;
      fall_capacitance_range (0.006038, 0.006093);
    }
  }
}
