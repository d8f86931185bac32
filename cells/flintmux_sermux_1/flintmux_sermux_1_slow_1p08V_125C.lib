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
      value : 11050;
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
            "0.3136, 0.3329, 0.3832, 0.4949, 0.7361, 1.139", \
            "0.3493, 0.3679, 0.4184, 0.5308, 0.7728, 1.174", \
            "0.4418, 0.4604, 0.511, 0.6235, 0.866, 1.267", \
            "0.6463, 0.665, 0.7156, 0.8281, 1.071, 1.472", \
            "0.8061, 0.8248, 0.8755, 0.988, 1.231, 1.632" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04529, 0.05918, 0.1106, 0.2569, 0.5981, 1.171", \
            "0.04536, 0.05927, 0.1108, 0.2571, 0.5983, 1.17", \
            "0.04548, 0.05933, 0.1108, 0.257, 0.5984, 1.171", \
            "0.04587, 0.05973, 0.1112, 0.2574, 0.5985, 1.171", \
            "0.04645, 0.06026, 0.1115, 0.2575, 0.5986, 1.171" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.3122, 0.3301, 0.3753, 0.4617, 0.6313, 0.9098", \
            "0.3472, 0.3651, 0.4105, 0.4977, 0.6681, 0.9442", \
            "0.4403, 0.4583, 0.5037, 0.5909, 0.7615, 1.038", \
            "0.6445, 0.6625, 0.7079, 0.795, 0.9659, 1.242", \
            "0.8016, 0.8196, 0.865, 0.9521, 1.123, 1.399" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04651, 0.05791, 0.0945, 0.1869, 0.401, 0.7672", \
            "0.04657, 0.05799, 0.09475, 0.187, 0.4013, 0.7672", \
            "0.04654, 0.05798, 0.09475, 0.1874, 0.4012, 0.7672", \
            "0.04662, 0.05804, 0.09475, 0.1873, 0.4012, 0.7673", \
            "0.0467, 0.0581, 0.09474, 0.1872, 0.4013, 0.7673" \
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
            "0.3131, 0.3307, 0.3799, 0.4906, 0.7317, 1.135", \
            "0.3469, 0.3648, 0.4142, 0.525, 0.7683, 1.169", \
            "0.4393, 0.4572, 0.5065, 0.6181, 0.8601, 1.261", \
            "0.6336, 0.6515, 0.7009, 0.8124, 1.055, 1.456", \
            "0.774, 0.7919, 0.8413, 0.9527, 1.195, 1.596" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04219, 0.05616, 0.1083, 0.2558, 0.5978, 1.17", \
            "0.04228, 0.05625, 0.1084, 0.256, 0.5981, 1.17", \
            "0.04228, 0.05623, 0.1084, 0.256, 0.5981, 1.17", \
            "0.04228, 0.05632, 0.1085, 0.256, 0.598, 1.171", \
            "0.04231, 0.0563, 0.1085, 0.2561, 0.5981, 1.17" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.3252, 0.3433, 0.3889, 0.4753, 0.6447, 0.9224", \
            "0.3592, 0.3774, 0.4231, 0.5097, 0.6813, 0.9573", \
            "0.4511, 0.4694, 0.5151, 0.6024, 0.7732, 1.049", \
            "0.6453, 0.6636, 0.7094, 0.7967, 0.9676, 1.244", \
            "0.787, 0.8053, 0.8511, 0.9384, 1.109, 1.385" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04819, 0.05943, 0.09558, 0.1874, 0.4012, 0.7673", \
            "0.04822, 0.05954, 0.09576, 0.1877, 0.4015, 0.7674", \
            "0.04829, 0.05962, 0.09578, 0.1878, 0.4015, 0.7674", \
            "0.04858, 0.05986, 0.09613, 0.188, 0.4015, 0.7674", \
            "0.04894, 0.0602, 0.09634, 0.1882, 0.4017, 0.7674" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1025, 0.1153, 0.1157, 0.1161, 0.1166, 0.1171", \
            "0.113, 0.1132, 0.1136, 0.1138, 0.1148, 0.1148", \
            "0.1116, 0.1117, 0.112, 0.1124, 0.1121, 0.1123", \
            "0.1176, 0.1178, 0.1181, 0.1186, 0.1188, 0.119", \
            "0.1302, 0.1303, 0.1307, 0.1311, 0.1314, 0.1315" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1097, 0.1177, 0.1181, 0.1186, 0.119, 0.1194", \
            "0.1153, 0.1156, 0.1161, 0.1163, 0.1169, 0.117", \
            "0.114, 0.1141, 0.1145, 0.1149, 0.1146, 0.1146", \
            "0.12, 0.1202, 0.1206, 0.121, 0.1212, 0.1214", \
            "0.1326, 0.1327, 0.1332, 0.1335, 0.1338, 0.1339" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005695;
      rise_capacitance : 0.005695;
      rise_capacitance_range (0.005695, 0.005695);
      fall_capacitance : 0.005695;
      fall_capacitance_range (0.005695, 0.005695);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1983, 0.06926, -0.106", \
            "0.3331, 0.2028, 0.02957", \
            "0.5562, 0.4279, 0.2516" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1363, -0.001668, -0.2106", \
            "0.2708, 0.1316, -0.07739", \
            "0.4887, 0.3479, 0.1371" \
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
            "-0.08832, 0.0219, 0.1773", \
            "-0.2199, -0.1119, 0.04352", \
            "-0.4416, -0.3316, -0.1762" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.01352, 0.1047, 0.2996", \
            "-0.1484, -0.02649, 0.1658", \
            "-0.353, -0.2328, -0.04197" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005694;
      rise_capacitance : 0.005694;
      rise_capacitance_range (0.005694, 0.005694);
      fall_capacitance : 0.005694;
      fall_capacitance_range (0.005694, 0.005695);
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1395, 0.006344, -0.1895", \
            "0.2725, 0.1394, -0.05645", \
            "0.493, 0.3582, 0.1608" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1522, 0.02792, -0.1309", \
            "0.2849, 0.1606, 0.0006499", \
            "0.5027, 0.3769, 0.2155" \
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
            "-0.01275, 0.1034, 0.283", \
            "-0.1466, -0.02758, 0.1506", \
            "-0.3597, -0.242, -0.06383" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.07487, 0.03467, 0.1852", \
            "-0.2096, -0.09655, 0.05266", \
            "-0.4195, -0.3044, -0.1552" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.02492;
      rise_capacitance : 0.02492;
      rise_capacitance_range (0.02492, 0.02492);
      fall_capacitance : 0.02492;
      fall_capacitance_range (0.02492, 0.02492);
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
