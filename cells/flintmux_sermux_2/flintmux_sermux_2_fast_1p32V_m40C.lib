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
    area : 152.4096;
    cell_footprint : "sermux";
    cell_leakage_power : 3767;
    leakage_power () {
      value : 4407;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 3471;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 4191;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 3372;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 4307;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 3256;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 4033;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 3097;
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
            "0.1436, 0.1545, 0.1846, 0.252, 0.3989, 0.6429", \
            "0.1787, 0.1897, 0.2199, 0.2876, 0.436, 0.6796", \
            "0.2508, 0.2618, 0.292, 0.3597, 0.5077, 0.7508", \
            "0.4369, 0.4479, 0.4781, 0.5457, 0.6931, 0.9373", \
            "0.6026, 0.6138, 0.6442, 0.7117, 0.8588, 1.102" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02462, 0.03359, 0.06587, 0.1569, 0.3685, 0.7235", \
            "0.02471, 0.03371, 0.066, 0.157, 0.3689, 0.7238", \
            "0.0249, 0.03385, 0.06614, 0.157, 0.3689, 0.7237", \
            "0.0256, 0.03447, 0.06644, 0.1571, 0.3688, 0.7238", \
            "0.02678, 0.03548, 0.06703, 0.1572, 0.3686, 0.7237" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1425, 0.1522, 0.1764, 0.2227, 0.314, 0.4618", \
            "0.1779, 0.1876, 0.2118, 0.2585, 0.3512, 0.4979", \
            "0.2497, 0.2594, 0.2837, 0.3302, 0.4227, 0.5688", \
            "0.4323, 0.442, 0.4663, 0.5128, 0.6046, 0.7525", \
            "0.5929, 0.6024, 0.6265, 0.673, 0.7643, 0.9114" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02404, 0.03047, 0.0507, 0.1015, 0.2194, 0.4211", \
            "0.02405, 0.03051, 0.05076, 0.1018, 0.2199, 0.4214", \
            "0.02406, 0.03054, 0.05075, 0.1019, 0.2198, 0.4215", \
            "0.02403, 0.03052, 0.05096, 0.102, 0.2197, 0.4214", \
            "0.02379, 0.03027, 0.05061, 0.1019, 0.2202, 0.4217" \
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
            "0.1429, 0.1537, 0.1834, 0.2508, 0.3982, 0.6421", \
            "0.1765, 0.1872, 0.217, 0.2848, 0.434, 0.6799", \
            "0.244, 0.2548, 0.2845, 0.352, 0.5001, 0.745", \
            "0.3922, 0.403, 0.4327, 0.5002, 0.6476, 0.8918", \
            "0.4318, 0.4425, 0.4722, 0.5397, 0.6872, 0.9314" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02355, 0.03257, 0.06514, 0.1567, 0.3686, 0.7237", \
            "0.02361, 0.03262, 0.06515, 0.1567, 0.369, 0.7239", \
            "0.02358, 0.03258, 0.06524, 0.1568, 0.3689, 0.724", \
            "0.02364, 0.03266, 0.06524, 0.1568, 0.369, 0.7241", \
            "0.02363, 0.03264, 0.06529, 0.1568, 0.3689, 0.7241" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1465, 0.1562, 0.1805, 0.2267, 0.3177, 0.465", \
            "0.1799, 0.1897, 0.214, 0.2606, 0.3533, 0.502", \
            "0.2476, 0.2574, 0.2817, 0.3281, 0.4195, 0.5673", \
            "0.3975, 0.4073, 0.4318, 0.4782, 0.5694, 0.7168", \
            "0.4404, 0.4503, 0.4749, 0.5215, 0.6128, 0.7602" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02502, 0.0314, 0.05149, 0.1021, 0.22, 0.4217", \
            "0.02506, 0.03149, 0.05167, 0.1022, 0.2202, 0.4216", \
            "0.02522, 0.03161, 0.0517, 0.1023, 0.2204, 0.4217", \
            "0.02563, 0.03203, 0.05208, 0.1026, 0.2202, 0.4219", \
            "0.02654, 0.03282, 0.05251, 0.1029, 0.2205, 0.4219" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1827, 0.1828, 0.1835, 0.1846, 0.1853, 0.1847", \
            "0.1805, 0.1806, 0.1814, 0.1818, 0.184, 0.1861", \
            "0.2015, 0.2016, 0.2023, 0.2033, 0.2047, 0.2009", \
            "0.3601, 0.3602, 0.3608, 0.3616, 0.3631, 0.3632", \
            "0.5938, 0.5938, 0.5943, 0.5951, 0.5958, 0.597" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1872, 0.1872, 0.188, 0.1888, 0.1893, 0.1885", \
            "0.185, 0.185, 0.1858, 0.1861, 0.1884, 0.1904", \
            "0.2061, 0.206, 0.2067, 0.2076, 0.2081, 0.2052", \
            "0.3645, 0.3645, 0.3651, 0.3658, 0.3669, 0.3668", \
            "0.5981, 0.5979, 0.5985, 0.5992, 0.5997, 0.6" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006088;
      rise_capacitance : 0.006091;
      rise_capacitance_range (0.006088, 0.006093);
      fall_capacitance : 0.006084;
      fall_capacitance_range (0.006082, 0.006087);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.07788, -0.01585, -0.1674", \
            "0.1908, 0.09652, -0.05767", \
            "0.4036, 0.3053, 0.1469" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.04999, -0.05762, -0.2418", \
            "0.1576, 0.04756, -0.1381", \
            "0.3385, 0.2254, 0.03608" \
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
            "-0.03969, 0.04163, 0.1865", \
            "-0.1495, -0.06802, 0.07814", \
            "-0.3447, -0.2643, -0.1194" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.007571, 0.09233, 0.2678", \
            "-0.1091, -0.01101, 0.1655", \
            "-0.268, -0.1703, 0.00266" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006087;
      rise_capacitance : 0.006089;
      rise_capacitance_range (0.006086, 0.006093);
      fall_capacitance : 0.006085;
      fall_capacitance_range (0.006083, 0.006087);
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0562, -0.04624, -0.1931", \
            "0.1655, 0.06214, -0.08267", \
            "0.3788, 0.2738, 0.1248" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.06051, -0.02394, -0.1387", \
            "0.1681, 0.08116, -0.037", \
            "0.3493, 0.2546, 0.1318" \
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
            "-0.01066, 0.0798, 0.2204", \
            "-0.1179, -0.02755, 0.1119", \
            "-0.3113, -0.2236, -0.08572" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.03285, 0.04503, 0.1559", \
            "-0.1366, -0.05724, 0.05563", \
            "-0.2967, -0.2198, -0.1053" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.02731;
      rise_capacitance : 0.02731;
      rise_capacitance_range (0.02731, 0.02732);
      fall_capacitance : 0.0273;
      fall_capacitance_range (0.02729, 0.0273);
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
