/* flintmux_mux2tg_4_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_4_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_mux2tg_4_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_mux2tg_4_fast_1p32V_m40C;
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
  cell (flintmux_mux2tg_4) {
    area : 25.4016;
    cell_footprint : "mux2tg";
    cell_leakage_power : 613.2;
    leakage_power () {
      value : 898.8;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 760.4;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 896;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 380.6;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 416.1;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 760.1;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 413.3;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 380.3;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.004;
      max_capacitance : 1.2;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07946, 0.08956, 0.1178, 0.1881, 0.3454, 0.6085", \
            "0.1098, 0.1206, 0.1493, 0.2198, 0.3774, 0.6393", \
            "0.1648, 0.1784, 0.2096, 0.2799, 0.4372, 0.699", \
            "0.2644, 0.2837, 0.3278, 0.4026, 0.5593, 0.8205", \
            "0.335, 0.3577, 0.4126, 0.4992, 0.6589, 0.9215" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01528, 0.02388, 0.05947, 0.1609, 0.3913, 0.7755", \
            "0.01788, 0.02619, 0.06038, 0.1613, 0.3918, 0.7755", \
            "0.02641, 0.03487, 0.06495, 0.1624, 0.3922, 0.7758", \
            "0.04966, 0.06059, 0.08944, 0.1725, 0.3952, 0.7774", \
            "0.0705, 0.08294, 0.1169, 0.1927, 0.405, 0.7829" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.08448, 0.09431, 0.1199, 0.1795, 0.3113, 0.532", \
            "0.1128, 0.1232, 0.1494, 0.2094, 0.342, 0.5613", \
            "0.1667, 0.1792, 0.2079, 0.2683, 0.4007, 0.6197", \
            "0.2646, 0.2821, 0.3217, 0.3877, 0.5197, 0.7385", \
            "0.333, 0.3538, 0.4032, 0.4803, 0.6168, 0.8373" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01503, 0.02262, 0.0508, 0.1303, 0.313, 0.6181", \
            "0.01725, 0.02466, 0.05202, 0.1309, 0.3134, 0.6182", \
            "0.02531, 0.03257, 0.05721, 0.133, 0.3145, 0.6186", \
            "0.04836, 0.05704, 0.08041, 0.1452, 0.3187, 0.6211", \
            "0.06942, 0.0794, 0.1064, 0.1661, 0.3311, 0.628" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.08228, 0.0924, 0.1206, 0.191, 0.3483, 0.6117", \
            "0.1111, 0.1219, 0.1506, 0.2211, 0.3788, 0.6407", \
            "0.1657, 0.1793, 0.2104, 0.2807, 0.4381, 0.6998", \
            "0.2648, 0.2841, 0.3282, 0.403, 0.5597, 0.8209", \
            "0.3352, 0.3579, 0.4128, 0.4994, 0.6591, 0.9217" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0153, 0.0239, 0.05948, 0.1609, 0.3913, 0.7755", \
            "0.01781, 0.02614, 0.06042, 0.1613, 0.3918, 0.7755", \
            "0.02634, 0.03479, 0.06489, 0.1623, 0.3922, 0.7758", \
            "0.04967, 0.06059, 0.08944, 0.1725, 0.3952, 0.7774", \
            "0.07053, 0.08297, 0.117, 0.1927, 0.405, 0.7829" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.08095, 0.09077, 0.1164, 0.176, 0.3079, 0.5284", \
            "0.1108, 0.1213, 0.1475, 0.2075, 0.34, 0.5593", \
            "0.1652, 0.1777, 0.2065, 0.2669, 0.3993, 0.6183", \
            "0.2636, 0.2812, 0.3208, 0.3868, 0.5188, 0.7376", \
            "0.3322, 0.353, 0.4024, 0.4796, 0.6161, 0.8366" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01499, 0.02257, 0.05079, 0.1303, 0.313, 0.618", \
            "0.01731, 0.02471, 0.05204, 0.131, 0.3135, 0.6182", \
            "0.02543, 0.03267, 0.05728, 0.1331, 0.3144, 0.6186", \
            "0.04839, 0.05707, 0.08041, 0.1452, 0.3188, 0.6211", \
            "0.06945, 0.07934, 0.1064, 0.1661, 0.3311, 0.628" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.09441, 0.1041, 0.1322, 0.2027, 0.3609, 0.6238", \
            "0.1243, 0.134, 0.1622, 0.2333, 0.3956, 0.6574", \
            "0.1675, 0.1772, 0.2053, 0.2763, 0.437, 0.699", \
            "0.2466, 0.2564, 0.2846, 0.3555, 0.5152, 0.777", \
            "0.3045, 0.3145, 0.3428, 0.4135, 0.5726, 0.8344" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01395, 0.02276, 0.05905, 0.1608, 0.3913, 0.7757", \
            "0.01386, 0.0228, 0.05905, 0.161, 0.3914, 0.7757", \
            "0.01392, 0.02285, 0.05914, 0.1609, 0.3916, 0.7757", \
            "0.01448, 0.02324, 0.05927, 0.161, 0.3914, 0.7756", \
            "0.01529, 0.02386, 0.05948, 0.161, 0.3914, 0.7756" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.09951, 0.1091, 0.1345, 0.1941, 0.3269, 0.5489", \
            "0.1294, 0.139, 0.1645, 0.2248, 0.361, 0.5802", \
            "0.1722, 0.1818, 0.2073, 0.2674, 0.4025, 0.6217", \
            "0.2462, 0.2559, 0.2814, 0.3414, 0.4751, 0.6944", \
            "0.2976, 0.3074, 0.333, 0.3929, 0.5263, 0.7453" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01406, 0.02175, 0.05033, 0.1302, 0.313, 0.6182", \
            "0.01402, 0.02181, 0.05036, 0.1304, 0.3135, 0.6182", \
            "0.01409, 0.02185, 0.05047, 0.1304, 0.3132, 0.6181", \
            "0.01449, 0.02214, 0.05058, 0.1304, 0.3131, 0.6183", \
            "0.01509, 0.02265, 0.05086, 0.1305, 0.3131, 0.6182" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.08122, 0.09091, 0.119, 0.1895, 0.3474, 0.6112", \
            "0.1108, 0.1207, 0.1488, 0.2196, 0.3779, 0.6397", \
            "0.1568, 0.1671, 0.1954, 0.2661, 0.4242, 0.6861", \
            "0.2398, 0.252, 0.2817, 0.3521, 0.51, 0.7717", \
            "0.2983, 0.3123, 0.3441, 0.4146, 0.572, 0.8338" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01389, 0.02276, 0.05904, 0.1608, 0.3913, 0.7757", \
            "0.01434, 0.02315, 0.05924, 0.1609, 0.3916, 0.7756", \
            "0.01618, 0.02464, 0.05974, 0.161, 0.3917, 0.7756", \
            "0.02181, 0.03003, 0.06216, 0.1615, 0.3915, 0.7755", \
            "0.02684, 0.03558, 0.06565, 0.1625, 0.392, 0.7757" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.08045, 0.09005, 0.1154, 0.1749, 0.3073, 0.5298", \
            "0.1091, 0.1188, 0.1442, 0.2041, 0.3382, 0.5573", \
            "0.1547, 0.1646, 0.1904, 0.2502, 0.3832, 0.6024", \
            "0.2422, 0.2535, 0.2808, 0.3409, 0.4733, 0.6925", \
            "0.307, 0.3198, 0.349, 0.4097, 0.5418, 0.7607" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01404, 0.02174, 0.05033, 0.1302, 0.313, 0.618", \
            "0.01433, 0.02205, 0.05055, 0.1304, 0.3135, 0.6182", \
            "0.01563, 0.02311, 0.05106, 0.1303, 0.3131, 0.6181", \
            "0.02083, 0.02799, 0.05396, 0.1313, 0.3132, 0.6181", \
            "0.02583, 0.03318, 0.0577, 0.1328, 0.3141, 0.6184" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.09441, 0.1041, 0.1322, 0.2027, 0.3609, 0.6238", \
            "0.1243, 0.134, 0.1622, 0.2333, 0.3956, 0.6574", \
            "0.1675, 0.1772, 0.2053, 0.2763, 0.437, 0.699", \
            "0.2466, 0.2564, 0.2846, 0.3555, 0.5152, 0.777", \
            "0.3045, 0.3145, 0.3441, 0.4146, 0.5726, 0.8344" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01395, 0.02276, 0.05905, 0.1608, 0.3913, 0.7757", \
            "0.01434, 0.02315, 0.05924, 0.161, 0.3916, 0.7757", \
            "0.01618, 0.02464, 0.05974, 0.161, 0.3917, 0.7757", \
            "0.02181, 0.03003, 0.06216, 0.1615, 0.3915, 0.7756", \
            "0.02684, 0.03558, 0.06565, 0.1625, 0.392, 0.7757" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.09951, 0.1091, 0.1345, 0.1941, 0.3269, 0.5489", \
            "0.1294, 0.139, 0.1645, 0.2248, 0.361, 0.5802", \
            "0.1722, 0.1818, 0.2073, 0.2674, 0.4025, 0.6217", \
            "0.2462, 0.2559, 0.2814, 0.3414, 0.4751, 0.6944", \
            "0.307, 0.3198, 0.349, 0.4097, 0.5418, 0.7607" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01406, 0.02175, 0.05033, 0.1302, 0.313, 0.6182", \
            "0.01433, 0.02205, 0.05055, 0.1304, 0.3135, 0.6182", \
            "0.01563, 0.02311, 0.05106, 0.1304, 0.3132, 0.6181", \
            "0.02083, 0.02799, 0.05396, 0.1313, 0.3132, 0.6183", \
            "0.02583, 0.03318, 0.0577, 0.1328, 0.3141, 0.6184" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01494, 0.01543, 0.01667, 0.01757, 0.01826, 0.01833", \
            "0.01554, 0.01565, 0.01654, 0.01743, 0.01825, 0.01849", \
            "0.02057, 0.01968, 0.01969, 0.02035, 0.0212, 0.02153", \
            "0.04408, 0.04047, 0.0379, 0.03721, 0.03726, 0.03752", \
            "0.07468, 0.06925, 0.0638, 0.06133, 0.06065, 0.06052" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0366, 0.03728, 0.0387, 0.0395, 0.04004, 0.0414", \
            "0.03714, 0.03743, 0.03861, 0.03957, 0.03954, 0.0397", \
            "0.04202, 0.04112, 0.0414, 0.04236, 0.04339, 0.04369", \
            "0.06558, 0.0618, 0.05911, 0.05877, 0.0595, 0.05985", \
            "0.09654, 0.09104, 0.08497, 0.08325, 0.08299, 0.08329" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01838, 0.01887, 0.02011, 0.021, 0.02164, 0.02423", \
            "0.01899, 0.01911, 0.02001, 0.02089, 0.02163, 0.02185", \
            "0.02403, 0.02315, 0.02316, 0.02384, 0.0247, 0.02501", \
            "0.04757, 0.04403, 0.04136, 0.04066, 0.04075, 0.04102", \
            "0.07825, 0.07282, 0.06725, 0.0649, 0.06412, 0.06402" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03312, 0.03382, 0.03524, 0.03604, 0.03663, 0.03764", \
            "0.03364, 0.03392, 0.0351, 0.03606, 0.03601, 0.03625", \
            "0.03853, 0.03761, 0.03791, 0.03885, 0.03988, 0.04018", \
            "0.06211, 0.05814, 0.05567, 0.05536, 0.056, 0.05634", \
            "0.09283, 0.08734, 0.08159, 0.07955, 0.07955, 0.07979" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01781, 0.01851, 0.01984, 0.02064, 0.02065, 0.02074", \
            "0.01751, 0.01821, 0.01955, 0.02018, 0.01762, 0.01763", \
            "0.0188, 0.01947, 0.02077, 0.02156, 0.02098, 0.02108", \
            "0.02663, 0.02721, 0.0284, 0.02904, 0.02753, 0.02752", \
            "0.03825, 0.03865, 0.03978, 0.04091, 0.04247, 0.04252" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04635, 0.04723, 0.04867, 0.04943, 0.04972, 0.05121", \
            "0.04623, 0.04711, 0.04857, 0.04955, 0.04866, 0.04877", \
            "0.04766, 0.04852, 0.04999, 0.05086, 0.05218, 0.05234", \
            "0.05569, 0.05626, 0.05775, 0.05874, 0.05976, 0.05989", \
            "0.0674, 0.06797, 0.0692, 0.07032, 0.06949, 0.07009" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02908, 0.02979, 0.03113, 0.03189, 0.03234, 0.03235", \
            "0.02885, 0.02945, 0.0307, 0.03137, 0.0314, 0.03152", \
            "0.03074, 0.03107, 0.03216, 0.03298, 0.03346, 0.03362", \
            "0.04112, 0.04081, 0.04125, 0.04231, 0.04248, 0.04267", \
            "0.05574, 0.05489, 0.05485, 0.05568, 0.05654, 0.05708" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0309, 0.0318, 0.03327, 0.03407, 0.03443, 0.03634", \
            "0.03051, 0.03129, 0.03274, 0.03369, 0.03408, 0.03422", \
            "0.03226, 0.03274, 0.03403, 0.03497, 0.03463, 0.03475", \
            "0.04242, 0.04215, 0.04298, 0.04397, 0.04423, 0.0444", \
            "0.05691, 0.05597, 0.05631, 0.0572, 0.0581, 0.05833" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02345, 0.02415, 0.02549, 0.02626, 0.0265, 0.02654", \
            "0.02318, 0.02383, 0.02512, 0.02577, 0.02451, 0.02458", \
            "0.02477, 0.02527, 0.02647, 0.02727, 0.02722, 0.02735", \
            "0.03388, 0.03401, 0.03482, 0.03568, 0.03501, 0.03509", \
            "0.047, 0.04677, 0.04731, 0.0483, 0.0495, 0.0498" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03862, 0.03951, 0.04097, 0.04175, 0.04207, 0.04378", \
            "0.03837, 0.0392, 0.04066, 0.04162, 0.04137, 0.0415", \
            "0.03996, 0.04063, 0.04201, 0.04291, 0.0434, 0.04355", \
            "0.04906, 0.04921, 0.05036, 0.05136, 0.05199, 0.05215", \
            "0.06215, 0.06197, 0.06276, 0.06376, 0.06379, 0.06421" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007502;
      rise_capacitance : 0.007502;
      rise_capacitance_range (0.002187, 0.01282);
      fall_capacitance : 0.007502;
      fall_capacitance_range (0.002186, 0.01282);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006813");
        }
        fall_power (scalar) {
          values ("0.0006804");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00747;
      rise_capacitance : 0.007467;
      rise_capacitance_range (0.002212, 0.01272);
      fall_capacitance : 0.007472;
      fall_capacitance_range (0.002212, 0.01273);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001986");
        }
        fall_power (scalar) {
          values ("0.001985");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006856;
      rise_capacitance : 0.006849;
      rise_capacitance_range (0.005643, 0.008057);
      fall_capacitance : 0.006863;
      fall_capacitance_range (0.005656, 0.008072);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001597");
        }
        fall_power (scalar) {
          values ("0.012");
        }
      }
    }
  }
}
