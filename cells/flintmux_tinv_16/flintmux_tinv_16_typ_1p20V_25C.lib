/* flintmux_tinv_16_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_16_typ_1p20V_25C) {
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
  operating_conditions (flintmux_tinv_16_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_tinv_16_typ_1p20V_25C;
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
  cell (flintmux_tinv_16) {
    area : 56.2464;
    cell_footprint : "tinv";
    cell_leakage_power : 649.8;
    leakage_power () {
      value : 877;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 488.7;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 989.7;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 243.9;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.016;
      three_state : "TE_B";
      max_capacitance : 4.8;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04587, 0.08018, 0.2003, 0.517, 1.229, 2.414", \
            "0.06786, 0.1035, 0.2246, 0.5422, 1.254, 2.44", \
            "0.09898, 0.1505, 0.2875, 0.6056, 1.318, 2.504", \
            "0.1552, 0.2449, 0.4608, 0.8516, 1.573, 2.759", \
            "0.1968, 0.3174, 0.6047, 1.097, 1.911, 3.1" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03376, 0.07783, 0.2447, 0.6911, 1.696, 3.369", \
            "0.0397, 0.07974, 0.2448, 0.6912, 1.696, 3.369", \
            "0.06632, 0.1092, 0.2571, 0.6913, 1.696, 3.369", \
            "0.1444, 0.2091, 0.3821, 0.7691, 1.707, 3.369", \
            "0.2178, 0.3063, 0.5223, 0.9461, 1.815, 3.392" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0475, 0.07144, 0.1516, 0.3607, 0.8305, 1.613", \
            "0.06457, 0.09096, 0.1725, 0.3829, 0.8528, 1.635", \
            "0.09661, 0.1382, 0.2402, 0.454, 0.9247, 1.708", \
            "0.1546, 0.2368, 0.4223, 0.7232, 1.222, 2.006", \
            "0.2001, 0.3127, 0.5716, 0.9811, 1.591, 2.404" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02722, 0.05557, 0.1603, 0.4406, 1.071, 2.121", \
            "0.03056, 0.05761, 0.1607, 0.441, 1.071, 2.121", \
            "0.05119, 0.08357, 0.1777, 0.4419, 1.071, 2.121", \
            "0.1321, 0.1851, 0.3048, 0.5457, 1.1, 2.121", \
            "0.2085, 0.2869, 0.451, 0.7258, 1.247, 2.18" \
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
            "0.02553, 0.05652, 0.1752, 0.4896, 1.196, 2.374", \
            "0.04794, 0.08692, 0.2053, 0.5195, 1.226, 2.404", \
            "0.06413, 0.1457, 0.2966, 0.611, 1.318, 2.495", \
            "-0.004422, 0.1834, 0.5248, 0.9719, 1.682, 2.859", \
            "-0.1924, 0.11, 0.6378, 1.312, 2.168, 3.345" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02046, 0.07028, 0.2434, 0.6912, 1.696, 3.369", \
            "0.03611, 0.07643, 0.2435, 0.6913, 1.696, 3.369", \
            "0.0764, 0.1342, 0.2663, 0.6912, 1.696, 3.369", \
            "0.1993, 0.3101, 0.499, 0.8179, 1.703, 3.369", \
            "0.3451, 0.4901, 0.7589, 1.148, 1.87, 3.383" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06186, 0.08714, 0.1674, 0.3757, 0.8439, 1.624", \
            "0.09412, 0.1199, 0.1999, 0.4083, 0.8768, 1.657", \
            "0.1543, 0.185, 0.2664, 0.4748, 0.943, 1.723", \
            "0.2519, 0.2995, 0.3906, 0.5983, 1.065, 1.845", \
            "0.3148, 0.3786, 0.4869, 0.6968, 1.163, 1.943" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06548, 0.05909, 0.1606, 0.4407, 1.071, 2.121", \
            "0.04197, 0.05934, 0.1609, 0.441, 1.071, 2.121", \
            "0.0486, 0.06582, 0.1623, 0.441, 1.071, 2.121", \
            "0.08423, 0.09787, 0.1753, 0.4429, 1.071, 2.121", \
            "0.1199, 0.1335, 0.2006, 0.4514, 1.073, 2.121" \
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
            "0.03548, 0.03548, 0.03548, 0.03548, 0.03548, 0.03548", \
            "0.06276, 0.06276, 0.06276, 0.06276, 0.06276, 0.06276", \
            "0.1093, 0.1093, 0.1093, 0.1093, 0.1093, 0.1093", \
            "0.1893, 0.1893, 0.1893, 0.1893, 0.1893, 0.1893", \
            "0.2426, 0.2426, 0.2426, 0.2426, 0.2426, 0.2426" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01837, 0.01837, 0.01837, 0.01837, 0.01837, 0.01837", \
            "0.03933, 0.03933, 0.03933, 0.03933, 0.03933, 0.03933", \
            "0.09513, 0.09513, 0.09513, 0.09513, 0.09513, 0.09513", \
            "0.2537, 0.2537, 0.2537, 0.2537, 0.2537, 0.2537", \
            "0.4242, 0.4242, 0.4242, 0.4242, 0.4242, 0.4242" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.008943, 0.008943, 0.008943, 0.008943, 0.008943, 0.008943", \
            "0.00608, 0.00608, 0.00608, 0.00608, 0.00608, 0.00608", \
            "0.003017, 0.003017, 0.003017, 0.003017, 0.003017, 0.003017", \
            "-0.0008129, -0.0008129, -0.0008129, -0.0008129, -0.0008129, -0.0008129", \
            "-0.001367, -0.001367, -0.001367, -0.001367, -0.001367, -0.001367" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01823, 0.01823, 0.01823, 0.01823, 0.01823, 0.01823", \
            "0.07381, 0.07381, 0.07381, 0.07381, 0.07381, 0.07381", \
            "0.2448, 0.2448, 0.2448, 0.2448, 0.2448, 0.2448", \
            "0.939, 0.939, 0.939, 0.939, 0.939, 0.939", \
            "1.869, 1.869, 1.869, 1.869, 1.869, 1.869" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.08339, 0.08573, 0.08622, 0.08793, 0.08572, 0.08803", \
            "0.08118, 0.08277, 0.0858, 0.08891, 0.09018, 0.09142", \
            "0.08361, 0.08357, 0.08453, 0.0869, 0.08839, 0.0892", \
            "0.1213, 0.1145, 0.1036, 0.09585, 0.09223, 0.09105", \
            "0.1817, 0.1712, 0.1488, 0.1254, 0.1094, 0.1013" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0008352, 0.002115, 0.002445, 0.00334, 0.003569, 0.003718", \
            "-0.002395, -0.0009428, 0.0007557, 0.002103, 0.002596, 0.002842", \
            "-0.0009214, -0.0009095, 0.00002973, 0.001128, 0.001841, 0.002196", \
            "0.03388, 0.02722, 0.01699, 0.009933, 0.006339, 0.004779", \
            "0.09383, 0.08276, 0.05985, 0.03725, 0.02233, 0.01462" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.056, 0.05676, 0.05731, 0.05739, 0.05766, 0.05805", \
            "0.05515, 0.05593, 0.05712, 0.05678, 0.05716, 0.05744", \
            "0.05709, 0.05725, 0.05777, 0.05857, 0.05903, 0.05934", \
            "0.06714, 0.06578, 0.06513, 0.06523, 0.06544, 0.06566", \
            "0.08082, 0.07849, 0.077, 0.07652, 0.0765, 0.07668" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04754, 0.04818, 0.04777, 0.04804, 0.0482, 0.04834", \
            "0.04697, 0.04725, 0.04747, 0.04725, 0.04744, 0.04758", \
            "0.04785, 0.04825, 0.04862, 0.04883, 0.04901, 0.04915", \
            "0.05462, 0.05508, 0.05557, 0.05591, 0.05612, 0.05626", \
            "0.06537, 0.06588, 0.06642, 0.06684, 0.06713, 0.06729" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.05084;
      rise_capacitance : 0.05155;
      rise_capacitance_range (0.045, 0.0581);
      fall_capacitance : 0.05013;
      fall_capacitance_range (0.04351, 0.05674);
      internal_power () {
        rise_power (scalar) {
          values ("-0.03196");
        }
        fall_power (scalar) {
          values ("0.03246");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.02306;
      rise_capacitance : 0.02306;
      rise_capacitance_range (0.0202, 0.02592);
      fall_capacitance : 0.02306;
      fall_capacitance_range (0.0202, 0.02592);
    }
  }
}
