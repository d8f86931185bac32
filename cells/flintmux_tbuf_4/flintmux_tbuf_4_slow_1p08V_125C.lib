/* flintmux_tbuf_4_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_4_slow_1p08V_125C) {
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
  operating_conditions (flintmux_tbuf_4_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_tbuf_4_slow_1p08V_125C;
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
    cell_leakage_power : 1830;
    leakage_power () {
      value : 1574;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 2012;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 2068;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 1664;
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
            "0.1369, 0.1802, 0.306, 0.628, 1.355, 2.565", \
            "0.1642, 0.2071, 0.3333, 0.6569, 1.383, 2.593", \
            "0.2513, 0.2964, 0.4232, 0.7473, 1.474, 2.684", \
            "0.4436, 0.5068, 0.6428, 0.9685, 1.695, 2.905", \
            "0.5962, 0.6793, 0.8322, 1.157, 1.885, 3.095" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03876, 0.08244, 0.2504, 0.7114, 1.751, 3.485", \
            "0.03894, 0.08275, 0.2507, 0.7117, 1.751, 3.485", \
            "0.0455, 0.08637, 0.2511, 0.7115, 1.751, 3.485", \
            "0.08301, 0.1176, 0.2636, 0.7163, 1.753, 3.485", \
            "0.1174, 0.1554, 0.2838, 0.7213, 1.757, 3.487" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1364, 0.1751, 0.2768, 0.5255, 1.086, 2.017", \
            "0.1614, 0.1999, 0.3021, 0.552, 1.111, 2.043", \
            "0.2383, 0.2802, 0.3846, 0.6352, 1.195, 2.126", \
            "0.3794, 0.4362, 0.552, 0.8071, 1.37, 2.301", \
            "0.4685, 0.5418, 0.6742, 0.9307, 1.493, 2.428" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03527, 0.06915, 0.1885, 0.518, 1.267, 2.516", \
            "0.03561, 0.06954, 0.1887, 0.5182, 1.267, 2.516", \
            "0.0434, 0.07537, 0.1904, 0.5181, 1.267, 2.516", \
            "0.07872, 0.1059, 0.2085, 0.5295, 1.272, 2.516", \
            "0.1111, 0.1415, 0.232, 0.5349, 1.28, 2.524" \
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
            "0.1756, 0.2173, 0.3402, 0.6604, 1.376, 2.568", \
            "0.2065, 0.2483, 0.372, 0.69, 1.405, 2.596", \
            "0.2604, 0.3024, 0.4265, 0.7456, 1.461, 2.652", \
            "0.3502, 0.3925, 0.5164, 0.8348, 1.55, 2.741", \
            "0.4056, 0.4489, 0.5731, 0.8914, 1.606, 2.798" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04151, 0.08453, 0.251, 0.7117, 1.752, 3.486", \
            "0.04161, 0.0848, 0.2514, 0.7118, 1.752, 3.486", \
            "0.04175, 0.08486, 0.2513, 0.7117, 1.752, 3.486", \
            "0.04257, 0.08546, 0.2515, 0.7118, 1.752, 3.486", \
            "0.04488, 0.08698, 0.2521, 0.7119, 1.752, 3.486" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1416, 0.1794, 0.2808, 0.5285, 1.086, 2.013", \
            "0.1713, 0.2092, 0.3108, 0.5594, 1.116, 2.043", \
            "0.2441, 0.2844, 0.387, 0.6358, 1.192, 2.12", \
            "0.3851, 0.441, 0.5575, 0.81, 1.367, 2.294", \
            "0.4726, 0.5462, 0.6814, 0.9387, 1.496, 2.424" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0383, 0.07166, 0.1892, 0.5181, 1.267, 2.517", \
            "0.03832, 0.07186, 0.1896, 0.5182, 1.267, 2.517", \
            "0.043, 0.07519, 0.1905, 0.5183, 1.267, 2.517", \
            "0.07171, 0.1028, 0.2084, 0.5256, 1.27, 2.517", \
            "0.1036, 0.1366, 0.2331, 0.5342, 1.275, 2.52" \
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
            "0.0553, 0.0553, 0.0553, 0.0553, 0.0553, 0.0553", \
            "0.09075, 0.09075, 0.09075, 0.09075, 0.09075, 0.09075", \
            "0.1691, 0.1691, 0.1691, 0.1691, 0.1691, 0.1691", \
            "0.3235, 0.3235, 0.3235, 0.3235, 0.3235, 0.3235", \
            "0.442, 0.442, 0.442, 0.442, 0.442, 0.442" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0325, 0.0325, 0.0325, 0.0325, 0.0325, 0.0325", \
            "0.04806, 0.04806, 0.04806, 0.04806, 0.04806, 0.04806", \
            "0.12, 0.12, 0.12, 0.12, 0.12, 0.12", \
            "0.3336, 0.3336, 0.3336, 0.3336, 0.3336, 0.3336", \
            "0.5588, 0.5588, 0.5588, 0.5588, 0.5588, 0.5588" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.09004, 0.09004, 0.09004, 0.09004, 0.09004, 0.09004", \
            "0.1237, 0.1237, 0.1237, 0.1237, 0.1237, 0.1237", \
            "0.1902, 0.1902, 0.1902, 0.1902, 0.1902, 0.1902", \
            "0.3256, 0.3256, 0.3256, 0.3256, 0.3256, 0.3256", \
            "0.435, 0.435, 0.435, 0.435, 0.435, 0.435" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03697, 0.03697, 0.03697, 0.03697, 0.03697, 0.03697", \
            "0.03762, 0.03762, 0.03762, 0.03762, 0.03762, 0.03762", \
            "0.04665, 0.04665, 0.04665, 0.04665, 0.04665, 0.04665", \
            "0.0807, 0.0807, 0.0807, 0.0807, 0.0807, 0.0807", \
            "0.1141, 0.1141, 0.1141, 0.1141, 0.1141, 0.1141" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.007786, 0.008391, 0.008637, 0.008721, 0.008758, 0.008759", \
            "0.006976, 0.007399, 0.007751, 0.007757, 0.007761, 0.007765", \
            "0.006544, 0.006872, 0.00731, 0.007623, 0.007728, 0.007754", \
            "0.008382, 0.008524, 0.008857, 0.009189, 0.0094, 0.009501", \
            "0.01183, 0.01186, 0.01209, 0.0124, 0.01265, 0.01278" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01893, 0.0198, 0.01993, 0.01989, 0.01945, 0.01923", \
            "0.0184, 0.01891, 0.01912, 0.01904, 0.01897, 0.0187", \
            "0.01799, 0.01841, 0.0189, 0.01916, 0.01914, 0.01895", \
            "0.01978, 0.01993, 0.02034, 0.02069, 0.02081, 0.02071", \
            "0.0232, 0.02317, 0.02345, 0.0238, 0.02401, 0.02401" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02106, 0.02135, 0.02129, 0.02135, 0.02143, 0.02144", \
            "0.02082, 0.02083, 0.02076, 0.02075, 0.02075, 0.02075", \
            "0.02095, 0.02095, 0.02088, 0.02092, 0.02092, 0.02093", \
            "0.02329, 0.02329, 0.02332, 0.02326, 0.02326, 0.02326", \
            "0.02715, 0.02715, 0.02715, 0.02716, 0.02717, 0.02716" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02281, 0.02309, 0.02309, 0.02295, 0.0232, 0.0232", \
            "0.02256, 0.02258, 0.02247, 0.02238, 0.02238, 0.02238", \
            "0.02275, 0.02276, 0.0228, 0.02265, 0.02265, 0.02265", \
            "0.02559, 0.02559, 0.02559, 0.0256, 0.0256, 0.0256", \
            "0.03075, 0.03075, 0.03075, 0.03076, 0.03076, 0.03076" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007948;
      rise_capacitance : 0.007925;
      rise_capacitance_range (0.006011, 0.009839);
      fall_capacitance : 0.007971;
      fall_capacitance_range (0.006101, 0.00984);
      internal_power () {
        rise_power (scalar) {
          values ("-0.003061");
        }
        fall_power (scalar) {
          values ("0.003312");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0115;
      rise_capacitance : 0.0115;
      rise_capacitance_range (0.01097, 0.01202);
      fall_capacitance : 0.0115;
      fall_capacitance_range (0.01097, 0.01202);
    }
  }
}
