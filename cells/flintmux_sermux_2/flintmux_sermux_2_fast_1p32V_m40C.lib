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
            "0.1398, 0.1508, 0.1809, 0.2483, 0.3946, 0.6386", \
            "0.1694, 0.1804, 0.2106, 0.2783, 0.4252, 0.6693", \
            "0.2199, 0.2309, 0.2611, 0.3289, 0.4767, 0.7211", \
            "0.3186, 0.3297, 0.3599, 0.4276, 0.575, 0.8193", \
            "0.3969, 0.408, 0.4382, 0.5059, 0.6534, 0.8969" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02463, 0.03358, 0.06587, 0.1569, 0.3685, 0.7235", \
            "0.02467, 0.03364, 0.06594, 0.157, 0.3687, 0.7236", \
            "0.02478, 0.03374, 0.066, 0.1571, 0.3689, 0.7237", \
            "0.02516, 0.0341, 0.06626, 0.1571, 0.3688, 0.7239", \
            "0.02551, 0.03442, 0.06634, 0.1571, 0.3688, 0.7238" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1387, 0.1484, 0.1726, 0.2189, 0.3096, 0.4573", \
            "0.1685, 0.1782, 0.2025, 0.2492, 0.3401, 0.4879", \
            "0.2191, 0.2288, 0.2531, 0.2998, 0.3917, 0.5397", \
            "0.3168, 0.3265, 0.3508, 0.3974, 0.489, 0.6366", \
            "0.393, 0.4027, 0.427, 0.4736, 0.5655, 0.7124" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02405, 0.03046, 0.05071, 0.1015, 0.2195, 0.4211", \
            "0.02406, 0.03052, 0.05084, 0.1018, 0.2196, 0.4214", \
            "0.02407, 0.03053, 0.05076, 0.1018, 0.2199, 0.4213", \
            "0.02413, 0.03052, 0.05078, 0.1018, 0.2196, 0.4214", \
            "0.02412, 0.03056, 0.05094, 0.102, 0.2197, 0.4215" \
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
            "0.1402, 0.1509, 0.1806, 0.2479, 0.3946, 0.6387", \
            "0.1691, 0.1798, 0.2096, 0.2773, 0.4248, 0.6687", \
            "0.2163, 0.227, 0.2568, 0.3243, 0.4732, 0.7184", \
            "0.2968, 0.3075, 0.3373, 0.4049, 0.5529, 0.7977", \
            "0.35, 0.3607, 0.3905, 0.458, 0.6057, 0.8501" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02356, 0.03254, 0.06514, 0.1566, 0.3686, 0.7237", \
            "0.02355, 0.03261, 0.06519, 0.1568, 0.369, 0.7239", \
            "0.02361, 0.0326, 0.06515, 0.1567, 0.3689, 0.7239", \
            "0.02357, 0.03264, 0.06524, 0.1568, 0.3689, 0.7239", \
            "0.02364, 0.03263, 0.06521, 0.1568, 0.369, 0.7241" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1437, 0.1535, 0.1777, 0.2238, 0.3142, 0.4615", \
            "0.1724, 0.1822, 0.2066, 0.253, 0.3436, 0.4915", \
            "0.2196, 0.2294, 0.2538, 0.3, 0.3923, 0.5408", \
            "0.3006, 0.3105, 0.3349, 0.3814, 0.4728, 0.6211", \
            "0.3548, 0.3647, 0.3891, 0.4356, 0.527, 0.6747" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02501, 0.03139, 0.05149, 0.1022, 0.2199, 0.4215", \
            "0.02503, 0.03144, 0.05161, 0.1024, 0.2203, 0.4216", \
            "0.02512, 0.03152, 0.05167, 0.1024, 0.2204, 0.4218", \
            "0.02537, 0.03177, 0.05186, 0.1026, 0.2204, 0.4217", \
            "0.02561, 0.032, 0.05208, 0.1026, 0.2202, 0.4219" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1826, 0.1827, 0.1834, 0.1842, 0.1852, 0.1843", \
            "0.1806, 0.1807, 0.1812, 0.1821, 0.1798, 0.1865", \
            "0.1932, 0.1934, 0.1941, 0.1948, 0.1964, 0.1953", \
            "0.2688, 0.2689, 0.2695, 0.2704, 0.2703, 0.2751", \
            "0.379, 0.3791, 0.3797, 0.3806, 0.3806, 0.3812" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1871, 0.1871, 0.1878, 0.1884, 0.1889, 0.1881", \
            "0.1851, 0.1851, 0.1857, 0.1865, 0.1834, 0.19", \
            "0.1978, 0.1978, 0.1986, 0.1989, 0.2001, 0.1985", \
            "0.2734, 0.2733, 0.2739, 0.2746, 0.2742, 0.2783", \
            "0.3835, 0.3834, 0.384, 0.3847, 0.3843, 0.385" \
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
            "0.07754, 0.00358, -0.07684", \
            "0.163, 0.08904, 0.007302", \
            "0.2705, 0.195, 0.1123" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.05392, -0.03121, -0.1301", \
            "0.135, 0.04983, -0.05016", \
            "0.2234, 0.1372, 0.03722" \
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
            "-0.03723, 0.0255, 0.09915", \
            "-0.1217, -0.059, 0.01465", \
            "-0.2231, -0.1604, -0.08672" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.009442, 0.06719, 0.1595", \
            "-0.08639, -0.01249, 0.08084", \
            "-0.1678, -0.09386, -0.0005391" \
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
            "0.0542, -0.02398, -0.1044", \
            "0.1374, 0.05921, -0.01918", \
            "0.2422, 0.164, 0.08402" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.05856, -0.007287, -0.06932", \
            "0.1406, 0.07334, 0.0113", \
            "0.2306, 0.1615, 0.0977" \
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
            "-0.01058, 0.06142, 0.1334", \
            "-0.09226, -0.02162, 0.05161", \
            "-0.1927, -0.1232, -0.04801" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.03236, 0.02893, 0.08679", \
            "-0.1126, -0.05135, 0.008881", \
            "-0.1955, -0.1322, -0.07321" \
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
