/* flintmux_tinv_4_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_4_slow_1p08V_125C) {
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
  operating_conditions (flintmux_tinv_4_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_tinv_4_slow_1p08V_125C;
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
  cell (flintmux_tinv_4) {
    area : 19.9584;
    cell_footprint : "tinv";
    cell_leakage_power : 981.2;
    leakage_power () {
      value : 684.7;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 638.2;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 1708;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 893.6;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.004;
      three_state : "TE_B";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05142, 0.1005, 0.2711, 0.7213, 1.734, 3.421", \
            "0.07822, 0.126, 0.2984, 0.7499, 1.763, 3.45", \
            "0.1241, 0.2045, 0.3863, 0.8386, 1.853, 3.54", \
            "0.2014, 0.3551, 0.6906, 1.203, 2.214, 3.901", \
            "0.255, 0.4625, 0.9308, 1.65, 2.703, 4.386" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03995, 0.1021, 0.3344, 0.9538, 2.347, 4.67", \
            "0.04791, 0.102, 0.3345, 0.9539, 2.347, 4.67", \
            "0.0943, 0.149, 0.3392, 0.9538, 2.347, 4.67", \
            "0.2039, 0.3092, 0.5339, 1.009, 2.347, 4.67", \
            "0.3138, 0.4578, 0.7754, 1.266, 2.408, 4.67" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03829, 0.07101, 0.1858, 0.4893, 1.172, 2.311", \
            "0.06578, 0.1007, 0.2167, 0.521, 1.204, 2.343", \
            "0.1086, 0.175, 0.3114, 0.6162, 1.3, 2.439", \
            "0.1788, 0.3132, 0.5941, 1.002, 1.684, 2.822", \
            "0.2222, 0.4096, 0.813, 1.408, 2.202, 3.335" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02462, 0.06505, 0.2159, 0.6173, 1.52, 3.025", \
            "0.03557, 0.0667, 0.2163, 0.6175, 1.52, 3.025", \
            "0.07792, 0.1165, 0.2292, 0.6175, 1.52, 3.025", \
            "0.188, 0.2707, 0.4341, 0.7153, 1.523, 3.025", \
            "0.2993, 0.4204, 0.6614, 1.008, 1.657, 3.031" \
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
            "0.0515, 0.09516, 0.2581, 0.6934, 1.673, 3.306", \
            "0.08385, 0.1278, 0.2907, 0.7261, 1.706, 3.339", \
            "0.1357, 0.2009, 0.3731, 0.8087, 1.789, 3.422", \
            "0.1734, 0.3272, 0.6329, 1.129, 2.111, 3.745", \
            "0.09507, 0.351, 0.8273, 1.498, 2.537, 4.174" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04023, 0.1022, 0.3346, 0.9541, 2.348, 4.671", \
            "0.04344, 0.1026, 0.335, 0.9542, 2.348, 4.671", \
            "0.07571, 0.1319, 0.3394, 0.9542, 2.348, 4.671", \
            "0.1985, 0.2829, 0.4909, 1.005, 2.348, 4.671", \
            "0.346, 0.4646, 0.7159, 1.213, 2.415, 4.671" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1037, 0.1365, 0.2502, 0.5505, 1.231, 2.362", \
            "0.1377, 0.1706, 0.2846, 0.5861, 1.265, 2.396", \
            "0.2212, 0.2565, 0.3717, 0.6736, 1.352, 2.484", \
            "0.377, 0.4249, 0.5481, 0.8514, 1.531, 2.662", \
            "0.4842, 0.5459, 0.6825, 0.9879, 1.668, 2.8" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03043, 0.06833, 0.2163, 0.6174, 1.52, 3.026", \
            "0.03052, 0.06839, 0.2167, 0.6176, 1.52, 3.026", \
            "0.03516, 0.07162, 0.2174, 0.6176, 1.521, 3.025", \
            "0.05585, 0.08909, 0.2237, 0.6194, 1.521, 3.026", \
            "0.07689, 0.1104, 0.2355, 0.6211, 1.522, 3.027" \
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
            "0.07117, 0.07117, 0.07117, 0.07117, 0.07117, 0.07117", \
            "0.1063, 0.1063, 0.1063, 0.1063, 0.1063, 0.1063", \
            "0.1663, 0.1663, 0.1663, 0.1663, 0.1663, 0.1663", \
            "0.2846, 0.2846, 0.2846, 0.2846, 0.2846, 0.2846", \
            "0.368, 0.368, 0.368, 0.368, 0.368, 0.368" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04309, 0.04309, 0.04309, 0.04309, 0.04309, 0.04309", \
            "0.05753, 0.05753, 0.05753, 0.05753, 0.05753, 0.05753", \
            "0.105, 0.105, 0.105, 0.105, 0.105, 0.105", \
            "0.2508, 0.2508, 0.2508, 0.2508, 0.2508, 0.2508", \
            "0.3999, 0.3999, 0.3999, 0.3999, 0.3999, 0.3999" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03858, 0.03858, 0.03858, 0.03858, 0.03858, 0.03858", \
            "0.0434, 0.0434, 0.0434, 0.0434, 0.0434, 0.0434", \
            "0.0382, 0.0382, 0.0382, 0.0382, 0.0382, 0.0382", \
            "0.0498, 0.0498, 0.0498, 0.0498, 0.0498, 0.0498", \
            "0.06597, 0.06597, 0.06597, 0.06597, 0.06597, 0.06597" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.039, 0.039, 0.039, 0.039, 0.039, 0.039", \
            "0.09645, 0.09645, 0.09645, 0.09645, 0.09645, 0.09645", \
            "0.2497, 0.2497, 0.2497, 0.2497, 0.2497, 0.2497", \
            "0.897, 0.897, 0.897, 0.897, 0.897, 0.897", \
            "1.761, 1.761, 1.761, 1.761, 1.761, 1.761" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01242, 0.01323, 0.01359, 0.01384, 0.0131, 0.01306", \
            "0.01169, 0.01225, 0.01317, 0.01362, 0.01364, 0.0137", \
            "0.01212, 0.01208, 0.01251, 0.01312, 0.01356, 0.0137", \
            "0.01608, 0.01498, 0.01376, 0.01324, 0.01333, 0.01351", \
            "0.02242, 0.02031, 0.01746, 0.01529, 0.01419, 0.01388" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "-0.002708, -0.001929, -0.001589, -0.001466, -0.001433, -0.00142", \
            "-0.00357, -0.002807, -0.001913, -0.001557, -0.001427, -0.001379", \
            "-0.003224, -0.003162, -0.002524, -0.001882, -0.001565, -0.001437", \
            "0.0009365, -0.0001457, -0.001345, -0.001728, -0.00162, -0.001493", \
            "0.007474, 0.005511, 0.002593, 0.0004109, -0.0006246, -0.0009736" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02597, 0.02591, 0.02596, 0.02583, 0.02585, 0.02585", \
            "0.02565, 0.02569, 0.02558, 0.02542, 0.02543, 0.02543", \
            "0.02574, 0.02573, 0.02579, 0.02578, 0.02578, 0.02578", \
            "0.02704, 0.02704, 0.02704, 0.02704, 0.02704, 0.02704", \
            "0.02923, 0.02922, 0.02922, 0.02921, 0.02921, 0.02921" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01928, 0.01927, 0.0192, 0.01925, 0.01926, 0.01927", \
            "0.01896, 0.01895, 0.01886, 0.01879, 0.01879, 0.0188", \
            "0.01904, 0.01904, 0.01906, 0.01912, 0.01913, 0.01913", \
            "0.02033, 0.02033, 0.02033, 0.02033, 0.02033, 0.02034", \
            "0.02247, 0.02248, 0.02248, 0.02248, 0.02248, 0.02248" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.009128;
      rise_capacitance : 0.009133;
      rise_capacitance_range (0.005354, 0.01291);
      fall_capacitance : 0.009123;
      fall_capacitance_range (0.005332, 0.01291);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001628");
        }
        fall_power (scalar) {
          values ("0.00164");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0102;
      rise_capacitance : 0.0102;
      rise_capacitance_range (0.01013, 0.01028);
      fall_capacitance : 0.0102;
      fall_capacitance_range (0.01013, 0.01028);
    }
  }
}
