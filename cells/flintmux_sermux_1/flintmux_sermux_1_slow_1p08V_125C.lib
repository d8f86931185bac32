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
  cell (flintmux_sermux_1) {
    area : 48.9888;
    cell_footprint : "sermux";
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
      max_capacitance : 0.3;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1915, 0.2224, 0.2967, 0.4724, 0.862, 1.509", \
            "0.2258, 0.2525, 0.3274, 0.5038, 0.8933, 1.541", \
            "0.3079, 0.3344, 0.4091, 0.5857, 0.9756, 1.623", \
            "0.538, 0.5722, 0.6558, 0.8351, 1.226, 1.873", \
            "0.7261, 0.7695, 0.867, 1.051, 1.441, 2.089" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05111, 0.07324, 0.1587, 0.4008, 0.9558, 1.882", \
            "0.05124, 0.07343, 0.159, 0.4011, 0.9558, 1.882", \
            "0.05215, 0.07411, 0.1595, 0.4013, 0.9559, 1.882", \
            "0.07888, 0.09939, 0.1756, 0.4075, 0.9581, 1.883", \
            "0.1095, 0.1316, 0.2011, 0.418, 0.9624, 1.886" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.3153, 0.3464, 0.4203, 0.5773, 0.9109, 1.462", \
            "0.3485, 0.3775, 0.4525, 0.6109, 0.9441, 1.495", \
            "0.4435, 0.4724, 0.5474, 0.7053, 1.038, 1.59", \
            "0.6575, 0.6863, 0.7609, 0.9177, 1.25, 1.801", \
            "0.8257, 0.8548, 0.9298, 1.087, 1.419, 1.969" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0584, 0.07882, 0.1478, 0.3349, 0.7727, 1.51", \
            "0.05854, 0.07903, 0.1482, 0.3352, 0.7729, 1.51", \
            "0.05857, 0.07897, 0.148, 0.3354, 0.773, 1.51", \
            "0.0588, 0.07921, 0.1478, 0.3338, 0.772, 1.51", \
            "0.0604, 0.08064, 0.1491, 0.3351, 0.7713, 1.508" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2843, 0.312, 0.3858, 0.562, 0.9527, 1.6", \
            "0.3166, 0.3431, 0.4179, 0.5947, 0.9844, 1.632", \
            "0.4141, 0.4406, 0.5154, 0.6924, 1.082, 1.73", \
            "0.6218, 0.6484, 0.7231, 0.8998, 1.289, 1.937", \
            "0.7715, 0.7986, 0.8738, 1.051, 1.44, 2.087" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05041, 0.07294, 0.1587, 0.4008, 0.9554, 1.882", \
            "0.05059, 0.07313, 0.159, 0.4011, 0.9555, 1.882", \
            "0.05066, 0.07316, 0.159, 0.401, 0.9558, 1.882", \
            "0.05178, 0.07403, 0.1594, 0.4004, 0.9555, 1.882", \
            "0.05412, 0.07605, 0.1602, 0.4012, 0.9548, 1.881" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2394, 0.2698, 0.3441, 0.5005, 0.8335, 1.384", \
            "0.2674, 0.2965, 0.3716, 0.5285, 0.8614, 1.412", \
            "0.3442, 0.3731, 0.448, 0.6055, 0.9387, 1.49", \
            "0.5581, 0.5935, 0.6783, 0.8423, 1.178, 1.729", \
            "0.7268, 0.7698, 0.8673, 1.039, 1.376, 1.929" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05862, 0.07894, 0.1478, 0.335, 0.7727, 1.51", \
            "0.05871, 0.07908, 0.1482, 0.3354, 0.7729, 1.51", \
            "0.05904, 0.07939, 0.1485, 0.3355, 0.7729, 1.51", \
            "0.08437, 0.1042, 0.1686, 0.3475, 0.7778, 1.512", \
            "0.1136, 0.1347, 0.1959, 0.3633, 0.7856, 1.518" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0241, 0.02581, 0.02604, 0.02625, 0.02668, 0.02599", \
            "0.02384, 0.02401, 0.02435, 0.02433, 0.02445, 0.02466", \
            "0.02306, 0.02319, 0.0235, 0.02368, 0.02388, 0.02401", \
            "0.02476, 0.02483, 0.02504, 0.0253, 0.02549, 0.0256", \
            "0.02867, 0.02869, 0.02883, 0.02904, 0.02922, 0.02933" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0218, 0.02495, 0.02515, 0.02541, 0.02587, 0.02522", \
            "0.02289, 0.02308, 0.02346, 0.02345, 0.02359, 0.02377", \
            "0.02214, 0.02228, 0.02262, 0.02283, 0.02304, 0.02314", \
            "0.02388, 0.02396, 0.02419, 0.02447, 0.02467, 0.02477", \
            "0.02782, 0.02783, 0.02798, 0.02821, 0.02841, 0.02853" \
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
            "0.2878, 0.1955, 0.1451", \
            "0.4103, 0.32, 0.2673", \
            "0.6741, 0.5821, 0.5204" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.2414, 0.2974, 0.5363", \
            "0.356, 0.4074, 0.6056", \
            "0.6137, 0.6265, 0.7852" \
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
            "-0.07721, 0.00893, 0.1044", \
            "-0.1989, -0.1096, -0.001998", \
            "-0.419, -0.3241, -0.1953" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.1494, -0.2472, -0.4977", \
            "-0.2581, -0.3416, -0.5617", \
            "-0.4408, -0.5107, -0.7262" \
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
            "0.1923, 0.2686, 0.515", \
            "0.3161, 0.3793, 0.5839", \
            "0.5692, 0.5939, 0.761" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.309, 0.2349, 0.1978", \
            "0.4236, 0.348, 0.3108", \
            "0.685, 0.6055, 0.56" \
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
            "-0.121, -0.2294, -0.482", \
            "-0.2401, -0.3262, -0.5474", \
            "-0.434, -0.4966, -0.7105" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.08677, -0.0004418, 0.08756", \
            "-0.1973, -0.111, -0.01825", \
            "-0.3983, -0.3119, -0.2058" \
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
