/* flintmux_tinv_4_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_4_typ_1p20V_25C) {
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
  operating_conditions (flintmux_tinv_4_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_tinv_4_typ_1p20V_25C;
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
  cell (flintmux_tinv_4) {
    area : 19.9584;
    cell_footprint : "tinv";
    cell_leakage_power : 232.7;
    leakage_power () {
      value : 343.7;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 118.3;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 374.4;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 94.31;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.004;
      three_state : "TE_B";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03726, 0.06938, 0.1785, 0.4648, 1.108, 2.179", \
            "0.06543, 0.1047, 0.2177, 0.5057, 1.149, 2.221", \
            "0.1248, 0.1848, 0.3312, 0.6286, 1.273, 2.345", \
            "0.2748, 0.4089, 0.6499, 1.07, 1.77, 2.848", \
            "0.3473, 0.6258, 0.9698, 1.515, 2.365, 3.507" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02796, 0.06773, 0.2175, 0.6169, 1.515, 3.013", \
            "0.05454, 0.08899, 0.2307, 0.6285, 1.527, 3.024", \
            "0.1459, 0.1777, 0.3035, 0.6721, 1.561, 3.057", \
            "0.5356, 0.5522, 0.6653, 0.9976, 1.782, 3.217", \
            "1.057, 1.068, 1.153, 1.483, 2.224, 3.544" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03064, 0.05124, 0.1208, 0.3046, 0.7175, 1.405", \
            "0.06038, 0.0915, 0.1702, 0.3559, 0.769, 1.457", \
            "0.1147, 0.1695, 0.2884, 0.501, 0.9217, 1.611", \
            "0.1885, 0.3609, 0.592, 0.942, 1.471, 2.207", \
            "0.1385, 0.4867, 0.8781, 1.366, 2.058, 2.913" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01856, 0.04239, 0.1339, 0.3783, 0.928, 1.844", \
            "0.04772, 0.07024, 0.1552, 0.395, 0.9434, 1.859", \
            "0.1383, 0.1615, 0.2453, 0.466, 0.9962, 1.906", \
            "0.5093, 0.5261, 0.6124, 0.8389, 1.323, 2.168", \
            "1.005, 1.018, 1.093, 1.33, 1.825, 2.631" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03906, 0.06812, 0.1753, 0.4615, 1.103, 2.172", \
            "0.07261, 0.1103, 0.2227, 0.5091, 1.151, 2.22", \
            "0.09609, 0.1675, 0.3282, 0.6311, 1.274, 2.344", \
            "0.01323, 0.1955, 0.5756, 1.042, 1.758, 2.844", \
            "-0.5223, 0.02974, 0.6477, 1.402, 2.29, 3.456" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0271, 0.06659, 0.2159, 0.6153, 1.514, 3.012", \
            "0.04099, 0.0793, 0.2208, 0.616, 1.514, 3.012", \
            "0.08778, 0.1373, 0.2679, 0.6304, 1.517, 3.013", \
            "0.231, 0.3407, 0.5445, 0.8213, 1.605, 3.044", \
            "0.3739, 0.523, 0.8985, 1.178, 1.847, 3.186" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07139, 0.09173, 0.1611, 0.3448, 0.7595, 1.447", \
            "0.1115, 0.1328, 0.2028, 0.3877, 0.8, 1.487", \
            "0.1786, 0.2044, 0.2774, 0.4621, 0.8746, 1.562", \
            "0.3124, 0.3552, 0.4469, 0.6359, 1.049, 1.737", \
            "0.4034, 0.4653, 0.5867, 0.7956, 1.214, 1.903" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01908, 0.04209, 0.1318, 0.3759, 0.9255, 1.842", \
            "0.02086, 0.0435, 0.1323, 0.3761, 0.9255, 1.842", \
            "0.02825, 0.04951, 0.1348, 0.377, 0.9258, 1.842", \
            "0.05318, 0.07588, 0.1524, 0.3815, 0.9271, 1.842", \
            "0.08088, 0.1085, 0.1873, 0.4016, 0.9327, 1.844" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05042, 0.05042, 0.05042, 0.05042, 0.05042, 0.05042", \
            "0.07829, 0.07829, 0.07829, 0.07829, 0.07829, 0.07829", \
            "0.1283, 0.1283, 0.1283, 0.1283, 0.1283, 0.1283", \
            "0.2403, 0.2403, 0.2403, 0.2403, 0.2403, 0.2403", \
            "0.3309, 0.3309, 0.3309, 0.3309, 0.3309, 0.3309" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02868, 0.02868, 0.02868, 0.02868, 0.02868, 0.02868", \
            "0.04449, 0.04449, 0.04449, 0.04449, 0.04449, 0.04449", \
            "0.08906, 0.08906, 0.08906, 0.08906, 0.08906, 0.08906", \
            "0.2397, 0.2397, 0.2397, 0.2397, 0.2397, 0.2397", \
            "0.4174, 0.4174, 0.4174, 0.4174, 0.4174, 0.4174" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02766, 0.02766, 0.02766, 0.02766, 0.02766, 0.02766", \
            "0.02705, 0.02705, 0.02705, 0.02705, 0.02705, 0.02705", \
            "0.03696, 0.03696, 0.03696, 0.03696, 0.03696, 0.03696", \
            "0.1041, 0.1041, 0.1041, 0.1041, 0.1041, 0.1041", \
            "0.2693, 0.2693, 0.2693, 0.2693, 0.2693, 0.2693" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02905, 0.02905, 0.02905, 0.02905, 0.02905, 0.02905", \
            "0.07733, 0.07733, 0.07733, 0.07733, 0.07733, 0.07733", \
            "0.2405, 0.2405, 0.2405, 0.2405, 0.2405, 0.2405", \
            "0.938, 0.938, 0.938, 0.938, 0.938, 0.938", \
            "1.964, 1.964, 1.964, 1.964, 1.964, 1.964" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01551, 0.01684, 0.01755, 0.0175, 0.01783, 0.01801", \
            "0.01508, 0.01542, 0.01648, 0.01715, 0.01748, 0.01761", \
            "0.02097, 0.0172, 0.01618, 0.01664, 0.01718, 0.01748", \
            "0.05595, 0.0463, 0.02697, 0.01977, 0.01808, 0.01772", \
            "0.1037, 0.09286, 0.06174, 0.03157, 0.02314, 0.02032" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "-0.003983, -0.002776, -0.002218, -0.001974, -0.00204, -0.002023", \
            "-0.004613, -0.004144, -0.002965, -0.00231, -0.002074, -0.001989", \
            "0.001627, -0.001861, -0.003313, -0.00279, -0.00235, -0.002148", \
            "0.0351, 0.02736, 0.01046, 0.0007014, -0.001275, -0.001697", \
            "0.08073, 0.07194, 0.04677, 0.01643, 0.004252, 0.001062" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03357, 0.03358, 0.03357, 0.03307, 0.03329, 0.03328", \
            "0.03324, 0.03323, 0.03344, 0.033, 0.03299, 0.03298", \
            "0.03438, 0.03426, 0.03422, 0.03434, 0.03434, 0.03434", \
            "0.04327, 0.04267, 0.04096, 0.04079, 0.04076, 0.04075", \
            "0.0556, 0.05605, 0.05269, 0.05099, 0.05087, 0.05084" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0246, 0.02459, 0.02456, 0.02423, 0.02406, 0.02406", \
            "0.02425, 0.02425, 0.02429, 0.02421, 0.02422, 0.02422", \
            "0.02498, 0.02498, 0.02498, 0.02502, 0.02501, 0.02501", \
            "0.03066, 0.0307, 0.03074, 0.03076, 0.03077, 0.03077", \
            "0.03999, 0.04001, 0.0401, 0.04016, 0.04019, 0.04019" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.009487;
      rise_capacitance : 0.009509;
      rise_capacitance_range (0.00541, 0.01361);
      fall_capacitance : 0.009465;
      fall_capacitance_range (0.005387, 0.01354);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001938");
        }
        fall_power (scalar) {
          values ("0.001944");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01072;
      rise_capacitance : 0.01072;
      rise_capacitance_range (0.01063, 0.01081);
      fall_capacitance : 0.01072;
      fall_capacitance_range (0.01063, 0.0108);
    }
  }
}
