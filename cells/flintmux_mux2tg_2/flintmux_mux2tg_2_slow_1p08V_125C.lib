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
            "0.2076, 0.2308, 0.2989, 0.4727, 0.8609, 1.508", \
            "0.3061, 0.3318, 0.4009, 0.5742, 0.9625, 1.609", \
            "0.5314, 0.5693, 0.6492, 0.8224, 1.21, 1.856", \
            "0.7034, 0.7529, 0.8518, 1.028, 1.414, 2.06" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03041, 0.05202, 0.141, 0.3872, 0.9431, 1.869", \
            "0.03379, 0.05442, 0.1419, 0.3877, 0.9431, 1.869", \
            "0.04166, 0.0608, 0.1443, 0.3883, 0.9433, 1.869", \
            "0.07387, 0.09302, 0.161, 0.393, 0.9456, 1.871", \
            "0.1066, 0.13, 0.1915, 0.4027, 0.9488, 1.873" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1607, 0.1828, 0.2439, 0.3915, 0.722, 1.272", \
            "0.2065, 0.2292, 0.2908, 0.4399, 0.77, 1.32", \
            "0.3021, 0.3266, 0.3899, 0.5392, 0.8694, 1.419", \
            "0.5202, 0.5545, 0.6281, 0.7789, 1.109, 1.659", \
            "0.68, 0.7245, 0.8142, 0.9703, 1.299, 1.848" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03043, 0.04898, 0.1189, 0.3136, 0.7563, 1.495", \
            "0.03261, 0.05084, 0.1199, 0.3141, 0.7565, 1.495", \
            "0.0392, 0.05646, 0.123, 0.3152, 0.7567, 1.495", \
            "0.0698, 0.08619, 0.1421, 0.3228, 0.7604, 1.497", \
            "0.1026, 0.1217, 0.1723, 0.3358, 0.7651, 1.5" \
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
            "0.2133, 0.2366, 0.3049, 0.4786, 0.8668, 1.514", \
            "0.3105, 0.3362, 0.4054, 0.5789, 0.9672, 1.614", \
            "0.5357, 0.5736, 0.6535, 0.8269, 1.215, 1.861", \
            "0.7076, 0.7571, 0.8561, 1.033, 1.419, 2.065" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03046, 0.05207, 0.141, 0.3872, 0.9431, 1.869", \
            "0.03405, 0.05473, 0.142, 0.3876, 0.9431, 1.869", \
            "0.04168, 0.06083, 0.1443, 0.3886, 0.9433, 1.869", \
            "0.07379, 0.093, 0.1611, 0.3931, 0.946, 1.871", \
            "0.1065, 0.13, 0.1915, 0.4028, 0.9493, 1.873" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1508, 0.173, 0.234, 0.3817, 0.712, 1.262", \
            "0.2033, 0.226, 0.2879, 0.4369, 0.767, 1.317", \
            "0.3006, 0.3252, 0.3887, 0.5382, 0.8685, 1.418", \
            "0.5199, 0.5544, 0.6282, 0.7792, 1.11, 1.659", \
            "0.6804, 0.725, 0.8149, 0.9713, 1.301, 1.85" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03041, 0.04895, 0.1189, 0.3135, 0.7563, 1.495", \
            "0.03285, 0.05108, 0.1201, 0.314, 0.7563, 1.495", \
            "0.03961, 0.0569, 0.1234, 0.3155, 0.7568, 1.495", \
            "0.07014, 0.08662, 0.1426, 0.3234, 0.7609, 1.497", \
            "0.1028, 0.122, 0.1725, 0.3363, 0.7657, 1.501" \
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
            "0.247, 0.2691, 0.3372, 0.5125, 0.9007, 1.548", \
            "0.3339, 0.356, 0.4239, 0.5987, 0.987, 1.634", \
            "0.5101, 0.5322, 0.6001, 0.7748, 1.163, 1.81", \
            "0.6423, 0.6646, 0.7325, 0.9069, 1.295, 1.942" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02982, 0.05161, 0.1408, 0.3872, 0.9431, 1.87", \
            "0.0299, 0.05167, 0.1409, 0.3874, 0.9431, 1.869", \
            "0.02981, 0.05168, 0.141, 0.3876, 0.943, 1.87", \
            "0.0303, 0.05191, 0.1411, 0.3875, 0.9431, 1.869", \
            "0.03107, 0.05247, 0.1412, 0.3875, 0.9431, 1.869" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2142, 0.2362, 0.2971, 0.4453, 0.7776, 1.327", \
            "0.2549, 0.2769, 0.3381, 0.4881, 0.8183, 1.368", \
            "0.345, 0.367, 0.4281, 0.5777, 0.9079, 1.458", \
            "0.52, 0.542, 0.6031, 0.7524, 1.083, 1.632", \
            "0.6452, 0.6672, 0.7284, 0.8775, 1.208, 1.758" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03008, 0.04871, 0.1187, 0.3135, 0.7564, 1.495", \
            "0.03012, 0.04873, 0.119, 0.314, 0.7564, 1.495", \
            "0.03017, 0.04883, 0.1189, 0.314, 0.7564, 1.495", \
            "0.03044, 0.04899, 0.119, 0.3137, 0.7565, 1.495", \
            "0.03095, 0.04944, 0.1192, 0.314, 0.7564, 1.495" \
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
            "0.205, 0.2271, 0.295, 0.4696, 0.8579, 1.505", \
            "0.2872, 0.3095, 0.3774, 0.5517, 0.9401, 1.587", \
            "0.4522, 0.4763, 0.5447, 0.7188, 1.107, 1.754", \
            "0.5727, 0.5994, 0.6691, 0.8428, 1.231, 1.878" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02967, 0.0515, 0.1408, 0.3871, 0.943, 1.869", \
            "0.02998, 0.0517, 0.141, 0.3875, 0.9431, 1.869", \
            "0.03118, 0.05251, 0.1412, 0.3876, 0.943, 1.869", \
            "0.0372, 0.05689, 0.1426, 0.3877, 0.9431, 1.869", \
            "0.04469, 0.06328, 0.145, 0.3881, 0.9431, 1.869" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1565, 0.1785, 0.2393, 0.3873, 0.7178, 1.268", \
            "0.2013, 0.2234, 0.2844, 0.4331, 0.7633, 1.313", \
            "0.2788, 0.301, 0.3622, 0.5112, 0.8414, 1.391", \
            "0.4438, 0.4672, 0.5295, 0.6784, 1.009, 1.558", \
            "0.5698, 0.5954, 0.6596, 0.8087, 1.139, 1.689" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03002, 0.04864, 0.1187, 0.3135, 0.7564, 1.495", \
            "0.03023, 0.04881, 0.119, 0.3139, 0.7563, 1.495", \
            "0.03102, 0.04946, 0.1191, 0.3137, 0.7564, 1.495", \
            "0.03582, 0.05338, 0.1209, 0.314, 0.7564, 1.495", \
            "0.04272, 0.0594, 0.1244, 0.3152, 0.7566, 1.495" \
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
            "0.247, 0.2691, 0.3372, 0.5125, 0.9007, 1.548", \
            "0.3339, 0.356, 0.4239, 0.5987, 0.987, 1.634", \
            "0.5101, 0.5322, 0.6001, 0.7748, 1.163, 1.81", \
            "0.6423, 0.6646, 0.7325, 0.9069, 1.295, 1.942" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02982, 0.05161, 0.1408, 0.3872, 0.9431, 1.87", \
            "0.02998, 0.0517, 0.141, 0.3875, 0.9431, 1.869", \
            "0.03118, 0.05251, 0.1412, 0.3876, 0.943, 1.87", \
            "0.0372, 0.05689, 0.1426, 0.3877, 0.9431, 1.869", \
            "0.04469, 0.06328, 0.145, 0.3881, 0.9431, 1.869" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2142, 0.2362, 0.2971, 0.4453, 0.7776, 1.327", \
            "0.2549, 0.2769, 0.3381, 0.4881, 0.8183, 1.368", \
            "0.345, 0.367, 0.4281, 0.5777, 0.9079, 1.458", \
            "0.52, 0.542, 0.6031, 0.7524, 1.083, 1.632", \
            "0.6452, 0.6672, 0.7284, 0.8775, 1.208, 1.758" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03008, 0.04871, 0.1187, 0.3135, 0.7564, 1.495", \
            "0.03023, 0.04881, 0.119, 0.314, 0.7564, 1.495", \
            "0.03102, 0.04946, 0.1191, 0.314, 0.7564, 1.495", \
            "0.03582, 0.05338, 0.1209, 0.314, 0.7565, 1.495", \
            "0.04272, 0.0594, 0.1244, 0.3152, 0.7566, 1.495" \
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
            "0.00301, 0.003244, 0.003633, 0.003837, 0.003923, 0.003949", \
            "0.003063, 0.003213, 0.003528, 0.00381, 0.003961, 0.00402", \
            "0.004469, 0.004402, 0.004527, 0.004765, 0.004967, 0.005085", \
            "0.006805, 0.006504, 0.006422, 0.006564, 0.006759, 0.006895" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01515, 0.01551, 0.01594, 0.01609, 0.01625, 0.01622", \
            "0.01493, 0.01524, 0.01567, 0.01579, 0.01587, 0.01589", \
            "0.01496, 0.01516, 0.01556, 0.01583, 0.01596, 0.01602", \
            "0.01627, 0.01621, 0.01638, 0.01667, 0.0169, 0.01701", \
            "0.01856, 0.01824, 0.01818, 0.01837, 0.01859, 0.01874" \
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
            "0.005028, 0.005265, 0.005664, 0.005854, 0.005938, 0.005961", \
            "0.005094, 0.005253, 0.005568, 0.005849, 0.006, 0.006057", \
            "0.00652, 0.006467, 0.00658, 0.006819, 0.007023, 0.007139", \
            "0.008864, 0.008564, 0.008495, 0.008643, 0.008822, 0.008958" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01307, 0.01345, 0.01389, 0.01402, 0.01414, 0.01414", \
            "0.01283, 0.01313, 0.01358, 0.01371, 0.01379, 0.0138", \
            "0.01287, 0.01306, 0.01347, 0.01374, 0.01388, 0.01393", \
            "0.01419, 0.01411, 0.0143, 0.0146, 0.01482, 0.01493", \
            "0.01649, 0.01617, 0.01609, 0.01627, 0.01653, 0.01666" \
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
            "0.005174, 0.005471, 0.005874, 0.006073, 0.006124, 0.006139", \
            "0.00508, 0.005371, 0.005759, 0.005953, 0.006007, 0.006022", \
            "0.005795, 0.006067, 0.006465, 0.006601, 0.006604, 0.006662", \
            "0.007148, 0.007398, 0.007776, 0.007906, 0.008013, 0.008037" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02139, 0.02176, 0.02216, 0.02236, 0.02233, 0.02231", \
            "0.02104, 0.0214, 0.02182, 0.022, 0.02202, 0.02206", \
            "0.021, 0.02136, 0.02177, 0.02196, 0.022, 0.022", \
            "0.02169, 0.02203, 0.02243, 0.02268, 0.02271, 0.02276", \
            "0.02298, 0.0233, 0.02374, 0.02392, 0.02402, 0.0241" \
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
            "0.01226, 0.01256, 0.01296, 0.013, 0.0131, 0.01306", \
            "0.01211, 0.01237, 0.01277, 0.01291, 0.01299, 0.01316", \
            "0.01289, 0.01306, 0.0134, 0.01374, 0.01384, 0.01391", \
            "0.01444, 0.01456, 0.01486, 0.01513, 0.01534, 0.0154" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01192, 0.01232, 0.01275, 0.01295, 0.01296, 0.01298", \
            "0.01139, 0.01176, 0.01218, 0.01231, 0.01237, 0.01238", \
            "0.01123, 0.01156, 0.01199, 0.01229, 0.01235, 0.01237", \
            "0.01202, 0.01225, 0.01267, 0.01294, 0.01305, 0.01309", \
            "0.01356, 0.01372, 0.0141, 0.01442, 0.01456, 0.01461" \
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
            "0.008717, 0.009013, 0.009417, 0.009535, 0.009612, 0.009601", \
            "0.008595, 0.008873, 0.009263, 0.009433, 0.009497, 0.009591", \
            "0.009344, 0.009565, 0.009932, 0.01017, 0.01022, 0.01029", \
            "0.01079, 0.01098, 0.01132, 0.01152, 0.01168, 0.01172" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01666, 0.01704, 0.01745, 0.01765, 0.01765, 0.01765", \
            "0.01622, 0.01658, 0.017, 0.01716, 0.01719, 0.01722", \
            "0.01612, 0.01646, 0.01688, 0.01712, 0.01718, 0.01719", \
            "0.01685, 0.01714, 0.01755, 0.01781, 0.01788, 0.01792", \
            "0.01827, 0.01851, 0.01892, 0.01917, 0.01929, 0.01935" \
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
