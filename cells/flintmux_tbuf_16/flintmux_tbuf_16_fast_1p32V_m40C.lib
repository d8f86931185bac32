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
    area : 38.1024;
    cell_footprint : "tbuf";
    cell_leakage_power : 1160;
    leakage_power () {
      value : 2411;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 473.8;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 1456;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 297.8;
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
            "0.06586, 0.08564, 0.1387, 0.27, 0.5644, 1.054", \
            "0.09661, 0.1181, 0.1723, 0.3042, 0.5986, 1.088", \
            "0.1402, 0.1661, 0.2226, 0.3548, 0.6492, 1.139", \
            "0.2255, 0.265, 0.3354, 0.4696, 0.7638, 1.254", \
            "0.2911, 0.3437, 0.4326, 0.5753, 0.8734, 1.364" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01935, 0.03775, 0.1064, 0.2966, 0.7277, 1.446", \
            "0.024, 0.04131, 0.108, 0.2972, 0.7279, 1.446", \
            "0.03394, 0.04984, 0.1116, 0.2986, 0.7284, 1.446", \
            "0.05968, 0.07808, 0.1299, 0.3045, 0.731, 1.448", \
            "0.08497, 0.1071, 0.1578, 0.3194, 0.739, 1.452" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.07103, 0.09003, 0.1352, 0.2373, 0.4622, 0.8358", \
            "0.09994, 0.12, 0.1667, 0.2695, 0.4943, 0.8678", \
            "0.1447, 0.1681, 0.2176, 0.3217, 0.547, 0.9205", \
            "0.2329, 0.2668, 0.3289, 0.4374, 0.663, 1.037", \
            "0.3021, 0.3469, 0.4247, 0.5436, 0.7744, 1.15" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02027, 0.03514, 0.08464, 0.2196, 0.5301, 1.049", \
            "0.02409, 0.03844, 0.0868, 0.2207, 0.5304, 1.049", \
            "0.03326, 0.04697, 0.09197, 0.2235, 0.5317, 1.049", \
            "0.0565, 0.07302, 0.1125, 0.2329, 0.5359, 1.053", \
            "0.07993, 0.09958, 0.1395, 0.2518, 0.5469, 1.058" \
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
            "0.08638, 0.1054, 0.1577, 0.2894, 0.5858, 1.074", \
            "0.1104, 0.1295, 0.1822, 0.3159, 0.6091, 1.097", \
            "0.1432, 0.1625, 0.2151, 0.3467, 0.6396, 1.128", \
            "0.204, 0.2243, 0.2775, 0.409, 0.702, 1.19", \
            "0.2466, 0.2687, 0.3229, 0.4544, 0.7472, 1.235" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01977, 0.03819, 0.1065, 0.2966, 0.7278, 1.446", \
            "0.01992, 0.0384, 0.1068, 0.2969, 0.7277, 1.446", \
            "0.02028, 0.03865, 0.1069, 0.2971, 0.7279, 1.446", \
            "0.02274, 0.04045, 0.1075, 0.2971, 0.7279, 1.446", \
            "0.0261, 0.04326, 0.1087, 0.2974, 0.7279, 1.446" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.07468, 0.09326, 0.1382, 0.2403, 0.4654, 0.8394", \
            "0.09936, 0.1191, 0.1651, 0.2672, 0.4922, 0.8653", \
            "0.1349, 0.1583, 0.2078, 0.3116, 0.5362, 0.9093", \
            "0.2079, 0.2422, 0.3042, 0.4142, 0.64, 1.013", \
            "0.2616, 0.306, 0.3821, 0.5031, 0.7364, 1.112" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02111, 0.03607, 0.08503, 0.2196, 0.5302, 1.049", \
            "0.0236, 0.03827, 0.08652, 0.2204, 0.5302, 1.049", \
            "0.03128, 0.04545, 0.09165, 0.223, 0.5312, 1.049", \
            "0.05345, 0.06825, 0.1107, 0.2334, 0.5355, 1.052", \
            "0.07466, 0.09114, 0.134, 0.2527, 0.5487, 1.058" \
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
            "0.03205, 0.03205, 0.03205, 0.03205, 0.03205, 0.03205", \
            "0.06048, 0.06048, 0.06048, 0.06048, 0.06048, 0.06048", \
            "0.0956, 0.0956, 0.0956, 0.0956, 0.0956, 0.0956", \
            "0.1534, 0.1534, 0.1534, 0.1534, 0.1534, 0.1534", \
            "0.1898, 0.1898, 0.1898, 0.1898, 0.1898, 0.1898" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01937, 0.01937, 0.01937, 0.01937, 0.01937, 0.01937", \
            "0.04413, 0.04413, 0.04413, 0.04413, 0.04413, 0.04413", \
            "0.09687, 0.09687, 0.09687, 0.09687, 0.09687, 0.09687", \
            "0.2614, 0.2614, 0.2614, 0.2614, 0.2614, 0.2614", \
            "0.4502, 0.4502, 0.4502, 0.4502, 0.4502, 0.4502" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05676, 0.05676, 0.05676, 0.05676, 0.05676, 0.05676", \
            "0.08044, 0.08044, 0.08044, 0.08044, 0.08044, 0.08044", \
            "0.1145, 0.1145, 0.1145, 0.1145, 0.1145, 0.1145", \
            "0.1786, 0.1786, 0.1786, 0.1786, 0.1786, 0.1786", \
            "0.2249, 0.2249, 0.2249, 0.2249, 0.2249, 0.2249" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02435, 0.02435, 0.02435, 0.02435, 0.02435, 0.02435", \
            "0.02736, 0.02736, 0.02736, 0.02736, 0.02736, 0.02736", \
            "0.03623, 0.03623, 0.03623, 0.03623, 0.03623, 0.03623", \
            "0.06298, 0.06298, 0.06298, 0.06298, 0.06298, 0.06298", \
            "0.08851, 0.08851, 0.08851, 0.08851, 0.08851, 0.08851" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04596, 0.04923, 0.052, 0.05322, 0.05253, 0.05238", \
            "0.04331, 0.04542, 0.04855, 0.05021, 0.05088, 0.05107", \
            "0.04979, 0.05071, 0.05306, 0.05538, 0.05625, 0.05671", \
            "0.08925, 0.08911, 0.09037, 0.09246, 0.09408, 0.09497", \
            "0.1463, 0.146, 0.147, 0.1489, 0.1507, 0.1518" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.08212, 0.08593, 0.08889, 0.08973, 0.08952, 0.08997", \
            "0.08089, 0.08296, 0.0863, 0.08799, 0.08973, 0.08995", \
            "0.08977, 0.08963, 0.09204, 0.09424, 0.09539, 0.09598", \
            "0.1324, 0.1301, 0.1312, 0.1333, 0.1351, 0.136", \
            "0.19, 0.1875, 0.1884, 0.1904, 0.1926, 0.1938" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.08125, 0.08127, 0.08127, 0.08054, 0.08062, 0.08062", \
            "0.08101, 0.08102, 0.08128, 0.08193, 0.08255, 0.08256", \
            "0.08545, 0.08552, 0.08573, 0.08435, 0.08495, 0.08493", \
            "0.1092, 0.1091, 0.109, 0.1098, 0.1099, 0.11", \
            "0.143, 0.143, 0.1429, 0.1423, 0.1436, 0.1436" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.08516, 0.08519, 0.08521, 0.08489, 0.08445, 0.08464", \
            "0.08476, 0.08478, 0.08482, 0.0854, 0.08599, 0.08599", \
            "0.0921, 0.09202, 0.0921, 0.09229, 0.09271, 0.09271", \
            "0.1345, 0.1344, 0.1347, 0.1347, 0.135, 0.135", \
            "0.1953, 0.1951, 0.1955, 0.1956, 0.196, 0.1961" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01781;
      rise_capacitance : 0.01778;
      rise_capacitance_range (0.01324, 0.02231);
      fall_capacitance : 0.01785;
      fall_capacitance_range (0.01352, 0.02219);
      internal_power () {
        rise_power (scalar) {
          values ("-0.009975");
        }
        fall_power (scalar) {
          values ("0.01116");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01914;
      rise_capacitance : 0.01912;
      rise_capacitance_range (0.01782, 0.02041);
      fall_capacitance : 0.01917;
      fall_capacitance_range (0.01788, 0.02045);
    }
  }
}
