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
    area : 23.5872;
    cell_footprint : "tbuf";
    cell_leakage_power : 1318;
    leakage_power () {
      value : 1887;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 1056;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 1188;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 1142;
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
            "0.1207, 0.1718, 0.3449, 0.7966, 1.809, 3.497", \
            "0.1671, 0.2179, 0.3912, 0.8434, 1.856, 3.543", \
            "0.275, 0.3294, 0.5015, 0.9528, 1.966, 3.653", \
            "0.5556, 0.6385, 0.83, 1.277, 2.287, 3.973", \
            "0.8194, 0.9267, 1.172, 1.631, 2.637, 4.321" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04756, 0.1077, 0.3396, 0.959, 2.352, 4.675", \
            "0.05144, 0.1091, 0.3398, 0.9591, 2.352, 4.675", \
            "0.06888, 0.119, 0.3415, 0.9592, 2.352, 4.675", \
            "0.1343, 0.188, 0.3707, 0.9638, 2.353, 4.675", \
            "0.2021, 0.2696, 0.4502, 0.9853, 2.357, 4.676" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1308, 0.1703, 0.2893, 0.5948, 1.279, 2.417", \
            "0.1721, 0.212, 0.3316, 0.6369, 1.32, 2.459", \
            "0.2794, 0.3237, 0.4452, 0.7498, 1.433, 2.571", \
            "0.5639, 0.6318, 0.7813, 1.087, 1.767, 2.904", \
            "0.8334, 0.9238, 1.123, 1.46, 2.138, 3.272" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04294, 0.08004, 0.227, 0.6279, 1.531, 3.035", \
            "0.04587, 0.08216, 0.2279, 0.6279, 1.531, 3.035", \
            "0.06134, 0.0944, 0.2322, 0.6284, 1.531, 3.035", \
            "0.1269, 0.1636, 0.2774, 0.6408, 1.533, 3.036", \
            "0.1972, 0.245, 0.3657, 0.6847, 1.543, 3.039" \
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
            "0.05968, 0.105, 0.2691, 0.7062, 1.686, 3.319", \
            "0.09858, 0.1505, 0.3187, 0.7542, 1.734, 3.367", \
            "0.1679, 0.253, 0.4591, 0.9037, 1.884, 3.518", \
            "0.1588, 0.373, 0.8063, 1.386, 2.408, 4.046", \
            "0.004453, 0.3645, 1.093, 1.918, 3.08, 4.762" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04782, 0.1076, 0.3398, 0.9595, 2.353, 4.677", \
            "0.05698, 0.1162, 0.3425, 0.9599, 2.354, 4.677", \
            "0.1031, 0.1712, 0.3787, 0.9667, 2.355, 4.678", \
            "0.2798, 0.415, 0.6481, 1.118, 2.406, 4.691", \
            "0.4618, 0.6759, 1.044, 1.436, 2.595, 4.776" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1114, 0.1484, 0.2655, 0.5687, 1.248, 2.379", \
            "0.1571, 0.1947, 0.3124, 0.6152, 1.294, 2.426", \
            "0.253, 0.2939, 0.4137, 0.7174, 1.397, 2.528", \
            "0.4419, 0.5002, 0.6357, 0.9428, 1.623, 2.755", \
            "0.5961, 0.6764, 0.8409, 1.16, 1.842, 2.975" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03854, 0.07911, 0.2271, 0.6279, 1.531, 3.036", \
            "0.03928, 0.07978, 0.2276, 0.6282, 1.531, 3.036", \
            "0.04427, 0.08344, 0.2294, 0.6286, 1.531, 3.036", \
            "0.06971, 0.108, 0.2414, 0.6311, 1.532, 3.036", \
            "0.101, 0.1429, 0.2705, 0.6405, 1.534, 3.038" \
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
            "0.07595, 0.07595, 0.07595, 0.07595, 0.07595, 0.07595", \
            "0.1102, 0.1102, 0.1102, 0.1102, 0.1102, 0.1102", \
            "0.1695, 0.1695, 0.1695, 0.1695, 0.1695, 0.1695", \
            "0.3169, 0.3169, 0.3169, 0.3169, 0.3169, 0.3169", \
            "0.437, 0.437, 0.437, 0.437, 0.437, 0.437" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04463, 0.04463, 0.04463, 0.04463, 0.04463, 0.04463", \
            "0.06175, 0.06175, 0.06175, 0.06175, 0.06175, 0.06175", \
            "0.1063, 0.1063, 0.1063, 0.1063, 0.1063, 0.1063", \
            "0.2781, 0.2781, 0.2781, 0.2781, 0.2781, 0.2781", \
            "0.4735, 0.4735, 0.4735, 0.4735, 0.4735, 0.4735" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0411, 0.0411, 0.0411, 0.0411, 0.0411, 0.0411", \
            "0.04227, 0.04227, 0.04227, 0.04227, 0.04227, 0.04227", \
            "0.03832, 0.03832, 0.03832, 0.03832, 0.03832, 0.03832", \
            "0.05221, 0.05221, 0.05221, 0.05221, 0.05221, 0.05221", \
            "0.07752, 0.07752, 0.07752, 0.07752, 0.07752, 0.07752" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03995, 0.03995, 0.03995, 0.03995, 0.03995, 0.03995", \
            "0.08941, 0.08941, 0.08941, 0.08941, 0.08941, 0.08941", \
            "0.2429, 0.2429, 0.2429, 0.2429, 0.2429, 0.2429", \
            "0.9081, 0.9081, 0.9081, 0.9081, 0.9081, 0.9081", \
            "1.818, 1.818, 1.818, 1.818, 1.818, 1.818" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01142, 0.0124, 0.01323, 0.01339, 0.01347, 0.01349", \
            "0.011, 0.01172, 0.01271, 0.01305, 0.01318, 0.01322", \
            "0.01086, 0.01121, 0.01204, 0.01263, 0.01288, 0.01297", \
            "0.01355, 0.0131, 0.01328, 0.01388, 0.01434, 0.01456", \
            "0.01944, 0.01807, 0.01756, 0.01788, 0.01836, 0.01866" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01613, 0.0173, 0.01803, 0.01815, 0.01812, 0.01799", \
            "0.0159, 0.01673, 0.01762, 0.01795, 0.01778, 0.01777", \
            "0.01575, 0.01621, 0.01712, 0.01762, 0.01772, 0.0176", \
            "0.01803, 0.01765, 0.01805, 0.0187, 0.01904, 0.01905", \
            "0.02393, 0.02258, 0.02209, 0.02259, 0.02307, 0.02321" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02599, 0.02598, 0.02624, 0.02587, 0.02587, 0.02587", \
            "0.02561, 0.02561, 0.02545, 0.02556, 0.02556, 0.02556", \
            "0.02539, 0.02573, 0.02584, 0.02584, 0.02584, 0.02584", \
            "0.02562, 0.02697, 0.02791, 0.028, 0.02799, 0.02799", \
            "0.03072, 0.03224, 0.03178, 0.03181, 0.0318, 0.03179" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02564, 0.02571, 0.02571, 0.02502, 0.02548, 0.02548", \
            "0.02533, 0.02533, 0.02542, 0.0251, 0.0251, 0.0251", \
            "0.02522, 0.02537, 0.02543, 0.02549, 0.0255, 0.0255", \
            "0.02503, 0.02586, 0.02697, 0.02721, 0.02721, 0.02722", \
            "0.02781, 0.02845, 0.02966, 0.03053, 0.03062, 0.03063" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004359;
      rise_capacitance : 0.004358;
      rise_capacitance_range (0.004357, 0.00436);
      fall_capacitance : 0.00436;
      fall_capacitance_range (0.004359, 0.00436);
      internal_power () {
        rise_power (scalar) {
          values ("0.001291");
        }
        fall_power (scalar) {
          values ("0.009113");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01019;
      rise_capacitance : 0.01018;
      rise_capacitance_range (0.0101, 0.01025);
      fall_capacitance : 0.0102;
      fall_capacitance_range (0.01013, 0.01028);
    }
  }
}
