/* flintmux_mux2tg_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_1_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_mux2tg_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_mux2tg_1_fast_1p32V_m40C;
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
  cell (flintmux_mux2tg_1) {
    area : 18.144;
    cell_footprint : "mux2tg";
    cell_leakage_power : 236.7;
    leakage_power () {
      value : 394.3;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 256;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 391.6;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 132.1;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 167.6;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 255.7;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 164.8;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 131.8;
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
            "0.06436, 0.07297, 0.1004, 0.1705, 0.3278, 0.5902", \
            "0.09093, 0.1001, 0.1277, 0.1983, 0.3566, 0.6184", \
            "0.1362, 0.148, 0.1772, 0.2476, 0.4053, 0.6672", \
            "0.2164, 0.2344, 0.275, 0.3492, 0.5076, 0.7696", \
            "0.2756, 0.2976, 0.3492, 0.433, 0.596, 0.861" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01283, 0.02173, 0.0588, 0.1609, 0.3913, 0.7756", \
            "0.01499, 0.02334, 0.05938, 0.1613, 0.3916, 0.7757", \
            "0.02232, 0.03021, 0.06204, 0.162, 0.3922, 0.7759", \
            "0.0399, 0.05098, 0.08001, 0.1692, 0.3948, 0.7772", \
            "0.055, 0.06863, 0.1022, 0.1845, 0.4049, 0.7838" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06617, 0.07424, 0.09799, 0.1569, 0.2888, 0.509", \
            "0.08994, 0.09849, 0.1228, 0.1823, 0.3154, 0.5346", \
            "0.1305, 0.1412, 0.1675, 0.2272, 0.3598, 0.5791", \
            "0.195, 0.2113, 0.2478, 0.3124, 0.4459, 0.6654", \
            "0.2331, 0.2533, 0.2999, 0.3744, 0.5134, 0.7366" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01166, 0.01903, 0.04805, 0.1286, 0.3116, 0.6169", \
            "0.0134, 0.02056, 0.04895, 0.1291, 0.3119, 0.6168", \
            "0.02004, 0.02679, 0.05231, 0.1303, 0.3129, 0.6173", \
            "0.03728, 0.04626, 0.06988, 0.1392, 0.3168, 0.6194", \
            "0.05255, 0.06367, 0.09093, 0.156, 0.3287, 0.6277" \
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
            "0.06723, 0.07585, 0.1033, 0.1735, 0.3308, 0.5927", \
            "0.09285, 0.102, 0.1296, 0.2003, 0.3589, 0.6206", \
            "0.1379, 0.1497, 0.1789, 0.2494, 0.4071, 0.669", \
            "0.2177, 0.2357, 0.2764, 0.3506, 0.5091, 0.7711", \
            "0.2767, 0.2988, 0.3504, 0.4343, 0.5973, 0.8623" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01287, 0.0218, 0.05885, 0.1609, 0.3913, 0.7756", \
            "0.01498, 0.02334, 0.05942, 0.1613, 0.3916, 0.7757", \
            "0.02228, 0.03019, 0.06213, 0.1621, 0.3923, 0.776", \
            "0.03996, 0.05106, 0.08007, 0.1692, 0.395, 0.7774", \
            "0.05503, 0.06869, 0.1023, 0.1846, 0.405, 0.784" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06343, 0.07152, 0.09531, 0.1542, 0.286, 0.5058", \
            "0.08882, 0.09743, 0.1218, 0.1813, 0.3144, 0.5336", \
            "0.13, 0.1408, 0.1671, 0.2269, 0.3596, 0.579", \
            "0.1951, 0.2115, 0.248, 0.3127, 0.4463, 0.6659", \
            "0.2334, 0.2537, 0.3002, 0.3749, 0.5138, 0.7372" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01164, 0.01906, 0.0481, 0.1286, 0.3116, 0.6169", \
            "0.01352, 0.02071, 0.04907, 0.1292, 0.312, 0.6168", \
            "0.02014, 0.02693, 0.05239, 0.1305, 0.313, 0.6174", \
            "0.03731, 0.0463, 0.06996, 0.1394, 0.317, 0.6195", \
            "0.05255, 0.0637, 0.09098, 0.1561, 0.3282, 0.6279" \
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
            "0.08092, 0.08928, 0.1165, 0.1868, 0.3451, 0.6103", \
            "0.11, 0.1184, 0.1458, 0.2169, 0.3772, 0.6391", \
            "0.152, 0.1604, 0.1878, 0.2587, 0.4187, 0.6806", \
            "0.2279, 0.2364, 0.2638, 0.3345, 0.4926, 0.7544", \
            "0.2826, 0.2912, 0.3186, 0.3893, 0.5476, 0.8095" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01185, 0.02106, 0.05855, 0.1608, 0.3913, 0.7756", \
            "0.01175, 0.02108, 0.05856, 0.161, 0.3915, 0.7756", \
            "0.01185, 0.02115, 0.05862, 0.1609, 0.3914, 0.7755", \
            "0.01241, 0.0215, 0.05872, 0.161, 0.3916, 0.7757", \
            "0.01312, 0.02196, 0.05885, 0.161, 0.3916, 0.7757" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08351, 0.09132, 0.1148, 0.1738, 0.3068, 0.5289", \
            "0.1127, 0.1205, 0.1441, 0.2039, 0.3417, 0.5609", \
            "0.1542, 0.1621, 0.1857, 0.2453, 0.3788, 0.598", \
            "0.225, 0.233, 0.2567, 0.3161, 0.4495, 0.6685", \
            "0.2732, 0.2813, 0.3052, 0.3645, 0.4983, 0.7161" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01083, 0.01837, 0.04769, 0.1286, 0.3116, 0.6167", \
            "0.01079, 0.01841, 0.04778, 0.1288, 0.312, 0.6169", \
            "0.01088, 0.01846, 0.04781, 0.1286, 0.312, 0.6169", \
            "0.01138, 0.01885, 0.0479, 0.1287, 0.3119, 0.6167", \
            "0.01205, 0.01938, 0.04814, 0.1289, 0.3118, 0.6169" \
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
            "0.06563, 0.074, 0.1012, 0.1714, 0.3293, 0.5948", \
            "0.09164, 0.1001, 0.1275, 0.1981, 0.3594, 0.6212", \
            "0.1295, 0.1383, 0.1658, 0.2364, 0.3941, 0.656", \
            "0.1962, 0.2064, 0.2345, 0.3051, 0.4629, 0.7248", \
            "0.2422, 0.254, 0.2833, 0.354, 0.5118, 0.7738" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01174, 0.02104, 0.05854, 0.1608, 0.3913, 0.7756", \
            "0.01214, 0.02135, 0.05869, 0.1609, 0.3914, 0.7756", \
            "0.01354, 0.02229, 0.05899, 0.1609, 0.3917, 0.7757", \
            "0.01781, 0.02574, 0.06028, 0.1613, 0.3917, 0.7756", \
            "0.02182, 0.02989, 0.0621, 0.1619, 0.3919, 0.7758" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06303, 0.07086, 0.09431, 0.1532, 0.2855, 0.5073", \
            "0.08797, 0.09588, 0.1195, 0.1789, 0.3133, 0.5324", \
            "0.1257, 0.1339, 0.1579, 0.2172, 0.35, 0.5692", \
            "0.1954, 0.2048, 0.2299, 0.2896, 0.422, 0.6411", \
            "0.2462, 0.257, 0.2834, 0.3435, 0.4758, 0.6949" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01081, 0.01834, 0.04767, 0.1285, 0.3116, 0.6169", \
            "0.01109, 0.01865, 0.04784, 0.1288, 0.312, 0.6167", \
            "0.01227, 0.01961, 0.04833, 0.1288, 0.3117, 0.6168", \
            "0.01615, 0.02303, 0.05032, 0.1296, 0.3122, 0.6169", \
            "0.01995, 0.02681, 0.0525, 0.1304, 0.3125, 0.6169" \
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
            "0.08092, 0.08928, 0.1165, 0.1868, 0.3451, 0.6103", \
            "0.11, 0.1184, 0.1458, 0.2169, 0.3772, 0.6391", \
            "0.152, 0.1604, 0.1878, 0.2587, 0.4187, 0.6806", \
            "0.2279, 0.2364, 0.2638, 0.3345, 0.4926, 0.7544", \
            "0.2826, 0.2912, 0.3186, 0.3893, 0.5476, 0.8095" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01185, 0.02106, 0.05855, 0.1608, 0.3913, 0.7756", \
            "0.01214, 0.02135, 0.05869, 0.161, 0.3915, 0.7756", \
            "0.01354, 0.02229, 0.05899, 0.1609, 0.3917, 0.7757", \
            "0.01781, 0.02574, 0.06028, 0.1613, 0.3917, 0.7757", \
            "0.02182, 0.02989, 0.0621, 0.1619, 0.3919, 0.7758" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08351, 0.09132, 0.1148, 0.1738, 0.3068, 0.5289", \
            "0.1127, 0.1205, 0.1441, 0.2039, 0.3417, 0.5609", \
            "0.1542, 0.1621, 0.1857, 0.2453, 0.3788, 0.598", \
            "0.225, 0.233, 0.2567, 0.3161, 0.4495, 0.6685", \
            "0.2732, 0.2813, 0.3052, 0.3645, 0.4983, 0.7161" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01083, 0.01837, 0.04769, 0.1286, 0.3116, 0.6169", \
            "0.01109, 0.01865, 0.04784, 0.1288, 0.312, 0.6169", \
            "0.01227, 0.01961, 0.04833, 0.1288, 0.312, 0.6169", \
            "0.01615, 0.02303, 0.05032, 0.1296, 0.3122, 0.6169", \
            "0.01995, 0.02681, 0.0525, 0.1304, 0.3125, 0.6169" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.000232, -0.00003763, 0.0002928, 0.0004915, 0.0004946, 0.0006686", \
            "0.00007845, 0.0001893, 0.0004624, 0.0008083, 0.001375, 0.001413", \
            "0.002577, 0.002537, 0.002653, 0.002888, 0.002872, 0.002935", \
            "0.01405, 0.01362, 0.01333, 0.01332, 0.01348, 0.01355", \
            "0.0297, 0.029, 0.02823, 0.02794, 0.02791, 0.02789" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01812, 0.01837, 0.01871, 0.01886, 0.01894, 0.0187", \
            "0.01844, 0.01861, 0.01894, 0.01923, 0.01955, 0.01959", \
            "0.02088, 0.02088, 0.02108, 0.02133, 0.02137, 0.02144", \
            "0.03253, 0.0321, 0.03186, 0.03194, 0.03214, 0.03226", \
            "0.04844, 0.04752, 0.04688, 0.0466, 0.04665, 0.04687" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.002927, 0.003124, 0.00346, 0.003659, 0.003634, 0.00381", \
            "0.003312, 0.003424, 0.003698, 0.004046, 0.004535, 0.004567", \
            "0.005858, 0.005816, 0.005941, 0.006167, 0.006146, 0.006211", \
            "0.01738, 0.01695, 0.01663, 0.01662, 0.01679, 0.01687", \
            "0.03306, 0.03229, 0.03153, 0.03122, 0.03119, 0.03121" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01473, 0.01499, 0.01533, 0.01547, 0.01562, 0.01515", \
            "0.01508, 0.01525, 0.01559, 0.01588, 0.01626, 0.01629", \
            "0.01755, 0.01756, 0.01774, 0.01802, 0.01805, 0.01812", \
            "0.0292, 0.02879, 0.02859, 0.02867, 0.02887, 0.02899", \
            "0.04509, 0.04432, 0.04365, 0.0434, 0.04345, 0.04362" \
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
            "0.002699, 0.002934, 0.00326, 0.003414, 0.003438, 0.003453", \
            "0.002428, 0.002669, 0.003, 0.003395, 0.002097, 0.002125", \
            "0.00373, 0.00396, 0.004294, 0.004239, 0.003843, 0.003848", \
            "0.01153, 0.01175, 0.01205, 0.01225, 0.01175, 0.01178", \
            "0.02306, 0.02321, 0.02354, 0.02363, 0.02318, 0.02309" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02792, 0.0282, 0.02852, 0.02868, 0.02866, 0.02922", \
            "0.02782, 0.0281, 0.02842, 0.02857, 0.02826, 0.02823", \
            "0.02931, 0.02959, 0.02991, 0.03014, 0.02901, 0.02903", \
            "0.03738, 0.03753, 0.03793, 0.03802, 0.03723, 0.03728", \
            "0.04904, 0.04926, 0.04953, 0.04978, 0.05035, 0.04947" \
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
            "0.01379, 0.01403, 0.01436, 0.01449, 0.0144, 0.01451", \
            "0.01362, 0.01384, 0.01417, 0.01439, 0.0153, 0.01533", \
            "0.01538, 0.01554, 0.01584, 0.0161, 0.01562, 0.01573", \
            "0.02464, 0.02471, 0.0249, 0.02517, 0.02517, 0.0252", \
            "0.03773, 0.03775, 0.03796, 0.03819, 0.03863, 0.03863" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01253, 0.01283, 0.01315, 0.0133, 0.01339, 0.01298", \
            "0.01223, 0.0125, 0.01284, 0.013, 0.01494, 0.01496", \
            "0.01385, 0.01406, 0.0144, 0.01471, 0.01579, 0.01581", \
            "0.0229, 0.02299, 0.02329, 0.02354, 0.02403, 0.02407", \
            "0.03586, 0.03588, 0.03609, 0.03637, 0.03639, 0.03641" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.008242, 0.008484, 0.00881, 0.008954, 0.008921, 0.008983", \
            "0.008024, 0.008255, 0.008585, 0.008892, 0.008697, 0.008729", \
            "0.009555, 0.009751, 0.01007, 0.01017, 0.009732, 0.009792", \
            "0.01809, 0.01823, 0.01848, 0.01871, 0.01846, 0.01849", \
            "0.03039, 0.03048, 0.03075, 0.03091, 0.03091, 0.03086" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02023, 0.02051, 0.02083, 0.02099, 0.02103, 0.0211", \
            "0.02002, 0.0203, 0.02063, 0.02078, 0.0216, 0.0216", \
            "0.02158, 0.02182, 0.02216, 0.02242, 0.0224, 0.02242", \
            "0.03014, 0.03026, 0.03061, 0.03078, 0.03063, 0.03068", \
            "0.04245, 0.04257, 0.04281, 0.04308, 0.04337, 0.04294" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006191;
      rise_capacitance : 0.006186;
      rise_capacitance_range (0.002163, 0.01021);
      fall_capacitance : 0.006196;
      fall_capacitance_range (0.002162, 0.01023);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0007312");
        }
        fall_power (scalar) {
          values ("0.0007301");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006438;
      rise_capacitance : 0.006431;
      rise_capacitance_range (0.002273, 0.01059);
      fall_capacitance : 0.006444;
      fall_capacitance_range (0.002273, 0.01062);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002089");
        }
        fall_power (scalar) {
          values ("0.002088");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006848;
      rise_capacitance : 0.006839;
      rise_capacitance_range (0.005628, 0.008033);
      fall_capacitance : 0.006857;
      fall_capacitance_range (0.005643, 0.00806);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001598");
        }
        fall_power (scalar) {
          values ("0.01186");
        }
      }
    }
  }
}
