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
            "0.3271, 0.3435, 0.389, 0.4946, 0.7273, 1.11", \
            "0.4612, 0.4776, 0.5232, 0.6288, 0.8609, 1.244", \
            "0.5652, 0.5816, 0.6272, 0.7327, 0.9649, 1.348" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03602, 0.04941, 0.09979, 0.2432, 0.5748, 1.13", \
            "0.03616, 0.04953, 0.09993, 0.2433, 0.5751, 1.129", \
            "0.03622, 0.04958, 0.09994, 0.2435, 0.5753, 1.129", \
            "0.03662, 0.04991, 0.1003, 0.2435, 0.5754, 1.13", \
            "0.03706, 0.05026, 0.1005, 0.2437, 0.5754, 1.13" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2172, 0.2319, 0.2685, 0.3379, 0.4745, 0.6956", \
            "0.2596, 0.2745, 0.311, 0.381, 0.5197, 0.7397", \
            "0.3281, 0.3429, 0.3795, 0.4494, 0.5873, 0.8074", \
            "0.4611, 0.4759, 0.5125, 0.5823, 0.7195, 0.9397", \
            "0.5629, 0.5777, 0.6143, 0.6841, 0.8215, 1.042" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03695, 0.04635, 0.07596, 0.1502, 0.3221, 0.6167", \
            "0.03702, 0.04645, 0.07615, 0.1503, 0.3225, 0.6165", \
            "0.03703, 0.04641, 0.07615, 0.1506, 0.3227, 0.6166", \
            "0.03702, 0.04644, 0.07611, 0.1504, 0.3227, 0.6167", \
            "0.03711, 0.04658, 0.07626, 0.1507, 0.3228, 0.6167" \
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
            "0.3238, 0.3397, 0.3847, 0.4902, 0.7239, 1.108", \
            "0.4491, 0.465, 0.5099, 0.6153, 0.848, 1.232", \
            "0.5361, 0.552, 0.5969, 0.7022, 0.9348, 1.319" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03432, 0.04785, 0.0988, 0.2431, 0.575, 1.13", \
            "0.03442, 0.04788, 0.09888, 0.2432, 0.5752, 1.13", \
            "0.03436, 0.04786, 0.09895, 0.2432, 0.5753, 1.13", \
            "0.03438, 0.04791, 0.09889, 0.2433, 0.5755, 1.13", \
            "0.03449, 0.04796, 0.09895, 0.2432, 0.5754, 1.13" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2239, 0.2389, 0.2754, 0.3446, 0.4809, 0.7019", \
            "0.263, 0.278, 0.3146, 0.3843, 0.5232, 0.7431", \
            "0.3323, 0.3473, 0.384, 0.4536, 0.5914, 0.8113", \
            "0.4581, 0.4731, 0.5098, 0.5794, 0.7162, 0.9362", \
            "0.5461, 0.5612, 0.5979, 0.6676, 0.8043, 1.024" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03836, 0.0477, 0.07712, 0.1511, 0.3229, 0.6173", \
            "0.03843, 0.04781, 0.07732, 0.1512, 0.3235, 0.6173", \
            "0.03853, 0.04785, 0.07738, 0.1516, 0.3235, 0.6173", \
            "0.03876, 0.04809, 0.07746, 0.1515, 0.3233, 0.6174", \
            "0.03901, 0.04833, 0.07774, 0.1517, 0.3235, 0.6174" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.149, 0.149, 0.1497, 0.1505, 0.1515, 0.15", \
            "0.145, 0.1452, 0.1458, 0.1475, 0.1459, 0.1458", \
            "0.1461, 0.1463, 0.1469, 0.1477, 0.1486, 0.1488", \
            "0.1663, 0.1666, 0.1672, 0.1679, 0.1678, 0.1685", \
            "0.1992, 0.1994, 0.2, 0.2007, 0.2008, 0.2012" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.152, 0.1526, 0.1534, 0.154, 0.1549, 0.1532", \
            "0.1485, 0.1488, 0.1495, 0.1509, 0.1496, 0.1493", \
            "0.1496, 0.1499, 0.1506, 0.1512, 0.1517, 0.1518", \
            "0.1699, 0.1701, 0.1708, 0.1714, 0.1714, 0.1718", \
            "0.2027, 0.2029, 0.2036, 0.2042, 0.2041, 0.2043" \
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
            "0.1258, 0.02218, -0.09001", \
            "0.2363, 0.1314, 0.01964", \
            "0.3811, 0.2783, 0.1651" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.08083, -0.03636, -0.167", \
            "0.1901, 0.07335, -0.06083", \
            "0.3298, 0.2114, 0.07539" \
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
            "-0.05901, 0.02908, 0.1308", \
            "-0.1683, -0.08055, 0.02143", \
            "-0.3099, -0.2221, -0.1201" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.008862, 0.09402, 0.2197", \
            "-0.1164, -0.01293, 0.1128", \
            "-0.2451, -0.1427, -0.01699" \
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
            "0.08849, -0.02325, -0.1477", \
            "0.196, 0.08433, -0.04022", \
            "0.342, 0.2275, 0.1015" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0937, -0.004995, -0.1044", \
            "0.2032, 0.1047, 0.00382", \
            "0.3424, 0.2427, 0.1404" \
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
            "-0.01171, 0.08717, 0.2055", \
            "-0.1184, -0.01861, 0.09751", \
            "-0.2555, -0.158, -0.04302" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.04852, 0.03975, 0.1352", \
            "-0.1563, -0.06637, 0.02792", \
            "-0.287, -0.1981, -0.1018" \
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
