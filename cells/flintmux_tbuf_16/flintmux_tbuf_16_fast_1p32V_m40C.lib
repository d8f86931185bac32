/* flintmux_tbuf_16_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_16_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_tbuf_16_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_tbuf_16_fast_1p32V_m40C;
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
  cell (flintmux_tbuf_16) {
    area : 83.4624;
    cell_footprint : "tbuf";
    cell_leakage_power : 3232;
    leakage_power () {
      value : 5259;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 3430;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 2534;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 1705;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "A";
      min_capacitance : 0.016;
      three_state : "TE_B";
      max_capacitance : 4.8;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06274, 0.08282, 0.1501, 0.3249, 0.7177, 1.372", \
            "0.09365, 0.1136, 0.181, 0.3558, 0.7477, 1.402", \
            "0.1469, 0.1682, 0.236, 0.4116, 0.8044, 1.459", \
            "0.2482, 0.2722, 0.3432, 0.5177, 0.9098, 1.564", \
            "0.3247, 0.3515, 0.4267, 0.6017, 0.9932, 1.647" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02304, 0.04679, 0.1398, 0.391, 0.9564, 1.899", \
            "0.02349, 0.04703, 0.1398, 0.3914, 0.9565, 1.899", \
            "0.02873, 0.05103, 0.1408, 0.3914, 0.9566, 1.899", \
            "0.04364, 0.06494, 0.1481, 0.3923, 0.9568, 1.899", \
            "0.05778, 0.07968, 0.1601, 0.3966, 0.9578, 1.899" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06856, 0.08549, 0.1359, 0.2637, 0.5486, 1.024", \
            "0.09832, 0.115, 0.1658, 0.2927, 0.5779, 1.053", \
            "0.1499, 0.1679, 0.2204, 0.3489, 0.6343, 1.109", \
            "0.2425, 0.2642, 0.3214, 0.4507, 0.7357, 1.211", \
            "0.3079, 0.3329, 0.3955, 0.5275, 0.8123, 1.287" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02058, 0.03816, 0.1025, 0.2768, 0.6702, 1.325", \
            "0.02086, 0.03852, 0.1027, 0.2771, 0.6702, 1.325", \
            "0.0253, 0.04262, 0.1046, 0.2776, 0.6702, 1.325", \
            "0.04063, 0.05725, 0.1146, 0.2802, 0.6707, 1.325", \
            "0.05544, 0.07318, 0.1282, 0.287, 0.6722, 1.326" \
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
            "0.01734, 0.03452, 0.101, 0.2752, 0.6668, 1.319", \
            "0.02909, 0.06092, 0.13, 0.3038, 0.6953, 1.347", \
            "0.01906, 0.08608, 0.2081, 0.3914, 0.7827, 1.435", \
            "-0.1407, 0.02188, 0.3059, 0.6678, 1.131, 1.783", \
            "-0.4404, -0.1739, 0.2714, 0.8272, 1.513, 2.247" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0124, 0.04087, 0.1384, 0.391, 0.9566, 1.899", \
            "0.02948, 0.05549, 0.1395, 0.3914, 0.9566, 1.899", \
            "0.06556, 0.1115, 0.1887, 0.3983, 0.9565, 1.899", \
            "0.1814, 0.2593, 0.4091, 0.6246, 1.039, 1.903", \
            "0.3092, 0.4223, 0.6385, 0.9325, 1.35, 2.059" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04198, 0.05805, 0.1075, 0.2345, 0.5193, 0.9937", \
            "0.06914, 0.08622, 0.1358, 0.2631, 0.5476, 1.022", \
            "0.1068, 0.1289, 0.1808, 0.3083, 0.5927, 1.067", \
            "0.1644, 0.2004, 0.2646, 0.3938, 0.6785, 1.152", \
            "0.1967, 0.246, 0.3269, 0.464, 0.753, 1.228" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.041, 0.03883, 0.1021, 0.2768, 0.6702, 1.325", \
            "0.02766, 0.03998, 0.1025, 0.2773, 0.6701, 1.325", \
            "0.03648, 0.04712, 0.1043, 0.2771, 0.6702, 1.325", \
            "0.0653, 0.07529, 0.1209, 0.282, 0.671, 1.325", \
            "0.09393, 0.1046, 0.1473, 0.2976, 0.6792, 1.328" \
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
            "0.08301, 0.08301, 0.08301, 0.08301, 0.08301, 0.08301", \
            "0.1398, 0.1398, 0.1398, 0.1398, 0.1398, 0.1398", \
            "0.1782, 0.1782, 0.1782, 0.1782, 0.1782, 0.1782" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0154, 0.0154, 0.0154, 0.0154, 0.0154, 0.0154", \
            "0.03667, 0.03667, 0.03667, 0.03667, 0.03667, 0.03667", \
            "0.08764, 0.08764, 0.08764, 0.08764, 0.08764, 0.08764", \
            "0.2388, 0.2388, 0.2388, 0.2388, 0.2388, 0.2388", \
            "0.4091, 0.4091, 0.4091, 0.4091, 0.4091, 0.4091" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.005342, 0.005342, 0.005342, 0.005342, 0.005342, 0.005342", \
            "0.005861, 0.005861, 0.005861, 0.005861, 0.005861, 0.005861", \
            "0.01178, 0.01178, 0.01178, 0.01178, 0.01178, 0.01178", \
            "0.04574, 0.04574, 0.04574, 0.04574, 0.04574, 0.04574", \
            "0.09308, 0.09308, 0.09308, 0.09308, 0.09308, 0.09308" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01617, 0.01617, 0.01617, 0.01617, 0.01617, 0.01617", \
            "0.07455, 0.07455, 0.07455, 0.07455, 0.07455, 0.07455", \
            "0.2536, 0.2536, 0.2536, 0.2536, 0.2536, 0.2536", \
            "0.981, 0.981, 0.981, 0.981, 0.981, 0.981", \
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
            "0.1334, 0.1369, 0.139, 0.1392, 0.1396, 0.1412", \
            "0.1311, 0.1333, 0.1374, 0.1374, 0.136, 0.1366", \
            "0.1426, 0.143, 0.1448, 0.1451, 0.1461, 0.1468", \
            "0.2251, 0.2179, 0.2128, 0.2125, 0.2127, 0.2133", \
            "0.3475, 0.3339, 0.3194, 0.3131, 0.3105, 0.3101" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1678, 0.1723, 0.1739, 0.1767, 0.1747, 0.1735", \
            "0.1668, 0.1691, 0.172, 0.1746, 0.1738, 0.1722", \
            "0.182, 0.1819, 0.1838, 0.184, 0.1848, 0.1834", \
            "0.2696, 0.2616, 0.2554, 0.254, 0.2546, 0.2531", \
            "0.3944, 0.3801, 0.3638, 0.3567, 0.3547, 0.3534" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0749, 0.07564, 0.07609, 0.07651, 0.07686, 0.07706", \
            "0.07483, 0.0756, 0.0764, 0.07721, 0.0775, 0.07846", \
            "0.08203, 0.08128, 0.08113, 0.08115, 0.0814, 0.08171", \
            "0.1116, 0.1084, 0.1063, 0.1057, 0.1059, 0.1062", \
            "0.1477, 0.1455, 0.1421, 0.1405, 0.1398, 0.1398" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.07284, 0.0745, 0.07306, 0.07426, 0.07482, 0.07538", \
            "0.07298, 0.07333, 0.07422, 0.07409, 0.07471, 0.07514", \
            "0.07718, 0.07788, 0.07879, 0.0793, 0.0802, 0.08062", \
            "0.09971, 0.1006, 0.1019, 0.103, 0.1037, 0.1042", \
            "0.133, 0.134, 0.1353, 0.1365, 0.1375, 0.1381" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.02756;
      rise_capacitance : 0.02756;
      rise_capacitance_range (0.02756, 0.02756);
      fall_capacitance : 0.02756;
      fall_capacitance_range (0.02756, 0.02756);
      internal_power () {
        rise_power (scalar) {
          values ("0.0569");
        }
        fall_power (scalar) {
          values ("0.09529");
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
