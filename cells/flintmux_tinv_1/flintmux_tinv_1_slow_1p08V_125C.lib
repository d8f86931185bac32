/* flintmux_tinv_1_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_1_slow_1p08V_125C) {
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
  operating_conditions (flintmux_tinv_1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_tinv_1_slow_1p08V_125C;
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
    cell_leakage_power : 401.3;
    leakage_power () {
      value : 227.2;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 411.3;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 496.3;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 470.3;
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
            "0.06552, 0.114, 0.2839, 0.7316, 1.739, 3.417", \
            "0.09126, 0.139, 0.3113, 0.7605, 1.768, 3.447", \
            "0.1475, 0.2207, 0.3988, 0.8494, 1.858, 3.537", \
            "0.2395, 0.3829, 0.7087, 1.215, 2.221, 3.9", \
            "0.3014, 0.4965, 0.9551, 1.666, 2.712, 4.387" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05161, 0.1132, 0.3439, 0.9591, 2.343, 4.65", \
            "0.05564, 0.1133, 0.3443, 0.9591, 2.343, 4.65", \
            "0.1064, 0.1549, 0.3476, 0.9592, 2.343, 4.65", \
            "0.2293, 0.3256, 0.5406, 1.012, 2.343, 4.65", \
            "0.3482, 0.4824, 0.7873, 1.267, 2.402, 4.65" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05025, 0.08451, 0.2048, 0.5226, 1.238, 2.43", \
            "0.07902, 0.1134, 0.2354, 0.5543, 1.27, 2.462", \
            "0.1323, 0.1935, 0.3299, 0.6496, 1.366, 2.558", \
            "0.2263, 0.3516, 0.6277, 1.038, 1.751, 2.943", \
            "0.2908, 0.4667, 0.8646, 1.462, 2.272, 3.459" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03435, 0.07654, 0.2343, 0.655, 1.601, 3.178", \
            "0.04071, 0.07688, 0.2348, 0.655, 1.601, 3.178", \
            "0.08776, 0.1238, 0.2445, 0.655, 1.601, 3.178", \
            "0.2094, 0.2856, 0.4463, 0.7422, 1.602, 3.178", \
            "0.3296, 0.4419, 0.679, 1.029, 1.722, 3.181" \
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
            "0.05925, 0.1035, 0.2697, 0.7137, 1.713, 3.378", \
            "0.09155, 0.136, 0.3025, 0.7462, 1.745, 3.411", \
            "0.1498, 0.2116, 0.3849, 0.8291, 1.828, 3.494", \
            "0.2126, 0.3536, 0.6532, 1.153, 2.154, 3.82", \
            "0.1641, 0.3973, 0.8606, 1.531, 2.584, 4.253" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05149, 0.1133, 0.3444, 0.9606, 2.346, 4.656", \
            "0.05381, 0.1134, 0.345, 0.9605, 2.346, 4.656", \
            "0.08691, 0.14, 0.3487, 0.9605, 2.346, 4.656", \
            "0.2167, 0.2921, 0.4928, 1.005, 2.346, 4.656", \
            "0.3724, 0.4752, 0.7138, 1.201, 2.402, 4.656" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09156, 0.1237, 0.2426, 0.5598, 1.276, 2.466", \
            "0.1259, 0.1582, 0.2772, 0.5945, 1.309, 2.499", \
            "0.1955, 0.2292, 0.3497, 0.6676, 1.382, 2.572", \
            "0.3169, 0.3572, 0.4805, 0.7995, 1.515, 2.705", \
            "0.3975, 0.4471, 0.5782, 0.8982, 1.614, 2.805" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03602, 0.07718, 0.2346, 0.6556, 1.603, 3.181", \
            "0.03615, 0.07723, 0.235, 0.6556, 1.603, 3.181", \
            "0.03962, 0.07962, 0.2354, 0.6557, 1.603, 3.181", \
            "0.05404, 0.08992, 0.2386, 0.6577, 1.603, 3.181", \
            "0.0708, 0.1056, 0.2454, 0.6587, 1.605, 3.182" \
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
            "0.05988, 0.05988, 0.05988, 0.05988, 0.05988, 0.05988", \
            "0.0945, 0.0945, 0.0945, 0.0945, 0.0945, 0.0945", \
            "0.1424, 0.1424, 0.1424, 0.1424, 0.1424, 0.1424", \
            "0.2302, 0.2302, 0.2302, 0.2302, 0.2302, 0.2302", \
            "0.2931, 0.2931, 0.2931, 0.2931, 0.2931, 0.2931" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03285, 0.03285, 0.03285, 0.03285, 0.03285, 0.03285", \
            "0.05033, 0.05033, 0.05033, 0.05033, 0.05033, 0.05033", \
            "0.0923, 0.0923, 0.0923, 0.0923, 0.0923, 0.0923", \
            "0.2149, 0.2149, 0.2149, 0.2149, 0.2149, 0.2149", \
            "0.3437, 0.3437, 0.3437, 0.3437, 0.3437, 0.3437" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03302, 0.03302, 0.03302, 0.03302, 0.03302, 0.03302", \
            "0.03683, 0.03683, 0.03683, 0.03683, 0.03683, 0.03683", \
            "0.03361, 0.03361, 0.03361, 0.03361, 0.03361, 0.03361", \
            "0.04123, 0.04123, 0.04123, 0.04123, 0.04123, 0.04123", \
            "0.052, 0.052, 0.052, 0.052, 0.052, 0.052" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03395, 0.03395, 0.03395, 0.03395, 0.03395, 0.03395", \
            "0.09068, 0.09068, 0.09068, 0.09068, 0.09068, 0.09068", \
            "0.2462, 0.2462, 0.2462, 0.2462, 0.2462, 0.2462", \
            "0.891, 0.891, 0.891, 0.891, 0.891, 0.891", \
            "1.751, 1.751, 1.751, 1.751, 1.751, 1.751" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.004248, 0.004451, 0.004564, 0.004408, 0.004567, 0.004569", \
            "0.003984, 0.004157, 0.004406, 0.004535, 0.004541, 0.004555", \
            "0.004023, 0.004045, 0.004202, 0.004386, 0.004504, 0.004546", \
            "0.00487, 0.004663, 0.004421, 0.004348, 0.004413, 0.004487", \
            "0.006289, 0.005864, 0.005252, 0.004783, 0.004575, 0.004539" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.0006205, -0.0004406, -0.0003485, -0.0003072, -0.0003021, -0.0002983", \
            "-0.000914, -0.0007036, -0.0004538, -0.0003491, -0.0003104, -0.0002959", \
            "-0.000909, -0.0008585, -0.0006509, -0.0004537, -0.0003559, -0.0003164", \
            "-0.00001933, -0.0002264, -0.0004567, -0.0004899, -0.0004141, -0.0003567", \
            "0.001455, 0.00105, 0.0004232, -0.00003859, -0.0002261, -0.0002676" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01033, 0.0103, 0.01033, 0.01022, 0.01022, 0.01022", \
            "0.01011, 0.01008, 0.01001, 0.01004, 0.01005, 0.01004", \
            "0.0102, 0.0102, 0.01021, 0.0102, 0.0102, 0.0102", \
            "0.01119, 0.01119, 0.01118, 0.01118, 0.01118, 0.01118", \
            "0.0128, 0.0128, 0.01279, 0.01279, 0.01279, 0.01279" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.008331, 0.008322, 0.008309, 0.008205, 0.008169, 0.008168", \
            "0.008113, 0.008107, 0.008059, 0.008057, 0.008057, 0.008057", \
            "0.008203, 0.008204, 0.008211, 0.008246, 0.008246, 0.008246", \
            "0.009184, 0.009185, 0.009186, 0.009185, 0.009185, 0.009184", \
            "0.01078, 0.01078, 0.01078, 0.01078, 0.01078, 0.01078" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002916;
      rise_capacitance : 0.00292;
      rise_capacitance_range (0.001801, 0.004039);
      fall_capacitance : 0.002912;
      fall_capacitance_range (0.001785, 0.004038);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006538");
        }
        fall_power (scalar) {
          values ("0.0006511");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005571;
      rise_capacitance : 0.005571;
      rise_capacitance_range (0.005545, 0.005597);
      fall_capacitance : 0.005571;
      fall_capacitance_range (0.005546, 0.005597);
    }
  }
}
