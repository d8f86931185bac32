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
            "0.1436, 0.1545, 0.1847, 0.252, 0.3989, 0.6429", \
            "0.1768, 0.1878, 0.218, 0.2857, 0.4346, 0.6783", \
            "0.224, 0.235, 0.2652, 0.333, 0.4804, 0.7259", \
            "0.3172, 0.3282, 0.3584, 0.4262, 0.5737, 0.8179", \
            "0.3913, 0.4024, 0.4326, 0.5003, 0.6476, 0.8912" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02462, 0.03359, 0.06587, 0.1569, 0.3685, 0.7235", \
            "0.0247, 0.03367, 0.06598, 0.157, 0.3689, 0.7238", \
            "0.02478, 0.03375, 0.06607, 0.157, 0.3688, 0.7239", \
            "0.02516, 0.03407, 0.06629, 0.1571, 0.369, 0.7239", \
            "0.02546, 0.03436, 0.06639, 0.1571, 0.3689, 0.7239" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1425, 0.1522, 0.1764, 0.2228, 0.314, 0.4618", \
            "0.1759, 0.1856, 0.2099, 0.2566, 0.35, 0.4972", \
            "0.2232, 0.2329, 0.2572, 0.3038, 0.3953, 0.5454", \
            "0.3153, 0.325, 0.3493, 0.3959, 0.4876, 0.6352", \
            "0.3875, 0.3972, 0.4215, 0.4681, 0.5598, 0.7067" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02404, 0.03047, 0.0507, 0.1015, 0.2194, 0.4211", \
            "0.02405, 0.03051, 0.05072, 0.1018, 0.2199, 0.4214", \
            "0.02407, 0.03052, 0.05077, 0.1018, 0.2197, 0.4213", \
            "0.02411, 0.03058, 0.05087, 0.1018, 0.2199, 0.4214", \
            "0.02409, 0.03061, 0.05099, 0.102, 0.2196, 0.4215" \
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
            "0.175, 0.1858, 0.2156, 0.2833, 0.4317, 0.6791", \
            "0.2204, 0.2312, 0.2609, 0.3286, 0.4767, 0.723", \
            "0.2979, 0.3087, 0.3385, 0.406, 0.5541, 0.7991", \
            "0.3493, 0.36, 0.3898, 0.4573, 0.6051, 0.8501" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02355, 0.03257, 0.06514, 0.1567, 0.3686, 0.7237", \
            "0.02361, 0.03262, 0.06524, 0.1567, 0.3689, 0.724", \
            "0.02359, 0.03262, 0.06519, 0.1568, 0.3688, 0.7241", \
            "0.02363, 0.03264, 0.06522, 0.1567, 0.369, 0.7241", \
            "0.02365, 0.03263, 0.06527, 0.1568, 0.3689, 0.7239" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1465, 0.1562, 0.1805, 0.2267, 0.3177, 0.465", \
            "0.1784, 0.1882, 0.2126, 0.259, 0.351, 0.5012", \
            "0.2238, 0.2336, 0.258, 0.3045, 0.396, 0.5451", \
            "0.3019, 0.3117, 0.3362, 0.3826, 0.4743, 0.622", \
            "0.3542, 0.364, 0.3885, 0.435, 0.5263, 0.6745" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02502, 0.0314, 0.05149, 0.1021, 0.22, 0.4217", \
            "0.02507, 0.03148, 0.05157, 0.1024, 0.22, 0.4217", \
            "0.02516, 0.03156, 0.05169, 0.1024, 0.2202, 0.4219", \
            "0.02541, 0.03178, 0.05189, 0.1025, 0.2202, 0.4219", \
            "0.0256, 0.032, 0.05207, 0.1027, 0.2203, 0.4218" \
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
            "0.1805, 0.1806, 0.1813, 0.1818, 0.1842, 0.1861", \
            "0.1931, 0.1932, 0.1939, 0.1948, 0.1966, 0.1974", \
            "0.2651, 0.2652, 0.2658, 0.2668, 0.269, 0.2715", \
            "0.3682, 0.3683, 0.3689, 0.3697, 0.3708, 0.3722" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1872, 0.1872, 0.188, 0.1888, 0.1893, 0.1885", \
            "0.185, 0.185, 0.1858, 0.1861, 0.1886, 0.19", \
            "0.1976, 0.1976, 0.1983, 0.199, 0.2013, 0.2012", \
            "0.2696, 0.2696, 0.2702, 0.271, 0.2725, 0.2751", \
            "0.3726, 0.3725, 0.3732, 0.3738, 0.375, 0.3749" \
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
            "0.07788, 0.004939, -0.07095", \
            "0.1589, 0.08525, 0.00915", \
            "0.2611, 0.1862, 0.1087" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.04998, -0.03198, -0.1241", \
            "0.1293, 0.04624, -0.0475", \
            "0.2149, 0.1307, 0.03571" \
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
            "-0.03972, 0.0221, 0.09343", \
            "-0.1208, -0.05697, 0.01444", \
            "-0.2165, -0.1536, -0.08228" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.007573, 0.06621, 0.1543", \
            "-0.08394, -0.009568, 0.07845", \
            "-0.1617, -0.08826, -0.0002" \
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
            "0.0562, -0.02326, -0.09981", \
            "0.1348, 0.05571, -0.02203", \
            "0.2347, 0.1543, 0.07656" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.06052, -0.005474, -0.06517", \
            "0.1398, 0.07239, 0.01103", \
            "0.2265, 0.1564, 0.09394" \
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
            "-0.01067, 0.0586, 0.1315", \
            "-0.08794, -0.01645, 0.05295", \
            "-0.1822, -0.1144, -0.04239" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.03287, 0.02652, 0.08467", \
            "-0.1095, -0.04832, 0.00872", \
            "-0.1895, -0.1287, -0.07075" \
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
