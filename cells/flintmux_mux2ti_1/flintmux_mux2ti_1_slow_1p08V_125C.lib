/* flintmux_mux2ti_1_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_1_slow_1p08V_125C) {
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
  operating_conditions (flintmux_mux2ti_1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_mux2ti_1_slow_1p08V_125C;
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
  cell (flintmux_mux2ti_1) {
    area : 14.5152;
    cell_footprint : "mux2ti";
    cell_leakage_power : 1018;
    leakage_power () {
      value : 700;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 979;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 765.9;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1397;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1122;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 1045;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 931;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1207;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1513, 0.1761, 0.2474, 0.4218, 0.811, 1.458", \
            "0.1821, 0.2069, 0.2783, 0.4531, 0.8422, 1.49", \
            "0.2666, 0.2919, 0.3635, 0.5387, 0.9279, 1.575", \
            "0.477, 0.511, 0.5913, 0.7679, 1.157, 1.805", \
            "0.6445, 0.6882, 0.7823, 0.9627, 1.352, 1.999" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03959, 0.06205, 0.1491, 0.3934, 0.9489, 1.875", \
            "0.03966, 0.06209, 0.1493, 0.3937, 0.949, 1.875", \
            "0.04237, 0.06403, 0.15, 0.3938, 0.9491, 1.875", \
            "0.06778, 0.08804, 0.1639, 0.3983, 0.9507, 1.876", \
            "0.0949, 0.1175, 0.1863, 0.4066, 0.9539, 1.878" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1729, 0.2, 0.2677, 0.4195, 0.7511, 1.302", \
            "0.2033, 0.2294, 0.2979, 0.45, 0.782, 1.332", \
            "0.2812, 0.3077, 0.3764, 0.529, 0.861, 1.412", \
            "0.4651, 0.4994, 0.5787, 0.7362, 1.069, 1.62", \
            "0.6007, 0.6434, 0.7357, 0.9001, 1.233, 1.784" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04301, 0.06276, 0.1316, 0.322, 0.763, 1.501", \
            "0.04309, 0.0629, 0.1318, 0.3224, 0.7631, 1.501", \
            "0.04547, 0.06454, 0.1327, 0.3225, 0.7631, 1.501", \
            "0.07005, 0.08904, 0.1512, 0.3313, 0.7665, 1.503", \
            "0.09638, 0.1173, 0.1759, 0.3446, 0.7717, 1.506" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1478, 0.1724, 0.2435, 0.4178, 0.8069, 1.454", \
            "0.1795, 0.2041, 0.2753, 0.45, 0.839, 1.486", \
            "0.2658, 0.291, 0.3623, 0.5375, 0.9267, 1.574", \
            "0.4772, 0.5112, 0.5915, 0.7681, 1.158, 1.805", \
            "0.6449, 0.6887, 0.7828, 0.963, 1.352, 2" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03895, 0.06142, 0.1488, 0.3933, 0.9489, 1.875", \
            "0.039, 0.06156, 0.149, 0.3936, 0.9489, 1.875", \
            "0.04199, 0.06362, 0.1496, 0.3937, 0.9491, 1.875", \
            "0.06783, 0.08794, 0.1638, 0.3984, 0.9509, 1.876", \
            "0.09502, 0.1176, 0.1862, 0.4066, 0.9542, 1.878" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1783, 0.2056, 0.2734, 0.4252, 0.7568, 1.307", \
            "0.2075, 0.2337, 0.3023, 0.4545, 0.7862, 1.337", \
            "0.2841, 0.3106, 0.3794, 0.5321, 0.8641, 1.415", \
            "0.4666, 0.5009, 0.5802, 0.7381, 1.072, 1.622", \
            "0.6019, 0.6445, 0.7368, 0.9014, 1.235, 1.786" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04322, 0.06295, 0.1318, 0.3221, 0.7631, 1.501", \
            "0.04329, 0.06309, 0.1322, 0.3224, 0.7631, 1.501", \
            "0.04566, 0.06478, 0.1329, 0.3225, 0.7631, 1.501", \
            "0.06995, 0.08896, 0.1515, 0.3317, 0.7669, 1.503", \
            "0.09625, 0.1171, 0.176, 0.345, 0.7722, 1.507" \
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
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1158, 0.1406, 0.2118, 0.3859, 0.7748, 1.422", \
            "0.145, 0.1696, 0.2407, 0.4155, 0.8044, 1.452", \
            "0.2264, 0.2531, 0.3257, 0.5007, 0.8899, 1.537", \
            "0.3914, 0.4316, 0.5179, 0.6945, 1.084, 1.731", \
            "0.5149, 0.5657, 0.6727, 0.8552, 1.243, 1.891" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03809, 0.0608, 0.1486, 0.3933, 0.9489, 1.875", \
            "0.03817, 0.06107, 0.1488, 0.3934, 0.9489, 1.875", \
            "0.04719, 0.06783, 0.1511, 0.3936, 0.949, 1.875", \
            "0.08396, 0.1058, 0.1738, 0.4016, 0.9523, 1.876", \
            "0.1156, 0.143, 0.2088, 0.4144, 0.9566, 1.88" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1361, 0.1623, 0.2294, 0.3798, 0.7109, 1.261", \
            "0.1632, 0.1888, 0.2561, 0.407, 0.7378, 1.288", \
            "0.2427, 0.27, 0.339, 0.4908, 0.8217, 1.372", \
            "0.3965, 0.4342, 0.5162, 0.6732, 1.007, 1.557", \
            "0.5032, 0.5499, 0.6485, 0.8132, 1.145, 1.697" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04117, 0.06097, 0.1303, 0.321, 0.7622, 1.5", \
            "0.04112, 0.0611, 0.1305, 0.3212, 0.7622, 1.5", \
            "0.0487, 0.06734, 0.1332, 0.322, 0.7623, 1.5", \
            "0.08299, 0.102, 0.1588, 0.3349, 0.769, 1.503", \
            "0.113, 0.1361, 0.1916, 0.3508, 0.7746, 1.509" \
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
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1841, 0.2111, 0.282, 0.4562, 0.8467, 1.494", \
            "0.2225, 0.2472, 0.3184, 0.4922, 0.8813, 1.529", \
            "0.3048, 0.3297, 0.401, 0.5762, 0.9652, 1.613", \
            "0.4616, 0.4868, 0.5584, 0.7333, 1.122, 1.769", \
            "0.5728, 0.5993, 0.672, 0.8475, 1.236, 1.883" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03964, 0.06209, 0.1492, 0.3934, 0.949, 1.875", \
            "0.03968, 0.06225, 0.1494, 0.3938, 0.9489, 1.875", \
            "0.03994, 0.06246, 0.1494, 0.3935, 0.949, 1.875", \
            "0.04195, 0.06374, 0.1498, 0.3931, 0.9485, 1.876", \
            "0.04695, 0.06766, 0.1518, 0.394, 0.9481, 1.874" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2111, 0.2371, 0.3051, 0.4564, 0.7892, 1.34", \
            "0.2452, 0.2712, 0.3393, 0.4895, 0.8209, 1.371", \
            "0.3225, 0.3486, 0.4169, 0.5692, 0.9005, 1.451", \
            "0.4914, 0.5175, 0.5857, 0.7376, 1.068, 1.618", \
            "0.6277, 0.6548, 0.7242, 0.8771, 1.208, 1.757" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04321, 0.06299, 0.1318, 0.3221, 0.763, 1.501", \
            "0.0433, 0.06305, 0.1321, 0.3222, 0.7631, 1.501", \
            "0.04329, 0.06313, 0.1322, 0.3224, 0.7632, 1.501", \
            "0.0442, 0.06383, 0.1321, 0.321, 0.762, 1.501", \
            "0.04828, 0.06728, 0.1345, 0.3232, 0.762, 1.5" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1841, 0.2111, 0.282, 0.4562, 0.8467, 1.494", \
            "0.2225, 0.2472, 0.3184, 0.4922, 0.8813, 1.529", \
            "0.3048, 0.3297, 0.401, 0.5762, 0.9652, 1.613", \
            "0.4616, 0.4868, 0.5584, 0.7333, 1.122, 1.769", \
            "0.5728, 0.5993, 0.6727, 0.8552, 1.243, 1.891" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03964, 0.06209, 0.1492, 0.3934, 0.949, 1.875", \
            "0.03968, 0.06225, 0.1494, 0.3938, 0.9489, 1.875", \
            "0.04719, 0.06783, 0.1511, 0.3936, 0.949, 1.875", \
            "0.08396, 0.1058, 0.1738, 0.4016, 0.9523, 1.876", \
            "0.1156, 0.143, 0.2088, 0.4144, 0.9566, 1.88" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2111, 0.2371, 0.3051, 0.4564, 0.7892, 1.34", \
            "0.2452, 0.2712, 0.3393, 0.4895, 0.8209, 1.371", \
            "0.3225, 0.3486, 0.4169, 0.5692, 0.9005, 1.451", \
            "0.4914, 0.5175, 0.5857, 0.7376, 1.068, 1.618", \
            "0.6277, 0.6548, 0.7242, 0.8771, 1.208, 1.757" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04321, 0.06299, 0.1318, 0.3221, 0.763, 1.501", \
            "0.0433, 0.06305, 0.1321, 0.3222, 0.7631, 1.501", \
            "0.0487, 0.06734, 0.1332, 0.3224, 0.7632, 1.501", \
            "0.08299, 0.102, 0.1588, 0.3349, 0.769, 1.503", \
            "0.113, 0.1361, 0.1916, 0.3508, 0.7746, 1.509" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.005197, 0.005429, 0.005622, 0.005767, 0.005848, 0.005871", \
            "0.005172, 0.005295, 0.005505, 0.005594, 0.005653, 0.005677", \
            "0.005077, 0.005164, 0.005346, 0.005502, 0.005591, 0.005631", \
            "0.005465, 0.005467, 0.005554, 0.005701, 0.005827, 0.005899", \
            "0.006564, 0.006491, 0.006492, 0.006588, 0.006706, 0.006791" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.00843, 0.009253, 0.00943, 0.009584, 0.009578, 0.009627", \
            "0.008938, 0.009093, 0.009367, 0.009497, 0.009539, 0.009558", \
            "0.008891, 0.008995, 0.009231, 0.009415, 0.009512, 0.00953", \
            "0.009316, 0.009317, 0.009436, 0.00963, 0.009774, 0.009825", \
            "0.01045, 0.01036, 0.01037, 0.0105, 0.01065, 0.01073" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.003849, 0.004046, 0.00425, 0.004381, 0.004461, 0.00448", \
            "0.003761, 0.003888, 0.004095, 0.004182, 0.004235, 0.004255", \
            "0.003639, 0.003726, 0.00391, 0.004077, 0.004166, 0.004204", \
            "0.004019, 0.004022, 0.004108, 0.004255, 0.004381, 0.004453", \
            "0.005119, 0.005046, 0.005047, 0.005142, 0.005261, 0.005345" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.009606, 0.01069, 0.01084, 0.01105, 0.01107, 0.01103", \
            "0.0103, 0.01047, 0.01074, 0.01087, 0.01096, 0.01097", \
            "0.01024, 0.01035, 0.0106, 0.0108, 0.0109, 0.01093", \
            "0.01065, 0.01066, 0.01079, 0.011, 0.01115, 0.01121", \
            "0.01178, 0.0117, 0.01172, 0.01187, 0.01202, 0.01212" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.00358, 0.0038, 0.00399, 0.004134, 0.004127, 0.00414", \
            "0.003077, 0.003218, 0.003442, 0.003504, 0.003541, 0.003556", \
            "0.003042, 0.003129, 0.003317, 0.003512, 0.003607, 0.003647", \
            "0.004861, 0.004845, 0.004924, 0.005071, 0.005198, 0.00527", \
            "0.007954, 0.007837, 0.007821, 0.007916, 0.008034, 0.008118" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01245, 0.01284, 0.01307, 0.01316, 0.01282, 0.01277", \
            "0.01219, 0.01236, 0.01255, 0.01256, 0.01257, 0.01256", \
            "0.01223, 0.01232, 0.01252, 0.01271, 0.01277, 0.01275", \
            "0.01399, 0.01396, 0.01405, 0.01421, 0.01432, 0.01435", \
            "0.01698, 0.01685, 0.01683, 0.01695, 0.01707, 0.01713" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01184, 0.01339, 0.01352, 0.01366, 0.01347, 0.01353", \
            "0.01312, 0.01324, 0.01339, 0.01339, 0.0135, 0.01353", \
            "0.01317, 0.01328, 0.01348, 0.01364, 0.01371, 0.01373", \
            "0.0139, 0.014, 0.01419, 0.01436, 0.01445, 0.01446", \
            "0.01526, 0.01534, 0.01552, 0.0157, 0.01578, 0.01583" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.006629, 0.008372, 0.008537, 0.008709, 0.00885, 0.008895", \
            "0.00782, 0.007968, 0.008205, 0.008304, 0.008386, 0.008431", \
            "0.007615, 0.007756, 0.007998, 0.008171, 0.008245, 0.008284", \
            "0.008273, 0.008386, 0.008616, 0.008808, 0.008901, 0.008947", \
            "0.009761, 0.009843, 0.01005, 0.01025, 0.01037, 0.01043" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.007711, 0.008595, 0.008754, 0.008894, 0.008799, 0.008833", \
            "0.008097, 0.008228, 0.008418, 0.008445, 0.00852, 0.008541", \
            "0.008105, 0.008207, 0.008399, 0.008574, 0.008658, 0.008691", \
            "0.009382, 0.009423, 0.009559, 0.009714, 0.009822, 0.009867", \
            "0.01161, 0.01159, 0.01167, 0.01181, 0.01191, 0.01197" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.00954, 0.0106, 0.0108, 0.01094, 0.01083, 0.01083", \
            "0.01001, 0.01016, 0.01038, 0.01043, 0.01048, 0.01049", \
            "0.009921, 0.01004, 0.01026, 0.01044, 0.01051, 0.01052", \
            "0.01113, 0.01117, 0.01133, 0.01151, 0.01161, 0.01165", \
            "0.01337, 0.01335, 0.01344, 0.0136, 0.01372, 0.01378" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002898;
      rise_capacitance : 0.002931;
      rise_capacitance_range (0.002621, 0.003235);
      fall_capacitance : 0.002865;
      fall_capacitance_range (0.002557, 0.003171);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001307");
        }
        fall_power (scalar) {
          values ("0.00134");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00287;
      rise_capacitance : 0.002903;
      rise_capacitance_range (0.002538, 0.003263);
      fall_capacitance : 0.002837;
      fall_capacitance_range (0.002474, 0.003199);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001608");
        }
        fall_power (scalar) {
          values ("0.001629");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006139;
      rise_capacitance : 0.006109;
      rise_capacitance_range (0.004896, 0.007313);
      fall_capacitance : 0.006169;
      fall_capacitance_range (0.005059, 0.007314);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006739");
        }
        fall_power (scalar) {
          values ("0.00649");
        }
      }
    }
  }
}
