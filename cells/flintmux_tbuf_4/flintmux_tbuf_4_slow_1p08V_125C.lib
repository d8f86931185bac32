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
    cell_leakage_power : 1935;
    leakage_power () {
      value : 1834;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 2024;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 2172;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 1710;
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
            "0.1129, 0.153, 0.2766, 0.5985, 1.326, 2.536", \
            "0.141, 0.1807, 0.3051, 0.6284, 1.355, 2.565", \
            "0.2193, 0.2617, 0.3873, 0.7111, 1.438, 2.648", \
            "0.3731, 0.4324, 0.5642, 0.8894, 1.616, 2.826", \
            "0.4833, 0.5622, 0.7093, 1.034, 1.761, 2.972" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03354, 0.07738, 0.2475, 0.7093, 1.749, 3.483", \
            "0.03385, 0.07763, 0.2478, 0.7095, 1.749, 3.483", \
            "0.04134, 0.08242, 0.2484, 0.7095, 1.749, 3.483", \
            "0.0764, 0.1097, 0.2583, 0.7141, 1.751, 3.483", \
            "0.109, 0.1457, 0.2759, 0.718, 1.755, 3.485" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1412, 0.1805, 0.2827, 0.5314, 1.092, 2.023", \
            "0.1659, 0.2049, 0.3076, 0.5576, 1.117, 2.048", \
            "0.245, 0.2873, 0.392, 0.6427, 1.202, 2.134", \
            "0.4, 0.4571, 0.5735, 0.8292, 1.392, 2.323", \
            "0.5129, 0.5863, 0.7189, 0.9762, 1.539, 2.474" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0358, 0.06977, 0.1888, 0.518, 1.267, 2.516", \
            "0.03612, 0.07015, 0.1892, 0.5181, 1.267, 2.516", \
            "0.04357, 0.07559, 0.1903, 0.5182, 1.267, 2.516", \
            "0.07747, 0.1051, 0.2087, 0.5297, 1.272, 2.516", \
            "0.1089, 0.1389, 0.2309, 0.5349, 1.28, 2.524" \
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
            "0.1532, 0.1915, 0.3125, 0.6319, 1.348, 2.54", \
            "0.1853, 0.2238, 0.3453, 0.663, 1.378, 2.569", \
            "0.2441, 0.2826, 0.4052, 0.7237, 1.439, 2.63", \
            "0.3524, 0.3915, 0.5135, 0.8316, 1.546, 2.738", \
            "0.4333, 0.4737, 0.596, 0.914, 1.629, 2.82" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03576, 0.07888, 0.2478, 0.7095, 1.75, 3.484", \
            "0.0358, 0.07894, 0.248, 0.7097, 1.75, 3.484", \
            "0.0361, 0.07917, 0.2483, 0.7096, 1.75, 3.484", \
            "0.03725, 0.07999, 0.2481, 0.7097, 1.75, 3.484", \
            "0.03999, 0.08192, 0.2488, 0.7097, 1.75, 3.484" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.147, 0.1854, 0.2873, 0.5349, 1.093, 2.02", \
            "0.1761, 0.2145, 0.3167, 0.5653, 1.122, 2.049", \
            "0.2495, 0.2903, 0.3933, 0.6423, 1.199, 2.126", \
            "0.3998, 0.4559, 0.5728, 0.8257, 1.383, 2.31", \
            "0.5102, 0.5829, 0.7176, 0.9755, 1.534, 2.462" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0389, 0.07238, 0.1897, 0.5182, 1.267, 2.517", \
            "0.03896, 0.07243, 0.19, 0.5181, 1.267, 2.517", \
            "0.04348, 0.07573, 0.1906, 0.5184, 1.267, 2.517", \
            "0.07114, 0.1026, 0.2086, 0.5259, 1.27, 2.517", \
            "0.1009, 0.1342, 0.232, 0.5344, 1.275, 2.521" \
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
            "0.04553, 0.04553, 0.04553, 0.04553, 0.04553, 0.04553", \
            "0.08172, 0.08172, 0.08172, 0.08172, 0.08172, 0.08172", \
            "0.1457, 0.1457, 0.1457, 0.1457, 0.1457, 0.1457", \
            "0.2617, 0.2617, 0.2617, 0.2617, 0.2617, 0.2617", \
            "0.337, 0.337, 0.337, 0.337, 0.337, 0.337" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0253, 0.0253, 0.0253, 0.0253, 0.0253, 0.0253", \
            "0.04537, 0.04537, 0.04537, 0.04537, 0.04537, 0.04537", \
            "0.1121, 0.1121, 0.1121, 0.1121, 0.1121, 0.1121", \
            "0.3186, 0.3186, 0.3186, 0.3186, 0.3186, 0.3186", \
            "0.5405, 0.5405, 0.5405, 0.5405, 0.5405, 0.5405" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.08715, 0.08715, 0.08715, 0.08715, 0.08715, 0.08715", \
            "0.1192, 0.1192, 0.1192, 0.1192, 0.1192, 0.1192", \
            "0.176, 0.176, 0.176, 0.176, 0.176, 0.176", \
            "0.2838, 0.2838, 0.2838, 0.2838, 0.2838, 0.2838", \
            "0.3602, 0.3602, 0.3602, 0.3602, 0.3602, 0.3602" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03838, 0.03838, 0.03838, 0.03838, 0.03838, 0.03838", \
            "0.03918, 0.03918, 0.03918, 0.03918, 0.03918, 0.03918", \
            "0.04664, 0.04664, 0.04664, 0.04664, 0.04664, 0.04664", \
            "0.07955, 0.07955, 0.07955, 0.07955, 0.07955, 0.07955", \
            "0.1131, 0.1131, 0.1131, 0.1131, 0.1131, 0.1131" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.007948, 0.008507, 0.008707, 0.008651, 0.008625, 0.008616", \
            "0.006972, 0.007399, 0.007757, 0.00772, 0.007721, 0.007719", \
            "0.006602, 0.006938, 0.007389, 0.007738, 0.007841, 0.007869", \
            "0.00896, 0.009108, 0.009447, 0.009783, 0.009989, 0.01008", \
            "0.01322, 0.01326, 0.01351, 0.01383, 0.01406, 0.01419" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01972, 0.02064, 0.02075, 0.0205, 0.02029, 0.02006", \
            "0.01912, 0.01963, 0.01986, 0.01979, 0.01967, 0.01945", \
            "0.01879, 0.01922, 0.0197, 0.01997, 0.01992, 0.01969", \
            "0.02102, 0.02121, 0.02164, 0.02199, 0.0221, 0.022", \
            "0.02511, 0.02516, 0.02548, 0.02585, 0.02606, 0.02605" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02233, 0.02235, 0.02236, 0.02225, 0.02247, 0.02248", \
            "0.02183, 0.02183, 0.02177, 0.02174, 0.02175, 0.02175", \
            "0.02207, 0.02207, 0.02211, 0.02216, 0.02216, 0.02216", \
            "0.02497, 0.02497, 0.02498, 0.02497, 0.02497, 0.02498", \
            "0.02969, 0.02969, 0.0297, 0.02969, 0.02969, 0.02969" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02411, 0.02449, 0.02448, 0.0242, 0.02463, 0.02463", \
            "0.02389, 0.0239, 0.02384, 0.02371, 0.02371, 0.02371", \
            "0.02419, 0.02419, 0.02421, 0.02408, 0.02408, 0.02408", \
            "0.02774, 0.02774, 0.02774, 0.02776, 0.02776, 0.02776", \
            "0.03412, 0.03412, 0.03412, 0.03413, 0.03413, 0.03413" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.008656;
      rise_capacitance : 0.008625;
      rise_capacitance_range (0.006508, 0.01074);
      fall_capacitance : 0.008687;
      fall_capacitance_range (0.00663, 0.01074);
      internal_power () {
        rise_power (scalar) {
          values ("-0.003115");
        }
        fall_power (scalar) {
          values ("0.003453");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0128;
      rise_capacitance : 0.0128;
      rise_capacitance_range (0.01221, 0.01338);
      fall_capacitance : 0.0128;
      fall_capacitance_range (0.01221, 0.01338);
    }
  }
}
