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
  cell (flintmux_sermux_2) {
    area : 112.4928;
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
      max_capacitance : 0.3;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0805, 0.09078, 0.1185, 0.179, 0.3092", \
            "0.1118, 0.1221, 0.1498, 0.2105, 0.3415", \
            "0.1777, 0.1904, 0.2217, 0.2836, 0.4144", \
            "0.2949, 0.3128, 0.3582, 0.4307, 0.5618", \
            "0.3828, 0.4036, 0.459, 0.5477, 0.6854" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02289, 0.03111, 0.06006, 0.141, 0.3295", \
            "0.02337, 0.03161, 0.06058, 0.1412, 0.3298", \
            "0.0362, 0.04398, 0.06896, 0.1445, 0.3305", \
            "0.06799, 0.07809, 0.1052, 0.1661, 0.3378", \
            "0.09511, 0.1067, 0.1396, 0.1995, 0.3549" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.09063, 0.1004, 0.1248, 0.1713, 0.2617", \
            "0.1209, 0.1307, 0.1552, 0.202, 0.2938", \
            "0.1682, 0.1778, 0.202, 0.2479, 0.3384", \
            "0.244, 0.2539, 0.2786, 0.3255, 0.4169", \
            "0.2939, 0.3045, 0.3304, 0.3782, 0.4713" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02464, 0.0311, 0.05128, 0.102, 0.2198", \
            "0.02475, 0.03127, 0.05149, 0.1024, 0.2202", \
            "0.02455, 0.03097, 0.05082, 0.1007, 0.2188", \
            "0.027, 0.03329, 0.05294, 0.1029, 0.2202", \
            "0.03141, 0.03747, 0.05629, 0.1056, 0.2247" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.091, 0.1012, 0.1286, 0.1893, 0.3198", \
            "0.122, 0.1322, 0.1598, 0.2207, 0.3522", \
            "0.174, 0.1842, 0.2116, 0.2716, 0.4029", \
            "0.2637, 0.2745, 0.3027, 0.3634, 0.4945", \
            "0.3324, 0.3441, 0.3735, 0.435, 0.5674" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02294, 0.03112, 0.06004, 0.141, 0.3297", \
            "0.02313, 0.03133, 0.06028, 0.1411, 0.33", \
            "0.02351, 0.03163, 0.06004, 0.1402, 0.3295", \
            "0.02678, 0.03469, 0.06228, 0.1417, 0.3295", \
            "0.03124, 0.03905, 0.06541, 0.1441, 0.3324" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.08959, 0.09938, 0.1238, 0.17, 0.2602", \
            "0.1199, 0.1297, 0.1541, 0.2005, 0.2915", \
            "0.1864, 0.198, 0.2257, 0.2747, 0.3662", \
            "0.3039, 0.3197, 0.3588, 0.4196, 0.5158", \
            "0.3913, 0.4093, 0.4563, 0.5305, 0.6365" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02461, 0.03104, 0.05126, 0.1021, 0.2199", \
            "0.02473, 0.03129, 0.05156, 0.1024, 0.2203", \
            "0.03664, 0.04263, 0.06066, 0.1075, 0.2218", \
            "0.06678, 0.07453, 0.09468, 0.1345, 0.2364", \
            "0.09317, 0.1021, 0.1262, 0.1677, 0.2597" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.05473, 0.05497, 0.05565, 0.05625, 0.05747", \
            "0.05416, 0.05428, 0.05482, 0.0558, 0.05609", \
            "0.06833, 0.06794, 0.06796, 0.06854, 0.06881", \
            "0.1411, 0.1397, 0.1383, 0.1381, 0.1384", \
            "0.2447, 0.2427, 0.2406, 0.2391, 0.2388" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.06452, 0.06458, 0.06516, 0.06572, 0.06668", \
            "0.06391, 0.06384, 0.06446, 0.06526, 0.06565", \
            "0.07806, 0.0774, 0.07738, 0.07798, 0.0782", \
            "0.1506, 0.149, 0.1473, 0.147, 0.1473", \
            "0.2541, 0.2521, 0.2495, 0.2477, 0.2474" \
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
            "0.1306, 0.2126, 0.2966", \
            "0.2166, 0.2946, 0.3766", \
            "0.3206, 0.3946, 0.4726" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1086, 0.07061, 0.05861", \
            "0.1866, 0.1486, 0.1406", \
            "0.2776, 0.2276, 0.2166" \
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
            "-0.07499, -0.169, -0.213", \
            "-0.161, -0.247, -0.291", \
            "-0.252, -0.346, -0.386" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.0543, -0.0323, -0.002305", \
            "-0.1373, -0.1113, -0.0853", \
            "-0.2173, -0.1833, -0.1633" \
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
            "0.1138, 0.07978, 0.07378", \
            "0.1958, 0.1608, 0.1608", \
            "0.3038, 0.2608, 0.2608" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.119, 0.197, 0.273", \
            "0.197, 0.275, 0.349", \
            "0.291, 0.358, 0.427" \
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
            "-0.05818, -0.04818, -0.04018", \
            "-0.1462, -0.1312, -0.1292", \
            "-0.2422, -0.2252, -0.2312" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.07629, -0.1603, -0.1943", \
            "-0.1593, -0.2393, -0.2713", \
            "-0.2363, -0.3203, -0.3463" \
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
