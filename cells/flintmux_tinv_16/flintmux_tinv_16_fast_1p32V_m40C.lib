/* flintmux_tinv_16_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_16_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_tinv_16_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_tinv_16_fast_1p32V_m40C;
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
  cell (flintmux_tinv_16) {
    area : 67.1328;
    cell_footprint : "tinv";
    cell_leakage_power : 1473;
    leakage_power () {
      value : 2355;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 1526;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 1898;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 113.2;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.016;
      three_state : "TE_B";
      max_capacitance : 4.8;
      capacitance : 0.01386;
      rise_capacitance : 0.01386;
      rise_capacitance_range (0.01385, 0.01386);
      fall_capacitance : 0.01386;
      fall_capacitance_range (0.01385, 0.01386);
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03018, 0.04951, 0.1164, 0.2914, 0.6843, 1.339", \
            "0.04112, 0.06375, 0.1324, 0.3082, 0.701, 1.355", \
            "0.05616, 0.08672, 0.1705, 0.3523, 0.7446, 1.399", \
            "0.08685, 0.1374, 0.2632, 0.4976, 0.926, 1.578", \
            "0.1074, 0.1746, 0.3396, 0.6303, 1.121, 1.823" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02082, 0.04558, 0.1394, 0.3907, 0.9562, 1.899", \
            "0.02861, 0.0521, 0.1405, 0.391, 0.9563, 1.899", \
            "0.05068, 0.07669, 0.1644, 0.3979, 0.9563, 1.899", \
            "0.1117, 0.1533, 0.2623, 0.5001, 1.011, 1.911", \
            "0.175, 0.2319, 0.3703, 0.6334, 1.155, 2.006" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03322, 0.04839, 0.09772, 0.2249, 0.5099, 0.9848", \
            "0.04134, 0.05947, 0.1117, 0.2397, 0.5246, 0.9995", \
            "0.05473, 0.08259, 0.1519, 0.2907, 0.5766, 1.052", \
            "0.08467, 0.1325, 0.2479, 0.4468, 0.7815, 1.266", \
            "0.1063, 0.1702, 0.3247, 0.5853, 0.9909, 1.536" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01832, 0.03613, 0.1015, 0.2763, 0.6697, 1.325", \
            "0.02274, 0.04116, 0.1032, 0.2768, 0.6697, 1.325", \
            "0.04431, 0.06486, 0.1271, 0.2867, 0.6698, 1.325", \
            "0.1131, 0.1494, 0.2321, 0.395, 0.7396, 1.348", \
            "0.1846, 0.2368, 0.3507, 0.5399, 0.8924, 1.464" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01737, 0.03464, 0.1009, 0.275, 0.6666, 1.319", \
            "0.02911, 0.06099, 0.1299, 0.3036, 0.6951, 1.347", \
            "0.01907, 0.08618, 0.2081, 0.3913, 0.7825, 1.435", \
            "-0.1407, 0.02188, 0.3058, 0.6678, 1.131, 1.783", \
            "-0.4404, -0.1739, 0.2714, 0.8271, 1.513, 2.247" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01253, 0.04078, 0.1381, 0.3907, 0.9563, 1.899", \
            "0.02956, 0.05542, 0.1393, 0.3911, 0.9563, 1.899", \
            "0.06558, 0.1114, 0.1885, 0.3981, 0.9562, 1.899", \
            "0.1814, 0.2594, 0.409, 0.6245, 1.039, 1.903", \
            "0.3092, 0.4223, 0.6384, 0.9325, 1.35, 2.059" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04202, 0.05811, 0.1074, 0.2343, 0.5189, 0.9934", \
            "0.06918, 0.08627, 0.1357, 0.2629, 0.5473, 1.022", \
            "0.1069, 0.1289, 0.1807, 0.308, 0.5924, 1.067", \
            "0.1644, 0.2005, 0.2645, 0.3937, 0.6783, 1.152", \
            "0.1967, 0.246, 0.3269, 0.464, 0.7528, 1.227" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04077, 0.03881, 0.1017, 0.2763, 0.6697, 1.325", \
            "0.02772, 0.03993, 0.1022, 0.2769, 0.6697, 1.325", \
            "0.03645, 0.04708, 0.1042, 0.2767, 0.6698, 1.325", \
            "0.06526, 0.07524, 0.1208, 0.2818, 0.6706, 1.325", \
            "0.09388, 0.1046, 0.1473, 0.2976, 0.6789, 1.328" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02691, 0.02691, 0.02691, 0.02691, 0.02691, 0.02691", \
            "0.04979, 0.04979, 0.04979, 0.04979, 0.04979, 0.04979", \
            "0.08302, 0.08302, 0.08302, 0.08302, 0.08302, 0.08302", \
            "0.1398, 0.1398, 0.1398, 0.1398, 0.1398, 0.1398", \
            "0.1782, 0.1782, 0.1782, 0.1782, 0.1782, 0.1782" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01549, 0.01549, 0.01549, 0.01549, 0.01549, 0.01549", \
            "0.03674, 0.03674, 0.03674, 0.03674, 0.03674, 0.03674", \
            "0.08768, 0.08768, 0.08768, 0.08768, 0.08768, 0.08768", \
            "0.2388, 0.2388, 0.2388, 0.2388, 0.2388, 0.2388", \
            "0.4091, 0.4091, 0.4091, 0.4091, 0.4091, 0.4091" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.005373, 0.005373, 0.005373, 0.005373, 0.005373, 0.005373", \
            "0.005912, 0.005912, 0.005912, 0.005912, 0.005912, 0.005912", \
            "0.01182, 0.01182, 0.01182, 0.01182, 0.01182, 0.01182", \
            "0.04575, 0.04575, 0.04575, 0.04575, 0.04575, 0.04575", \
            "0.09306, 0.09306, 0.09306, 0.09306, 0.09306, 0.09306" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01629, 0.01629, 0.01629, 0.01629, 0.01629, 0.01629", \
            "0.07462, 0.07462, 0.07462, 0.07462, 0.07462, 0.07462", \
            "0.2536, 0.2536, 0.2536, 0.2536, 0.2536, 0.2536", \
            "0.9809, 0.9809, 0.9809, 0.9809, 0.9809, 0.9809", \
            "1.952, 1.952, 1.952, 1.952, 1.952, 1.952" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1397, 0.1416, 0.1416, 0.1446, 0.163, 0.1472", \
            "0.1369, 0.1373, 0.1398, 0.1459, 0.1464, 0.1456", \
            "0.1704, 0.1639, 0.1544, 0.15, 0.1465, 0.1476", \
            "0.3608, 0.3438, 0.3033, 0.2512, 0.2098, 0.186", \
            "0.6235, 0.6024, 0.5456, 0.4547, 0.3572, 0.2886" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "-0.01679, -0.01371, -0.0127, -0.01115, -0.01052, -0.01059", \
            "-0.01852, -0.01726, -0.01504, -0.01384, -0.0121, -0.01176", \
            "0.009442, 0.003144, -0.004408, -0.007933, -0.00966, -0.01042", \
            "0.1971, 0.1777, 0.133, 0.08123, 0.04348, 0.02281", \
            "0.4596, 0.4346, 0.3692, 0.2714, 0.1748, 0.1129" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.07541, 0.07565, 0.07519, 0.07663, 0.07686, 0.07704", \
            "0.07494, 0.0755, 0.07631, 0.07721, 0.07744, 0.0785", \
            "0.08212, 0.08135, 0.08111, 0.08098, 0.0812, 0.08148", \
            "0.1116, 0.1084, 0.1063, 0.1057, 0.1059, 0.1062", \
            "0.1477, 0.1455, 0.142, 0.1405, 0.1398, 0.1397" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06052, 0.06089, 0.06028, 0.06075, 0.06099, 0.06127", \
            "0.06024, 0.06062, 0.06106, 0.06066, 0.06096, 0.06112", \
            "0.06472, 0.06518, 0.06565, 0.06574, 0.06623, 0.06639", \
            "0.0878, 0.0884, 0.08906, 0.08954, 0.08981, 0.08998", \
            "0.1212, 0.1219, 0.1227, 0.1233, 0.1236, 0.1239" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.07711;
      rise_capacitance : 0.07808;
      rise_capacitance_range (0.06846, 0.0877);
      fall_capacitance : 0.07615;
      fall_capacitance_range (0.0663, 0.08599);
      internal_power () {
        rise_power (scalar) {
          values ("-0.05978");
        }
        fall_power (scalar) {
          values ("0.06083");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.02418;
      rise_capacitance : 0.02418;
      rise_capacitance_range (0.02098, 0.02737);
      fall_capacitance : 0.02418;
      fall_capacitance_range (0.02098, 0.02738);
    }
  }
}
