/* flintmux_mux2tg_2_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_2_slow_1p08V_125C) {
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
  operating_conditions (flintmux_mux2tg_2_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_mux2tg_2_slow_1p08V_125C;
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
  cell (flintmux_mux2tg_2) {
    area : 19.9584;
    cell_footprint : "mux2tg";
    cell_leakage_power : 1341;
    leakage_power () {
      value : 1576;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 1834;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 1481;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1203;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 941.6;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 1739;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 846.3;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1108;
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
            "0.1537, 0.1758, 0.2435, 0.4165, 0.8039, 1.451", \
            "0.2306, 0.2548, 0.3235, 0.497, 0.8852, 1.532", \
            "0.3812, 0.4135, 0.4879, 0.6611, 1.049, 1.696", \
            "0.7081, 0.7639, 0.8782, 1.064, 1.45, 2.095", \
            "0.981, 1.054, 1.214, 1.447, 1.843, 2.487" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03041, 0.05202, 0.141, 0.3872, 0.9431, 1.869", \
            "0.03723, 0.05723, 0.1429, 0.388, 0.9432, 1.869", \
            "0.05827, 0.07721, 0.1523, 0.3906, 0.944, 1.87", \
            "0.1214, 0.1497, 0.2173, 0.4164, 0.9517, 1.873", \
            "0.1849, 0.2229, 0.3089, 0.4846, 0.9768, 1.883" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1607, 0.1828, 0.2439, 0.3915, 0.722, 1.272", \
            "0.2314, 0.2548, 0.3172, 0.4662, 0.7963, 1.346", \
            "0.3845, 0.4141, 0.4825, 0.6325, 0.9626, 1.512", \
            "0.6999, 0.7503, 0.8533, 1.019, 1.35, 1.898", \
            "0.9474, 1.015, 1.159, 1.369, 1.715, 2.265" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03043, 0.04898, 0.1189, 0.3136, 0.7563, 1.495", \
            "0.03518, 0.05307, 0.1211, 0.3142, 0.7564, 1.495", \
            "0.05443, 0.07106, 0.1321, 0.3187, 0.7579, 1.495", \
            "0.1178, 0.1408, 0.1959, 0.3511, 0.7696, 1.501", \
            "0.1828, 0.2147, 0.2843, 0.4237, 0.804, 1.516" \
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
            "0.1626, 0.1848, 0.2525, 0.4255, 0.8134, 1.46", \
            "0.2366, 0.2611, 0.3299, 0.5033, 0.8914, 1.538", \
            "0.3893, 0.4227, 0.4984, 0.6719, 1.06, 1.706", \
            "0.7364, 0.7951, 0.9169, 1.109, 1.496, 2.141", \
            "1.039, 1.117, 1.289, 1.539, 1.943, 2.589" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03046, 0.05207, 0.141, 0.3872, 0.9431, 1.869", \
            "0.0378, 0.05782, 0.1431, 0.3881, 0.9432, 1.869", \
            "0.0604, 0.0797, 0.1541, 0.3912, 0.9443, 1.87", \
            "0.129, 0.1593, 0.2298, 0.424, 0.9537, 1.874", \
            "0.1985, 0.2395, 0.3333, 0.509, 0.9876, 1.886" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1508, 0.173, 0.234, 0.3817, 0.712, 1.262", \
            "0.2273, 0.2508, 0.3135, 0.4623, 0.7925, 1.342", \
            "0.3857, 0.4161, 0.4856, 0.6363, 0.9666, 1.516", \
            "0.7247, 0.7778, 0.8872, 1.059, 1.391, 1.939", \
            "1.003, 1.075, 1.231, 1.458, 1.813, 2.364" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03041, 0.04895, 0.1189, 0.3135, 0.7563, 1.495", \
            "0.03557, 0.05341, 0.1215, 0.3145, 0.7564, 1.495", \
            "0.05637, 0.07317, 0.1341, 0.3198, 0.7583, 1.495", \
            "0.1253, 0.15, 0.2075, 0.3594, 0.7729, 1.503", \
            "0.1966, 0.2315, 0.3075, 0.4488, 0.8179, 1.521" \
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
            "0.2033, 0.2254, 0.293, 0.4665, 0.8568, 1.504", \
            "0.2476, 0.2697, 0.3377, 0.5133, 0.9015, 1.549", \
            "0.3441, 0.3662, 0.434, 0.6079, 0.9963, 1.643", \
            "0.5759, 0.598, 0.6658, 0.8399, 1.228, 1.875", \
            "0.7735, 0.7957, 0.8634, 1.037, 1.426, 2.073" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02982, 0.05161, 0.1408, 0.3872, 0.9431, 1.87", \
            "0.02988, 0.05166, 0.141, 0.3876, 0.9431, 1.869", \
            "0.02982, 0.05159, 0.141, 0.3876, 0.9431, 1.869", \
            "0.03026, 0.05191, 0.141, 0.3874, 0.9431, 1.869", \
            "0.03091, 0.05228, 0.1412, 0.3873, 0.9432, 1.869" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2142, 0.2362, 0.2971, 0.4453, 0.7776, 1.327", \
            "0.2543, 0.2763, 0.3375, 0.4876, 0.8178, 1.368", \
            "0.3513, 0.3733, 0.4344, 0.5839, 0.9141, 1.464", \
            "0.5784, 0.6004, 0.6613, 0.8102, 1.14, 1.69", \
            "0.7654, 0.7874, 0.8485, 0.997, 1.327, 1.877" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03008, 0.04871, 0.1187, 0.3135, 0.7564, 1.495", \
            "0.03016, 0.04874, 0.119, 0.314, 0.7564, 1.495", \
            "0.03012, 0.04883, 0.119, 0.3138, 0.7564, 1.495", \
            "0.03043, 0.04904, 0.119, 0.3139, 0.7564, 1.495", \
            "0.03077, 0.04929, 0.1191, 0.3138, 0.7564, 1.495" \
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
            "0.1618, 0.1838, 0.2516, 0.4249, 0.8152, 1.462", \
            "0.2127, 0.2348, 0.3027, 0.4768, 0.8651, 1.512", \
            "0.3414, 0.3644, 0.4322, 0.6057, 0.9941, 1.642", \
            "0.6936, 0.7244, 0.7966, 0.9699, 1.357, 2.005", \
            "0.9873, 1.027, 1.11, 1.284, 1.671, 2.317" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02967, 0.0515, 0.1408, 0.3871, 0.943, 1.869", \
            "0.03017, 0.05183, 0.141, 0.3875, 0.943, 1.869", \
            "0.03366, 0.05413, 0.1417, 0.3874, 0.9432, 1.87", \
            "0.05504, 0.07291, 0.149, 0.389, 0.9433, 1.87", \
            "0.07821, 0.09817, 0.1646, 0.3932, 0.9444, 1.87" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1565, 0.1785, 0.2393, 0.3873, 0.7178, 1.268", \
            "0.2114, 0.2334, 0.2943, 0.443, 0.7732, 1.323", \
            "0.3406, 0.3631, 0.4246, 0.5727, 0.9029, 1.453", \
            "0.6942, 0.7231, 0.7905, 0.94, 1.27, 1.819", \
            "1.009, 1.046, 1.123, 1.274, 1.604, 2.153" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03002, 0.04864, 0.1187, 0.3135, 0.7564, 1.495", \
            "0.03039, 0.04898, 0.119, 0.3139, 0.7564, 1.495", \
            "0.0331, 0.05104, 0.1197, 0.3139, 0.7564, 1.495", \
            "0.05315, 0.06916, 0.1302, 0.3169, 0.7566, 1.495", \
            "0.07533, 0.09227, 0.1468, 0.3243, 0.7592, 1.495" \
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
            "0.2033, 0.2254, 0.293, 0.4665, 0.8568, 1.504", \
            "0.2476, 0.2697, 0.3377, 0.5133, 0.9015, 1.549", \
            "0.3441, 0.3662, 0.434, 0.6079, 0.9963, 1.643", \
            "0.6936, 0.7244, 0.7966, 0.9699, 1.357, 2.005", \
            "0.9873, 1.027, 1.11, 1.284, 1.671, 2.317" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02982, 0.05161, 0.1408, 0.3872, 0.9431, 1.87", \
            "0.03017, 0.05183, 0.141, 0.3876, 0.9431, 1.869", \
            "0.03366, 0.05413, 0.1417, 0.3876, 0.9432, 1.87", \
            "0.05504, 0.07291, 0.149, 0.389, 0.9433, 1.87", \
            "0.07821, 0.09817, 0.1646, 0.3932, 0.9444, 1.87" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2142, 0.2362, 0.2971, 0.4453, 0.7776, 1.327", \
            "0.2543, 0.2763, 0.3375, 0.4876, 0.8178, 1.368", \
            "0.3513, 0.3733, 0.4344, 0.5839, 0.9141, 1.464", \
            "0.6942, 0.7231, 0.7905, 0.94, 1.27, 1.819", \
            "1.009, 1.046, 1.123, 1.274, 1.604, 2.153" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03008, 0.04871, 0.1187, 0.3135, 0.7564, 1.495", \
            "0.03039, 0.04898, 0.119, 0.314, 0.7564, 1.495", \
            "0.0331, 0.05104, 0.1197, 0.3139, 0.7564, 1.495", \
            "0.05315, 0.06916, 0.1302, 0.3169, 0.7566, 1.495", \
            "0.07533, 0.09227, 0.1468, 0.3243, 0.7592, 1.495" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.003285, 0.003579, 0.004007, 0.004206, 0.004377, 0.004392", \
            "0.003001, 0.003207, 0.003583, 0.003897, 0.004009, 0.004045", \
            "0.003267, 0.003326, 0.00357, 0.003846, 0.004028, 0.004107", \
            "0.006585, 0.006199, 0.006096, 0.006263, 0.00648, 0.00662", \
            "0.01243, 0.01156, 0.01095, 0.01093, 0.01111, 0.01122" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01515, 0.01551, 0.01594, 0.01608, 0.01625, 0.01622", \
            "0.01491, 0.01517, 0.01561, 0.01582, 0.01591, 0.01595", \
            "0.01513, 0.0152, 0.01552, 0.01585, 0.01602, 0.0161", \
            "0.01831, 0.0179, 0.01779, 0.018, 0.01825, 0.0184", \
            "0.02418, 0.02326, 0.02263, 0.02255, 0.02274, 0.023" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.005261, 0.005557, 0.006002, 0.006193, 0.006383, 0.006391", \
            "0.005027, 0.005227, 0.00561, 0.005919, 0.006027, 0.006061", \
            "0.005318, 0.005359, 0.005612, 0.005887, 0.006072, 0.006149", \
            "0.009002, 0.008556, 0.008406, 0.008569, 0.008791, 0.008937", \
            "0.01557, 0.01458, 0.01385, 0.01377, 0.01394, 0.01408" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01307, 0.01345, 0.01389, 0.01402, 0.01414, 0.01414", \
            "0.0128, 0.01307, 0.01351, 0.01372, 0.01381, 0.01384", \
            "0.01304, 0.01311, 0.01342, 0.01376, 0.01394, 0.01401", \
            "0.01655, 0.01611, 0.01596, 0.01617, 0.01642, 0.01657", \
            "0.02317, 0.02223, 0.02145, 0.02133, 0.02152, 0.02175" \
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
            "0.005559, 0.005858, 0.006274, 0.006459, 0.006472, 0.00649", \
            "0.00519, 0.005487, 0.005894, 0.006117, 0.006171, 0.006186", \
            "0.005071, 0.005364, 0.005774, 0.005921, 0.005992, 0.006014", \
            "0.005902, 0.006171, 0.006557, 0.006826, 0.006814, 0.006888", \
            "0.007522, 0.007781, 0.008154, 0.008259, 0.008369, 0.008394" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02139, 0.02175, 0.02216, 0.02236, 0.02233, 0.02231", \
            "0.02106, 0.02142, 0.02184, 0.02211, 0.02216, 0.02218", \
            "0.02098, 0.02134, 0.02176, 0.02192, 0.02199, 0.02205", \
            "0.02174, 0.02208, 0.02251, 0.02268, 0.02279, 0.02276", \
            "0.02335, 0.02364, 0.02407, 0.02429, 0.02437, 0.02436" \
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
            "0.01274, 0.01305, 0.01348, 0.01358, 0.01378, 0.01374", \
            "0.01225, 0.01253, 0.01294, 0.01298, 0.01306, 0.01304", \
            "0.01209, 0.01232, 0.0127, 0.01287, 0.01297, 0.01299", \
            "0.01464, 0.0147, 0.01493, 0.01524, 0.0154, 0.01551", \
            "0.01979, 0.01971, 0.01981, 0.02005, 0.02028, 0.02039" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01192, 0.01232, 0.01275, 0.01295, 0.01296, 0.01298", \
            "0.01138, 0.01173, 0.01216, 0.01233, 0.01238, 0.0124", \
            "0.01125, 0.01151, 0.01194, 0.0122, 0.01229, 0.01233", \
            "0.01385, 0.01392, 0.01423, 0.01456, 0.01473, 0.01481", \
            "0.01883, 0.01873, 0.01889, 0.01919, 0.0194, 0.0195" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.009151, 0.009455, 0.009875, 0.01002, 0.01012, 0.01012", \
            "0.008718, 0.009011, 0.009414, 0.009547, 0.009617, 0.009614", \
            "0.008582, 0.00884, 0.009235, 0.009394, 0.00948, 0.009502", \
            "0.01027, 0.01043, 0.01075, 0.01103, 0.01111, 0.0112", \
            "0.01366, 0.01374, 0.01398, 0.01415, 0.01432, 0.01439" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01666, 0.01703, 0.01745, 0.01765, 0.01765, 0.01765", \
            "0.01622, 0.01657, 0.017, 0.01722, 0.01727, 0.01729", \
            "0.01612, 0.01643, 0.01685, 0.01706, 0.01714, 0.01719", \
            "0.0178, 0.018, 0.01837, 0.01862, 0.01876, 0.01879", \
            "0.02109, 0.02118, 0.02148, 0.02174, 0.02188, 0.02193" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006061;
      rise_capacitance : 0.006064;
      rise_capacitance_range (0.002323, 0.009805);
      fall_capacitance : 0.006058;
      fall_capacitance_range (0.002322, 0.009794);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0005603");
        }
        fall_power (scalar) {
          values ("0.0005593");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00635;
      rise_capacitance : 0.00635;
      rise_capacitance_range (0.002433, 0.01027);
      fall_capacitance : 0.006349;
      fall_capacitance_range (0.002433, 0.01026);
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
      capacitance : 0.006338;
      rise_capacitance : 0.006335;
      rise_capacitance_range (0.005278, 0.007389);
      fall_capacitance : 0.006341;
      fall_capacitance_range (0.005284, 0.007393);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0008939");
        }
        fall_power (scalar) {
          values ("0.007481");
        }
      }
    }
  }
}
