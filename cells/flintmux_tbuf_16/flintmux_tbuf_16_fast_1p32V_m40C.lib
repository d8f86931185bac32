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
            "0.06061, 0.08013, 0.1329, 0.264, 0.558, 1.047", \
            "0.0876, 0.1071, 0.1601, 0.2914, 0.5852, 1.075", \
            "0.1363, 0.1606, 0.2161, 0.3484, 0.6425, 1.132", \
            "0.2272, 0.2662, 0.3356, 0.4693, 0.7635, 1.253", \
            "0.296, 0.349, 0.4381, 0.5806, 0.8783, 1.368" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01862, 0.03725, 0.1062, 0.2966, 0.7277, 1.446", \
            "0.02005, 0.03793, 0.1064, 0.2966, 0.7278, 1.446", \
            "0.03134, 0.04691, 0.1103, 0.298, 0.7276, 1.446", \
            "0.0595, 0.07716, 0.1285, 0.3039, 0.731, 1.448", \
            "0.08663, 0.1082, 0.1581, 0.3193, 0.7383, 1.451" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06731, 0.08608, 0.1311, 0.2328, 0.4568, 0.8309", \
            "0.09321, 0.1118, 0.157, 0.259, 0.4833, 0.8568", \
            "0.141, 0.1634, 0.2119, 0.3161, 0.5407, 0.9141", \
            "0.2326, 0.2661, 0.3271, 0.4348, 0.6603, 1.035", \
            "0.3046, 0.3495, 0.4269, 0.5453, 0.7757, 1.151" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01965, 0.03463, 0.08437, 0.2195, 0.5302, 1.049", \
            "0.02066, 0.03528, 0.08461, 0.2197, 0.5302, 1.049", \
            "0.03136, 0.04464, 0.0906, 0.2223, 0.5304, 1.049", \
            "0.05587, 0.07177, 0.1109, 0.2317, 0.5359, 1.053", \
            "0.08056, 0.09974, 0.139, 0.2508, 0.5461, 1.058" \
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
            "0.08414, 0.1031, 0.1554, 0.2863, 0.5803, 1.068", \
            "0.1082, 0.1273, 0.1801, 0.3123, 0.6048, 1.093", \
            "0.1426, 0.1618, 0.2145, 0.3461, 0.6391, 1.127", \
            "0.2054, 0.2258, 0.2789, 0.4106, 0.7034, 1.192", \
            "0.2493, 0.2715, 0.3259, 0.4573, 0.7502, 1.238" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01979, 0.03819, 0.1065, 0.2966, 0.7278, 1.446", \
            "0.01986, 0.03824, 0.1067, 0.2971, 0.7278, 1.446", \
            "0.02026, 0.03856, 0.1066, 0.2971, 0.7277, 1.446", \
            "0.02278, 0.04048, 0.1076, 0.2971, 0.7278, 1.446", \
            "0.02635, 0.04349, 0.1089, 0.2975, 0.728, 1.446" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.07235, 0.09087, 0.1357, 0.2373, 0.4616, 0.835", \
            "0.0935, 0.1122, 0.1572, 0.2592, 0.4834, 0.8566", \
            "0.1314, 0.1541, 0.2029, 0.3065, 0.5308, 0.9039", \
            "0.208, 0.2419, 0.3033, 0.4129, 0.6385, 1.012", \
            "0.2638, 0.3082, 0.3845, 0.5054, 0.7385, 1.114" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02096, 0.03596, 0.08497, 0.2196, 0.5302, 1.049", \
            "0.02164, 0.03633, 0.08519, 0.2198, 0.5303, 1.049", \
            "0.02984, 0.0439, 0.09045, 0.2222, 0.5304, 1.049", \
            "0.05298, 0.0675, 0.1097, 0.2326, 0.5352, 1.051", \
            "0.07531, 0.09161, 0.1342, 0.2526, 0.548, 1.058" \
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
            "0.02818, 0.02818, 0.02818, 0.02818, 0.02818, 0.02818", \
            "0.05535, 0.05535, 0.05535, 0.05535, 0.05535, 0.05535", \
            "0.09318, 0.09318, 0.09318, 0.09318, 0.09318, 0.09318", \
            "0.1543, 0.1543, 0.1543, 0.1543, 0.1543, 0.1543", \
            "0.192, 0.192, 0.192, 0.192, 0.192, 0.192" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01556, 0.01556, 0.01556, 0.01556, 0.01556, 0.01556", \
            "0.03989, 0.03989, 0.03989, 0.03989, 0.03989, 0.03989", \
            "0.09903, 0.09903, 0.09903, 0.09903, 0.09903, 0.09903", \
            "0.283, 0.283, 0.283, 0.283, 0.283, 0.283", \
            "0.4948, 0.4948, 0.4948, 0.4948, 0.4948, 0.4948" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05417, 0.05417, 0.05417, 0.05417, 0.05417, 0.05417", \
            "0.07845, 0.07845, 0.07845, 0.07845, 0.07845, 0.07845", \
            "0.1143, 0.1143, 0.1143, 0.1143, 0.1143, 0.1143", \
            "0.1817, 0.1817, 0.1817, 0.1817, 0.1817, 0.1817", \
            "0.2301, 0.2301, 0.2301, 0.2301, 0.2301, 0.2301" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02394, 0.02394, 0.02394, 0.02394, 0.02394, 0.02394", \
            "0.02637, 0.02637, 0.02637, 0.02637, 0.02637, 0.02637", \
            "0.03556, 0.03556, 0.03556, 0.03556, 0.03556, 0.03556", \
            "0.06436, 0.06436, 0.06436, 0.06436, 0.06436, 0.06436", \
            "0.09174, 0.09174, 0.09174, 0.09174, 0.09174, 0.09174" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04612, 0.04954, 0.05182, 0.05185, 0.05192, 0.05312", \
            "0.04339, 0.0457, 0.04864, 0.04974, 0.04985, 0.05001", \
            "0.04986, 0.05085, 0.05322, 0.05543, 0.05659, 0.05704", \
            "0.09195, 0.09173, 0.093, 0.09495, 0.0966, 0.09753", \
            "0.1533, 0.1529, 0.1539, 0.1558, 0.1575, 0.1587" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.08197, 0.08594, 0.08868, 0.08882, 0.0864, 0.08492", \
            "0.08074, 0.08322, 0.08648, 0.08729, 0.08658, 0.08418", \
            "0.08972, 0.08997, 0.09236, 0.09459, 0.09434, 0.09257", \
            "0.1345, 0.1326, 0.1334, 0.1355, 0.137, 0.1366", \
            "0.1961, 0.1941, 0.1947, 0.1967, 0.1986, 0.1993" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0812, 0.08119, 0.08115, 0.08124, 0.08069, 0.08079", \
            "0.08116, 0.08123, 0.08089, 0.08083, 0.08074, 0.08081", \
            "0.08595, 0.08596, 0.08585, 0.08519, 0.08565, 0.08565", \
            "0.1113, 0.1113, 0.1113, 0.1107, 0.1106, 0.1106", \
            "0.1476, 0.1476, 0.1476, 0.1471, 0.147, 0.147" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.08483, 0.08488, 0.08486, 0.08449, 0.08489, 0.08447", \
            "0.08477, 0.08479, 0.08482, 0.08521, 0.08436, 0.08435", \
            "0.09229, 0.09228, 0.09227, 0.09225, 0.09294, 0.09294", \
            "0.1371, 0.1372, 0.1373, 0.1373, 0.1375, 0.1375", \
            "0.2019, 0.2021, 0.2023, 0.2024, 0.2025, 0.2025" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01779;
      rise_capacitance : 0.01772;
      rise_capacitance_range (0.01325, 0.0222);
      fall_capacitance : 0.01786;
      fall_capacitance_range (0.01353, 0.0222);
      internal_power () {
        rise_power (scalar) {
          values ("-0.009989");
        }
        fall_power (scalar) {
          values ("0.01115");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01918;
      rise_capacitance : 0.01917;
      rise_capacitance_range (0.01789, 0.02046);
      fall_capacitance : 0.01918;
      fall_capacitance_range (0.01789, 0.02046);
    }
  }
}
