/* flintmux_mux2ti_2_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_2_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_mux2ti_2_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_mux2ti_2_fast_1p32V_m40C;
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
    cell_leakage_power : 399.1;
    leakage_power () {
      value : 531;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 498;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 482.5;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 275.9;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 411.8;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 449.5;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 340.1;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 204.2;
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
            "0.07759, 0.09032, 0.1227, 0.1948, 0.3525", \
            "0.1015, 0.1142, 0.1465, 0.2189, 0.3766", \
            "0.1541, 0.1685, 0.2031, 0.276, 0.4342", \
            "0.2606, 0.2799, 0.3241, 0.4017, 0.5601", \
            "0.3433, 0.3658, 0.4192, 0.5057, 0.6672" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02066, 0.03065, 0.0658, 0.1649, 0.3944", \
            "0.02079, 0.03084, 0.06599, 0.165, 0.3945", \
            "0.02724, 0.03707, 0.07018, 0.1666, 0.395", \
            "0.04792, 0.059, 0.09006, 0.1766, 0.3986", \
            "0.06759, 0.07969, 0.1134, 0.1935, 0.4081" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0966, 0.1104, 0.1427, 0.2071, 0.3404", \
            "0.1186, 0.1322, 0.1647, 0.2294, 0.3629", \
            "0.1696, 0.1844, 0.219, 0.2849, 0.4189", \
            "0.2756, 0.2942, 0.337, 0.4093, 0.5452", \
            "0.3576, 0.3789, 0.4293, 0.5105, 0.6516" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02438, 0.03361, 0.06252, 0.139, 0.3188", \
            "0.0244, 0.03372, 0.0627, 0.1393, 0.319", \
            "0.0303, 0.03942, 0.06729, 0.1416, 0.3197", \
            "0.04979, 0.05945, 0.08658, 0.1551, 0.3263", \
            "0.06873, 0.07901, 0.108, 0.1735, 0.3385" \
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
            "0.07606, 0.08869, 0.1209, 0.1929, 0.3506", \
            "0.1009, 0.1134, 0.1457, 0.2179, 0.3756", \
            "0.154, 0.1684, 0.2029, 0.2758, 0.4341", \
            "0.2606, 0.28, 0.3242, 0.4018, 0.5602", \
            "0.3434, 0.3659, 0.4193, 0.5058, 0.6673" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0204, 0.03035, 0.06558, 0.1648, 0.3945", \
            "0.02054, 0.03059, 0.0658, 0.1649, 0.3945", \
            "0.02718, 0.03697, 0.07007, 0.1666, 0.3951", \
            "0.04793, 0.05908, 0.09003, 0.1765, 0.3987", \
            "0.06762, 0.07974, 0.1135, 0.1935, 0.4081" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.09888, 0.1127, 0.1451, 0.2095, 0.3429", \
            "0.1202, 0.1337, 0.1663, 0.231, 0.3647", \
            "0.1705, 0.1853, 0.22, 0.286, 0.4201", \
            "0.2761, 0.2947, 0.3374, 0.4099, 0.5458", \
            "0.358, 0.3793, 0.4297, 0.5108, 0.652" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02439, 0.03367, 0.0626, 0.1391, 0.3187", \
            "0.02443, 0.03377, 0.06274, 0.1393, 0.3189", \
            "0.03031, 0.03946, 0.0674, 0.1418, 0.3197", \
            "0.04974, 0.05937, 0.08667, 0.1551, 0.3264", \
            "0.06866, 0.0789, 0.108, 0.1735, 0.3386" \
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
            "0.0622, 0.07491, 0.1072, 0.1792, 0.3368", \
            "0.09003, 0.1026, 0.1348, 0.2069, 0.3642", \
            "0.1417, 0.1576, 0.1932, 0.2663, 0.4243", \
            "0.2356, 0.2572, 0.3066, 0.3861, 0.5437", \
            "0.3036, 0.3281, 0.3887, 0.4819, 0.6435" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02018, 0.03016, 0.06547, 0.1648, 0.3944", \
            "0.02107, 0.03074, 0.06578, 0.165, 0.3948", \
            "0.03324, 0.04253, 0.07277, 0.1674, 0.395", \
            "0.0611, 0.07272, 0.1026, 0.1816, 0.4", \
            "0.08632, 0.09921, 0.135, 0.2075, 0.413" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0764, 0.09007, 0.1225, 0.1868, 0.3198", \
            "0.1026, 0.116, 0.1482, 0.2125, 0.3458", \
            "0.1561, 0.1719, 0.2075, 0.2739, 0.4078", \
            "0.2564, 0.2773, 0.3246, 0.3986, 0.5338", \
            "0.3359, 0.3598, 0.4169, 0.5038, 0.645" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02377, 0.03306, 0.06223, 0.1389, 0.3187", \
            "0.02351, 0.03299, 0.06227, 0.139, 0.3188", \
            "0.0353, 0.0439, 0.07007, 0.1431, 0.3199", \
            "0.06205, 0.07233, 0.09828, 0.1603, 0.3279", \
            "0.08667, 0.09832, 0.1283, 0.1866, 0.3436" \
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
            "0.09376, 0.1065, 0.1388, 0.2109, 0.3688", \
            "0.1217, 0.1344, 0.1668, 0.2394, 0.3973", \
            "0.1627, 0.1754, 0.2076, 0.2796, 0.4388", \
            "0.2367, 0.25, 0.2829, 0.3555, 0.5143", \
            "0.289, 0.3034, 0.3376, 0.4111, 0.5704" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02067, 0.03065, 0.06584, 0.1649, 0.3945", \
            "0.0207, 0.03073, 0.06601, 0.1651, 0.3947", \
            "0.02064, 0.03065, 0.06572, 0.1647, 0.3949", \
            "0.02337, 0.03309, 0.06721, 0.1656, 0.3947", \
            "0.02751, 0.03714, 0.06996, 0.1675, 0.3959" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1114, 0.125, 0.1575, 0.2219, 0.3549", \
            "0.1366, 0.1502, 0.1828, 0.2476, 0.3802", \
            "0.1756, 0.1891, 0.2213, 0.2856, 0.4198", \
            "0.2538, 0.2674, 0.3002, 0.365, 0.4993", \
            "0.3144, 0.3287, 0.3624, 0.4283, 0.5645" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02439, 0.03367, 0.06262, 0.1391, 0.3188", \
            "0.02441, 0.03373, 0.0627, 0.1392, 0.3192", \
            "0.02391, 0.03327, 0.06225, 0.1388, 0.3191", \
            "0.02554, 0.03476, 0.0635, 0.1398, 0.3189", \
            "0.02918, 0.03813, 0.06599, 0.1422, 0.3225" \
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
            "0.09376, 0.1065, 0.1388, 0.2109, 0.3688", \
            "0.1217, 0.1344, 0.1668, 0.2394, 0.3973", \
            "0.1627, 0.1754, 0.2076, 0.2796, 0.4388", \
            "0.2367, 0.2572, 0.3066, 0.3861, 0.5437", \
            "0.3036, 0.3281, 0.3887, 0.4819, 0.6435" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02067, 0.03065, 0.06584, 0.1649, 0.3945", \
            "0.02107, 0.03074, 0.06601, 0.1651, 0.3948", \
            "0.03324, 0.04253, 0.07277, 0.1674, 0.395", \
            "0.0611, 0.07272, 0.1026, 0.1816, 0.4", \
            "0.08632, 0.09921, 0.135, 0.2075, 0.413" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1114, 0.125, 0.1575, 0.2219, 0.3549", \
            "0.1366, 0.1502, 0.1828, 0.2476, 0.3802", \
            "0.1756, 0.1891, 0.2213, 0.2856, 0.4198", \
            "0.2564, 0.2773, 0.3246, 0.3986, 0.5338", \
            "0.3359, 0.3598, 0.4169, 0.5038, 0.645" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02439, 0.03367, 0.06262, 0.1391, 0.3188", \
            "0.02441, 0.03373, 0.0627, 0.1392, 0.3192", \
            "0.0353, 0.0439, 0.07007, 0.1431, 0.3199", \
            "0.06205, 0.07233, 0.09828, 0.1603, 0.3279", \
            "0.08667, 0.09832, 0.1283, 0.1866, 0.3436" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01408, 0.01416, 0.01466, 0.01505, 0.01536", \
            "0.014, 0.01398, 0.01446, 0.01478, 0.01485", \
            "0.01531, 0.01486, 0.01483, 0.01517, 0.01557", \
            "0.02457, 0.02287, 0.0216, 0.02119, 0.02126", \
            "0.03784, 0.03516, 0.03254, 0.03133, 0.03096" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02026, 0.0201, 0.02055, 0.02061, 0.0211", \
            "0.02011, 0.01984, 0.02026, 0.0208, 0.02098", \
            "0.02168, 0.0209, 0.02086, 0.02128, 0.0217", \
            "0.03116, 0.02921, 0.02777, 0.02752, 0.02769", \
            "0.04432, 0.04151, 0.03858, 0.03755, 0.03738" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01144, 0.01154, 0.01204, 0.01245, 0.01271", \
            "0.01132, 0.0113, 0.01164, 0.0121, 0.01215", \
            "0.0126, 0.01215, 0.01212, 0.01246, 0.0128", \
            "0.02186, 0.02016, 0.01888, 0.01848, 0.01854", \
            "0.03513, 0.03245, 0.02982, 0.02862, 0.02825" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02293, 0.02281, 0.02315, 0.02369, 0.02377", \
            "0.02274, 0.02249, 0.0229, 0.02342, 0.02338", \
            "0.02425, 0.02352, 0.02346, 0.02388, 0.02429", \
            "0.03372, 0.03176, 0.03033, 0.0301, 0.03029", \
            "0.04686, 0.04405, 0.04111, 0.04012, 0.03996" \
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
            "0.01033, 0.01055, 0.01118, 0.01149, 0.01191", \
            "0.01026, 0.01023, 0.01064, 0.01118, 0.0113", \
            "0.01425, 0.0135, 0.01329, 0.01356, 0.01406", \
            "0.03434, 0.032, 0.03008, 0.02946, 0.02945", \
            "0.06196, 0.05865, 0.05482, 0.05317, 0.05259" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0258, 0.02568, 0.02629, 0.02638, 0.02666", \
            "0.0257, 0.02551, 0.02597, 0.02663, 0.02644", \
            "0.03017, 0.02914, 0.02891, 0.02929, 0.02984", \
            "0.05049, 0.04799, 0.04581, 0.04535, 0.04542", \
            "0.07797, 0.07473, 0.07052, 0.06899, 0.06862" \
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
            "0.02727, 0.0273, 0.02767, 0.02812, 0.03141", \
            "0.02752, 0.02749, 0.02797, 0.02842, 0.02754", \
            "0.02933, 0.02932, 0.02974, 0.03021, 0.03059", \
            "0.03835, 0.03818, 0.03845, 0.03893, 0.03934", \
            "0.05109, 0.05066, 0.05065, 0.05103, 0.05149" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01822, 0.01816, 0.01854, 0.01898, 0.0193", \
            "0.01801, 0.01779, 0.0182, 0.01874, 0.01857", \
            "0.01927, 0.01907, 0.01953, 0.02007, 0.02057", \
            "0.02828, 0.0279, 0.02813, 0.02865, 0.02906", \
            "0.04229, 0.04163, 0.04165, 0.04209, 0.04248" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0188, 0.01893, 0.01943, 0.0198, 0.02166", \
            "0.01889, 0.01886, 0.0193, 0.0198, 0.01942", \
            "0.02179, 0.02141, 0.02151, 0.02188, 0.02233", \
            "0.03634, 0.03509, 0.03426, 0.0342, 0.0344", \
            "0.05653, 0.05465, 0.05273, 0.0521, 0.05204" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02201, 0.02192, 0.02241, 0.02268, 0.02298", \
            "0.02186, 0.02165, 0.02209, 0.02269, 0.02251", \
            "0.02472, 0.0241, 0.02422, 0.02468, 0.0252", \
            "0.03939, 0.03794, 0.03697, 0.037, 0.03724", \
            "0.06013, 0.05818, 0.05608, 0.05554, 0.05555" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003545;
      rise_capacitance : 0.003577;
      rise_capacitance_range (0.003238, 0.003912);
      fall_capacitance : 0.003512;
      fall_capacitance_range (0.00317, 0.003853);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002229");
        }
        fall_power (scalar) {
          values ("0.002258");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003419;
      rise_capacitance : 0.003452;
      rise_capacitance_range (0.003065, 0.003835);
      fall_capacitance : 0.003387;
      fall_capacitance_range (0.002997, 0.003776);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002898");
        }
        fall_power (scalar) {
          values ("0.002917");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00728;
      rise_capacitance : 0.007246;
      rise_capacitance_range (0.005781, 0.008702);
      fall_capacitance : 0.007315;
      fall_capacitance_range (0.00596, 0.008703);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001276");
        }
        fall_power (scalar) {
          values ("0.01122");
        }
      }
    }
  }
}
