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
    area : 146.9664;
    cell_footprint : "sermux";
    cell_leakage_power : 1945;
    leakage_power () {
      value : 2020;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 1777;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 2088;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 1862;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 2105;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 1846;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 2052;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 1809;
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
            "0.1963, 0.2081, 0.2404, 0.312, 0.4664, 0.7233", \
            "0.2301, 0.2419, 0.2742, 0.346, 0.5004, 0.7568", \
            "0.301, 0.3129, 0.3453, 0.4173, 0.5735, 0.8296", \
            "0.4427, 0.4546, 0.487, 0.5591, 0.715, 0.9721", \
            "0.5518, 0.5638, 0.5963, 0.6682, 0.8239, 1.081" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02871, 0.0377, 0.07097, 0.1657, 0.3865, 0.7573", \
            "0.02872, 0.03776, 0.07105, 0.1658, 0.3867, 0.7573", \
            "0.02883, 0.03787, 0.07112, 0.1657, 0.3868, 0.7575", \
            "0.0293, 0.03826, 0.07147, 0.166, 0.387, 0.7575", \
            "0.02977, 0.03869, 0.07171, 0.1661, 0.3869, 0.7577" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1966, 0.2079, 0.2362, 0.2895, 0.392, 0.5582", \
            "0.2305, 0.2418, 0.2702, 0.3237, 0.4266, 0.5917", \
            "0.3019, 0.3133, 0.3417, 0.3954, 0.5, 0.6655", \
            "0.4426, 0.4539, 0.4823, 0.5359, 0.6399, 0.8063", \
            "0.5492, 0.5605, 0.589, 0.6426, 0.7461, 0.9126" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02925, 0.03644, 0.05901, 0.1149, 0.2434, 0.4636", \
            "0.02927, 0.03649, 0.05914, 0.1151, 0.2438, 0.4638", \
            "0.02928, 0.03647, 0.05912, 0.1152, 0.2439, 0.4636", \
            "0.02934, 0.03653, 0.05909, 0.1153, 0.2438, 0.4635", \
            "0.0294, 0.03659, 0.05932, 0.1154, 0.2438, 0.4636" \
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
            "0.1969, 0.2083, 0.2399, 0.3109, 0.4652, 0.7218", \
            "0.2295, 0.2409, 0.2726, 0.344, 0.4992, 0.7552", \
            "0.3, 0.3114, 0.343, 0.4145, 0.5706, 0.8272", \
            "0.4284, 0.4399, 0.4715, 0.5429, 0.6987, 0.9559", \
            "0.5179, 0.5293, 0.5609, 0.6323, 0.788, 1.045" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02664, 0.03575, 0.06953, 0.165, 0.3862, 0.7573", \
            "0.02669, 0.03581, 0.06955, 0.1651, 0.3865, 0.7573", \
            "0.02662, 0.03577, 0.06964, 0.1651, 0.3864, 0.7574", \
            "0.02669, 0.03581, 0.06963, 0.165, 0.3867, 0.7574", \
            "0.02674, 0.03582, 0.06968, 0.1651, 0.3867, 0.7574" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.205, 0.2164, 0.245, 0.2982, 0.4006, 0.5664", \
            "0.2375, 0.249, 0.2776, 0.3312, 0.4346, 0.5993", \
            "0.3077, 0.3192, 0.3478, 0.4015, 0.5059, 0.672", \
            "0.4367, 0.4482, 0.4769, 0.5306, 0.6343, 0.8002", \
            "0.5273, 0.5389, 0.5676, 0.6214, 0.7249, 0.8909" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03026, 0.03735, 0.05963, 0.1152, 0.2435, 0.4636", \
            "0.03028, 0.03739, 0.05977, 0.1155, 0.244, 0.4639", \
            "0.03036, 0.03747, 0.05981, 0.1155, 0.2439, 0.4638", \
            "0.03062, 0.03773, 0.06002, 0.1155, 0.2437, 0.4636", \
            "0.03088, 0.03799, 0.06024, 0.1158, 0.2441, 0.4639" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1434, 0.1438, 0.1442, 0.1447, 0.146, 0.1434", \
            "0.1406, 0.1407, 0.1409, 0.1416, 0.1382, 0.1403", \
            "0.1415, 0.1417, 0.1421, 0.1427, 0.1431, 0.146", \
            "0.1623, 0.1624, 0.1628, 0.1634, 0.1641, 0.164", \
            "0.1968, 0.1969, 0.1973, 0.1979, 0.1986, 0.1982" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1462, 0.1469, 0.1474, 0.1478, 0.1489, 0.1467", \
            "0.1435, 0.1437, 0.1441, 0.1446, 0.1415, 0.1429", \
            "0.1446, 0.1447, 0.1453, 0.1459, 0.1464, 0.1488", \
            "0.1653, 0.1654, 0.166, 0.1665, 0.1671, 0.1672", \
            "0.1997, 0.1999, 0.2004, 0.2009, 0.2016, 0.2011" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005887;
      rise_capacitance : 0.005886;
      rise_capacitance_range (0.005886, 0.005887);
      fall_capacitance : 0.005887;
      fall_capacitance_range (0.005887, 0.005887);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1214, 0.02024, -0.09669", \
            "0.2334, 0.1323, 0.01409", \
            "0.388, 0.2868, 0.1675" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.08191, -0.0297, -0.1727", \
            "0.1941, 0.08078, -0.06222", \
            "0.3375, 0.2229, 0.0784" \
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
            "-0.05696, 0.02916, 0.1359", \
            "-0.1705, -0.08335, 0.02542", \
            "-0.3205, -0.2334, -0.1258" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.01318, 0.08689, 0.2206", \
            "-0.1218, -0.02282, 0.1109", \
            "-0.2579, -0.1565, -0.02395" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005886;
      rise_capacitance : 0.005886;
      rise_capacitance_range (0.005886, 0.005886);
      fall_capacitance : 0.005886;
      fall_capacitance_range (0.005886, 0.005887);
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.08588, -0.02141, -0.1507", \
            "0.1961, 0.08727, -0.04002", \
            "0.348, 0.238, 0.1092" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.09111, -0.004325, -0.1063", \
            "0.2023, 0.1052, 0.003207", \
            "0.3454, 0.2471, 0.1435" \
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
            "-0.01268, 0.08351, 0.2021", \
            "-0.1213, -0.02613, 0.09242", \
            "-0.2671, -0.1719, -0.0546" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.0481, 0.0399, 0.1361", \
            "-0.1578, -0.06983, 0.02836", \
            "-0.2941, -0.2041, -0.1072" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.02607;
      rise_capacitance : 0.02607;
      rise_capacitance_range (0.02607, 0.02607);
      fall_capacitance : 0.02607;
      fall_capacitance_range (0.02607, 0.02607);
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
