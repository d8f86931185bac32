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
            "0.05823, 0.08326, 0.1661, 0.3806, 0.8632, 1.667", \
            "0.08739, 0.1114, 0.195, 0.4118, 0.8929, 1.697", \
            "0.1363, 0.16, 0.2431, 0.4596, 0.9429, 1.747", \
            "0.2235, 0.2546, 0.3376, 0.5532, 1.036, 1.84", \
            "0.2842, 0.3226, 0.4144, 0.63, 1.113, 1.917" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02707, 0.05701, 0.1694, 0.4689, 1.143, 2.266", \
            "0.02765, 0.0571, 0.1695, 0.4692, 1.143, 2.266", \
            "0.03371, 0.05966, 0.1703, 0.4693, 1.143, 2.266", \
            "0.05658, 0.07875, 0.1752, 0.4713, 1.144, 2.266", \
            "0.07751, 0.103, 0.1894, 0.4764, 1.146, 2.267" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05813, 0.07511, 0.1287, 0.2664, 0.5765, 1.092", \
            "0.08842, 0.1052, 0.1593, 0.2979, 0.6076, 1.123", \
            "0.1383, 0.1568, 0.2119, 0.3515, 0.6613, 1.178", \
            "0.2236, 0.2492, 0.3098, 0.4488, 0.7587, 1.275", \
            "0.282, 0.3136, 0.3853, 0.5277, 0.8386, 1.354" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01895, 0.03669, 0.1049, 0.2881, 0.7005, 1.387", \
            "0.02009, 0.03717, 0.1052, 0.2888, 0.7005, 1.387", \
            "0.02822, 0.04307, 0.1074, 0.2895, 0.7004, 1.387", \
            "0.05112, 0.06542, 0.1184, 0.2931, 0.7032, 1.388", \
            "0.07264, 0.0892, 0.1389, 0.3027, 0.7072, 1.391" \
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
            "0.03713, 0.05877, 0.1393, 0.3529, 0.8351, 1.638", \
            "0.06171, 0.08594, 0.1668, 0.3812, 0.8631, 1.666", \
            "0.08969, 0.1325, 0.2376, 0.4549, 0.9372, 1.741", \
            "0.05456, 0.1609, 0.3824, 0.7124, 1.23, 2.035", \
            "-0.09853, 0.07717, 0.4313, 0.9172, 1.581, 2.424" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02711, 0.05683, 0.1695, 0.4692, 1.144, 2.267", \
            "0.03351, 0.05999, 0.1698, 0.4696, 1.144, 2.267", \
            "0.06381, 0.09482, 0.1904, 0.4705, 1.144, 2.267", \
            "0.1719, 0.2236, 0.3477, 0.5967, 1.179, 2.268", \
            "0.2973, 0.3716, 0.5362, 0.8186, 1.357, 2.339" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05415, 0.0694, 0.1218, 0.2593, 0.5697, 1.086", \
            "0.08338, 0.09892, 0.1517, 0.2898, 0.5992, 1.115", \
            "0.1256, 0.1427, 0.1967, 0.3358, 0.646, 1.162", \
            "0.1963, 0.2197, 0.2796, 0.4196, 0.73, 1.246", \
            "0.2417, 0.2723, 0.342, 0.4865, 0.7988, 1.315" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01872, 0.03687, 0.105, 0.2883, 0.7006, 1.388", \
            "0.0193, 0.03721, 0.1052, 0.2887, 0.7006, 1.388", \
            "0.02227, 0.03965, 0.1065, 0.289, 0.7007, 1.388", \
            "0.03352, 0.05032, 0.1116, 0.2907, 0.7019, 1.389", \
            "0.04612, 0.06381, 0.1222, 0.2958, 0.704, 1.39" \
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
            "0.03878, 0.03878, 0.03878, 0.03878, 0.03878, 0.03878", \
            "0.06559, 0.06559, 0.06559, 0.06559, 0.06559, 0.06559", \
            "0.09437, 0.09437, 0.09437, 0.09437, 0.09437, 0.09437", \
            "0.1466, 0.1466, 0.1466, 0.1466, 0.1466, 0.1466", \
            "0.1805, 0.1805, 0.1805, 0.1805, 0.1805, 0.1805" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01957, 0.01957, 0.01957, 0.01957, 0.01957, 0.01957", \
            "0.03834, 0.03834, 0.03834, 0.03834, 0.03834, 0.03834", \
            "0.0704, 0.0704, 0.0704, 0.0704, 0.0704, 0.0704", \
            "0.1682, 0.1682, 0.1682, 0.1682, 0.1682, 0.1682", \
            "0.2735, 0.2735, 0.2735, 0.2735, 0.2735, 0.2735" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02326, 0.02326, 0.02326, 0.02326, 0.02326, 0.02326", \
            "0.02623, 0.02623, 0.02623, 0.02623, 0.02623, 0.02623", \
            "0.03505, 0.03505, 0.03505, 0.03505, 0.03505, 0.03505", \
            "0.0765, 0.0765, 0.0765, 0.0765, 0.0765, 0.0765", \
            "0.1325, 0.1325, 0.1325, 0.1325, 0.1325, 0.1325" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02706, 0.02706, 0.02706, 0.02706, 0.02706, 0.02706", \
            "0.08083, 0.08083, 0.08083, 0.08083, 0.08083, 0.08083", \
            "0.2434, 0.2434, 0.2434, 0.2434, 0.2434, 0.2434", \
            "0.9021, 0.9021, 0.9021, 0.9021, 0.9021, 0.9021", \
            "1.781, 1.781, 1.781, 1.781, 1.781, 1.781" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.004561, 0.004985, 0.005245, 0.005194, 0.005474, 0.005482", \
            "0.004089, 0.004381, 0.004784, 0.004817, 0.004849, 0.004864", \
            "0.004571, 0.004727, 0.005063, 0.005277, 0.00551, 0.005566", \
            "0.008568, 0.008558, 0.00871, 0.008984, 0.009185, 0.0093", \
            "0.01474, 0.01458, 0.01458, 0.01477, 0.01499, 0.01513" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01113, 0.01154, 0.01177, 0.01172, 0.01167, 0.01155", \
            "0.01078, 0.01111, 0.01148, 0.0115, 0.01151, 0.01143", \
            "0.01131, 0.01151, 0.0119, 0.0121, 0.01215, 0.01216", \
            "0.01536, 0.01534, 0.01556, 0.01588, 0.01603, 0.01606", \
            "0.0216, 0.02136, 0.02139, 0.02165, 0.02186, 0.02195" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01563, 0.01561, 0.01556, 0.01551, 0.01574, 0.01573", \
            "0.01552, 0.01553, 0.01556, 0.01556, 0.01557, 0.01557", \
            "0.01625, 0.01625, 0.01626, 0.0163, 0.0163, 0.0163", \
            "0.02038, 0.02037, 0.02037, 0.02036, 0.02036, 0.02036", \
            "0.02644, 0.02643, 0.02642, 0.02642, 0.02642, 0.02641" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01558, 0.01558, 0.01557, 0.01555, 0.01572, 0.01571", \
            "0.01547, 0.01547, 0.01545, 0.0154, 0.01538, 0.01538", \
            "0.0162, 0.0162, 0.01621, 0.01597, 0.01621, 0.01621", \
            "0.02028, 0.02028, 0.02029, 0.02029, 0.02027, 0.02027", \
            "0.02628, 0.02629, 0.0263, 0.02629, 0.0263, 0.0263" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004579;
      rise_capacitance : 0.004578;
      rise_capacitance_range (0.004578, 0.004578);
      fall_capacitance : 0.004579;
      fall_capacitance_range (0.004579, 0.004579);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0004799");
        }
        fall_power (scalar) {
          values ("0.007392");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007166;
      rise_capacitance : 0.007166;
      rise_capacitance_range (0.007134, 0.007197);
      fall_capacitance : 0.007167;
      fall_capacitance_range (0.007135, 0.007198);
    }
  }
}
