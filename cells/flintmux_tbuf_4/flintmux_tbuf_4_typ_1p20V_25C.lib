/* flintmux_tbuf_4_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_4_typ_1p20V_25C) {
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
  operating_conditions (flintmux_tbuf_4_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_tbuf_4_typ_1p20V_25C;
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
    cell_leakage_power : 308.1;
    leakage_power () {
      value : 512.6;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 143.6;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 400.9;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 175.5;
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
            "0.07947, 0.1122, 0.2226, 0.5096, 1.154, 2.225", \
            "0.121, 0.1536, 0.2639, 0.5518, 1.195, 2.267", \
            "0.2091, 0.2471, 0.3568, 0.6435, 1.287, 2.358", \
            "0.4296, 0.4885, 0.6278, 0.914, 1.554, 2.625", \
            "0.6338, 0.7076, 0.8918, 1.211, 1.852, 2.92" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03093, 0.06952, 0.219, 0.6184, 1.517, 3.014", \
            "0.03532, 0.07133, 0.2193, 0.6185, 1.517, 3.014", \
            "0.05218, 0.08383, 0.2217, 0.619, 1.517, 3.014", \
            "0.105, 0.1453, 0.2632, 0.6272, 1.518, 3.015", \
            "0.1591, 0.2081, 0.3443, 0.6694, 1.526, 3.016" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.08697, 0.1118, 0.1845, 0.3692, 0.782, 1.47", \
            "0.1254, 0.1509, 0.2243, 0.4095, 0.8223, 1.51", \
            "0.2134, 0.244, 0.3208, 0.5048, 0.917, 1.604", \
            "0.4363, 0.4852, 0.5953, 0.7913, 1.202, 1.887", \
            "0.6405, 0.7046, 0.8556, 1.099, 1.522, 2.207" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02743, 0.05005, 0.1391, 0.3829, 0.9323, 1.848", \
            "0.03086, 0.05269, 0.1402, 0.3833, 0.9325, 1.848", \
            "0.0467, 0.06695, 0.1466, 0.3848, 0.9326, 1.848", \
            "0.1017, 0.1285, 0.2015, 0.4065, 0.9376, 1.85", \
            "0.1579, 0.193, 0.2836, 0.4736, 0.9614, 1.855" \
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
            "0.04213, 0.07207, 0.1798, 0.4661, 1.108, 2.177", \
            "0.07373, 0.112, 0.2254, 0.5122, 1.154, 2.224", \
            "0.09592, 0.1677, 0.3289, 0.6329, 1.277, 2.347", \
            "0.009703, 0.195, 0.5758, 1.043, 1.76, 2.846", \
            "-0.522, 0.02781, 0.6475, 1.403, 2.291, 3.458" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03108, 0.06951, 0.2192, 0.6185, 1.517, 3.015", \
            "0.04253, 0.08117, 0.2239, 0.6192, 1.518, 3.015", \
            "0.08786, 0.1378, 0.2701, 0.6334, 1.52, 3.017", \
            "0.23, 0.3402, 0.5453, 0.8235, 1.608, 3.047", \
            "0.373, 0.5226, 0.8984, 1.18, 1.849, 3.189" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07375, 0.09704, 0.1688, 0.3533, 0.7684, 1.456", \
            "0.1135, 0.1375, 0.21, 0.3957, 0.8081, 1.495", \
            "0.1799, 0.2076, 0.283, 0.4688, 0.8816, 1.569", \
            "0.3135, 0.3571, 0.4506, 0.6413, 1.056, 1.743", \
            "0.4044, 0.4669, 0.5893, 0.7998, 1.22, 1.909" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02409, 0.04914, 0.1391, 0.3829, 0.9326, 1.848", \
            "0.02514, 0.05, 0.1397, 0.3834, 0.9326, 1.849", \
            "0.03062, 0.05452, 0.1416, 0.3838, 0.9328, 1.849", \
            "0.05311, 0.07811, 0.158, 0.388, 0.934, 1.849", \
            "0.07971, 0.1093, 0.1913, 0.4076, 0.9396, 1.851" \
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
            "0.05096, 0.05096, 0.05096, 0.05096, 0.05096, 0.05096", \
            "0.07963, 0.07963, 0.07963, 0.07963, 0.07963, 0.07963", \
            "0.1286, 0.1286, 0.1286, 0.1286, 0.1286, 0.1286", \
            "0.2404, 0.2404, 0.2404, 0.2404, 0.2404, 0.2404", \
            "0.331, 0.331, 0.331, 0.331, 0.331, 0.331" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02871, 0.02871, 0.02871, 0.02871, 0.02871, 0.02871", \
            "0.04506, 0.04506, 0.04506, 0.04506, 0.04506, 0.04506", \
            "0.0884, 0.0884, 0.0884, 0.0884, 0.0884, 0.0884", \
            "0.2385, 0.2385, 0.2385, 0.2385, 0.2385, 0.2385", \
            "0.416, 0.416, 0.416, 0.416, 0.416, 0.416" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02788, 0.02788, 0.02788, 0.02788, 0.02788, 0.02788", \
            "0.02757, 0.02757, 0.02757, 0.02757, 0.02757, 0.02757", \
            "0.03707, 0.03707, 0.03707, 0.03707, 0.03707, 0.03707", \
            "0.1042, 0.1042, 0.1042, 0.1042, 0.1042, 0.1042", \
            "0.2692, 0.2692, 0.2692, 0.2692, 0.2692, 0.2692" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02996, 0.02996, 0.02996, 0.02996, 0.02996, 0.02996", \
            "0.0777, 0.0777, 0.0777, 0.0777, 0.0777, 0.0777", \
            "0.24, 0.24, 0.24, 0.24, 0.24, 0.24", \
            "0.9371, 0.9371, 0.9371, 0.9371, 0.9371, 0.9371", \
            "1.963, 1.963, 1.963, 1.963, 1.963, 1.963" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01426, 0.01542, 0.01653, 0.01688, 0.0169, 0.01692", \
            "0.01368, 0.01444, 0.01569, 0.01664, 0.01687, 0.01694", \
            "0.01425, 0.01439, 0.01524, 0.01616, 0.01659, 0.01675", \
            "0.02347, 0.02191, 0.02149, 0.02204, 0.02268, 0.02305", \
            "0.0399, 0.03667, 0.03434, 0.03398, 0.03432, 0.03467" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0206, 0.02182, 0.02282, 0.02305, 0.02286, 0.0225", \
            "0.02006, 0.02098, 0.02219, 0.02272, 0.02267, 0.02238", \
            "0.0206, 0.02083, 0.02187, 0.02263, 0.0228, 0.02256", \
            "0.02925, 0.02764, 0.02751, 0.02833, 0.02887, 0.02888", \
            "0.04596, 0.04293, 0.04037, 0.04029, 0.04086, 0.04106" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03346, 0.03346, 0.03344, 0.0327, 0.03326, 0.03326", \
            "0.03313, 0.03315, 0.03319, 0.03303, 0.03302, 0.03303", \
            "0.03327, 0.03401, 0.03413, 0.03424, 0.03423, 0.03423", \
            "0.03788, 0.03961, 0.04026, 0.04068, 0.04067, 0.04066", \
            "0.04973, 0.05306, 0.05192, 0.0508, 0.05077, 0.05074" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03289, 0.03287, 0.03289, 0.03227, 0.03225, 0.03225", \
            "0.03255, 0.03255, 0.03253, 0.03243, 0.03243, 0.03243", \
            "0.03267, 0.03309, 0.03329, 0.03318, 0.03317, 0.03317", \
            "0.03517, 0.0361, 0.03795, 0.03901, 0.03908, 0.03908", \
            "0.0438, 0.04448, 0.04598, 0.0478, 0.04845, 0.04849" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004574;
      rise_capacitance : 0.004575;
      rise_capacitance_range (0.004571, 0.004579);
      fall_capacitance : 0.004573;
      fall_capacitance_range (0.004572, 0.004575);
      internal_power () {
        rise_power (scalar) {
          values ("0.001179");
        }
        fall_power (scalar) {
          values ("0.01153");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01072;
      rise_capacitance : 0.01072;
      rise_capacitance_range (0.01064, 0.01081);
      fall_capacitance : 0.01072;
      fall_capacitance_range (0.01063, 0.0108);
    }
  }
}
