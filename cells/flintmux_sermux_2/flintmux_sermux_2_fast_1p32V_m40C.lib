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
    area : 112.4928;
    cell_footprint : "sermux";
    cell_leakage_power : 1874;
    leakage_power () {
      value : 2358;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 1673;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 2157;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 1771;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 2258;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 1368;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 1998;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 1407;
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
            "0.0805, 0.09078, 0.1185, 0.179, 0.3092, 0.5242", \
            "0.1118, 0.1221, 0.1498, 0.2105, 0.3415, 0.5576", \
            "0.1777, 0.1904, 0.2217, 0.2836, 0.4144, 0.6311", \
            "0.2949, 0.3128, 0.3582, 0.4307, 0.5618, 0.7778", \
            "0.3828, 0.4036, 0.459, 0.5477, 0.6854, 0.9018" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02289, 0.03111, 0.06006, 0.141, 0.3295, 0.6462", \
            "0.02337, 0.03161, 0.06058, 0.1412, 0.3298, 0.6463", \
            "0.0362, 0.04398, 0.06896, 0.1445, 0.3305, 0.6465", \
            "0.06799, 0.07809, 0.1052, 0.1661, 0.3378, 0.6501", \
            "0.09511, 0.1067, 0.1396, 0.1995, 0.3549, 0.6573" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.09063, 0.1004, 0.1248, 0.1713, 0.2617, 0.4068", \
            "0.1209, 0.1307, 0.1552, 0.202, 0.2938, 0.4409", \
            "0.1682, 0.1778, 0.202, 0.2479, 0.3384, 0.4861", \
            "0.244, 0.2539, 0.2786, 0.3255, 0.4169, 0.5642", \
            "0.2939, 0.3045, 0.3304, 0.3782, 0.4713, 0.6217" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02464, 0.0311, 0.05128, 0.102, 0.2198, 0.4216", \
            "0.02475, 0.03127, 0.05149, 0.1024, 0.2202, 0.4218", \
            "0.02455, 0.03097, 0.05082, 0.1007, 0.2188, 0.4216", \
            "0.027, 0.03329, 0.05294, 0.1029, 0.2202, 0.4204", \
            "0.03141, 0.03747, 0.05629, 0.1056, 0.2247, 0.4274" \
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
            "0.091, 0.1012, 0.1286, 0.1893, 0.3198, 0.5355", \
            "0.122, 0.1322, 0.1598, 0.2207, 0.3522, 0.5697", \
            "0.174, 0.1842, 0.2116, 0.2716, 0.4029, 0.6204", \
            "0.2637, 0.2745, 0.3027, 0.3634, 0.4945, 0.7111", \
            "0.3324, 0.3441, 0.3735, 0.435, 0.5674, 0.7856" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02294, 0.03112, 0.06004, 0.141, 0.3297, 0.6464", \
            "0.02313, 0.03133, 0.06028, 0.1411, 0.33, 0.6466", \
            "0.02351, 0.03163, 0.06004, 0.1402, 0.3295, 0.6466", \
            "0.02678, 0.03469, 0.06228, 0.1417, 0.3295, 0.645", \
            "0.03124, 0.03905, 0.06541, 0.1441, 0.3324, 0.648" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.08959, 0.09938, 0.1238, 0.17, 0.2602, 0.4058", \
            "0.1199, 0.1297, 0.1541, 0.2005, 0.2915, 0.4383", \
            "0.1864, 0.198, 0.2257, 0.2747, 0.3662, 0.5131", \
            "0.3039, 0.3197, 0.3588, 0.4196, 0.5158, 0.6631", \
            "0.3913, 0.4093, 0.4563, 0.5305, 0.6365, 0.7861" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02461, 0.03104, 0.05126, 0.1021, 0.2199, 0.4216", \
            "0.02473, 0.03129, 0.05156, 0.1024, 0.2203, 0.4218", \
            "0.03664, 0.04263, 0.06066, 0.1075, 0.2218, 0.422", \
            "0.06678, 0.07453, 0.09468, 0.1345, 0.2364, 0.43", \
            "0.09317, 0.1021, 0.1262, 0.1677, 0.2597, 0.4419" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05481, 0.05487, 0.05556, 0.05615, 0.05644, 0.05562", \
            "0.05418, 0.05425, 0.05481, 0.05598, 0.05634, 0.05644", \
            "0.06832, 0.06794, 0.06798, 0.06856, 0.06888, 0.07049", \
            "0.1411, 0.1397, 0.1384, 0.1381, 0.1384, 0.1385", \
            "0.2447, 0.2427, 0.2399, 0.2387, 0.2385, 0.2387" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.06454, 0.06446, 0.06511, 0.0656, 0.06555, 0.06466", \
            "0.06393, 0.06382, 0.06441, 0.06549, 0.06557, 0.06522", \
            "0.07805, 0.07741, 0.0774, 0.078, 0.07825, 0.07953", \
            "0.1506, 0.1491, 0.1473, 0.147, 0.1473, 0.1475", \
            "0.2541, 0.2521, 0.2489, 0.2474, 0.2472, 0.2473" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006088;
      rise_capacitance : 0.006088;
      rise_capacitance_range (0.006088, 0.006088);
      fall_capacitance : 0.006088;
      fall_capacitance_range (0.006088, 0.006089);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1311, 0.213, 0.2969", \
            "0.2157, 0.295, 0.3771", \
            "0.3206, 0.3944, 0.4728" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1052, 0.07144, 0.05948", \
            "0.1853, 0.1481, 0.1394", \
            "0.2747, 0.2283, 0.2182" \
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
            "-0.07435, -0.1685, -0.2124", \
            "-0.1571, -0.2501, -0.2928", \
            "-0.2517, -0.3466, -0.3865" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.05482, -0.03362, -0.004095", \
            "-0.1367, -0.111, -0.08488", \
            "-0.2174, -0.1824, -0.1638" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006087;
      rise_capacitance : 0.006087;
      rise_capacitance_range (0.006087, 0.006087);
      fall_capacitance : 0.006087;
      fall_capacitance_range (0.006087, 0.006087);
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1109, 0.07999, 0.07332", \
            "0.1956, 0.1618, 0.1614", \
            "0.3025, 0.2608, 0.2604" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1147, 0.196, 0.2733", \
            "0.1972, 0.2754, 0.3497", \
            "0.287, 0.358, 0.4279" \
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
            "-0.05744, -0.04877, -0.03988", \
            "-0.1431, -0.1316, -0.1297", \
            "-0.2423, -0.2262, -0.2304" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.07623, -0.1609, -0.194", \
            "-0.1564, -0.2389, -0.27", \
            "-0.2362, -0.3204, -0.3468" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.07544;
      rise_capacitance : 0.07539;
      rise_capacitance_range (0.07254, 0.07824);
      fall_capacitance : 0.07548;
      fall_capacitance_range (0.07274, 0.0782);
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
