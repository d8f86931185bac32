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
            "0.2121, 0.2285, 0.2738, 0.3787, 0.6096, 0.9928", \
            "0.246, 0.2623, 0.3078, 0.4129, 0.6436, 1.026", \
            "0.3171, 0.3334, 0.379, 0.4846, 0.7166, 1.1", \
            "0.4589, 0.4753, 0.5209, 0.6264, 0.857, 1.242", \
            "0.5682, 0.5846, 0.6302, 0.7357, 0.968, 1.351" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03603, 0.0494, 0.09979, 0.2433, 0.5748, 1.129", \
            "0.0361, 0.04947, 0.09993, 0.2434, 0.5752, 1.129", \
            "0.03618, 0.04957, 0.1, 0.2435, 0.5751, 1.129", \
            "0.03658, 0.04994, 0.1002, 0.2435, 0.5751, 1.129", \
            "0.037, 0.05032, 0.1004, 0.2437, 0.5754, 1.129" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2127, 0.2274, 0.2639, 0.3332, 0.4694, 0.6897", \
            "0.2465, 0.2614, 0.2979, 0.3676, 0.5032, 0.7224", \
            "0.318, 0.3329, 0.3695, 0.4395, 0.5771, 0.7972", \
            "0.4589, 0.4738, 0.5103, 0.5802, 0.7153, 0.9381", \
            "0.5659, 0.5808, 0.6174, 0.6872, 0.8246, 1.044" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03695, 0.04635, 0.07596, 0.1502, 0.3222, 0.6167", \
            "0.03698, 0.04643, 0.07603, 0.1505, 0.3223, 0.6165", \
            "0.03703, 0.04639, 0.07602, 0.1506, 0.3227, 0.6166", \
            "0.03702, 0.04647, 0.07604, 0.1503, 0.3224, 0.6165", \
            "0.03714, 0.04651, 0.07613, 0.1506, 0.3228, 0.6167" \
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
            "0.2124, 0.2282, 0.273, 0.3779, 0.609, 0.9963", \
            "0.2449, 0.2609, 0.3058, 0.4111, 0.6425, 1.026", \
            "0.3154, 0.3313, 0.3763, 0.4819, 0.7149, 1.099", \
            "0.4441, 0.46, 0.5049, 0.6103, 0.8433, 1.227", \
            "0.5337, 0.5496, 0.5945, 0.6998, 0.9323, 1.316" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03433, 0.04785, 0.09882, 0.2431, 0.575, 1.13", \
            "0.03434, 0.04786, 0.09892, 0.2433, 0.5754, 1.13", \
            "0.03443, 0.04785, 0.09883, 0.2433, 0.5752, 1.13", \
            "0.0344, 0.04792, 0.09897, 0.2431, 0.5755, 1.13", \
            "0.03439, 0.04797, 0.09898, 0.2433, 0.5754, 1.13" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2212, 0.2361, 0.2726, 0.3416, 0.477, 0.7002", \
            "0.2537, 0.2687, 0.3053, 0.3747, 0.5103, 0.7302", \
            "0.3239, 0.3389, 0.3756, 0.4454, 0.5831, 0.8031", \
            "0.453, 0.468, 0.5047, 0.5743, 0.7114, 0.9313", \
            "0.5437, 0.5587, 0.5955, 0.6651, 0.8017, 1.022" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03837, 0.04771, 0.07709, 0.1511, 0.3229, 0.6173", \
            "0.03839, 0.04775, 0.07718, 0.1514, 0.3233, 0.6172", \
            "0.03849, 0.04783, 0.07729, 0.1513, 0.3234, 0.6174", \
            "0.03874, 0.04808, 0.07754, 0.1516, 0.3232, 0.6173", \
            "0.03899, 0.04833, 0.07776, 0.1514, 0.3234, 0.6173" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1479, 0.1487, 0.1494, 0.15, 0.1505, 0.1498", \
            "0.1453, 0.1455, 0.1461, 0.146, 0.1454, 0.1461", \
            "0.1463, 0.1465, 0.1472, 0.1486, 0.1512, 0.1513", \
            "0.167, 0.1672, 0.1679, 0.1686, 0.1685, 0.1685", \
            "0.2015, 0.2017, 0.2023, 0.2031, 0.2037, 0.2041" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1507, 0.1522, 0.1531, 0.1535, 0.1538, 0.1523", \
            "0.1488, 0.1491, 0.1497, 0.1495, 0.1485, 0.1488", \
            "0.1499, 0.1501, 0.1508, 0.1521, 0.1543, 0.1543", \
            "0.1706, 0.1708, 0.1715, 0.172, 0.1713, 0.1717", \
            "0.205, 0.2052, 0.2059, 0.2064, 0.2071, 0.207" \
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
            "0.1252, 0.02233, -0.09501", \
            "0.2354, 0.1352, 0.01625", \
            "0.3913, 0.2894, 0.1694" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.08036, -0.03049, -0.1717", \
            "0.1927, 0.08005, -0.06255", \
            "0.3359, 0.222, 0.07795" \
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
            "-0.05778, 0.03022, 0.1367", \
            "-0.1693, -0.08274, 0.02575", \
            "-0.3199, -0.2313, -0.1244" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.0111, 0.09024, 0.2245", \
            "-0.1196, -0.01935, 0.1138", \
            "-0.2527, -0.1524, -0.01926" \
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
            "0.08709, -0.02132, -0.149", \
            "0.1974, 0.08895, -0.03975", \
            "0.3482, 0.2398, 0.1101" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.09315, -0.004389, -0.1062", \
            "0.205, 0.1065, 0.003584", \
            "0.3469, 0.2484, 0.1442" \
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
            "-0.01008, 0.08578, 0.2046", \
            "-0.1187, -0.0228, 0.09596", \
            "-0.2637, -0.1693, -0.05172" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.04667, 0.04133, 0.1372", \
            "-0.1576, -0.06859, 0.02929", \
            "-0.2935, -0.2025, -0.1059" \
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
