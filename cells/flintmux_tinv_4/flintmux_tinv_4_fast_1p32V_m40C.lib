/* flintmux_tinv_4_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_4_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_tinv_4_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_tinv_4_fast_1p32V_m40C;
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
    cell_leakage_power : 486.5;
    leakage_power () {
      value : 995.3;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 69.09;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 837.5;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 44.07;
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
            "0.02366, 0.04337, 0.1123, 0.2921, 0.6957, 1.369", \
            "0.03972, 0.06742, 0.1373, 0.3175, 0.7215, 1.395", \
            "0.06013, 0.1056, 0.2118, 0.3976, 0.801, 1.474", \
            "0.09598, 0.1749, 0.3593, 0.6705, 1.129, 1.797", \
            "0.1203, 0.2249, 0.4697, 0.8821, 1.504, 2.238" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0167, 0.04217, 0.1376, 0.3922, 0.9649, 1.919", \
            "0.03207, 0.05361, 0.1379, 0.3924, 0.9649, 1.919", \
            "0.05955, 0.09482, 0.1795, 0.398, 0.9649, 1.919", \
            "0.1366, 0.1967, 0.3386, 0.5854, 1.04, 1.923", \
            "0.2213, 0.3012, 0.4883, 0.809, 1.305, 2.067" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01976, 0.03357, 0.08184, 0.208, 0.4917, 0.9646", \
            "0.03555, 0.0584, 0.1102, 0.2367, 0.5205, 0.9936", \
            "0.05446, 0.09471, 0.1837, 0.3245, 0.6081, 1.081", \
            "0.08188, 0.1559, 0.3218, 0.5862, 0.9599, 1.434", \
            "0.09464, 0.1943, 0.4211, 0.7846, 1.307, 1.903" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01082, 0.02795, 0.09261, 0.2645, 0.6513, 1.295", \
            "0.02528, 0.04101, 0.09433, 0.2648, 0.6512, 1.295", \
            "0.05373, 0.08044, 0.1411, 0.2771, 0.6512, 1.295", \
            "0.133, 0.1852, 0.2955, 0.4735, 0.762, 1.318", \
            "0.2197, 0.2929, 0.4483, 0.6884, 1.043, 1.516" \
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
            "0.02542, 0.0434, 0.1106, 0.2896, 0.6929, 1.365", \
            "0.04114, 0.06493, 0.1337, 0.313, 0.7163, 1.389", \
            "0.04183, 0.08855, 0.1895, 0.3771, 0.7809, 1.453", \
            "-0.08921, 0.02916, 0.2542, 0.5684, 1.034, 1.71", \
            "-0.3564, -0.162, 0.1991, 0.6716, 1.291, 2.045" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01689, 0.04222, 0.1377, 0.3923, 0.9651, 1.919", \
            "0.02701, 0.04923, 0.1383, 0.3927, 0.9651, 1.919", \
            "0.05886, 0.08746, 0.1693, 0.3982, 0.965, 1.919", \
            "0.163, 0.2152, 0.33, 0.5503, 1.027, 1.927", \
            "0.2806, 0.3569, 0.5147, 0.7726, 1.245, 2.044" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04596, 0.05984, 0.1076, 0.2336, 0.5178, 0.9908", \
            "0.07239, 0.08698, 0.1351, 0.2609, 0.5457, 1.019", \
            "0.1095, 0.1271, 0.1771, 0.3043, 0.588, 1.061", \
            "0.1689, 0.1956, 0.2546, 0.3836, 0.6681, 1.141", \
            "0.2038, 0.2395, 0.3104, 0.4455, 0.7328, 1.207" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01338, 0.02957, 0.09283, 0.2646, 0.6512, 1.296", \
            "0.01463, 0.03044, 0.09305, 0.2649, 0.6514, 1.296", \
            "0.0198, 0.03457, 0.09475, 0.2653, 0.6514, 1.296", \
            "0.03401, 0.04859, 0.1028, 0.2678, 0.6523, 1.296", \
            "0.0481, 0.06362, 0.1158, 0.2746, 0.6555, 1.298" \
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
            "0.03521, 0.03521, 0.03521, 0.03521, 0.03521, 0.03521", \
            "0.05963, 0.05963, 0.05963, 0.05963, 0.05963, 0.05963", \
            "0.09163, 0.09163, 0.09163, 0.09163, 0.09163, 0.09163", \
            "0.1513, 0.1513, 0.1513, 0.1513, 0.1513, 0.1513", \
            "0.1929, 0.1929, 0.1929, 0.1929, 0.1929, 0.1929" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01827, 0.01827, 0.01827, 0.01827, 0.01827, 0.01827", \
            "0.03575, 0.03575, 0.03575, 0.03575, 0.03575, 0.03575", \
            "0.07044, 0.07044, 0.07044, 0.07044, 0.07044, 0.07044", \
            "0.1721, 0.1721, 0.1721, 0.1721, 0.1721, 0.1721", \
            "0.2807, 0.2807, 0.2807, 0.2807, 0.2807, 0.2807" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0198, 0.0198, 0.0198, 0.0198, 0.0198, 0.0198", \
            "0.0238, 0.0238, 0.0238, 0.0238, 0.0238, 0.0238", \
            "0.04716, 0.04716, 0.04716, 0.04716, 0.04716, 0.04716", \
            "0.1429, 0.1429, 0.1429, 0.1429, 0.1429, 0.1429", \
            "0.2699, 0.2699, 0.2699, 0.2699, 0.2699, 0.2699" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02549, 0.02549, 0.02549, 0.02549, 0.02549, 0.02549", \
            "0.07912, 0.07912, 0.07912, 0.07912, 0.07912, 0.07912", \
            "0.2515, 0.2515, 0.2515, 0.2515, 0.2515, 0.2515", \
            "0.9449, 0.9449, 0.9449, 0.9449, 0.9449, 0.9449", \
            "1.869, 1.869, 1.869, 1.869, 1.869, 1.869" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01907, 0.02051, 0.02173, 0.02235, 0.02121, 0.02226", \
            "0.01996, 0.01987, 0.02067, 0.02157, 0.02195, 0.02233", \
            "0.02682, 0.02505, 0.02293, 0.02205, 0.02213, 0.02222", \
            "0.05917, 0.05457, 0.046, 0.03722, 0.03065, 0.02716", \
            "0.104, 0.09769, 0.08404, 0.06741, 0.05204, 0.04172" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "-0.005978, -0.004439, -0.003292, -0.002907, -0.002746, -0.002744", \
            "-0.005662, -0.005455, -0.004301, -0.003348, -0.002969, -0.002827", \
            "0.0008216, -0.001045, -0.002785, -0.003076, -0.00291, -0.002789", \
            "0.03294, 0.0278, 0.01826, 0.009665, 0.004118, 0.00136", \
            "0.0777, 0.07068, 0.05529, 0.03717, 0.02255, 0.01365" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04215, 0.04219, 0.04214, 0.04235, 0.04249, 0.04249", \
            "0.04239, 0.0424, 0.04259, 0.04311, 0.04321, 0.0432", \
            "0.04493, 0.04492, 0.04498, 0.04502, 0.04502, 0.04501", \
            "0.05745, 0.0574, 0.05738, 0.05737, 0.05736, 0.05736", \
            "0.07511, 0.07507, 0.07501, 0.07499, 0.07499, 0.07498" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0307, 0.0307, 0.03069, 0.03069, 0.03076, 0.03088", \
            "0.03092, 0.03092, 0.03102, 0.03104, 0.03105, 0.03105", \
            "0.03343, 0.03344, 0.03344, 0.03362, 0.0334, 0.03341", \
            "0.04578, 0.0458, 0.04581, 0.04582, 0.04579, 0.04579", \
            "0.06328, 0.06331, 0.06334, 0.06336, 0.06337, 0.06337" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.009866;
      rise_capacitance : 0.009871;
      rise_capacitance_range (0.005504, 0.01424);
      fall_capacitance : 0.009861;
      fall_capacitance_range (0.005482, 0.01424);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002293");
        }
        fall_power (scalar) {
          values ("0.002302");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01129;
      rise_capacitance : 0.01129;
      rise_capacitance_range (0.01121, 0.01137);
      fall_capacitance : 0.01129;
      fall_capacitance_range (0.01121, 0.01138);
    }
  }
}
