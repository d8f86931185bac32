/* flintmux_mux2tg_2_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_2_typ_1p20V_25C) {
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
  operating_conditions (flintmux_mux2tg_2_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_mux2tg_2_typ_1p20V_25C;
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
    area : 23.5872;
    cell_footprint : "mux2tg";
    cell_leakage_power : 283.4;
    leakage_power () {
      value : 275.8;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 288.4;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 349.3;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 268.1;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 276.5;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 361;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 228.8;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 219.5;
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
            "0.1273, 0.1477, 0.1992, 0.3127, 0.5601, 0.9738", \
            "0.1602, 0.1806, 0.2321, 0.346, 0.5947, 1.008", \
            "0.2454, 0.2666, 0.3188, 0.433, 0.6819, 1.095", \
            "0.4353, 0.4644, 0.529, 0.6483, 0.8973, 1.31", \
            "0.5806, 0.6162, 0.6959, 0.8254, 1.075, 1.487" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03505, 0.05046, 0.105, 0.2591, 0.617, 1.216", \
            "0.0351, 0.05062, 0.1052, 0.2592, 0.617, 1.216", \
            "0.03892, 0.05376, 0.1067, 0.2596, 0.6171, 1.216", \
            "0.06504, 0.0815, 0.1297, 0.2698, 0.62, 1.217", \
            "0.09285, 0.1117, 0.1612, 0.2878, 0.6257, 1.22" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1541, 0.1767, 0.2292, 0.3291, 0.529, 0.8589", \
            "0.1865, 0.2089, 0.2615, 0.3616, 0.5627, 0.8921", \
            "0.2731, 0.2959, 0.3488, 0.4497, 0.6512, 0.9808", \
            "0.4599, 0.4889, 0.5533, 0.663, 0.8677, 1.198", \
            "0.5975, 0.6319, 0.7088, 0.8298, 1.039, 1.369" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04339, 0.05775, 0.1013, 0.2123, 0.472, 0.915", \
            "0.04344, 0.05783, 0.1016, 0.2126, 0.4721, 0.915", \
            "0.04646, 0.06026, 0.1028, 0.2127, 0.4723, 0.9151", \
            "0.07199, 0.08681, 0.1276, 0.23, 0.4799, 0.9177", \
            "0.09981, 0.1158, 0.1575, 0.2526, 0.4911, 0.9234" \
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
            "0.123, 0.1431, 0.1942, 0.3076, 0.555, 0.9687", \
            "0.1564, 0.1765, 0.2276, 0.3414, 0.5901, 1.003", \
            "0.2436, 0.2647, 0.3166, 0.4307, 0.6796, 1.093", \
            "0.4343, 0.4634, 0.528, 0.6472, 0.8962, 1.309", \
            "0.5795, 0.615, 0.6949, 0.8243, 1.074, 1.486" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03414, 0.04958, 0.1044, 0.2589, 0.617, 1.216", \
            "0.03423, 0.04966, 0.1048, 0.2592, 0.617, 1.216", \
            "0.03848, 0.05337, 0.1064, 0.2595, 0.617, 1.216", \
            "0.06522, 0.08162, 0.1297, 0.2697, 0.6201, 1.217", \
            "0.09319, 0.1119, 0.1613, 0.2878, 0.6257, 1.22" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1586, 0.1812, 0.2338, 0.3337, 0.5337, 0.8635", \
            "0.1904, 0.213, 0.2656, 0.3658, 0.5667, 0.8963", \
            "0.2756, 0.2985, 0.3515, 0.4523, 0.6538, 0.9835", \
            "0.4609, 0.4899, 0.5542, 0.6639, 0.8688, 1.199", \
            "0.598, 0.6324, 0.7092, 0.8301, 1.039, 1.369" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04346, 0.05784, 0.1014, 0.2122, 0.4719, 0.915", \
            "0.04348, 0.05799, 0.1017, 0.2125, 0.4722, 0.915", \
            "0.04642, 0.06027, 0.1028, 0.2129, 0.4723, 0.915", \
            "0.07164, 0.08655, 0.1275, 0.23, 0.4801, 0.9179", \
            "0.09936, 0.1154, 0.1574, 0.2525, 0.4912, 0.9237" \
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
            "0.1022, 0.1224, 0.1738, 0.2873, 0.535, 0.9488", \
            "0.1321, 0.1522, 0.2034, 0.3174, 0.5659, 0.9789", \
            "0.2098, 0.2323, 0.2857, 0.4, 0.6487, 1.062", \
            "0.3584, 0.3906, 0.4607, 0.5802, 0.8285, 1.242", \
            "0.4685, 0.5061, 0.5928, 0.7254, 0.9729, 1.385" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03326, 0.0489, 0.1042, 0.2588, 0.6169, 1.216", \
            "0.03303, 0.04893, 0.1044, 0.2592, 0.6171, 1.216", \
            "0.04332, 0.05767, 0.1088, 0.26, 0.617, 1.216", \
            "0.07728, 0.09571, 0.1413, 0.2738, 0.6225, 1.219", \
            "0.1071, 0.1281, 0.1804, 0.2977, 0.6291, 1.223" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1385, 0.1611, 0.2139, 0.3139, 0.5142, 0.8446", \
            "0.164, 0.1864, 0.239, 0.3393, 0.5403, 0.8699", \
            "0.2438, 0.2674, 0.3211, 0.4221, 0.6236, 0.9532", \
            "0.402, 0.4338, 0.5025, 0.6127, 0.8173, 1.149", \
            "0.5196, 0.5566, 0.6399, 0.7635, 0.9704, 1.3" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0423, 0.05683, 0.1007, 0.2121, 0.472, 0.9149", \
            "0.04196, 0.05662, 0.1009, 0.2124, 0.4722, 0.9151", \
            "0.04962, 0.06308, 0.1042, 0.2134, 0.4724, 0.9151", \
            "0.08717, 0.1024, 0.14, 0.2355, 0.4845, 0.921", \
            "0.1192, 0.1368, 0.1786, 0.2638, 0.4957, 0.9276" \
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
            "0.1486, 0.1699, 0.2211, 0.3347, 0.5833, 0.9958", \
            "0.1823, 0.2027, 0.2541, 0.3678, 0.6163, 1.03", \
            "0.267, 0.2872, 0.3387, 0.4529, 0.702, 1.115", \
            "0.4179, 0.4392, 0.4914, 0.6054, 0.8531, 1.265", \
            "0.5221, 0.5452, 0.5991, 0.7139, 0.9626, 1.375" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03553, 0.05088, 0.1053, 0.2592, 0.617, 1.216", \
            "0.0355, 0.05094, 0.1055, 0.2593, 0.617, 1.216", \
            "0.03549, 0.05086, 0.1056, 0.2594, 0.6172, 1.216", \
            "0.03979, 0.05434, 0.1071, 0.259, 0.615, 1.215", \
            "0.04574, 0.05997, 0.1105, 0.2608, 0.6164, 1.214" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1616, 0.1841, 0.2366, 0.3367, 0.5365, 0.8673", \
            "0.1953, 0.2178, 0.2703, 0.3705, 0.5714, 0.9011", \
            "0.2793, 0.3016, 0.354, 0.4548, 0.6565, 0.9861", \
            "0.4387, 0.4612, 0.5138, 0.6141, 0.814, 1.141", \
            "0.5557, 0.579, 0.6328, 0.7341, 0.9355, 1.264" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04345, 0.05794, 0.1015, 0.2123, 0.4721, 0.915", \
            "0.04351, 0.05797, 0.1016, 0.2128, 0.4723, 0.915", \
            "0.04243, 0.05724, 0.1015, 0.2126, 0.472, 0.915", \
            "0.04467, 0.05893, 0.102, 0.2114, 0.4679, 0.9114", \
            "0.04889, 0.06267, 0.1048, 0.2139, 0.4712, 0.9114" \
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
            "0.1486, 0.1699, 0.2211, 0.3347, 0.5833, 0.9958", \
            "0.1823, 0.2027, 0.2541, 0.3678, 0.6163, 1.03", \
            "0.267, 0.2872, 0.3387, 0.4529, 0.702, 1.115", \
            "0.4179, 0.4392, 0.4914, 0.6054, 0.8531, 1.265", \
            "0.5221, 0.5452, 0.5991, 0.7254, 0.9729, 1.385" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03553, 0.05088, 0.1053, 0.2592, 0.617, 1.216", \
            "0.0355, 0.05094, 0.1055, 0.2593, 0.6171, 1.216", \
            "0.04332, 0.05767, 0.1088, 0.26, 0.6172, 1.216", \
            "0.07728, 0.09571, 0.1413, 0.2738, 0.6225, 1.219", \
            "0.1071, 0.1281, 0.1804, 0.2977, 0.6291, 1.223" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1616, 0.1841, 0.2366, 0.3367, 0.5365, 0.8673", \
            "0.1953, 0.2178, 0.2703, 0.3705, 0.5714, 0.9011", \
            "0.2793, 0.3016, 0.354, 0.4548, 0.6565, 0.9861", \
            "0.4387, 0.4612, 0.5138, 0.6141, 0.8173, 1.149", \
            "0.5557, 0.579, 0.6399, 0.7635, 0.9704, 1.3" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04345, 0.05794, 0.1015, 0.2123, 0.4721, 0.915", \
            "0.04351, 0.05797, 0.1016, 0.2128, 0.4723, 0.9151", \
            "0.04962, 0.06308, 0.1042, 0.2134, 0.4724, 0.9151", \
            "0.08717, 0.1024, 0.14, 0.2355, 0.4845, 0.921", \
            "0.1192, 0.1368, 0.1786, 0.2638, 0.4957, 0.9276" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01426, 0.01467, 0.01524, 0.01573, 0.01591, 0.01605", \
            "0.01425, 0.01442, 0.01492, 0.01542, 0.01552, 0.01562", \
            "0.01442, 0.01444, 0.01473, 0.01522, 0.01554, 0.01572", \
            "0.01738, 0.01688, 0.01664, 0.01679, 0.0171, 0.01734", \
            "0.02238, 0.02128, 0.02049, 0.02028, 0.02041, 0.02062" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01946, 0.02182, 0.0224, 0.02288, 0.02287, 0.02258", \
            "0.02142, 0.02153, 0.02208, 0.02254, 0.02266, 0.02255", \
            "0.02177, 0.02165, 0.02195, 0.02246, 0.02277, 0.02277", \
            "0.02508, 0.02433, 0.02396, 0.02415, 0.02448, 0.02464", \
            "0.03026, 0.02891, 0.02787, 0.02766, 0.02784, 0.02804" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01084, 0.01117, 0.01176, 0.01223, 0.01242, 0.01258", \
            "0.01069, 0.01089, 0.01142, 0.01192, 0.01201, 0.0121", \
            "0.01084, 0.01087, 0.01117, 0.01165, 0.01198, 0.01215", \
            "0.01379, 0.01329, 0.01305, 0.01321, 0.01352, 0.01376", \
            "0.01879, 0.01769, 0.0169, 0.01669, 0.01682, 0.01703" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02235, 0.02543, 0.02599, 0.02648, 0.02649, 0.02624", \
            "0.02497, 0.02509, 0.02563, 0.0261, 0.02616, 0.02605", \
            "0.02531, 0.02519, 0.02548, 0.02599, 0.02631, 0.0263", \
            "0.02859, 0.02784, 0.02748, 0.02767, 0.02801, 0.02817", \
            "0.03377, 0.03242, 0.03139, 0.03118, 0.03137, 0.03157" \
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
            "0.009799, 0.01019, 0.01091, 0.01142, 0.01129, 0.01138", \
            "0.008727, 0.009002, 0.009595, 0.01006, 0.01011, 0.01016", \
            "0.008927, 0.008941, 0.009288, 0.009789, 0.01016, 0.01031", \
            "0.01441, 0.01368, 0.01343, 0.01362, 0.01393, 0.01416", \
            "0.02329, 0.02186, 0.02095, 0.02081, 0.021, 0.0212" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02722, 0.02904, 0.02975, 0.03008, 0.02972, 0.02941", \
            "0.02771, 0.02795, 0.02858, 0.02896, 0.02889, 0.02877", \
            "0.02829, 0.02817, 0.02852, 0.02903, 0.02936, 0.02936", \
            "0.03434, 0.03329, 0.03284, 0.03306, 0.0334, 0.03354", \
            "0.0434, 0.04169, 0.04039, 0.04024, 0.04046, 0.04065" \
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
            "0.0285, 0.03134, 0.03165, 0.03203, 0.03245, 0.03216", \
            "0.03096, 0.03114, 0.03152, 0.03188, 0.03205, 0.03219", \
            "0.03197, 0.03209, 0.03249, 0.03293, 0.03322, 0.03336", \
            "0.03635, 0.03636, 0.03665, 0.03706, 0.03736, 0.03754", \
            "0.04281, 0.0427, 0.04285, 0.04323, 0.04359, 0.04376" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01494, 0.01804, 0.01848, 0.01904, 0.01916, 0.01948", \
            "0.01772, 0.01783, 0.01832, 0.01879, 0.01891, 0.01903", \
            "0.01851, 0.01856, 0.01901, 0.01952, 0.01981, 0.01994", \
            "0.02287, 0.02281, 0.02316, 0.02363, 0.02395, 0.02412", \
            "0.02941, 0.02922, 0.02942, 0.02985, 0.03021, 0.03042" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01915, 0.02076, 0.02128, 0.02172, 0.02187, 0.02177", \
            "0.01984, 0.02007, 0.02056, 0.02097, 0.02108, 0.02117", \
            "0.02045, 0.02052, 0.02089, 0.02136, 0.02169, 0.02183", \
            "0.02538, 0.02502, 0.02504, 0.02534, 0.02565, 0.02585", \
            "0.03305, 0.03228, 0.0319, 0.03202, 0.03229, 0.03248" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02108, 0.02354, 0.02411, 0.02456, 0.02444, 0.02445", \
            "0.02271, 0.02289, 0.02345, 0.02388, 0.0239, 0.0239", \
            "0.0234, 0.02336, 0.02376, 0.02428, 0.02458, 0.02465", \
            "0.0286, 0.02805, 0.028, 0.02835, 0.02868, 0.02883", \
            "0.0364, 0.03546, 0.03491, 0.03504, 0.03534, 0.03554" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005229;
      rise_capacitance : 0.005229;
      rise_capacitance_range (0.005229, 0.005229);
      fall_capacitance : 0.005229;
      fall_capacitance_range (0.005229, 0.00523);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001507");
        }
        fall_power (scalar) {
          values ("0.007704");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005307;
      rise_capacitance : 0.005307;
      rise_capacitance_range (0.005244, 0.00537);
      fall_capacitance : 0.005307;
      fall_capacitance_range (0.005245, 0.00537);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006672");
        }
        fall_power (scalar) {
          values ("0.006834");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01146;
      rise_capacitance : 0.01146;
      rise_capacitance_range (0.009687, 0.01323);
      fall_capacitance : 0.01146;
      fall_capacitance_range (0.009688, 0.01323);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002239");
        }
        fall_power (scalar) {
          values ("0.01422");
        }
      }
    }
  }
}
