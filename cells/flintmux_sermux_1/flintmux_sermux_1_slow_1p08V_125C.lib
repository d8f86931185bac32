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
            "0.4615, 0.4801, 0.5307, 0.6432, 0.8857, 1.287", \
            "0.6565, 0.6752, 0.7258, 0.8384, 1.081, 1.482", \
            "0.8086, 0.8273, 0.8781, 0.9905, 1.233, 1.634" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04527, 0.05911, 0.1106, 0.2568, 0.5982, 1.171", \
            "0.04544, 0.05927, 0.1107, 0.2571, 0.5984, 1.171", \
            "0.04555, 0.05938, 0.1109, 0.257, 0.5983, 1.171", \
            "0.04596, 0.0598, 0.1112, 0.2573, 0.5987, 1.171", \
            "0.04644, 0.06027, 0.1114, 0.2573, 0.5987, 1.171" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.3172, 0.3351, 0.3803, 0.4668, 0.6378, 0.9151", \
            "0.3647, 0.3827, 0.428, 0.5152, 0.687, 0.9631", \
            "0.4601, 0.4781, 0.5235, 0.6107, 0.7816, 1.058", \
            "0.6544, 0.6723, 0.7177, 0.8048, 0.9758, 1.252", \
            "0.8038, 0.8218, 0.8672, 0.9543, 1.125, 1.401" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0465, 0.0579, 0.09453, 0.1869, 0.401, 0.7672", \
            "0.04657, 0.05797, 0.09463, 0.1873, 0.4013, 0.7672", \
            "0.04661, 0.058, 0.09477, 0.1873, 0.4013, 0.7673", \
            "0.0466, 0.05806, 0.09477, 0.1871, 0.4012, 0.7673", \
            "0.04668, 0.05812, 0.0949, 0.1874, 0.4013, 0.7673" \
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
            "0.4547, 0.4726, 0.522, 0.6336, 0.8761, 1.277", \
            "0.6442, 0.6621, 0.7115, 0.823, 1.066, 1.467", \
            "0.7809, 0.7988, 0.8482, 0.9597, 1.202, 1.603" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04215, 0.05618, 0.1083, 0.2558, 0.5978, 1.17", \
            "0.04228, 0.05616, 0.1085, 0.256, 0.5981, 1.17", \
            "0.04224, 0.0563, 0.1084, 0.256, 0.5981, 1.17", \
            "0.04227, 0.0563, 0.1085, 0.256, 0.598, 1.171", \
            "0.04234, 0.05637, 0.1085, 0.256, 0.5983, 1.171" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.3284, 0.3466, 0.3923, 0.479, 0.6498, 0.927", \
            "0.3706, 0.3889, 0.4346, 0.522, 0.6935, 0.9695", \
            "0.4665, 0.4847, 0.5305, 0.6179, 0.7889, 1.065", \
            "0.6561, 0.6744, 0.7202, 0.8075, 0.9784, 1.254", \
            "0.7941, 0.8124, 0.8583, 0.9456, 1.116, 1.392" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04819, 0.05947, 0.09557, 0.1874, 0.4013, 0.7673", \
            "0.04827, 0.05958, 0.09567, 0.1875, 0.4016, 0.7675", \
            "0.04835, 0.05964, 0.09581, 0.1876, 0.4016, 0.7675", \
            "0.04863, 0.05989, 0.096, 0.1877, 0.4015, 0.7675", \
            "0.04895, 0.06021, 0.09632, 0.1878, 0.4017, 0.7677" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1157, 0.1158, 0.1163, 0.1167, 0.1164, 0.118", \
            "0.1128, 0.1129, 0.1132, 0.1134, 0.1143, 0.1144", \
            "0.1113, 0.1115, 0.1118, 0.1122, 0.1133, 0.1134", \
            "0.1173, 0.1176, 0.1179, 0.1183, 0.1187, 0.1186", \
            "0.1297, 0.1298, 0.1301, 0.1305, 0.1309, 0.131" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1181, 0.1183, 0.1187, 0.1192, 0.1189, 0.1202", \
            "0.1151, 0.1153, 0.1158, 0.1159, 0.1168, 0.1168", \
            "0.1137, 0.1139, 0.1143, 0.1148, 0.1156, 0.1157", \
            "0.12, 0.12, 0.1205, 0.1208, 0.1211, 0.121", \
            "0.132, 0.1322, 0.1326, 0.133, 0.1332, 0.1332" \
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
            "0.1997, 0.06122, -0.1047", \
            "0.3389, 0.2015, 0.03628", \
            "0.5517, 0.4145, 0.2476" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1362, -0.01661, -0.2139", \
            "0.2757, 0.1215, -0.07591", \
            "0.4841, 0.3299, 0.1299" \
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
            "-0.08875, 0.02563, 0.1753", \
            "-0.2289, -0.1139, 0.03473", \
            "-0.4372, -0.3221, -0.1715" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.01387, 0.1176, 0.302", \
            "-0.1512, -0.01917, 0.1637", \
            "-0.3495, -0.2175, -0.03463" \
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
            "0.1415, -0.002335, -0.1935", \
            "0.2799, 0.1351, -0.05432", \
            "0.4899, 0.3435, 0.1519" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1523, 0.02489, -0.1306", \
            "0.2933, 0.163, 0.00663", \
            "0.5029, 0.371, 0.2128" \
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
            "-0.01503, 0.111, 0.286", \
            "-0.1519, -0.02661, 0.148", \
            "-0.3535, -0.2288, -0.05516" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.07613, 0.03857, 0.1847", \
            "-0.2145, -0.09827, 0.04957", \
            "-0.4149, -0.2986, -0.1508" \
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
