/* flintmux_tinv_16_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_16_typ_1p20V_25C) {
  comment : "flintmux typ_1p20V_25C: post-layout, own ngspice characterization";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (flintmux_tinv_16_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_tinv_16_typ_1p20V_25C;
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
    cell_leakage_power : 819.4;
    leakage_power () {
      value : 1125;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 636.7;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 1258;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 258;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.016;
      three_state : "TE_B";
      max_capacitance : 4.8;
      capacitance : 0.01412;
      rise_capacitance : 0.01412;
      rise_capacitance_range (0.01412, 0.01413);
      fall_capacitance : 0.01412;
      fall_capacitance_range (0.01412, 0.01413);
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04477, 0.07515, 0.1807, 0.458, 1.081, 2.119", \
            "0.06372, 0.09605, 0.2025, 0.4812, 1.105, 2.143", \
            "0.08811, 0.1324, 0.255, 0.5347, 1.158, 2.196", \
            "0.1343, 0.2084, 0.3912, 0.7355, 1.375, 2.412", \
            "0.1686, 0.2678, 0.5078, 0.9301, 1.653, 2.703" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0313, 0.06999, 0.217, 0.6104, 1.496, 2.971", \
            "0.03754, 0.07273, 0.2171, 0.6107, 1.496, 2.971", \
            "0.05925, 0.09817, 0.2321, 0.6111, 1.496, 2.971", \
            "0.1288, 0.1849, 0.3393, 0.6939, 1.516, 2.971", \
            "0.1953, 0.2712, 0.4602, 0.8436, 1.629, 3.011" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04759, 0.06961, 0.1416, 0.3279, 0.7459, 1.443", \
            "0.06159, 0.08609, 0.1596, 0.3471, 0.7656, 1.462", \
            "0.08598, 0.1222, 0.2142, 0.4069, 0.8262, 1.523", \
            "0.1325, 0.2012, 0.3603, 0.6271, 1.081, 1.779", \
            "0.1698, 0.2631, 0.4815, 0.8355, 1.381, 2.121" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02622, 0.05172, 0.1452, 0.3956, 0.9587, 1.897", \
            "0.02962, 0.05421, 0.1456, 0.3958, 0.9587, 1.897", \
            "0.04637, 0.07573, 0.1636, 0.3987, 0.9588, 1.897", \
            "0.1205, 0.1666, 0.2732, 0.4971, 0.9962, 1.9", \
            "0.1913, 0.2589, 0.403, 0.6517, 1.138, 1.972" \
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
            "0.02371, 0.05116, 0.1561, 0.4313, 1.05, 2.081", \
            "0.0458, 0.08259, 0.1873, 0.4623, 1.081, 2.112", \
            "0.06117, 0.1405, 0.2814, 0.5567, 1.175, 2.206", \
            "-0.009026, 0.1746, 0.5043, 0.9233, 1.551, 2.582", \
            "-0.1983, 0.0983, 0.614, 1.253, 2.051, 3.083" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01795, 0.06347, 0.2153, 0.6106, 1.496, 2.971", \
            "0.0344, 0.07075, 0.2153, 0.6107, 1.496, 2.971", \
            "0.07484, 0.1303, 0.2422, 0.6107, 1.496, 2.971", \
            "0.1965, 0.3084, 0.4761, 0.7546, 1.511, 2.971", \
            "0.3412, 0.4875, 0.7368, 1.089, 1.704, 2.999" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06206, 0.08537, 0.1577, 0.343, 0.76, 1.455", \
            "0.09439, 0.1182, 0.1902, 0.3759, 0.7931, 1.488", \
            "0.1545, 0.1834, 0.2575, 0.4434, 0.8602, 1.555", \
            "0.2526, 0.298, 0.383, 0.5688, 0.9851, 1.679", \
            "0.316, 0.3771, 0.48, 0.6692, 1.085, 1.779" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06397, 0.05541, 0.1456, 0.3956, 0.9588, 1.897", \
            "0.03845, 0.05571, 0.1459, 0.396, 0.9587, 1.897", \
            "0.04662, 0.06284, 0.1479, 0.396, 0.9588, 1.897", \
            "0.08194, 0.09533, 0.1626, 0.3988, 0.9593, 1.897", \
            "0.117, 0.1308, 0.1899, 0.4088, 0.9621, 1.898" \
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
            "0.03476, 0.03476, 0.03476, 0.03476, 0.03476, 0.03476", \
            "0.06251, 0.06251, 0.06251, 0.06251, 0.06251, 0.06251", \
            "0.1092, 0.1092, 0.1092, 0.1092, 0.1092, 0.1092", \
            "0.1892, 0.1892, 0.1892, 0.1892, 0.1892, 0.1892", \
            "0.2421, 0.2421, 0.2421, 0.2421, 0.2421, 0.2421" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01791, 0.01791, 0.01791, 0.01791, 0.01791, 0.01791", \
            "0.03918, 0.03918, 0.03918, 0.03918, 0.03918, 0.03918", \
            "0.09585, 0.09585, 0.09585, 0.09585, 0.09585, 0.09585", \
            "0.2576, 0.2576, 0.2576, 0.2576, 0.2576, 0.2576", \
            "0.4322, 0.4322, 0.4322, 0.4322, 0.4322, 0.4322" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.008626, 0.008626, 0.008626, 0.008626, 0.008626, 0.008626", \
            "0.004459, 0.004459, 0.004459, 0.004459, 0.004459, 0.004459", \
            "-0.0008533, -0.0008533, -0.0008533, -0.0008533, -0.0008533, -0.0008533", \
            "-0.0153, -0.0153, -0.0153, -0.0153, -0.0153, -0.0153", \
            "-0.03067, -0.03067, -0.03067, -0.03067, -0.03067, -0.03067" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01882, 0.01882, 0.01882, 0.01882, 0.01882, 0.01882", \
            "0.0731, 0.0731, 0.0731, 0.0731, 0.0731, 0.0731", \
            "0.2429, 0.2429, 0.2429, 0.2429, 0.2429, 0.2429", \
            "0.9304, 0.9304, 0.9304, 0.9304, 0.9304, 0.9304", \
            "1.85, 1.85, 1.85, 1.85, 1.85, 1.85" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.11, 0.1117, 0.1121, 0.1103, 0.1145, 0.1159", \
            "0.1059, 0.1074, 0.1102, 0.1157, 0.1181, 0.1035", \
            "0.1097, 0.1094, 0.1106, 0.1128, 0.1149, 0.1162", \
            "0.1649, 0.1568, 0.1417, 0.1293, 0.1226, 0.12", \
            "0.2508, 0.239, 0.2109, 0.1775, 0.1518, 0.1377" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "-0.0105, -0.008019, -0.007524, -0.006976, -0.006492, -0.006301", \
            "-0.0139, -0.01228, -0.01003, -0.009014, -0.008379, -0.00806", \
            "-0.01103, -0.01132, -0.01055, -0.00934, -0.00851, -0.008082", \
            "0.04085, 0.03237, 0.01777, 0.006314, -0.0001314, -0.003161", \
            "0.1261, 0.113, 0.08365, 0.05084, 0.02713, 0.01418" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06017, 0.06067, 0.06116, 0.06214, 0.06193, 0.06248", \
            "0.0588, 0.05983, 0.0605, 0.06094, 0.06148, 0.06187", \
            "0.06092, 0.06115, 0.06161, 0.06268, 0.0633, 0.06375", \
            "0.07118, 0.06987, 0.06927, 0.06942, 0.06979, 0.07011", \
            "0.08499, 0.08274, 0.08129, 0.08083, 0.08083, 0.08109" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.049, 0.04954, 0.04939, 0.04933, 0.04905, 0.04922", \
            "0.04824, 0.0485, 0.04876, 0.04859, 0.04882, 0.049", \
            "0.04906, 0.04949, 0.04989, 0.05018, 0.05041, 0.05058", \
            "0.05587, 0.05631, 0.05682, 0.05723, 0.05749, 0.05766", \
            "0.06669, 0.06714, 0.06767, 0.06814, 0.06849, 0.06868" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.07244;
      rise_capacitance : 0.07349;
      rise_capacitance_range (0.06416, 0.08282);
      fall_capacitance : 0.0714;
      fall_capacitance_range (0.06189, 0.0809);
      internal_power () {
        rise_power (scalar) {
          values ("-0.04597");
        }
        fall_power (scalar) {
          values ("0.04681");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.02319;
      rise_capacitance : 0.02319;
      rise_capacitance_range (0.02044, 0.02593);
      fall_capacitance : 0.02319;
      fall_capacitance_range (0.02045, 0.02593);
    }
  }
}
