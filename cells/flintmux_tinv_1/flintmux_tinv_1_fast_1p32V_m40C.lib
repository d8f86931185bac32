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
    area : 10.8864;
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
            "0.03137, 0.05177, 0.1205, 0.2993, 0.7008, 1.369", \
            "0.05514, 0.0828, 0.1585, 0.3394, 0.7412, 1.41", \
            "0.107, 0.1474, 0.2535, 0.4568, 0.8632, 1.532", \
            "0.2016, 0.3273, 0.5057, 0.812, 1.315, 2.019", \
            "0.228, 0.443, 0.7663, 1.16, 1.789, 2.603" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02377, 0.04847, 0.1428, 0.3949, 0.9622, 1.908", \
            "0.05088, 0.07337, 0.1595, 0.407, 0.9736, 1.919", \
            "0.1431, 0.1608, 0.2426, 0.4664, 1.013, 1.953", \
            "0.5308, 0.5397, 0.5993, 0.8117, 1.301, 2.165", \
            "1.05, 1.057, 1.099, 1.284, 1.77, 2.585" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02786, 0.04307, 0.09308, 0.2237, 0.5167, 1.004", \
            "0.0531, 0.07667, 0.1371, 0.2712, 0.5648, 1.053", \
            "0.1021, 0.1413, 0.2342, 0.3995, 0.7064, 1.197", \
            "0.1704, 0.3021, 0.482, 0.7577, 1.18, 1.738", \
            "0.1562, 0.3815, 0.7212, 1.102, 1.655, 2.338" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0182, 0.03533, 0.1013, 0.2786, 0.6774, 1.342", \
            "0.04662, 0.06312, 0.1239, 0.2951, 0.6919, 1.356", \
            "0.1376, 0.1522, 0.2129, 0.3725, 0.7481, 1.402", \
            "0.5114, 0.5214, 0.5736, 0.7336, 1.09, 1.69", \
            "1.013, 1.021, 1.064, 1.215, 1.576, 2.168" \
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
            "0.02982, 0.04838, 0.1153, 0.2939, 0.6958, 1.364", \
            "0.05207, 0.08078, 0.1557, 0.3348, 0.7356, 1.404", \
            "0.05395, 0.1149, 0.2462, 0.4474, 0.8526, 1.521", \
            "-0.2141, -0.0458, 0.3048, 0.7284, 1.233, 1.933", \
            "-0.6437, -0.479, 0.07076, 0.8278, 1.566, 2.375" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02255, 0.04709, 0.1408, 0.3931, 0.9607, 1.907", \
            "0.03955, 0.06439, 0.1479, 0.3942, 0.9609, 1.907", \
            "0.08563, 0.1331, 0.2073, 0.4165, 0.9653, 1.908", \
            "0.1832, 0.2721, 0.5109, 0.6712, 1.091, 1.962", \
            "0.2926, 0.3804, 0.7275, 1.129, 1.417, 2.161" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04338, 0.05673, 0.1056, 0.2364, 0.533, 1.02", \
            "0.0697, 0.08383, 0.1332, 0.2652, 0.5573, 1.045", \
            "0.1123, 0.1301, 0.1822, 0.3123, 0.6045, 1.092", \
            "0.1657, 0.2015, 0.2808, 0.4273, 0.7244, 1.213", \
            "0.1686, 0.2264, 0.3446, 0.5266, 0.842, 1.335" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01531, 0.03248, 0.09862, 0.276, 0.6751, 1.34", \
            "0.01705, 0.03374, 0.09929, 0.2766, 0.6753, 1.34", \
            "0.02414, 0.03987, 0.1017, 0.2772, 0.6755, 1.34", \
            "0.0532, 0.07344, 0.1327, 0.2927, 0.6794, 1.341", \
            "0.08923, 0.1168, 0.1837, 0.3355, 0.701, 1.349" \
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
            "0.03181, 0.03181, 0.03181, 0.03181, 0.03181, 0.03181", \
            "0.05165, 0.05165, 0.05165, 0.05165, 0.05165, 0.05165", \
            "0.08726, 0.08726, 0.08726, 0.08726, 0.08726, 0.08726", \
            "0.1768, 0.1768, 0.1768, 0.1768, 0.1768, 0.1768", \
            "0.2379, 0.2379, 0.2379, 0.2379, 0.2379, 0.2379" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01672, 0.01672, 0.01672, 0.01672, 0.01672, 0.01672", \
            "0.03224, 0.03224, 0.03224, 0.03224, 0.03224, 0.03224", \
            "0.07441, 0.07441, 0.07441, 0.07441, 0.07441, 0.07441", \
            "0.2411, 0.2411, 0.2411, 0.2411, 0.2411, 0.2411", \
            "0.4643, 0.4643, 0.4643, 0.4643, 0.4643, 0.4643" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01613, 0.01613, 0.01613, 0.01613, 0.01613, 0.01613", \
            "0.02175, 0.02175, 0.02175, 0.02175, 0.02175, 0.02175", \
            "0.07207, 0.07207, 0.07207, 0.07207, 0.07207, 0.07207", \
            "0.4067, 0.4067, 0.4067, 0.4067, 0.4067, 0.4067", \
            "0.7262, 0.7262, 0.7262, 0.7262, 0.7262, 0.7262" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01911, 0.01911, 0.01911, 0.01911, 0.01911, 0.01911", \
            "0.06967, 0.06967, 0.06967, 0.06967, 0.06967, 0.06967", \
            "0.2609, 0.2609, 0.2609, 0.2609, 0.2609, 0.2609", \
            "1.201, 1.201, 1.201, 1.201, 1.201, 1.201", \
            "2.385, 2.385, 2.385, 2.385, 2.385, 2.385" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.006352, 0.006761, 0.007092, 0.007208, 0.007294, 0.007266", \
            "0.006532, 0.006447, 0.0067, 0.006957, 0.007095, 0.007154", \
            "0.0104, 0.008846, 0.007264, 0.007021, 0.007075, 0.007144", \
            "0.03114, 0.02826, 0.02009, 0.01176, 0.009136, 0.008198", \
            "0.06177, 0.05859, 0.04773, 0.02863, 0.01575, 0.0119" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.001525, -0.00112, -0.0008214, -0.0006917, -0.000682, -0.0006895", \
            "-0.001228, -0.001455, -0.001164, -0.0008786, -0.0007491, -0.0007015", \
            "0.003732, 0.001852, -0.0005375, -0.0008658, -0.0008042, -0.0007474", \
            "0.02549, 0.02277, 0.01483, 0.004953, 0.001188, 0.0002487", \
            "0.05394, 0.05107, 0.04167, 0.02438, 0.008848, 0.003887" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01624, 0.01623, 0.0163, 0.01593, 0.01616, 0.01616", \
            "0.01654, 0.01655, 0.01653, 0.01658, 0.01658, 0.01658", \
            "0.01998, 0.02003, 0.02004, 0.02006, 0.02005, 0.02005", \
            "0.03711, 0.03828, 0.03767, 0.0373, 0.03727, 0.03725", \
            "0.06033, 0.06315, 0.06468, 0.06144, 0.0609, 0.06082" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01289, 0.01289, 0.01288, 0.01286, 0.01195, 0.01276", \
            "0.01312, 0.01313, 0.01313, 0.01326, 0.01319, 0.01319", \
            "0.0157, 0.01606, 0.01637, 0.01638, 0.01641, 0.01641", \
            "0.0305, 0.03094, 0.03206, 0.03309, 0.03325, 0.03325", \
            "0.0532, 0.05357, 0.0544, 0.0556, 0.0563, 0.05638" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003096;
      rise_capacitance : 0.003099;
      rise_capacitance_range (0.001828, 0.00437);
      fall_capacitance : 0.003093;
      fall_capacitance_range (0.001809, 0.004377);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0009283");
        }
        fall_power (scalar) {
          values ("0.0009245");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006051;
      rise_capacitance : 0.006044;
      rise_capacitance_range (0.006012, 0.006077);
      fall_capacitance : 0.006057;
      fall_capacitance_range (0.006032, 0.006083);
    }
  }
}
