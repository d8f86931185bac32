/* flintmux_tinv_16_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_16_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_tinv_16_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_tinv_16_fast_1p32V_m40C;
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
    area : 56.2464;
    cell_footprint : "tinv";
    cell_leakage_power : 1214;
    leakage_power () {
      value : 1890;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 1096;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 1763;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 108;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.016;
      three_state : "TE_B";
      max_capacitance : 4.8;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03303, 0.05513, 0.1311, 0.3309, 0.7788, 1.525", \
            "0.05113, 0.07747, 0.1576, 0.3582, 0.8064, 1.553", \
            "0.07764, 0.1158, 0.2149, 0.4261, 0.8746, 1.62", \
            "0.1445, 0.2138, 0.3743, 0.6564, 1.154, 1.913", \
            "0.1883, 0.2972, 0.5182, 0.8815, 1.464, 2.28" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02357, 0.0511, 0.1573, 0.4421, 1.083, 2.151", \
            "0.03703, 0.06257, 0.1627, 0.4441, 1.084, 2.152", \
            "0.07916, 0.107, 0.2023, 0.4653, 1.092, 2.157", \
            "0.2307, 0.2664, 0.3812, 0.6382, 1.211, 2.22", \
            "0.4358, 0.4673, 0.5988, 0.8817, 1.449, 2.406" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03518, 0.05201, 0.1073, 0.251, 0.5728, 1.109", \
            "0.0531, 0.07453, 0.1351, 0.2803, 0.6021, 1.138", \
            "0.07497, 0.1103, 0.1929, 0.3533, 0.6796, 1.215", \
            "0.1396, 0.2052, 0.3553, 0.5994, 0.9891, 1.552", \
            "0.1924, 0.2873, 0.496, 0.829, 1.32, 1.953" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01974, 0.03942, 0.1128, 0.3092, 0.751, 1.487", \
            "0.02918, 0.04952, 0.1198, 0.3121, 0.7527, 1.489", \
            "0.06959, 0.09268, 0.1609, 0.3403, 0.7649, 1.495", \
            "0.2167, 0.2495, 0.3415, 0.5242, 0.91, 1.588", \
            "0.4119, 0.4443, 0.5572, 0.7717, 1.165, 1.807" \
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
            "0.02046, 0.04179, 0.1172, 0.316, 0.7625, 1.506", \
            "0.03613, 0.07677, 0.1649, 0.3649, 0.8113, 1.555", \
            "-0.05733, 0.1119, 0.2765, 0.507, 0.9585, 1.703", \
            "-0.4861, -0.3575, 0.4092, 0.9026, 1.485, 2.272", \
            "-1.13, -0.9148, -0.0304, 1.123, 1.984, 2.917" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01716, 0.04851, 0.1579, 0.4436, 1.085, 2.153", \
            "0.043, 0.07983, 0.1775, 0.4533, 1.094, 2.162", \
            "0.1046, 0.1737, 0.273, 0.5095, 1.125, 2.189", \
            "0.314, 0.3954, 0.667, 0.8837, 1.387, 2.363", \
            "0.5832, 0.6759, 1.029, 1.437, 1.867, 2.744" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04433, 0.06302, 0.1188, 0.2626, 0.5844, 1.12", \
            "0.07183, 0.0942, 0.152, 0.297, 0.6186, 1.154", \
            "0.1137, 0.1401, 0.2015, 0.3469, 0.6693, 1.205", \
            "0.1711, 0.2097, 0.2899, 0.4514, 0.7857, 1.329", \
            "0.1569, 0.2145, 0.3201, 0.5063, 0.8637, 1.424" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04515, 0.04198, 0.1128, 0.309, 0.7509, 1.487", \
            "0.02987, 0.04346, 0.1136, 0.3094, 0.7509, 1.487", \
            "0.0358, 0.04811, 0.1149, 0.3093, 0.7507, 1.487", \
            "0.04992, 0.05907, 0.1205, 0.3106, 0.7509, 1.487", \
            "0.05864, 0.06625, 0.1259, 0.3131, 0.7516, 1.487" \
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
            "0.02861, 0.02861, 0.02861, 0.02861, 0.02861, 0.02861", \
            "0.0493, 0.0493, 0.0493, 0.0493, 0.0493, 0.0493", \
            "0.0844, 0.0844, 0.0844, 0.0844, 0.0844, 0.0844", \
            "0.1602, 0.1602, 0.1602, 0.1602, 0.1602, 0.1602", \
            "0.2235, 0.2235, 0.2235, 0.2235, 0.2235, 0.2235" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0165, 0.0165, 0.0165, 0.0165, 0.0165, 0.0165", \
            "0.03478, 0.03478, 0.03478, 0.03478, 0.03478, 0.03478", \
            "0.08119, 0.08119, 0.08119, 0.08119, 0.08119, 0.08119", \
            "0.2368, 0.2368, 0.2368, 0.2368, 0.2368, 0.2368", \
            "0.4309, 0.4309, 0.4309, 0.4309, 0.4309, 0.4309" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.005303, 0.005303, 0.005303, 0.005303, 0.005303, 0.005303", \
            "0.006537, 0.006537, 0.006537, 0.006537, 0.006537, 0.006537", \
            "0.01477, 0.01477, 0.01477, 0.01477, 0.01477, 0.01477", \
            "0.09718, 0.09718, 0.09718, 0.09718, 0.09718, 0.09718", \
            "0.313, 0.313, 0.313, 0.313, 0.313, 0.313" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01348, 0.01348, 0.01348, 0.01348, 0.01348, 0.01348", \
            "0.07411, 0.07411, 0.07411, 0.07411, 0.07411, 0.07411", \
            "0.2623, 0.2623, 0.2623, 0.2623, 0.2623, 0.2623", \
            "1.082, 1.082, 1.082, 1.082, 1.082, 1.082", \
            "2.306, 2.306, 2.306, 2.306, 2.306, 2.306" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1062, 0.1092, 0.1099, 0.1108, 0.1128, 0.1137", \
            "0.1057, 0.106, 0.1088, 0.1094, 0.1105, 0.1117", \
            "0.1452, 0.1332, 0.12, 0.1147, 0.1129, 0.1132", \
            "0.3741, 0.3421, 0.27, 0.1986, 0.1581, 0.1394", \
            "0.7159, 0.6741, 0.5588, 0.4012, 0.2764, 0.2139" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "-0.001107, 0.0007225, 0.001754, 0.0019, 0.002054, 0.002208", \
            "-0.002234, -0.002228, -0.0003116, 0.001302, 0.001846, 0.002116", \
            "0.04045, 0.02528, 0.009771, 0.004431, 0.002753, 0.00217", \
            "0.2761, 0.2403, 0.1609, 0.08307, 0.04182, 0.02486", \
            "0.5963, 0.5538, 0.4389, 0.2805, 0.1524, 0.09029" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.07016, 0.07085, 0.07098, 0.07058, 0.07216, 0.07215", \
            "0.06963, 0.07068, 0.07109, 0.07072, 0.07096, 0.07123", \
            "0.07822, 0.07982, 0.0776, 0.07673, 0.07675, 0.07692", \
            "0.1075, 0.1376, 0.1305, 0.1153, 0.1117, 0.1103", \
            "0.1607, 0.1939, 0.2384, 0.1894, 0.1673, 0.1615" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05899, 0.05957, 0.05916, 0.06014, 0.05964, 0.05976", \
            "0.05883, 0.05945, 0.05985, 0.06158, 0.06183, 0.06197", \
            "0.06321, 0.06479, 0.0659, 0.06619, 0.06659, 0.06683", \
            "0.08192, 0.08586, 0.08987, 0.09321, 0.0966, 0.09906", \
            "0.1046, 0.1107, 0.1176, 0.1245, 0.1318, 0.1382" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0542;
      rise_capacitance : 0.05495;
      rise_capacitance_range (0.04799, 0.0619);
      fall_capacitance : 0.05345;
      fall_capacitance_range (0.04655, 0.06034);
      internal_power () {
        rise_power (scalar) {
          values ("-0.04155");
        }
        fall_power (scalar) {
          values ("0.04226");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.02404;
      rise_capacitance : 0.02404;
      rise_capacitance_range (0.0208, 0.02728);
      fall_capacitance : 0.02405;
      fall_capacitance_range (0.02072, 0.02738);
    }
  }
}
