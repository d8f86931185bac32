/* flintmux_mux2ti_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_1_typ_1p20V_25C) {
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
  operating_conditions (flintmux_mux2ti_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_mux2ti_1_typ_1p20V_25C;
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
  cell (flintmux_mux2ti_1) {
    area : 16.3296;
    cell_leakage_power : 173.9;
    leakage_power () {
      value : 178.9;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 191.2;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 174.8;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 185;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 193.8;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 187;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 144.6;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 135.9;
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
            "0.09395, 0.1097, 0.1552, 0.2664, 0.5134", \
            "0.1215, 0.1372, 0.1828, 0.2947, 0.543", \
            "0.1877, 0.205, 0.2519, 0.3639, 0.6126", \
            "0.323, 0.3479, 0.4039, 0.5177, 0.7662", \
            "0.4257, 0.457, 0.5252, 0.6445, 0.8934" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02477, 0.03933, 0.09569, 0.2537, 0.6131", \
            "0.0248, 0.03942, 0.09586, 0.2538, 0.6132", \
            "0.03009, 0.0439, 0.09801, 0.2545, 0.6134", \
            "0.05145, 0.06596, 0.1124, 0.2593, 0.6152", \
            "0.07047, 0.08806, 0.1334, 0.2688, 0.6185" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1189, 0.1361, 0.1789, 0.271, 0.4684", \
            "0.1448, 0.1617, 0.2048, 0.2973, 0.4961", \
            "0.2077, 0.2258, 0.2707, 0.3641, 0.5631", \
            "0.3383, 0.3628, 0.417, 0.5159, 0.7159", \
            "0.4375, 0.4673, 0.5322, 0.639, 0.8413" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02821, 0.04053, 0.08215, 0.1958, 0.4607", \
            "0.02824, 0.04062, 0.08227, 0.196, 0.4609", \
            "0.03283, 0.04493, 0.08539, 0.1972, 0.4612", \
            "0.05245, 0.0655, 0.1029, 0.2071, 0.4654", \
            "0.07067, 0.08586, 0.1237, 0.221, 0.4716" \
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
            "0.09131, 0.1069, 0.1522, 0.2634, 0.5104", \
            "0.1201, 0.1357, 0.181, 0.2927, 0.541", \
            "0.1875, 0.2047, 0.2514, 0.3635, 0.6121", \
            "0.3232, 0.3482, 0.4042, 0.5179, 0.7665", \
            "0.4259, 0.4573, 0.5256, 0.6448, 0.8937" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02432, 0.03888, 0.09543, 0.2536, 0.6131", \
            "0.02437, 0.03895, 0.09557, 0.2538, 0.6131", \
            "0.02993, 0.04364, 0.09782, 0.2544, 0.6134", \
            "0.05151, 0.06601, 0.1124, 0.2592, 0.6154", \
            "0.07057, 0.08819, 0.1333, 0.2687, 0.6186" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1224, 0.1396, 0.1824, 0.2745, 0.4719", \
            "0.1473, 0.1642, 0.2074, 0.2999, 0.4987", \
            "0.2092, 0.2274, 0.2724, 0.3659, 0.5648", \
            "0.3392, 0.3636, 0.4179, 0.5169, 0.7171", \
            "0.4382, 0.4679, 0.5328, 0.6397, 0.842" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02827, 0.0406, 0.08224, 0.1958, 0.4608", \
            "0.02829, 0.0407, 0.08242, 0.196, 0.4608", \
            "0.03285, 0.04501, 0.08562, 0.1973, 0.4612", \
            "0.05231, 0.06539, 0.1029, 0.2073, 0.4657", \
            "0.07056, 0.08576, 0.1237, 0.2213, 0.4717" \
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
            "0.07172, 0.08743, 0.1328, 0.2439, 0.4913", \
            "0.1009, 0.1164, 0.1617, 0.273, 0.5207", \
            "0.1593, 0.1782, 0.2259, 0.3384, 0.5867", \
            "0.2627, 0.2911, 0.3527, 0.4669, 0.7152", \
            "0.3355, 0.3701, 0.4476, 0.5714, 0.8203" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02366, 0.0384, 0.09526, 0.2536, 0.6131", \
            "0.02407, 0.03878, 0.09545, 0.2538, 0.6131", \
            "0.03498, 0.04797, 0.09997, 0.255, 0.6132", \
            "0.06053, 0.07758, 0.1216, 0.2622, 0.6168", \
            "0.08329, 0.1038, 0.1521, 0.2779, 0.6218" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.09183, 0.1086, 0.1508, 0.2423, 0.4392", \
            "0.1187, 0.1351, 0.1774, 0.2692, 0.467", \
            "0.1803, 0.1993, 0.2449, 0.3389, 0.5372", \
            "0.291, 0.3178, 0.3754, 0.4746, 0.6742", \
            "0.3739, 0.4064, 0.4776, 0.5876, 0.7895" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02673, 0.03915, 0.08118, 0.1951, 0.4601", \
            "0.02667, 0.03932, 0.08137, 0.1954, 0.4604", \
            "0.03638, 0.04803, 0.0878, 0.198, 0.4607", \
            "0.06123, 0.0755, 0.1107, 0.2102, 0.4677", \
            "0.08336, 0.1007, 0.1395, 0.2298, 0.4746" \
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
            "0.1212, 0.137, 0.1823, 0.2936, 0.5409", \
            "0.1547, 0.1704, 0.2158, 0.3271, 0.5756", \
            "0.2165, 0.2322, 0.2775, 0.3896, 0.6386", \
            "0.3279, 0.3444, 0.3905, 0.5024, 0.7507", \
            "0.4078, 0.4259, 0.4732, 0.5858, 0.8346" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02484, 0.03937, 0.09571, 0.2537, 0.6131", \
            "0.02489, 0.03948, 0.09582, 0.2539, 0.6133", \
            "0.02499, 0.03947, 0.09572, 0.254, 0.6133", \
            "0.0282, 0.04196, 0.09695, 0.2537, 0.6124", \
            "0.03313, 0.04617, 0.09923, 0.2553, 0.6134" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1423, 0.1591, 0.202, 0.294, 0.491", \
            "0.1725, 0.1894, 0.2324, 0.3242, 0.5232", \
            "0.228, 0.2447, 0.2872, 0.3799, 0.5788", \
            "0.341, 0.3581, 0.4013, 0.4938, 0.6921", \
            "0.4276, 0.4456, 0.4902, 0.584, 0.7836" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02827, 0.0406, 0.08228, 0.1958, 0.4608", \
            "0.02828, 0.04067, 0.08235, 0.1962, 0.4609", \
            "0.02777, 0.04007, 0.08189, 0.1962, 0.461", \
            "0.02948, 0.04168, 0.08285, 0.1958, 0.4593", \
            "0.03347, 0.04526, 0.0857, 0.1982, 0.4615" \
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
            "0.1212, 0.137, 0.1823, 0.2936, 0.5409", \
            "0.1547, 0.1704, 0.2158, 0.3271, 0.5756", \
            "0.2165, 0.2322, 0.2775, 0.3896, 0.6386", \
            "0.3279, 0.3444, 0.3905, 0.5024, 0.7507", \
            "0.4078, 0.4259, 0.4732, 0.5858, 0.8346" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02484, 0.03937, 0.09571, 0.2537, 0.6131", \
            "0.02489, 0.03948, 0.09582, 0.2539, 0.6133", \
            "0.03498, 0.04797, 0.09997, 0.255, 0.6133", \
            "0.06053, 0.07758, 0.1216, 0.2622, 0.6168", \
            "0.08329, 0.1038, 0.1521, 0.2779, 0.6218" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1423, 0.1591, 0.202, 0.294, 0.491", \
            "0.1725, 0.1894, 0.2324, 0.3242, 0.5232", \
            "0.228, 0.2447, 0.2872, 0.3799, 0.5788", \
            "0.341, 0.3581, 0.4013, 0.4938, 0.6921", \
            "0.4276, 0.4456, 0.4902, 0.5876, 0.7895" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02827, 0.0406, 0.08228, 0.1958, 0.4608", \
            "0.02828, 0.04067, 0.08235, 0.1962, 0.4609", \
            "0.03638, 0.04803, 0.0878, 0.198, 0.461", \
            "0.06123, 0.0755, 0.1107, 0.2102, 0.4677", \
            "0.08336, 0.1007, 0.1395, 0.2298, 0.4746" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.006901, 0.007096, 0.00733, 0.0075, 0.007609", \
            "0.006774, 0.006906, 0.007158, 0.007318, 0.007195", \
            "0.006777, 0.006836, 0.007024, 0.007238, 0.007465", \
            "0.008487, 0.00839, 0.008389, 0.008517, 0.008677", \
            "0.01179, 0.01153, 0.01137, 0.01139, 0.01149" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01161, 0.01185, 0.01213, 0.01229, 0.0125", \
            "0.01148, 0.01162, 0.01195, 0.01216, 0.01243", \
            "0.01154, 0.0116, 0.01185, 0.01213, 0.0123", \
            "0.01343, 0.01331, 0.01334, 0.01352, 0.0137", \
            "0.01678, 0.01649, 0.01634, 0.01642, 0.01657" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.004864, 0.00506, 0.005322, 0.005466, 0.005515", \
            "0.004693, 0.004829, 0.005105, 0.005231, 0.005123", \
            "0.004656, 0.004717, 0.004903, 0.005107, 0.005292", \
            "0.006361, 0.006264, 0.006261, 0.006388, 0.006542", \
            "0.009661, 0.009405, 0.009238, 0.009256, 0.009362" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01367, 0.01397, 0.01415, 0.0144, 0.0148", \
            "0.01353, 0.01367, 0.014, 0.01419, 0.0144", \
            "0.01356, 0.01363, 0.01387, 0.01416, 0.01432", \
            "0.01541, 0.0153, 0.01534, 0.01554, 0.01572", \
            "0.01876, 0.01848, 0.01834, 0.01843, 0.01859" \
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
            "0.004216, 0.004471, 0.004769, 0.004809, 0.004823", \
            "0.003615, 0.003767, 0.004045, 0.004209, 0.004192", \
            "0.004207, 0.004253, 0.004435, 0.00464, 0.004787", \
            "0.009452, 0.009309, 0.009292, 0.009418, 0.009553", \
            "0.01761, 0.01725, 0.01704, 0.01705, 0.01716" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01652, 0.01668, 0.01697, 0.01705, 0.01742", \
            "0.01598, 0.01614, 0.01645, 0.01659, 0.0164", \
            "0.01672, 0.01677, 0.01698, 0.0172, 0.01727", \
            "0.02203, 0.02187, 0.02185, 0.02201, 0.02215", \
            "0.0302, 0.02976, 0.02956, 0.02959, 0.02973" \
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
            "0.01765, 0.01782, 0.01798, 0.01809, 0.01798", \
            "0.01754, 0.0177, 0.01784, 0.01809, 0.01924", \
            "0.01786, 0.01803, 0.01827, 0.01846, 0.01865", \
            "0.02036, 0.02044, 0.02068, 0.02091, 0.02109", \
            "0.02424, 0.0243, 0.0245, 0.02474, 0.02487" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01038, 0.01077, 0.011, 0.0112, 0.01117", \
            "0.009988, 0.01014, 0.01046, 0.01061, 0.01069", \
            "0.009968, 0.01012, 0.01042, 0.01068, 0.01076", \
            "0.01232, 0.01242, 0.01269, 0.01294, 0.01307", \
            "0.01658, 0.01663, 0.01684, 0.01709, 0.01731" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01093, 0.01114, 0.01137, 0.01145, 0.0114", \
            "0.01058, 0.01073, 0.01094, 0.01115, 0.01172", \
            "0.01103, 0.01114, 0.01135, 0.01155, 0.01172", \
            "0.01491, 0.01487, 0.01499, 0.01516, 0.01532", \
            "0.02093, 0.02077, 0.02077, 0.02089, 0.02101" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01345, 0.01373, 0.01399, 0.01413, 0.01429", \
            "0.01298, 0.01314, 0.01345, 0.0136, 0.01355", \
            "0.01334, 0.01344, 0.0137, 0.01394, 0.01401", \
            "0.01718, 0.01714, 0.01727, 0.01748, 0.01761", \
            "0.02339, 0.0232, 0.0232, 0.02334, 0.02352" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00337;
      rise_capacitance : 0.003405;
      rise_capacitance_range (0.003075, 0.00373);
      fall_capacitance : 0.003334;
      fall_capacitance_range (0.003005, 0.003663);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001711");
        }
        fall_power (scalar) {
          values ("0.001736");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003245;
      rise_capacitance : 0.00328;
      rise_capacitance_range (0.002902, 0.003653);
      fall_capacitance : 0.003209;
      fall_capacitance_range (0.002832, 0.003586);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002271");
        }
        fall_power (scalar) {
          values ("0.002287");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007027;
      rise_capacitance : 0.006994;
      rise_capacitance_range (0.005615, 0.008363);
      fall_capacitance : 0.00706;
      fall_capacitance_range (0.005794, 0.008364);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001066");
        }
        fall_power (scalar) {
          values ("0.008812");
        }
      }
    }
  }
}
