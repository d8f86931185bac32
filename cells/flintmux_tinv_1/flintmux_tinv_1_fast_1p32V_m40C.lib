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
    area : 9.072;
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
            "0.02846, 0.04817, 0.1167, 0.2953, 0.6961, 1.364", \
            "0.04682, 0.07266, 0.1416, 0.3206, 0.722, 1.39", \
            "0.07023, 0.1131, 0.2168, 0.4008, 0.8017, 1.47", \
            "0.1108, 0.185, 0.3661, 0.6752, 1.131, 1.794", \
            "0.137, 0.2358, 0.4764, 0.8873, 1.507, 2.237" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02082, 0.04604, 0.1406, 0.3927, 0.96, 1.905", \
            "0.03669, 0.05619, 0.1407, 0.3931, 0.96, 1.905", \
            "0.0668, 0.09982, 0.1816, 0.3982, 0.9601, 1.905", \
            "0.1495, 0.2057, 0.344, 0.586, 1.034, 1.909", \
            "0.2386, 0.3137, 0.496, 0.8123, 1.301, 2.054" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02382, 0.03824, 0.08814, 0.2182, 0.5107, 0.9983", \
            "0.04223, 0.06376, 0.1162, 0.2467, 0.5394, 1.027", \
            "0.06555, 0.1034, 0.1913, 0.3342, 0.6267, 1.114", \
            "0.1029, 0.1725, 0.336, 0.6016, 0.9794, 1.467", \
            "0.1246, 0.2185, 0.442, 0.8068, 1.334, 1.938" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01423, 0.032, 0.09854, 0.2759, 0.6749, 1.339", \
            "0.02894, 0.04372, 0.09978, 0.2761, 0.6748, 1.339", \
            "0.05983, 0.08509, 0.1456, 0.2874, 0.6747, 1.339", \
            "0.1447, 0.1934, 0.3027, 0.4828, 0.7802, 1.359", \
            "0.2358, 0.3042, 0.4577, 0.7002, 1.061, 1.55" \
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
            "0.02769, 0.04549, 0.1123, 0.2901, 0.6909, 1.359", \
            "0.04465, 0.06724, 0.1353, 0.3133, 0.714, 1.382", \
            "0.05023, 0.09346, 0.192, 0.378, 0.7792, 1.447", \
            "-0.06482, 0.04414, 0.262, 0.5726, 1.035, 1.706", \
            "-0.3147, -0.1358, 0.2133, 0.6804, 1.296, 2.045" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02082, 0.04606, 0.1407, 0.393, 0.9606, 1.907", \
            "0.03108, 0.05272, 0.1414, 0.3934, 0.9606, 1.907", \
            "0.06485, 0.09176, 0.1722, 0.3989, 0.9606, 1.906", \
            "0.1752, 0.2226, 0.3337, 0.551, 1.022, 1.914", \
            "0.2991, 0.3686, 0.5198, 0.7737, 1.24, 2.03" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03903, 0.05224, 0.1011, 0.231, 0.524, 1.011", \
            "0.06037, 0.07409, 0.1234, 0.2547, 0.5465, 1.034", \
            "0.08718, 0.1023, 0.1521, 0.2837, 0.5766, 1.064", \
            "0.1283, 0.1495, 0.2048, 0.3375, 0.631, 1.119", \
            "0.1491, 0.1773, 0.2419, 0.3794, 0.6767, 1.166" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01502, 0.0323, 0.09858, 0.276, 0.675, 1.34", \
            "0.01605, 0.03307, 0.09893, 0.2765, 0.6751, 1.34", \
            "0.01931, 0.03514, 0.09953, 0.277, 0.6752, 1.34", \
            "0.03042, 0.04546, 0.1048, 0.2791, 0.6762, 1.341", \
            "0.04252, 0.05841, 0.1151, 0.2857, 0.6807, 1.342" \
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
            "0.02824, 0.02824, 0.02824, 0.02824, 0.02824, 0.02824", \
            "0.04828, 0.04828, 0.04828, 0.04828, 0.04828, 0.04828", \
            "0.06901, 0.06901, 0.06901, 0.06901, 0.06901, 0.06901", \
            "0.1093, 0.1093, 0.1093, 0.1093, 0.1093, 0.1093", \
            "0.1379, 0.1379, 0.1379, 0.1379, 0.1379, 0.1379" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01382, 0.01382, 0.01382, 0.01382, 0.01382, 0.01382", \
            "0.03078, 0.03078, 0.03078, 0.03078, 0.03078, 0.03078", \
            "0.05843, 0.05843, 0.05843, 0.05843, 0.05843, 0.05843", \
            "0.145, 0.145, 0.145, 0.145, 0.145, 0.145", \
            "0.2412, 0.2412, 0.2412, 0.2412, 0.2412, 0.2412" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01805, 0.01805, 0.01805, 0.01805, 0.01805, 0.01805", \
            "0.02162, 0.02162, 0.02162, 0.02162, 0.02162, 0.02162", \
            "0.044, 0.044, 0.044, 0.044, 0.044, 0.044", \
            "0.1359, 0.1359, 0.1359, 0.1359, 0.1359, 0.1359", \
            "0.2626, 0.2626, 0.2626, 0.2626, 0.2626, 0.2626" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02406, 0.02406, 0.02406, 0.02406, 0.02406, 0.02406", \
            "0.07747, 0.07747, 0.07747, 0.07747, 0.07747, 0.07747", \
            "0.2492, 0.2492, 0.2492, 0.2492, 0.2492, 0.2492", \
            "0.9404, 0.9404, 0.9404, 0.9404, 0.9404, 0.9404", \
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
            "0.006367, 0.00675, 0.007083, 0.007251, 0.006904, 0.007225", \
            "0.006439, 0.006469, 0.006739, 0.00701, 0.007126, 0.007183", \
            "0.007998, 0.007632, 0.007186, 0.007053, 0.007119, 0.007186", \
            "0.01571, 0.01467, 0.01266, 0.0106, 0.009071, 0.00829", \
            "0.02653, 0.02506, 0.02181, 0.01782, 0.01415, 0.01171" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.001604, -0.001207, -0.0008908, -0.0007782, -0.0007392, -0.0007314", \
            "-0.001678, -0.001573, -0.001216, -0.0009292, -0.0008115, -0.0007666", \
            "-0.0002283, -0.0006011, -0.000942, -0.0009338, -0.0008383, -0.0007807", \
            "0.00742, 0.006263, 0.004059, 0.002053, 0.0007728, 0.0001549", \
            "0.01822, 0.01661, 0.01297, 0.008677, 0.005194, 0.003083" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01514, 0.01515, 0.01516, 0.01523, 0.01539, 0.01539", \
            "0.01546, 0.01546, 0.0157, 0.01576, 0.01585, 0.01586", \
            "0.01747, 0.01747, 0.01746, 0.01762, 0.01762, 0.01762", \
            "0.02688, 0.02687, 0.02686, 0.02684, 0.02684, 0.02684", \
            "0.03994, 0.03993, 0.03991, 0.0399, 0.0399, 0.0399" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01178, 0.01179, 0.01177, 0.0117, 0.0119, 0.01188", \
            "0.01211, 0.01211, 0.01209, 0.01208, 0.0123, 0.01231", \
            "0.01411, 0.01411, 0.01412, 0.01413, 0.01433, 0.01433", \
            "0.02346, 0.02347, 0.02347, 0.02351, 0.02349, 0.02349", \
            "0.03647, 0.03648, 0.03649, 0.0365, 0.0365, 0.0365" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003158;
      rise_capacitance : 0.003163;
      rise_capacitance_range (0.001884, 0.004442);
      fall_capacitance : 0.003153;
      fall_capacitance_range (0.001864, 0.004443);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0009023");
        }
        fall_power (scalar) {
          values ("0.0008978");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005501;
      rise_capacitance : 0.005501;
      rise_capacitance_range (0.005473, 0.005529);
      fall_capacitance : 0.005502;
      fall_capacitance_range (0.005474, 0.00553);
    }
  }
}
