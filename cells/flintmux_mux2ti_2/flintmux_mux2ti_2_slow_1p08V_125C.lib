/* flintmux_mux2ti_2_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_2_slow_1p08V_125C) {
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
  operating_conditions (flintmux_mux2ti_2_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_mux2ti_2_slow_1p08V_125C;
  lu_table_template (flintmux_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  power_lut_template (flintmux_power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  cell (flintmux_mux2ti_2) {
    area : 18.144;
    cell_leakage_power : 1320;
    leakage_power () {
      value : 1194;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 1456;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 1266;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1502;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1243;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 1528;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 1057;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1315;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.002;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1777, 0.2072, 0.2833, 0.4592, 0.8488", \
            "0.2087, 0.2383, 0.3146, 0.4908, 0.8801", \
            "0.296, 0.3256, 0.4018, 0.5782, 0.9677", \
            "0.5317, 0.5711, 0.6577, 0.8365, 1.226", \
            "0.7218, 0.7716, 0.8743, 1.059, 1.447" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0471, 0.06996, 0.1548, 0.396, 0.9508", \
            "0.04727, 0.07001, 0.155, 0.3964, 0.9509", \
            "0.04858, 0.07096, 0.1554, 0.3962, 0.9508", \
            "0.07776, 0.09896, 0.1733, 0.4023, 0.9522", \
            "0.1104, 0.1343, 0.2022, 0.4152, 0.9568" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2236, 0.2605, 0.3382, 0.4963, 0.8299", \
            "0.257, 0.2901, 0.3685, 0.5271, 0.8607", \
            "0.3374, 0.3704, 0.4487, 0.6078, 0.9414", \
            "0.5626, 0.6031, 0.6915, 0.8562, 1.191", \
            "0.7419, 0.7908, 0.8931, 1.066, 1.402" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.05807, 0.07963, 0.1489, 0.3351, 0.7721", \
            "0.05812, 0.0797, 0.1491, 0.3355, 0.7723", \
            "0.05851, 0.08009, 0.1494, 0.3356, 0.7723", \
            "0.08551, 0.1063, 0.1701, 0.3465, 0.7756", \
            "0.1172, 0.1394, 0.2, 0.365, 0.7841" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1738, 0.2031, 0.2789, 0.4546, 0.8442", \
            "0.2059, 0.2352, 0.3111, 0.4871, 0.8764", \
            "0.2949, 0.3243, 0.4001, 0.5764, 0.9659", \
            "0.532, 0.5713, 0.6577, 0.8365, 1.226", \
            "0.7222, 0.772, 0.8747, 1.059, 1.447" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.04628, 0.06919, 0.1543, 0.3959, 0.9508", \
            "0.04645, 0.06923, 0.1546, 0.3963, 0.9509", \
            "0.04799, 0.07031, 0.155, 0.3961, 0.9508", \
            "0.07765, 0.09883, 0.173, 0.4024, 0.9524", \
            "0.1104, 0.1343, 0.202, 0.4152, 0.957" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2298, 0.2665, 0.3442, 0.5024, 0.8359", \
            "0.2616, 0.2949, 0.3734, 0.5321, 0.8656", \
            "0.3408, 0.3739, 0.4523, 0.6114, 0.9451", \
            "0.5646, 0.6051, 0.6937, 0.8585, 1.193", \
            "0.7436, 0.7924, 0.8947, 1.068, 1.404" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.05826, 0.07984, 0.1491, 0.3352, 0.7721", \
            "0.05831, 0.07992, 0.1494, 0.3357, 0.7723", \
            "0.05867, 0.08034, 0.1498, 0.3357, 0.7723", \
            "0.0855, 0.1063, 0.1703, 0.347, 0.776", \
            "0.1171, 0.1394, 0.2, 0.3652, 0.7847" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1435, 0.1729, 0.2488, 0.4246, 0.8138", \
            "0.1732, 0.2026, 0.2784, 0.4544, 0.8438", \
            "0.2638, 0.2942, 0.3702, 0.5465, 0.936", \
            "0.4655, 0.5119, 0.6051, 0.7836, 1.173", \
            "0.6146, 0.6733, 0.7907, 0.9774, 1.364" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.04591, 0.06878, 0.1541, 0.3959, 0.9506", \
            "0.04597, 0.06893, 0.1544, 0.3962, 0.9508", \
            "0.05294, 0.07322, 0.1556, 0.3962, 0.9508", \
            "0.1008, 0.1216, 0.1855, 0.4061, 0.9537", \
            "0.1427, 0.1693, 0.2305, 0.4245, 0.9594" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1825, 0.2162, 0.2936, 0.4511, 0.7841", \
            "0.2113, 0.244, 0.3212, 0.4783, 0.8109", \
            "0.3011, 0.3337, 0.411, 0.569, 0.9017", \
            "0.5125, 0.558, 0.6509, 0.8155, 1.15", \
            "0.6665, 0.7224, 0.8353, 1.01, 1.344" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.05645, 0.07807, 0.1477, 0.3345, 0.7721", \
            "0.05645, 0.07806, 0.1478, 0.3345, 0.7715", \
            "0.05933, 0.07978, 0.1486, 0.3345, 0.7714", \
            "0.1067, 0.1261, 0.1818, 0.3515, 0.7775", \
            "0.1483, 0.1719, 0.2254, 0.3751, 0.7878" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2181, 0.2479, 0.3237, 0.4995, 0.89", \
            "0.2543, 0.2839, 0.36, 0.5356, 0.9251", \
            "0.3412, 0.3709, 0.4472, 0.6242, 1.014", \
            "0.5112, 0.5411, 0.6175, 0.7938, 1.183", \
            "0.6372, 0.6684, 0.7457, 0.9224, 1.311" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.04713, 0.07001, 0.1548, 0.396, 0.9507", \
            "0.04721, 0.07018, 0.155, 0.3962, 0.9509", \
            "0.04742, 0.07018, 0.1551, 0.3964, 0.9508", \
            "0.04898, 0.07148, 0.1554, 0.3956, 0.9503", \
            "0.05362, 0.07512, 0.1574, 0.3965, 0.9498" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2633, 0.2963, 0.3743, 0.5325, 0.867", \
            "0.2984, 0.3316, 0.4095, 0.5665, 0.8996", \
            "0.376, 0.4092, 0.4875, 0.6465, 0.9797", \
            "0.5416, 0.5746, 0.6526, 0.8108, 1.143", \
            "0.6749, 0.7083, 0.7869, 0.9457, 1.278" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.05825, 0.07985, 0.1491, 0.3352, 0.7723", \
            "0.05834, 0.07996, 0.1495, 0.3357, 0.7722", \
            "0.05832, 0.07991, 0.1494, 0.3355, 0.7723", \
            "0.05829, 0.07988, 0.1491, 0.3341, 0.7712", \
            "0.06068, 0.08194, 0.1506, 0.3353, 0.7706" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2181, 0.2479, 0.3237, 0.4995, 0.89", \
            "0.2543, 0.2839, 0.36, 0.5356, 0.9251", \
            "0.3412, 0.3709, 0.4472, 0.6242, 1.014", \
            "0.5112, 0.5411, 0.6175, 0.7938, 1.183", \
            "0.6372, 0.6733, 0.7907, 0.9774, 1.364" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.04713, 0.07001, 0.1548, 0.396, 0.9507", \
            "0.04721, 0.07018, 0.155, 0.3962, 0.9509", \
            "0.05294, 0.07322, 0.1556, 0.3964, 0.9508", \
            "0.1008, 0.1216, 0.1855, 0.4061, 0.9537", \
            "0.1427, 0.1693, 0.2305, 0.4245, 0.9594" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2633, 0.2963, 0.3743, 0.5325, 0.867", \
            "0.2984, 0.3316, 0.4095, 0.5665, 0.8996", \
            "0.376, 0.4092, 0.4875, 0.6465, 0.9797", \
            "0.5416, 0.5746, 0.6526, 0.8155, 1.15", \
            "0.6749, 0.7224, 0.8353, 1.01, 1.344" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.05825, 0.07985, 0.1491, 0.3352, 0.7723", \
            "0.05834, 0.07996, 0.1495, 0.3357, 0.7722", \
            "0.05933, 0.07991, 0.1494, 0.3355, 0.7723", \
            "0.1067, 0.1261, 0.1818, 0.3515, 0.7775", \
            "0.1483, 0.1719, 0.2254, 0.3751, 0.7878" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.007975, 0.009021, 0.009394, 0.00969, 0.009823", \
            "0.008733, 0.008914, 0.009324, 0.009534, 0.009655", \
            "0.008663, 0.008787, 0.009099, 0.009389, 0.009565", \
            "0.009209, 0.009117, 0.009215, 0.009463, 0.009694", \
            "0.01059, 0.01025, 0.01013, 0.01026, 0.01046" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.007929, 0.01251, 0.01291, 0.01293, 0.01262", \
            "0.01222, 0.01239, 0.01284, 0.01313, 0.01325", \
            "0.01221, 0.01231, 0.01267, 0.01304, 0.01321", \
            "0.01287, 0.0127, 0.0128, 0.0131, 0.01336", \
            "0.01434, 0.01389, 0.01372, 0.01388, 0.01412" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.006735, 0.007482, 0.007863, 0.008134, 0.008238", \
            "0.007161, 0.007347, 0.007771, 0.00797, 0.008073", \
            "0.007059, 0.007184, 0.007497, 0.007793, 0.007959", \
            "0.007582, 0.00749, 0.007587, 0.007834, 0.008061", \
            "0.008963, 0.008618, 0.008503, 0.008623, 0.008825" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.008776, 0.01423, 0.01452, 0.01491, 0.0145", \
            "0.0138, 0.014, 0.01444, 0.01472, 0.01489", \
            "0.01377, 0.01387, 0.01425, 0.01461, 0.01479", \
            "0.0144, 0.01424, 0.01435, 0.01466, 0.01493", \
            "0.01588, 0.01543, 0.01527, 0.01544, 0.01569" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.006748, 0.007278, 0.007699, 0.007985, 0.008018", \
            "0.006494, 0.006725, 0.007143, 0.007356, 0.007451", \
            "0.006431, 0.006536, 0.006851, 0.007169, 0.007351", \
            "0.008505, 0.008283, 0.008313, 0.008538, 0.008761", \
            "0.01208, 0.0115, 0.01125, 0.01133, 0.01152" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01415, 0.01653, 0.01697, 0.01741, 0.0175", \
            "0.01583, 0.01605, 0.01645, 0.01652, 0.01649", \
            "0.01588, 0.01598, 0.01631, 0.01669, 0.01684", \
            "0.01805, 0.01774, 0.01774, 0.01799, 0.0182", \
            "0.02158, 0.0209, 0.02057, 0.02065, 0.02085" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01711, 0.01746, 0.01771, 0.01778, 0.0172", \
            "0.01706, 0.01725, 0.01758, 0.01776, 0.01779", \
            "0.01717, 0.01735, 0.0177, 0.01801, 0.01813", \
            "0.01798, 0.01812, 0.01846, 0.01878, 0.01894", \
            "0.01941, 0.01951, 0.0198, 0.02012, 0.02031" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01135, 0.01172, 0.01206, 0.01242, 0.01262", \
            "0.01118, 0.01134, 0.01175, 0.01204, 0.01222", \
            "0.01102, 0.01116, 0.01158, 0.01195, 0.01211", \
            "0.01169, 0.01181, 0.01219, 0.01254, 0.01273", \
            "0.01321, 0.01327, 0.0136, 0.01397, 0.01419" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01193, 0.01237, 0.01271, 0.01288, 0.01261", \
            "0.01178, 0.01199, 0.01236, 0.01256, 0.01262", \
            "0.0118, 0.01194, 0.01228, 0.01259, 0.01274", \
            "0.01324, 0.0132, 0.01339, 0.01366, 0.01385", \
            "0.01574, 0.0155, 0.01553, 0.01573, 0.01591" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01275, 0.01413, 0.01451, 0.01491, 0.01506", \
            "0.01351, 0.01369, 0.0141, 0.01428, 0.01435", \
            "0.01345, 0.01357, 0.01395, 0.01432, 0.01448", \
            "0.01487, 0.01478, 0.01497, 0.01526, 0.01547", \
            "0.01739, 0.01709, 0.01709, 0.01731, 0.01752" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003218;
      rise_capacitance : 0.003253;
      rise_capacitance_range (0.002936, 0.003563);
      fall_capacitance : 0.003182;
      fall_capacitance_range (0.002869, 0.003495);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001302");
        }
        fall_power (scalar) {
          values ("0.001335");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003093;
      rise_capacitance : 0.003128;
      rise_capacitance_range (0.002763, 0.003487);
      fall_capacitance : 0.003057;
      fall_capacitance_range (0.002695, 0.003418);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001751");
        }
        fall_power (scalar) {
          values ("0.001773");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006789;
      rise_capacitance : 0.006758;
      rise_capacitance_range (0.00546, 0.008047);
      fall_capacitance : 0.00682;
      fall_capacitance_range (0.005626, 0.008047);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006928");
        }
        fall_power (scalar) {
          values ("0.007001");
        }
      }
    }
  }
}
