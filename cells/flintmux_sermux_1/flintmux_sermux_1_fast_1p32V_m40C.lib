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
            "0.1328, 0.1407, 0.1622, 0.2085, 0.3071, 0.4707", \
            "0.1659, 0.1739, 0.1955, 0.242, 0.3411, 0.5068", \
            "0.2131, 0.2211, 0.2427, 0.2892, 0.3885, 0.5543", \
            "0.3061, 0.3141, 0.3358, 0.3823, 0.4814, 0.6459", \
            "0.3801, 0.3882, 0.4099, 0.4563, 0.5554, 0.7194" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0197, 0.02577, 0.04721, 0.1072, 0.248, 0.4855", \
            "0.0197, 0.02584, 0.04725, 0.1074, 0.2484, 0.4859", \
            "0.01983, 0.02595, 0.0474, 0.1074, 0.2484, 0.4859", \
            "0.02023, 0.02632, 0.04767, 0.1075, 0.2484, 0.4858", \
            "0.02064, 0.02663, 0.0478, 0.1075, 0.2483, 0.4859" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1325, 0.1399, 0.1586, 0.1942, 0.2631, 0.3745", \
            "0.1659, 0.1733, 0.1921, 0.2278, 0.2973, 0.4103", \
            "0.2131, 0.2205, 0.2393, 0.275, 0.3445, 0.4584", \
            "0.305, 0.3123, 0.3312, 0.3669, 0.4361, 0.548", \
            "0.377, 0.3843, 0.4032, 0.4389, 0.5082, 0.6193" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01909, 0.02397, 0.03938, 0.07768, 0.1657, 0.3167", \
            "0.01909, 0.02401, 0.03945, 0.07778, 0.166, 0.3167", \
            "0.01909, 0.02402, 0.03939, 0.07782, 0.1657, 0.3166", \
            "0.01914, 0.02406, 0.03945, 0.07786, 0.1658, 0.3171", \
            "0.01907, 0.024, 0.03951, 0.07791, 0.166, 0.3172" \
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
            "0.1325, 0.1402, 0.1613, 0.2072, 0.3057, 0.4698", \
            "0.1645, 0.1723, 0.1934, 0.2395, 0.3393, 0.5066", \
            "0.2099, 0.2176, 0.2387, 0.2848, 0.3842, 0.5508", \
            "0.2873, 0.295, 0.3161, 0.3621, 0.4611, 0.6268", \
            "0.3385, 0.3462, 0.3673, 0.4133, 0.5123, 0.6775" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01833, 0.02442, 0.04615, 0.1067, 0.248, 0.4855", \
            "0.0183, 0.02446, 0.04618, 0.1068, 0.2481, 0.4857", \
            "0.01832, 0.02444, 0.0462, 0.1067, 0.2482, 0.4858", \
            "0.01835, 0.02449, 0.04617, 0.1068, 0.2482, 0.4859", \
            "0.01831, 0.02451, 0.04626, 0.1067, 0.2481, 0.4858" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1363, 0.1438, 0.1627, 0.1984, 0.2671, 0.3787", \
            "0.1683, 0.1757, 0.1947, 0.2306, 0.3003, 0.4146", \
            "0.2136, 0.2211, 0.2401, 0.2759, 0.3454, 0.4588", \
            "0.2916, 0.2991, 0.3182, 0.354, 0.4232, 0.5354", \
            "0.3439, 0.3514, 0.3705, 0.4064, 0.4755, 0.5876" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01984, 0.02465, 0.03985, 0.07789, 0.1658, 0.3167", \
            "0.01985, 0.0247, 0.03994, 0.07797, 0.1661, 0.3171", \
            "0.01994, 0.02479, 0.04005, 0.07806, 0.1662, 0.3171", \
            "0.02018, 0.02503, 0.04024, 0.07816, 0.1662, 0.317", \
            "0.02043, 0.02529, 0.04043, 0.07843, 0.1663, 0.317" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1767, 0.1767, 0.1772, 0.1779, 0.1784, 0.1781", \
            "0.1744, 0.1745, 0.175, 0.1758, 0.1786, 0.1798", \
            "0.1871, 0.1871, 0.1876, 0.1885, 0.1888, 0.1907", \
            "0.2592, 0.2593, 0.2597, 0.2604, 0.2613, 0.2616", \
            "0.3624, 0.3624, 0.3629, 0.3635, 0.3644, 0.3679" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1804, 0.1804, 0.181, 0.1817, 0.1822, 0.1815", \
            "0.1781, 0.1782, 0.1788, 0.1796, 0.1816, 0.1834", \
            "0.1908, 0.1909, 0.1915, 0.1923, 0.193, 0.1942", \
            "0.2629, 0.2629, 0.2635, 0.2641, 0.265, 0.2647", \
            "0.366, 0.366, 0.3665, 0.3671, 0.3679, 0.371" \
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
            "0.07803, 0.005006, -0.07142", \
            "0.1581, 0.08506, 0.00766", \
            "0.2613, 0.1849, 0.1075" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.05274, -0.03041, -0.1234", \
            "0.1321, 0.04741, -0.04715", \
            "0.2201, 0.1326, 0.03662" \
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
            "-0.03902, 0.02305, 0.09353", \
            "-0.1197, -0.05728, 0.01326", \
            "-0.2153, -0.1538, -0.08236" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.008762, 0.06475, 0.1528", \
            "-0.0856, -0.01098, 0.07698", \
            "-0.1626, -0.09015, -0.00215" \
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
            "0.05243, -0.02314, -0.1005", \
            "0.1325, 0.05494, -0.0224", \
            "0.233, 0.154, 0.0752" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.05991, -0.007114, -0.06704", \
            "0.1391, 0.07063, 0.00955", \
            "0.2248, 0.1549, 0.09274" \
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
            "-0.01048, 0.05666, 0.13", \
            "-0.08877, -0.02079, 0.05143", \
            "-0.1835, -0.1161, -0.04398" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.03497, 0.02705, 0.08374", \
            "-0.1113, -0.04974, 0.00899", \
            "-0.191, -0.1294, -0.07077" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.0273;
      rise_capacitance : 0.02731;
      rise_capacitance_range (0.02731, 0.02731);
      fall_capacitance : 0.02729;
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
