/* flintmux_tbuf_1_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_1_slow_1p08V_125C) {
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
  operating_conditions (flintmux_tbuf_1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_tbuf_1_slow_1p08V_125C;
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
    cell_leakage_power : 883.9;
    leakage_power () {
      value : 845.3;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 796.3;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 840.9;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 1053;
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
            "0.09331, 0.1322, 0.2623, 0.6007, 1.36, 2.626", \
            "0.1334, 0.1714, 0.3025, 0.6424, 1.402, 2.668", \
            "0.2234, 0.2631, 0.3935, 0.733, 1.493, 2.759", \
            "0.4481, 0.5134, 0.6674, 1.007, 1.766, 3.032", \
            "0.6422, 0.7297, 0.9369, 1.301, 2.06, 3.325" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04224, 0.08865, 0.2629, 0.7274, 1.773, 3.514", \
            "0.04438, 0.08955, 0.2632, 0.7277, 1.773, 3.514", \
            "0.05884, 0.09696, 0.2648, 0.7281, 1.773, 3.514", \
            "0.1169, 0.1597, 0.296, 0.7333, 1.774, 3.515", \
            "0.1735, 0.2306, 0.3765, 0.7642, 1.778, 3.516" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09131, 0.1188, 0.207, 0.4359, 0.9485, 1.802", \
            "0.1301, 0.1579, 0.247, 0.4764, 0.989, 1.843", \
            "0.22, 0.2516, 0.3429, 0.5722, 1.085, 1.939", \
            "0.4459, 0.4999, 0.6224, 0.8588, 1.371, 2.224", \
            "0.6405, 0.7151, 0.8869, 1.166, 1.685, 2.538" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03081, 0.05997, 0.1722, 0.4732, 1.15, 2.278", \
            "0.03373, 0.06185, 0.1727, 0.4735, 1.15, 2.279", \
            "0.04845, 0.0729, 0.1773, 0.4747, 1.15, 2.279", \
            "0.1058, 0.1357, 0.2224, 0.4886, 1.154, 2.28", \
            "0.1643, 0.2061, 0.3074, 0.5427, 1.169, 2.284" \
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
            "0.05601, 0.08992, 0.2157, 0.5511, 1.302, 2.555", \
            "0.09429, 0.1347, 0.2638, 0.5982, 1.35, 2.602", \
            "0.1681, 0.242, 0.4084, 0.7516, 1.504, 2.756", \
            "0.1841, 0.3779, 0.7887, 1.26, 2.055, 3.313", \
            "-0.003248, 0.3044, 1.033, 1.77, 2.702, 4.008" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04285, 0.08874, 0.2633, 0.7285, 1.775, 3.518", \
            "0.05461, 0.09918, 0.2659, 0.7286, 1.775, 3.518", \
            "0.1086, 0.1614, 0.3019, 0.7355, 1.776, 3.519", \
            "0.2952, 0.4403, 0.5864, 0.8785, 1.825, 3.531", \
            "0.4519, 0.6807, 1.033, 1.201, 2.007, 3.615" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08643, 0.1112, 0.1975, 0.4256, 0.9379, 1.79", \
            "0.1272, 0.1525, 0.2396, 0.4678, 0.9792, 1.831", \
            "0.2105, 0.2385, 0.3272, 0.5559, 1.067, 1.92", \
            "0.3908, 0.4355, 0.5439, 0.7778, 1.291, 2.144", \
            "0.5189, 0.5864, 0.7335, 0.9932, 1.512, 2.367" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03046, 0.06023, 0.1723, 0.4735, 1.151, 2.28", \
            "0.03149, 0.06114, 0.1729, 0.4739, 1.151, 2.28", \
            "0.03689, 0.06532, 0.1748, 0.4745, 1.151, 2.28", \
            "0.06554, 0.09503, 0.1936, 0.4796, 1.153, 2.281", \
            "0.1039, 0.1401, 0.2408, 0.5048, 1.159, 2.283" \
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
            "0.06177, 0.06177, 0.06177, 0.06177, 0.06177, 0.06177", \
            "0.0945, 0.0945, 0.0945, 0.0945, 0.0945, 0.0945", \
            "0.1419, 0.1419, 0.1419, 0.1419, 0.1419, 0.1419", \
            "0.2669, 0.2669, 0.2669, 0.2669, 0.2669, 0.2669", \
            "0.3686, 0.3686, 0.3686, 0.3686, 0.3686, 0.3686" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03406, 0.03406, 0.03406, 0.03406, 0.03406, 0.03406", \
            "0.05419, 0.05419, 0.05419, 0.05419, 0.05419, 0.05419", \
            "0.0958, 0.0958, 0.0958, 0.0958, 0.0958, 0.0958", \
            "0.2678, 0.2678, 0.2678, 0.2678, 0.2678, 0.2678", \
            "0.4862, 0.4862, 0.4862, 0.4862, 0.4862, 0.4862" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03518, 0.03518, 0.03518, 0.03518, 0.03518, 0.03518", \
            "0.03762, 0.03762, 0.03762, 0.03762, 0.03762, 0.03762", \
            "0.03688, 0.03688, 0.03688, 0.03688, 0.03688, 0.03688", \
            "0.0539, 0.0539, 0.0539, 0.0539, 0.0539, 0.0539", \
            "0.1029, 0.1029, 0.1029, 0.1029, 0.1029, 0.1029" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03273, 0.03273, 0.03273, 0.03273, 0.03273, 0.03273", \
            "0.07898, 0.07898, 0.07898, 0.07898, 0.07898, 0.07898", \
            "0.2232, 0.2232, 0.2232, 0.2232, 0.2232, 0.2232", \
            "0.8521, 0.8521, 0.8521, 0.8521, 0.8521, 0.8521", \
            "1.759, 1.759, 1.759, 1.759, 1.759, 1.759" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.003942, 0.004269, 0.00453, 0.00461, 0.004273, 0.004274", \
            "0.003456, 0.003704, 0.004059, 0.004331, 0.004374, 0.004388", \
            "0.003465, 0.0036, 0.003891, 0.004134, 0.004231, 0.004266", \
            "0.006294, 0.006276, 0.006454, 0.006715, 0.006912, 0.007009", \
            "0.01164, 0.0114, 0.01135, 0.01156, 0.01177, 0.0119" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.009006, 0.009328, 0.009502, 0.009539, 0.009431, 0.009439", \
            "0.008584, 0.008862, 0.009174, 0.009283, 0.009338, 0.009371", \
            "0.008552, 0.008723, 0.009044, 0.009254, 0.009335, 0.009365", \
            "0.01125, 0.0112, 0.01142, 0.01174, 0.01194, 0.01202", \
            "0.01676, 0.0165, 0.01639, 0.01667, 0.01694, 0.01707" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01242, 0.0124, 0.01247, 0.01206, 0.01232, 0.01231", \
            "0.01212, 0.01212, 0.01209, 0.01212, 0.01212, 0.01211", \
            "0.01235, 0.01234, 0.01235, 0.01233, 0.01233, 0.01233", \
            "0.01577, 0.01553, 0.01533, 0.01532, 0.01532, 0.01532", \
            "0.0212, 0.02111, 0.02028, 0.02016, 0.02014, 0.02013" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01242, 0.01242, 0.01241, 0.01217, 0.01226, 0.01226", \
            "0.01213, 0.01213, 0.01211, 0.01197, 0.01197, 0.01197", \
            "0.01229, 0.01229, 0.01229, 0.01229, 0.01229, 0.01229", \
            "0.01494, 0.01495, 0.01497, 0.01498, 0.01498, 0.01498", \
            "0.01955, 0.01956, 0.01958, 0.0196, 0.01962, 0.01962" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004361;
      rise_capacitance : 0.004364;
      rise_capacitance_range (0.00436, 0.004368);
      fall_capacitance : 0.004358;
      fall_capacitance_range (0.004358, 0.004359);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0001525");
        }
        fall_power (scalar) {
          values ("0.00582");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006851;
      rise_capacitance : 0.006853;
      rise_capacitance_range (0.006824, 0.006883);
      fall_capacitance : 0.006848;
      fall_capacitance_range (0.006818, 0.006878);
    }
  }
}
