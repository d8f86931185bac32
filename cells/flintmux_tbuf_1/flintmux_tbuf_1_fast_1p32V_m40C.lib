/* flintmux_tbuf_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_1_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_tbuf_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_tbuf_1_fast_1p32V_m40C;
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
  cell (flintmux_tbuf_1) {
    area : 16.3296;
    cell_footprint : "tbuf";
    cell_leakage_power : 294.4;
    leakage_power () {
      value : 568;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 118.1;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 418;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 73.57;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      three_state : "TE_B";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04034, 0.05619, 0.1085, 0.2436, 0.5452, 1.051", \
            "0.06319, 0.0784, 0.1311, 0.2671, 0.5697, 1.074", \
            "0.09635, 0.1123, 0.1642, 0.3005, 0.6043, 1.109", \
            "0.1545, 0.1763, 0.2321, 0.3687, 0.6726, 1.178", \
            "0.1964, 0.222, 0.2873, 0.4271, 0.735, 1.241" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01753, 0.03654, 0.1081, 0.299, 0.7286, 1.444", \
            "0.01891, 0.03713, 0.1083, 0.2992, 0.7286, 1.444", \
            "0.02552, 0.04065, 0.1092, 0.2997, 0.7288, 1.444", \
            "0.04271, 0.05914, 0.118, 0.3036, 0.7304, 1.445", \
            "0.05989, 0.07784, 0.1352, 0.314, 0.7377, 1.448" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04033, 0.05207, 0.08913, 0.1842, 0.3964, 0.7519", \
            "0.06386, 0.07577, 0.1133, 0.2092, 0.4215, 0.7763", \
            "0.09593, 0.1094, 0.1476, 0.2437, 0.4574, 0.8121", \
            "0.1495, 0.168, 0.2128, 0.3106, 0.5248, 0.8798", \
            "0.1849, 0.207, 0.2611, 0.3648, 0.5844, 0.9414" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01317, 0.02562, 0.07367, 0.2026, 0.4926, 0.9759", \
            "0.01523, 0.02708, 0.07402, 0.2027, 0.4926, 0.9759", \
            "0.02202, 0.03231, 0.07613, 0.2041, 0.4931, 0.9759", \
            "0.03974, 0.05096, 0.08887, 0.2098, 0.4961, 0.9774", \
            "0.05734, 0.06985, 0.1083, 0.223, 0.5063, 0.9828" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02583, 0.03951, 0.09018, 0.2244, 0.5272, 1.032", \
            "0.04085, 0.05947, 0.1128, 0.2474, 0.5501, 1.055", \
            "0.04096, 0.07813, 0.1622, 0.3111, 0.6146, 1.119", \
            "-0.09045, 0.004352, 0.1977, 0.4704, 0.8579, 1.375", \
            "-0.358, -0.2021, 0.1102, 0.5292, 1.066, 1.691" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01762, 0.0364, 0.1082, 0.2992, 0.7289, 1.445", \
            "0.027, 0.04421, 0.1098, 0.2997, 0.729, 1.445", \
            "0.05816, 0.08074, 0.1454, 0.3111, 0.7289, 1.445", \
            "0.1621, 0.2032, 0.2986, 0.4739, 0.8218, 1.47", \
            "0.28, 0.3404, 0.4728, 0.6867, 1.055, 1.632" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03752, 0.04798, 0.08407, 0.179, 0.3913, 0.7467", \
            "0.05848, 0.06943, 0.106, 0.2017, 0.4144, 0.7691", \
            "0.08467, 0.09709, 0.1346, 0.2304, 0.4445, 0.7993", \
            "0.1252, 0.1433, 0.1873, 0.2855, 0.5, 0.8552", \
            "0.1464, 0.1709, 0.2243, 0.3281, 0.5467, 0.9037" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01301, 0.02576, 0.07371, 0.2026, 0.4928, 0.9761", \
            "0.01385, 0.0265, 0.07411, 0.2027, 0.493, 0.9761", \
            "0.01673, 0.02875, 0.07494, 0.2034, 0.493, 0.9761", \
            "0.02692, 0.03886, 0.08153, 0.2062, 0.4946, 0.9769", \
            "0.03826, 0.05104, 0.09247, 0.2133, 0.4998, 0.9798" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02906, 0.02906, 0.02906, 0.02906, 0.02906, 0.02906", \
            "0.04865, 0.04865, 0.04865, 0.04865, 0.04865, 0.04865", \
            "0.06873, 0.06873, 0.06873, 0.06873, 0.06873, 0.06873", \
            "0.1066, 0.1066, 0.1066, 0.1066, 0.1066, 0.1066", \
            "0.1324, 0.1324, 0.1324, 0.1324, 0.1324, 0.1324" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01453, 0.01453, 0.01453, 0.01453, 0.01453, 0.01453", \
            "0.03096, 0.03096, 0.03096, 0.03096, 0.03096, 0.03096", \
            "0.05832, 0.05832, 0.05832, 0.05832, 0.05832, 0.05832", \
            "0.1443, 0.1443, 0.1443, 0.1443, 0.1443, 0.1443", \
            "0.2403, 0.2403, 0.2403, 0.2403, 0.2403, 0.2403" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01712, 0.01712, 0.01712, 0.01712, 0.01712, 0.01712", \
            "0.02273, 0.02273, 0.02273, 0.02273, 0.02273, 0.02273", \
            "0.04533, 0.04533, 0.04533, 0.04533, 0.04533, 0.04533", \
            "0.1387, 0.1387, 0.1387, 0.1387, 0.1387, 0.1387", \
            "0.2722, 0.2722, 0.2722, 0.2722, 0.2722, 0.2722" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02295, 0.02295, 0.02295, 0.02295, 0.02295, 0.02295", \
            "0.07797, 0.07797, 0.07797, 0.07797, 0.07797, 0.07797", \
            "0.2495, 0.2495, 0.2495, 0.2495, 0.2495, 0.2495", \
            "0.9406, 0.9406, 0.9406, 0.9406, 0.9406, 0.9406", \
            "1.871, 1.871, 1.871, 1.871, 1.871, 1.871" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.005296, 0.005816, 0.006208, 0.006129, 0.006238, 0.006559", \
            "0.005189, 0.005495, 0.006005, 0.006738, 0.006468, 0.006524", \
            "0.007642, 0.007737, 0.008082, 0.00855, 0.008922, 0.008998", \
            "0.02074, 0.02048, 0.02043, 0.02067, 0.02094, 0.02109", \
            "0.03953, 0.03882, 0.0384, 0.03835, 0.03852, 0.03867" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01369, 0.0142, 0.01458, 0.01452, 0.01454, 0.01437", \
            "0.01379, 0.01413, 0.01461, 0.01531, 0.01497, 0.01486", \
            "0.01642, 0.01654, 0.01696, 0.01741, 0.01774, 0.01768", \
            "0.02978, 0.02941, 0.02942, 0.02972, 0.02993, 0.02999", \
            "0.04871, 0.04787, 0.04738, 0.04744, 0.04765, 0.04777" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01952, 0.01953, 0.01946, 0.0195, 0.01972, 0.01972", \
            "0.01999, 0.01999, 0.02011, 0.02045, 0.02048, 0.02048", \
            "0.02278, 0.02278, 0.0228, 0.02306, 0.023, 0.023", \
            "0.03576, 0.03574, 0.03572, 0.0357, 0.0357, 0.0357", \
            "0.05372, 0.0537, 0.05367, 0.05365, 0.05365, 0.05364" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01944, 0.01944, 0.01942, 0.01931, 0.01927, 0.01959", \
            "0.0199, 0.0199, 0.01993, 0.0205, 0.01992, 0.01992", \
            "0.02267, 0.02267, 0.02266, 0.0227, 0.02308, 0.02308", \
            "0.03555, 0.03556, 0.03556, 0.03553, 0.03567, 0.03567", \
            "0.05343, 0.05344, 0.05346, 0.05345, 0.05345, 0.05345" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004807;
      rise_capacitance : 0.004807;
      rise_capacitance_range (0.004807, 0.004807);
      fall_capacitance : 0.004807;
      fall_capacitance_range (0.004807, 0.004807);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0005301");
        }
        fall_power (scalar) {
          values ("0.009655");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00751;
      rise_capacitance : 0.007509;
      rise_capacitance_range (0.007478, 0.007541);
      fall_capacitance : 0.00751;
      fall_capacitance_range (0.007479, 0.007542);
    }
  }
}
