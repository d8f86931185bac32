/* flintmux_tbuf_16_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_16_typ_1p20V_25C) {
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
  operating_conditions (flintmux_tbuf_16_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_tbuf_16_typ_1p20V_25C;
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
    area : 38.1024;
    cell_footprint : "tbuf";
    cell_leakage_power : 732.1;
    leakage_power () {
      value : 1132;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 481.2;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 915.7;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 399.6;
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
            "0.09351, 0.1224, 0.2038, 0.4103, 0.874, 1.646", \
            "0.1395, 0.1708, 0.2536, 0.4609, 0.924, 1.696", \
            "0.2385, 0.2838, 0.3748, 0.5822, 1.045, 1.817", \
            "0.4956, 0.5893, 0.7519, 0.9806, 1.444, 2.215", \
            "0.7199, 0.8655, 1.115, 1.412, 1.888, 2.659" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02738, 0.05571, 0.1638, 0.4615, 1.134, 2.255", \
            "0.03405, 0.06043, 0.1655, 0.462, 1.134, 2.255", \
            "0.05946, 0.08442, 0.1752, 0.4646, 1.135, 2.255", \
            "0.1311, 0.1798, 0.2611, 0.4907, 1.14, 2.257", \
            "0.2066, 0.2799, 0.3833, 0.5681, 1.16, 2.262" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1075, 0.1358, 0.2031, 0.3554, 0.6916, 1.25", \
            "0.1457, 0.1755, 0.2447, 0.3979, 0.7335, 1.292", \
            "0.2393, 0.2783, 0.3564, 0.5129, 0.849, 1.407", \
            "0.5103, 0.5856, 0.7267, 0.9215, 1.263, 1.823", \
            "0.7778, 0.9006, 1.123, 1.394, 1.767, 2.329" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03032, 0.05211, 0.1242, 0.3206, 0.7726, 1.528", \
            "0.0352, 0.05634, 0.1269, 0.3219, 0.7726, 1.528", \
            "0.05591, 0.07706, 0.141, 0.3288, 0.7745, 1.528", \
            "0.1219, 0.1623, 0.2326, 0.3781, 0.7897, 1.535", \
            "0.1957, 0.2599, 0.3527, 0.4775, 0.8322, 1.548" \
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
            "0.1263, 0.1541, 0.2344, 0.4409, 0.9024, 1.67", \
            "0.1594, 0.1874, 0.2682, 0.4751, 0.9354, 1.703", \
            "0.2217, 0.2498, 0.3304, 0.5364, 0.9967, 1.764", \
            "0.366, 0.3965, 0.478, 0.6829, 1.143, 1.91", \
            "0.4832, 0.5182, 0.6021, 0.8074, 1.268, 2.034" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02849, 0.05661, 0.164, 0.4615, 1.134, 2.255", \
            "0.02862, 0.05678, 0.164, 0.4615, 1.134, 2.255", \
            "0.02918, 0.05711, 0.1641, 0.4616, 1.134, 2.255", \
            "0.03417, 0.06089, 0.1657, 0.4619, 1.134, 2.255", \
            "0.04258, 0.06809, 0.1686, 0.4626, 1.134, 2.255" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.114, 0.1417, 0.2086, 0.3608, 0.6966, 1.254", \
            "0.1495, 0.1781, 0.2456, 0.3983, 0.733, 1.29", \
            "0.2363, 0.2718, 0.3456, 0.4998, 0.8345, 1.391", \
            "0.4547, 0.5255, 0.6406, 0.8136, 1.15, 1.707", \
            "0.6389, 0.7471, 0.9193, 1.14, 1.495, 2.053" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03204, 0.05385, 0.1249, 0.3207, 0.7726, 1.528", \
            "0.03414, 0.05554, 0.1261, 0.3215, 0.7726, 1.528", \
            "0.04918, 0.06878, 0.1347, 0.3246, 0.7733, 1.528", \
            "0.1174, 0.1403, 0.1931, 0.3525, 0.7816, 1.531", \
            "0.1885, 0.2218, 0.2839, 0.422, 0.8105, 1.54" \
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
            "0.04036, 0.04036, 0.04036, 0.04036, 0.04036, 0.04036", \
            "0.07917, 0.07917, 0.07917, 0.07917, 0.07917, 0.07917", \
            "0.1555, 0.1555, 0.1555, 0.1555, 0.1555, 0.1555", \
            "0.3261, 0.3261, 0.3261, 0.3261, 0.3261, 0.3261", \
            "0.4317, 0.4317, 0.4317, 0.4317, 0.4317, 0.4317" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02376, 0.02376, 0.02376, 0.02376, 0.02376, 0.02376", \
            "0.05215, 0.05215, 0.05215, 0.05215, 0.05215, 0.05215", \
            "0.1339, 0.1339, 0.1339, 0.1339, 0.1339, 0.1339", \
            "0.4205, 0.4205, 0.4205, 0.4205, 0.4205, 0.4205", \
            "0.7699, 0.7699, 0.7699, 0.7699, 0.7699, 0.7699" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.07852, 0.07852, 0.07852, 0.07852, 0.07852, 0.07852", \
            "0.1102, 0.1102, 0.1102, 0.1102, 0.1102, 0.1102", \
            "0.1714, 0.1714, 0.1714, 0.1714, 0.1714, 0.1714", \
            "0.3144, 0.3144, 0.3144, 0.3144, 0.3144, 0.3144", \
            "0.4294, 0.4294, 0.4294, 0.4294, 0.4294, 0.4294" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03415, 0.03415, 0.03415, 0.03415, 0.03415, 0.03415", \
            "0.03709, 0.03709, 0.03709, 0.03709, 0.03709, 0.03709", \
            "0.05105, 0.05105, 0.05105, 0.05105, 0.05105, 0.05105", \
            "0.1052, 0.1052, 0.1052, 0.1052, 0.1052, 0.1052", \
            "0.1615, 0.1615, 0.1615, 0.1615, 0.1615, 0.1615" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03816, 0.04073, 0.04272, 0.04313, 0.0428, 0.04281", \
            "0.03486, 0.03676, 0.03926, 0.04073, 0.04115, 0.04129", \
            "0.03684, 0.03764, 0.03964, 0.04158, 0.04257, 0.04296", \
            "0.07255, 0.07164, 0.0728, 0.07503, 0.07683, 0.07781", \
            "0.1294, 0.1278, 0.128, 0.1302, 0.1325, 0.1339" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06658, 0.06982, 0.0718, 0.07219, 0.07179, 0.07192", \
            "0.06394, 0.06624, 0.06888, 0.07001, 0.0705, 0.07059", \
            "0.06701, 0.06719, 0.0692, 0.07104, 0.07184, 0.07226", \
            "0.1052, 0.102, 0.1017, 0.104, 0.1059, 0.1069", \
            "0.1634, 0.1596, 0.1584, 0.1602, 0.163, 0.1646" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06518, 0.06518, 0.06513, 0.06457, 0.06501, 0.06528", \
            "0.06424, 0.06422, 0.06416, 0.06354, 0.06351, 0.06385", \
            "0.06518, 0.06519, 0.06507, 0.06504, 0.06505, 0.06527", \
            "0.07629, 0.07629, 0.07625, 0.07642, 0.07633, 0.07637", \
            "0.09489, 0.0948, 0.09479, 0.0946, 0.09449, 0.09445" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06831, 0.06841, 0.06844, 0.06814, 0.06818, 0.06818", \
            "0.06712, 0.06715, 0.06714, 0.06787, 0.06786, 0.06786", \
            "0.06915, 0.06915, 0.06916, 0.06923, 0.06924, 0.06925", \
            "0.09613, 0.09659, 0.09739, 0.09796, 0.09821, 0.09829", \
            "0.1427, 0.1432, 0.1443, 0.1456, 0.1466, 0.1469" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01709;
      rise_capacitance : 0.01703;
      rise_capacitance_range (0.0128, 0.02126);
      fall_capacitance : 0.01715;
      fall_capacitance_range (0.01305, 0.02124);
      internal_power () {
        rise_power (scalar) {
          values ("-0.007998");
        }
        fall_power (scalar) {
          values ("0.008877");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01828;
      rise_capacitance : 0.0183;
      rise_capacitance_range (0.01704, 0.01956);
      fall_capacitance : 0.01825;
      fall_capacitance_range (0.01699, 0.01951);
    }
  }
}
