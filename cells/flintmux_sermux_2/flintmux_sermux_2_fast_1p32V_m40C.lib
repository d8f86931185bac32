/* flintmux_sermux_2_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_sermux_2_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_sermux_2_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_sermux_2_fast_1p32V_m40C;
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
    area : 92.5344;
    cell_footprint : "sermux";
    cell_leakage_power : 1446;
    leakage_power () {
      value : 1887;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 1528;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 1512;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 1258;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 1815;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 1257;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 1381;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 927.3;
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
            "0.1099, 0.1174, 0.1378, 0.1854, 0.2909, 0.4668", \
            "0.1358, 0.1432, 0.1636, 0.2115, 0.3184, 0.4962", \
            "0.1771, 0.1846, 0.205, 0.2528, 0.3587, 0.5351", \
            "0.2392, 0.2469, 0.2674, 0.3152, 0.4208, 0.5963", \
            "0.2305, 0.2382, 0.259, 0.3067, 0.4126, 0.5877" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01595, 0.02192, 0.04488, 0.1113, 0.2646, 0.5209", \
            "0.01577, 0.02178, 0.04488, 0.1115, 0.2647, 0.5211", \
            "0.01599, 0.02199, 0.04492, 0.1114, 0.2649, 0.521", \
            "0.01678, 0.0227, 0.04533, 0.1116, 0.2651, 0.521", \
            "0.01765, 0.02349, 0.04579, 0.1117, 0.2651, 0.521" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1114, 0.1188, 0.1382, 0.1795, 0.2681, 0.4155", \
            "0.154, 0.1615, 0.181, 0.2226, 0.312, 0.4594", \
            "0.2372, 0.245, 0.2649, 0.3065, 0.3952, 0.541", \
            "0.4191, 0.4293, 0.4535, 0.4974, 0.5861, 0.7317", \
            "0.5354, 0.5472, 0.576, 0.6239, 0.7133, 0.8591" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01614, 0.02155, 0.04031, 0.09208, 0.213, 0.4163", \
            "0.01657, 0.02197, 0.04062, 0.09234, 0.2133, 0.4163", \
            "0.01887, 0.02405, 0.04197, 0.0928, 0.2133, 0.4164", \
            "0.03119, 0.03652, 0.0525, 0.09821, 0.215, 0.417", \
            "0.04229, 0.04818, 0.06477, 0.1064, 0.2185, 0.4182" \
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
            "0.1133, 0.1207, 0.1412, 0.1889, 0.2941, 0.4702", \
            "0.1558, 0.1633, 0.1839, 0.2316, 0.3374, 0.5139", \
            "0.2439, 0.2519, 0.2729, 0.3206, 0.426, 0.6008", \
            "0.446, 0.4569, 0.4829, 0.5317, 0.6364, 0.8103", \
            "0.5894, 0.6022, 0.6339, 0.6869, 0.7915, 0.9657" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01604, 0.02199, 0.04495, 0.1114, 0.2647, 0.5209", \
            "0.01659, 0.02253, 0.04522, 0.1115, 0.2648, 0.521", \
            "0.01907, 0.02481, 0.04651, 0.1119, 0.2649, 0.5209", \
            "0.03153, 0.03793, 0.05686, 0.1157, 0.2657, 0.5213", \
            "0.04293, 0.05025, 0.07057, 0.1233, 0.2681, 0.522" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1142, 0.1216, 0.1409, 0.1823, 0.2709, 0.4188", \
            "0.1451, 0.1525, 0.1719, 0.2134, 0.3028, 0.4516", \
            "0.2013, 0.2087, 0.2281, 0.2696, 0.3586, 0.5058", \
            "0.3548, 0.3623, 0.3818, 0.4233, 0.5119, 0.6591", \
            "0.521, 0.5286, 0.5482, 0.5898, 0.6785, 0.8249" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01604, 0.02144, 0.04025, 0.09205, 0.213, 0.4163", \
            "0.01598, 0.02142, 0.04024, 0.09205, 0.2133, 0.4165", \
            "0.01607, 0.02151, 0.04027, 0.09218, 0.2133, 0.4163", \
            "0.01673, 0.02212, 0.04079, 0.09235, 0.2131, 0.4166", \
            "0.01756, 0.02287, 0.04123, 0.09263, 0.2132, 0.4166" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05446, 0.05467, 0.05543, 0.05628, 0.05648, 0.0568", \
            "0.05355, 0.05377, 0.05452, 0.05537, 0.05639, 0.05602", \
            "0.06291, 0.06315, 0.06399, 0.06482, 0.06567, 0.06618", \
            "0.1208, 0.1208, 0.1218, 0.124, 0.1257, 0.1262", \
            "0.2111, 0.2105, 0.2106, 0.212, 0.2142, 0.2157" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0481, 0.04838, 0.04931, 0.05017, 0.05032, 0.05015", \
            "0.04739, 0.04766, 0.04859, 0.04943, 0.04992, 0.04984", \
            "0.05755, 0.05776, 0.05862, 0.05944, 0.05982, 0.06015", \
            "0.1174, 0.1172, 0.118, 0.1198, 0.1211, 0.1212", \
            "0.2079, 0.2072, 0.2072, 0.2084, 0.2102, 0.2115" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006484;
      rise_capacitance : 0.006559;
      rise_capacitance_range (0.005858, 0.00726);
      fall_capacitance : 0.006409;
      fall_capacitance_range (0.0057, 0.007117);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.05138, 0.03489, 0.09002", \
            "0.1395, 0.08884, 0.08165", \
            "0.2907, 0.1772, 0.1266" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.08869, 0.158, 0.2546", \
            "0.1777, 0.2245, 0.3231", \
            "0.3416, 0.3999, 0.4843" \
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
            "-0.0148, 0.01724, 0.09718", \
            "-0.06109, -0.02367, 0.07388", \
            "-0.1049, -0.06866, 0.01431" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.05236, -0.1108, -0.1234", \
            "-0.1155, -0.1647, -0.1708", \
            "-0.2194, -0.3264, -0.3322" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006486;
      rise_capacitance : 0.00656;
      rise_capacitance_range (0.005863, 0.007258);
      fall_capacitance : 0.006412;
      fall_capacitance_range (0.005703, 0.00712);
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.07026, 0.1497, 0.2691", \
            "0.1635, 0.2183, 0.3204", \
            "0.3337, 0.4023, 0.5059" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0649, 0.04604, 0.09863", \
            "0.1462, 0.09005, 0.0781", \
            "0.2903, 0.1699, 0.1176" \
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
            "-0.04265, -0.1037, -0.1046", \
            "-0.1102, -0.1614, -0.1479", \
            "-0.2095, -0.3329, -0.3047" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.02436, 0.002764, 0.03932", \
            "-0.0696, -0.04088, -0.00326", \
            "-0.1258, -0.08675, -0.02475" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.03972;
      rise_capacitance : 0.03967;
      rise_capacitance_range (0.03675, 0.0426);
      fall_capacitance : 0.03977;
      fall_capacitance_range (0.03697, 0.04256);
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
