/* flintmux_tbuf_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_1_typ_1p20V_25C) {
  comment : "flintmux typ_1p20V_25C: post-layout, own ngspice characterization";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (flintmux_tbuf_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_tbuf_1_typ_1p20V_25C;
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
  cell (flintmux_tbuf_1) {
    area : 16.3296;
    cell_footprint : "tbuf";
    cell_leakage_power : 172.1;
    leakage_power () {
      value : 232.8;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 117.1;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 203.7;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 135;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      three_state : "TE_B";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06179, 0.08672, 0.1698, 0.3849, 0.8688, 1.672", \
            "0.0905, 0.1146, 0.1984, 0.4149, 0.8981, 1.702", \
            "0.1366, 0.1605, 0.2435, 0.4602, 0.9434, 1.747", \
            "0.2196, 0.2506, 0.3337, 0.5494, 1.032, 1.837", \
            "0.2781, 0.316, 0.4071, 0.6229, 1.106, 1.91" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02726, 0.05705, 0.1694, 0.4689, 1.143, 2.266", \
            "0.02844, 0.0576, 0.1697, 0.469, 1.143, 2.266", \
            "0.03458, 0.06014, 0.1705, 0.4697, 1.143, 2.266", \
            "0.05588, 0.07818, 0.1752, 0.4716, 1.144, 2.266", \
            "0.07549, 0.1009, 0.188, 0.4765, 1.146, 2.267" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06057, 0.07763, 0.1313, 0.2696, 0.5807, 1.097", \
            "0.09118, 0.1084, 0.163, 0.3024, 0.6119, 1.128", \
            "0.139, 0.1578, 0.213, 0.3525, 0.6625, 1.178", \
            "0.2222, 0.2478, 0.3085, 0.4476, 0.7574, 1.273", \
            "0.2793, 0.3107, 0.3821, 0.5244, 0.8354, 1.351" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01922, 0.03686, 0.105, 0.2881, 0.7005, 1.387", \
            "0.02131, 0.03825, 0.1055, 0.2888, 0.7005, 1.387", \
            "0.02895, 0.04371, 0.1077, 0.2898, 0.7008, 1.387", \
            "0.05093, 0.06535, 0.1186, 0.2929, 0.703, 1.389", \
            "0.07162, 0.0882, 0.1381, 0.3025, 0.7074, 1.391" \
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
            "0.03911, 0.06119, 0.142, 0.3571, 0.8391, 1.642", \
            "0.06459, 0.09172, 0.1766, 0.3915, 0.8734, 1.677", \
            "0.09129, 0.1357, 0.2475, 0.4771, 0.9616, 1.765", \
            "0.0623, 0.1654, 0.3861, 0.7261, 1.283, 2.109", \
            "-0.07307, 0.09365, 0.4376, 0.9233, 1.613, 2.523" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02814, 0.05746, 0.1696, 0.4694, 1.144, 2.268", \
            "0.03699, 0.06596, 0.1732, 0.4699, 1.144, 2.268", \
            "0.0654, 0.0992, 0.2039, 0.4833, 1.146, 2.268", \
            "0.1644, 0.2186, 0.3503, 0.6239, 1.234, 2.305", \
            "0.2784, 0.3538, 0.5258, 0.8284, 1.43, 2.45" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05717, 0.07247, 0.1249, 0.2632, 0.5766, 1.093", \
            "0.08624, 0.102, 0.1551, 0.2952, 0.6047, 1.12", \
            "0.1267, 0.144, 0.198, 0.3374, 0.6471, 1.163", \
            "0.1954, 0.2187, 0.2787, 0.4188, 0.7291, 1.245", \
            "0.24, 0.2702, 0.3396, 0.4839, 0.7962, 1.313" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01881, 0.03693, 0.105, 0.2883, 0.7007, 1.388", \
            "0.01963, 0.03769, 0.1054, 0.2889, 0.7007, 1.388", \
            "0.02258, 0.03994, 0.1064, 0.2894, 0.7009, 1.388", \
            "0.03347, 0.0503, 0.1117, 0.2907, 0.7019, 1.389", \
            "0.04556, 0.06324, 0.1218, 0.2955, 0.7041, 1.389" \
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
            "0.04172, 0.04172, 0.04172, 0.04172, 0.04172, 0.04172", \
            "0.06692, 0.06692, 0.06692, 0.06692, 0.06692, 0.06692", \
            "0.09383, 0.09383, 0.09383, 0.09383, 0.09383, 0.09383", \
            "0.1443, 0.1443, 0.1443, 0.1443, 0.1443, 0.1443", \
            "0.1774, 0.1774, 0.1774, 0.1774, 0.1774, 0.1774" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02239, 0.02239, 0.02239, 0.02239, 0.02239, 0.02239", \
            "0.03954, 0.03954, 0.03954, 0.03954, 0.03954, 0.03954", \
            "0.06858, 0.06858, 0.06858, 0.06858, 0.06858, 0.06858", \
            "0.1592, 0.1592, 0.1592, 0.1592, 0.1592, 0.1592", \
            "0.2559, 0.2559, 0.2559, 0.2559, 0.2559, 0.2559" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02365, 0.02365, 0.02365, 0.02365, 0.02365, 0.02365", \
            "0.02571, 0.02571, 0.02571, 0.02571, 0.02571, 0.02571", \
            "0.03418, 0.03418, 0.03418, 0.03418, 0.03418, 0.03418", \
            "0.07288, 0.07288, 0.07288, 0.07288, 0.07288, 0.07288", \
            "0.1249, 0.1249, 0.1249, 0.1249, 0.1249, 0.1249" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02443, 0.02443, 0.02443, 0.02443, 0.02443, 0.02443", \
            "0.07444, 0.07444, 0.07444, 0.07444, 0.07444, 0.07444", \
            "0.2322, 0.2322, 0.2322, 0.2322, 0.2322, 0.2322", \
            "0.8668, 0.8668, 0.8668, 0.8668, 0.8668, 0.8668", \
            "1.712, 1.712, 1.712, 1.712, 1.712, 1.712" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0046, 0.005021, 0.005364, 0.00557, 0.005393, 0.005286", \
            "0.004081, 0.004366, 0.004802, 0.005487, 0.005522, 0.005551", \
            "0.004503, 0.004662, 0.005009, 0.005255, 0.00545, 0.005506", \
            "0.008167, 0.008163, 0.008329, 0.008605, 0.008847, 0.008963", \
            "0.01385, 0.0137, 0.01373, 0.01393, 0.01414, 0.01428" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01119, 0.0116, 0.01188, 0.01196, 0.01123, 0.01207", \
            "0.01076, 0.01109, 0.01148, 0.01196, 0.01221, 0.01219", \
            "0.01126, 0.01145, 0.01185, 0.01216, 0.01219, 0.01227", \
            "0.01511, 0.01509, 0.01532, 0.01565, 0.0158, 0.01592", \
            "0.02101, 0.02079, 0.02083, 0.0211, 0.02134, 0.02146" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01572, 0.01572, 0.01567, 0.01536, 0.01567, 0.01566", \
            "0.01552, 0.01551, 0.01566, 0.01596, 0.01595, 0.01595", \
            "0.01622, 0.01621, 0.01621, 0.01611, 0.01611, 0.01611", \
            "0.02018, 0.02017, 0.02016, 0.02018, 0.02018, 0.02018", \
            "0.02595, 0.02594, 0.02591, 0.0259, 0.0259, 0.0259" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01566, 0.01566, 0.01564, 0.01546, 0.0151, 0.01516", \
            "0.01546, 0.01546, 0.01546, 0.01588, 0.01601, 0.01602", \
            "0.01614, 0.01615, 0.01616, 0.01602, 0.01591, 0.01591", \
            "0.02005, 0.02005, 0.02004, 0.02, 0.02007, 0.02007", \
            "0.02577, 0.02578, 0.02578, 0.02578, 0.0258, 0.02581" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00459;
      rise_capacitance : 0.004592;
      rise_capacitance_range (0.00458, 0.004603);
      fall_capacitance : 0.004588;
      fall_capacitance_range (0.004587, 0.004588);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0004776");
        }
        fall_power (scalar) {
          values ("0.007432");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00717;
      rise_capacitance : 0.007161;
      rise_capacitance_range (0.007133, 0.007188);
      fall_capacitance : 0.007179;
      fall_capacitance_range (0.007148, 0.00721);
    }
  }
}
