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
            "0.1041, 0.127, 0.1819, 0.3137, 0.608, 1.098", \
            "0.1827, 0.2193, 0.2864, 0.4194, 0.7135, 1.203", \
            "0.3931, 0.478, 0.6134, 0.7804, 1.08, 1.57", \
            "0.5447, 0.6808, 0.8832, 1.11, 1.439, 1.937" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01935, 0.03775, 0.1064, 0.2966, 0.7277, 1.446", \
            "0.02668, 0.04348, 0.1089, 0.2974, 0.7278, 1.446", \
            "0.04871, 0.06844, 0.1222, 0.3008, 0.7289, 1.447", \
            "0.117, 0.1559, 0.2065, 0.34, 0.7394, 1.45", \
            "0.191, 0.2398, 0.2975, 0.4167, 0.7796, 1.466" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.07103, 0.09003, 0.1352, 0.2373, 0.4622, 0.8358", \
            "0.1051, 0.126, 0.1735, 0.2769, 0.5014, 0.8748", \
            "0.1819, 0.212, 0.2709, 0.3778, 0.6031, 0.9764", \
            "0.4125, 0.4851, 0.6088, 0.7586, 0.9967, 1.372", \
            "0.5972, 0.7222, 0.908, 1.111, 1.384, 1.774" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02027, 0.03514, 0.08464, 0.2196, 0.5301, 1.049", \
            "0.02593, 0.0403, 0.0882, 0.221, 0.5304, 1.049", \
            "0.04393, 0.06133, 0.104, 0.2284, 0.5333, 1.05", \
            "0.1065, 0.1423, 0.1899, 0.2816, 0.5527, 1.057", \
            "0.1787, 0.223, 0.2699, 0.355, 0.6044, 1.084" \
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
            "0.1121, 0.1312, 0.1837, 0.318, 0.611, 1.099", \
            "0.1553, 0.1747, 0.2272, 0.3589, 0.6518, 1.14", \
            "0.2532, 0.2755, 0.3298, 0.4606, 0.7534, 1.242", \
            "0.31, 0.3366, 0.3939, 0.5256, 0.8185, 1.306" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01977, 0.03819, 0.1065, 0.2966, 0.7278, 1.446", \
            "0.0199, 0.03838, 0.1067, 0.2971, 0.7278, 1.446", \
            "0.02068, 0.03891, 0.1069, 0.297, 0.7279, 1.446", \
            "0.02638, 0.04356, 0.1089, 0.2975, 0.7279, 1.446", \
            "0.03423, 0.05081, 0.1125, 0.2984, 0.7282, 1.446" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.07468, 0.09326, 0.1382, 0.2403, 0.4654, 0.8394", \
            "0.104, 0.1242, 0.1704, 0.2724, 0.4973, 0.8704", \
            "0.165, 0.1936, 0.2477, 0.3524, 0.577, 0.9499", \
            "0.3185, 0.3791, 0.4765, 0.6108, 0.8438, 1.217", \
            "0.408, 0.5, 0.6471, 0.8334, 1.103, 1.489" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02111, 0.03607, 0.08503, 0.2196, 0.5302, 1.049", \
            "0.02448, 0.03899, 0.08686, 0.2205, 0.5302, 1.049", \
            "0.04103, 0.05465, 0.0973, 0.2248, 0.5317, 1.049", \
            "0.09838, 0.1189, 0.1602, 0.2651, 0.5465, 1.054", \
            "0.1557, 0.1851, 0.241, 0.3454, 0.602, 1.081" \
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
            "0.06529, 0.06529, 0.06529, 0.06529, 0.06529, 0.06529", \
            "0.1255, 0.1255, 0.1255, 0.1255, 0.1255, 0.1255", \
            "0.2448, 0.2448, 0.2448, 0.2448, 0.2448, 0.2448", \
            "0.2897, 0.2897, 0.2897, 0.2897, 0.2897, 0.2897" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01937, 0.01937, 0.01937, 0.01937, 0.01937, 0.01937", \
            "0.04864, 0.04864, 0.04864, 0.04864, 0.04864, 0.04864", \
            "0.1286, 0.1286, 0.1286, 0.1286, 0.1286, 0.1286", \
            "0.4145, 0.4145, 0.4145, 0.4145, 0.4145, 0.4145", \
            "0.7718, 0.7718, 0.7718, 0.7718, 0.7718, 0.7718" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05676, 0.05676, 0.05676, 0.05676, 0.05676, 0.05676", \
            "0.08214, 0.08214, 0.08214, 0.08214, 0.08214, 0.08214", \
            "0.1288, 0.1288, 0.1288, 0.1288, 0.1288, 0.1288", \
            "0.2338, 0.2338, 0.2338, 0.2338, 0.2338, 0.2338", \
            "0.3099, 0.3099, 0.3099, 0.3099, 0.3099, 0.3099" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02435, 0.02435, 0.02435, 0.02435, 0.02435, 0.02435", \
            "0.02801, 0.02801, 0.02801, 0.02801, 0.02801, 0.02801", \
            "0.0427, 0.0427, 0.0427, 0.0427, 0.0427, 0.0427", \
            "0.09181, 0.09181, 0.09181, 0.09181, 0.09181, 0.09181", \
            "0.143, 0.143, 0.143, 0.143, 0.143, 0.143" \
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
            "0.04354, 0.04542, 0.04856, 0.05046, 0.051, 0.05121", \
            "0.05986, 0.06028, 0.06269, 0.0654, 0.06702, 0.06766", \
            "0.1652, 0.1645, 0.166, 0.1693, 0.1722, 0.1739", \
            "0.315, 0.3144, 0.3154, 0.3186, 0.3221, 0.3245" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.08212, 0.08594, 0.08891, 0.08973, 0.08952, 0.09003", \
            "0.08122, 0.08295, 0.08624, 0.08805, 0.08933, 0.08963", \
            "0.09899, 0.09757, 0.09939, 0.1019, 0.1034, 0.1041", \
            "0.2045, 0.2024, 0.2031, 0.2067, 0.2103, 0.2123", \
            "0.3543, 0.3537, 0.3549, 0.358, 0.3626, 0.3656" \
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
            "0.081, 0.08104, 0.08092, 0.08247, 0.08311, 0.08314", \
            "0.08697, 0.08699, 0.0871, 0.0875, 0.08758, 0.08758", \
            "0.124, 0.1238, 0.1236, 0.1228, 0.1227, 0.1232", \
            "0.1785, 0.1783, 0.1784, 0.1782, 0.178, 0.1779" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.08516, 0.08519, 0.08521, 0.08489, 0.08445, 0.08464", \
            "0.0849, 0.08491, 0.08492, 0.08554, 0.08577, 0.08577", \
            "0.09837, 0.09858, 0.09887, 0.09905, 0.09931, 0.09932", \
            "0.1882, 0.1888, 0.1904, 0.192, 0.193, 0.1934", \
            "0.3212, 0.3217, 0.323, 0.3248, 0.327, 0.3283" \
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
