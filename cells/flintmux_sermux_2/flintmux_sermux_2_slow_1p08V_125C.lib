/* flintmux_sermux_2_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_sermux_2_slow_1p08V_125C) {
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
  operating_conditions (flintmux_sermux_2_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_sermux_2_slow_1p08V_125C;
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
  lu_table_template (flintmux_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.3294, 1.263");
    index_2 ("0.0186, 0.3294, 1.263");
  }
  cell (flintmux_sermux_2) {
    area : 112.4928;
    cell_footprint : "sermux";
    cell_leakage_power : 5845;
    leakage_power () {
      value : 4722;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 6165;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 5259;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 6822;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 5373;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 6697;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 5139;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 6584;
      when : "D0&D1&CK";
    }
    pin (Y) {
      direction : "output";
      function : "(CK&IQD0)|(!CK&IQD1)";
      min_capacitance : 0.002;
      max_capacitance : 0.6;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1944, 0.2202, 0.2849, 0.4311, 0.7524, 1.287", \
            "0.2277, 0.2516, 0.3165, 0.4629, 0.7835, 1.317", \
            "0.3343, 0.3582, 0.4232, 0.5705, 0.8922, 1.426", \
            "0.6108, 0.647, 0.7278, 0.8791, 1.2, 1.733", \
            "0.8182, 0.8653, 0.9703, 1.135, 1.454, 1.987" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05296, 0.07162, 0.1411, 0.3382, 0.7945, 1.558", \
            "0.05351, 0.0722, 0.1416, 0.3387, 0.7948, 1.558", \
            "0.05563, 0.07386, 0.1426, 0.3391, 0.7951, 1.559", \
            "0.1068, 0.1234, 0.1762, 0.3517, 0.7983, 1.559", \
            "0.1568, 0.1779, 0.2296, 0.379, 0.8074, 1.564" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2213, 0.2449, 0.3035, 0.4163, 0.6421, 1.011", \
            "0.2558, 0.2795, 0.3381, 0.4508, 0.6758, 1.044", \
            "0.3494, 0.3732, 0.4323, 0.5463, 0.7723, 1.14", \
            "0.5345, 0.5581, 0.6165, 0.7293, 0.9523, 1.318", \
            "0.6672, 0.6913, 0.7505, 0.8641, 1.089, 1.455" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05993, 0.07496, 0.1228, 0.2456, 0.5321, 1.021", \
            "0.06017, 0.07517, 0.1233, 0.246, 0.5322, 1.021", \
            "0.06015, 0.07533, 0.1236, 0.2464, 0.5325, 1.021", \
            "0.06072, 0.07555, 0.123, 0.2439, 0.5272, 1.018", \
            "0.06389, 0.07838, 0.1252, 0.246, 0.5296, 1.015" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2204, 0.2438, 0.308, 0.4546, 0.7773, 1.312", \
            "0.2535, 0.2771, 0.3415, 0.4881, 0.81, 1.345", \
            "0.3549, 0.3787, 0.4434, 0.5913, 0.9136, 1.448", \
            "0.5625, 0.5866, 0.6513, 0.7977, 1.117, 1.652", \
            "0.7129, 0.7381, 0.8038, 0.9508, 1.272, 1.804" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05324, 0.07187, 0.1412, 0.3384, 0.7947, 1.558", \
            "0.05329, 0.07205, 0.1414, 0.3385, 0.7951, 1.559", \
            "0.054, 0.07241, 0.1419, 0.3388, 0.7952, 1.559", \
            "0.05654, 0.07457, 0.1423, 0.3371, 0.7929, 1.558", \
            "0.06144, 0.07878, 0.1448, 0.3386, 0.7927, 1.555" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2189, 0.2428, 0.3015, 0.4136, 0.639, 1.007", \
            "0.25, 0.2739, 0.3324, 0.4446, 0.6691, 1.037", \
            "0.3545, 0.3782, 0.4368, 0.5501, 0.7753, 1.143", \
            "0.6344, 0.6672, 0.7403, 0.8628, 1.092, 1.459", \
            "0.8407, 0.8824, 0.9754, 1.114, 1.347, 1.715" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05991, 0.07482, 0.1227, 0.2455, 0.5323, 1.021", \
            "0.0603, 0.07528, 0.1231, 0.2464, 0.5325, 1.022", \
            "0.0608, 0.07588, 0.1239, 0.2461, 0.5325, 1.022", \
            "0.1087, 0.1221, 0.1607, 0.2685, 0.5419, 1.024", \
            "0.1575, 0.1739, 0.2129, 0.3058, 0.5609, 1.036" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03678, 0.03828, 0.03869, 0.0393, 0.03988, 0.04054", \
            "0.03501, 0.03524, 0.03573, 0.03594, 0.03634, 0.03653", \
            "0.03484, 0.03502, 0.03546, 0.03611, 0.0365, 0.03678", \
            "0.04228, 0.04225, 0.04245, 0.0428, 0.04319, 0.04344", \
            "0.05503, 0.05476, 0.05472, 0.05497, 0.0553, 0.05551" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04091, 0.04403, 0.04448, 0.045, 0.04544, 0.04591", \
            "0.04064, 0.04095, 0.04155, 0.04167, 0.04191, 0.04197", \
            "0.04056, 0.04075, 0.04126, 0.04188, 0.04221, 0.04235", \
            "0.04806, 0.04797, 0.04817, 0.04854, 0.04889, 0.04904", \
            "0.06081, 0.06047, 0.06037, 0.06062, 0.06094, 0.06111" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005691;
      rise_capacitance : 0.00569;
      rise_capacitance_range (0.00569, 0.00569);
      fall_capacitance : 0.005691;
      fall_capacitance_range (0.005691, 0.005691);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.3156, 0.4053, 0.6519", \
            "0.4483, 0.538, 0.7816", \
            "0.6679, 0.7559, 0.9927" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.254, 0.1747, 0.1241", \
            "0.3853, 0.3046, 0.258", \
            "0.6005, 0.5113, 0.4628" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.1609, -0.3009, -0.5038", \
            "-0.2931, -0.4331, -0.6325", \
            "-0.5046, -0.6407, -0.8381" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.1193, -0.0733, -0.01773", \
            "-0.2521, -0.2036, -0.154", \
            "-0.4524, -0.4002, -0.3599" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00569;
      rise_capacitance : 0.005689;
      rise_capacitance_range (0.005689, 0.005689);
      fall_capacitance : 0.00569;
      fall_capacitance_range (0.00569, 0.00569);
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.272, 0.1958, 0.1514", \
            "0.4056, 0.3283, 0.289", \
            "0.6277, 0.5467, 0.5039" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.2698, 0.3747, 0.5901", \
            "0.403, 0.5078, 0.7209", \
            "0.6228, 0.722, 0.9281" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.1276, -0.08643, -0.05761", \
            "-0.2573, -0.2219, -0.2018", \
            "-0.4757, -0.4333, -0.4242" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.1661, -0.2954, -0.4807", \
            "-0.2974, -0.4267, -0.61", \
            "-0.5062, -0.6314, -0.8146" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.07345;
      rise_capacitance : 0.07391;
      rise_capacitance_range (0.07248, 0.07533);
      fall_capacitance : 0.073;
      fall_capacitance_range (0.0707, 0.07529);
    }
    ff (IQD0,IQND0) {
      clocked_on : "CK";
      next_state : "D0";
    }
    ff (IQD1,IQND1) {
      clocked_on : "!CK";
      next_state : "D1";
    }
  }
}
