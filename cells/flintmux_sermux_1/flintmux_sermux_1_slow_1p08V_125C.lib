/* flintmux_sermux_1_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_sermux_1_slow_1p08V_125C) {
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
  operating_conditions (flintmux_sermux_1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_sermux_1_slow_1p08V_125C;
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
  cell (flintmux_sermux_1) {
    area : 107.0496;
    cell_leakage_power : 5588;
    leakage_power () {
      value : 4339;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 5782;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 5128;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 6439;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 4989;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 6566;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 5008;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 6453;
      when : "D0&D1&CK";
    }
    pin (Y) {
      direction : "output";
      function : "(CK&IQD0)|(!CK&IQD1)";
      min_capacitance : 0.001;
      max_capacitance : 0.15;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1721, 0.1905, 0.2403, 0.3515, 0.5924", \
            "0.2035, 0.2216, 0.2715, 0.3828, 0.6236", \
            "0.3099, 0.3282, 0.3782, 0.4897, 0.7317", \
            "0.5639, 0.5935, 0.6602, 0.7778, 1.02", \
            "0.7513, 0.7898, 0.8781, 1.012, 1.254" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.04228, 0.05641, 0.1086, 0.2559, 0.5978", \
            "0.04278, 0.05681, 0.109, 0.2565, 0.5982", \
            "0.046, 0.05937, 0.1104, 0.2568, 0.5983", \
            "0.09331, 0.1067, 0.1459, 0.2723, 0.6037", \
            "0.1368, 0.1542, 0.1961, 0.302, 0.6135" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1947, 0.2126, 0.2576, 0.3438, 0.5132", \
            "0.2288, 0.2467, 0.2918, 0.378, 0.5468", \
            "0.3206, 0.3386, 0.3839, 0.471, 0.6417", \
            "0.5039, 0.5218, 0.5669, 0.6532, 0.8217", \
            "0.6348, 0.6534, 0.6995, 0.7869, 0.9568" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.04681, 0.05816, 0.0946, 0.1868, 0.4009", \
            "0.04701, 0.05838, 0.09483, 0.1873, 0.4012", \
            "0.04676, 0.05833, 0.09498, 0.1874, 0.4012", \
            "0.04811, 0.05931, 0.09501, 0.1857, 0.396", \
            "0.05242, 0.06313, 0.0981, 0.1883, 0.3996" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1992, 0.2169, 0.266, 0.3767, 0.6178", \
            "0.2321, 0.2499, 0.2992, 0.41, 0.6513", \
            "0.3324, 0.3504, 0.4, 0.5116, 0.754", \
            "0.5369, 0.5554, 0.6052, 0.7159, 0.9562", \
            "0.6846, 0.7043, 0.7554, 0.8669, 1.108" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.04264, 0.05665, 0.1087, 0.256, 0.5979", \
            "0.04267, 0.05681, 0.1088, 0.2561, 0.5983", \
            "0.04334, 0.0573, 0.1094, 0.2564, 0.5985", \
            "0.04656, 0.05993, 0.1103, 0.2553, 0.5956", \
            "0.05221, 0.06484, 0.1135, 0.2573, 0.5967" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1878, 0.2058, 0.251, 0.3372, 0.5065", \
            "0.2185, 0.2365, 0.2818, 0.3678, 0.5367", \
            "0.3234, 0.3413, 0.3864, 0.4732, 0.6433", \
            "0.5779, 0.6044, 0.6646, 0.7621, 0.937", \
            "0.7601, 0.7937, 0.8712, 0.9857, 1.166" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0464, 0.05772, 0.09407, 0.1863, 0.4009", \
            "0.0467, 0.05807, 0.09456, 0.1871, 0.4011", \
            "0.048, 0.05925, 0.0954, 0.1874, 0.4011", \
            "0.09271, 0.1037, 0.1336, 0.2121, 0.4145", \
            "0.1344, 0.1482, 0.181, 0.2493, 0.4332" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03388, 0.03439, 0.03469, 0.03504, 0.03111", \
            "0.03116, 0.03136, 0.03158, 0.03187, 0.03094", \
            "0.03092, 0.03107, 0.03138, 0.0318, 0.03218", \
            "0.03829, 0.03832, 0.03845, 0.03868, 0.03941", \
            "0.05138, 0.05115, 0.05101, 0.05106, 0.0513" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03918, 0.04024, 0.04054, 0.04093, 0.03682", \
            "0.03685, 0.03712, 0.03747, 0.03767, 0.03669", \
            "0.03667, 0.03685, 0.03722, 0.03765, 0.03809", \
            "0.04406, 0.04406, 0.0442, 0.04446, 0.04516", \
            "0.05711, 0.05686, 0.05669, 0.05676, 0.05699" \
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
            "0.3142, 0.4022, 0.6562", \
            "0.4482, 0.5362, 0.7862", \
            "0.6662, 0.7522, 0.9962" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.2573, 0.1743, 0.1233", \
            "0.3893, 0.3063, 0.2593", \
            "0.6033, 0.5123, 0.4633" \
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
            "-0.1603, -0.3023, -0.5083", \
            "-0.2963, -0.4343, -0.6383", \
            "-0.5043, -0.6423, -0.8443" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.1241, -0.07712, -0.01713", \
            "-0.2581, -0.2071, -0.1531", \
            "-0.4561, -0.4051, -0.3591" \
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
            "0.2715, 0.1935, 0.1495", \
            "0.4055, 0.3275, 0.2875", \
            "0.6295, 0.5435, 0.5015" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.2702, 0.3742, 0.6022", \
            "0.4042, 0.5082, 0.7322", \
            "0.6242, 0.7222, 0.9402" \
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
            "-0.1293, -0.0893, -0.0493", \
            "-0.2613, -0.2243, -0.1943", \
            "-0.4773, -0.4363, -0.4183" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.1668, -0.2968, -0.4868", \
            "-0.3008, -0.4288, -0.6148", \
            "-0.5068, -0.6348, -0.8188" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.0726;
      rise_capacitance : 0.07309;
      rise_capacitance_range (0.07126, 0.07491);
      fall_capacitance : 0.07212;
      fall_capacitance_range (0.06936, 0.07487);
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
