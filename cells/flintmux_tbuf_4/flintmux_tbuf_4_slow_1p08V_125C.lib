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
            "0.1431, 0.1865, 0.3125, 0.6356, 1.362, 2.572", \
            "0.1916, 0.2369, 0.3643, 0.688, 1.414, 2.624", \
            "0.3146, 0.3726, 0.5065, 0.8309, 1.557, 2.767", \
            "0.6611, 0.7756, 0.9742, 1.309, 2.037, 3.247", \
            "1.043, 1.216, 1.515, 1.904, 2.636, 3.846" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03907, 0.08265, 0.2505, 0.7114, 1.751, 3.485", \
            "0.04452, 0.08646, 0.2516, 0.7116, 1.751, 3.485", \
            "0.06893, 0.1062, 0.2593, 0.7135, 1.752, 3.485", \
            "0.1503, 0.2068, 0.3277, 0.7293, 1.757, 3.486", \
            "0.2325, 0.3181, 0.4558, 0.7851, 1.766, 3.491" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1408, 0.1797, 0.2815, 0.5315, 1.091, 2.022", \
            "0.1794, 0.22, 0.3238, 0.5743, 1.133, 2.065", \
            "0.2861, 0.3364, 0.4489, 0.7029, 1.262, 2.194", \
            "0.5541, 0.651, 0.8237, 1.098, 1.663, 2.595", \
            "0.7108, 0.8596, 1.123, 1.467, 2.044, 2.979" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0355, 0.06932, 0.1885, 0.5179, 1.267, 2.516", \
            "0.03967, 0.07284, 0.1904, 0.5182, 1.267, 2.516", \
            "0.06092, 0.09123, 0.2025, 0.5233, 1.268, 2.516", \
            "0.137, 0.1828, 0.2773, 0.5529, 1.28, 2.522", \
            "0.2165, 0.2892, 0.4061, 0.633, 1.302, 2.531" \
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
            "0.1783, 0.22, 0.3434, 0.6637, 1.379, 2.57", \
            "0.213, 0.2548, 0.3799, 0.6986, 1.414, 2.605", \
            "0.2842, 0.3262, 0.4494, 0.7683, 1.483, 2.675", \
            "0.4368, 0.4806, 0.6047, 0.9228, 1.638, 2.829", \
            "0.4838, 0.5325, 0.6595, 0.9778, 1.693, 2.884" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04149, 0.08453, 0.2509, 0.7117, 1.752, 3.486", \
            "0.04161, 0.08466, 0.2514, 0.7119, 1.752, 3.486", \
            "0.04193, 0.08505, 0.2511, 0.7118, 1.752, 3.486", \
            "0.04596, 0.08772, 0.2519, 0.7117, 1.752, 3.486", \
            "0.05494, 0.09515, 0.2548, 0.7124, 1.752, 3.486" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.145, 0.1829, 0.2843, 0.5336, 1.091, 2.018", \
            "0.1873, 0.2257, 0.3278, 0.5766, 1.133, 2.061", \
            "0.306, 0.3496, 0.4552, 0.7049, 1.261, 2.189", \
            "0.5723, 0.651, 0.7866, 1.043, 1.6, 2.527", \
            "0.6729, 0.8024, 0.9979, 1.279, 1.837, 2.764" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03832, 0.07169, 0.1893, 0.5181, 1.267, 2.517", \
            "0.03945, 0.07267, 0.19, 0.5182, 1.267, 2.517", \
            "0.04984, 0.08138, 0.1949, 0.5194, 1.267, 2.517", \
            "0.1181, 0.1429, 0.2311, 0.5314, 1.272, 2.518", \
            "0.2084, 0.2401, 0.311, 0.5643, 1.28, 2.522" \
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
            "0.06077, 0.06077, 0.06077, 0.06077, 0.06077, 0.06077", \
            "0.1093, 0.1093, 0.1093, 0.1093, 0.1093, 0.1093", \
            "0.2174, 0.2174, 0.2174, 0.2174, 0.2174, 0.2174", \
            "0.5006, 0.5006, 0.5006, 0.5006, 0.5006, 0.5006", \
            "0.759, 0.759, 0.759, 0.759, 0.759, 0.759" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03574, 0.03574, 0.03574, 0.03574, 0.03574, 0.03574", \
            "0.06728, 0.06728, 0.06728, 0.06728, 0.06728, 0.06728", \
            "0.1647, 0.1647, 0.1647, 0.1647, 0.1647, 0.1647", \
            "0.5049, 0.5049, 0.5049, 0.5049, 0.5049, 0.5049", \
            "0.8935, 0.8935, 0.8935, 0.8935, 0.8935, 0.8935" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.09448, 0.09448, 0.09448, 0.09448, 0.09448, 0.09448", \
            "0.1317, 0.1317, 0.1317, 0.1317, 0.1317, 0.1317", \
            "0.212, 0.212, 0.212, 0.212, 0.212, 0.212", \
            "0.4243, 0.4243, 0.4243, 0.4243, 0.4243, 0.4243", \
            "0.6362, 0.6362, 0.6362, 0.6362, 0.6362, 0.6362" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03724, 0.03724, 0.03724, 0.03724, 0.03724, 0.03724", \
            "0.04055, 0.04055, 0.04055, 0.04055, 0.04055, 0.04055", \
            "0.05673, 0.05673, 0.05673, 0.05673, 0.05673, 0.05673", \
            "0.1229, 0.1229, 0.1229, 0.1229, 0.1229, 0.1229", \
            "0.195, 0.195, 0.195, 0.195, 0.195, 0.195" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.008051, 0.00861, 0.00902, 0.009097, 0.00878, 0.008777", \
            "0.006918, 0.007355, 0.007864, 0.008137, 0.008177, 0.008183", \
            "0.00662, 0.006888, 0.007347, 0.00769, 0.007823, 0.007869", \
            "0.01167, 0.01168, 0.01204, 0.01247, 0.01276, 0.01291", \
            "0.02159, 0.02135, 0.02157, 0.02206, 0.02247, 0.02268" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01944, 0.02004, 0.02022, 0.02007, 0.02004, 0.02017", \
            "0.01835, 0.0189, 0.0193, 0.01944, 0.01947, 0.01948", \
            "0.01799, 0.01835, 0.01888, 0.01917, 0.01928, 0.01932", \
            "0.02299, 0.02289, 0.02327, 0.02377, 0.02407, 0.02421", \
            "0.0332, 0.03273, 0.0328, 0.03335, 0.03383, 0.03407" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02146, 0.02144, 0.02146, 0.02137, 0.02144, 0.02144", \
            "0.02083, 0.02083, 0.02078, 0.0208, 0.0208, 0.0208", \
            "0.02095, 0.02095, 0.021, 0.02098, 0.02099, 0.02099", \
            "0.025, 0.02499, 0.025, 0.025, 0.025, 0.02499", \
            "0.03202, 0.03203, 0.03203, 0.03202, 0.03202, 0.03203" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02326, 0.0233, 0.02332, 0.02339, 0.0232, 0.0232", \
            "0.02263, 0.02264, 0.02271, 0.02285, 0.02285, 0.02285", \
            "0.02289, 0.02289, 0.02289, 0.02291, 0.02291, 0.02291", \
            "0.02947, 0.02951, 0.02956, 0.02958, 0.02959, 0.02959", \
            "0.04139, 0.0415, 0.04168, 0.0418, 0.04185, 0.04186" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007941;
      rise_capacitance : 0.007918;
      rise_capacitance_range (0.006008, 0.009827);
      fall_capacitance : 0.007964;
      fall_capacitance_range (0.006098, 0.009831);
      internal_power () {
        rise_power (scalar) {
          values ("-0.00306");
        }
        fall_power (scalar) {
          values ("0.003313");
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
      fall_capacitance_range (0.01098, 0.01203);
    }
  }
}
