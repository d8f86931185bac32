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
            "0.1679, 0.1759, 0.1975, 0.244, 0.3432, 0.508", \
            "0.2398, 0.2478, 0.2694, 0.3159, 0.4148, 0.5792", \
            "0.4256, 0.4337, 0.4554, 0.5018, 0.6006, 0.765", \
            "0.5908, 0.5992, 0.6211, 0.6676, 0.7663, 0.9295" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0197, 0.02577, 0.04721, 0.1072, 0.248, 0.4855", \
            "0.01971, 0.02586, 0.04734, 0.1073, 0.2484, 0.4859", \
            "0.01992, 0.02606, 0.04749, 0.1075, 0.2484, 0.4859", \
            "0.02074, 0.02679, 0.04795, 0.1075, 0.2484, 0.4858", \
            "0.02214, 0.02804, 0.04875, 0.1079, 0.2484, 0.4857" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1325, 0.1399, 0.1586, 0.1942, 0.2631, 0.3745", \
            "0.1679, 0.1752, 0.1941, 0.2298, 0.2993, 0.4109", \
            "0.2396, 0.2469, 0.2657, 0.3014, 0.3706, 0.4818", \
            "0.4217, 0.429, 0.4478, 0.4835, 0.5527, 0.6648", \
            "0.5819, 0.5891, 0.6077, 0.6433, 0.7124, 0.8232" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01909, 0.02397, 0.03938, 0.07768, 0.1657, 0.3167", \
            "0.01909, 0.024, 0.03948, 0.07787, 0.166, 0.3167", \
            "0.0191, 0.02402, 0.03949, 0.07784, 0.166, 0.3171", \
            "0.01903, 0.02395, 0.03946, 0.078, 0.1662, 0.3168", \
            "0.0188, 0.02368, 0.03922, 0.07777, 0.1662, 0.3172" \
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
            "0.166, 0.1737, 0.1948, 0.2409, 0.3406, 0.5076", \
            "0.2335, 0.2412, 0.2623, 0.3083, 0.4071, 0.5727", \
            "0.3814, 0.3891, 0.4101, 0.4562, 0.5549, 0.7188", \
            "0.4206, 0.4282, 0.4493, 0.4952, 0.594, 0.7586" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01833, 0.02442, 0.04615, 0.1067, 0.248, 0.4855", \
            "0.01834, 0.02447, 0.0462, 0.1068, 0.2482, 0.4858", \
            "0.01831, 0.02447, 0.04621, 0.1068, 0.2482, 0.4858", \
            "0.01835, 0.0245, 0.04625, 0.1068, 0.2482, 0.4856", \
            "0.01832, 0.0245, 0.04624, 0.1067, 0.2482, 0.4858" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1363, 0.1438, 0.1627, 0.1984, 0.2671, 0.3787", \
            "0.1697, 0.1772, 0.1962, 0.2319, 0.3018, 0.4154", \
            "0.2373, 0.2448, 0.2638, 0.2996, 0.3686, 0.4807", \
            "0.3872, 0.3947, 0.4138, 0.4497, 0.5187, 0.6302", \
            "0.4298, 0.4375, 0.4567, 0.4927, 0.5618, 0.6735" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01984, 0.02465, 0.03985, 0.07789, 0.1658, 0.3167", \
            "0.01985, 0.0247, 0.03996, 0.07812, 0.166, 0.317", \
            "0.02, 0.02487, 0.04011, 0.07819, 0.1661, 0.3169", \
            "0.02047, 0.02532, 0.04046, 0.07826, 0.166, 0.3172", \
            "0.02153, 0.02628, 0.04114, 0.07861, 0.1664, 0.3173" \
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
            "0.1745, 0.1745, 0.175, 0.1757, 0.1781, 0.1804", \
            "0.1955, 0.1956, 0.196, 0.1967, 0.1977, 0.1955", \
            "0.3543, 0.3543, 0.3547, 0.3553, 0.3558, 0.3568", \
            "0.588, 0.588, 0.5883, 0.5889, 0.5893, 0.5904" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1804, 0.1804, 0.181, 0.1817, 0.1822, 0.1816", \
            "0.1782, 0.1783, 0.1789, 0.1796, 0.1818, 0.1837", \
            "0.1993, 0.1993, 0.1999, 0.2005, 0.2013, 0.1982", \
            "0.3579, 0.3579, 0.3584, 0.359, 0.3594, 0.3602", \
            "0.5915, 0.5915, 0.5919, 0.5925, 0.5929, 0.5928" \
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
            "0.07802, -0.01624, -0.1673", \
            "0.1917, 0.0959, -0.05814", \
            "0.403, 0.3036, 0.1453" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.05274, -0.05742, -0.2418", \
            "0.1602, 0.04691, -0.1376", \
            "0.3418, 0.2234, 0.03732" \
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
            "-0.03902, 0.04034, 0.1856", \
            "-0.1493, -0.06972, 0.07696", \
            "-0.3438, -0.2668, -0.1203" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.008763, 0.08858, 0.2655", \
            "-0.1099, -0.01407, 0.1625", \
            "-0.2692, -0.1754, 0.00033" \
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
            "0.05243, -0.04694, -0.1942", \
            "0.1641, 0.06263, -0.0847", \
            "0.3777, 0.2721, 0.1224" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0599, -0.02492, -0.1397", \
            "0.1671, 0.08067, -0.03769", \
            "0.3458, 0.2541, 0.1307" \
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
            "-0.01048, 0.07882, 0.2191", \
            "-0.1182, -0.02906, 0.1101", \
            "-0.3132, -0.2257, -0.08975" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.03497, 0.04387, 0.1548", \
            "-0.1371, -0.05866, 0.05448", \
            "-0.298, -0.2199, -0.1063" \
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
