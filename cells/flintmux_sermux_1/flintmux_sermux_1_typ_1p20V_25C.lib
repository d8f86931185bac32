/* flintmux_sermux_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_sermux_1_typ_1p20V_25C) {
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
  operating_conditions (flintmux_sermux_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_sermux_1_typ_1p20V_25C;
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
    area : 107.0496;
    cell_footprint : "sermux";
    cell_leakage_power : 969.5;
    leakage_power () {
      value : 923.2;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 919.6;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 991.5;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 1044;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 1008;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 956;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 955.1;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 959;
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
            "0.1067, 0.1182, 0.1501, 0.2215, 0.3756, 0.6314", \
            "0.1393, 0.1508, 0.1827, 0.2542, 0.4087, 0.6649", \
            "0.2266, 0.2402, 0.2743, 0.3462, 0.5011, 0.7575", \
            "0.3913, 0.4128, 0.4634, 0.544, 0.6987, 0.9551", \
            "0.5105, 0.5366, 0.6017, 0.6997, 0.8573, 1.112" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02671, 0.03587, 0.06969, 0.1651, 0.3863, 0.7572", \
            "0.02711, 0.03627, 0.07014, 0.1654, 0.3866, 0.7574", \
            "0.03738, 0.04543, 0.07544, 0.1668, 0.3868, 0.7573", \
            "0.07417, 0.08499, 0.1124, 0.1857, 0.3936, 0.761", \
            "0.1054, 0.1187, 0.1527, 0.2177, 0.4052, 0.765" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1225, 0.1338, 0.162, 0.2152, 0.3173, 0.4818", \
            "0.156, 0.1674, 0.1957, 0.2489, 0.3517, 0.5172", \
            "0.2249, 0.236, 0.2637, 0.3163, 0.4195, 0.5854", \
            "0.3431, 0.3545, 0.383, 0.4365, 0.5391, 0.7033", \
            "0.4244, 0.4366, 0.4664, 0.5209, 0.6246, 0.7906" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02948, 0.03663, 0.05908, 0.1148, 0.2433, 0.4637", \
            "0.02964, 0.03684, 0.0593, 0.1153, 0.2434, 0.4639", \
            "0.02896, 0.03599, 0.05798, 0.114, 0.2434, 0.4638", \
            "0.03136, 0.03834, 0.06025, 0.1151, 0.2421, 0.4601", \
            "0.03593, 0.04262, 0.06357, 0.1174, 0.2446, 0.4638" \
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
            "0.1248, 0.1362, 0.1677, 0.2386, 0.3935, 0.649", \
            "0.1581, 0.1695, 0.2011, 0.2722, 0.4268, 0.6834", \
            "0.2348, 0.2462, 0.2775, 0.3485, 0.504, 0.7608", \
            "0.3682, 0.3805, 0.4128, 0.4839, 0.6382, 0.8937", \
            "0.4668, 0.4802, 0.5139, 0.5858, 0.7408, 0.9964" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02693, 0.03604, 0.06976, 0.1651, 0.3864, 0.7573", \
            "0.02705, 0.03619, 0.06986, 0.1653, 0.3867, 0.7574", \
            "0.02749, 0.03635, 0.06967, 0.1651, 0.3867, 0.7575", \
            "0.03127, 0.03978, 0.07192, 0.1654, 0.3851, 0.7554", \
            "0.03652, 0.04484, 0.07526, 0.1673, 0.3871, 0.7565" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1184, 0.1297, 0.1581, 0.2111, 0.3137, 0.4784", \
            "0.1503, 0.1617, 0.19, 0.2431, 0.3452, 0.5101", \
            "0.2381, 0.2507, 0.2812, 0.3356, 0.4386, 0.6039", \
            "0.4014, 0.4201, 0.4642, 0.5311, 0.6395, 0.8063", \
            "0.5175, 0.5399, 0.5951, 0.6775, 0.7947, 0.9619" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02914, 0.03628, 0.05872, 0.1146, 0.2432, 0.4636", \
            "0.02932, 0.03652, 0.05907, 0.1149, 0.2436, 0.4638", \
            "0.03778, 0.04437, 0.0646, 0.1171, 0.2443, 0.4637", \
            "0.07279, 0.08111, 0.1017, 0.1457, 0.2602, 0.4733", \
            "0.1024, 0.1126, 0.138, 0.1805, 0.2814, 0.4825" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04104, 0.04104, 0.04155, 0.04175, 0.04273, 0.04034", \
            "0.03797, 0.03814, 0.03855, 0.03917, 0.03978, 0.03898", \
            "0.04071, 0.04078, 0.04105, 0.04145, 0.04177, 0.0418", \
            "0.06224, 0.06205, 0.06201, 0.06224, 0.06257, 0.06287", \
            "0.09552, 0.09508, 0.09471, 0.09473, 0.09497, 0.09517" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04837, 0.0486, 0.04914, 0.04933, 0.05017, 0.04753", \
            "0.04542, 0.04564, 0.04619, 0.04677, 0.04728, 0.04643", \
            "0.04821, 0.04827, 0.04861, 0.04903, 0.04927, 0.04916", \
            "0.06975, 0.0695, 0.06944, 0.0697, 0.07002, 0.07025", \
            "0.103, 0.1025, 0.102, 0.102, 0.1023, 0.1025" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005882;
      rise_capacitance : 0.005882;
      rise_capacitance_range (0.005882, 0.005882);
      fall_capacitance : 0.005883;
      fall_capacitance_range (0.005883, 0.005883);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1967, 0.2939, 0.46", \
            "0.3074, 0.4023, 0.5666", \
            "0.4592, 0.5485, 0.7081" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1579, 0.104, 0.07588", \
            "0.2672, 0.2099, 0.1864", \
            "0.4101, 0.3415, 0.3205" \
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
            "-0.1082, -0.2303, -0.3558", \
            "-0.2172, -0.3372, -0.4607", \
            "-0.3606, -0.4806, -0.6011" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.08171, -0.04773, -0.006862", \
            "-0.1912, -0.1549, -0.1178", \
            "-0.3222, -0.2802, -0.2506" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005881;
      rise_capacitance : 0.005881;
      rise_capacitance_range (0.005881, 0.005881);
      fall_capacitance : 0.005882;
      fall_capacitance_range (0.005882, 0.005882);
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1708, 0.1163, 0.09393", \
            "0.2814, 0.2252, 0.2103", \
            "0.4349, 0.3716, 0.3567" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1708, 0.2707, 0.426", \
            "0.2837, 0.3787, 0.5309", \
            "0.4263, 0.5156, 0.6634" \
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
            "-0.08828, -0.06126, -0.03622", \
            "-0.1976, -0.1723, -0.1567", \
            "-0.3423, -0.3128, -0.3062" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.1115, -0.2212, -0.3314", \
            "-0.2211, -0.3288, -0.4356", \
            "-0.3554, -0.4631, -0.5656" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.07345;
      rise_capacitance : 0.07368;
      rise_capacitance_range (0.07101, 0.07621);
      fall_capacitance : 0.07322;
      fall_capacitance_range (0.07024, 0.07617);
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
