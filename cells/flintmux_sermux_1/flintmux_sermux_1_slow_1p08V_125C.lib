/* flintmux_sermux_1_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_sermux_1_slow_1p08V_125C) {
  comment : "flintmux slow_1p08V_125C: post-layout, own ngspice characterization";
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (flintmux_sermux_1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_sermux_1_slow_1p08V_125C;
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
  lu_table_template (flintmux_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.3294, 1.263");
    index_2 ("0.0186, 0.3294, 1.263");
  }
  cell (flintmux_sermux_1) {
    area : 146.9664;
    cell_footprint : "sermux";
    cell_leakage_power : 10360;
    leakage_power () {
      value : 10380;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 9292;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 11160;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 9943;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 11030;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 10080;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 11040;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 9960;
      when : "D0&D1&CK";
    }
    pin (Y) {
      direction : "output";
      function : "(CK&IQD0)|(!CK&IQD1)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.3189, 0.3379, 0.3881, 0.5, 0.7426, 1.145", \
            "0.3665, 0.3851, 0.4356, 0.548, 0.7913, 1.192", \
            "0.479, 0.4976, 0.5482, 0.6605, 0.9032, 1.304", \
            "0.7866, 0.8054, 0.8561, 0.9685, 1.211, 1.612", \
            "1.082, 1.101, 1.152, 1.264, 1.506, 1.907" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04527, 0.05911, 0.1106, 0.2568, 0.5982, 1.171", \
            "0.04544, 0.05927, 0.1107, 0.2571, 0.5984, 1.171", \
            "0.04554, 0.05943, 0.111, 0.2572, 0.5985, 1.171", \
            "0.04646, 0.06026, 0.1114, 0.2575, 0.5987, 1.171", \
            "0.0474, 0.06097, 0.1118, 0.2575, 0.5987, 1.171" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.3172, 0.3351, 0.3803, 0.4668, 0.6378, 0.9151", \
            "0.3647, 0.3827, 0.428, 0.5152, 0.687, 0.9631", \
            "0.4777, 0.4957, 0.541, 0.628, 0.7991, 1.075", \
            "0.782, 0.8, 0.8454, 0.9325, 1.103, 1.379", \
            "1.07, 1.088, 1.133, 1.221, 1.392, 1.668" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0465, 0.0579, 0.09453, 0.1869, 0.401, 0.7672", \
            "0.04657, 0.05797, 0.09463, 0.1873, 0.4013, 0.7672", \
            "0.04662, 0.05801, 0.09477, 0.1872, 0.4012, 0.7672", \
            "0.04673, 0.05811, 0.0949, 0.1871, 0.4013, 0.7674", \
            "0.04657, 0.05809, 0.09499, 0.1878, 0.4016, 0.7673" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.3163, 0.334, 0.3833, 0.4943, 0.7368, 1.139", \
            "0.3585, 0.3764, 0.4258, 0.5375, 0.7804, 1.181", \
            "0.4685, 0.4864, 0.5357, 0.6473, 0.8895, 1.29", \
            "0.7635, 0.7814, 0.8307, 0.9421, 1.185, 1.585", \
            "1.032, 1.05, 1.099, 1.211, 1.453, 1.854" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04215, 0.05618, 0.1083, 0.2558, 0.5978, 1.17", \
            "0.04228, 0.05616, 0.1085, 0.256, 0.5981, 1.17", \
            "0.04217, 0.05616, 0.1085, 0.256, 0.5981, 1.17", \
            "0.04231, 0.05622, 0.1085, 0.256, 0.5982, 1.171", \
            "0.04234, 0.05644, 0.1086, 0.2561, 0.5983, 1.171" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.3284, 0.3466, 0.3923, 0.479, 0.6498, 0.927", \
            "0.3706, 0.3889, 0.4346, 0.522, 0.6935, 0.9695", \
            "0.4802, 0.4984, 0.5442, 0.6315, 0.8023, 1.078", \
            "0.7765, 0.7948, 0.8406, 0.9279, 1.099, 1.375", \
            "1.049, 1.067, 1.113, 1.2, 1.371, 1.647" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04819, 0.05947, 0.09557, 0.1874, 0.4013, 0.7673", \
            "0.04827, 0.05958, 0.09567, 0.1875, 0.4016, 0.7675", \
            "0.0484, 0.0597, 0.09579, 0.1876, 0.4016, 0.7676", \
            "0.04891, 0.06021, 0.09625, 0.1879, 0.4016, 0.7677", \
            "0.04944, 0.06074, 0.0968, 0.1883, 0.4018, 0.7677" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1157, 0.1159, 0.1163, 0.1167, 0.1165, 0.1183", \
            "0.1128, 0.1129, 0.1132, 0.1134, 0.1143, 0.1144", \
            "0.1112, 0.1114, 0.1117, 0.1122, 0.1131, 0.1132", \
            "0.1226, 0.1228, 0.1231, 0.1235, 0.1238, 0.124", \
            "0.1507, 0.1509, 0.1512, 0.1515, 0.1518, 0.1519" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1181, 0.1183, 0.1187, 0.1192, 0.1189, 0.1205", \
            "0.1151, 0.1153, 0.1158, 0.1159, 0.1168, 0.1168", \
            "0.1136, 0.1138, 0.1143, 0.1147, 0.1155, 0.1155", \
            "0.125, 0.1252, 0.1256, 0.126, 0.1262, 0.1263", \
            "0.1531, 0.1532, 0.1536, 0.154, 0.1542, 0.1543" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00569;
      rise_capacitance : 0.005689;
      rise_capacitance_range (0.005688, 0.00569);
      fall_capacitance : 0.00569;
      fall_capacitance_range (0.00569, 0.005691);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1997, 0.04951, -0.2006", \
            "0.3644, 0.215, -0.03666", \
            "0.7056, 0.5549, 0.2994" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1363, -0.034, -0.3414", \
            "0.2947, 0.122, -0.1856", \
            "0.6289, 0.4538, 0.1415" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.08873, 0.0356, 0.2649", \
            "-0.2533, -0.1285, 0.1016", \
            "-0.5725, -0.4511, -0.2211" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.01397, 0.1335, 0.4263", \
            "-0.1678, -0.02109, 0.2669", \
            "-0.474, -0.3304, -0.04692" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005689;
      rise_capacitance : 0.005688;
      rise_capacitance_range (0.005686, 0.00569);
      fall_capacitance : 0.00569;
      fall_capacitance_range (0.005689, 0.00569);
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1415, -0.01603, -0.3098", \
            "0.3064, 0.146, -0.1479", \
            "0.643, 0.4821, 0.1851" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1523, 0.01671, -0.2197", \
            "0.3128, 0.1736, -0.06424", \
            "0.6467, 0.5041, 0.26" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.01503, 0.1222, 0.3996", \
            "-0.1749, -0.03609, 0.235", \
            "-0.4935, -0.3578, -0.08813" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.07613, 0.04815, 0.2713", \
            "-0.2326, -0.1086, 0.118", \
            "-0.5442, -0.4208, -0.1923" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.02488;
      rise_capacitance : 0.02488;
      rise_capacitance_range (0.02488, 0.02488);
      fall_capacitance : 0.02489;
      fall_capacitance_range (0.02489, 0.02489);
    }
    ff (IQD0,IQND0) {
      clocked_on : "CK";
      next_state : "D0";
    }
    ff (IQD1,IQND1) {
      clocked_on : "!CK";
      next_state : "D1";
    }
  }
}
