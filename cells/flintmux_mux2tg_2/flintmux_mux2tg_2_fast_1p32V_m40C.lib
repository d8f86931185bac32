/* flintmux_mux2tg_2_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_2_fast_1p32V_m40C) {
  comment : "flintmux fast_1p32V_m40C: post-layout, own ngspice characterization";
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (flintmux_mux2tg_2_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_mux2tg_2_fast_1p32V_m40C;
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
    cell_leakage_power : 351.7;
    leakage_power () {
      value : 548.7;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 410.3;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 545.9;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 207.7;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 243.1;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 410;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 240.4;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 207.4;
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
            "0.07238, 0.08217, 0.1103, 0.1806, 0.3378, 0.6007", \
            "0.1204, 0.1325, 0.1622, 0.2326, 0.39, 0.6518", \
            "0.1971, 0.2143, 0.2527, 0.3253, 0.482, 0.7436", \
            "0.3688, 0.3949, 0.4602, 0.5652, 0.7367, 1.003", \
            "0.5262, 0.5585, 0.6444, 0.7891, 1, 1.287" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01427, 0.02306, 0.0591, 0.1608, 0.3912, 0.7755", \
            "0.02082, 0.02927, 0.06199, 0.1617, 0.3918, 0.7756", \
            "0.03624, 0.04685, 0.07614, 0.1666, 0.3933, 0.7763", \
            "0.07943, 0.09493, 0.1375, 0.2193, 0.4215, 0.7896", \
            "0.1236, 0.1427, 0.1989, 0.2988, 0.4894, 0.8365" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.07548, 0.0849, 0.1101, 0.1694, 0.3013, 0.5224", \
            "0.1237, 0.1349, 0.162, 0.222, 0.3543, 0.5733", \
            "0.1939, 0.2097, 0.2448, 0.3083, 0.4403, 0.6594", \
            "0.3292, 0.3539, 0.4141, 0.5094, 0.6602, 0.8861", \
            "0.3966, 0.4278, 0.5085, 0.6412, 0.8321, 1.083" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01368, 0.02124, 0.04969, 0.1295, 0.3123, 0.6175", \
            "0.01962, 0.02696, 0.05331, 0.1312, 0.3133, 0.6177", \
            "0.03519, 0.04386, 0.06796, 0.1379, 0.3158, 0.619", \
            "0.0791, 0.09223, 0.1271, 0.1934, 0.3511, 0.6378", \
            "0.1239, 0.1409, 0.1879, 0.2699, 0.4233, 0.6949" \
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
            "0.07544, 0.08525, 0.1134, 0.1837, 0.341, 0.6046", \
            "0.1234, 0.1357, 0.1656, 0.2362, 0.3933, 0.6551", \
            "0.2038, 0.2215, 0.2616, 0.3351, 0.4917, 0.7533", \
            "0.3933, 0.4208, 0.4903, 0.603, 0.7799, 1.048", \
            "0.5678, 0.6022, 0.6941, 0.8506, 1.076, 1.37" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01439, 0.02315, 0.05915, 0.1607, 0.3912, 0.7755", \
            "0.02127, 0.02984, 0.06239, 0.1619, 0.3919, 0.7756", \
            "0.03787, 0.04889, 0.07881, 0.168, 0.3937, 0.7765", \
            "0.08482, 0.1014, 0.147, 0.2315, 0.429, 0.7927", \
            "0.1321, 0.153, 0.2139, 0.3214, 0.512, 0.8503" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.07272, 0.08217, 0.1074, 0.1667, 0.2985, 0.5191", \
            "0.1232, 0.1345, 0.1619, 0.222, 0.3542, 0.5733", \
            "0.1989, 0.2152, 0.2516, 0.3162, 0.4483, 0.6675", \
            "0.3486, 0.3747, 0.439, 0.5414, 0.6978, 0.9262", \
            "0.4013, 0.4345, 0.5211, 0.6647, 0.8696, 1.129" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01369, 0.02128, 0.04973, 0.1295, 0.3123, 0.6175", \
            "0.02003, 0.02741, 0.05372, 0.1315, 0.3135, 0.6177", \
            "0.0368, 0.04581, 0.07028, 0.1396, 0.3165, 0.6194", \
            "0.08455, 0.09872, 0.1361, 0.2049, 0.3598, 0.6419", \
            "0.1326, 0.1513, 0.2025, 0.2909, 0.4452, 0.7104" \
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
            "0.08809, 0.09756, 0.1255, 0.1959, 0.3542, 0.6179", \
            "0.1195, 0.129, 0.157, 0.2281, 0.3888, 0.6508", \
            "0.174, 0.1835, 0.2115, 0.2822, 0.4424, 0.7044", \
            "0.2866, 0.2961, 0.3241, 0.3947, 0.552, 0.8138", \
            "0.3538, 0.3634, 0.3914, 0.462, 0.6193, 0.8813" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01317, 0.02216, 0.05876, 0.1607, 0.3912, 0.7755", \
            "0.01309, 0.02221, 0.05884, 0.1608, 0.3915, 0.7755", \
            "0.01319, 0.02223, 0.05884, 0.1607, 0.3915, 0.7756", \
            "0.0136, 0.02257, 0.05888, 0.1609, 0.3915, 0.7755", \
            "0.01396, 0.02282, 0.05904, 0.1609, 0.3916, 0.7756" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.09197, 0.1012, 0.1261, 0.1856, 0.3183, 0.5399", \
            "0.1224, 0.1316, 0.1566, 0.2167, 0.3509, 0.57", \
            "0.1752, 0.1844, 0.2094, 0.269, 0.401, 0.6202", \
            "0.2785, 0.2877, 0.3127, 0.3722, 0.5047, 0.7239", \
            "0.3182, 0.3275, 0.3525, 0.412, 0.5437, 0.7628" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01285, 0.02055, 0.0493, 0.1294, 0.3123, 0.6176", \
            "0.01279, 0.02056, 0.04941, 0.1295, 0.3128, 0.6176", \
            "0.01287, 0.02064, 0.0494, 0.1295, 0.3128, 0.6176", \
            "0.01311, 0.02085, 0.04944, 0.1296, 0.3125, 0.6175", \
            "0.01335, 0.02103, 0.04957, 0.1297, 0.3129, 0.6177" \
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
            "0.07262, 0.08208, 0.11, 0.1804, 0.3384, 0.6044", \
            "0.1117, 0.1214, 0.1494, 0.2198, 0.378, 0.6399", \
            "0.1944, 0.2055, 0.2343, 0.3047, 0.4609, 0.7227", \
            "0.3537, 0.3696, 0.4049, 0.4758, 0.6331, 0.8946", \
            "0.4157, 0.435, 0.4783, 0.5533, 0.7104, 0.9718" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01313, 0.02214, 0.05877, 0.1607, 0.3911, 0.7755", \
            "0.01403, 0.02284, 0.05906, 0.1609, 0.3915, 0.7756", \
            "0.01859, 0.02674, 0.06051, 0.1612, 0.3914, 0.7755", \
            "0.0323, 0.042, 0.07061, 0.164, 0.3923, 0.7757", \
            "0.04457, 0.05603, 0.08551, 0.1706, 0.3938, 0.7765" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0713, 0.08052, 0.1054, 0.1647, 0.2971, 0.5192", \
            "0.1113, 0.1206, 0.1457, 0.2052, 0.3387, 0.5579", \
            "0.1946, 0.2052, 0.2314, 0.2909, 0.4217, 0.6409", \
            "0.3746, 0.3893, 0.4216, 0.4832, 0.6152, 0.834", \
            "0.4766, 0.4942, 0.5337, 0.6, 0.7323, 0.9513" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01282, 0.02053, 0.0493, 0.1294, 0.3123, 0.6175", \
            "0.01346, 0.02111, 0.04955, 0.1296, 0.3126, 0.6175", \
            "0.01777, 0.0249, 0.05168, 0.1302, 0.3126, 0.6175", \
            "0.03125, 0.03926, 0.06261, 0.1348, 0.3145, 0.6181", \
            "0.04329, 0.0526, 0.07678, 0.1428, 0.3172, 0.6195" \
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
            "0.08809, 0.09756, 0.1255, 0.1959, 0.3542, 0.6179", \
            "0.1195, 0.129, 0.157, 0.2281, 0.3888, 0.6508", \
            "0.1944, 0.2055, 0.2343, 0.3047, 0.4609, 0.7227", \
            "0.3537, 0.3696, 0.4049, 0.4758, 0.6331, 0.8946", \
            "0.4157, 0.435, 0.4783, 0.5533, 0.7104, 0.9718" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01317, 0.02216, 0.05877, 0.1607, 0.3912, 0.7755", \
            "0.01403, 0.02284, 0.05906, 0.1609, 0.3915, 0.7756", \
            "0.01859, 0.02674, 0.06051, 0.1612, 0.3915, 0.7756", \
            "0.0323, 0.042, 0.07061, 0.164, 0.3923, 0.7757", \
            "0.04457, 0.05603, 0.08551, 0.1706, 0.3938, 0.7765" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.09197, 0.1012, 0.1261, 0.1856, 0.3183, 0.5399", \
            "0.1224, 0.1316, 0.1566, 0.2167, 0.3509, 0.57", \
            "0.1946, 0.2052, 0.2314, 0.2909, 0.4217, 0.6409", \
            "0.3746, 0.3893, 0.4216, 0.4832, 0.6152, 0.834", \
            "0.4766, 0.4942, 0.5337, 0.6, 0.7323, 0.9513" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01285, 0.02055, 0.0493, 0.1294, 0.3123, 0.6176", \
            "0.01346, 0.02111, 0.04955, 0.1296, 0.3128, 0.6176", \
            "0.01777, 0.0249, 0.05168, 0.1302, 0.3128, 0.6176", \
            "0.03125, 0.03926, 0.06261, 0.1348, 0.3145, 0.6181", \
            "0.04329, 0.0526, 0.07678, 0.1428, 0.3172, 0.6195" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.005116, 0.005419, 0.006068, 0.006493, 0.00678, 0.00667", \
            "0.005919, 0.005837, 0.006159, 0.006658, 0.006944, 0.007035", \
            "0.01227, 0.01136, 0.01098, 0.01118, 0.01151, 0.01168", \
            "0.04556, 0.04293, 0.03979, 0.03825, 0.03804, 0.03787", \
            "0.0917, 0.08869, 0.08276, 0.07855, 0.07654, 0.07585" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02347, 0.02389, 0.0246, 0.02498, 0.02521, 0.02561", \
            "0.02426, 0.02424, 0.0247, 0.02522, 0.02558, 0.02568", \
            "0.03058, 0.02959, 0.02926, 0.02957, 0.02998, 0.03016", \
            "0.06396, 0.06133, 0.05774, 0.05656, 0.05598, 0.05651", \
            "0.1103, 0.1066, 0.1008, 0.09686, 0.09492, 0.09419" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.008382, 0.008687, 0.009351, 0.00978, 0.01005, 0.01174", \
            "0.009258, 0.009183, 0.009481, 0.009982, 0.01024, 0.01033", \
            "0.01618, 0.0152, 0.01476, 0.01494, 0.01529, 0.01547", \
            "0.05289, 0.05019, 0.04656, 0.04481, 0.04426, 0.04411", \
            "0.1033, 0.1001, 0.09393, 0.08922, 0.08648, 0.08543" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02005, 0.02048, 0.02121, 0.02158, 0.02184, 0.02201", \
            "0.02088, 0.0208, 0.02131, 0.02182, 0.02221, 0.02232", \
            "0.02773, 0.02666, 0.02627, 0.02659, 0.02697, 0.02716", \
            "0.0641, 0.06152, 0.05786, 0.05605, 0.05569, 0.05599", \
            "0.1147, 0.1117, 0.1055, 0.1002, 0.09819, 0.09727" \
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
            "0.008091, 0.008491, 0.00917, 0.009561, 0.009576, 0.009728", \
            "0.007798, 0.008209, 0.008881, 0.00938, 0.009134, 0.009223", \
            "0.009326, 0.00971, 0.01036, 0.01089, 0.01233, 0.01237", \
            "0.01801, 0.01833, 0.01895, 0.01953, 0.01811, 0.01826", \
            "0.03015, 0.03043, 0.03103, 0.03132, 0.03215, 0.03246" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03328, 0.03379, 0.03449, 0.03485, 0.03492, 0.03572", \
            "0.03313, 0.03364, 0.03435, 0.0347, 0.03462, 0.03467", \
            "0.03476, 0.03525, 0.03597, 0.03639, 0.03604, 0.0361", \
            "0.04372, 0.04415, 0.04488, 0.04535, 0.0443, 0.04432", \
            "0.05631, 0.0567, 0.05741, 0.05787, 0.05755, 0.05755" \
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
            "0.01935, 0.01977, 0.02045, 0.02078, 0.02085, 0.02112", \
            "0.01923, 0.01953, 0.02017, 0.02057, 0.02113, 0.02121", \
            "0.02396, 0.02397, 0.02434, 0.02486, 0.0258, 0.02587", \
            "0.05133, 0.05064, 0.05033, 0.05052, 0.05098, 0.05115", \
            "0.08949, 0.08813, 0.08709, 0.08704, 0.08721, 0.08748" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01782, 0.01835, 0.01907, 0.01943, 0.01967, 0.02001", \
            "0.01764, 0.01804, 0.01876, 0.01929, 0.01991, 0.01998", \
            "0.02252, 0.02258, 0.0231, 0.02359, 0.02407, 0.02415", \
            "0.04953, 0.04876, 0.04863, 0.04899, 0.04929, 0.04943", \
            "0.08704, 0.08558, 0.08473, 0.08475, 0.08504, 0.0852" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01372, 0.01413, 0.01481, 0.01517, 0.01521, 0.01543", \
            "0.01352, 0.01387, 0.01453, 0.01497, 0.01513, 0.01522", \
            "0.01664, 0.01684, 0.01735, 0.01787, 0.01906, 0.01912", \
            "0.03467, 0.03449, 0.03464, 0.03502, 0.03454, 0.03471", \
            "0.05982, 0.05928, 0.05906, 0.05918, 0.05968, 0.05997" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02555, 0.02607, 0.02678, 0.02714, 0.02729, 0.02786", \
            "0.02539, 0.02584, 0.02655, 0.027, 0.02727, 0.02733", \
            "0.02864, 0.02891, 0.02953, 0.02999, 0.03006, 0.03013", \
            "0.04662, 0.04646, 0.04676, 0.04717, 0.0468, 0.04688", \
            "0.07168, 0.07114, 0.07107, 0.07131, 0.0713, 0.07138" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006214;
      rise_capacitance : 0.006211;
      rise_capacitance_range (0.002187, 0.01023);
      fall_capacitance : 0.006217;
      fall_capacitance_range (0.002186, 0.01025);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006812");
        }
        fall_power (scalar) {
          values ("0.0006803");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006504;
      rise_capacitance : 0.006498;
      rise_capacitance_range (0.002297, 0.0107);
      fall_capacitance : 0.00651;
      fall_capacitance_range (0.002297, 0.01072);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002108");
        }
        fall_power (scalar) {
          values ("0.002107");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006848;
      rise_capacitance : 0.006838;
      rise_capacitance_range (0.005632, 0.008026);
      fall_capacitance : 0.006858;
      fall_capacitance_range (0.005652, 0.008059);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001598");
        }
        fall_power (scalar) {
          values ("0.012");
        }
      }
    }
  }
}
