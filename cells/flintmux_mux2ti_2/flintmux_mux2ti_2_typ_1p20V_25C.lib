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
            "0.01071, 0.01095, 0.01145, 0.01188, 0.01199, 0.01212", \
            "0.01062, 0.01074, 0.01117, 0.01162, 0.01196, 0.01204", \
            "0.0109, 0.01081, 0.01101, 0.0114, 0.01174, 0.01188", \
            "0.01484, 0.01395, 0.0134, 0.01332, 0.01352, 0.0137", \
            "0.02155, 0.01987, 0.01854, 0.01803, 0.01795, 0.01807" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0148, 0.01575, 0.01623, 0.0167, 0.01661, 0.01657", \
            "0.0154, 0.01551, 0.01602, 0.01648, 0.01668, 0.0166", \
            "0.01567, 0.01556, 0.01587, 0.01634, 0.01661, 0.01659", \
            "0.0189, 0.01801, 0.01777, 0.01817, 0.01853, 0.01865", \
            "0.02559, 0.02395, 0.02269, 0.02265, 0.02302, 0.02324" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.008894, 0.009132, 0.009652, 0.01005, 0.01019, 0.01029", \
            "0.008765, 0.008889, 0.009321, 0.009756, 0.0101, 0.01018", \
            "0.009053, 0.008943, 0.009126, 0.009521, 0.009826, 0.009965", \
            "0.01343, 0.01245, 0.01183, 0.01173, 0.01192, 0.01211", \
            "0.02103, 0.01925, 0.01772, 0.01712, 0.01703, 0.01715" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01644, 0.01762, 0.01807, 0.01854, 0.01852, 0.01849", \
            "0.01719, 0.0173, 0.01782, 0.01829, 0.01853, 0.01846", \
            "0.01743, 0.01731, 0.01764, 0.01813, 0.01841, 0.0184", \
            "0.02098, 0.02004, 0.01975, 0.02017, 0.02056, 0.02071", \
            "0.02862, 0.0269, 0.02546, 0.02535, 0.02573, 0.02598" \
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
            "0.008401, 0.008695, 0.009302, 0.009719, 0.009493, 0.009602", \
            "0.007909, 0.007962, 0.008376, 0.008849, 0.009359, 0.009449", \
            "0.00996, 0.009497, 0.009367, 0.009658, 0.009988, 0.01015", \
            "0.02648, 0.02458, 0.02282, 0.02199, 0.02185, 0.02196", \
            "0.05093, 0.04801, 0.0441, 0.04214, 0.04127, 0.04106" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01943, 0.02006, 0.02065, 0.02102, 0.02079, 0.02051", \
            "0.01929, 0.01939, 0.01989, 0.02039, 0.02067, 0.02056", \
            "0.02095, 0.02062, 0.02072, 0.02109, 0.02135, 0.02133", \
            "0.03489, 0.03349, 0.03262, 0.03293, 0.03311, 0.03315", \
            "0.05921, 0.0569, 0.05376, 0.05261, 0.05252, 0.05249" \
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
            "0.01969, 0.0209, 0.02129, 0.02168, 0.0218, 0.02191", \
            "0.02054, 0.02072, 0.02118, 0.02149, 0.02168, 0.02178", \
            "0.0211, 0.02126, 0.0217, 0.0221, 0.02223, 0.02232", \
            "0.02477, 0.02486, 0.02524, 0.02566, 0.0259, 0.02597", \
            "0.02942, 0.02942, 0.02972, 0.03014, 0.03049, 0.03063" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0128, 0.01431, 0.01477, 0.01522, 0.01542, 0.01555", \
            "0.01362, 0.01376, 0.0143, 0.01472, 0.01508, 0.01516", \
            "0.01374, 0.01386, 0.01438, 0.01482, 0.01503, 0.01512", \
            "0.01697, 0.01696, 0.01731, 0.01773, 0.018, 0.01812", \
            "0.02164, 0.02153, 0.02174, 0.02209, 0.02234, 0.02249" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01404, 0.0148, 0.0153, 0.0157, 0.01565, 0.01575", \
            "0.01422, 0.01434, 0.01478, 0.01517, 0.01552, 0.01561", \
            "0.01553, 0.01538, 0.01553, 0.01588, 0.01611, 0.01623", \
            "0.02563, 0.02472, 0.02403, 0.02382, 0.02388, 0.02397", \
            "0.04017, 0.03872, 0.03691, 0.03614, 0.03588, 0.03584" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01612, 0.01719, 0.01771, 0.01812, 0.0181, 0.01803", \
            "0.01646, 0.01657, 0.0171, 0.01755, 0.01787, 0.01786", \
            "0.01735, 0.01724, 0.01755, 0.01796, 0.01819, 0.01822", \
            "0.02593, 0.02522, 0.02496, 0.02533, 0.02556, 0.02564", \
            "0.04043, 0.03921, 0.03775, 0.03735, 0.03743, 0.03749" \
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
