/* flintmux_tbuf_4_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_4_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_tbuf_4_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_tbuf_4_fast_1p32V_m40C;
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
  cell (flintmux_tbuf_4) {
    area : 21.7728;
    cell_footprint : "tbuf";
    cell_leakage_power : 467.2;
    leakage_power () {
      value : 863.1;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 250.7;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 593.4;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 161.8;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "A";
      min_capacitance : 0.004;
      three_state : "TE_B";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0636, 0.08253, 0.1347, 0.2659, 0.5599, 1.05", \
            "0.1015, 0.1236, 0.1779, 0.3094, 0.6039, 1.093", \
            "0.1871, 0.2236, 0.2904, 0.4236, 0.7179, 1.207", \
            "0.4741, 0.561, 0.693, 0.8571, 1.158, 1.649", \
            "0.8043, 0.9392, 1.134, 1.355, 1.683, 2.182" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01766, 0.03582, 0.1047, 0.2953, 0.7264, 1.445", \
            "0.02459, 0.04134, 0.1071, 0.296, 0.7266, 1.445", \
            "0.04558, 0.06535, 0.1193, 0.299, 0.7275, 1.445", \
            "0.1126, 0.1474, 0.1938, 0.3323, 0.7369, 1.448", \
            "0.1784, 0.2213, 0.2768, 0.4024, 0.7737, 1.463" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0604, 0.07693, 0.119, 0.2196, 0.4442, 0.8175", \
            "0.09168, 0.1107, 0.1557, 0.2577, 0.4822, 0.8555", \
            "0.1566, 0.1873, 0.2447, 0.35, 0.5754, 0.9489", \
            "0.2116, 0.2875, 0.4069, 0.5525, 0.7916, 1.168", \
            "0.1663, 0.2579, 0.4156, 0.61, 0.8833, 1.275" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01535, 0.02956, 0.07901, 0.2153, 0.5265, 1.045", \
            "0.02118, 0.03479, 0.08286, 0.2171, 0.5266, 1.045", \
            "0.03962, 0.05583, 0.09717, 0.2234, 0.5299, 1.046", \
            "0.1005, 0.1312, 0.1732, 0.27, 0.5478, 1.054", \
            "0.164, 0.202, 0.2512, 0.3458, 0.6016, 1.082" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07692, 0.09507, 0.1467, 0.2783, 0.5734, 1.063", \
            "0.09779, 0.116, 0.1678, 0.3005, 0.594, 1.083", \
            "0.1301, 0.1487, 0.2004, 0.3313, 0.6248, 1.114", \
            "0.1332, 0.1552, 0.2088, 0.3397, 0.6326, 1.122", \
            "0.06868, 0.09473, 0.1516, 0.2832, 0.5769, 1.066" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01806, 0.0362, 0.1048, 0.2953, 0.7265, 1.445", \
            "0.01812, 0.03642, 0.1049, 0.2954, 0.7265, 1.445", \
            "0.01889, 0.03687, 0.1052, 0.2957, 0.7266, 1.445", \
            "0.02499, 0.04201, 0.1073, 0.2961, 0.7267, 1.445", \
            "0.03262, 0.04919, 0.1109, 0.2972, 0.727, 1.445" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.06269, 0.07864, 0.1204, 0.2211, 0.4464, 0.8197", \
            "0.09442, 0.112, 0.155, 0.2556, 0.4797, 0.853", \
            "0.1519, 0.1782, 0.2281, 0.3301, 0.5543, 0.9275", \
            "0.1679, 0.2271, 0.3195, 0.4462, 0.6773, 1.051", \
            "0.07608, 0.1543, 0.2914, 0.467, 0.7268, 1.11" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01608, 0.03023, 0.07916, 0.2153, 0.5265, 1.045", \
            "0.01921, 0.03297, 0.08085, 0.216, 0.5265, 1.046", \
            "0.03509, 0.04693, 0.08879, 0.219, 0.5277, 1.046", \
            "0.09007, 0.1089, 0.1453, 0.2504, 0.5382, 1.049", \
            "0.1423, 0.1722, 0.226, 0.3246, 0.5849, 1.071" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03381, 0.03381, 0.03381, 0.03381, 0.03381, 0.03381", \
            "0.07082, 0.07082, 0.07082, 0.07082, 0.07082, 0.07082", \
            "0.1437, 0.1437, 0.1437, 0.1437, 0.1437, 0.1437", \
            "0.3222, 0.3222, 0.3222, 0.3222, 0.3222, 0.3222", \
            "0.4923, 0.4923, 0.4923, 0.4923, 0.4923, 0.4923" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02032, 0.02032, 0.02032, 0.02032, 0.02032, 0.02032", \
            "0.05304, 0.05304, 0.05304, 0.05304, 0.05304, 0.05304", \
            "0.1418, 0.1418, 0.1418, 0.1418, 0.1418, 0.1418", \
            "0.4395, 0.4395, 0.4395, 0.4395, 0.4395, 0.4395", \
            "0.7993, 0.7993, 0.7993, 0.7993, 0.7993, 0.7993" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04623, 0.04623, 0.04623, 0.04623, 0.04623, 0.04623", \
            "0.07156, 0.07156, 0.07156, 0.07156, 0.07156, 0.07156", \
            "0.1236, 0.1236, 0.1236, 0.1236, 0.1236, 0.1236", \
            "0.2674, 0.2674, 0.2674, 0.2674, 0.2674, 0.2674", \
            "0.421, 0.421, 0.421, 0.421, 0.421, 0.421" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01764, 0.01764, 0.01764, 0.01764, 0.01764, 0.01764", \
            "0.02213, 0.02213, 0.02213, 0.02213, 0.02213, 0.02213", \
            "0.03909, 0.03909, 0.03909, 0.03909, 0.03909, 0.03909", \
            "0.09169, 0.09169, 0.09169, 0.09169, 0.09169, 0.09169", \
            "0.1474, 0.1474, 0.1474, 0.1474, 0.1474, 0.1474" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01103, 0.0119, 0.01264, 0.01309, 0.0126, 0.01255", \
            "0.01017, 0.01066, 0.01148, 0.01201, 0.01259, 0.01265", \
            "0.01795, 0.01821, 0.019, 0.01978, 0.02022, 0.02039", \
            "0.06483, 0.06488, 0.06559, 0.0667, 0.06759, 0.06807", \
            "0.1307, 0.1307, 0.1312, 0.1323, 0.1335, 0.1343" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02955, 0.0306, 0.03117, 0.03123, 0.031, 0.031", \
            "0.02881, 0.02948, 0.03037, 0.0309, 0.03122, 0.03135", \
            "0.03646, 0.03672, 0.03766, 0.03849, 0.03893, 0.03911", \
            "0.0833, 0.0833, 0.08392, 0.08515, 0.08629, 0.08686", \
            "0.149, 0.1491, 0.1497, 0.1506, 0.1521, 0.1531" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03366, 0.03368, 0.03368, 0.0334, 0.03307, 0.03304", \
            "0.03406, 0.03408, 0.03412, 0.0347, 0.03473, 0.03472", \
            "0.04125, 0.04123, 0.04121, 0.04171, 0.04176, 0.04177", \
            "0.07788, 0.0779, 0.0779, 0.07805, 0.078, 0.07799", \
            "0.1291, 0.1291, 0.1291, 0.1291, 0.1292, 0.1292" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03666, 0.03666, 0.0367, 0.03665, 0.0365, 0.03612", \
            "0.03731, 0.03731, 0.03732, 0.03766, 0.0374, 0.03741", \
            "0.04886, 0.04894, 0.04901, 0.04906, 0.04909, 0.04909", \
            "0.1109, 0.1111, 0.1115, 0.1118, 0.1121, 0.1122", \
            "0.1982, 0.1981, 0.1985, 0.1989, 0.1994, 0.1996" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.008548;
      rise_capacitance : 0.008528;
      rise_capacitance_range (0.006388, 0.01067);
      fall_capacitance : 0.008567;
      fall_capacitance_range (0.006493, 0.01064);
      internal_power () {
        rise_power (scalar) {
          values ("-0.004889");
        }
        fall_power (scalar) {
          values ("0.005331");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01269;
      rise_capacitance : 0.01266;
      rise_capacitance_range (0.01211, 0.01321);
      fall_capacitance : 0.01271;
      fall_capacitance_range (0.01214, 0.01328);
    }
  }
}
