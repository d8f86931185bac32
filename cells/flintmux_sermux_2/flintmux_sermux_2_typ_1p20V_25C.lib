/* flintmux_sermux_2_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_sermux_2_typ_1p20V_25C) {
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
  operating_conditions (flintmux_sermux_2_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_sermux_2_typ_1p20V_25C;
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
    area : 152.4096;
    cell_footprint : "sermux";
    cell_leakage_power : 1989;
    leakage_power () {
      value : 2078;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 1836;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 2118;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 1920;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 2163;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 1876;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 2082;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 1839;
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
            "0.2166, 0.2329, 0.2784, 0.3834, 0.6146, 0.9987", \
            "0.2589, 0.2752, 0.3207, 0.4262, 0.6595, 1.043", \
            "0.3515, 0.3678, 0.4134, 0.5188, 0.7512, 1.135", \
            "0.5927, 0.6091, 0.6546, 0.7602, 0.9915, 1.374", \
            "0.8199, 0.8364, 0.882, 0.9873, 1.219, 1.602" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03602, 0.04941, 0.09979, 0.2432, 0.5748, 1.13", \
            "0.03616, 0.04953, 0.09993, 0.2433, 0.5751, 1.129", \
            "0.03631, 0.0497, 0.1001, 0.2434, 0.5751, 1.129", \
            "0.03708, 0.05031, 0.1004, 0.2436, 0.5753, 1.13", \
            "0.03796, 0.05105, 0.1007, 0.2436, 0.5751, 1.13" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2172, 0.2319, 0.2685, 0.3379, 0.4745, 0.6956", \
            "0.2596, 0.2745, 0.311, 0.3809, 0.5197, 0.7397", \
            "0.3523, 0.3671, 0.4037, 0.4734, 0.6113, 0.8314", \
            "0.5898, 0.6046, 0.6412, 0.7111, 0.8473, 1.067", \
            "0.8108, 0.8256, 0.8621, 0.9319, 1.068, 1.289" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03695, 0.04635, 0.07596, 0.1502, 0.3221, 0.6167", \
            "0.03702, 0.04645, 0.07615, 0.1503, 0.3225, 0.6165", \
            "0.037, 0.04642, 0.07613, 0.1503, 0.3225, 0.6165", \
            "0.03713, 0.04659, 0.07637, 0.1508, 0.3225, 0.6166", \
            "0.03683, 0.04638, 0.0762, 0.1509, 0.3228, 0.6168" \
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
            "0.2151, 0.231, 0.2758, 0.3809, 0.6129, 0.9973", \
            "0.2543, 0.2702, 0.3152, 0.4207, 0.6555, 1.039", \
            "0.3438, 0.3597, 0.4046, 0.5099, 0.7419, 1.126", \
            "0.5691, 0.585, 0.63, 0.7351, 0.9675, 1.351", \
            "0.737, 0.7529, 0.7978, 0.9031, 1.135, 1.519" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03432, 0.04785, 0.0988, 0.2431, 0.575, 1.13", \
            "0.03442, 0.04788, 0.09888, 0.2432, 0.5752, 1.13", \
            "0.03444, 0.04788, 0.09893, 0.2433, 0.5754, 1.13", \
            "0.03444, 0.04796, 0.09893, 0.2433, 0.5755, 1.13", \
            "0.03454, 0.04805, 0.099, 0.2433, 0.5753, 1.13" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2239, 0.2389, 0.2754, 0.3446, 0.4809, 0.7019", \
            "0.263, 0.278, 0.3146, 0.3843, 0.5232, 0.7431", \
            "0.3523, 0.3673, 0.404, 0.4734, 0.6096, 0.8296", \
            "0.5794, 0.5944, 0.6312, 0.7006, 0.8372, 1.057", \
            "0.7505, 0.7656, 0.8024, 0.8721, 1.009, 1.229" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03836, 0.0477, 0.07712, 0.1511, 0.3229, 0.6173", \
            "0.03842, 0.04781, 0.07732, 0.1512, 0.3235, 0.6173", \
            "0.03858, 0.04792, 0.07744, 0.1513, 0.3234, 0.6174", \
            "0.039, 0.04832, 0.0777, 0.1517, 0.3233, 0.6174", \
            "0.03944, 0.04872, 0.07798, 0.1519, 0.3235, 0.6175" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.149, 0.149, 0.1497, 0.1505, 0.1516, 0.15", \
            "0.145, 0.1452, 0.1458, 0.1475, 0.1459, 0.1459", \
            "0.1467, 0.1469, 0.1475, 0.1485, 0.1508, 0.151", \
            "0.1907, 0.1909, 0.1915, 0.1922, 0.1926, 0.193", \
            "0.271, 0.2712, 0.2719, 0.2723, 0.2728, 0.2734" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.152, 0.1526, 0.1534, 0.154, 0.1548, 0.1532", \
            "0.1485, 0.1488, 0.1495, 0.1509, 0.1494, 0.1494", \
            "0.1503, 0.1505, 0.1512, 0.152, 0.1534, 0.1536", \
            "0.1942, 0.1944, 0.1951, 0.1956, 0.1961, 0.1965", \
            "0.2744, 0.2746, 0.275, 0.2757, 0.2761, 0.2766" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005883;
      rise_capacitance : 0.005882;
      rise_capacitance_range (0.005877, 0.005886);
      fall_capacitance : 0.005885;
      fall_capacitance_range (0.005882, 0.005888);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1258, 0.003175, -0.1923", \
            "0.2659, 0.1428, -0.05366", \
            "0.5399, 0.4148, 0.2107" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.07986, -0.06036, -0.2991", \
            "0.2147, 0.07335, -0.1662", \
            "0.4768, 0.3323, 0.08903" \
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
            "-0.05901, 0.04459, 0.2278", \
            "-0.197, -0.09356, 0.09059", \
            "-0.4486, -0.3464, -0.1623" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.008859, 0.1171, 0.3462", \
            "-0.1385, -0.01319, 0.2125", \
            "-0.3716, -0.2512, -0.02838" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005882;
      rise_capacitance : 0.005881;
      rise_capacitance_range (0.005877, 0.005885);
      fall_capacitance : 0.005883;
      fall_capacitance_range (0.005881, 0.005885);
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.08849, -0.04295, -0.2668", \
            "0.2265, 0.09384, -0.13", \
            "0.4979, 0.3637, 0.1378" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0937, -0.01832, -0.1985", \
            "0.2271, 0.1141, -0.06744", \
            "0.4898, 0.3721, 0.1836" \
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
            "-0.01171, 0.1064, 0.3168", \
            "-0.1451, -0.02921, 0.1799", \
            "-0.3956, -0.2829, -0.07553" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.04852, 0.05336, 0.2271", \
            "-0.1798, -0.07661, 0.09725", \
            "-0.4179, -0.3147, -0.1407" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.02604;
      rise_capacitance : 0.02605;
      rise_capacitance_range (0.02604, 0.02605);
      fall_capacitance : 0.02604;
      fall_capacitance_range (0.02604, 0.02604);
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
