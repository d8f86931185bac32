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
  lu_table_template (flintmux_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  power_lut_template (flintmux_power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  lu_table_template (flintmux_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.3294, 1.263");
    index_2 ("0.0186, 0.3294, 1.263");
  }
  cell (flintmux_sermux_2) {
    area : 112.4928;
    cell_leakage_power : 5846;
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
      value : 5140;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 6585;
      when : "D0&D1&CK";
    }
    pin (Y) {
      direction : "output";
      function : "(CK&IQD0)|(!CK&IQD1)";
      min_capacitance : 0.002;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1944, 0.2202, 0.2849, 0.4311, 0.7524", \
            "0.2277, 0.2516, 0.3165, 0.4629, 0.7835", \
            "0.3343, 0.3582, 0.4232, 0.5705, 0.8922", \
            "0.6108, 0.647, 0.7278, 0.8791, 1.2", \
            "0.8182, 0.8653, 0.9703, 1.135, 1.454" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.05296, 0.07162, 0.1411, 0.3382, 0.7945", \
            "0.05351, 0.0722, 0.1416, 0.3387, 0.7948", \
            "0.05563, 0.07386, 0.1426, 0.3391, 0.7951", \
            "0.1068, 0.1234, 0.1762, 0.3517, 0.7983", \
            "0.1568, 0.1779, 0.2296, 0.379, 0.8074" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2213, 0.2449, 0.3035, 0.4163, 0.6421", \
            "0.2558, 0.2795, 0.3381, 0.4508, 0.6758", \
            "0.3494, 0.3732, 0.4323, 0.5463, 0.7723", \
            "0.5345, 0.5581, 0.6165, 0.7293, 0.9523", \
            "0.6672, 0.6913, 0.7505, 0.8641, 1.089" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.05993, 0.07496, 0.1228, 0.2456, 0.5321", \
            "0.06017, 0.07517, 0.1233, 0.246, 0.5322", \
            "0.06015, 0.07533, 0.1236, 0.2464, 0.5325", \
            "0.06072, 0.07555, 0.123, 0.2439, 0.5272", \
            "0.06389, 0.07838, 0.1252, 0.246, 0.5296" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2204, 0.2438, 0.308, 0.4546, 0.7773", \
            "0.2535, 0.2771, 0.3415, 0.4881, 0.81", \
            "0.3549, 0.3787, 0.4434, 0.5913, 0.9136", \
            "0.5625, 0.5866, 0.6513, 0.7977, 1.117", \
            "0.7129, 0.7381, 0.8038, 0.9508, 1.272" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.05324, 0.07187, 0.1412, 0.3384, 0.7947", \
            "0.05329, 0.07205, 0.1414, 0.3385, 0.7951", \
            "0.054, 0.07241, 0.1419, 0.3388, 0.7952", \
            "0.05654, 0.07457, 0.1423, 0.3371, 0.7929", \
            "0.06144, 0.07878, 0.1448, 0.3386, 0.7927" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2189, 0.2428, 0.3015, 0.4136, 0.639", \
            "0.25, 0.2739, 0.3324, 0.4446, 0.6691", \
            "0.3545, 0.3782, 0.4368, 0.5501, 0.7753", \
            "0.6344, 0.6672, 0.7403, 0.8628, 1.092", \
            "0.8407, 0.8824, 0.9754, 1.114, 1.347" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.05991, 0.07482, 0.1227, 0.2455, 0.5323", \
            "0.0603, 0.07528, 0.1231, 0.2464, 0.5325", \
            "0.0608, 0.07588, 0.1239, 0.2461, 0.5325", \
            "0.1087, 0.1221, 0.1607, 0.2685, 0.5419", \
            "0.1575, 0.1739, 0.2129, 0.3058, 0.5609" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0371, 0.03911, 0.03866, 0.03965, 0.03392", \
            "0.03501, 0.03524, 0.03573, 0.03546, 0.03623", \
            "0.03485, 0.03502, 0.0355, 0.03604, 0.03642", \
            "0.04226, 0.04227, 0.04244, 0.04282, 0.0432", \
            "0.05557, 0.05478, 0.05474, 0.0551, 0.05546" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.04128, 0.04483, 0.04445, 0.04534, 0.03936", \
            "0.04065, 0.04096, 0.04155, 0.04125, 0.04145", \
            "0.04057, 0.04076, 0.0413, 0.04188, 0.04222", \
            "0.04803, 0.04798, 0.04816, 0.04856, 0.04891", \
            "0.06134, 0.06049, 0.06038, 0.06074, 0.06109" \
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
            "0.3168, 0.4068, 0.6528", \
            "0.4508, 0.5388, 0.7828", \
            "0.6708, 0.7568, 0.9928" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.2547, 0.1747, 0.1237", \
            "0.3867, 0.3047, 0.2587", \
            "0.6027, 0.5127, 0.4627" \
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
            "-0.1603, -0.3013, -0.5033", \
            "-0.2963, -0.4313, -0.6333", \
            "-0.5043, -0.6413, -0.8393" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.1202, -0.07325, -0.01725", \
            "-0.2542, -0.2032, -0.1532", \
            "-0.4522, -0.3992, -0.3592" \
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
            "0.2728, 0.1948, 0.1508", \
            "0.4068, 0.3288, 0.2888", \
            "0.6308, 0.5468, 0.5028" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.2702, 0.3762, 0.5902", \
            "0.4042, 0.5082, 0.7202", \
            "0.6232, 0.7212, 0.9272" \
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
            "-0.128, -0.087, -0.057", \
            "-0.26, -0.221, -0.202", \
            "-0.476, -0.433, -0.425" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.1655, -0.2955, -0.4795", \
            "-0.2995, -0.4255, -0.6115", \
            "-0.5055, -0.6315, -0.8135" \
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
