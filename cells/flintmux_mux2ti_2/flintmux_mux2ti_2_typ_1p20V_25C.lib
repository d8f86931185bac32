/* flintmux_mux2ti_2_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_2_typ_1p20V_25C) {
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
  operating_conditions (flintmux_mux2ti_2_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_mux2ti_2_typ_1p20V_25C;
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
  cell (flintmux_mux2ti_2) {
    area : 16.3296;
    cell_footprint : "mux2ti";
    cell_leakage_power : 233.8;
    leakage_power () {
      value : 257.4;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 271.3;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 251.8;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 228.4;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 233.8;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 265.8;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 183.6;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 178.2;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.002;
      max_capacitance : 0.6;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1187, 0.1378, 0.1869, 0.3, 0.5493, 0.9632", \
            "0.1605, 0.1801, 0.2296, 0.3423, 0.5913, 1.004", \
            "0.2457, 0.2682, 0.3211, 0.4353, 0.685, 1.098", \
            "0.4513, 0.4844, 0.5562, 0.6788, 0.9273, 1.34", \
            "0.6416, 0.682, 0.7745, 0.9182, 1.172, 1.585" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03061, 0.04556, 0.1004, 0.2561, 0.6149, 1.214", \
            "0.03217, 0.04699, 0.1013, 0.2566, 0.6151, 1.214", \
            "0.04129, 0.05582, 0.107, 0.2585, 0.6158, 1.215", \
            "0.07773, 0.09514, 0.1423, 0.2754, 0.621, 1.217", \
            "0.1148, 0.1353, 0.1895, 0.3112, 0.6365, 1.223" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1439, 0.1648, 0.2125, 0.3086, 0.5092, 0.8389", \
            "0.1804, 0.201, 0.2494, 0.3458, 0.5454, 0.8751", \
            "0.2571, 0.2798, 0.3312, 0.4298, 0.6311, 0.9608", \
            "0.447, 0.4783, 0.5463, 0.6572, 0.861, 1.19", \
            "0.6098, 0.648, 0.7345, 0.8669, 1.083, 1.416" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03589, 0.04923, 0.0914, 0.2035, 0.4665, 0.9108", \
            "0.03675, 0.05007, 0.09224, 0.2041, 0.4667, 0.9107", \
            "0.04442, 0.05761, 0.09837, 0.2078, 0.468, 0.9112", \
            "0.07956, 0.09452, 0.134, 0.232, 0.4791, 0.9161", \
            "0.1169, 0.1344, 0.1797, 0.274, 0.5052, 0.9291" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1166, 0.1356, 0.1845, 0.2974, 0.5467, 0.9605", \
            "0.1602, 0.1796, 0.2292, 0.3418, 0.5912, 1.004", \
            "0.2501, 0.273, 0.3265, 0.441, 0.6907, 1.104", \
            "0.4693, 0.5039, 0.5796, 0.7055, 0.9545, 1.367", \
            "0.6788, 0.7213, 0.8203, 0.9736, 1.233, 1.646" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03022, 0.04517, 0.1001, 0.2561, 0.6149, 1.214", \
            "0.0321, 0.04689, 0.1011, 0.2566, 0.615, 1.214", \
            "0.04237, 0.05695, 0.1079, 0.2589, 0.616, 1.215", \
            "0.08233, 0.1007, 0.1493, 0.2802, 0.6222, 1.217", \
            "0.1233, 0.1452, 0.2037, 0.326, 0.6436, 1.226" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1472, 0.1681, 0.2159, 0.3121, 0.5127, 0.8424", \
            "0.1828, 0.2035, 0.2521, 0.3487, 0.5484, 0.8781", \
            "0.2615, 0.2844, 0.3364, 0.4356, 0.6368, 0.9664", \
            "0.4648, 0.4974, 0.5684, 0.6826, 0.888, 1.217", \
            "0.646, 0.6861, 0.7784, 0.9194, 1.143, 1.477" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.036, 0.04934, 0.09157, 0.2036, 0.4665, 0.9107", \
            "0.03695, 0.05031, 0.09254, 0.2045, 0.4668, 0.9109", \
            "0.04524, 0.05858, 0.0994, 0.2085, 0.4683, 0.9112", \
            "0.08381, 0.0995, 0.1401, 0.2374, 0.4816, 0.9173", \
            "0.1255, 0.1441, 0.1928, 0.2886, 0.5158, 0.9345" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.09832, 0.1174, 0.1665, 0.2792, 0.528, 0.9412", \
            "0.1511, 0.1712, 0.2212, 0.334, 0.5832, 0.9963", \
            "0.2728, 0.2996, 0.3561, 0.4697, 0.7181, 1.131", \
            "0.5945, 0.6382, 0.7348, 0.8715, 1.118, 1.529", \
            "0.8589, 0.9129, 1.05, 1.248, 1.518, 1.928" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03014, 0.04504, 0.1, 0.2561, 0.6149, 1.214", \
            "0.03537, 0.0492, 0.1022, 0.2568, 0.6152, 1.214", \
            "0.0582, 0.07092, 0.1144, 0.2605, 0.6161, 1.215", \
            "0.1369, 0.1556, 0.1975, 0.3005, 0.6255, 1.218", \
            "0.2259, 0.2503, 0.3155, 0.41, 0.6712, 1.231" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1173, 0.1378, 0.1856, 0.2812, 0.481, 0.8105", \
            "0.1632, 0.1839, 0.2322, 0.3284, 0.5277, 0.8569", \
            "0.2823, 0.3078, 0.3618, 0.4608, 0.6602, 0.9892", \
            "0.6029, 0.643, 0.7291, 0.8507, 1.054, 1.383", \
            "0.8086, 0.8585, 0.9775, 1.145, 1.374, 1.705" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03514, 0.04852, 0.09108, 0.2034, 0.4663, 0.9107", \
            "0.03806, 0.05101, 0.09263, 0.2043, 0.4666, 0.9107", \
            "0.0585, 0.06997, 0.1056, 0.2108, 0.4688, 0.9112", \
            "0.1281, 0.1439, 0.1778, 0.2545, 0.4854, 0.9186", \
            "0.2088, 0.2289, 0.2758, 0.3461, 0.5351, 0.9379" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1394, 0.159, 0.2079, 0.3207, 0.5701, 0.9844", \
            "0.1811, 0.2003, 0.2495, 0.3624, 0.6118, 1.025", \
            "0.2625, 0.2815, 0.3305, 0.4435, 0.6918, 1.105", \
            "0.3989, 0.4183, 0.4675, 0.5799, 0.828, 1.241", \
            "0.4824, 0.5026, 0.5523, 0.665, 0.913, 1.326" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03059, 0.04551, 0.1004, 0.2561, 0.6149, 1.214", \
            "0.03081, 0.04576, 0.1006, 0.2563, 0.6151, 1.214", \
            "0.0307, 0.04564, 0.1006, 0.2563, 0.6152, 1.214", \
            "0.03283, 0.04719, 0.1012, 0.256, 0.6146, 1.214", \
            "0.03584, 0.04965, 0.1023, 0.2565, 0.6148, 1.214" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1666, 0.187, 0.2349, 0.3309, 0.5314, 0.8637", \
            "0.2034, 0.2239, 0.2719, 0.3684, 0.5685, 0.8978", \
            "0.2751, 0.2953, 0.343, 0.4388, 0.6385, 0.9679", \
            "0.4458, 0.4661, 0.5138, 0.6094, 0.8083, 1.137", \
            "0.5957, 0.6165, 0.6647, 0.7605, 0.9597, 1.289" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03597, 0.04935, 0.09159, 0.2036, 0.4665, 0.9108", \
            "0.0361, 0.0495, 0.09182, 0.2041, 0.4665, 0.9108", \
            "0.03552, 0.04895, 0.0915, 0.2038, 0.4667, 0.9108", \
            "0.03673, 0.04997, 0.09186, 0.2034, 0.466, 0.9102", \
            "0.03961, 0.05228, 0.09333, 0.2042, 0.4661, 0.9099" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1394, 0.159, 0.2079, 0.3207, 0.5701, 0.9844", \
            "0.1811, 0.2003, 0.2495, 0.3624, 0.6118, 1.025", \
            "0.2728, 0.2996, 0.3561, 0.4697, 0.7181, 1.131", \
            "0.5945, 0.6382, 0.7348, 0.8715, 1.118, 1.529", \
            "0.8589, 0.9129, 1.05, 1.248, 1.518, 1.928" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03059, 0.04551, 0.1004, 0.2561, 0.6149, 1.214", \
            "0.03537, 0.0492, 0.1022, 0.2568, 0.6152, 1.214", \
            "0.0582, 0.07092, 0.1144, 0.2605, 0.6161, 1.215", \
            "0.1369, 0.1556, 0.1975, 0.3005, 0.6255, 1.218", \
            "0.2259, 0.2503, 0.3155, 0.41, 0.6712, 1.231" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1666, 0.187, 0.2349, 0.3309, 0.5314, 0.8637", \
            "0.2034, 0.2239, 0.2719, 0.3684, 0.5685, 0.8978", \
            "0.2823, 0.3078, 0.3618, 0.4608, 0.6602, 0.9892", \
            "0.6029, 0.643, 0.7291, 0.8507, 1.054, 1.383", \
            "0.8086, 0.8585, 0.9775, 1.145, 1.374, 1.705" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03597, 0.04935, 0.09159, 0.2036, 0.4665, 0.9108", \
            "0.03806, 0.05101, 0.09263, 0.2043, 0.4666, 0.9108", \
            "0.0585, 0.06997, 0.1056, 0.2108, 0.4688, 0.9112", \
            "0.1281, 0.1439, 0.1778, 0.2545, 0.4854, 0.9186", \
            "0.2088, 0.2289, 0.2758, 0.3461, 0.5351, 0.9379" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01077, 0.01096, 0.01146, 0.01188, 0.012, 0.01213", \
            "0.01064, 0.01076, 0.01118, 0.01163, 0.01196, 0.01205", \
            "0.0109, 0.01081, 0.01102, 0.01141, 0.01174, 0.01188", \
            "0.0146, 0.01374, 0.01328, 0.0133, 0.01353, 0.01371", \
            "0.02125, 0.01961, 0.01834, 0.01794, 0.01795, 0.01808" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0156, 0.01577, 0.01625, 0.01674, 0.01677, 0.0169", \
            "0.01548, 0.01555, 0.01605, 0.01652, 0.01681, 0.01691", \
            "0.01584, 0.01565, 0.01592, 0.01637, 0.0167, 0.01686", \
            "0.01971, 0.01867, 0.01818, 0.01827, 0.01858, 0.01878", \
            "0.02653, 0.02481, 0.02332, 0.02292, 0.0231, 0.02329" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.008938, 0.009137, 0.009659, 0.01006, 0.0102, 0.0103", \
            "0.008778, 0.0089, 0.009329, 0.009763, 0.0101, 0.01019", \
            "0.009055, 0.008948, 0.009137, 0.009529, 0.009833, 0.009972", \
            "0.01322, 0.01227, 0.01173, 0.01171, 0.01193, 0.01211", \
            "0.02077, 0.01902, 0.01755, 0.01705, 0.01703, 0.01716" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01746, 0.01764, 0.0181, 0.01859, 0.01869, 0.01884", \
            "0.01729, 0.01737, 0.01786, 0.01833, 0.01866, 0.01878", \
            "0.01767, 0.01744, 0.01771, 0.01818, 0.01851, 0.01867", \
            "0.02197, 0.0209, 0.02027, 0.02032, 0.02063, 0.02085", \
            "0.02972, 0.02791, 0.0262, 0.02568, 0.02584, 0.02605" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.008433, 0.0087, 0.009308, 0.009726, 0.0095, 0.009608", \
            "0.007922, 0.007973, 0.008384, 0.008856, 0.009365, 0.009456", \
            "0.009888, 0.009465, 0.009371, 0.009665, 0.009995, 0.01016", \
            "0.02588, 0.02406, 0.02249, 0.02192, 0.02186, 0.02197", \
            "0.05037, 0.04751, 0.04371, 0.04193, 0.04124, 0.04106" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01984, 0.02008, 0.02067, 0.02106, 0.02095, 0.02083", \
            "0.01938, 0.01943, 0.01991, 0.02043, 0.0208, 0.02089", \
            "0.02126, 0.02077, 0.02075, 0.02112, 0.02145, 0.02161", \
            "0.03683, 0.03511, 0.03352, 0.03305, 0.03314, 0.03329", \
            "0.06092, 0.05839, 0.05484, 0.05312, 0.05257, 0.05252" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02075, 0.02093, 0.02132, 0.02171, 0.02183, 0.02193", \
            "0.02061, 0.02078, 0.02122, 0.02152, 0.0217, 0.0218", \
            "0.02118, 0.02133, 0.02175, 0.02213, 0.02226, 0.02234", \
            "0.02494, 0.02501, 0.02534, 0.02572, 0.02594, 0.02601", \
            "0.02968, 0.02966, 0.02988, 0.03024, 0.03055, 0.03067" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01417, 0.01433, 0.0148, 0.01524, 0.01544, 0.01557", \
            "0.01369, 0.0138, 0.01433, 0.01474, 0.0151, 0.01518", \
            "0.0138, 0.01392, 0.01442, 0.01485, 0.01505, 0.01514", \
            "0.01695, 0.01697, 0.01734, 0.01778, 0.01803, 0.01815", \
            "0.02158, 0.02148, 0.02172, 0.02212, 0.02239, 0.02252" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01459, 0.01481, 0.01532, 0.01572, 0.01566, 0.01577", \
            "0.01427, 0.01437, 0.0148, 0.01519, 0.01553, 0.01563", \
            "0.01553, 0.0154, 0.01556, 0.0159, 0.01613, 0.01625", \
            "0.02541, 0.02453, 0.02391, 0.02382, 0.0239, 0.02399", \
            "0.04002, 0.03859, 0.03679, 0.03608, 0.03589, 0.03587" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01701, 0.01721, 0.01773, 0.01815, 0.0182, 0.0182", \
            "0.01653, 0.01661, 0.01712, 0.01758, 0.01795, 0.01803", \
            "0.01753, 0.01734, 0.01759, 0.01798, 0.01825, 0.01838", \
            "0.02689, 0.02604, 0.02543, 0.02541, 0.02559, 0.02572", \
            "0.04125, 0.03993, 0.03828, 0.03762, 0.03748, 0.03752" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003043;
      rise_capacitance : 0.003076;
      rise_capacitance_range (0.002758, 0.003388);
      fall_capacitance : 0.003011;
      fall_capacitance_range (0.00269, 0.003331);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001718");
        }
        fall_power (scalar) {
          values ("0.001747");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003016;
      rise_capacitance : 0.003049;
      rise_capacitance_range (0.002675, 0.003418);
      fall_capacitance : 0.002983;
      fall_capacitance_range (0.002607, 0.003359);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002094");
        }
        fall_power (scalar) {
          values ("0.002114");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006382;
      rise_capacitance : 0.006357;
      rise_capacitance_range (0.005063, 0.007642);
      fall_capacitance : 0.006408;
      fall_capacitance_range (0.005232, 0.007629);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0009986");
        }
        fall_power (scalar) {
          values ("0.008223");
        }
      }
    }
  }
}
