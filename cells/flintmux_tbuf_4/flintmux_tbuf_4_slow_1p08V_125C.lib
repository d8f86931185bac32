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
            "0.116, 0.1672, 0.3401, 0.7906, 1.804, 3.492", \
            "0.1512, 0.2018, 0.3753, 0.8266, 1.839, 3.527", \
            "0.2452, 0.2946, 0.4673, 0.92, 1.933, 3.621", \
            "0.4446, 0.5049, 0.6744, 1.124, 2.137, 3.824", \
            "0.5921, 0.6665, 0.8424, 1.288, 2.298, 3.984" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04731, 0.1076, 0.3396, 0.959, 2.352, 4.675", \
            "0.04742, 0.1077, 0.3398, 0.9591, 2.352, 4.675", \
            "0.05417, 0.1095, 0.3399, 0.959, 2.352, 4.675", \
            "0.0957, 0.1381, 0.3461, 0.9605, 2.352, 4.675", \
            "0.1364, 0.1802, 0.3612, 0.9646, 2.354, 4.675" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1277, 0.1671, 0.2857, 0.5897, 1.274, 2.412", \
            "0.1618, 0.201, 0.3199, 0.6248, 1.308, 2.447", \
            "0.2584, 0.2978, 0.417, 0.7226, 1.406, 2.545", \
            "0.4653, 0.5163, 0.6403, 0.9436, 1.626, 2.764", \
            "0.6153, 0.6776, 0.8141, 1.115, 1.795, 2.931" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04272, 0.07988, 0.227, 0.6278, 1.531, 3.035", \
            "0.0429, 0.08005, 0.2275, 0.6279, 1.531, 3.035", \
            "0.04953, 0.0833, 0.2276, 0.628, 1.531, 3.035", \
            "0.09349, 0.121, 0.2431, 0.6316, 1.531, 3.035", \
            "0.1357, 0.1645, 0.2694, 0.6394, 1.535, 3.037" \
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
            "0.05729, 0.1021, 0.2656, 0.7013, 1.681, 3.314", \
            "0.08683, 0.1325, 0.2969, 0.7321, 1.712, 3.345", \
            "0.136, 0.2025, 0.3766, 0.8131, 1.793, 3.426", \
            "0.1725, 0.3273, 0.6343, 1.132, 2.115, 3.749", \
            "0.09339, 0.3509, 0.828, 1.5, 2.541, 4.178" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04763, 0.1073, 0.3397, 0.9594, 2.353, 4.677", \
            "0.04878, 0.1074, 0.3399, 0.9595, 2.353, 4.677", \
            "0.07701, 0.1346, 0.3449, 0.9595, 2.353, 4.676", \
            "0.1974, 0.283, 0.4938, 1.01, 2.353, 4.676", \
            "0.3436, 0.4639, 0.7173, 1.217, 2.42, 4.677" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1075, 0.1445, 0.2612, 0.5631, 1.244, 2.375", \
            "0.1416, 0.1787, 0.2958, 0.5981, 1.277, 2.408", \
            "0.2242, 0.2632, 0.3816, 0.6846, 1.364, 2.495", \
            "0.3794, 0.4294, 0.5559, 0.8609, 1.541, 2.672", \
            "0.4867, 0.5497, 0.6892, 0.9966, 1.678, 2.81" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03852, 0.07909, 0.2271, 0.628, 1.531, 3.036", \
            "0.03865, 0.07923, 0.2276, 0.6281, 1.531, 3.036", \
            "0.04138, 0.0812, 0.228, 0.6281, 1.531, 3.036", \
            "0.05866, 0.09568, 0.2339, 0.6298, 1.532, 3.036", \
            "0.07824, 0.115, 0.2447, 0.6312, 1.533, 3.037" \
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
            "0.07211, 0.07211, 0.07211, 0.07211, 0.07211, 0.07211", \
            "0.107, 0.107, 0.107, 0.107, 0.107, 0.107", \
            "0.168, 0.168, 0.168, 0.168, 0.168, 0.168", \
            "0.2852, 0.2852, 0.2852, 0.2852, 0.2852, 0.2852", \
            "0.3684, 0.3684, 0.3684, 0.3684, 0.3684, 0.3684" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04334, 0.04334, 0.04334, 0.04334, 0.04334, 0.04334", \
            "0.05706, 0.05706, 0.05706, 0.05706, 0.05706, 0.05706", \
            "0.1053, 0.1053, 0.1053, 0.1053, 0.1053, 0.1053", \
            "0.2498, 0.2498, 0.2498, 0.2498, 0.2498, 0.2498", \
            "0.3986, 0.3986, 0.3986, 0.3986, 0.3986, 0.3986" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03884, 0.03884, 0.03884, 0.03884, 0.03884, 0.03884", \
            "0.04452, 0.04452, 0.04452, 0.04452, 0.04452, 0.04452", \
            "0.03839, 0.03839, 0.03839, 0.03839, 0.03839, 0.03839", \
            "0.04986, 0.04986, 0.04986, 0.04986, 0.04986, 0.04986", \
            "0.06604, 0.06604, 0.06604, 0.06604, 0.06604, 0.06604" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04011, 0.04011, 0.04011, 0.04011, 0.04011, 0.04011", \
            "0.09744, 0.09744, 0.09744, 0.09744, 0.09744, 0.09744", \
            "0.2489, 0.2489, 0.2489, 0.2489, 0.2489, 0.2489", \
            "0.896, 0.896, 0.896, 0.896, 0.896, 0.896", \
            "1.76, 1.76, 1.76, 1.76, 1.76, 1.76" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01135, 0.01231, 0.01294, 0.01326, 0.0132, 0.01321", \
            "0.01107, 0.01182, 0.01246, 0.01265, 0.01273, 0.01275", \
            "0.01082, 0.01128, 0.01215, 0.0127, 0.01293, 0.01301", \
            "0.01225, 0.01223, 0.01268, 0.01329, 0.01371, 0.0139", \
            "0.01504, 0.01454, 0.01462, 0.01509, 0.01555, 0.0158" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01606, 0.0172, 0.01788, 0.01799, 0.01801, 0.01775", \
            "0.01594, 0.01679, 0.01746, 0.01756, 0.01757, 0.01736", \
            "0.01572, 0.01628, 0.0172, 0.01765, 0.01774, 0.01761", \
            "0.01728, 0.01716, 0.01771, 0.01835, 0.01864, 0.01862", \
            "0.0202, 0.01943, 0.01951, 0.02006, 0.02046, 0.02055" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02588, 0.02579, 0.02588, 0.02575, 0.02575, 0.02575", \
            "0.02557, 0.02557, 0.02524, 0.02534, 0.02534, 0.02534", \
            "0.02566, 0.02566, 0.02574, 0.02573, 0.02573, 0.02573", \
            "0.02696, 0.02696, 0.02697, 0.02697, 0.02696, 0.02697", \
            "0.02915, 0.02914, 0.02914, 0.02914, 0.02914, 0.02914" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02554, 0.0256, 0.02561, 0.02578, 0.02577, 0.02577", \
            "0.0253, 0.0253, 0.02511, 0.02507, 0.02507, 0.02507", \
            "0.02538, 0.02538, 0.02543, 0.02555, 0.02556, 0.02556", \
            "0.02667, 0.02667, 0.02667, 0.02666, 0.02666, 0.02667", \
            "0.02882, 0.02882, 0.02882, 0.02882, 0.02882, 0.02882" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004365;
      rise_capacitance : 0.004365;
      rise_capacitance_range (0.004365, 0.004365);
      fall_capacitance : 0.004365;
      fall_capacitance_range (0.004365, 0.004365);
      internal_power () {
        rise_power (scalar) {
          values ("0.001302");
        }
        fall_power (scalar) {
          values ("0.009133");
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
