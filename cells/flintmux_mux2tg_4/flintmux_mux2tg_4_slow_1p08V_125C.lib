/* flintmux_mux2tg_4_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_4_slow_1p08V_125C) {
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
  operating_conditions (flintmux_mux2tg_4_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_mux2tg_4_slow_1p08V_125C;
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
  cell (flintmux_mux2tg_4) {
    area : 23.5872;
    cell_leakage_power : 1949;
    leakage_power () {
      value : 2527;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 2785;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 2431;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1469;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1207;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 2690;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 1112;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1374;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.004;
      max_capacitance : 0.6;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1737, 0.1997, 0.2703, 0.4442, 0.8335", \
            "0.2071, 0.233, 0.3037, 0.477, 0.8655", \
            "0.3174, 0.3434, 0.414, 0.5882, 0.977", \
            "0.6083, 0.6483, 0.7316, 0.9053, 1.292", \
            "0.8323, 0.8847, 0.9904, 1.17, 1.554" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04005, 0.06142, 0.1472, 0.3917, 0.9474", \
            "0.04012, 0.06162, 0.1475, 0.3919, 0.9473", \
            "0.04194, 0.06265, 0.1477, 0.3919, 0.9473", \
            "0.0847, 0.1038, 0.1703, 0.3975, 0.9484", \
            "0.1285, 0.1518, 0.2124, 0.4137, 0.9537" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1893, 0.2162, 0.2834, 0.4341, 0.7662", \
            "0.2174, 0.2441, 0.3111, 0.4606, 0.7915", \
            "0.3226, 0.3493, 0.4164, 0.5675, 0.8985", \
            "0.6063, 0.6437, 0.723, 0.8772, 1.207", \
            "0.8166, 0.8645, 0.9621, 1.124, 1.453" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04331, 0.0628, 0.1315, 0.323, 0.7647", \
            "0.04335, 0.06291, 0.1317, 0.323, 0.7646", \
            "0.0442, 0.06355, 0.132, 0.3231, 0.7646", \
            "0.08505, 0.102, 0.1578, 0.3335, 0.7671", \
            "0.1286, 0.1479, 0.1988, 0.3551, 0.7759" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1831, 0.2091, 0.2798, 0.4537, 0.843", \
            "0.2123, 0.2383, 0.3089, 0.4822, 0.8708", \
            "0.3207, 0.3467, 0.4174, 0.5916, 0.9804", \
            "0.6116, 0.6515, 0.7347, 0.9086, 1.296", \
            "0.8356, 0.8879, 0.9935, 1.173, 1.558" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04003, 0.06142, 0.1472, 0.3917, 0.9472", \
            "0.04018, 0.06159, 0.1473, 0.392, 0.9473", \
            "0.04168, 0.06257, 0.1477, 0.3919, 0.9474", \
            "0.08433, 0.1035, 0.17, 0.3976, 0.9486", \
            "0.1282, 0.1516, 0.2122, 0.4141, 0.9541" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1802, 0.2072, 0.2744, 0.4251, 0.7568", \
            "0.2133, 0.24, 0.307, 0.4565, 0.7874", \
            "0.3214, 0.348, 0.4152, 0.5662, 0.8973", \
            "0.6061, 0.6436, 0.7231, 0.8775, 1.208", \
            "0.817, 0.8649, 0.9626, 1.125, 1.454" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.0433, 0.06276, 0.1315, 0.3229, 0.7647", \
            "0.04334, 0.06289, 0.1316, 0.3232, 0.7646", \
            "0.04425, 0.06354, 0.132, 0.323, 0.7646", \
            "0.08529, 0.1022, 0.1582, 0.3341, 0.7674", \
            "0.1287, 0.1481, 0.1991, 0.3555, 0.7765" \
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
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.2313, 0.2572, 0.3279, 0.5017, 0.8914", \
            "0.2666, 0.2926, 0.3634, 0.5376, 0.9261", \
            "0.3594, 0.3854, 0.4565, 0.6322, 1.021", \
            "0.5456, 0.5717, 0.6426, 0.8176, 1.206", \
            "0.6845, 0.7106, 0.7815, 0.9565, 1.345" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04006, 0.06144, 0.1472, 0.3917, 0.9474", \
            "0.0401, 0.06152, 0.1474, 0.3919, 0.9473", \
            "0.04017, 0.06158, 0.1475, 0.3918, 0.9474", \
            "0.04024, 0.06156, 0.1475, 0.3918, 0.9474", \
            "0.04104, 0.0622, 0.1477, 0.392, 0.9474" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.2497, 0.2767, 0.3438, 0.4943, 0.8262", \
            "0.2843, 0.3111, 0.3783, 0.5296, 0.8605", \
            "0.378, 0.4048, 0.4723, 0.6241, 0.955", \
            "0.5595, 0.5863, 0.6536, 0.8053, 1.136", \
            "0.6879, 0.7147, 0.7821, 0.9336, 1.265" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04331, 0.0628, 0.1315, 0.3229, 0.7646", \
            "0.04338, 0.06288, 0.1318, 0.3233, 0.7647", \
            "0.04339, 0.06291, 0.1318, 0.323, 0.7646", \
            "0.04346, 0.063, 0.1317, 0.3233, 0.7646", \
            "0.04379, 0.06324, 0.1319, 0.3231, 0.7647" \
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
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1895, 0.2164, 0.287, 0.4605, 0.8497", \
            "0.2245, 0.2505, 0.3214, 0.4953, 0.8838", \
            "0.311, 0.337, 0.4079, 0.5826, 0.9712", \
            "0.4855, 0.5129, 0.5845, 0.759, 1.148", \
            "0.6154, 0.6451, 0.7181, 0.8922, 1.28" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03998, 0.06139, 0.1472, 0.3917, 0.9474", \
            "0.0401, 0.06149, 0.1473, 0.392, 0.9474", \
            "0.04062, 0.06179, 0.1474, 0.3919, 0.9475", \
            "0.04557, 0.06582, 0.1489, 0.3922, 0.9475", \
            "0.05277, 0.07214, 0.1516, 0.3926, 0.9474" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1896, 0.2163, 0.2834, 0.4338, 0.7655", \
            "0.2243, 0.2511, 0.3182, 0.4679, 0.7987", \
            "0.3074, 0.3342, 0.4015, 0.5529, 0.8838", \
            "0.4835, 0.5109, 0.5788, 0.7303, 1.061", \
            "0.6227, 0.6516, 0.7209, 0.8726, 1.203" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04329, 0.06277, 0.1315, 0.323, 0.7646", \
            "0.04334, 0.06285, 0.1317, 0.3233, 0.7647", \
            "0.04355, 0.06299, 0.1318, 0.3233, 0.7646", \
            "0.04653, 0.06548, 0.133, 0.3236, 0.7648", \
            "0.05274, 0.07071, 0.1359, 0.3245, 0.7648" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.2313, 0.2572, 0.3279, 0.5017, 0.8914", \
            "0.2666, 0.2926, 0.3634, 0.5376, 0.9261", \
            "0.3594, 0.3854, 0.4565, 0.6322, 1.021", \
            "0.5456, 0.5717, 0.6426, 0.8176, 1.206", \
            "0.6845, 0.7106, 0.7815, 0.9565, 1.345" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04006, 0.06144, 0.1472, 0.3917, 0.9474", \
            "0.0401, 0.06152, 0.1474, 0.392, 0.9474", \
            "0.04062, 0.06179, 0.1475, 0.3919, 0.9475", \
            "0.04557, 0.06582, 0.1489, 0.3922, 0.9475", \
            "0.05277, 0.07214, 0.1516, 0.3926, 0.9474" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.2497, 0.2767, 0.3438, 0.4943, 0.8262", \
            "0.2843, 0.3111, 0.3783, 0.5296, 0.8605", \
            "0.378, 0.4048, 0.4723, 0.6241, 0.955", \
            "0.5595, 0.5863, 0.6536, 0.8053, 1.136", \
            "0.6879, 0.7147, 0.7821, 0.9336, 1.265" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04331, 0.0628, 0.1315, 0.323, 0.7646", \
            "0.04338, 0.06288, 0.1318, 0.3233, 0.7647", \
            "0.04355, 0.06299, 0.1318, 0.3233, 0.7646", \
            "0.04653, 0.06548, 0.133, 0.3236, 0.7648", \
            "0.05274, 0.07071, 0.1359, 0.3245, 0.7648" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.009986, 0.01069, 0.01151, 0.01201, 0.01227", \
            "0.009971, 0.01044, 0.01124, 0.01181, 0.01197", \
            "0.00991, 0.01022, 0.01084, 0.01128, 0.01156", \
            "0.01165, 0.01135, 0.01149, 0.01192, 0.01233", \
            "0.01492, 0.01386, 0.01343, 0.01358, 0.01392" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01987, 0.02233, 0.02321, 0.02362, 0.02333", \
            "0.02158, 0.02212, 0.02299, 0.02312, 0.02336", \
            "0.02152, 0.02188, 0.02264, 0.02317, 0.02323", \
            "0.02327, 0.02289, 0.02309, 0.02363, 0.02405", \
            "0.02651, 0.02534, 0.02485, 0.02509, 0.0255" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01193, 0.01277, 0.01362, 0.0141, 0.01438", \
            "0.01205, 0.01252, 0.01334, 0.0139, 0.01405", \
            "0.01197, 0.01229, 0.01293, 0.01336, 0.01364", \
            "0.01371, 0.01341, 0.01355, 0.01399, 0.0144", \
            "0.01697, 0.01592, 0.01549, 0.01565, 0.01599" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01815, 0.02034, 0.02125, 0.02174, 0.02198", \
            "0.01952, 0.02007, 0.02096, 0.02143, 0.02147", \
            "0.01944, 0.0198, 0.02057, 0.0211, 0.02128", \
            "0.0212, 0.02082, 0.02102, 0.02156, 0.02198", \
            "0.02445, 0.02327, 0.02278, 0.02302, 0.02344" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.009712, 0.01285, 0.01366, 0.01413, 0.01415", \
            "0.01209, 0.01257, 0.01335, 0.01405, 0.01424", \
            "0.01202, 0.01249, 0.01329, 0.01367, 0.01385", \
            "0.0128, 0.01325, 0.01402, 0.01457, 0.01477", \
            "0.01425, 0.01467, 0.01542, 0.0159, 0.01612" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01839, 0.02843, 0.0293, 0.02966, 0.02805", \
            "0.02762, 0.02815, 0.02903, 0.0293, 0.02996", \
            "0.02761, 0.02815, 0.02903, 0.02942, 0.02954", \
            "0.02836, 0.02888, 0.02975, 0.03015, 0.03037", \
            "0.02976, 0.03024, 0.0311, 0.03161, 0.03183" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01802, 0.02006, 0.0209, 0.02142, 0.02679", \
            "0.01921, 0.01969, 0.02052, 0.02181, 0.01944", \
            "0.01907, 0.0195, 0.02029, 0.02069, 0.02087", \
            "0.01985, 0.02015, 0.02082, 0.0214, 0.02165", \
            "0.02147, 0.02165, 0.0222, 0.02279, 0.02304" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01673, 0.01902, 0.01991, 0.02039, 0.02055", \
            "0.01802, 0.01859, 0.01948, 0.01987, 0.02001", \
            "0.01787, 0.01839, 0.01926, 0.01976, 0.01993", \
            "0.0187, 0.01906, 0.01985, 0.02045, 0.0207", \
            "0.02037, 0.02057, 0.02126, 0.02189, 0.02222" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01387, 0.01645, 0.01728, 0.01777, 0.02047", \
            "0.01565, 0.01613, 0.01694, 0.01793, 0.01684", \
            "0.01555, 0.01599, 0.01679, 0.01718, 0.01736", \
            "0.01633, 0.0167, 0.01742, 0.01798, 0.01821", \
            "0.01786, 0.01816, 0.01881, 0.01935, 0.01958" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01756, 0.02372, 0.0246, 0.02502, 0.0243", \
            "0.02282, 0.02337, 0.02425, 0.02458, 0.02498", \
            "0.02274, 0.02327, 0.02415, 0.02459, 0.02474", \
            "0.02353, 0.02397, 0.0248, 0.0253, 0.02554", \
            "0.02507, 0.02541, 0.02618, 0.02675, 0.02702" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006071;
      rise_capacitance : 0.006071;
      rise_capacitance_range (0.002325, 0.009818);
      fall_capacitance : 0.006071;
      fall_capacitance_range (0.002325, 0.009818);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0005598");
        }
        fall_power (scalar) {
          values ("0.0005596");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006357;
      rise_capacitance : 0.006357;
      rise_capacitance_range (0.002433, 0.01028);
      fall_capacitance : 0.006357;
      fall_capacitance_range (0.002434, 0.01028);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001501");
        }
        fall_power (scalar) {
          values ("0.001501");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006349;
      rise_capacitance : 0.006349;
      rise_capacitance_range (0.005288, 0.007406);
      fall_capacitance : 0.006349;
      fall_capacitance_range (0.005289, 0.007407);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0008856");
        }
        fall_power (scalar) {
          values ("0.007499");
        }
      }
    }
  }
}
