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
    area : 38.1024;
    cell_footprint : "tbuf";
    cell_leakage_power : 4173;
    leakage_power () {
      value : 5379;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 3636;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 4668;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 3008;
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
            "0.1452, 0.19, 0.3168, 0.6406, 1.367, 2.578", \
            "0.1948, 0.2413, 0.3697, 0.6935, 1.42, 2.63", \
            "0.2777, 0.3287, 0.459, 0.7836, 1.51, 2.72", \
            "0.4497, 0.5197, 0.6604, 0.9846, 1.711, 2.921", \
            "0.5785, 0.6684, 0.8286, 1.153, 1.878, 3.088" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04255, 0.08629, 0.2536, 0.7142, 1.754, 3.487", \
            "0.04798, 0.09009, 0.2549, 0.7144, 1.754, 3.487", \
            "0.05953, 0.09839, 0.2584, 0.7154, 1.754, 3.487", \
            "0.1001, 0.1351, 0.2736, 0.7202, 1.757, 3.488", \
            "0.1384, 0.1774, 0.2997, 0.7269, 1.76, 3.491" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1657, 0.2103, 0.3189, 0.5715, 1.132, 2.063", \
            "0.2043, 0.25, 0.36, 0.613, 1.173, 2.105", \
            "0.2894, 0.3379, 0.451, 0.7053, 1.265, 2.197", \
            "0.4666, 0.5301, 0.6549, 0.9118, 1.473, 2.405", \
            "0.5999, 0.6777, 0.8203, 1.081, 1.641, 2.573" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04734, 0.08243, 0.2012, 0.5278, 1.276, 2.525", \
            "0.05128, 0.08566, 0.2032, 0.5283, 1.276, 2.525", \
            "0.06175, 0.09379, 0.2079, 0.5301, 1.276, 2.525", \
            "0.1012, 0.1309, 0.2297, 0.5401, 1.282, 2.528", \
            "0.1368, 0.1712, 0.2601, 0.5517, 1.288, 2.533" \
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
            "0.1961, 0.2379, 0.3573, 0.6639, 1.348, 2.487", \
            "0.2338, 0.2758, 0.396, 0.7018, 1.385, 2.525", \
            "0.3073, 0.3494, 0.4692, 0.7741, 1.458, 2.597", \
            "0.4484, 0.4911, 0.6112, 0.9159, 1.6, 2.739", \
            "0.5552, 0.5996, 0.7204, 1.025, 1.708, 2.848" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04559, 0.08917, 0.2546, 0.7143, 1.754, 3.488", \
            "0.0457, 0.0894, 0.2551, 0.7144, 1.754, 3.488", \
            "0.04609, 0.08964, 0.2552, 0.7143, 1.754, 3.488", \
            "0.04796, 0.09094, 0.2557, 0.7143, 1.754, 3.487", \
            "0.05165, 0.09373, 0.2564, 0.7146, 1.754, 3.488" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.175, 0.2184, 0.3253, 0.5746, 1.126, 2.044", \
            "0.213, 0.2568, 0.3644, 0.6131, 1.164, 2.082", \
            "0.2938, 0.3409, 0.4512, 0.7003, 1.251, 2.169", \
            "0.458, 0.5202, 0.6445, 0.8982, 1.45, 2.367", \
            "0.5822, 0.661, 0.8034, 1.064, 1.615, 2.532" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05061, 0.08562, 0.2027, 0.5281, 1.276, 2.525", \
            "0.05185, 0.08669, 0.2033, 0.5282, 1.276, 2.525", \
            "0.05925, 0.09284, 0.2072, 0.5295, 1.276, 2.525", \
            "0.09261, 0.124, 0.2289, 0.5391, 1.28, 2.527", \
            "0.1293, 0.1612, 0.2574, 0.5519, 1.286, 2.531" \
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
            "0.05665, 0.05665, 0.05665, 0.05665, 0.05665, 0.05665", \
            "0.1006, 0.1006, 0.1006, 0.1006, 0.1006, 0.1006", \
            "0.1716, 0.1716, 0.1716, 0.1716, 0.1716, 0.1716", \
            "0.3008, 0.3008, 0.3008, 0.3008, 0.3008, 0.3008", \
            "0.3876, 0.3876, 0.3876, 0.3876, 0.3876, 0.3876" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03369, 0.03369, 0.03369, 0.03369, 0.03369, 0.03369", \
            "0.06162, 0.06162, 0.06162, 0.06162, 0.06162, 0.06162", \
            "0.1269, 0.1269, 0.1269, 0.1269, 0.1269, 0.1269", \
            "0.328, 0.328, 0.328, 0.328, 0.328, 0.328", \
            "0.5419, 0.5419, 0.5419, 0.5419, 0.5419, 0.5419" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1144, 0.1144, 0.1144, 0.1144, 0.1144, 0.1144", \
            "0.1518, 0.1518, 0.1518, 0.1518, 0.1518, 0.1518", \
            "0.221, 0.221, 0.221, 0.221, 0.221, 0.221", \
            "0.3578, 0.3578, 0.3578, 0.3578, 0.3578, 0.3578", \
            "0.458, 0.458, 0.458, 0.458, 0.458, 0.458" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05011, 0.05011, 0.05011, 0.05011, 0.05011, 0.05011", \
            "0.0527, 0.0527, 0.0527, 0.0527, 0.0527, 0.0527", \
            "0.06197, 0.06197, 0.06197, 0.06197, 0.06197, 0.06197", \
            "0.09979, 0.09979, 0.09979, 0.09979, 0.09979, 0.09979", \
            "0.1386, 0.1386, 0.1386, 0.1386, 0.1386, 0.1386" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03101, 0.03302, 0.03453, 0.03421, 0.03402, 0.03402", \
            "0.0285, 0.03014, 0.03198, 0.0328, 0.033, 0.03305", \
            "0.02734, 0.02854, 0.03025, 0.0315, 0.03195, 0.03211", \
            "0.03143, 0.03189, 0.03314, 0.03443, 0.03527, 0.03565", \
            "0.03938, 0.0394, 0.04022, 0.04142, 0.04235, 0.04288" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05328, 0.05568, 0.05698, 0.05704, 0.05716, 0.05729", \
            "0.05097, 0.05302, 0.05489, 0.05566, 0.05584, 0.05593", \
            "0.05025, 0.05153, 0.05349, 0.05461, 0.05506, 0.05524", \
            "0.0556, 0.0553, 0.05636, 0.05771, 0.05849, 0.05887", \
            "0.06485, 0.06323, 0.06348, 0.06459, 0.06546, 0.06594" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05109, 0.05106, 0.05117, 0.05096, 0.05096, 0.05095", \
            "0.05021, 0.05019, 0.05041, 0.05015, 0.05014, 0.05013", \
            "0.05007, 0.05009, 0.05023, 0.04981, 0.04982, 0.04981", \
            "0.05241, 0.05244, 0.0524, 0.05243, 0.05243, 0.05242", \
            "0.05667, 0.05662, 0.05662, 0.05664, 0.05664, 0.05664" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05398, 0.05398, 0.0539, 0.05366, 0.05384, 0.05384", \
            "0.05275, 0.05277, 0.05288, 0.05272, 0.05272, 0.05272", \
            "0.05261, 0.05262, 0.05263, 0.05268, 0.05268, 0.05268", \
            "0.05616, 0.05618, 0.05618, 0.0562, 0.0562, 0.05619", \
            "0.06343, 0.06339, 0.06345, 0.06346, 0.06348, 0.06348" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01645;
      rise_capacitance : 0.01639;
      rise_capacitance_range (0.01238, 0.0204);
      fall_capacitance : 0.01652;
      fall_capacitance_range (0.01262, 0.02042);
      internal_power () {
        rise_power (scalar) {
          values ("-0.006253");
        }
        fall_power (scalar) {
          values ("0.006939");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01741;
      rise_capacitance : 0.0174;
      rise_capacitance_range (0.01617, 0.01863);
      fall_capacitance : 0.01741;
      fall_capacitance_range (0.01618, 0.01864);
    }
  }
}
