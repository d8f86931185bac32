/* flintmux_tbuf_16_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_16_typ_1p20V_25C) {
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
  operating_conditions (flintmux_tbuf_16_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_tbuf_16_typ_1p20V_25C;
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
  cell (flintmux_tbuf_16) {
    area : 38.1024;
    cell_footprint : "tbuf";
    cell_leakage_power : 732.1;
    leakage_power () {
      value : 1132;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 481.2;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 915.7;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 399.6;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "A";
      min_capacitance : 0.016;
      three_state : "TE_B";
      max_capacitance : 4.8;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.08775, 0.1165, 0.1976, 0.4036, 0.867, 1.639", \
            "0.1165, 0.145, 0.2265, 0.4326, 0.8958, 1.667", \
            "0.1853, 0.2175, 0.3008, 0.5079, 0.9711, 1.743", \
            "0.3126, 0.362, 0.4558, 0.6626, 1.126, 1.897", \
            "0.4055, 0.4711, 0.5843, 0.7934, 1.256, 2.028" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02689, 0.05537, 0.1637, 0.4615, 1.134, 2.255", \
            "0.02716, 0.05569, 0.1639, 0.4619, 1.134, 2.255", \
            "0.03804, 0.06277, 0.1661, 0.4617, 1.134, 2.255", \
            "0.07319, 0.0965, 0.1813, 0.4668, 1.137, 2.256", \
            "0.1041, 0.1323, 0.208, 0.4743, 1.14, 2.258" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1038, 0.1319, 0.1991, 0.3509, 0.6866, 1.245", \
            "0.1303, 0.1582, 0.2255, 0.3778, 0.7134, 1.272", \
            "0.1989, 0.2298, 0.3002, 0.4535, 0.7891, 1.347", \
            "0.3272, 0.3711, 0.4532, 0.6098, 0.9471, 1.506", \
            "0.4254, 0.4811, 0.5804, 0.7437, 1.08, 1.639" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02988, 0.05178, 0.1241, 0.3206, 0.7726, 1.528", \
            "0.0301, 0.05211, 0.1244, 0.321, 0.7727, 1.528", \
            "0.04078, 0.06012, 0.1285, 0.3218, 0.7727, 1.528", \
            "0.07267, 0.09292, 0.1501, 0.3323, 0.7785, 1.53", \
            "0.1013, 0.1259, 0.1794, 0.346, 0.7833, 1.535" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1238, 0.1517, 0.2318, 0.4371, 0.8983, 1.665", \
            "0.1543, 0.1823, 0.2625, 0.4675, 0.9278, 1.695", \
            "0.2071, 0.2352, 0.3158, 0.5217, 0.982, 1.749", \
            "0.3049, 0.3339, 0.4147, 0.6203, 1.081, 1.848", \
            "0.3773, 0.408, 0.4898, 0.6952, 1.155, 1.922" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02849, 0.05658, 0.164, 0.4616, 1.134, 2.255", \
            "0.02857, 0.05673, 0.1642, 0.4617, 1.134, 2.255", \
            "0.02887, 0.05701, 0.1643, 0.4616, 1.134, 2.255", \
            "0.03109, 0.0584, 0.1648, 0.4617, 1.134, 2.255", \
            "0.0348, 0.06136, 0.1657, 0.4621, 1.134, 2.255" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1114, 0.1391, 0.2059, 0.3575, 0.6924, 1.249", \
            "0.1369, 0.1646, 0.2316, 0.3839, 0.7187, 1.276", \
            "0.1952, 0.2261, 0.2959, 0.4484, 0.7831, 1.34", \
            "0.3098, 0.3539, 0.4367, 0.5944, 0.9301, 1.487", \
            "0.3984, 0.4554, 0.5546, 0.721, 1.057, 1.615" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03196, 0.0538, 0.1249, 0.3208, 0.7726, 1.528", \
            "0.03197, 0.05381, 0.1251, 0.3212, 0.7726, 1.528", \
            "0.03907, 0.05989, 0.1286, 0.3216, 0.7726, 1.528", \
            "0.06756, 0.08731, 0.149, 0.3321, 0.777, 1.529", \
            "0.09549, 0.1169, 0.1753, 0.3467, 0.7826, 1.533" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03605, 0.03605, 0.03605, 0.03605, 0.03605, 0.03605", \
            "0.06881, 0.06881, 0.06881, 0.06881, 0.06881, 0.06881", \
            "0.1225, 0.1225, 0.1225, 0.1225, 0.1225, 0.1225", \
            "0.214, 0.214, 0.214, 0.214, 0.214, 0.214", \
            "0.2722, 0.2722, 0.2722, 0.2722, 0.2722, 0.2722" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01963, 0.01963, 0.01963, 0.01963, 0.01963, 0.01963", \
            "0.04212, 0.04212, 0.04212, 0.04212, 0.04212, 0.04212", \
            "0.1055, 0.1055, 0.1055, 0.1055, 0.1055, 0.1055", \
            "0.2967, 0.2967, 0.2967, 0.2967, 0.2967, 0.2967", \
            "0.5079, 0.5079, 0.5079, 0.5079, 0.5079, 0.5079" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0751, 0.0751, 0.0751, 0.0751, 0.0751, 0.0751", \
            "0.1056, 0.1056, 0.1056, 0.1056, 0.1056, 0.1056", \
            "0.1569, 0.1569, 0.1569, 0.1569, 0.1569, 0.1569", \
            "0.2544, 0.2544, 0.2544, 0.2544, 0.2544, 0.2544", \
            "0.3245, 0.3245, 0.3245, 0.3245, 0.3245, 0.3245" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03391, 0.03391, 0.03391, 0.03391, 0.03391, 0.03391", \
            "0.03525, 0.03525, 0.03525, 0.03525, 0.03525, 0.03525", \
            "0.04424, 0.04424, 0.04424, 0.04424, 0.04424, 0.04424", \
            "0.07696, 0.07696, 0.07696, 0.07696, 0.07696, 0.07696", \
            "0.1089, 0.1089, 0.1089, 0.1089, 0.1089, 0.1089" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03806, 0.04071, 0.04221, 0.04249, 0.04251, 0.04253", \
            "0.03521, 0.03721, 0.03933, 0.03971, 0.03999, 0.04008", \
            "0.03523, 0.03654, 0.03864, 0.0404, 0.04121, 0.04151", \
            "0.04815, 0.04831, 0.04958, 0.05119, 0.05242, 0.05306", \
            "0.06908, 0.06868, 0.06945, 0.07089, 0.07221, 0.07299" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06587, 0.06953, 0.07133, 0.07148, 0.06958, 0.06875", \
            "0.06412, 0.06665, 0.06888, 0.06915, 0.06825, 0.06687", \
            "0.06527, 0.06649, 0.06889, 0.07071, 0.07065, 0.06893", \
            "0.08039, 0.07931, 0.08027, 0.08194, 0.08278, 0.08222", \
            "0.1024, 0.1001, 0.1002, 0.1016, 0.1028, 0.103" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06503, 0.06504, 0.0651, 0.06509, 0.06513, 0.06577", \
            "0.06427, 0.06423, 0.06429, 0.06392, 0.0639, 0.06373", \
            "0.06519, 0.06518, 0.06514, 0.06544, 0.06548, 0.06561", \
            "0.07273, 0.07273, 0.07276, 0.07225, 0.07225, 0.07278", \
            "0.08453, 0.08452, 0.0845, 0.08452, 0.08453, 0.08452" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06743, 0.06807, 0.06802, 0.06794, 0.06816, 0.06816", \
            "0.06701, 0.06709, 0.06722, 0.06639, 0.06645, 0.06645", \
            "0.06831, 0.06831, 0.06834, 0.06826, 0.06827, 0.06828", \
            "0.08075, 0.08074, 0.08075, 0.0808, 0.08079, 0.0808", \
            "0.1015, 0.1016, 0.1017, 0.1017, 0.1017, 0.1017" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01711;
      rise_capacitance : 0.01704;
      rise_capacitance_range (0.01281, 0.02128);
      fall_capacitance : 0.01717;
      fall_capacitance_range (0.01306, 0.02128);
      internal_power () {
        rise_power (scalar) {
          values ("-0.008003");
        }
        fall_power (scalar) {
          values ("0.008874");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01826;
      rise_capacitance : 0.01826;
      rise_capacitance_range (0.01699, 0.01952);
      fall_capacitance : 0.01826;
      fall_capacitance_range (0.01699, 0.01952);
    }
  }
}
