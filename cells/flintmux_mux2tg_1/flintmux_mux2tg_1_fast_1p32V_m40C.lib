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
            "0.05331, 0.06169, 0.08893, 0.1591, 0.3162, 0.5784", \
            "0.08448, 0.093, 0.1202, 0.1904, 0.3461, 0.6079", \
            "0.1356, 0.147, 0.1758, 0.2462, 0.404, 0.6659", \
            "0.2209, 0.2391, 0.2801, 0.3543, 0.5126, 0.7745", \
            "0.2831, 0.3055, 0.3581, 0.4429, 0.6061, 0.8709" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01184, 0.02105, 0.05855, 0.1608, 0.3914, 0.7756", \
            "0.01307, 0.02182, 0.05871, 0.1608, 0.3915, 0.7757", \
            "0.02155, 0.02923, 0.06152, 0.1618, 0.392, 0.7757", \
            "0.04066, 0.05178, 0.08063, 0.1691, 0.3948, 0.7771", \
            "0.05675, 0.07056, 0.1045, 0.1861, 0.4053, 0.7837" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05551, 0.06333, 0.08679, 0.1457, 0.2771, 0.4967", \
            "0.08396, 0.09199, 0.1156, 0.1745, 0.3053, 0.5246", \
            "0.1293, 0.1397, 0.1656, 0.2254, 0.3578, 0.5768", \
            "0.1967, 0.2132, 0.2498, 0.3145, 0.4479, 0.6674", \
            "0.2355, 0.256, 0.3033, 0.3786, 0.5178, 0.741" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01083, 0.01836, 0.04769, 0.1285, 0.3116, 0.6169", \
            "0.01192, 0.01917, 0.04799, 0.1288, 0.312, 0.6169", \
            "0.01941, 0.02605, 0.05175, 0.1304, 0.3124, 0.6167", \
            "0.03778, 0.04677, 0.0703, 0.1392, 0.3167, 0.6196", \
            "0.05384, 0.06504, 0.09259, 0.1572, 0.3292, 0.6277" \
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
            "0.05614, 0.06452, 0.09178, 0.1619, 0.319, 0.5813", \
            "0.08617, 0.09466, 0.1219, 0.1919, 0.3473, 0.6092", \
            "0.1371, 0.1485, 0.1772, 0.2477, 0.4057, 0.6675", \
            "0.222, 0.2402, 0.2812, 0.3554, 0.5138, 0.7758", \
            "0.284, 0.3064, 0.359, 0.4438, 0.607, 0.8719" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01176, 0.02105, 0.05855, 0.1608, 0.3914, 0.7756", \
            "0.01294, 0.02174, 0.05871, 0.161, 0.3914, 0.7757", \
            "0.02145, 0.02915, 0.06147, 0.1619, 0.392, 0.7756", \
            "0.04065, 0.05178, 0.08062, 0.1692, 0.3949, 0.7772", \
            "0.05678, 0.07053, 0.1045, 0.1861, 0.4054, 0.7838" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05273, 0.06055, 0.084, 0.1428, 0.2742, 0.4938", \
            "0.08287, 0.09094, 0.1146, 0.1736, 0.3046, 0.5239", \
            "0.1287, 0.1391, 0.1651, 0.2249, 0.3575, 0.5765", \
            "0.1967, 0.2132, 0.2498, 0.3145, 0.4481, 0.6676", \
            "0.2357, 0.2562, 0.3035, 0.3788, 0.518, 0.7413" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01077, 0.01832, 0.04767, 0.1286, 0.3116, 0.6169", \
            "0.01202, 0.01925, 0.04795, 0.1288, 0.312, 0.6169", \
            "0.01944, 0.0261, 0.05183, 0.1307, 0.3125, 0.6167", \
            "0.03777, 0.04676, 0.07029, 0.1394, 0.3169, 0.6199", \
            "0.05383, 0.06507, 0.09256, 0.1571, 0.3293, 0.628" \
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
            "0.0774, 0.08576, 0.113, 0.1832, 0.3406, 0.603", \
            "0.1076, 0.116, 0.1434, 0.2145, 0.3722, 0.6342", \
            "0.153, 0.1614, 0.1888, 0.2597, 0.4204, 0.6822", \
            "0.2329, 0.2414, 0.2687, 0.3394, 0.4991, 0.7608", \
            "0.2898, 0.2985, 0.3259, 0.3965, 0.5538, 0.8158" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01185, 0.02107, 0.05855, 0.1608, 0.3913, 0.7755", \
            "0.01177, 0.0211, 0.0586, 0.1609, 0.3917, 0.7757", \
            "0.01185, 0.02115, 0.05862, 0.161, 0.3914, 0.7757", \
            "0.01245, 0.02152, 0.05873, 0.161, 0.3917, 0.7757", \
            "0.01324, 0.02204, 0.05885, 0.161, 0.3917, 0.7757" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08101, 0.08882, 0.1123, 0.1711, 0.3032, 0.5241", \
            "0.1106, 0.1185, 0.1421, 0.2014, 0.3336, 0.5528", \
            "0.1547, 0.1625, 0.1861, 0.2457, 0.3797, 0.599", \
            "0.2279, 0.2359, 0.2596, 0.3189, 0.4517, 0.6712", \
            "0.2774, 0.2855, 0.3094, 0.3687, 0.5017, 0.7209" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01081, 0.01837, 0.04769, 0.1285, 0.3116, 0.6168", \
            "0.01079, 0.01842, 0.04773, 0.1287, 0.312, 0.6169", \
            "0.01088, 0.01848, 0.04781, 0.1287, 0.312, 0.6169", \
            "0.01141, 0.01887, 0.04797, 0.1288, 0.3121, 0.6169", \
            "0.01213, 0.01945, 0.04813, 0.1287, 0.3121, 0.6169" \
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
            "0.06133, 0.0697, 0.09694, 0.1671, 0.3238, 0.5867", \
            "0.08833, 0.09675, 0.124, 0.1943, 0.3506, 0.6125", \
            "0.1284, 0.1371, 0.1646, 0.2352, 0.3936, 0.6554", \
            "0.1977, 0.2079, 0.236, 0.3066, 0.4647, 0.7266", \
            "0.2451, 0.257, 0.2865, 0.3571, 0.5152, 0.777" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01173, 0.02099, 0.05854, 0.1608, 0.3913, 0.7757", \
            "0.01194, 0.02118, 0.05862, 0.1609, 0.3917, 0.7757", \
            "0.01336, 0.02216, 0.05892, 0.161, 0.3913, 0.7756", \
            "0.01785, 0.02582, 0.0603, 0.1614, 0.3918, 0.7757", \
            "0.02208, 0.03018, 0.06224, 0.162, 0.3918, 0.7758" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05774, 0.06558, 0.08901, 0.1478, 0.2794, 0.4985", \
            "0.0844, 0.09227, 0.1158, 0.1751, 0.306, 0.5253", \
            "0.1251, 0.1333, 0.1572, 0.2165, 0.3499, 0.5692", \
            "0.1988, 0.2082, 0.2334, 0.2931, 0.4255, 0.6447", \
            "0.2519, 0.2628, 0.2894, 0.3495, 0.4819, 0.7009" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01073, 0.01829, 0.04766, 0.1285, 0.3116, 0.6169", \
            "0.0109, 0.01849, 0.04781, 0.1287, 0.3119, 0.6167", \
            "0.01211, 0.01947, 0.04824, 0.1288, 0.312, 0.6168", \
            "0.01628, 0.02315, 0.05036, 0.1295, 0.3123, 0.6169", \
            "0.02035, 0.02726, 0.05275, 0.1307, 0.3127, 0.617" \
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
            "0.0774, 0.08576, 0.113, 0.1832, 0.3406, 0.603", \
            "0.1076, 0.116, 0.1434, 0.2145, 0.3722, 0.6342", \
            "0.153, 0.1614, 0.1888, 0.2597, 0.4204, 0.6822", \
            "0.2329, 0.2414, 0.2687, 0.3394, 0.4991, 0.7608", \
            "0.2898, 0.2985, 0.3259, 0.3965, 0.5538, 0.8158" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01185, 0.02107, 0.05855, 0.1608, 0.3913, 0.7757", \
            "0.01194, 0.02118, 0.05862, 0.1609, 0.3917, 0.7757", \
            "0.01336, 0.02216, 0.05892, 0.161, 0.3914, 0.7757", \
            "0.01785, 0.02582, 0.0603, 0.1614, 0.3918, 0.7757", \
            "0.02208, 0.03018, 0.06224, 0.162, 0.3918, 0.7758" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08101, 0.08882, 0.1123, 0.1711, 0.3032, 0.5241", \
            "0.1106, 0.1185, 0.1421, 0.2014, 0.3336, 0.5528", \
            "0.1547, 0.1625, 0.1861, 0.2457, 0.3797, 0.599", \
            "0.2279, 0.2359, 0.2596, 0.3189, 0.4517, 0.6712", \
            "0.2774, 0.2855, 0.3094, 0.3687, 0.5017, 0.7209" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01081, 0.01837, 0.04769, 0.1285, 0.3116, 0.6169", \
            "0.0109, 0.01849, 0.04781, 0.1287, 0.312, 0.6169", \
            "0.01211, 0.01947, 0.04824, 0.1288, 0.312, 0.6169", \
            "0.01628, 0.02315, 0.05036, 0.1295, 0.3123, 0.6169", \
            "0.02035, 0.02726, 0.05275, 0.1307, 0.3127, 0.617" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.0002078, 0.00003437, 0.0003589, 0.0005367, 0.0005078, 0.0006653", \
            "0.00001605, 0.000156, 0.000439, 0.0007856, 0.0007455, 0.0007782", \
            "0.002673, 0.002639, 0.002751, 0.002963, 0.002894, 0.00296", \
            "0.01509, 0.01465, 0.01432, 0.01429, 0.01444, 0.01453", \
            "0.03204, 0.03124, 0.03044, 0.03007, 0.03, 0.03003" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01817, 0.01846, 0.01878, 0.01888, 0.01904, 0.0186", \
            "0.01841, 0.01861, 0.01894, 0.0192, 0.0189, 0.01881", \
            "0.02098, 0.02099, 0.02119, 0.02143, 0.02134, 0.0213", \
            "0.03344, 0.033, 0.03275, 0.03282, 0.03298, 0.03305", \
            "0.05052, 0.0497, 0.04894, 0.0487, 0.04874, 0.04881" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.002944, 0.003189, 0.003522, 0.003696, 0.003759, 0.003837", \
            "0.003252, 0.003397, 0.00368, 0.003988, 0.003957, 0.003987", \
            "0.00594, 0.005908, 0.006022, 0.006238, 0.006174, 0.006241", \
            "0.01838, 0.01793, 0.01761, 0.01757, 0.01773, 0.01781", \
            "0.03532, 0.03453, 0.03373, 0.03336, 0.03329, 0.03332" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01479, 0.01509, 0.01541, 0.01547, 0.01561, 0.01524", \
            "0.01506, 0.01526, 0.01559, 0.01589, 0.01562, 0.01548", \
            "0.01766, 0.01766, 0.01786, 0.0181, 0.01803, 0.01797", \
            "0.03014, 0.0297, 0.02945, 0.02952, 0.02968, 0.02975", \
            "0.04723, 0.04641, 0.04564, 0.04541, 0.04546, 0.04552" \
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
            "0.002605, 0.002845, 0.003166, 0.003327, 0.003572, 0.003097", \
            "0.002461, 0.002705, 0.003019, 0.002737, 0.003433, 0.003459", \
            "0.003928, 0.00416, 0.004499, 0.004557, 0.003758, 0.004902", \
            "0.01249, 0.01268, 0.013, 0.01327, 0.01245, 0.01245", \
            "0.02503, 0.02519, 0.02549, 0.02565, 0.02522, 0.02525" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02782, 0.02812, 0.02843, 0.02845, 0.02867, 0.02736", \
            "0.02786, 0.02815, 0.02845, 0.02818, 0.02842, 0.02828", \
            "0.0295, 0.02978, 0.03011, 0.03024, 0.02869, 0.02858", \
            "0.03824, 0.03848, 0.03882, 0.03908, 0.04042, 0.04044", \
            "0.05086, 0.05107, 0.05141, 0.05175, 0.05268, 0.05269" \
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
            "0.0138, 0.01407, 0.01439, 0.01445, 0.01455, 0.01434", \
            "0.01366, 0.01389, 0.0142, 0.01441, 0.01441, 0.01446", \
            "0.01551, 0.01567, 0.01598, 0.01605, 0.01633, 0.01635", \
            "0.0254, 0.02546, 0.02568, 0.02591, 0.02607, 0.02614", \
            "0.03949, 0.03948, 0.03963, 0.03989, 0.04006, 0.04032" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01256, 0.01288, 0.01318, 0.01331, 0.01332, 0.01351", \
            "0.01226, 0.01254, 0.01288, 0.01313, 0.01248, 0.0125", \
            "0.01397, 0.01418, 0.01453, 0.01484, 0.01507, 0.0151", \
            "0.02376, 0.02385, 0.02414, 0.02442, 0.02481, 0.02486", \
            "0.03781, 0.03783, 0.03805, 0.03832, 0.0387, 0.03876" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.008204, 0.008457, 0.00878, 0.008888, 0.009062, 0.008718", \
            "0.008061, 0.008298, 0.00861, 0.008574, 0.008921, 0.008959", \
            "0.009718, 0.009914, 0.01024, 0.0103, 0.01004, 0.01063", \
            "0.01895, 0.01907, 0.01934, 0.01959, 0.01926, 0.01929", \
            "0.03226, 0.03233, 0.03256, 0.03277, 0.03264, 0.03278" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02019, 0.0205, 0.02081, 0.02088, 0.021, 0.02043", \
            "0.02006, 0.02034, 0.02067, 0.02066, 0.02045, 0.02039", \
            "0.02174, 0.02198, 0.02232, 0.02254, 0.02188, 0.02184", \
            "0.031, 0.03117, 0.03148, 0.03175, 0.03261, 0.03265", \
            "0.04434, 0.04445, 0.04473, 0.04504, 0.04569, 0.04572" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006193;
      rise_capacitance : 0.006193;
      rise_capacitance_range (0.002163, 0.01022);
      fall_capacitance : 0.006192;
      fall_capacitance_range (0.002163, 0.01022);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0007306");
        }
        fall_power (scalar) {
          values ("0.0007304");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00644;
      rise_capacitance : 0.00644;
      rise_capacitance_range (0.002273, 0.01061);
      fall_capacitance : 0.00644;
      fall_capacitance_range (0.002273, 0.01061);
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
      capacitance : 0.006858;
      rise_capacitance : 0.006858;
      rise_capacitance_range (0.005647, 0.008064);
      fall_capacitance : 0.006858;
      fall_capacitance_range (0.005648, 0.008065);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001601");
        }
        fall_power (scalar) {
          values ("0.01182");
        }
      }
    }
  }
}
