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
            "0.04301, 0.0588, 0.1113, 0.2467, 0.5503, 1.055", \
            "0.06422, 0.07947, 0.1323, 0.2684, 0.5712, 1.076", \
            "0.09536, 0.1114, 0.1634, 0.2996, 0.6032, 1.108", \
            "0.1508, 0.1723, 0.2279, 0.3646, 0.6686, 1.173", \
            "0.191, 0.2163, 0.2804, 0.42, 0.7277, 1.233" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01786, 0.03664, 0.1081, 0.299, 0.7285, 1.444", \
            "0.01943, 0.03736, 0.1085, 0.2994, 0.7288, 1.444", \
            "0.02564, 0.04082, 0.1093, 0.2997, 0.729, 1.444", \
            "0.04161, 0.05795, 0.1174, 0.3037, 0.7305, 1.445", \
            "0.05751, 0.07546, 0.133, 0.313, 0.7375, 1.448" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04256, 0.05437, 0.09156, 0.1868, 0.4002, 0.7555", \
            "0.06485, 0.07689, 0.1147, 0.2112, 0.4247, 0.7794", \
            "0.09558, 0.1092, 0.1474, 0.2435, 0.4571, 0.8119", \
            "0.1476, 0.1659, 0.2105, 0.3083, 0.5226, 0.8776", \
            "0.1822, 0.204, 0.2574, 0.3607, 0.5801, 0.9372" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01353, 0.02584, 0.07371, 0.2025, 0.4926, 0.9758", \
            "0.01579, 0.02739, 0.07445, 0.2031, 0.4928, 0.9759", \
            "0.02219, 0.03253, 0.07634, 0.2038, 0.4934, 0.9759", \
            "0.03902, 0.05022, 0.08839, 0.2097, 0.496, 0.9774", \
            "0.0557, 0.06815, 0.1067, 0.2221, 0.5063, 0.9829" \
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
            "0.0276, 0.04205, 0.09308, 0.2282, 0.5319, 1.036", \
            "0.04217, 0.06218, 0.12, 0.2567, 0.5596, 1.064", \
            "0.043, 0.07971, 0.1661, 0.3256, 0.6369, 1.143", \
            "-0.06927, 0.01916, 0.2041, 0.4751, 0.879, 1.433", \
            "-0.3013, -0.1581, 0.1335, 0.5373, 1.075, 1.729" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01917, 0.03754, 0.1084, 0.2993, 0.7291, 1.445", \
            "0.02862, 0.04777, 0.1149, 0.301, 0.7292, 1.445", \
            "0.05646, 0.08085, 0.1513, 0.326, 0.7376, 1.447", \
            "0.1484, 0.1897, 0.2896, 0.4786, 0.8663, 1.528", \
            "0.253, 0.3115, 0.446, 0.6709, 1.074, 1.719" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04009, 0.05065, 0.08677, 0.1819, 0.3966, 0.7523", \
            "0.05963, 0.07068, 0.1073, 0.2035, 0.4168, 0.7714", \
            "0.08467, 0.09716, 0.1348, 0.2304, 0.4445, 0.7994", \
            "0.1241, 0.142, 0.1858, 0.2838, 0.4983, 0.8535", \
            "0.1452, 0.1691, 0.2217, 0.3251, 0.5434, 0.9004" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01315, 0.02587, 0.07374, 0.2026, 0.4927, 0.9762", \
            "0.01406, 0.02659, 0.07425, 0.2032, 0.4931, 0.9761", \
            "0.01686, 0.02882, 0.07495, 0.2035, 0.4931, 0.9762", \
            "0.02649, 0.03849, 0.08117, 0.2061, 0.4943, 0.9769", \
            "0.03718, 0.05002, 0.09157, 0.2129, 0.4998, 0.9797" \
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
            "0.03095, 0.03095, 0.03095, 0.03095, 0.03095, 0.03095", \
            "0.04882, 0.04882, 0.04882, 0.04882, 0.04882, 0.04882", \
            "0.06786, 0.06786, 0.06786, 0.06786, 0.06786, 0.06786", \
            "0.1042, 0.1042, 0.1042, 0.1042, 0.1042, 0.1042", \
            "0.1292, 0.1292, 0.1292, 0.1292, 0.1292, 0.1292" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01649, 0.01649, 0.01649, 0.01649, 0.01649, 0.01649", \
            "0.03085, 0.03085, 0.03085, 0.03085, 0.03085, 0.03085", \
            "0.05585, 0.05585, 0.05585, 0.05585, 0.05585, 0.05585", \
            "0.1343, 0.1343, 0.1343, 0.1343, 0.1343, 0.1343", \
            "0.2214, 0.2214, 0.2214, 0.2214, 0.2214, 0.2214" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01646, 0.01646, 0.01646, 0.01646, 0.01646, 0.01646", \
            "0.02216, 0.02216, 0.02216, 0.02216, 0.02216, 0.02216", \
            "0.04366, 0.04366, 0.04366, 0.04366, 0.04366, 0.04366", \
            "0.1315, 0.1315, 0.1315, 0.1315, 0.1315, 0.1315", \
            "0.2564, 0.2564, 0.2564, 0.2564, 0.2564, 0.2564" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01949, 0.01949, 0.01949, 0.01949, 0.01949, 0.01949", \
            "0.07263, 0.07263, 0.07263, 0.07263, 0.07263, 0.07263", \
            "0.2367, 0.2367, 0.2367, 0.2367, 0.2367, 0.2367", \
            "0.8957, 0.8957, 0.8957, 0.8957, 0.8957, 0.8957", \
            "1.783, 1.783, 1.783, 1.783, 1.783, 1.783" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.005306, 0.005808, 0.006283, 0.006612, 0.006575, 0.006476", \
            "0.005147, 0.005447, 0.005953, 0.006726, 0.00611, 0.006135", \
            "0.007384, 0.007484, 0.007845, 0.0082, 0.008461, 0.008537", \
            "0.0194, 0.01916, 0.01915, 0.01941, 0.01966, 0.01981", \
            "0.03667, 0.03602, 0.03567, 0.03567, 0.03583, 0.03598" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01371, 0.01422, 0.01465, 0.01481, 0.01437, 0.01464", \
            "0.01373, 0.01407, 0.0146, 0.01525, 0.0153, 0.01534", \
            "0.01617, 0.01631, 0.01674, 0.01718, 0.01758, 0.01766", \
            "0.02863, 0.0283, 0.02833, 0.02866, 0.02894, 0.0291", \
            "0.04625, 0.04548, 0.045, 0.04509, 0.04541, 0.04557" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01959, 0.0196, 0.01958, 0.01943, 0.01952, 0.01952", \
            "0.01995, 0.01996, 0.01995, 0.01991, 0.01989, 0.01989", \
            "0.02261, 0.02261, 0.02258, 0.02307, 0.02308, 0.02308", \
            "0.03479, 0.03479, 0.03474, 0.03468, 0.0347, 0.0347", \
            "0.05156, 0.0516, 0.05152, 0.05147, 0.05152, 0.05153" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0195, 0.0195, 0.0195, 0.01926, 0.01878, 0.01935", \
            "0.01985, 0.01985, 0.01981, 0.01986, 0.02015, 0.02015", \
            "0.02245, 0.02247, 0.02246, 0.02266, 0.023, 0.02301", \
            "0.03455, 0.03456, 0.03456, 0.03461, 0.03463, 0.03464", \
            "0.05125, 0.05128, 0.05126, 0.05129, 0.05125, 0.0513" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004793;
      rise_capacitance : 0.004791;
      rise_capacitance_range (0.004773, 0.004809);
      fall_capacitance : 0.004795;
      fall_capacitance_range (0.00479, 0.004799);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0004624");
        }
        fall_power (scalar) {
          values ("0.009691");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007515;
      rise_capacitance : 0.007526;
      rise_capacitance_range (0.007491, 0.007561);
      fall_capacitance : 0.007503;
      fall_capacitance_range (0.007476, 0.00753);
    }
  }
}
