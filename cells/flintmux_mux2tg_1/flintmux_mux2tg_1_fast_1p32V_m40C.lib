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
            "0.1075, 0.1181, 0.1465, 0.217, 0.3749, 0.6366", \
            "0.175, 0.191, 0.2276, 0.3003, 0.4579, 0.7197", \
            "0.3263, 0.3527, 0.4179, 0.5232, 0.6977, 0.9661", \
            "0.4621, 0.496, 0.5838, 0.7302, 0.9441, 1.235" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01283, 0.02173, 0.0588, 0.1609, 0.3913, 0.7756", \
            "0.01874, 0.02675, 0.0607, 0.1616, 0.3919, 0.7757", \
            "0.03268, 0.04297, 0.07282, 0.1659, 0.393, 0.7763", \
            "0.07025, 0.08712, 0.1308, 0.2157, 0.422, 0.7905", \
            "0.1081, 0.13, 0.1892, 0.292, 0.488, 0.8381" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06617, 0.07423, 0.09799, 0.1569, 0.2888, 0.509", \
            "0.109, 0.1188, 0.1441, 0.2038, 0.3363, 0.5555", \
            "0.1692, 0.1839, 0.2171, 0.2801, 0.4125, 0.6319", \
            "0.2778, 0.3027, 0.3628, 0.4586, 0.6118, 0.8403", \
            "0.2997, 0.3322, 0.4145, 0.5487, 0.7429, 0.998" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01166, 0.01903, 0.04805, 0.1286, 0.3116, 0.6169", \
            "0.01693, 0.02385, 0.05079, 0.1301, 0.3123, 0.6169", \
            "0.03067, 0.03915, 0.06349, 0.1358, 0.3149, 0.6183", \
            "0.06891, 0.08327, 0.1193, 0.1886, 0.3503, 0.638", \
            "0.1075, 0.1269, 0.1767, 0.262, 0.4206, 0.6957" \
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
            "0.1103, 0.1211, 0.1497, 0.2202, 0.3779, 0.6396", \
            "0.1808, 0.1974, 0.2355, 0.309, 0.4664, 0.7283", \
            "0.3462, 0.3739, 0.4429, 0.5547, 0.7335, 1.003", \
            "0.4925, 0.5283, 0.6213, 0.7776, 1.003, 1.299" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01287, 0.0218, 0.05885, 0.1609, 0.3913, 0.7756", \
            "0.01911, 0.02722, 0.06099, 0.1618, 0.3919, 0.7757", \
            "0.0341, 0.04482, 0.075, 0.1669, 0.3934, 0.7765", \
            "0.07462, 0.09248, 0.1389, 0.2254, 0.4276, 0.7929", \
            "0.1149, 0.1383, 0.2017, 0.3105, 0.5054, 0.8483" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06343, 0.07152, 0.09531, 0.1542, 0.286, 0.5058", \
            "0.1084, 0.1183, 0.1438, 0.2037, 0.3361, 0.5553", \
            "0.1735, 0.1886, 0.2231, 0.287, 0.4195, 0.639", \
            "0.2897, 0.3159, 0.3798, 0.4815, 0.6398, 0.8695", \
            "0.2949, 0.3291, 0.4162, 0.5592, 0.764, 1.025" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01164, 0.01906, 0.0481, 0.1286, 0.3116, 0.6169", \
            "0.01732, 0.02428, 0.05115, 0.1304, 0.3125, 0.6169", \
            "0.03209, 0.04092, 0.0656, 0.137, 0.3155, 0.6186", \
            "0.07333, 0.08862, 0.127, 0.1978, 0.3572, 0.641", \
            "0.1144, 0.1353, 0.1888, 0.2791, 0.4378, 0.7071" \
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
            "0.1122, 0.1206, 0.148, 0.219, 0.3817, 0.6435", \
            "0.1664, 0.1749, 0.2022, 0.2729, 0.4319, 0.6936", \
            "0.278, 0.2865, 0.3138, 0.3842, 0.5406, 0.8025", \
            "0.3441, 0.3526, 0.3799, 0.4504, 0.6092, 0.871" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01185, 0.02106, 0.05855, 0.1608, 0.3913, 0.7756", \
            "0.01174, 0.02109, 0.05858, 0.1609, 0.3915, 0.7757", \
            "0.01187, 0.02115, 0.05862, 0.1608, 0.3914, 0.7755", \
            "0.01233, 0.02144, 0.05869, 0.1609, 0.3916, 0.7757", \
            "0.0127, 0.02167, 0.05876, 0.161, 0.3915, 0.7757" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08351, 0.09132, 0.1148, 0.1738, 0.3068, 0.5289", \
            "0.1138, 0.1217, 0.1453, 0.2049, 0.3393, 0.5585", \
            "0.1664, 0.1743, 0.1978, 0.2571, 0.3892, 0.6084", \
            "0.2687, 0.2766, 0.3003, 0.3594, 0.4916, 0.7108", \
            "0.3072, 0.3152, 0.3388, 0.3979, 0.53, 0.749" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01083, 0.01837, 0.04769, 0.1286, 0.3116, 0.6167", \
            "0.01079, 0.01842, 0.04771, 0.1288, 0.3119, 0.6168", \
            "0.01089, 0.01847, 0.04776, 0.1287, 0.3119, 0.6167", \
            "0.01125, 0.01875, 0.04791, 0.1288, 0.3121, 0.6167", \
            "0.01154, 0.01896, 0.04795, 0.1286, 0.3119, 0.6168" \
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
            "0.1041, 0.1127, 0.14, 0.2107, 0.3701, 0.6319", \
            "0.1835, 0.1934, 0.2213, 0.2918, 0.4483, 0.71", \
            "0.3333, 0.348, 0.3816, 0.4526, 0.6106, 0.8719", \
            "0.3886, 0.4069, 0.4485, 0.5234, 0.6814, 0.9432" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01174, 0.02104, 0.05854, 0.1608, 0.3913, 0.7756", \
            "0.01274, 0.02173, 0.0588, 0.161, 0.3915, 0.7757", \
            "0.01715, 0.02512, 0.06, 0.1612, 0.3916, 0.7756", \
            "0.02934, 0.03862, 0.06799, 0.1634, 0.3924, 0.776", \
            "0.03989, 0.05127, 0.08105, 0.1693, 0.394, 0.7766" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06302, 0.07086, 0.0943, 0.1532, 0.2855, 0.5073", \
            "0.1025, 0.1106, 0.1343, 0.1932, 0.3274, 0.5466", \
            "0.1819, 0.1911, 0.2161, 0.2753, 0.4064, 0.6256", \
            "0.3519, 0.3653, 0.3957, 0.4567, 0.5889, 0.8081", \
            "0.4465, 0.4632, 0.5008, 0.5664, 0.6995, 0.9189" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01081, 0.01834, 0.04767, 0.1285, 0.3116, 0.6169", \
            "0.01168, 0.0191, 0.04803, 0.1287, 0.312, 0.6167", \
            "0.01578, 0.02264, 0.05008, 0.1293, 0.3121, 0.6169", \
            "0.02729, 0.03499, 0.0588, 0.133, 0.3137, 0.6175", \
            "0.03754, 0.04686, 0.07122, 0.1399, 0.3162, 0.6188" \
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
            "0.1122, 0.1206, 0.148, 0.219, 0.3817, 0.6435", \
            "0.1835, 0.1934, 0.2213, 0.2918, 0.4483, 0.71", \
            "0.3333, 0.348, 0.3816, 0.4526, 0.6106, 0.8719", \
            "0.3886, 0.4069, 0.4485, 0.5234, 0.6814, 0.9432" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01185, 0.02106, 0.05855, 0.1608, 0.3913, 0.7756", \
            "0.01274, 0.02173, 0.0588, 0.161, 0.3915, 0.7757", \
            "0.01715, 0.02512, 0.06, 0.1612, 0.3916, 0.7756", \
            "0.02934, 0.03862, 0.06799, 0.1634, 0.3924, 0.776", \
            "0.03989, 0.05127, 0.08105, 0.1693, 0.394, 0.7766" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08351, 0.09132, 0.1148, 0.1738, 0.3068, 0.5289", \
            "0.1138, 0.1217, 0.1453, 0.2049, 0.3393, 0.5585", \
            "0.1819, 0.1911, 0.2161, 0.2753, 0.4064, 0.6256", \
            "0.3519, 0.3653, 0.3957, 0.4567, 0.5889, 0.8081", \
            "0.4465, 0.4632, 0.5008, 0.5664, 0.6995, 0.9189" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01083, 0.01837, 0.04769, 0.1286, 0.3116, 0.6169", \
            "0.01168, 0.0191, 0.04803, 0.1288, 0.312, 0.6168", \
            "0.01578, 0.02264, 0.05008, 0.1293, 0.3121, 0.6169", \
            "0.02729, 0.03499, 0.0588, 0.133, 0.3137, 0.6175", \
            "0.03754, 0.04686, 0.07122, 0.1399, 0.3162, 0.6188" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.000232, -0.0000376, 0.0002928, 0.0004915, 0.000494, 0.0006686", \
            "0.0006001, 0.0006506, 0.0008737, 0.001159, 0.001104, 0.001151", \
            "0.006589, 0.006371, 0.006354, 0.006557, 0.006804, 0.006905", \
            "0.03651, 0.03554, 0.03449, 0.0339, 0.03387, 0.03397", \
            "0.07784, 0.07655, 0.07445, 0.07265, 0.0719, 0.07176" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01812, 0.01837, 0.01871, 0.01886, 0.01894, 0.0187", \
            "0.0189, 0.01899, 0.01928, 0.01955, 0.01951, 0.01955", \
            "0.02478, 0.02457, 0.02463, 0.02489, 0.02511, 0.02522", \
            "0.05493, 0.05399, 0.05261, 0.05241, 0.05248, 0.05261", \
            "0.09661, 0.09539, 0.09272, 0.09134, 0.09053, 0.09023" \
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
            "0.00386, 0.003908, 0.004137, 0.004418, 0.00437, 0.004417", \
            "0.01033, 0.01008, 0.01006, 0.01027, 0.01051, 0.01061", \
            "0.04252, 0.04153, 0.04027, 0.03969, 0.03959, 0.03957", \
            "0.08689, 0.08559, 0.08313, 0.08128, 0.08011, 0.07979" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01473, 0.01499, 0.01533, 0.01547, 0.01562, 0.01515", \
            "0.01558, 0.01567, 0.01595, 0.01623, 0.01623, 0.01626", \
            "0.02192, 0.02168, 0.02169, 0.02195, 0.02221, 0.02231", \
            "0.05441, 0.05341, 0.05197, 0.05131, 0.0513, 0.05166", \
            "0.09857, 0.09743, 0.09513, 0.09285, 0.09232, 0.092" \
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
            "0.002699, 0.002934, 0.00326, 0.003414, 0.00344, 0.003453", \
            "0.00242, 0.002664, 0.002995, 0.003413, 0.003226, 0.003262", \
            "0.003977, 0.004203, 0.004538, 0.004881, 0.006407, 0.006426", \
            "0.01269, 0.01288, 0.01321, 0.01364, 0.01277, 0.0129", \
            "0.02486, 0.02503, 0.02534, 0.02529, 0.0266, 0.02664" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02792, 0.0282, 0.02852, 0.02868, 0.02866, 0.02922", \
            "0.02778, 0.02807, 0.02842, 0.02874, 0.02901, 0.02903", \
            "0.02943, 0.02971, 0.03005, 0.03017, 0.03047, 0.03051", \
            "0.03849, 0.03874, 0.03906, 0.03932, 0.03811, 0.03813", \
            "0.05105, 0.05128, 0.05165, 0.05182, 0.05207, 0.052" \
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
            "0.01379, 0.01404, 0.01436, 0.01449, 0.0144, 0.01451", \
            "0.01372, 0.01391, 0.01423, 0.01461, 0.0152, 0.01523", \
            "0.01848, 0.01855, 0.01877, 0.01905, 0.01934, 0.01939", \
            "0.04555, 0.0454, 0.04537, 0.04562, 0.04578, 0.04581", \
            "0.08288, 0.0825, 0.08214, 0.0823, 0.08247, 0.08258" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01253, 0.01283, 0.01315, 0.0133, 0.01339, 0.01298", \
            "0.01243, 0.01266, 0.01301, 0.01324, 0.01466, 0.01467", \
            "0.01732, 0.01742, 0.01772, 0.01797, 0.01795, 0.01798", \
            "0.04395, 0.0438, 0.0439, 0.04413, 0.04429, 0.04436", \
            "0.08067, 0.08026, 0.08011, 0.08023, 0.08045, 0.08054" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.008242, 0.008485, 0.00881, 0.008954, 0.008922, 0.008979", \
            "0.008072, 0.008288, 0.008614, 0.009011, 0.009211, 0.009248", \
            "0.01123, 0.01138, 0.01166, 0.01197, 0.01287, 0.01291", \
            "0.02912, 0.02914, 0.02929, 0.02963, 0.02927, 0.02935", \
            "0.05387, 0.05377, 0.05374, 0.05379, 0.05453, 0.05461" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02023, 0.02052, 0.02083, 0.02099, 0.02103, 0.0211", \
            "0.0201, 0.02037, 0.02071, 0.02099, 0.02183, 0.02185", \
            "0.02338, 0.02357, 0.02388, 0.02407, 0.02421, 0.02424", \
            "0.04122, 0.04127, 0.04148, 0.04173, 0.0412, 0.04125", \
            "0.06586, 0.06577, 0.06588, 0.06602, 0.06626, 0.06627" \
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
