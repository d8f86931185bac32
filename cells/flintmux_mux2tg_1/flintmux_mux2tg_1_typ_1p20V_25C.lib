/* flintmux_mux2tg_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_1_typ_1p20V_25C) {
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
  operating_conditions (flintmux_mux2tg_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_mux2tg_1_typ_1p20V_25C;
  lu_table_template (flintmux_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  power_lut_template (flintmux_power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  cell (flintmux_mux2tg_1) {
    area : 25.4016;
    cell_leakage_power : 212.9;
    leakage_power () {
      value : 183.2;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 195.8;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 256.7;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 219.6;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 228;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 268.4;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 180.3;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 170.9;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.001;
      max_capacitance : 0.15;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1275, 0.1489, 0.2079, 0.3461, 0.654", \
            "0.16, 0.1814, 0.2406, 0.3798, 0.6875", \
            "0.2423, 0.2646, 0.3244, 0.4639, 0.7718", \
            "0.4227, 0.4533, 0.5242, 0.6672, 0.9754", \
            "0.5584, 0.5972, 0.6836, 0.8341, 1.142" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03497, 0.05324, 0.1218, 0.3151, 0.7594", \
            "0.03508, 0.05342, 0.1225, 0.3156, 0.7595", \
            "0.0385, 0.05653, 0.1236, 0.3156, 0.7594", \
            "0.06097, 0.08016, 0.1411, 0.3219, 0.7611", \
            "0.08411, 0.1073, 0.1671, 0.3338, 0.764" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.145, 0.1673, 0.2222, 0.333, 0.5656", \
            "0.1774, 0.1997, 0.2547, 0.3664, 0.599", \
            "0.262, 0.285, 0.341, 0.4535, 0.6864", \
            "0.4367, 0.4668, 0.5347, 0.6557, 0.8914", \
            "0.5622, 0.5992, 0.6807, 0.8126, 1.052" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03862, 0.05414, 0.1039, 0.2346, 0.5418", \
            "0.03884, 0.05452, 0.1048, 0.2354, 0.542", \
            "0.04213, 0.05736, 0.1058, 0.2359, 0.5418", \
            "0.06397, 0.08069, 0.1277, 0.2495, 0.5474", \
            "0.08722, 0.1064, 0.1538, 0.2675, 0.5549" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1207, 0.1415, 0.1999, 0.3378, 0.6456", \
            "0.1542, 0.1751, 0.2337, 0.3726, 0.6803", \
            "0.2395, 0.2615, 0.321, 0.4603, 0.7682", \
            "0.4211, 0.4518, 0.5228, 0.6655, 0.9738", \
            "0.5567, 0.5956, 0.6822, 0.8326, 1.141" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03335, 0.05185, 0.1209, 0.3149, 0.759", \
            "0.03364, 0.05238, 0.1213, 0.3152, 0.7594", \
            "0.03785, 0.05577, 0.1227, 0.3155, 0.7594", \
            "0.06119, 0.08042, 0.1409, 0.3217, 0.7612", \
            "0.08455, 0.1075, 0.1672, 0.3335, 0.764" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1511, 0.1734, 0.2284, 0.339, 0.5716", \
            "0.1828, 0.2051, 0.2603, 0.3718, 0.6044", \
            "0.2653, 0.2883, 0.3442, 0.4566, 0.6895", \
            "0.4381, 0.4681, 0.5359, 0.6568, 0.8925", \
            "0.563, 0.5999, 0.6813, 0.813, 1.052" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03869, 0.05428, 0.1037, 0.2344, 0.5418", \
            "0.03887, 0.05456, 0.1042, 0.2353, 0.5418", \
            "0.04214, 0.05741, 0.106, 0.2355, 0.5419", \
            "0.06347, 0.08024, 0.1275, 0.2493, 0.5475", \
            "0.08642, 0.1056, 0.1533, 0.2672, 0.5549" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.09508, 0.1159, 0.1744, 0.3126, 0.6204", \
            "0.1242, 0.1446, 0.2029, 0.3414, 0.6489", \
            "0.1925, 0.215, 0.2761, 0.4162, 0.7239", \
            "0.3181, 0.3488, 0.4202, 0.5638, 0.8734", \
            "0.408, 0.4463, 0.5319, 0.6831, 0.9924" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03072, 0.05004, 0.1203, 0.3149, 0.759", \
            "0.03033, 0.05015, 0.1207, 0.315, 0.7594", \
            "0.03806, 0.0571, 0.1255, 0.316, 0.7594", \
            "0.06283, 0.08244, 0.1437, 0.3254, 0.7649", \
            "0.08664, 0.1092, 0.1698, 0.3384, 0.7686" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1198, 0.1416, 0.1959, 0.3067, 0.5383", \
            "0.1446, 0.1657, 0.2196, 0.3306, 0.5633", \
            "0.2144, 0.2374, 0.2948, 0.4077, 0.6406", \
            "0.3408, 0.3707, 0.4386, 0.5601, 0.7981", \
            "0.4336, 0.4698, 0.5507, 0.6831, 0.923" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03441, 0.05061, 0.102, 0.2342, 0.5418", \
            "0.03355, 0.05025, 0.1023, 0.2343, 0.5419", \
            "0.04075, 0.05749, 0.1078, 0.236, 0.5421", \
            "0.06451, 0.08205, 0.1305, 0.2538, 0.5551", \
            "0.08751, 0.1075, 0.1579, 0.2732, 0.5612" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.165, 0.1869, 0.246, 0.3843, 0.6929", \
            "0.1978, 0.2192, 0.2781, 0.417, 0.7246", \
            "0.2864, 0.308, 0.3674, 0.5068, 0.8146", \
            "0.4578, 0.4808, 0.5414, 0.6806, 0.9862", \
            "0.5765, 0.6019, 0.665, 0.8058, 1.113" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03565, 0.05398, 0.1221, 0.3152, 0.7592", \
            "0.03585, 0.05407, 0.1226, 0.3154, 0.7595", \
            "0.03607, 0.05456, 0.1228, 0.3156, 0.7593", \
            "0.04117, 0.05854, 0.1246, 0.3145, 0.7566", \
            "0.04841, 0.06538, 0.1293, 0.3172, 0.7574" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1691, 0.1913, 0.2461, 0.3574, 0.5903", \
            "0.2022, 0.2243, 0.2791, 0.39, 0.6228", \
            "0.2893, 0.3115, 0.3667, 0.4789, 0.7116", \
            "0.469, 0.4917, 0.5474, 0.6589, 0.8887", \
            "0.6, 0.6244, 0.6826, 0.7963, 1.029" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03873, 0.05449, 0.104, 0.2346, 0.5418", \
            "0.03889, 0.05478, 0.1042, 0.2347, 0.5418", \
            "0.03795, 0.05433, 0.1045, 0.2354, 0.5418", \
            "0.04131, 0.05655, 0.1052, 0.2332, 0.536", \
            "0.04725, 0.0623, 0.1101, 0.2374, 0.5397" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.165, 0.1869, 0.246, 0.3843, 0.6929", \
            "0.1978, 0.2192, 0.2781, 0.417, 0.7246", \
            "0.2864, 0.308, 0.3674, 0.5068, 0.8146", \
            "0.4578, 0.4808, 0.5414, 0.6806, 0.9862", \
            "0.5765, 0.6019, 0.665, 0.8058, 1.113" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03565, 0.05398, 0.1221, 0.3152, 0.7592", \
            "0.03585, 0.05407, 0.1226, 0.3154, 0.7595", \
            "0.03806, 0.0571, 0.1255, 0.316, 0.7594", \
            "0.06283, 0.08244, 0.1437, 0.3254, 0.7649", \
            "0.08664, 0.1092, 0.1698, 0.3384, 0.7686" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1691, 0.1913, 0.2461, 0.3574, 0.5903", \
            "0.2022, 0.2243, 0.2791, 0.39, 0.6228", \
            "0.2893, 0.3115, 0.3667, 0.4789, 0.7116", \
            "0.469, 0.4917, 0.5474, 0.6589, 0.8887", \
            "0.6, 0.6244, 0.6826, 0.7963, 1.029" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03873, 0.05449, 0.104, 0.2346, 0.5418", \
            "0.03889, 0.05478, 0.1042, 0.2347, 0.5419", \
            "0.04075, 0.05749, 0.1078, 0.236, 0.5421", \
            "0.06451, 0.08205, 0.1305, 0.2538, 0.5551", \
            "0.08751, 0.1075, 0.1579, 0.2732, 0.5612" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01092, 0.01116, 0.01156, 0.01173, 0.01189", \
            "0.01076, 0.01089, 0.0112, 0.01133, 0.01145", \
            "0.01084, 0.01092, 0.01113, 0.0114, 0.01159", \
            "0.01303, 0.01296, 0.01297, 0.01313, 0.01332", \
            "0.01691, 0.01669, 0.01653, 0.01656, 0.0167" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01729, 0.01816, 0.01856, 0.01868, 0.01795", \
            "0.01771, 0.01789, 0.01818, 0.01841, 0.01849", \
            "0.0179, 0.01796, 0.0182, 0.01852, 0.01863", \
            "0.02024, 0.02012, 0.02013, 0.02032, 0.02051", \
            "0.02422, 0.02393, 0.02373, 0.02379, 0.02395" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.005851, 0.006037, 0.006372, 0.00661, 0.00676", \
            "0.005615, 0.005754, 0.00608, 0.006228, 0.006336", \
            "0.005662, 0.005735, 0.005957, 0.006241, 0.006423", \
            "0.007838, 0.007763, 0.007777, 0.007941, 0.008134", \
            "0.01171, 0.0115, 0.01134, 0.01137, 0.01151" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02195, 0.02332, 0.02358, 0.02384, 0.02383", \
            "0.02286, 0.02303, 0.0233, 0.02346, 0.0235", \
            "0.02302, 0.02309, 0.02333, 0.0236, 0.02378", \
            "0.02535, 0.02524, 0.02525, 0.02544, 0.02564", \
            "0.02933, 0.02905, 0.02885, 0.02891, 0.02907" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.004678, 0.004973, 0.005386, 0.005639, 0.005428", \
            "0.003313, 0.003515, 0.003872, 0.004042, 0.004089", \
            "0.003312, 0.003421, 0.003678, 0.004014, 0.004176", \
            "0.007813, 0.007762, 0.007839, 0.008034, 0.008227", \
            "0.01546, 0.01527, 0.01519, 0.01529, 0.01545" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02562, 0.02626, 0.02672, 0.02683, 0.02531", \
            "0.02472, 0.02496, 0.02513, 0.02534, 0.02535", \
            "0.02499, 0.02512, 0.02542, 0.02582, 0.02588", \
            "0.0297, 0.02961, 0.0297, 0.02993, 0.03012", \
            "0.03739, 0.03713, 0.03703, 0.03718, 0.03736" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02916, 0.03076, 0.0309, 0.03093, 0.03173", \
            "0.03051, 0.03063, 0.03082, 0.03056, 0.03039", \
            "0.03142, 0.03154, 0.0318, 0.03196, 0.03218", \
            "0.03556, 0.03562, 0.03583, 0.03605, 0.0362", \
            "0.04177, 0.04178, 0.04192, 0.04215, 0.04232" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01612, 0.018, 0.01826, 0.01857, 0.01871", \
            "0.01767, 0.01781, 0.01802, 0.01804, 0.01817", \
            "0.01825, 0.01838, 0.01867, 0.01891, 0.01904", \
            "0.02231, 0.02238, 0.02262, 0.02289, 0.02304", \
            "0.02859, 0.02861, 0.02878, 0.02903, 0.02923" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01692, 0.01787, 0.01814, 0.01828, 0.01858", \
            "0.01691, 0.01707, 0.01735, 0.0173, 0.01724", \
            "0.01737, 0.01748, 0.01774, 0.01799, 0.01818", \
            "0.02169, 0.02169, 0.02183, 0.02204, 0.02222", \
            "0.02861, 0.02852, 0.02855, 0.02872, 0.02889" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02087, 0.02213, 0.02249, 0.0227, 0.02201", \
            "0.02119, 0.02138, 0.02157, 0.02169, 0.02176", \
            "0.02162, 0.02175, 0.02205, 0.02237, 0.02246", \
            "0.026, 0.02599, 0.02616, 0.02641, 0.02658", \
            "0.03299, 0.03287, 0.03291, 0.03311, 0.03329" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005195;
      rise_capacitance : 0.005195;
      rise_capacitance_range (0.005192, 0.005195);
      fall_capacitance : 0.005194;
      fall_capacitance_range (0.005193, 0.005194);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001553");
        }
        fall_power (scalar) {
          values ("0.007652");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005214;
      rise_capacitance : 0.005214;
      rise_capacitance_range (0.005133, 0.005214);
      fall_capacitance : 0.005214;
      fall_capacitance_range (0.005133, 0.005214);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006323");
        }
        fall_power (scalar) {
          values ("0.006705");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01495;
      rise_capacitance : 0.01494;
      rise_capacitance_range (0.009739, 0.01494);
      fall_capacitance : 0.01495;
      fall_capacitance_range (0.009739, 0.01495);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001791");
        }
        fall_power (scalar) {
          values ("0.01575");
        }
      }
    }
  }
}
