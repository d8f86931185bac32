/* flintmux_sermux_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_sermux_1_fast_1p32V_m40C) {
  comment : "flintmux fast_1p32V_m40C: post-layout, own ngspice characterization";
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (flintmux_sermux_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_sermux_1_fast_1p32V_m40C;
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
    area : 88.9056;
    cell_footprint : "sermux";
    cell_leakage_power : 1331;
    leakage_power () {
      value : 1733;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 1374;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 1436;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 1103;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 1661;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 1181;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 1305;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 851.7;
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
            "0.1009, 0.1064, 0.1219, 0.1578, 0.2369, 0.3693", \
            "0.1267, 0.1322, 0.1476, 0.1837, 0.2638, 0.3982", \
            "0.1678, 0.1733, 0.1888, 0.2248, 0.3043, 0.4374", \
            "0.2297, 0.2354, 0.251, 0.287, 0.3663, 0.4981", \
            "0.2211, 0.227, 0.2428, 0.2788, 0.3581, 0.4903" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01298, 0.01732, 0.03453, 0.08431, 0.1992, 0.3913", \
            "0.01279, 0.01724, 0.03449, 0.08432, 0.1994, 0.3916", \
            "0.01304, 0.01745, 0.03462, 0.08432, 0.1992, 0.3915", \
            "0.01382, 0.01817, 0.03504, 0.08447, 0.1995, 0.3916", \
            "0.01477, 0.0191, 0.03554, 0.08467, 0.1995, 0.3916" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.101, 0.1064, 0.1209, 0.1521, 0.2185, 0.3293", \
            "0.1431, 0.1486, 0.1633, 0.1944, 0.2614, 0.3734", \
            "0.2242, 0.2302, 0.2455, 0.2771, 0.3436, 0.4532", \
            "0.3974, 0.4055, 0.4252, 0.4596, 0.5267, 0.6365", \
            "0.5077, 0.5171, 0.5409, 0.5798, 0.6481, 0.7581" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01263, 0.01656, 0.03062, 0.06942, 0.1601, 0.3125", \
            "0.0131, 0.01707, 0.03104, 0.06974, 0.1603, 0.3128", \
            "0.01598, 0.01977, 0.0329, 0.07053, 0.1604, 0.3129", \
            "0.02712, 0.03135, 0.04354, 0.07676, 0.163, 0.3139", \
            "0.03666, 0.04147, 0.05482, 0.0854, 0.167, 0.3153" \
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
            "0.1043, 0.1098, 0.1252, 0.1612, 0.2402, 0.3721", \
            "0.1465, 0.1522, 0.1677, 0.2038, 0.2832, 0.4155", \
            "0.2332, 0.2395, 0.2557, 0.2917, 0.3707, 0.5021", \
            "0.4287, 0.4374, 0.4587, 0.4968, 0.5756, 0.7059", \
            "0.5668, 0.5771, 0.6033, 0.6465, 0.7259, 0.8569" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01308, 0.01744, 0.03457, 0.08431, 0.1992, 0.3913", \
            "0.01363, 0.01803, 0.03494, 0.08449, 0.1994, 0.3916", \
            "0.01648, 0.02068, 0.0365, 0.08499, 0.1996, 0.3916", \
            "0.0279, 0.03304, 0.04756, 0.08975, 0.2007, 0.3922", \
            "0.03787, 0.04381, 0.06033, 0.09857, 0.2039, 0.3929" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.104, 0.1094, 0.1239, 0.155, 0.2215, 0.3325", \
            "0.135, 0.1404, 0.1549, 0.1862, 0.2534, 0.367", \
            "0.1912, 0.1966, 0.2112, 0.2424, 0.3093, 0.4204", \
            "0.3445, 0.3501, 0.3647, 0.396, 0.4626, 0.5735", \
            "0.5104, 0.5161, 0.5311, 0.5625, 0.6291, 0.7393" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01248, 0.01643, 0.03054, 0.0694, 0.16, 0.3126", \
            "0.01241, 0.01642, 0.03057, 0.06952, 0.1601, 0.3127", \
            "0.01256, 0.01658, 0.03068, 0.06954, 0.1601, 0.3129", \
            "0.01333, 0.01727, 0.03118, 0.06964, 0.1603, 0.3128", \
            "0.01441, 0.01826, 0.03184, 0.06996, 0.1602, 0.3127" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0478, 0.04794, 0.04846, 0.04905, 0.04944, 0.04933", \
            "0.04694, 0.0471, 0.04761, 0.04819, 0.04861, 0.04864", \
            "0.05611, 0.05633, 0.05703, 0.05775, 0.0582, 0.05893", \
            "0.1134, 0.1135, 0.1144, 0.1164, 0.1184, 0.1186", \
            "0.2031, 0.2029, 0.2031, 0.2043, 0.2063, 0.2085" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04191, 0.04213, 0.04276, 0.04336, 0.04367, 0.04329", \
            "0.0412, 0.04143, 0.04206, 0.04266, 0.04317, 0.04284", \
            "0.05118, 0.05139, 0.05206, 0.05272, 0.05309, 0.0532", \
            "0.1102, 0.1102, 0.1109, 0.1125, 0.1141, 0.1142", \
            "0.2, 0.1997, 0.1998, 0.2008, 0.2025, 0.2036" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006482;
      rise_capacitance : 0.006554;
      rise_capacitance_range (0.005835, 0.00726);
      fall_capacitance : 0.00641;
      fall_capacitance_range (0.0057, 0.007117);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.05123, 0.03463, 0.08976", \
            "0.1404, 0.0894, 0.08136", \
            "0.2874, 0.1786, 0.1292" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.08972, 0.1614, 0.2644", \
            "0.1784, 0.2269, 0.3164", \
            "0.3424, 0.4014, 0.4864" \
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
            "-0.01331, 0.0177, 0.09875", \
            "-0.05723, -0.02183, 0.08058", \
            "-0.09376, -0.06593, 0.02581" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.05078, -0.1102, -0.1268", \
            "-0.1112, -0.162, -0.1702", \
            "-0.2077, -0.3215, -0.3328" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006484;
      rise_capacitance : 0.006555;
      rise_capacitance_range (0.005839, 0.007259);
      fall_capacitance : 0.006412;
      fall_capacitance_range (0.005703, 0.00712);
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.07032, 0.1457, 0.2708", \
            "0.1647, 0.2156, 0.3235", \
            "0.3303, 0.4023, 0.5102" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.06433, 0.04514, 0.09952", \
            "0.1464, 0.08969, 0.0732", \
            "0.2908, 0.1688, 0.1162" \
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
            "-0.04207, -0.1043, -0.1057", \
            "-0.1074, -0.1628, -0.1478", \
            "-0.2098, -0.337, -0.3029" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.02232, 0.002802, 0.04142", \
            "-0.0695, -0.03975, 0.00313", \
            "-0.1178, -0.08557, -0.01525" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.0398;
      rise_capacitance : 0.03995;
      rise_capacitance_range (0.0382, 0.04243);
      fall_capacitance : 0.03966;
      fall_capacitance_range (0.03693, 0.0424);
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
