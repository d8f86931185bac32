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
            "0.1393, 0.184, 0.3107, 0.6332, 1.36, 2.571", \
            "0.1676, 0.212, 0.3392, 0.6629, 1.389, 2.6", \
            "0.2544, 0.3007, 0.4283, 0.7526, 1.479, 2.69", \
            "0.4413, 0.5073, 0.6446, 0.9694, 1.695, 2.905", \
            "0.5771, 0.6647, 0.8213, 1.145, 1.871, 3.081" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04227, 0.08609, 0.2535, 0.7141, 1.754, 3.487", \
            "0.04254, 0.08641, 0.2538, 0.7143, 1.754, 3.487", \
            "0.04947, 0.08999, 0.2543, 0.7143, 1.754, 3.487", \
            "0.09384, 0.1273, 0.2695, 0.719, 1.755, 3.487", \
            "0.1355, 0.1725, 0.2946, 0.7255, 1.76, 3.49" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1615, 0.2059, 0.3142, 0.5654, 1.126, 2.058", \
            "0.1871, 0.2312, 0.3397, 0.592, 1.152, 2.084", \
            "0.2729, 0.318, 0.4274, 0.6804, 1.24, 2.172", \
            "0.4581, 0.5191, 0.641, 0.8979, 1.459, 2.39", \
            "0.595, 0.6711, 0.8107, 1.07, 1.631, 2.563" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04709, 0.08223, 0.2011, 0.5278, 1.276, 2.525", \
            "0.04723, 0.08245, 0.2014, 0.5277, 1.276, 2.525", \
            "0.05357, 0.0857, 0.2023, 0.528, 1.276, 2.525", \
            "0.09652, 0.125, 0.2253, 0.5389, 1.28, 2.525", \
            "0.1338, 0.1669, 0.2555, 0.5495, 1.288, 2.531" \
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
            "0.1933, 0.235, 0.354, 0.6591, 1.343, 2.482", \
            "0.2265, 0.2684, 0.3882, 0.6924, 1.376, 2.515", \
            "0.3016, 0.3436, 0.4636, 0.7685, 1.452, 2.591", \
            "0.4465, 0.4892, 0.6093, 0.9139, 1.598, 2.737", \
            "0.5557, 0.6, 0.7208, 1.025, 1.709, 2.848" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04561, 0.08918, 0.2546, 0.7144, 1.754, 3.488", \
            "0.04578, 0.08941, 0.255, 0.7144, 1.754, 3.488", \
            "0.04603, 0.08966, 0.255, 0.7144, 1.754, 3.488", \
            "0.04777, 0.09087, 0.2552, 0.7144, 1.754, 3.488", \
            "0.05155, 0.09352, 0.2561, 0.7145, 1.754, 3.488" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1716, 0.2148, 0.3216, 0.5691, 1.121, 2.039", \
            "0.2005, 0.2438, 0.3509, 0.5992, 1.15, 2.068", \
            "0.277, 0.3215, 0.429, 0.6776, 1.229, 2.146", \
            "0.4486, 0.5088, 0.6309, 0.8841, 1.435, 2.352", \
            "0.5776, 0.6548, 0.7951, 1.054, 1.606, 2.523" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05057, 0.08555, 0.2026, 0.5281, 1.276, 2.525", \
            "0.05061, 0.08578, 0.2028, 0.528, 1.276, 2.525", \
            "0.05443, 0.08753, 0.2036, 0.5282, 1.276, 2.525", \
            "0.08857, 0.1197, 0.2252, 0.5377, 1.279, 2.525", \
            "0.1264, 0.1576, 0.2543, 0.5502, 1.285, 2.529" \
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
            "0.05198, 0.05198, 0.05198, 0.05198, 0.05198, 0.05198", \
            "0.08767, 0.08767, 0.08767, 0.08767, 0.08767, 0.08767", \
            "0.1616, 0.1616, 0.1616, 0.1616, 0.1616, 0.1616", \
            "0.297, 0.297, 0.297, 0.297, 0.297, 0.297", \
            "0.3876, 0.3876, 0.3876, 0.3876, 0.3876, 0.3876" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03083, 0.03083, 0.03083, 0.03083, 0.03083, 0.03083", \
            "0.04795, 0.04795, 0.04795, 0.04795, 0.04795, 0.04795", \
            "0.1194, 0.1194, 0.1194, 0.1194, 0.1194, 0.1194", \
            "0.3373, 0.3373, 0.3373, 0.3373, 0.3373, 0.3373", \
            "0.5703, 0.5703, 0.5703, 0.5703, 0.5703, 0.5703" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1101, 0.1101, 0.1101, 0.1101, 0.1101, 0.1101", \
            "0.1442, 0.1442, 0.1442, 0.1442, 0.1442, 0.1442", \
            "0.216, 0.216, 0.216, 0.216, 0.216, 0.216", \
            "0.3581, 0.3581, 0.3581, 0.3581, 0.3581, 0.3581", \
            "0.4625, 0.4625, 0.4625, 0.4625, 0.4625, 0.4625" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04993, 0.04993, 0.04993, 0.04993, 0.04993, 0.04993", \
            "0.05028, 0.05028, 0.05028, 0.05028, 0.05028, 0.05028", \
            "0.05909, 0.05909, 0.05909, 0.05909, 0.05909, 0.05909", \
            "0.09854, 0.09854, 0.09854, 0.09854, 0.09854, 0.09854", \
            "0.1397, 0.1397, 0.1397, 0.1397, 0.1397, 0.1397" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03014, 0.03265, 0.03362, 0.03385, 0.03395, 0.03395", \
            "0.02885, 0.03044, 0.03174, 0.03198, 0.03205, 0.03205", \
            "0.02741, 0.02866, 0.03034, 0.03149, 0.03193, 0.03206", \
            "0.03156, 0.03207, 0.03332, 0.03458, 0.03542, 0.03581", \
            "0.03995, 0.03995, 0.04079, 0.04196, 0.04289, 0.04342" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04839, 0.05527, 0.05638, 0.05609, 0.05619, 0.05535", \
            "0.0511, 0.05329, 0.0547, 0.0547, 0.05433, 0.0534", \
            "0.05022, 0.05167, 0.05363, 0.05446, 0.0544, 0.05367", \
            "0.05558, 0.05538, 0.0565, 0.05781, 0.05832, 0.05795", \
            "0.06497, 0.06351, 0.06374, 0.06483, 0.06565, 0.06565" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04798, 0.05094, 0.05097, 0.05102, 0.05099, 0.05099", \
            "0.05017, 0.05023, 0.05005, 0.05009, 0.05009, 0.0501", \
            "0.05012, 0.05012, 0.05034, 0.05014, 0.05014, 0.05015", \
            "0.05257, 0.05257, 0.05263, 0.0525, 0.0525, 0.05252", \
            "0.05697, 0.05697, 0.05699, 0.05696, 0.05696, 0.05697" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04866, 0.05362, 0.05356, 0.05325, 0.05364, 0.05365", \
            "0.05253, 0.0526, 0.05249, 0.05231, 0.05231, 0.05232", \
            "0.05261, 0.05262, 0.05264, 0.05274, 0.05274, 0.05274", \
            "0.05624, 0.05624, 0.05625, 0.05626, 0.05626, 0.05627", \
            "0.06371, 0.06371, 0.06372, 0.06373, 0.06374, 0.06374" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01647;
      rise_capacitance : 0.01641;
      rise_capacitance_range (0.01239, 0.02043);
      fall_capacitance : 0.01653;
      fall_capacitance_range (0.01263, 0.02043);
      internal_power () {
        rise_power (scalar) {
          values ("-0.006255");
        }
        fall_power (scalar) {
          values ("0.006939");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01743;
      rise_capacitance : 0.01742;
      rise_capacitance_range (0.01619, 0.01866);
      fall_capacitance : 0.01743;
      fall_capacitance_range (0.01619, 0.01866);
    }
  }
}
