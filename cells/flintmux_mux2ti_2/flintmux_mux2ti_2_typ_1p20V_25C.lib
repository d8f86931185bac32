/* flintmux_mux2ti_2_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_2_typ_1p20V_25C) {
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
  operating_conditions (flintmux_mux2ti_2_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_mux2ti_2_typ_1p20V_25C;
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
  cell (flintmux_mux2ti_2) {
    area : 21.7728;
    cell_footprint : "mux2ti";
    cell_leakage_power : 247.2;
    leakage_power () {
      value : 282.1;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 274.7;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 275.6;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 228.4;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 236.5;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 268.2;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 209.6;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 202.2;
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
            "0.1259, 0.1458, 0.1965, 0.3099, 0.5583, 0.972", \
            "0.1553, 0.1752, 0.2259, 0.3396, 0.5885, 1.002", \
            "0.2411, 0.2622, 0.3136, 0.4274, 0.6762, 1.09", \
            "0.4224, 0.4531, 0.5184, 0.6354, 0.8837, 1.297", \
            "0.5568, 0.5938, 0.6754, 0.8018, 1.049, 1.461" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0372, 0.05203, 0.1056, 0.2592, 0.6173, 1.217", \
            "0.03722, 0.05208, 0.1058, 0.2595, 0.6173, 1.217", \
            "0.04591, 0.05911, 0.1087, 0.26, 0.6173, 1.216", \
            "0.08562, 0.1005, 0.1409, 0.2732, 0.6213, 1.218", \
            "0.1207, 0.1371, 0.1809, 0.2957, 0.6274, 1.222" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1706, 0.1929, 0.2446, 0.3449, 0.5465, 0.8771", \
            "0.1963, 0.2184, 0.2701, 0.3704, 0.5723, 0.9022", \
            "0.281, 0.3031, 0.3548, 0.4554, 0.6577, 0.9876", \
            "0.474, 0.5039, 0.5681, 0.6753, 0.8806, 1.212", \
            "0.6163, 0.6515, 0.7291, 0.8481, 1.056, 1.386" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0458, 0.06081, 0.1036, 0.2138, 0.4726, 0.9153", \
            "0.04608, 0.06062, 0.1041, 0.2143, 0.4728, 0.9155", \
            "0.05076, 0.064, 0.1055, 0.2147, 0.4728, 0.9154", \
            "0.09081, 0.1043, 0.1402, 0.2359, 0.4832, 0.9193", \
            "0.1252, 0.1399, 0.1783, 0.2633, 0.4947, 0.9259" \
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
            "0.1257, 0.1455, 0.1961, 0.3096, 0.558, 0.9716", \
            "0.155, 0.1748, 0.2255, 0.3392, 0.588, 1.001", \
            "0.2409, 0.262, 0.3134, 0.4272, 0.676, 1.089", \
            "0.4223, 0.453, 0.5183, 0.6352, 0.8835, 1.297", \
            "0.5567, 0.5938, 0.6753, 0.8017, 1.049, 1.461" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03714, 0.05197, 0.1055, 0.2592, 0.6173, 1.217", \
            "0.03716, 0.05201, 0.1058, 0.2594, 0.6173, 1.217", \
            "0.04587, 0.05909, 0.1087, 0.26, 0.6173, 1.216", \
            "0.08563, 0.1005, 0.1409, 0.2732, 0.6213, 1.218", \
            "0.1207, 0.1372, 0.1809, 0.2957, 0.6274, 1.222" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1706, 0.1929, 0.2447, 0.3448, 0.5464, 0.8769", \
            "0.1964, 0.2185, 0.2702, 0.3705, 0.5723, 0.9022", \
            "0.2811, 0.3032, 0.3549, 0.4554, 0.6577, 0.9877", \
            "0.4741, 0.504, 0.5682, 0.6753, 0.8807, 1.212", \
            "0.6164, 0.6516, 0.7292, 0.8481, 1.056, 1.386" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04585, 0.06084, 0.1037, 0.2138, 0.4726, 0.9153", \
            "0.04612, 0.06065, 0.1041, 0.2143, 0.4728, 0.9155", \
            "0.05079, 0.06405, 0.1056, 0.2147, 0.4728, 0.9154", \
            "0.0908, 0.1043, 0.1402, 0.2359, 0.4832, 0.9193", \
            "0.1252, 0.1399, 0.1783, 0.2633, 0.4947, 0.9259" \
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
            "0.1272, 0.147, 0.1977, 0.311, 0.5588, 0.9729", \
            "0.156, 0.1758, 0.2265, 0.3403, 0.5894, 1.003", \
            "0.2333, 0.2542, 0.3058, 0.4198, 0.6687, 1.082", \
            "0.4104, 0.4391, 0.5019, 0.6197, 0.8686, 1.282", \
            "0.5497, 0.5843, 0.6608, 0.7864, 1.035, 1.448" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03411, 0.04926, 0.1039, 0.2589, 0.6173, 1.217", \
            "0.03421, 0.04931, 0.1042, 0.2591, 0.6173, 1.217", \
            "0.03879, 0.05328, 0.1061, 0.2595, 0.6175, 1.216", \
            "0.06598, 0.08138, 0.1277, 0.2688, 0.6204, 1.218", \
            "0.09296, 0.1104, 0.1566, 0.2841, 0.6257, 1.221" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1714, 0.1941, 0.2456, 0.3448, 0.5452, 0.8757", \
            "0.1969, 0.219, 0.2709, 0.3705, 0.5717, 0.9016", \
            "0.2671, 0.2897, 0.3418, 0.4418, 0.6432, 0.9731", \
            "0.4352, 0.4636, 0.5262, 0.6337, 0.8377, 1.168", \
            "0.5674, 0.6006, 0.6742, 0.791, 0.998, 1.328" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04302, 0.05703, 0.09997, 0.2111, 0.4718, 0.9152", \
            "0.04302, 0.05707, 0.1003, 0.2115, 0.4721, 0.9153", \
            "0.04616, 0.05957, 0.1014, 0.2121, 0.4722, 0.9154", \
            "0.07146, 0.08551, 0.125, 0.2278, 0.4797, 0.9187", \
            "0.0976, 0.1126, 0.1522, 0.2477, 0.4896, 0.9241" \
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
            "0.1763, 0.2009, 0.2513, 0.3649, 0.6134, 1.029", \
            "0.2129, 0.2329, 0.2839, 0.3979, 0.6469, 1.06", \
            "0.2841, 0.3042, 0.3551, 0.4693, 0.7187, 1.132", \
            "0.4141, 0.4344, 0.4854, 0.5996, 0.8487, 1.262", \
            "0.5087, 0.5297, 0.5814, 0.6957, 0.9449, 1.358" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0343, 0.04945, 0.104, 0.2589, 0.6173, 1.216", \
            "0.03437, 0.04953, 0.1043, 0.2591, 0.6173, 1.216", \
            "0.03459, 0.0498, 0.1043, 0.2592, 0.6173, 1.217", \
            "0.03596, 0.05083, 0.1049, 0.2592, 0.617, 1.216", \
            "0.03863, 0.05327, 0.1063, 0.2596, 0.6173, 1.216" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2128, 0.2349, 0.2866, 0.3859, 0.5868, 0.9191", \
            "0.2462, 0.2683, 0.3201, 0.4192, 0.6196, 0.9493", \
            "0.3139, 0.336, 0.3879, 0.4878, 0.6891, 1.019", \
            "0.4467, 0.4688, 0.5206, 0.6202, 0.8212, 1.15", \
            "0.5496, 0.572, 0.6241, 0.724, 0.9253, 1.255" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04307, 0.0571, 0.1, 0.2111, 0.4717, 0.9152", \
            "0.04314, 0.05716, 0.1004, 0.2115, 0.4719, 0.9154", \
            "0.0432, 0.05723, 0.1003, 0.2114, 0.472, 0.9154", \
            "0.04346, 0.05746, 0.1005, 0.2113, 0.471, 0.9146", \
            "0.04498, 0.05883, 0.1015, 0.2119, 0.4717, 0.9144" \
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
            "0.1763, 0.2009, 0.2513, 0.3649, 0.6134, 1.029", \
            "0.2129, 0.2329, 0.2839, 0.3979, 0.6469, 1.06", \
            "0.2841, 0.3042, 0.3551, 0.4693, 0.7187, 1.132", \
            "0.4141, 0.4391, 0.5019, 0.6197, 0.8686, 1.282", \
            "0.5497, 0.5843, 0.6608, 0.7864, 1.035, 1.448" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0343, 0.04945, 0.104, 0.2589, 0.6173, 1.217", \
            "0.03437, 0.04953, 0.1043, 0.2591, 0.6173, 1.217", \
            "0.03879, 0.05328, 0.1061, 0.2595, 0.6175, 1.217", \
            "0.06598, 0.08138, 0.1277, 0.2688, 0.6204, 1.218", \
            "0.09296, 0.1104, 0.1566, 0.2841, 0.6257, 1.221" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2128, 0.2349, 0.2866, 0.3859, 0.5868, 0.9191", \
            "0.2462, 0.2683, 0.3201, 0.4192, 0.6196, 0.9493", \
            "0.3139, 0.336, 0.3879, 0.4878, 0.6891, 1.019", \
            "0.4467, 0.4688, 0.5262, 0.6337, 0.8377, 1.168", \
            "0.5674, 0.6006, 0.6742, 0.791, 0.998, 1.328" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04307, 0.0571, 0.1, 0.2111, 0.4718, 0.9152", \
            "0.04314, 0.05716, 0.1004, 0.2115, 0.4721, 0.9154", \
            "0.04616, 0.05957, 0.1014, 0.2121, 0.4722, 0.9154", \
            "0.07146, 0.08551, 0.125, 0.2278, 0.4797, 0.9187", \
            "0.0976, 0.1126, 0.1522, 0.2477, 0.4896, 0.9241" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.011, 0.01137, 0.01196, 0.01247, 0.01273, 0.01276", \
            "0.01081, 0.01101, 0.01156, 0.01204, 0.01222, 0.01231", \
            "0.01093, 0.0109, 0.01119, 0.0117, 0.01203, 0.0122", \
            "0.01408, 0.01331, 0.01295, 0.01306, 0.01334, 0.01358", \
            "0.01905, 0.01757, 0.01651, 0.01623, 0.01634, 0.01653" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01666, 0.01997, 0.0205, 0.021, 0.02109, 0.02094", \
            "0.01939, 0.01951, 0.02008, 0.0206, 0.02073, 0.02066", \
            "0.01967, 0.01954, 0.01984, 0.02035, 0.02063, 0.02064", \
            "0.02327, 0.02225, 0.02173, 0.02188, 0.0222, 0.02236", \
            "0.02836, 0.02666, 0.02531, 0.02502, 0.02519, 0.02538" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01071, 0.01104, 0.01164, 0.01214, 0.01239, 0.01243", \
            "0.01049, 0.01068, 0.01123, 0.0117, 0.01188, 0.01196", \
            "0.0106, 0.01057, 0.01086, 0.01136, 0.01169, 0.01186", \
            "0.01375, 0.01298, 0.01261, 0.01272, 0.013, 0.01323", \
            "0.01871, 0.01723, 0.01617, 0.01588, 0.01599, 0.01618" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01685, 0.0203, 0.02084, 0.02135, 0.02144, 0.02128", \
            "0.01973, 0.01985, 0.02043, 0.02095, 0.02108, 0.02102", \
            "0.02002, 0.01989, 0.02019, 0.02071, 0.02098, 0.02099", \
            "0.02363, 0.0226, 0.02208, 0.02223, 0.02256, 0.02272", \
            "0.02872, 0.02702, 0.02566, 0.02538, 0.02555, 0.02574" \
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
            "0.01144, 0.01176, 0.01234, 0.01292, 0.01284, 0.01305", \
            "0.01066, 0.01085, 0.0114, 0.01192, 0.01194, 0.01203", \
            "0.01073, 0.01078, 0.01114, 0.01166, 0.01195, 0.01211", \
            "0.01523, 0.01475, 0.0146, 0.01482, 0.01514, 0.01538", \
            "0.02325, 0.02216, 0.02149, 0.02141, 0.02161, 0.02183" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02974, 0.03295, 0.0334, 0.03399, 0.03399, 0.03346", \
            "0.03191, 0.03202, 0.0326, 0.03304, 0.03318, 0.03307", \
            "0.03221, 0.03214, 0.03253, 0.03314, 0.03349, 0.03351", \
            "0.03707, 0.03637, 0.03617, 0.03649, 0.03689, 0.03706", \
            "0.04524, 0.04395, 0.04314, 0.04313, 0.04343, 0.04367" \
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
            "0.02292, 0.02795, 0.0284, 0.02886, 0.02887, 0.02895", \
            "0.02703, 0.02726, 0.02785, 0.02825, 0.02851, 0.02864", \
            "0.02722, 0.02741, 0.02796, 0.02853, 0.02889, 0.02899", \
            "0.02963, 0.02975, 0.03021, 0.03073, 0.03108, 0.03122", \
            "0.03366, 0.03371, 0.03407, 0.03456, 0.03491, 0.0351" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01201, 0.01821, 0.01873, 0.0193, 0.01948, 0.01958", \
            "0.01728, 0.01737, 0.01792, 0.01842, 0.01874, 0.01885", \
            "0.01727, 0.01732, 0.01788, 0.01847, 0.01879, 0.0189", \
            "0.01952, 0.01953, 0.02002, 0.02057, 0.02087, 0.02101", \
            "0.02348, 0.02343, 0.02383, 0.02437, 0.02471, 0.02486" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01718, 0.01986, 0.02037, 0.02089, 0.02085, 0.021", \
            "0.01884, 0.01905, 0.01963, 0.02008, 0.02023, 0.02033", \
            "0.01898, 0.01909, 0.01955, 0.02009, 0.02042, 0.02055", \
            "0.02243, 0.02225, 0.0224, 0.02277, 0.02311, 0.0233", \
            "0.02846, 0.02793, 0.02778, 0.02799, 0.02826, 0.02846" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02088, 0.02558, 0.02607, 0.02665, 0.02673, 0.02652", \
            "0.02459, 0.02469, 0.02526, 0.02573, 0.02596, 0.02596", \
            "0.02474, 0.02473, 0.02521, 0.0258, 0.02614, 0.0262", \
            "0.0283, 0.02795, 0.0281, 0.02853, 0.02888, 0.02903", \
            "0.03436, 0.03369, 0.03348, 0.03375, 0.03407, 0.03427" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00365;
      rise_capacitance : 0.003647;
      rise_capacitance_range (0.002769, 0.004501);
      fall_capacitance : 0.003652;
      fall_capacitance_range (0.002746, 0.004501);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001508");
        }
        fall_power (scalar) {
          values ("0.001676");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003651;
      rise_capacitance : 0.003648;
      rise_capacitance_range (0.002769, 0.004504);
      fall_capacitance : 0.003654;
      fall_capacitance_range (0.002745, 0.004504);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002161");
        }
        fall_power (scalar) {
          values ("0.002323");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01084;
      rise_capacitance : 0.01086;
      rise_capacitance_range (0.01027, 0.01174);
      fall_capacitance : 0.01081;
      fall_capacitance_range (0.0102, 0.01167);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001932");
        }
        fall_power (scalar) {
          values ("0.0134");
        }
      }
    }
  }
}
