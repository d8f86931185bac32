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
    cell_leakage_power : 969.5;
    leakage_power () {
      value : 923.2;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 919.5;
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
      max_capacitance : 0.15;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1067, 0.1182, 0.1501, 0.2215, 0.3756", \
            "0.1393, 0.1508, 0.1827, 0.2542, 0.4087", \
            "0.2266, 0.2402, 0.2743, 0.3462, 0.5011", \
            "0.3913, 0.4128, 0.4634, 0.544, 0.6987", \
            "0.5105, 0.5366, 0.6017, 0.6997, 0.8573" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02671, 0.03587, 0.06969, 0.1651, 0.3863", \
            "0.02711, 0.03627, 0.07014, 0.1654, 0.3866", \
            "0.03738, 0.04543, 0.07544, 0.1668, 0.3868", \
            "0.07417, 0.08499, 0.1124, 0.1857, 0.3936", \
            "0.1054, 0.1187, 0.1527, 0.2177, 0.4052" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1225, 0.1338, 0.162, 0.2152, 0.3173", \
            "0.156, 0.1674, 0.1957, 0.2489, 0.3517", \
            "0.2249, 0.236, 0.2637, 0.3163, 0.4195", \
            "0.3431, 0.3545, 0.383, 0.4365, 0.5391", \
            "0.4244, 0.4366, 0.4664, 0.5209, 0.6246" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02948, 0.03663, 0.05908, 0.1148, 0.2433", \
            "0.02964, 0.03684, 0.0593, 0.1153, 0.2434", \
            "0.02896, 0.03599, 0.05798, 0.114, 0.2434", \
            "0.03136, 0.03834, 0.06025, 0.1151, 0.2421", \
            "0.03593, 0.04262, 0.06357, 0.1174, 0.2446" \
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
            "0.1248, 0.1362, 0.1677, 0.2386, 0.3935", \
            "0.1581, 0.1695, 0.2011, 0.2722, 0.4268", \
            "0.2348, 0.2462, 0.2775, 0.3485, 0.504", \
            "0.3682, 0.3805, 0.4128, 0.4839, 0.6382", \
            "0.4668, 0.4802, 0.5139, 0.5858, 0.7408" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02693, 0.03604, 0.06976, 0.1651, 0.3864", \
            "0.02705, 0.03619, 0.06986, 0.1653, 0.3867", \
            "0.02749, 0.03635, 0.06967, 0.1651, 0.3867", \
            "0.03127, 0.03978, 0.07192, 0.1654, 0.3851", \
            "0.03652, 0.04484, 0.07526, 0.1673, 0.3871" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1184, 0.1297, 0.1581, 0.2111, 0.3137", \
            "0.1503, 0.1617, 0.19, 0.2431, 0.3452", \
            "0.2381, 0.2507, 0.2812, 0.3356, 0.4386", \
            "0.4014, 0.4201, 0.4642, 0.5311, 0.6395", \
            "0.5175, 0.5399, 0.5951, 0.6775, 0.7947" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02914, 0.03628, 0.05872, 0.1146, 0.2432", \
            "0.02932, 0.03652, 0.05907, 0.1149, 0.2436", \
            "0.03778, 0.04437, 0.0646, 0.1171, 0.2443", \
            "0.07279, 0.08111, 0.1017, 0.1457, 0.2602", \
            "0.1024, 0.1126, 0.138, 0.1805, 0.2814" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.04107, 0.04099, 0.04162, 0.0418, 0.04387", \
            "0.03795, 0.0381, 0.03859, 0.03923, 0.03961", \
            "0.0407, 0.04075, 0.04104, 0.04142, 0.04184", \
            "0.06226, 0.06204, 0.06201, 0.06223, 0.0626", \
            "0.09636, 0.09503, 0.09683, 0.09472, 0.09513" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0484, 0.04858, 0.0491, 0.04937, 0.05098", \
            "0.04541, 0.04561, 0.04623, 0.04678, 0.04738", \
            "0.04819, 0.04824, 0.0486, 0.049, 0.04934", \
            "0.06975, 0.06949, 0.06943, 0.0697, 0.07006", \
            "0.1038, 0.1024, 0.1041, 0.102, 0.1024" \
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
            "0.1991, 0.2931, 0.4611", \
            "0.3091, 0.4031, 0.5671", \
            "0.4611, 0.5491, 0.7091" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.159, 0.103, 0.07504", \
            "0.268, 0.209, 0.187", \
            "0.41, 0.343, 0.319" \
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
            "-0.1086, -0.2306, -0.3566", \
            "-0.2166, -0.3386, -0.4626", \
            "-0.3606, -0.4786, -0.6006" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.08146, -0.04746, -0.005457", \
            "-0.1935, -0.1555, -0.1185", \
            "-0.3215, -0.2795, -0.2505" \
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
            "0.172, 0.116, 0.09396", \
            "0.282, 0.226, 0.21", \
            "0.436, 0.372, 0.358" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1707, 0.2707, 0.4247", \
            "0.2847, 0.3787, 0.5307", \
            "0.4267, 0.5167, 0.6627" \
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
            "-0.08792, -0.06192, -0.03592", \
            "-0.1959, -0.1719, -0.1559", \
            "-0.3399, -0.3139, -0.3059" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.1125, -0.2225, -0.3315", \
            "-0.2225, -0.3285, -0.4355", \
            "-0.3545, -0.4625, -0.5655" \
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
