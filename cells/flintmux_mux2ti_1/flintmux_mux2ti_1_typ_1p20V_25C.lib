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
  cell (flintmux_mux2ti_1) {
    area : 14.5152;
    cell_footprint : "mux2ti";
    cell_leakage_power : 173.7;
    leakage_power () {
      value : 177.9;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 191.8;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 172.3;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 187.7;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 193.2;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 186.2;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 143;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 137.5;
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
            "0.09916, 0.1151, 0.1608, 0.2725, 0.5216, 0.9356", \
            "0.1306, 0.1468, 0.1928, 0.3049, 0.5533, 0.9664", \
            "0.1937, 0.2117, 0.2593, 0.3716, 0.6203, 1.033", \
            "0.3259, 0.3509, 0.407, 0.521, 0.7695, 1.183", \
            "0.4314, 0.4622, 0.5295, 0.6483, 0.8973, 1.311" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02512, 0.03965, 0.09594, 0.2539, 0.6133, 1.213", \
            "0.02623, 0.04063, 0.09652, 0.2541, 0.6133, 1.213", \
            "0.03186, 0.04568, 0.09927, 0.2551, 0.6139, 1.213", \
            "0.05175, 0.06633, 0.1129, 0.2597, 0.6158, 1.214", \
            "0.0699, 0.08713, 0.1324, 0.2686, 0.6192, 1.216" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1154, 0.1323, 0.1744, 0.2663, 0.4657, 0.795", \
            "0.1445, 0.1611, 0.2037, 0.2959, 0.495, 0.8242", \
            "0.2026, 0.2209, 0.2656, 0.3592, 0.5584, 0.8877", \
            "0.3205, 0.3447, 0.3984, 0.4968, 0.6965, 1.026", \
            "0.4073, 0.4367, 0.5007, 0.6065, 0.8084, 1.138" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02719, 0.03938, 0.08105, 0.1951, 0.4604, 0.9052", \
            "0.02788, 0.04007, 0.08165, 0.1956, 0.4607, 0.9053", \
            "0.03307, 0.04515, 0.08553, 0.1977, 0.4615, 0.9058", \
            "0.05213, 0.065, 0.1022, 0.2065, 0.4651, 0.9082", \
            "0.07006, 0.08501, 0.1224, 0.2199, 0.4713, 0.9112" \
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
            "0.09706, 0.1129, 0.1584, 0.2701, 0.519, 0.9329", \
            "0.1296, 0.1457, 0.1916, 0.3038, 0.5521, 0.9651", \
            "0.1936, 0.2115, 0.2591, 0.3714, 0.6202, 1.033", \
            "0.3262, 0.3513, 0.4074, 0.5213, 0.7699, 1.183", \
            "0.4316, 0.4625, 0.53, 0.6487, 0.8978, 1.311" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02475, 0.03932, 0.09574, 0.2538, 0.6133, 1.213", \
            "0.02596, 0.04039, 0.09637, 0.254, 0.6133, 1.213", \
            "0.03179, 0.04558, 0.09913, 0.2551, 0.614, 1.213", \
            "0.05188, 0.06646, 0.113, 0.2598, 0.6159, 1.214", \
            "0.07004, 0.08728, 0.1326, 0.2687, 0.6193, 1.216" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1186, 0.1356, 0.1778, 0.2697, 0.4691, 0.7985", \
            "0.1467, 0.1634, 0.2061, 0.2982, 0.4974, 0.8266", \
            "0.204, 0.2223, 0.2672, 0.3609, 0.5602, 0.8894", \
            "0.3213, 0.3455, 0.3993, 0.4977, 0.6975, 1.027", \
            "0.408, 0.4374, 0.5013, 0.6072, 0.8092, 1.139" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02728, 0.03948, 0.08117, 0.1952, 0.4604, 0.9053", \
            "0.02795, 0.04017, 0.08173, 0.1956, 0.4607, 0.9053", \
            "0.03311, 0.0452, 0.08572, 0.1979, 0.4616, 0.9058", \
            "0.05202, 0.06496, 0.1024, 0.2068, 0.4654, 0.9085", \
            "0.06999, 0.08494, 0.1224, 0.2201, 0.4715, 0.9115" \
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
            "0.07858, 0.09453, 0.1402, 0.2516, 0.5, 0.9128", \
            "0.1115, 0.1282, 0.1746, 0.2867, 0.535, 0.948", \
            "0.1655, 0.1856, 0.2344, 0.3467, 0.5954, 1.009", \
            "0.2688, 0.2976, 0.3598, 0.4742, 0.7223, 1.135", \
            "0.3467, 0.3812, 0.4585, 0.5818, 0.8306, 1.244" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02445, 0.03905, 0.09563, 0.2538, 0.6133, 1.213", \
            "0.02791, 0.04174, 0.09703, 0.2542, 0.6134, 1.213", \
            "0.03808, 0.05108, 0.1015, 0.2559, 0.6144, 1.213", \
            "0.06237, 0.07952, 0.1232, 0.2627, 0.6167, 1.215", \
            "0.08421, 0.1047, 0.1524, 0.2781, 0.6221, 1.218" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09165, 0.1081, 0.1498, 0.241, 0.4393, 0.7682", \
            "0.1228, 0.1396, 0.1821, 0.2739, 0.4724, 0.8012", \
            "0.1777, 0.1969, 0.2424, 0.3361, 0.5351, 0.864", \
            "0.2771, 0.3038, 0.3611, 0.4595, 0.6586, 0.9883", \
            "0.3484, 0.3805, 0.451, 0.5597, 0.7612, 1.091" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02608, 0.03833, 0.08022, 0.1945, 0.46, 0.9048", \
            "0.0284, 0.04041, 0.08161, 0.1951, 0.4601, 0.905", \
            "0.03786, 0.04921, 0.08786, 0.1989, 0.4619, 0.9055", \
            "0.06219, 0.07616, 0.1106, 0.2097, 0.4665, 0.9098", \
            "0.08419, 0.101, 0.1389, 0.2288, 0.4744, 0.9132" \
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
            "0.1216, 0.1376, 0.183, 0.2946, 0.5438, 0.9584", \
            "0.1568, 0.1727, 0.2184, 0.3302, 0.5794, 0.9924", \
            "0.212, 0.2279, 0.2735, 0.3853, 0.6341, 1.047", \
            "0.3101, 0.3267, 0.3728, 0.4848, 0.7332, 1.146", \
            "0.3782, 0.3961, 0.4433, 0.5559, 0.8048, 1.218" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02512, 0.03965, 0.09596, 0.2539, 0.6132, 1.213", \
            "0.02512, 0.03972, 0.09612, 0.2541, 0.6135, 1.213", \
            "0.02528, 0.03977, 0.09594, 0.2539, 0.6134, 1.213", \
            "0.02805, 0.04189, 0.09695, 0.254, 0.613, 1.212", \
            "0.03262, 0.04565, 0.09901, 0.2553, 0.6137, 1.212" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1396, 0.1561, 0.1983, 0.2901, 0.4894, 0.8215", \
            "0.1709, 0.1873, 0.2296, 0.3218, 0.5204, 0.8494", \
            "0.2238, 0.2401, 0.2822, 0.3739, 0.5724, 0.9014", \
            "0.3335, 0.3502, 0.3927, 0.4848, 0.6832, 1.012", \
            "0.4209, 0.4385, 0.4823, 0.5756, 0.775, 1.104" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02725, 0.03948, 0.08118, 0.1951, 0.4604, 0.9054", \
            "0.02715, 0.03947, 0.08131, 0.1955, 0.4604, 0.9055", \
            "0.02698, 0.03929, 0.08094, 0.1949, 0.4604, 0.9054", \
            "0.02865, 0.04074, 0.08194, 0.1955, 0.4599, 0.9045", \
            "0.0324, 0.04403, 0.0845, 0.1973, 0.4615, 0.9053" \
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
            "0.1216, 0.1376, 0.183, 0.2946, 0.5438, 0.9584", \
            "0.1568, 0.1727, 0.2184, 0.3302, 0.5794, 0.9924", \
            "0.212, 0.2279, 0.2735, 0.3853, 0.6341, 1.047", \
            "0.3101, 0.3267, 0.3728, 0.4848, 0.7332, 1.146", \
            "0.3782, 0.3961, 0.4585, 0.5818, 0.8306, 1.244" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02512, 0.03965, 0.09596, 0.2539, 0.6133, 1.213", \
            "0.02791, 0.04174, 0.09703, 0.2542, 0.6135, 1.213", \
            "0.03808, 0.05108, 0.1015, 0.2559, 0.6144, 1.213", \
            "0.06237, 0.07952, 0.1232, 0.2627, 0.6167, 1.215", \
            "0.08421, 0.1047, 0.1524, 0.2781, 0.6221, 1.218" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1396, 0.1561, 0.1983, 0.2901, 0.4894, 0.8215", \
            "0.1709, 0.1873, 0.2296, 0.3218, 0.5204, 0.8494", \
            "0.2238, 0.2401, 0.2822, 0.3739, 0.5724, 0.9014", \
            "0.3335, 0.3502, 0.3927, 0.4848, 0.6832, 1.012", \
            "0.4209, 0.4385, 0.4823, 0.5756, 0.775, 1.104" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02725, 0.03948, 0.08118, 0.1951, 0.4604, 0.9054", \
            "0.0284, 0.04041, 0.08161, 0.1955, 0.4604, 0.9055", \
            "0.03786, 0.04921, 0.08786, 0.1989, 0.4619, 0.9055", \
            "0.06219, 0.07616, 0.1106, 0.2097, 0.4665, 0.9098", \
            "0.08419, 0.101, 0.1389, 0.2288, 0.4744, 0.9132" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.006573, 0.006738, 0.007017, 0.007273, 0.007227, 0.007292", \
            "0.006391, 0.00651, 0.006764, 0.006985, 0.007099, 0.007138", \
            "0.006404, 0.006452, 0.006633, 0.006853, 0.007015, 0.007075", \
            "0.007932, 0.00783, 0.007828, 0.007956, 0.008099, 0.008194", \
            "0.0109, 0.01064, 0.01048, 0.0105, 0.01061, 0.01071" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01146, 0.01172, 0.01198, 0.01223, 0.01215, 0.01224", \
            "0.01135, 0.01149, 0.0118, 0.01204, 0.01225, 0.01231", \
            "0.01144, 0.01147, 0.01171, 0.01197, 0.0121, 0.01218", \
            "0.01317, 0.01305, 0.01305, 0.01321, 0.0134, 0.0135", \
            "0.01628, 0.01599, 0.01584, 0.0159, 0.01604, 0.01615" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.004746, 0.004912, 0.005199, 0.005417, 0.005415, 0.005405", \
            "0.004524, 0.004647, 0.004903, 0.00511, 0.005222, 0.005259", \
            "0.004513, 0.004561, 0.004743, 0.004954, 0.005116, 0.005174", \
            "0.006043, 0.005941, 0.005937, 0.006065, 0.006211, 0.006307", \
            "0.009011, 0.008754, 0.008598, 0.008615, 0.008724, 0.008822" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0133, 0.01359, 0.01383, 0.01408, 0.01411, 0.01418", \
            "0.01314, 0.01329, 0.01361, 0.01385, 0.01409, 0.01417", \
            "0.01323, 0.01325, 0.0135, 0.01377, 0.01393, 0.01402", \
            "0.01496, 0.01484, 0.01484, 0.01501, 0.01521, 0.01532", \
            "0.01807, 0.01778, 0.01759, 0.0177, 0.01784, 0.01796" \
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
            "0.004188, 0.004415, 0.004751, 0.005068, 0.004729, 0.004626", \
            "0.003502, 0.003638, 0.003926, 0.004167, 0.004531, 0.004564", \
            "0.004062, 0.004107, 0.004285, 0.004499, 0.00467, 0.004733", \
            "0.008886, 0.008727, 0.008719, 0.008855, 0.009013, 0.009109", \
            "0.01629, 0.01591, 0.01571, 0.01574, 0.01585, 0.01595" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01583, 0.01605, 0.01639, 0.01651, 0.01645, 0.01614", \
            "0.01531, 0.01546, 0.01575, 0.01602, 0.01637, 0.0164", \
            "0.016, 0.01603, 0.01626, 0.01651, 0.01659, 0.01665", \
            "0.02104, 0.02085, 0.02083, 0.021, 0.02117, 0.02127", \
            "0.02866, 0.02824, 0.02803, 0.02809, 0.02822, 0.02834" \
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
            "0.01674, 0.01688, 0.01708, 0.01721, 0.01731, 0.01732", \
            "0.01656, 0.01669, 0.01693, 0.01714, 0.0173, 0.01734", \
            "0.0169, 0.01703, 0.01727, 0.01742, 0.01745, 0.01752", \
            "0.01925, 0.01934, 0.01955, 0.01974, 0.01988, 0.01982", \
            "0.02283, 0.02289, 0.02304, 0.02331, 0.02344, 0.02349" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01023, 0.01043, 0.01069, 0.01101, 0.01104, 0.01108", \
            "0.009637, 0.009803, 0.01011, 0.01039, 0.01054, 0.01058", \
            "0.00965, 0.009802, 0.0101, 0.01034, 0.01035, 0.0104", \
            "0.01184, 0.01195, 0.01219, 0.01239, 0.01256, 0.01263", \
            "0.01571, 0.01576, 0.01596, 0.01617, 0.0163, 0.01638" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01047, 0.01065, 0.01092, 0.01114, 0.01102, 0.01097", \
            "0.01003, 0.01017, 0.01043, 0.01065, 0.01092, 0.01095", \
            "0.01048, 0.01057, 0.01078, 0.01096, 0.01106, 0.01113", \
            "0.01407, 0.01403, 0.01413, 0.0143, 0.01444, 0.01446", \
            "0.01956, 0.0194, 0.01938, 0.01952, 0.01965, 0.01972" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01303, 0.01324, 0.01354, 0.01376, 0.01374, 0.01361", \
            "0.01247, 0.01263, 0.01293, 0.0132, 0.01346, 0.01349", \
            "0.01283, 0.01292, 0.01318, 0.01342, 0.01347, 0.01352", \
            "0.01644, 0.0164, 0.01651, 0.01669, 0.01687, 0.01695", \
            "0.02219, 0.022, 0.02199, 0.02213, 0.02226, 0.02236" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003044;
      rise_capacitance : 0.003076;
      rise_capacitance_range (0.002758, 0.003388);
      fall_capacitance : 0.003011;
      fall_capacitance_range (0.00269, 0.003332);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001718");
        }
        fall_power (scalar) {
          values ("0.001747");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003016;
      rise_capacitance : 0.003049;
      rise_capacitance_range (0.002675, 0.003418);
      fall_capacitance : 0.002984;
      fall_capacitance_range (0.002607, 0.003359);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002094");
        }
        fall_power (scalar) {
          values ("0.002114");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006384;
      rise_capacitance : 0.006358;
      rise_capacitance_range (0.005066, 0.007642);
      fall_capacitance : 0.00641;
      fall_capacitance_range (0.005234, 0.007634);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001004");
        }
        fall_power (scalar) {
          values ("0.008219");
        }
      }
    }
  }
}
