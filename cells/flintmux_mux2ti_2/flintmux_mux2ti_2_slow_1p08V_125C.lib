/* flintmux_mux2ti_2_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_2_slow_1p08V_125C) {
  comment : "flintmux slow_1p08V_125C: post-layout, own ngspice characterization";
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (flintmux_mux2ti_2_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_mux2ti_2_slow_1p08V_125C;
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
    area : 16.3296;
    cell_footprint : "mux2ti";
    cell_leakage_power : 1322;
    leakage_power () {
      value : 1175;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 1454;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 1241;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1530;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1254;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 1520;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 1064;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1339;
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
            "0.1868, 0.2168, 0.2937, 0.4707, 0.8621, 1.51", \
            "0.2257, 0.2559, 0.333, 0.5101, 0.8995, 1.547", \
            "0.3176, 0.3495, 0.4281, 0.6052, 0.9948, 1.642", \
            "0.5455, 0.5863, 0.6752, 0.8551, 1.244, 1.891", \
            "0.7344, 0.7846, 0.8885, 1.074, 1.462, 2.109" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04855, 0.07142, 0.156, 0.3971, 0.9518, 1.878", \
            "0.04913, 0.07202, 0.1566, 0.3972, 0.9517, 1.878", \
            "0.05483, 0.077, 0.1595, 0.3982, 0.9519, 1.878", \
            "0.0825, 0.1043, 0.1783, 0.4057, 0.9546, 1.879", \
            "0.1136, 0.1377, 0.2061, 0.4182, 0.959, 1.882" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2172, 0.2523, 0.3285, 0.4861, 0.8215, 1.372", \
            "0.2545, 0.2868, 0.3637, 0.5223, 0.8556, 1.407", \
            "0.3386, 0.3719, 0.4501, 0.6088, 0.9423, 1.494", \
            "0.5468, 0.5873, 0.6754, 0.8397, 1.174, 1.725", \
            "0.7108, 0.7592, 0.8607, 1.033, 1.369, 1.919" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0562, 0.07745, 0.1467, 0.3336, 0.7715, 1.509", \
            "0.05644, 0.07764, 0.147, 0.3339, 0.7716, 1.509", \
            "0.06047, 0.08143, 0.1495, 0.3349, 0.7718, 1.509", \
            "0.08664, 0.1073, 0.1706, 0.3469, 0.7766, 1.511", \
            "0.1176, 0.1396, 0.1995, 0.3648, 0.784, 1.515" \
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
            "0.1836, 0.2134, 0.29, 0.4667, 0.8579, 1.505", \
            "0.2238, 0.2537, 0.3305, 0.5076, 0.8969, 1.545", \
            "0.317, 0.3487, 0.4271, 0.6042, 0.9937, 1.641", \
            "0.5458, 0.5866, 0.6754, 0.8552, 1.245, 1.892", \
            "0.7349, 0.7852, 0.889, 1.074, 1.463, 2.11" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04792, 0.07079, 0.1556, 0.3969, 0.9517, 1.878", \
            "0.04861, 0.07142, 0.1562, 0.397, 0.9517, 1.878", \
            "0.05439, 0.07657, 0.1593, 0.3981, 0.952, 1.878", \
            "0.08252, 0.1042, 0.1782, 0.4057, 0.9548, 1.88", \
            "0.1137, 0.1377, 0.2061, 0.4182, 0.9592, 1.882" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2228, 0.2579, 0.3342, 0.492, 0.8277, 1.378", \
            "0.2586, 0.291, 0.3682, 0.5269, 0.8602, 1.411", \
            "0.3416, 0.375, 0.4534, 0.6122, 0.9458, 1.497", \
            "0.5487, 0.5892, 0.6775, 0.842, 1.177, 1.728", \
            "0.7124, 0.7608, 0.8623, 1.035, 1.37, 1.921" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05643, 0.07774, 0.1469, 0.3337, 0.7714, 1.509", \
            "0.05667, 0.07794, 0.1473, 0.3342, 0.7716, 1.509", \
            "0.06067, 0.08168, 0.1499, 0.3352, 0.7719, 1.509", \
            "0.08666, 0.1074, 0.1708, 0.3473, 0.7769, 1.512", \
            "0.1176, 0.1396, 0.1996, 0.3651, 0.7844, 1.516" \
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
            "0.153, 0.183, 0.2597, 0.4362, 0.8256, 1.473", \
            "0.1978, 0.2282, 0.3051, 0.4818, 0.8712, 1.519", \
            "0.2872, 0.321, 0.4004, 0.5776, 0.967, 1.614", \
            "0.4825, 0.5305, 0.6268, 0.8062, 1.195, 1.842", \
            "0.6344, 0.6935, 0.8123, 1, 1.387, 2.032" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04762, 0.07044, 0.1555, 0.3969, 0.9517, 1.878", \
            "0.05009, 0.07243, 0.1567, 0.3972, 0.9517, 1.878", \
            "0.06284, 0.08295, 0.1618, 0.3988, 0.952, 1.878", \
            "0.1073, 0.1287, 0.1922, 0.4093, 0.9561, 1.88", \
            "0.1479, 0.1741, 0.2357, 0.428, 0.9613, 1.884" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1789, 0.2117, 0.2878, 0.4445, 0.7781, 1.329", \
            "0.2182, 0.2503, 0.3266, 0.4838, 0.8161, 1.367", \
            "0.3083, 0.3424, 0.4208, 0.579, 0.9115, 1.462", \
            "0.5014, 0.547, 0.64, 0.8038, 1.137, 1.688", \
            "0.6419, 0.6974, 0.8094, 0.9832, 1.316, 1.866" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05484, 0.07617, 0.1458, 0.3331, 0.7712, 1.509", \
            "0.05592, 0.07697, 0.1464, 0.3332, 0.7708, 1.509", \
            "0.06573, 0.08524, 0.1514, 0.3352, 0.7711, 1.508", \
            "0.1098, 0.129, 0.1836, 0.3517, 0.7785, 1.512", \
            "0.1505, 0.1734, 0.226, 0.3746, 0.7868, 1.518" \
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
            "0.2067, 0.2496, 0.326, 0.5024, 0.8936, 1.541", \
            "0.2621, 0.2922, 0.3692, 0.5461, 0.9355, 1.583", \
            "0.3417, 0.3717, 0.4485, 0.6255, 1.015, 1.663", \
            "0.4942, 0.5246, 0.6014, 0.7782, 1.167, 1.815", \
            "0.6049, 0.6363, 0.7139, 0.891, 1.28, 1.927" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04856, 0.07141, 0.1561, 0.3969, 0.9516, 1.878", \
            "0.04869, 0.07164, 0.1564, 0.3974, 0.9516, 1.878", \
            "0.04856, 0.07138, 0.1563, 0.3971, 0.9518, 1.878", \
            "0.05012, 0.0726, 0.1567, 0.3968, 0.9512, 1.878", \
            "0.05404, 0.07585, 0.1582, 0.3973, 0.9512, 1.877" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2568, 0.289, 0.3657, 0.5233, 0.8576, 1.408", \
            "0.2976, 0.3299, 0.4067, 0.5647, 0.8975, 1.448", \
            "0.3717, 0.4038, 0.4805, 0.6383, 0.9711, 1.522", \
            "0.5316, 0.5639, 0.6405, 0.7979, 1.13, 1.68", \
            "0.6639, 0.6966, 0.7737, 0.9316, 1.264, 1.814" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0564, 0.07773, 0.1469, 0.3337, 0.7716, 1.509", \
            "0.05653, 0.07789, 0.1473, 0.334, 0.7716, 1.509", \
            "0.05602, 0.07742, 0.1468, 0.3341, 0.7716, 1.509", \
            "0.05673, 0.07801, 0.1471, 0.3331, 0.7704, 1.508", \
            "0.05917, 0.08003, 0.1486, 0.3344, 0.7709, 1.508" \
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
            "0.2067, 0.2496, 0.326, 0.5024, 0.8936, 1.541", \
            "0.2621, 0.2922, 0.3692, 0.5461, 0.9355, 1.583", \
            "0.3417, 0.3717, 0.4485, 0.6255, 1.015, 1.663", \
            "0.4942, 0.5305, 0.6268, 0.8062, 1.195, 1.842", \
            "0.6344, 0.6935, 0.8123, 1, 1.387, 2.032" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04856, 0.07141, 0.1561, 0.3969, 0.9517, 1.878", \
            "0.05009, 0.07243, 0.1567, 0.3974, 0.9517, 1.878", \
            "0.06284, 0.08295, 0.1618, 0.3988, 0.952, 1.878", \
            "0.1073, 0.1287, 0.1922, 0.4093, 0.9561, 1.88", \
            "0.1479, 0.1741, 0.2357, 0.428, 0.9613, 1.884" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2568, 0.289, 0.3657, 0.5233, 0.8576, 1.408", \
            "0.2976, 0.3299, 0.4067, 0.5647, 0.8975, 1.448", \
            "0.3717, 0.4038, 0.4805, 0.6383, 0.9711, 1.522", \
            "0.5316, 0.5639, 0.6405, 0.8038, 1.137, 1.688", \
            "0.6639, 0.6974, 0.8094, 0.9832, 1.316, 1.866" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0564, 0.07773, 0.1469, 0.3337, 0.7716, 1.509", \
            "0.05653, 0.07789, 0.1473, 0.334, 0.7716, 1.509", \
            "0.06573, 0.08524, 0.1514, 0.3352, 0.7716, 1.509", \
            "0.1098, 0.129, 0.1836, 0.3517, 0.7785, 1.512", \
            "0.1505, 0.1734, 0.226, 0.3746, 0.7868, 1.518" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.008525, 0.008722, 0.009139, 0.00946, 0.009574, 0.009627", \
            "0.008416, 0.008576, 0.008969, 0.00933, 0.009467, 0.009522", \
            "0.008376, 0.008457, 0.008754, 0.009083, 0.009269, 0.009348", \
            "0.008913, 0.008789, 0.008868, 0.009106, 0.00934, 0.009473", \
            "0.0102, 0.00982, 0.009691, 0.009809, 0.01001, 0.01016" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01219, 0.01243, 0.0128, 0.01312, 0.01311, 0.0133", \
            "0.01212, 0.01226, 0.01271, 0.0131, 0.0133, 0.01339", \
            "0.01215, 0.01219, 0.01255, 0.01292, 0.01313, 0.01324", \
            "0.01276, 0.01258, 0.01264, 0.01295, 0.01322, 0.01336", \
            "0.01411, 0.01366, 0.0135, 0.01364, 0.01389, 0.01405" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.007135, 0.007337, 0.007771, 0.008075, 0.008234, 0.008284", \
            "0.007008, 0.007173, 0.007576, 0.007908, 0.00804, 0.008092", \
            "0.006942, 0.007026, 0.007326, 0.007659, 0.007844, 0.007921", \
            "0.007467, 0.007344, 0.007423, 0.007662, 0.007895, 0.008029", \
            "0.008751, 0.008375, 0.008245, 0.008364, 0.008565, 0.008717" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01361, 0.01388, 0.01424, 0.01458, 0.01468, 0.01479", \
            "0.01351, 0.01366, 0.01411, 0.01451, 0.0147, 0.0148", \
            "0.01354, 0.01357, 0.01393, 0.01431, 0.01454, 0.01465", \
            "0.01413, 0.01395, 0.01401, 0.01433, 0.01461, 0.01476", \
            "0.01549, 0.01504, 0.01488, 0.01502, 0.01528, 0.01544" \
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
            "0.006977, 0.007252, 0.007783, 0.00801, 0.00799, 0.008023", \
            "0.006394, 0.006573, 0.007012, 0.007387, 0.007511, 0.007556", \
            "0.006376, 0.006427, 0.006712, 0.007079, 0.007277, 0.007359", \
            "0.008356, 0.008077, 0.008083, 0.008304, 0.008532, 0.008668", \
            "0.01169, 0.01105, 0.01078, 0.01086, 0.01104, 0.01119" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0158, 0.01606, 0.01652, 0.01673, 0.01685, 0.01691", \
            "0.01529, 0.01546, 0.01593, 0.01621, 0.01633, 0.01639", \
            "0.01536, 0.0154, 0.01572, 0.01606, 0.01625, 0.01634", \
            "0.0174, 0.01707, 0.01706, 0.01732, 0.01755, 0.01769", \
            "0.02077, 0.02004, 0.01972, 0.01981, 0.02004, 0.02018" \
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
            "0.01648, 0.01665, 0.01695, 0.01714, 0.01728, 0.01745", \
            "0.01628, 0.01644, 0.01679, 0.01704, 0.0172, 0.01726", \
            "0.01637, 0.01653, 0.01688, 0.01711, 0.01724, 0.01735", \
            "0.01717, 0.01731, 0.01762, 0.01793, 0.01807, 0.01812", \
            "0.01853, 0.01859, 0.01889, 0.01919, 0.01937, 0.01943" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01132, 0.01151, 0.01191, 0.01219, 0.0124, 0.01248", \
            "0.0109, 0.01106, 0.0115, 0.01181, 0.01197, 0.01205", \
            "0.01075, 0.0109, 0.01132, 0.01164, 0.01179, 0.01186", \
            "0.01141, 0.01153, 0.0119, 0.01222, 0.0124, 0.01248", \
            "0.01283, 0.0129, 0.01321, 0.01354, 0.01373, 0.01383" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01173, 0.01195, 0.01237, 0.01257, 0.01264, 0.01274", \
            "0.01134, 0.01151, 0.0119, 0.01221, 0.01236, 0.01241", \
            "0.01137, 0.01148, 0.0118, 0.01209, 0.01226, 0.01236", \
            "0.01277, 0.01269, 0.01285, 0.01311, 0.0133, 0.0134", \
            "0.01511, 0.01482, 0.01483, 0.01502, 0.01521, 0.01531" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01356, 0.01378, 0.01422, 0.01446, 0.01463, 0.01469", \
            "0.0131, 0.01326, 0.01371, 0.01401, 0.01415, 0.01422", \
            "0.01305, 0.01315, 0.01352, 0.01385, 0.01402, 0.0141", \
            "0.01441, 0.0143, 0.01448, 0.01477, 0.01498, 0.01508", \
            "0.0168, 0.01647, 0.01646, 0.01667, 0.01688, 0.017" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002895;
      rise_capacitance : 0.002928;
      rise_capacitance_range (0.002617, 0.003233);
      fall_capacitance : 0.002862;
      fall_capacitance_range (0.002555, 0.003169);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001306");
        }
        fall_power (scalar) {
          values ("0.001341");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002867;
      rise_capacitance : 0.0029;
      rise_capacitance_range (0.002534, 0.003259);
      fall_capacitance : 0.002835;
      fall_capacitance_range (0.002472, 0.003197);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001606");
        }
        fall_power (scalar) {
          values ("0.00163");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006126;
      rise_capacitance : 0.006095;
      rise_capacitance_range (0.004881, 0.007299);
      fall_capacitance : 0.006158;
      fall_capacitance_range (0.005046, 0.007302);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006802");
        }
        fall_power (scalar) {
          values ("0.006479");
        }
      }
    }
  }
}
