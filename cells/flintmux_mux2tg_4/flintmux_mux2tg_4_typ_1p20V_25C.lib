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
            "0.1133, 0.1282, 0.1717, 0.2823, 0.5294, 0.9429", \
            "0.1557, 0.1714, 0.2154, 0.3263, 0.5744, 0.9872", \
            "0.2352, 0.2539, 0.2993, 0.4099, 0.6579, 1.071", \
            "0.3966, 0.4248, 0.4832, 0.5942, 0.8407, 1.253", \
            "0.5131, 0.548, 0.6233, 0.7423, 0.9877, 1.399" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02144, 0.03488, 0.09148, 0.2504, 0.61, 1.209", \
            "0.02457, 0.03739, 0.09244, 0.2508, 0.6102, 1.209", \
            "0.03317, 0.04515, 0.09559, 0.2518, 0.6106, 1.21", \
            "0.06173, 0.07621, 0.1168, 0.2575, 0.6125, 1.211", \
            "0.08901, 0.1067, 0.1494, 0.272, 0.6166, 1.213" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1193, 0.1338, 0.1719, 0.2609, 0.458, 0.7866", \
            "0.1585, 0.1736, 0.2123, 0.302, 0.5, 0.8287", \
            "0.2368, 0.254, 0.2947, 0.3848, 0.5827, 0.9112", \
            "0.3975, 0.4226, 0.4745, 0.5676, 0.7646, 1.093", \
            "0.513, 0.5442, 0.6103, 0.7127, 0.9098, 1.237" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02151, 0.03278, 0.07437, 0.1908, 0.4575, 0.9026", \
            "0.02385, 0.03482, 0.07566, 0.1912, 0.4578, 0.9026", \
            "0.03153, 0.04179, 0.07981, 0.1932, 0.4586, 0.9028", \
            "0.0595, 0.07083, 0.1024, 0.203, 0.4624, 0.9056", \
            "0.08674, 0.1005, 0.133, 0.2209, 0.4688, 0.9089" \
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
            "0.1181, 0.133, 0.1765, 0.2871, 0.5343, 0.9478", \
            "0.1578, 0.1736, 0.2175, 0.3285, 0.5765, 0.9893", \
            "0.2366, 0.2552, 0.3006, 0.4113, 0.6593, 1.072", \
            "0.3974, 0.4255, 0.484, 0.5949, 0.8414, 1.254", \
            "0.5135, 0.5485, 0.6237, 0.7428, 0.9881, 1.399" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02144, 0.0349, 0.09147, 0.2504, 0.6099, 1.209", \
            "0.02452, 0.03734, 0.09237, 0.2508, 0.6102, 1.209", \
            "0.03308, 0.04498, 0.09552, 0.2518, 0.6106, 1.21", \
            "0.06168, 0.07619, 0.1168, 0.2575, 0.6126, 1.211", \
            "0.08903, 0.1068, 0.1494, 0.2719, 0.6167, 1.213" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1128, 0.1273, 0.1653, 0.2543, 0.4516, 0.7816", \
            "0.1553, 0.1704, 0.2091, 0.2988, 0.4967, 0.8254", \
            "0.2341, 0.2514, 0.2922, 0.3823, 0.5801, 0.9086", \
            "0.3953, 0.4204, 0.4725, 0.5656, 0.7626, 1.091", \
            "0.5111, 0.5424, 0.6085, 0.7109, 0.9081, 1.235" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02146, 0.03274, 0.07436, 0.1908, 0.4576, 0.9027", \
            "0.02388, 0.03484, 0.07562, 0.1914, 0.4579, 0.9028", \
            "0.03172, 0.04196, 0.07997, 0.1933, 0.4586, 0.9028", \
            "0.05963, 0.07099, 0.1025, 0.2029, 0.4625, 0.9056", \
            "0.08678, 0.1005, 0.1332, 0.221, 0.4688, 0.9089" \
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
            "0.1394, 0.1539, 0.1974, 0.3081, 0.5573, 0.9722", \
            "0.1775, 0.1921, 0.2357, 0.3477, 0.5977, 1.011", \
            "0.241, 0.2556, 0.2992, 0.4109, 0.6605, 1.073", \
            "0.3601, 0.3747, 0.4182, 0.5297, 0.7787, 1.192", \
            "0.4489, 0.4637, 0.5073, 0.6186, 0.8674, 1.28" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0203, 0.03403, 0.09119, 0.2503, 0.61, 1.209", \
            "0.02027, 0.03406, 0.09124, 0.2506, 0.6102, 1.209", \
            "0.0203, 0.03406, 0.09125, 0.2505, 0.6102, 1.209", \
            "0.02074, 0.03436, 0.09131, 0.2506, 0.6102, 1.209", \
            "0.02159, 0.03494, 0.09152, 0.2506, 0.6102, 1.209" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1486, 0.1629, 0.2008, 0.29, 0.4889, 0.8184", \
            "0.1858, 0.2001, 0.2382, 0.3283, 0.5282, 0.8568", \
            "0.2513, 0.2656, 0.3036, 0.3936, 0.5927, 0.9213", \
            "0.3684, 0.3828, 0.4208, 0.5106, 0.7091, 1.038", \
            "0.4516, 0.4661, 0.5042, 0.5939, 0.7922, 1.121" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02084, 0.03219, 0.07406, 0.1908, 0.4576, 0.9026", \
            "0.02082, 0.03223, 0.0742, 0.1909, 0.4579, 0.9027", \
            "0.02086, 0.03229, 0.07422, 0.191, 0.4579, 0.9028", \
            "0.0212, 0.0325, 0.07423, 0.191, 0.4579, 0.9028", \
            "0.02176, 0.03295, 0.0744, 0.191, 0.4577, 0.9027" \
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
            "0.1184, 0.1329, 0.1764, 0.2872, 0.536, 0.9489", \
            "0.1571, 0.1718, 0.2153, 0.3266, 0.5757, 0.9885", \
            "0.2255, 0.2406, 0.2842, 0.3955, 0.6438, 1.057", \
            "0.3553, 0.3728, 0.4175, 0.5283, 0.7764, 1.189", \
            "0.4481, 0.4683, 0.5151, 0.6257, 0.8734, 1.286" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02023, 0.03397, 0.09118, 0.2503, 0.61, 1.209", \
            "0.02061, 0.03429, 0.09134, 0.2507, 0.6102, 1.209", \
            "0.02248, 0.03564, 0.0917, 0.2505, 0.6102, 1.209", \
            "0.02976, 0.04178, 0.09388, 0.251, 0.6101, 1.209", \
            "0.03691, 0.04903, 0.09742, 0.2518, 0.6102, 1.209" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1153, 0.1296, 0.1675, 0.2565, 0.4549, 0.7841", \
            "0.154, 0.1684, 0.2064, 0.2962, 0.4944, 0.8231", \
            "0.2192, 0.2337, 0.2719, 0.3615, 0.5597, 0.8884", \
            "0.3495, 0.3657, 0.4053, 0.4951, 0.6929, 1.022", \
            "0.4471, 0.4654, 0.5073, 0.5976, 0.7951, 1.124" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02079, 0.03216, 0.07403, 0.1908, 0.4576, 0.9027", \
            "0.02104, 0.03243, 0.0743, 0.1909, 0.4578, 0.9028", \
            "0.02217, 0.03332, 0.07455, 0.1912, 0.4577, 0.9027", \
            "0.02811, 0.03839, 0.07742, 0.1917, 0.4579, 0.9028", \
            "0.03488, 0.04498, 0.0818, 0.1935, 0.4582, 0.9028" \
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
            "0.1394, 0.1539, 0.1974, 0.3081, 0.5573, 0.9722", \
            "0.1775, 0.1921, 0.2357, 0.3477, 0.5977, 1.011", \
            "0.241, 0.2556, 0.2992, 0.4109, 0.6605, 1.073", \
            "0.3601, 0.3747, 0.4182, 0.5297, 0.7787, 1.192", \
            "0.4489, 0.4683, 0.5151, 0.6257, 0.8734, 1.286" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0203, 0.03403, 0.09119, 0.2503, 0.61, 1.209", \
            "0.02061, 0.03429, 0.09134, 0.2507, 0.6102, 1.209", \
            "0.02248, 0.03564, 0.0917, 0.2505, 0.6102, 1.209", \
            "0.02976, 0.04178, 0.09388, 0.251, 0.6102, 1.209", \
            "0.03691, 0.04903, 0.09742, 0.2518, 0.6102, 1.209" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1486, 0.1629, 0.2008, 0.29, 0.4889, 0.8184", \
            "0.1858, 0.2001, 0.2382, 0.3283, 0.5282, 0.8568", \
            "0.2513, 0.2656, 0.3036, 0.3936, 0.5927, 0.9213", \
            "0.3684, 0.3828, 0.4208, 0.5106, 0.7091, 1.038", \
            "0.4516, 0.4661, 0.5073, 0.5976, 0.7951, 1.124" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02084, 0.03219, 0.07406, 0.1908, 0.4576, 0.9027", \
            "0.02104, 0.03243, 0.0743, 0.1909, 0.4579, 0.9028", \
            "0.02217, 0.03332, 0.07455, 0.1912, 0.4579, 0.9028", \
            "0.02811, 0.03839, 0.07742, 0.1917, 0.4579, 0.9028", \
            "0.03488, 0.04498, 0.0818, 0.1935, 0.4582, 0.9028" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01171, 0.01232, 0.0134, 0.01412, 0.01452, 0.01514", \
            "0.01145, 0.01187, 0.0128, 0.0137, 0.01436, 0.01447", \
            "0.01253, 0.0126, 0.0132, 0.01401, 0.01469, 0.01493", \
            "0.01981, 0.01875, 0.01843, 0.01878, 0.01924, 0.01958", \
            "0.03036, 0.02807, 0.02676, 0.02651, 0.02681, 0.02712" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02922, 0.03002, 0.03118, 0.03169, 0.0321, 0.03204", \
            "0.02897, 0.02958, 0.0307, 0.03128, 0.03185, 0.03194", \
            "0.02993, 0.03011, 0.03095, 0.03179, 0.03236, 0.03256", \
            "0.03705, 0.03592, 0.0357, 0.03625, 0.0369, 0.03722", \
            "0.04765, 0.04527, 0.04382, 0.04395, 0.04441, 0.0448" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01442, 0.01503, 0.0161, 0.01681, 0.01724, 0.01708", \
            "0.01419, 0.01462, 0.01555, 0.01643, 0.0171, 0.01721", \
            "0.01527, 0.01537, 0.01595, 0.01677, 0.01745, 0.01769", \
            "0.02256, 0.02154, 0.02118, 0.02153, 0.022, 0.02235", \
            "0.03312, 0.03084, 0.0295, 0.02932, 0.02958, 0.02989" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02649, 0.02731, 0.02847, 0.02898, 0.02939, 0.02991", \
            "0.0262, 0.02681, 0.02793, 0.02851, 0.02911, 0.02918", \
            "0.02715, 0.02729, 0.02817, 0.029, 0.02957, 0.02977", \
            "0.03429, 0.03307, 0.03294, 0.03349, 0.03412, 0.03444", \
            "0.04489, 0.04251, 0.04109, 0.04107, 0.04164, 0.04202" \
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
            "0.01435, 0.01503, 0.01611, 0.01679, 0.01658, 0.01644", \
            "0.0139, 0.01458, 0.01564, 0.0161, 0.01568, 0.01574", \
            "0.01404, 0.01471, 0.01577, 0.01622, 0.01592, 0.01599", \
            "0.01621, 0.01684, 0.01785, 0.01832, 0.01942, 0.01953", \
            "0.01982, 0.02036, 0.02136, 0.02199, 0.02163, 0.02168" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03711, 0.03797, 0.03911, 0.03965, 0.0397, 0.03916", \
            "0.03675, 0.03761, 0.03876, 0.03953, 0.04009, 0.04018", \
            "0.03699, 0.03783, 0.03899, 0.03949, 0.03974, 0.03982", \
            "0.03925, 0.03993, 0.04113, 0.04189, 0.04213, 0.04197", \
            "0.04289, 0.04359, 0.04466, 0.04546, 0.04557, 0.04572" \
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
            "0.02342, 0.02412, 0.02521, 0.02574, 0.02614, 0.02664", \
            "0.02285, 0.0235, 0.02457, 0.02498, 0.02607, 0.02601", \
            "0.02303, 0.02354, 0.02453, 0.0253, 0.0256, 0.02568", \
            "0.02593, 0.02615, 0.02685, 0.02776, 0.02844, 0.02844", \
            "0.03067, 0.03056, 0.03113, 0.03186, 0.03258, 0.03284" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02496, 0.02585, 0.02703, 0.02764, 0.0278, 0.0278", \
            "0.0243, 0.02512, 0.02628, 0.02703, 0.02707, 0.02712", \
            "0.02441, 0.02508, 0.02621, 0.02695, 0.02705, 0.02714", \
            "0.02717, 0.02748, 0.02846, 0.02925, 0.02962, 0.02981", \
            "0.03168, 0.03173, 0.03246, 0.03333, 0.03377, 0.03395" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01888, 0.01957, 0.02066, 0.02126, 0.02136, 0.02154", \
            "0.01838, 0.01904, 0.02011, 0.02054, 0.02088, 0.02088", \
            "0.01854, 0.01912, 0.02015, 0.02076, 0.02076, 0.02084", \
            "0.02107, 0.0215, 0.02235, 0.02304, 0.02393, 0.02398", \
            "0.02524, 0.02546, 0.02624, 0.02693, 0.02711, 0.02726" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03104, 0.03191, 0.03307, 0.03364, 0.03375, 0.03348", \
            "0.03053, 0.03136, 0.03252, 0.03328, 0.03358, 0.03365", \
            "0.0307, 0.03145, 0.0326, 0.03322, 0.03339, 0.03348", \
            "0.03321, 0.0337, 0.03479, 0.03557, 0.03588, 0.03589", \
            "0.03728, 0.03766, 0.03856, 0.03939, 0.03967, 0.03983" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007346;
      rise_capacitance : 0.007346;
      rise_capacitance_range (0.002244, 0.01245);
      fall_capacitance : 0.007346;
      fall_capacitance_range (0.002244, 0.01245);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006182");
        }
        fall_power (scalar) {
          values ("0.0006173");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007314;
      rise_capacitance : 0.007312;
      rise_capacitance_range (0.00227, 0.01235);
      fall_capacitance : 0.007316;
      fall_capacitance_range (0.00227, 0.01236);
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
      capacitance : 0.006598;
      rise_capacitance : 0.006605;
      rise_capacitance_range (0.005463, 0.007745);
      fall_capacitance : 0.006592;
      fall_capacitance_range (0.00546, 0.007726);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001283");
        }
        fall_power (scalar) {
          values ("0.00943");
        }
      }
    }
  }
}
