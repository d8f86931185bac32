/* flintmux_mux2tg_4_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_4_typ_1p20V_25C) {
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
  operating_conditions (flintmux_mux2tg_4_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_mux2tg_4_typ_1p20V_25C;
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
  cell (flintmux_mux2tg_4) {
    area : 25.4016;
    cell_footprint : "mux2tg";
    cell_leakage_power : 362.3;
    leakage_power () {
      value : 437.6;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 427.9;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 436.5;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 298.2;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 286.8;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 427.7;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 285.7;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 298;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.004;
      max_capacitance : 1.2;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.09891, 0.1134, 0.1569, 0.2676, 0.5154, 0.9288", \
            "0.1322, 0.1467, 0.1901, 0.301, 0.5481, 0.961", \
            "0.2236, 0.2403, 0.2844, 0.395, 0.6431, 1.056", \
            "0.3989, 0.4265, 0.4838, 0.5943, 0.8409, 1.253", \
            "0.5219, 0.5569, 0.6324, 0.7513, 0.9964, 1.408" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02026, 0.03399, 0.09119, 0.2504, 0.6099, 1.209", \
            "0.02041, 0.03417, 0.0913, 0.2506, 0.6101, 1.209", \
            "0.02854, 0.04022, 0.09301, 0.2508, 0.6102, 1.209", \
            "0.06064, 0.07462, 0.1148, 0.2566, 0.6121, 1.21", \
            "0.09014, 0.1078, 0.1499, 0.2717, 0.6162, 1.213" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1067, 0.121, 0.1589, 0.248, 0.4459, 0.7755", \
            "0.1366, 0.1509, 0.1888, 0.2776, 0.4747, 0.8032", \
            "0.2254, 0.2413, 0.2807, 0.3702, 0.5679, 0.8966", \
            "0.3963, 0.421, 0.472, 0.5645, 0.7615, 1.09", \
            "0.5162, 0.5474, 0.6133, 0.7153, 0.9122, 1.24" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02082, 0.0322, 0.07406, 0.1907, 0.4575, 0.9028", \
            "0.02087, 0.03232, 0.07424, 0.1908, 0.4576, 0.9027", \
            "0.02773, 0.03789, 0.07692, 0.1913, 0.4579, 0.9028", \
            "0.05818, 0.06919, 0.1005, 0.2017, 0.462, 0.9048", \
            "0.08685, 0.1004, 0.1326, 0.2199, 0.4683, 0.9083" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1037, 0.1182, 0.1617, 0.2724, 0.5201, 0.9341", \
            "0.1342, 0.1487, 0.1922, 0.3029, 0.5502, 0.9631", \
            "0.2248, 0.2415, 0.2855, 0.3962, 0.6443, 1.057", \
            "0.3995, 0.4272, 0.4844, 0.5949, 0.8415, 1.254", \
            "0.5222, 0.5573, 0.6327, 0.7516, 0.9967, 1.408" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02028, 0.03401, 0.09118, 0.2504, 0.61, 1.209", \
            "0.0204, 0.03419, 0.09132, 0.2505, 0.6101, 1.209", \
            "0.0284, 0.04011, 0.09293, 0.2508, 0.6102, 1.209", \
            "0.06058, 0.07455, 0.1147, 0.2565, 0.6121, 1.21", \
            "0.09013, 0.1077, 0.1499, 0.2717, 0.6162, 1.213" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1, 0.1143, 0.1522, 0.2413, 0.4387, 0.7681", \
            "0.1331, 0.1474, 0.1852, 0.2742, 0.4713, 0.8", \
            "0.2228, 0.2388, 0.2782, 0.3678, 0.5655, 0.8942", \
            "0.3942, 0.4189, 0.4699, 0.5625, 0.7595, 1.088", \
            "0.5144, 0.5456, 0.6116, 0.7136, 0.9105, 1.238" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02078, 0.03216, 0.07405, 0.1907, 0.4576, 0.9026", \
            "0.02085, 0.03228, 0.07423, 0.1908, 0.4577, 0.9027", \
            "0.02795, 0.03812, 0.07703, 0.1915, 0.4579, 0.9028", \
            "0.0583, 0.06934, 0.1006, 0.2019, 0.4621, 0.9048", \
            "0.0869, 0.1005, 0.1327, 0.2201, 0.4684, 0.9084" \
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
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.135, 0.1495, 0.1929, 0.3036, 0.5507, 0.9655", \
            "0.1699, 0.1845, 0.2281, 0.3399, 0.5891, 1.002", \
            "0.2394, 0.2539, 0.2975, 0.4093, 0.6591, 1.072", \
            "0.3652, 0.3799, 0.4234, 0.5349, 0.7841, 1.197", \
            "0.4579, 0.4727, 0.5162, 0.6276, 0.8764, 1.289" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02029, 0.03403, 0.0912, 0.2504, 0.61, 1.209", \
            "0.0203, 0.03409, 0.0913, 0.2506, 0.6101, 1.209", \
            "0.02026, 0.03402, 0.09128, 0.2504, 0.6101, 1.209", \
            "0.02076, 0.03436, 0.09131, 0.2505, 0.61, 1.209", \
            "0.02169, 0.03499, 0.09151, 0.2506, 0.6102, 1.209" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1459, 0.1602, 0.198, 0.2871, 0.4841, 0.8142", \
            "0.1794, 0.1938, 0.2318, 0.3216, 0.5206, 0.8492", \
            "0.2496, 0.2639, 0.3019, 0.3919, 0.5906, 0.9193", \
            "0.3703, 0.3847, 0.4227, 0.5125, 0.7111, 1.04", \
            "0.4557, 0.4702, 0.5083, 0.598, 0.7963, 1.125" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02084, 0.0322, 0.07407, 0.1908, 0.4576, 0.9026", \
            "0.02083, 0.03226, 0.0742, 0.1909, 0.4579, 0.9027", \
            "0.02083, 0.03225, 0.07421, 0.1909, 0.4579, 0.9028", \
            "0.02119, 0.03252, 0.07434, 0.1909, 0.4578, 0.9028", \
            "0.0218, 0.03302, 0.07452, 0.1911, 0.4576, 0.9028" \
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
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1139, 0.1284, 0.1719, 0.2824, 0.5295, 0.9434", \
            "0.1467, 0.1612, 0.2047, 0.3158, 0.5632, 0.976", \
            "0.2196, 0.2345, 0.2781, 0.3894, 0.638, 1.051", \
            "0.3544, 0.3717, 0.4164, 0.5272, 0.7754, 1.188", \
            "0.45, 0.4702, 0.5171, 0.6277, 0.8754, 1.288" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02017, 0.03397, 0.09118, 0.2504, 0.61, 1.209", \
            "0.02022, 0.03404, 0.09128, 0.2505, 0.61, 1.209", \
            "0.02192, 0.03517, 0.09152, 0.2504, 0.6102, 1.209", \
            "0.02947, 0.04147, 0.0938, 0.2508, 0.6101, 1.209", \
            "0.03689, 0.04898, 0.09742, 0.2518, 0.6103, 1.21" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1087, 0.123, 0.1609, 0.2498, 0.4466, 0.7769", \
            "0.1425, 0.1568, 0.1947, 0.2838, 0.481, 0.8097", \
            "0.2131, 0.2276, 0.2657, 0.3553, 0.5536, 0.8823", \
            "0.3518, 0.3679, 0.4075, 0.4972, 0.695, 1.024", \
            "0.454, 0.4724, 0.5144, 0.6047, 0.8022, 1.131" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02077, 0.03214, 0.07403, 0.1908, 0.4575, 0.9027", \
            "0.02078, 0.03222, 0.07417, 0.1911, 0.4578, 0.9028", \
            "0.0217, 0.03295, 0.07452, 0.191, 0.4577, 0.9028", \
            "0.02787, 0.03819, 0.07725, 0.1916, 0.4577, 0.9028", \
            "0.03511, 0.04519, 0.08191, 0.1935, 0.4582, 0.9028" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.135, 0.1495, 0.1929, 0.3036, 0.5507, 0.9655", \
            "0.1699, 0.1845, 0.2281, 0.3399, 0.5891, 1.002", \
            "0.2394, 0.2539, 0.2975, 0.4093, 0.6591, 1.072", \
            "0.3652, 0.3799, 0.4234, 0.5349, 0.7841, 1.197", \
            "0.4579, 0.4727, 0.5171, 0.6277, 0.8764, 1.289" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02029, 0.03403, 0.0912, 0.2504, 0.61, 1.209", \
            "0.0203, 0.03409, 0.0913, 0.2506, 0.6101, 1.209", \
            "0.02192, 0.03517, 0.09152, 0.2504, 0.6102, 1.209", \
            "0.02947, 0.04147, 0.0938, 0.2508, 0.6101, 1.209", \
            "0.03689, 0.04898, 0.09742, 0.2518, 0.6103, 1.21" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1459, 0.1602, 0.198, 0.2871, 0.4841, 0.8142", \
            "0.1794, 0.1938, 0.2318, 0.3216, 0.5206, 0.8492", \
            "0.2496, 0.2639, 0.3019, 0.3919, 0.5906, 0.9193", \
            "0.3703, 0.3847, 0.4227, 0.5125, 0.7111, 1.04", \
            "0.4557, 0.4724, 0.5144, 0.6047, 0.8022, 1.131" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02084, 0.0322, 0.07407, 0.1908, 0.4576, 0.9027", \
            "0.02083, 0.03226, 0.0742, 0.1911, 0.4579, 0.9028", \
            "0.0217, 0.03295, 0.07452, 0.191, 0.4579, 0.9028", \
            "0.02787, 0.03819, 0.07725, 0.1916, 0.4578, 0.9028", \
            "0.03511, 0.04519, 0.08191, 0.1935, 0.4582, 0.9028" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01175, 0.01243, 0.01352, 0.01417, 0.01467, 0.01439", \
            "0.0114, 0.01202, 0.013, 0.01351, 0.01392, 0.01402", \
            "0.01239, 0.01257, 0.01324, 0.01394, 0.01451, 0.01472", \
            "0.02015, 0.01914, 0.0188, 0.01914, 0.01967, 0.02004", \
            "0.03159, 0.02926, 0.02783, 0.02757, 0.02784, 0.02816" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02928, 0.03014, 0.0313, 0.03173, 0.03181, 0.0315", \
            "0.02901, 0.02981, 0.03091, 0.03122, 0.03074, 0.03056", \
            "0.02982, 0.03012, 0.03103, 0.03184, 0.03218, 0.03202", \
            "0.03721, 0.03612, 0.03597, 0.03652, 0.03708, 0.03726", \
            "0.04837, 0.04598, 0.0446, 0.04462, 0.04507, 0.0454" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01446, 0.01514, 0.01623, 0.01685, 0.01722, 0.01733", \
            "0.01415, 0.01477, 0.01576, 0.01623, 0.01664, 0.01673", \
            "0.01514, 0.01533, 0.016, 0.01671, 0.01725, 0.01747", \
            "0.02291, 0.0219, 0.02157, 0.0219, 0.02244, 0.02279", \
            "0.03435, 0.03202, 0.03059, 0.03034, 0.03061, 0.03093" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02656, 0.02745, 0.0286, 0.02902, 0.02904, 0.02861", \
            "0.02624, 0.02704, 0.02815, 0.0284, 0.02797, 0.02767", \
            "0.02704, 0.02734, 0.02824, 0.02905, 0.02942, 0.02925", \
            "0.03443, 0.03334, 0.03318, 0.03374, 0.0343, 0.03448", \
            "0.0456, 0.0432, 0.04183, 0.04184, 0.04229, 0.04262" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01425, 0.01493, 0.01601, 0.01659, 0.01687, 0.01823", \
            "0.01391, 0.01459, 0.01569, 0.01646, 0.01659, 0.01665", \
            "0.01409, 0.01476, 0.01583, 0.01647, 0.0164, 0.01647", \
            "0.01647, 0.01708, 0.01811, 0.01893, 0.01951, 0.01984", \
            "0.02041, 0.02094, 0.02192, 0.02255, 0.02318, 0.02328" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.037, 0.03786, 0.039, 0.03943, 0.03939, 0.03914", \
            "0.03676, 0.03762, 0.03879, 0.0392, 0.03931, 0.03899", \
            "0.03705, 0.03789, 0.03903, 0.03963, 0.03965, 0.0394", \
            "0.03948, 0.04024, 0.04138, 0.04191, 0.04188, 0.04181", \
            "0.0434, 0.04409, 0.04521, 0.04593, 0.04646, 0.04619" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02339, 0.02409, 0.0252, 0.02577, 0.02575, 0.02575", \
            "0.02291, 0.02361, 0.02466, 0.02553, 0.02538, 0.02541", \
            "0.02307, 0.02361, 0.0246, 0.02513, 0.02594, 0.02603", \
            "0.02611, 0.02632, 0.02707, 0.02781, 0.02803, 0.0282", \
            "0.03104, 0.031, 0.03152, 0.03225, 0.03276, 0.0329" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02496, 0.02587, 0.02703, 0.02748, 0.0276, 0.02815", \
            "0.02436, 0.02524, 0.02638, 0.02679, 0.02636, 0.02642", \
            "0.02445, 0.02516, 0.0263, 0.02699, 0.02766, 0.02776", \
            "0.02738, 0.02771, 0.02867, 0.02952, 0.02998, 0.03014", \
            "0.03228, 0.03229, 0.03303, 0.03388, 0.03432, 0.03451" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01882, 0.01951, 0.0206, 0.02118, 0.02131, 0.02199", \
            "0.01841, 0.0191, 0.02018, 0.021, 0.02099, 0.02103", \
            "0.01858, 0.01919, 0.02021, 0.0208, 0.02117, 0.02125", \
            "0.02129, 0.0217, 0.02259, 0.02337, 0.02377, 0.02402", \
            "0.02572, 0.02597, 0.02672, 0.0274, 0.02797, 0.02809" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03098, 0.03186, 0.03302, 0.03345, 0.03349, 0.03364", \
            "0.03056, 0.03143, 0.03259, 0.03299, 0.03283, 0.0327", \
            "0.03075, 0.03152, 0.03266, 0.03331, 0.03366, 0.03358", \
            "0.03343, 0.03398, 0.03503, 0.03571, 0.03593, 0.03598", \
            "0.03784, 0.03819, 0.03912, 0.0399, 0.04039, 0.04035" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007354;
      rise_capacitance : 0.007354;
      rise_capacitance_range (0.002245, 0.01246);
      fall_capacitance : 0.007353;
      fall_capacitance_range (0.002244, 0.01246);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006177");
        }
        fall_power (scalar) {
          values ("0.0006175");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007321;
      rise_capacitance : 0.007321;
      rise_capacitance_range (0.002271, 0.01237);
      fall_capacitance : 0.007321;
      fall_capacitance_range (0.00227, 0.01237);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001688");
        }
        fall_power (scalar) {
          values ("0.001688");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006595;
      rise_capacitance : 0.006595;
      rise_capacitance_range (0.005458, 0.007728);
      fall_capacitance : 0.006595;
      fall_capacitance_range (0.005458, 0.007729);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001302");
        }
        fall_power (scalar) {
          values ("0.009438");
        }
      }
    }
  }
}
