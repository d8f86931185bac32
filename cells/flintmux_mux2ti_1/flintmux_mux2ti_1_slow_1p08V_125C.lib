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
    area : 18.144;
    cell_footprint : "mux2ti";
    cell_leakage_power : 1004;
    leakage_power () {
      value : 732.4;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 999.2;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 795;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1397;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1131;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 1062;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 823.9;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1091;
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
            "0.1774, 0.2037, 0.2778, 0.4536, 0.8433, 1.491", \
            "0.2068, 0.2331, 0.3073, 0.4831, 0.8726, 1.52", \
            "0.2997, 0.3259, 0.3997, 0.5759, 0.9657, 1.613", \
            "0.531, 0.568, 0.6522, 0.8303, 1.221, 1.868", \
            "0.7041, 0.7522, 0.8544, 1.037, 1.426, 2.074" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05257, 0.07401, 0.1581, 0.3994, 0.9545, 1.881", \
            "0.05262, 0.07424, 0.1584, 0.3997, 0.9545, 1.881", \
            "0.05712, 0.07684, 0.1593, 0.3995, 0.9545, 1.881", \
            "0.1043, 0.1215, 0.1856, 0.4085, 0.9571, 1.881", \
            "0.1471, 0.1684, 0.2255, 0.4244, 0.9619, 1.885" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2243, 0.255, 0.3293, 0.4886, 0.8223, 1.373", \
            "0.2515, 0.2805, 0.3546, 0.5136, 0.847, 1.398", \
            "0.3398, 0.3685, 0.4425, 0.6025, 0.9361, 1.487", \
            "0.5781, 0.6153, 0.6998, 0.8655, 1.203, 1.753", \
            "0.7515, 0.7979, 0.898, 1.074, 1.412, 1.966" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06105, 0.08289, 0.151, 0.3359, 0.7718, 1.509", \
            "0.0617, 0.08251, 0.1515, 0.3362, 0.7718, 1.509", \
            "0.06333, 0.08394, 0.1523, 0.3365, 0.7718, 1.509", \
            "0.1077, 0.1255, 0.1818, 0.353, 0.7778, 1.51", \
            "0.1496, 0.1698, 0.2222, 0.3747, 0.7879, 1.518" \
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
            "0.177, 0.2032, 0.2773, 0.4531, 0.8427, 1.49", \
            "0.2062, 0.2325, 0.3065, 0.4824, 0.8719, 1.519", \
            "0.2994, 0.3255, 0.3993, 0.5755, 0.9653, 1.613", \
            "0.5308, 0.5678, 0.652, 0.8301, 1.221, 1.868", \
            "0.704, 0.7521, 0.8542, 1.036, 1.425, 2.074" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05246, 0.07392, 0.1581, 0.3993, 0.9544, 1.881", \
            "0.05254, 0.07415, 0.1584, 0.3996, 0.9545, 1.881", \
            "0.0571, 0.0768, 0.1593, 0.3994, 0.9545, 1.881", \
            "0.1043, 0.1216, 0.1856, 0.4085, 0.9571, 1.881", \
            "0.1471, 0.1684, 0.2255, 0.4244, 0.9619, 1.885" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2242, 0.2549, 0.3292, 0.4883, 0.8219, 1.373", \
            "0.2517, 0.2807, 0.3549, 0.5136, 0.847, 1.398", \
            "0.34, 0.3687, 0.4427, 0.6025, 0.9362, 1.487", \
            "0.5782, 0.6155, 0.7, 0.8656, 1.203, 1.753", \
            "0.7517, 0.7982, 0.8982, 1.074, 1.412, 1.966" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06114, 0.08295, 0.1511, 0.3359, 0.7719, 1.509", \
            "0.06178, 0.08256, 0.1516, 0.3362, 0.7718, 1.509", \
            "0.06337, 0.08397, 0.1523, 0.3365, 0.7718, 1.509", \
            "0.1077, 0.1255, 0.1818, 0.353, 0.7778, 1.51", \
            "0.1496, 0.1698, 0.2221, 0.3747, 0.7879, 1.518" \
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
            "0.1793, 0.2055, 0.2796, 0.4553, 0.845, 1.492", \
            "0.2107, 0.237, 0.3111, 0.487, 0.8764, 1.524", \
            "0.2987, 0.325, 0.3989, 0.5753, 0.9649, 1.613", \
            "0.5298, 0.5644, 0.6476, 0.8264, 1.217, 1.864", \
            "0.714, 0.7583, 0.8561, 1.039, 1.429, 2.077" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0472, 0.06991, 0.1563, 0.3992, 0.9544, 1.881", \
            "0.04727, 0.06991, 0.1566, 0.3996, 0.9545, 1.881", \
            "0.049, 0.07118, 0.1568, 0.3994, 0.9544, 1.881", \
            "0.07682, 0.09727, 0.1733, 0.4054, 0.9565, 1.881", \
            "0.1078, 0.1304, 0.1993, 0.416, 0.9607, 1.884" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2252, 0.2566, 0.3304, 0.4865, 0.8194, 1.37", \
            "0.2557, 0.2848, 0.3593, 0.5158, 0.8487, 1.4", \
            "0.3347, 0.3637, 0.4381, 0.5952, 0.9284, 1.479", \
            "0.5478, 0.5837, 0.6682, 0.8315, 1.167, 1.718", \
            "0.7142, 0.7579, 0.8555, 1.027, 1.363, 1.916" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05571, 0.07622, 0.1454, 0.3331, 0.7716, 1.509", \
            "0.05581, 0.07636, 0.1457, 0.3333, 0.7715, 1.509", \
            "0.05636, 0.07692, 0.1461, 0.3334, 0.7716, 1.509", \
            "0.08236, 0.1023, 0.1665, 0.3454, 0.7762, 1.511", \
            "0.1119, 0.1332, 0.1939, 0.3616, 0.7838, 1.516" \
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
            "0.2643, 0.2916, 0.3651, 0.5412, 0.9316, 1.579", \
            "0.2973, 0.3237, 0.3982, 0.5754, 0.9653, 1.613", \
            "0.3918, 0.4182, 0.4927, 0.6699, 1.06, 1.708", \
            "0.5891, 0.6157, 0.6901, 0.8669, 1.257, 1.904", \
            "0.7339, 0.7611, 0.8361, 1.013, 1.403, 2.05" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04752, 0.07021, 0.1565, 0.3992, 0.9544, 1.881", \
            "0.04763, 0.07036, 0.1567, 0.3997, 0.9543, 1.881", \
            "0.0477, 0.07038, 0.1568, 0.3995, 0.9545, 1.881", \
            "0.04912, 0.07152, 0.157, 0.399, 0.9541, 1.881", \
            "0.05174, 0.07366, 0.1582, 0.3998, 0.9537, 1.88" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2962, 0.3251, 0.3992, 0.5553, 0.8893, 1.44", \
            "0.3301, 0.3591, 0.4337, 0.5908, 0.9234, 1.474", \
            "0.4213, 0.4503, 0.5248, 0.6816, 1.014, 1.565", \
            "0.6184, 0.6473, 0.7215, 0.8779, 1.21, 1.761", \
            "0.7726, 0.8019, 0.8765, 1.033, 1.366, 1.916" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05582, 0.07635, 0.1455, 0.3331, 0.7715, 1.509", \
            "0.05596, 0.07654, 0.1458, 0.3337, 0.7716, 1.509", \
            "0.05595, 0.07651, 0.1459, 0.3336, 0.7718, 1.509", \
            "0.05632, 0.07676, 0.1458, 0.3324, 0.771, 1.509", \
            "0.05797, 0.07832, 0.147, 0.3335, 0.7706, 1.508" \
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
            "0.2643, 0.2916, 0.3651, 0.5412, 0.9316, 1.579", \
            "0.2973, 0.3237, 0.3982, 0.5754, 0.9653, 1.613", \
            "0.3918, 0.4182, 0.4927, 0.6699, 1.06, 1.708", \
            "0.5891, 0.6157, 0.6901, 0.8669, 1.257, 1.904", \
            "0.7339, 0.7611, 0.8561, 1.039, 1.429, 2.077" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04752, 0.07021, 0.1565, 0.3992, 0.9544, 1.881", \
            "0.04763, 0.07036, 0.1567, 0.3997, 0.9545, 1.881", \
            "0.049, 0.07118, 0.1568, 0.3995, 0.9545, 1.881", \
            "0.07682, 0.09727, 0.1733, 0.4054, 0.9565, 1.881", \
            "0.1078, 0.1304, 0.1993, 0.416, 0.9607, 1.884" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2962, 0.3251, 0.3992, 0.5553, 0.8893, 1.44", \
            "0.3301, 0.3591, 0.4337, 0.5908, 0.9234, 1.474", \
            "0.4213, 0.4503, 0.5248, 0.6816, 1.014, 1.565", \
            "0.6184, 0.6473, 0.7215, 0.8779, 1.21, 1.761", \
            "0.7726, 0.8019, 0.8765, 1.033, 1.366, 1.916" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05582, 0.07635, 0.1455, 0.3331, 0.7716, 1.509", \
            "0.05596, 0.07654, 0.1458, 0.3337, 0.7716, 1.509", \
            "0.05636, 0.07692, 0.1461, 0.3336, 0.7718, 1.509", \
            "0.08236, 0.1023, 0.1665, 0.3454, 0.7762, 1.511", \
            "0.1119, 0.1332, 0.1939, 0.3616, 0.7838, 1.516" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.005215, 0.00583, 0.006127, 0.006352, 0.00647, 0.006499", \
            "0.0054, 0.005564, 0.005865, 0.00604, 0.006125, 0.006156", \
            "0.005191, 0.005294, 0.005523, 0.005756, 0.005906, 0.005971", \
            "0.005876, 0.005859, 0.005952, 0.006137, 0.006321, 0.006433", \
            "0.007344, 0.007216, 0.007183, 0.007293, 0.007455, 0.007578" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.008445, 0.01262, 0.01292, 0.01315, 0.01314, 0.01317", \
            "0.01211, 0.0123, 0.01264, 0.01286, 0.01292, 0.01293", \
            "0.01199, 0.0121, 0.01237, 0.01261, 0.01275, 0.01277", \
            "0.01275, 0.01271, 0.0128, 0.01302, 0.01322, 0.0133", \
            "0.01421, 0.01404, 0.01398, 0.01411, 0.0143, 0.01441" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.005053, 0.005564, 0.005869, 0.006088, 0.006196, 0.006221", \
            "0.005147, 0.005308, 0.005605, 0.005777, 0.005855, 0.00588", \
            "0.004934, 0.005036, 0.005261, 0.005487, 0.00563, 0.005689", \
            "0.005614, 0.005596, 0.005685, 0.005866, 0.006044, 0.006151", \
            "0.007076, 0.006947, 0.006913, 0.007019, 0.007176, 0.007294" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.008572, 0.01291, 0.0132, 0.01343, 0.01342, 0.01351", \
            "0.01238, 0.01257, 0.01292, 0.01312, 0.01321, 0.01321", \
            "0.01226, 0.01238, 0.01265, 0.0129, 0.01304, 0.01306", \
            "0.01303, 0.01299, 0.01309, 0.01331, 0.01351, 0.01359", \
            "0.0145, 0.01433, 0.01427, 0.0144, 0.01459, 0.01471" \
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
            "0.00587, 0.006394, 0.006688, 0.006913, 0.007017, 0.007049", \
            "0.005512, 0.005674, 0.005978, 0.006053, 0.006138, 0.00617", \
            "0.005126, 0.005246, 0.005499, 0.005778, 0.005911, 0.005967", \
            "0.00616, 0.006183, 0.006316, 0.006535, 0.006721, 0.006827", \
            "0.008678, 0.008616, 0.008646, 0.008795, 0.008972, 0.009097" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01891, 0.02314, 0.02332, 0.02367, 0.02352, 0.02353", \
            "0.02214, 0.02233, 0.0227, 0.02275, 0.02286, 0.02289", \
            "0.0219, 0.02203, 0.02235, 0.02263, 0.0228, 0.02283", \
            "0.02296, 0.02298, 0.02315, 0.02342, 0.02364, 0.02373", \
            "0.02545, 0.02537, 0.02541, 0.02561, 0.02583, 0.02595" \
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
            "0.01876, 0.01919, 0.01933, 0.01968, 0.01949, 0.01987", \
            "0.01841, 0.01859, 0.01889, 0.01905, 0.01918, 0.01927", \
            "0.01822, 0.01838, 0.01871, 0.01902, 0.01905, 0.01915", \
            "0.01886, 0.01899, 0.01926, 0.01953, 0.01967, 0.01975", \
            "0.02025, 0.02035, 0.02059, 0.02084, 0.02101, 0.02109" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01113, 0.0115, 0.01178, 0.01203, 0.01229, 0.01233", \
            "0.01068, 0.01086, 0.01122, 0.01137, 0.01148, 0.01152", \
            "0.01034, 0.0105, 0.01085, 0.01104, 0.01116, 0.01121", \
            "0.01097, 0.0111, 0.01141, 0.01167, 0.0118, 0.01185", \
            "0.01239, 0.0125, 0.01278, 0.01304, 0.01318, 0.01325" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01231, 0.01279, 0.01301, 0.01329, 0.01325, 0.01346", \
            "0.01196, 0.01213, 0.01243, 0.01255, 0.01266, 0.01272", \
            "0.01167, 0.01181, 0.0121, 0.0124, 0.01248, 0.01256", \
            "0.01251, 0.01259, 0.01279, 0.01303, 0.0132, 0.01329", \
            "0.01446, 0.01448, 0.01462, 0.01482, 0.01499, 0.01509" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01502, 0.01732, 0.01755, 0.01785, 0.0179, 0.01793", \
            "0.01641, 0.01659, 0.01696, 0.01706, 0.01717, 0.0172", \
            "0.01612, 0.01627, 0.0166, 0.01684, 0.01698, 0.01702", \
            "0.01696, 0.01704, 0.01728, 0.01754, 0.01772, 0.01779", \
            "0.01892, 0.01894, 0.01909, 0.01932, 0.01951, 0.0196" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003531;
      rise_capacitance : 0.003529;
      rise_capacitance_range (0.002693, 0.004341);
      fall_capacitance : 0.003534;
      fall_capacitance_range (0.002672, 0.004341);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001184");
        }
        fall_power (scalar) {
          values ("0.001319");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003533;
      rise_capacitance : 0.00353;
      rise_capacitance_range (0.002693, 0.004344);
      fall_capacitance : 0.003535;
      fall_capacitance_range (0.002671, 0.004344);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001706");
        }
        fall_power (scalar) {
          values ("0.001834");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01053;
      rise_capacitance : 0.01056;
      rise_capacitance_range (0.009972, 0.01141);
      fall_capacitance : 0.0105;
      fall_capacitance_range (0.009904, 0.01134);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001301");
        }
        fall_power (scalar) {
          values ("0.01075");
        }
      }
    }
  }
}
