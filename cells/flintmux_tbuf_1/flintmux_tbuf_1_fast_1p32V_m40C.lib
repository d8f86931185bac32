/* flintmux_tbuf_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_1_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_tbuf_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_tbuf_1_fast_1p32V_m40C;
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
    cell_leakage_power : 294.4;
    leakage_power () {
      value : 568;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 118.1;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 418;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 73.57;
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
            "0.04313, 0.05892, 0.1114, 0.2468, 0.5504, 1.055", \
            "0.07135, 0.08694, 0.1397, 0.2757, 0.5796, 1.084", \
            "0.1253, 0.1462, 0.2018, 0.337, 0.6403, 1.145", \
            "0.2449, 0.2781, 0.3643, 0.521, 0.8277, 1.332", \
            "0.3129, 0.3554, 0.4669, 0.666, 0.9975, 1.506" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0179, 0.03666, 0.1081, 0.299, 0.7285, 1.444", \
            "0.02164, 0.0385, 0.1087, 0.2992, 0.7287, 1.444", \
            "0.035, 0.05182, 0.1137, 0.3004, 0.7289, 1.444", \
            "0.07181, 0.09626, 0.166, 0.3287, 0.7359, 1.446", \
            "0.109, 0.1399, 0.227, 0.3984, 0.7743, 1.458" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04262, 0.05445, 0.09161, 0.1869, 0.4003, 0.7554", \
            "0.07027, 0.08285, 0.1208, 0.2168, 0.4299, 0.7846", \
            "0.1229, 0.1404, 0.184, 0.2803, 0.4926, 0.8473", \
            "0.2246, 0.2543, 0.328, 0.4545, 0.6782, 1.034", \
            "0.2538, 0.2925, 0.3897, 0.5564, 0.8163, 1.185" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01359, 0.02588, 0.07371, 0.2025, 0.4926, 0.9758", \
            "0.0175, 0.02883, 0.07508, 0.2032, 0.4929, 0.9758", \
            "0.03045, 0.04229, 0.08296, 0.2058, 0.4936, 0.9761", \
            "0.06877, 0.08741, 0.1375, 0.2464, 0.5093, 0.9799", \
            "0.1073, 0.1329, 0.1984, 0.3203, 0.5665, 1.008" \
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
            "0.0276, 0.04205, 0.09308, 0.2282, 0.5319, 1.036", \
            "0.04736, 0.07126, 0.1325, 0.2689, 0.5719, 1.077", \
            "0.04023, 0.09098, 0.2102, 0.3759, 0.6865, 1.192", \
            "-0.2428, -0.1364, 0.1945, 0.6045, 1.039, 1.592", \
            "-0.6947, -0.5519, -0.1053, 0.59, 1.31, 1.995" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01917, 0.03754, 0.1084, 0.2993, 0.7291, 1.445", \
            "0.03476, 0.05511, 0.118, 0.3013, 0.7294, 1.445", \
            "0.07613, 0.1172, 0.1854, 0.3322, 0.7374, 1.447", \
            "0.1692, 0.2344, 0.452, 0.629, 0.9014, 1.529", \
            "0.2806, 0.344, 0.6016, 1.047, 1.299, 1.781" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04009, 0.05065, 0.08677, 0.1819, 0.3966, 0.7523", \
            "0.06516, 0.07648, 0.1133, 0.209, 0.4224, 0.7772", \
            "0.1054, 0.1202, 0.1605, 0.2558, 0.4684, 0.8232", \
            "0.1546, 0.1851, 0.2516, 0.3667, 0.5872, 0.9433", \
            "0.1575, 0.207, 0.3092, 0.4607, 0.7037, 1.068" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01315, 0.02587, 0.07374, 0.2026, 0.4927, 0.9762", \
            "0.0146, 0.02706, 0.07446, 0.2031, 0.493, 0.9761", \
            "0.02073, 0.03297, 0.07755, 0.2038, 0.4934, 0.9763", \
            "0.04676, 0.06345, 0.1095, 0.2241, 0.5002, 0.9781", \
            "0.07973, 0.1031, 0.1579, 0.2702, 0.5294, 0.9913" \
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
            "0.03095, 0.03095, 0.03095, 0.03095, 0.03095, 0.03095", \
            "0.05072, 0.05072, 0.05072, 0.05072, 0.05072, 0.05072", \
            "0.08335, 0.08335, 0.08335, 0.08335, 0.08335, 0.08335", \
            "0.1624, 0.1624, 0.1624, 0.1624, 0.1624, 0.1624", \
            "0.2075, 0.2075, 0.2075, 0.2075, 0.2075, 0.2075" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01649, 0.01649, 0.01649, 0.01649, 0.01649, 0.01649", \
            "0.03245, 0.03245, 0.03245, 0.03245, 0.03245, 0.03245", \
            "0.07289, 0.07289, 0.07289, 0.07289, 0.07289, 0.07289", \
            "0.2369, 0.2369, 0.2369, 0.2369, 0.2369, 0.2369", \
            "0.4566, 0.4566, 0.4566, 0.4566, 0.4566, 0.4566" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01646, 0.01646, 0.01646, 0.01646, 0.01646, 0.01646", \
            "0.02293, 0.02293, 0.02293, 0.02293, 0.02293, 0.02293", \
            "0.08044, 0.08044, 0.08044, 0.08044, 0.08044, 0.08044", \
            "0.3991, 0.3991, 0.3991, 0.3991, 0.3991, 0.3991", \
            "0.7054, 0.7054, 0.7054, 0.7054, 0.7054, 0.7054" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01949, 0.01949, 0.01949, 0.01949, 0.01949, 0.01949", \
            "0.07058, 0.07058, 0.07058, 0.07058, 0.07058, 0.07058", \
            "0.2696, 0.2696, 0.2696, 0.2696, 0.2696, 0.2696", \
            "1.2, 1.2, 1.2, 1.2, 1.2, 1.2", \
            "2.381, 2.381, 2.381, 2.381, 2.381, 2.381" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.005312, 0.005813, 0.006291, 0.00662, 0.006584, 0.006495", \
            "0.005281, 0.005538, 0.006062, 0.006655, 0.006324, 0.006362", \
            "0.01009, 0.01012, 0.01048, 0.01095, 0.01128, 0.01139", \
            "0.03754, 0.03675, 0.03598, 0.03588, 0.03604, 0.03618", \
            "0.07583, 0.07468, 0.07277, 0.07149, 0.07094, 0.07076" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01372, 0.01422, 0.01466, 0.01481, 0.01444, 0.01468", \
            "0.01375, 0.01406, 0.01459, 0.01491, 0.01494, 0.01498", \
            "0.01835, 0.01834, 0.01881, 0.01931, 0.01958, 0.0197", \
            "0.0462, 0.04534, 0.04449, 0.04451, 0.04484, 0.04503", \
            "0.08505, 0.08396, 0.08183, 0.08058, 0.08026, 0.08025" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01959, 0.0196, 0.01958, 0.01943, 0.01952, 0.01952", \
            "0.02019, 0.02017, 0.02022, 0.02015, 0.02014, 0.02014", \
            "0.02591, 0.02553, 0.0252, 0.02517, 0.02516, 0.02516", \
            "0.05204, 0.05235, 0.05106, 0.04906, 0.04888, 0.04884", \
            "0.08526, 0.08723, 0.08797, 0.0834, 0.08132, 0.08111" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0195, 0.0195, 0.0195, 0.01926, 0.01878, 0.01935", \
            "0.01996, 0.01997, 0.02, 0.02025, 0.0201, 0.0201", \
            "0.02454, 0.02456, 0.02458, 0.02458, 0.02454, 0.02454", \
            "0.04751, 0.04753, 0.04755, 0.04762, 0.04774, 0.04775", \
            "0.07901, 0.07905, 0.0791, 0.07914, 0.07923, 0.07929" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004793;
      rise_capacitance : 0.004791;
      rise_capacitance_range (0.004773, 0.004809);
      fall_capacitance : 0.004795;
      fall_capacitance_range (0.00479, 0.004799);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0004624");
        }
        fall_power (scalar) {
          values ("0.009691");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007515;
      rise_capacitance : 0.007526;
      rise_capacitance_range (0.007491, 0.007561);
      fall_capacitance : 0.007503;
      fall_capacitance_range (0.007476, 0.00753);
    }
  }
}
