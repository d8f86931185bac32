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
  lu_table_template (flintmux_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  power_lut_template (flintmux_power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  cell (flintmux_tinv_16) {
    area : 67.1328;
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
      three_state : "TE_B";
      min_capacitance : 0.016;
      max_capacitance : 2.4;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4");
          values ( \
            "0.04477, 0.07515, 0.1807, 0.4578, 1.081", \
            "0.06372, 0.09605, 0.2025, 0.4812, 1.105", \
            "0.08811, 0.1324, 0.255, 0.5347, 1.158", \
            "0.1343, 0.2084, 0.3912, 0.7355, 1.375", \
            "0.1686, 0.2678, 0.5078, 0.9301, 1.653" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4");
          values ( \
            "0.0313, 0.06999, 0.217, 0.6104, 1.496", \
            "0.03754, 0.07273, 0.2171, 0.6107, 1.496", \
            "0.05925, 0.09817, 0.2321, 0.6111, 1.496", \
            "0.1288, 0.1849, 0.3393, 0.6939, 1.516", \
            "0.1953, 0.2712, 0.4602, 0.8436, 1.629" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4");
          values ( \
            "0.04759, 0.06961, 0.1416, 0.3275, 0.7458", \
            "0.06159, 0.08609, 0.1596, 0.3477, 0.7661", \
            "0.08598, 0.1222, 0.2142, 0.4069, 0.8262", \
            "0.1325, 0.2012, 0.3603, 0.6271, 1.081", \
            "0.1698, 0.2631, 0.4815, 0.8355, 1.381" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4");
          values ( \
            "0.02622, 0.05172, 0.1452, 0.3956, 0.9587", \
            "0.02962, 0.05421, 0.1456, 0.396, 0.9587", \
            "0.04637, 0.07573, 0.1636, 0.3987, 0.9588", \
            "0.1205, 0.1666, 0.2732, 0.4971, 0.9962", \
            "0.1913, 0.2589, 0.403, 0.6517, 1.138" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4");
          values ( \
            "0.02371, 0.05116, 0.1561, 0.4315, 1.05", \
            "0.0458, 0.08259, 0.1873, 0.4623, 1.081", \
            "0.06117, 0.1405, 0.2814, 0.5567, 1.175", \
            "-0.009026, 0.1746, 0.5043, 0.9233, 1.551", \
            "-0.1983, 0.0983, 0.614, 1.253, 2.051" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4");
          values ( \
            "0.01795, 0.06347, 0.2153, 0.6105, 1.496", \
            "0.0344, 0.07075, 0.2153, 0.6107, 1.496", \
            "0.07484, 0.1303, 0.2422, 0.6107, 1.496", \
            "0.1965, 0.3084, 0.4761, 0.7546, 1.511", \
            "0.3412, 0.4875, 0.7368, 1.089, 1.704" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4");
          values ( \
            "0.06206, 0.08537, 0.1577, 0.3434, 0.761", \
            "0.09439, 0.1182, 0.1902, 0.3759, 0.7931", \
            "0.1545, 0.1834, 0.2575, 0.4434, 0.8602", \
            "0.2526, 0.298, 0.383, 0.5688, 0.9851", \
            "0.316, 0.3771, 0.48, 0.6692, 1.085" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4");
          values ( \
            "0.06397, 0.05541, 0.1456, 0.3956, 0.9588", \
            "0.03845, 0.05571, 0.1459, 0.396, 0.9587", \
            "0.04662, 0.06284, 0.1479, 0.396, 0.9588", \
            "0.08194, 0.09533, 0.1626, 0.3988, 0.9593", \
            "0.117, 0.1308, 0.1899, 0.4088, 0.9621" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4");
          values ( \
            "0.03476, 0.03476, 0.03476, 0.03476, 0.03476", \
            "0.06251, 0.06251, 0.06251, 0.06251, 0.06251", \
            "0.1092, 0.1092, 0.1092, 0.1092, 0.1092", \
            "0.1892, 0.1892, 0.1892, 0.1892, 0.1892", \
            "0.2421, 0.2421, 0.2421, 0.2421, 0.2421" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4");
          values ( \
            "0.01791, 0.01791, 0.01791, 0.01791, 0.01791", \
            "0.03918, 0.03918, 0.03918, 0.03918, 0.03918", \
            "0.09585, 0.09585, 0.09585, 0.09585, 0.09585", \
            "0.2576, 0.2576, 0.2576, 0.2576, 0.2576", \
            "0.4322, 0.4322, 0.4322, 0.4322, 0.4322" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4");
          values ( \
            "0.008626, 0.008626, 0.008626, 0.008626, 0.008626", \
            "0.004459, 0.004459, 0.004459, 0.004459, 0.004459", \
            "-0.0008533, -0.0008533, -0.0008533, -0.0008533, -0.0008533", \
            "-0.0153, -0.0153, -0.0153, -0.0153, -0.0153", \
            "-0.03067, -0.03067, -0.03067, -0.03067, -0.03067" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4");
          values ( \
            "0.01882, 0.01882, 0.01882, 0.01882, 0.01882", \
            "0.0731, 0.0731, 0.0731, 0.0731, 0.0731", \
            "0.2429, 0.2429, 0.2429, 0.2429, 0.2429", \
            "0.9304, 0.9304, 0.9304, 0.9304, 0.9304", \
            "1.85, 1.85, 1.85, 1.85, 1.85" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4");
          values ( \
            "0.11, 0.1117, 0.1121, 0.106, 0.1115", \
            "0.1059, 0.1074, 0.1102, 0.1154, 0.1181", \
            "0.1097, 0.1094, 0.1106, 0.1129, 0.1149", \
            "0.1649, 0.1568, 0.1417, 0.1293, 0.1226", \
            "0.2508, 0.239, 0.2109, 0.1775, 0.1518" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4");
          values ( \
            "-0.0105, -0.008019, -0.007545, -0.006546, -0.005264", \
            "-0.0139, -0.01228, -0.00997, -0.008289, -0.007625", \
            "-0.01103, -0.01132, -0.01055, -0.00934, -0.00851", \
            "0.04085, 0.03237, 0.01777, 0.006314, -0.0001314", \
            "0.1261, 0.113, 0.08365, 0.05084, 0.02713" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4");
          values ( \
            "0.06017, 0.06067, 0.06116, 0.06186, 0.06205", \
            "0.0588, 0.05983, 0.0605, 0.06095, 0.06148", \
            "0.06092, 0.06115, 0.06161, 0.06268, 0.0633", \
            "0.07118, 0.06987, 0.06927, 0.06942, 0.06979", \
            "0.08499, 0.08274, 0.08129, 0.08083, 0.08083" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4");
          values ( \
            "0.049, 0.04954, 0.04939, 0.04953, 0.04898", \
            "0.04824, 0.0485, 0.04876, 0.04859, 0.04882", \
            "0.04906, 0.04949, 0.04989, 0.05018, 0.05041", \
            "0.05587, 0.05631, 0.05682, 0.05723, 0.05749", \
            "0.06669, 0.06714, 0.06767, 0.06814, 0.06849" \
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
