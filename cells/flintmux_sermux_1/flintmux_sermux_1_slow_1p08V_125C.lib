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
    area : 48.9888;
    cell_leakage_power : 2588;
    leakage_power () {
      value : 1951;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 2617;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 2516;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 2842;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 2177;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 3181;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 2376;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 3041;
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
            "0.1915, 0.2224, 0.2967, 0.4724, 0.862", \
            "0.2258, 0.2525, 0.3274, 0.5038, 0.8933", \
            "0.3079, 0.3344, 0.4091, 0.5857, 0.9756", \
            "0.538, 0.5722, 0.6558, 0.8351, 1.226", \
            "0.7261, 0.7695, 0.867, 1.051, 1.441" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05111, 0.07324, 0.1587, 0.4008, 0.9558", \
            "0.05124, 0.07343, 0.159, 0.4011, 0.9558", \
            "0.05215, 0.07411, 0.1595, 0.4013, 0.9559", \
            "0.07888, 0.09939, 0.1756, 0.4075, 0.9581", \
            "0.1095, 0.1316, 0.2011, 0.418, 0.9624" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.3153, 0.3464, 0.4203, 0.5773, 0.9109", \
            "0.3485, 0.3775, 0.4525, 0.6109, 0.9441", \
            "0.4435, 0.4724, 0.5474, 0.7053, 1.038", \
            "0.6575, 0.6863, 0.7609, 0.9177, 1.25", \
            "0.8257, 0.8548, 0.9298, 1.087, 1.419" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0584, 0.07882, 0.1478, 0.3349, 0.7727", \
            "0.05854, 0.07903, 0.1482, 0.3352, 0.7729", \
            "0.05857, 0.07897, 0.148, 0.3354, 0.773", \
            "0.0588, 0.07921, 0.1478, 0.3338, 0.772", \
            "0.0604, 0.08064, 0.1491, 0.3351, 0.7713" \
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
            "0.2843, 0.312, 0.3858, 0.562, 0.9527", \
            "0.3166, 0.3431, 0.4179, 0.5947, 0.9844", \
            "0.4141, 0.4406, 0.5154, 0.6924, 1.082", \
            "0.6218, 0.6484, 0.7231, 0.8998, 1.289", \
            "0.7715, 0.7986, 0.8738, 1.051, 1.44" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05041, 0.07294, 0.1587, 0.4008, 0.9554", \
            "0.05059, 0.07313, 0.159, 0.4011, 0.9555", \
            "0.05066, 0.07316, 0.159, 0.401, 0.9558", \
            "0.05178, 0.07403, 0.1594, 0.4004, 0.9555", \
            "0.05412, 0.07605, 0.1602, 0.4012, 0.9548" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.2394, 0.2698, 0.3441, 0.5005, 0.8335", \
            "0.2674, 0.2965, 0.3716, 0.5285, 0.8614", \
            "0.3442, 0.3731, 0.448, 0.6055, 0.9387", \
            "0.5581, 0.5935, 0.6783, 0.8423, 1.178", \
            "0.7268, 0.7698, 0.8673, 1.039, 1.376" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05862, 0.07894, 0.1478, 0.335, 0.7727", \
            "0.05871, 0.07908, 0.1482, 0.3354, 0.7729", \
            "0.05904, 0.07939, 0.1485, 0.3355, 0.7729", \
            "0.08437, 0.1042, 0.1686, 0.3475, 0.7778", \
            "0.1136, 0.1347, 0.1959, 0.3633, 0.7856" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0244, 0.02624, 0.02601, 0.02673, 0.02972", \
            "0.02378, 0.024, 0.02434, 0.02389, 0.02531", \
            "0.02306, 0.02319, 0.02349, 0.02362, 0.02422", \
            "0.02478, 0.02483, 0.02506, 0.02529, 0.0256", \
            "0.0289, 0.02869, 0.02893, 0.02904, 0.02929" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02224, 0.02533, 0.02511, 0.02578, 0.02892", \
            "0.02283, 0.02309, 0.02345, 0.02274, 0.02466", \
            "0.02214, 0.02227, 0.0226, 0.02281, 0.02337", \
            "0.02391, 0.02395, 0.02421, 0.02446, 0.02478", \
            "0.02804, 0.02783, 0.02808, 0.02822, 0.02848" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003534;
      rise_capacitance : 0.003512;
      rise_capacitance_range (0.00271, 0.004314);
      fall_capacitance : 0.003556;
      fall_capacitance_range (0.002797, 0.004314);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.2948, 0.1988, 0.1458", \
            "0.4148, 0.3208, 0.2678", \
            "0.6788, 0.5828, 0.5218" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.2431, 0.2991, 0.5371", \
            "0.3571, 0.4071, 0.6051", \
            "0.6151, 0.6271, 0.7851" \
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
            "-0.07758, 0.01042, 0.1044", \
            "-0.1996, -0.1096, -0.003578", \
            "-0.4196, -0.3256, -0.1936" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.15, -0.246, -0.498", \
            "-0.262, -0.342, -0.562", \
            "-0.44, -0.512, -0.726" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003531;
      rise_capacitance : 0.003509;
      rise_capacitance_range (0.002706, 0.004311);
      fall_capacitance : 0.003553;
      fall_capacitance_range (0.002794, 0.004312);
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1952, 0.2692, 0.5152", \
            "0.3172, 0.3792, 0.5852", \
            "0.5712, 0.5952, 0.7612" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.3142, 0.2382, 0.2002", \
            "0.4282, 0.3502, 0.3122", \
            "0.6882, 0.6062, 0.5602" \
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
            "-0.1202, -0.2302, -0.4822", \
            "-0.2402, -0.3262, -0.5462", \
            "-0.4342, -0.4962, -0.7102" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.08663, -0.0006289, 0.08637", \
            "-0.2016, -0.1116, -0.01863", \
            "-0.4016, -0.3136, -0.2046" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.03196;
      rise_capacitance : 0.03202;
      rise_capacitance_range (0.03118, 0.03292);
      fall_capacitance : 0.0319;
      fall_capacitance_range (0.03119, 0.03277);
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
