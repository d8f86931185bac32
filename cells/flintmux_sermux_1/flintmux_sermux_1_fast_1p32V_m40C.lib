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
    area : 146.9664;
    cell_footprint : "sermux";
    cell_leakage_power : 3674;
    leakage_power () {
      value : 4262;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 3326;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 4150;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 3226;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 4162;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 3215;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 3992;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 3056;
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
            "0.1291, 0.137, 0.1585, 0.2048, 0.3031, 0.4663", \
            "0.1586, 0.1666, 0.1882, 0.2346, 0.3337, 0.4978", \
            "0.209, 0.217, 0.2386, 0.2852, 0.3843, 0.5497", \
            "0.3076, 0.3156, 0.3373, 0.3838, 0.4828, 0.6464", \
            "0.3857, 0.3938, 0.4155, 0.462, 0.5609, 0.725" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01967, 0.02574, 0.0472, 0.1072, 0.2481, 0.4855", \
            "0.0197, 0.02579, 0.04729, 0.1074, 0.2484, 0.4858", \
            "0.01978, 0.0259, 0.04736, 0.1074, 0.2484, 0.4856", \
            "0.02023, 0.02627, 0.04767, 0.1075, 0.2485, 0.4856", \
            "0.02065, 0.02666, 0.04781, 0.1076, 0.2484, 0.4859" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1287, 0.1361, 0.1549, 0.1904, 0.259, 0.3698", \
            "0.1585, 0.1659, 0.1847, 0.2204, 0.2897, 0.4008", \
            "0.2091, 0.2165, 0.2353, 0.271, 0.3403, 0.453", \
            "0.3065, 0.3139, 0.3327, 0.3684, 0.4376, 0.5488", \
            "0.3825, 0.3898, 0.4086, 0.4444, 0.5136, 0.6248" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01909, 0.02397, 0.03937, 0.07768, 0.1657, 0.3166", \
            "0.01908, 0.02396, 0.03939, 0.07778, 0.1661, 0.3168", \
            "0.01909, 0.02396, 0.03941, 0.07783, 0.1658, 0.3171", \
            "0.01914, 0.02407, 0.03945, 0.07791, 0.1659, 0.3171", \
            "0.01907, 0.02399, 0.03953, 0.07803, 0.166, 0.317" \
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
            "0.1298, 0.1375, 0.1585, 0.2043, 0.3025, 0.4657", \
            "0.1586, 0.1663, 0.1875, 0.2335, 0.3328, 0.4961", \
            "0.2058, 0.2135, 0.2346, 0.2807, 0.3801, 0.5464", \
            "0.2861, 0.2939, 0.3149, 0.3609, 0.4601, 0.6251", \
            "0.3392, 0.3469, 0.368, 0.414, 0.5129, 0.6773" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01831, 0.02443, 0.04615, 0.1067, 0.248, 0.4855", \
            "0.0183, 0.02448, 0.04616, 0.1067, 0.2481, 0.4856", \
            "0.01834, 0.02445, 0.04618, 0.1067, 0.2482, 0.4856", \
            "0.01834, 0.02449, 0.04619, 0.1067, 0.2482, 0.4858", \
            "0.0183, 0.02449, 0.04622, 0.1068, 0.2481, 0.4856" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1336, 0.141, 0.1599, 0.1955, 0.2639, 0.3747", \
            "0.1623, 0.1698, 0.1888, 0.2245, 0.2937, 0.4049", \
            "0.2094, 0.2169, 0.2359, 0.2717, 0.3413, 0.4546", \
            "0.2904, 0.2979, 0.3169, 0.3528, 0.422, 0.5344", \
            "0.3446, 0.3521, 0.3712, 0.4071, 0.4762, 0.5881" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01983, 0.02464, 0.03983, 0.07787, 0.1658, 0.3167", \
            "0.01984, 0.0247, 0.03989, 0.07808, 0.166, 0.317", \
            "0.0199, 0.02477, 0.03998, 0.0781, 0.1659, 0.3172", \
            "0.02015, 0.02503, 0.04022, 0.07828, 0.166, 0.3171", \
            "0.02045, 0.02529, 0.04045, 0.07836, 0.1663, 0.3172" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1766, 0.1766, 0.1771, 0.1777, 0.1782, 0.1778", \
            "0.1746, 0.1747, 0.175, 0.1756, 0.1768, 0.18", \
            "0.1872, 0.1873, 0.1878, 0.1884, 0.1892, 0.1887", \
            "0.2629, 0.263, 0.2634, 0.2641, 0.265, 0.266", \
            "0.3732, 0.3733, 0.3736, 0.3743, 0.3748, 0.3761" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1803, 0.1804, 0.1809, 0.1815, 0.1819, 0.1813", \
            "0.1783, 0.1784, 0.1789, 0.1795, 0.1805, 0.1833", \
            "0.1911, 0.1911, 0.1917, 0.1922, 0.1929, 0.1917", \
            "0.2666, 0.2667, 0.2672, 0.2678, 0.2686, 0.2693", \
            "0.3768, 0.3769, 0.3773, 0.378, 0.3785, 0.3788" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006093;
      rise_capacitance : 0.006092;
      rise_capacitance_range (0.006092, 0.006092);
      fall_capacitance : 0.006093;
      fall_capacitance_range (0.006093, 0.006093);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.07565, 0.00262, -0.07825", \
            "0.1614, 0.0884, 0.006178", \
            "0.2687, 0.1942, 0.112" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.05239, -0.03098, -0.1289", \
            "0.1343, 0.05096, -0.04878", \
            "0.2242, 0.1389, 0.03761" \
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
            "-0.03873, 0.02403, 0.09912", \
            "-0.1224, -0.06092, 0.01617", \
            "-0.2244, -0.1629, -0.08702" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.0106, 0.06334, 0.1581", \
            "-0.09078, -0.01413, 0.07889", \
            "-0.1715, -0.0978, -0.002789" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006092;
      rise_capacitance : 0.006092;
      rise_capacitance_range (0.006092, 0.006092);
      fall_capacitance : 0.006092;
      fall_capacitance_range (0.006092, 0.006092);
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.05416, -0.0246, -0.1041", \
            "0.1371, 0.05833, -0.02113", \
            "0.2436, 0.1634, 0.08229" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.05791, -0.008618, -0.06989", \
            "0.1407, 0.0727, 0.009987", \
            "0.2287, 0.1595, 0.09544" \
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
            "-0.01183, 0.05855, 0.1334", \
            "-0.09371, -0.02334, 0.05036", \
            "-0.1952, -0.1263, -0.05032" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.03141, 0.0283, 0.08732", \
            "-0.1137, -0.05177, 0.009254", \
            "-0.1961, -0.1342, -0.07427" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.0273;
      rise_capacitance : 0.0273;
      rise_capacitance_range (0.0273, 0.0273);
      fall_capacitance : 0.0273;
      fall_capacitance_range (0.0273, 0.0273);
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
