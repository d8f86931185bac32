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
    area : 83.4624;
    cell_footprint : "tbuf";
    cell_leakage_power : 1406;
    leakage_power () {
      value : 2104;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 1088;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 1461;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 972.8;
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
            "0.09193, 0.1231, 0.2292, 0.5067, 1.129, 2.167", \
            "0.1264, 0.1574, 0.2637, 0.5408, 1.164, 2.201", \
            "0.202, 0.234, 0.3407, 0.6197, 1.243, 2.281", \
            "0.348, 0.3852, 0.4951, 0.7725, 1.395, 2.433", \
            "0.4576, 0.4995, 0.6157, 0.8924, 1.515, 2.552" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03354, 0.07114, 0.2174, 0.6108, 1.496, 2.971", \
            "0.03362, 0.07123, 0.2175, 0.6109, 1.496, 2.971", \
            "0.03774, 0.07364, 0.2178, 0.611, 1.496, 2.971", \
            "0.0546, 0.08864, 0.2229, 0.6113, 1.496, 2.971", \
            "0.07211, 0.1058, 0.2338, 0.613, 1.497, 2.971" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1011, 0.1263, 0.2002, 0.3874, 0.8067, 1.503", \
            "0.1342, 0.1587, 0.2335, 0.4204, 0.8393, 1.536", \
            "0.2096, 0.2354, 0.3116, 0.5, 0.919, 1.616", \
            "0.3528, 0.3842, 0.4664, 0.6556, 1.074, 1.772", \
            "0.4563, 0.4933, 0.5831, 0.7745, 1.193, 1.89" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02911, 0.05449, 0.1467, 0.3964, 0.9595, 1.898", \
            "0.02923, 0.05461, 0.147, 0.3967, 0.9594, 1.898", \
            "0.03229, 0.05762, 0.1483, 0.3967, 0.9595, 1.898", \
            "0.04901, 0.07352, 0.1578, 0.399, 0.9599, 1.898", \
            "0.06691, 0.09209, 0.172, 0.4037, 0.9605, 1.898" \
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
            "0.02363, 0.051, 0.1563, 0.4315, 1.05, 2.081", \
            "0.04577, 0.08252, 0.1874, 0.4626, 1.081, 2.112", \
            "0.06114, 0.1404, 0.2814, 0.5569, 1.176, 2.206", \
            "-0.009035, 0.1746, 0.5044, 0.9234, 1.552, 2.582", \
            "-0.1983, 0.0983, 0.6141, 1.253, 2.051, 3.083" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01776, 0.06368, 0.2157, 0.611, 1.496, 2.971", \
            "0.03431, 0.07086, 0.2156, 0.6111, 1.496, 2.971", \
            "0.07476, 0.1304, 0.2424, 0.6111, 1.496, 2.971", \
            "0.1964, 0.3085, 0.4763, 0.7548, 1.511, 2.971", \
            "0.3412, 0.4873, 0.737, 1.089, 1.704, 3" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.062, 0.08532, 0.1578, 0.3434, 0.7606, 1.455", \
            "0.09432, 0.1181, 0.1904, 0.3764, 0.7937, 1.489", \
            "0.1544, 0.1834, 0.2577, 0.4439, 0.8608, 1.556", \
            "0.2525, 0.298, 0.3831, 0.5691, 0.9857, 1.679", \
            "0.316, 0.3771, 0.48, 0.6694, 1.085, 1.779" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06417, 0.05552, 0.1461, 0.3963, 0.9595, 1.898", \
            "0.03838, 0.05581, 0.1465, 0.3968, 0.9594, 1.898", \
            "0.04655, 0.06296, 0.1484, 0.3967, 0.9595, 1.898", \
            "0.08198, 0.09543, 0.1626, 0.3993, 0.96, 1.897", \
            "0.1171, 0.1309, 0.19, 0.4091, 0.9627, 1.899" \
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
            "0.03476, 0.03476, 0.03476, 0.03476, 0.03476, 0.03476", \
            "0.06252, 0.06252, 0.06252, 0.06252, 0.06252, 0.06252", \
            "0.1092, 0.1092, 0.1092, 0.1092, 0.1092, 0.1092", \
            "0.1891, 0.1891, 0.1891, 0.1891, 0.1891, 0.1891", \
            "0.2421, 0.2421, 0.2421, 0.2421, 0.2421, 0.2421" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01783, 0.01783, 0.01783, 0.01783, 0.01783, 0.01783", \
            "0.03906, 0.03906, 0.03906, 0.03906, 0.03906, 0.03906", \
            "0.09577, 0.09577, 0.09577, 0.09577, 0.09577, 0.09577", \
            "0.2576, 0.2576, 0.2576, 0.2576, 0.2576, 0.2576", \
            "0.4321, 0.4321, 0.4321, 0.4321, 0.4321, 0.4321" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.008565, 0.008565, 0.008565, 0.008565, 0.008565, 0.008565", \
            "0.0044, 0.0044, 0.0044, 0.0044, 0.0044, 0.0044", \
            "-0.0008959, -0.0008959, -0.0008959, -0.0008959, -0.0008959, -0.0008959", \
            "-0.01533, -0.01533, -0.01533, -0.01533, -0.01533, -0.01533", \
            "-0.03069, -0.03069, -0.03069, -0.03069, -0.03069, -0.03069" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0186, 0.0186, 0.0186, 0.0186, 0.0186, 0.0186", \
            "0.07301, 0.07301, 0.07301, 0.07301, 0.07301, 0.07301", \
            "0.2429, 0.2429, 0.2429, 0.2429, 0.2429, 0.2429", \
            "0.9305, 0.9305, 0.9305, 0.9305, 0.9305, 0.9305", \
            "1.851, 1.851, 1.851, 1.851, 1.851, 1.851" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1067, 0.1098, 0.1108, 0.1118, 0.1129, 0.1133", \
            "0.1043, 0.106, 0.1075, 0.1089, 0.1098, 0.1102", \
            "0.1047, 0.1062, 0.1087, 0.1131, 0.1143, 0.115", \
            "0.126, 0.1253, 0.1262, 0.1283, 0.1297, 0.1306", \
            "0.1637, 0.1601, 0.1582, 0.1588, 0.1599, 0.1607" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1318, 0.1371, 0.1378, 0.14, 0.1384, 0.1382", \
            "0.1305, 0.1329, 0.1353, 0.1367, 0.1374, 0.1363", \
            "0.1324, 0.134, 0.1371, 0.1406, 0.1415, 0.1408", \
            "0.1568, 0.1555, 0.1561, 0.1578, 0.1587, 0.1587", \
            "0.1963, 0.1919, 0.189, 0.1893, 0.19, 0.1901" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05972, 0.06065, 0.0612, 0.06204, 0.06193, 0.06245", \
            "0.05859, 0.05972, 0.06054, 0.06101, 0.06154, 0.06196", \
            "0.06084, 0.06113, 0.06161, 0.0626, 0.06322, 0.06366", \
            "0.07117, 0.06987, 0.06926, 0.06941, 0.06982, 0.07016", \
            "0.08497, 0.08272, 0.08128, 0.08081, 0.08086, 0.08113" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0581, 0.06019, 0.0587, 0.05996, 0.06004, 0.06047", \
            "0.05794, 0.05813, 0.05895, 0.05919, 0.05978, 0.06022", \
            "0.05859, 0.05921, 0.06006, 0.06073, 0.06132, 0.06177", \
            "0.06503, 0.06573, 0.06684, 0.06783, 0.06848, 0.0689", \
            "0.07586, 0.07656, 0.07754, 0.07863, 0.07946, 0.07997" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.02623;
      rise_capacitance : 0.02623;
      rise_capacitance_range (0.02623, 0.02623);
      fall_capacitance : 0.02623;
      fall_capacitance_range (0.02623, 0.02623);
      internal_power () {
        rise_power (scalar) {
          values ("0.04436");
        }
        fall_power (scalar) {
          values ("0.07357");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.02319;
      rise_capacitance : 0.02319;
      rise_capacitance_range (0.02044, 0.02593);
      fall_capacitance : 0.02319;
      fall_capacitance_range (0.02045, 0.02593);
    }
  }
}
