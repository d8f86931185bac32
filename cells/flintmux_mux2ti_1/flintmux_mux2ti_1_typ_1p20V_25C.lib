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
            "0.09559, 0.1115, 0.1572, 0.2685, 0.5155, 0.9296", \
            "0.1232, 0.1391, 0.1848, 0.2968, 0.5452, 0.9582", \
            "0.1906, 0.208, 0.255, 0.3671, 0.6157, 1.029", \
            "0.3314, 0.3564, 0.4123, 0.5261, 0.7747, 1.188", \
            "0.4425, 0.4736, 0.5415, 0.6605, 0.9094, 1.322" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02504, 0.03958, 0.0959, 0.2539, 0.6132, 1.213", \
            "0.02513, 0.03973, 0.09594, 0.2539, 0.6134, 1.213", \
            "0.03038, 0.04414, 0.09822, 0.2546, 0.6134, 1.213", \
            "0.05187, 0.06623, 0.1127, 0.2596, 0.6155, 1.214", \
            "0.07111, 0.08841, 0.1335, 0.2692, 0.6191, 1.216" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1129, 0.1298, 0.1718, 0.2634, 0.4608, 0.7906", \
            "0.139, 0.1554, 0.1978, 0.2898, 0.4885, 0.8177", \
            "0.2002, 0.2181, 0.2623, 0.3554, 0.5542, 0.8834", \
            "0.3228, 0.347, 0.4007, 0.4989, 0.6986, 1.028", \
            "0.412, 0.4416, 0.506, 0.6119, 0.8138, 1.144" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02714, 0.03932, 0.08101, 0.1951, 0.4604, 0.9054", \
            "0.02715, 0.03948, 0.08125, 0.1952, 0.4607, 0.9055", \
            "0.03206, 0.04404, 0.08446, 0.1965, 0.4608, 0.9055", \
            "0.05217, 0.06495, 0.102, 0.2063, 0.4652, 0.908", \
            "0.07081, 0.08574, 0.1232, 0.2202, 0.4712, 0.9112" \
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
            "0.09314, 0.1089, 0.1544, 0.2658, 0.5128, 0.9269", \
            "0.1219, 0.1376, 0.1832, 0.2951, 0.5434, 0.9564", \
            "0.1903, 0.2077, 0.2546, 0.3667, 0.6153, 1.028", \
            "0.3316, 0.3566, 0.4125, 0.5263, 0.7749, 1.188", \
            "0.4426, 0.4738, 0.5418, 0.6607, 0.9096, 1.323" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02465, 0.0392, 0.09569, 0.2538, 0.6132, 1.213", \
            "0.02472, 0.03935, 0.09578, 0.2539, 0.6133, 1.213", \
            "0.03024, 0.044, 0.09812, 0.2546, 0.6135, 1.213", \
            "0.05196, 0.06631, 0.1126, 0.2596, 0.6157, 1.214", \
            "0.07123, 0.08854, 0.1335, 0.2692, 0.6192, 1.216" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1162, 0.1331, 0.1752, 0.2668, 0.4642, 0.7941", \
            "0.1412, 0.1577, 0.2002, 0.2923, 0.491, 0.8202", \
            "0.2016, 0.2195, 0.2638, 0.357, 0.5558, 0.8851", \
            "0.3236, 0.3478, 0.4014, 0.4996, 0.6995, 1.029", \
            "0.4126, 0.4421, 0.5064, 0.6125, 0.8145, 1.144" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02722, 0.03941, 0.0811, 0.1952, 0.4605, 0.9054", \
            "0.02726, 0.03951, 0.08125, 0.1953, 0.4607, 0.9054", \
            "0.03212, 0.0441, 0.08471, 0.1967, 0.4608, 0.9055", \
            "0.05203, 0.06489, 0.102, 0.2066, 0.4655, 0.9083", \
            "0.07072, 0.0857, 0.1232, 0.2203, 0.4714, 0.9115" \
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
            "0.07269, 0.0886, 0.1342, 0.2454, 0.4929, 0.9069", \
            "0.1019, 0.1176, 0.1631, 0.2745, 0.5222, 0.9352", \
            "0.1617, 0.1808, 0.2287, 0.3411, 0.5895, 1.003", \
            "0.2713, 0.3, 0.3617, 0.4758, 0.724, 1.138", \
            "0.353, 0.3878, 0.4655, 0.589, 0.8377, 1.251" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02398, 0.03871, 0.09553, 0.2538, 0.6132, 1.213", \
            "0.02438, 0.03911, 0.09578, 0.2539, 0.6132, 1.213", \
            "0.03565, 0.04847, 0.1003, 0.2552, 0.6133, 1.213", \
            "0.06209, 0.079, 0.1223, 0.2623, 0.6169, 1.215", \
            "0.0855, 0.1059, 0.1534, 0.2784, 0.6219, 1.218" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08756, 0.1039, 0.1455, 0.2365, 0.4334, 0.7623", \
            "0.1147, 0.1307, 0.1724, 0.2637, 0.4614, 0.7902", \
            "0.1739, 0.1926, 0.2374, 0.331, 0.5291, 0.8579", \
            "0.2768, 0.3034, 0.3602, 0.4582, 0.6576, 0.988", \
            "0.35, 0.3822, 0.4527, 0.5613, 0.7627, 1.092" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02582, 0.03809, 0.08012, 0.1945, 0.4599, 0.9049", \
            "0.02583, 0.03833, 0.08025, 0.1948, 0.4602, 0.905", \
            "0.03599, 0.04731, 0.08674, 0.1975, 0.4604, 0.9051", \
            "0.06161, 0.07543, 0.1098, 0.2092, 0.4669, 0.9097", \
            "0.08444, 0.1013, 0.139, 0.2287, 0.4742, 0.9133" \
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
            "0.1182, 0.1341, 0.1796, 0.2909, 0.5383, 0.9532", \
            "0.1514, 0.1673, 0.2128, 0.3242, 0.573, 0.9861", \
            "0.2097, 0.2255, 0.271, 0.383, 0.632, 1.045", \
            "0.3117, 0.3282, 0.3743, 0.4863, 0.7347, 1.147", \
            "0.3813, 0.3993, 0.4466, 0.5592, 0.8081, 1.221" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02508, 0.03962, 0.09596, 0.2539, 0.6132, 1.213", \
            "0.02512, 0.03972, 0.09609, 0.2538, 0.6135, 1.213", \
            "0.02513, 0.0396, 0.09588, 0.2542, 0.6134, 1.213", \
            "0.02814, 0.04193, 0.09703, 0.254, 0.6127, 1.212", \
            "0.03288, 0.04598, 0.09922, 0.2553, 0.6136, 1.212" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1354, 0.1519, 0.194, 0.2854, 0.4824, 0.8134", \
            "0.166, 0.1824, 0.2247, 0.3161, 0.5149, 0.844", \
            "0.2222, 0.2385, 0.2803, 0.3724, 0.5712, 0.9002", \
            "0.3382, 0.3549, 0.3974, 0.4895, 0.6878, 1.016", \
            "0.43, 0.4477, 0.4917, 0.585, 0.7845, 1.114" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02721, 0.03946, 0.08117, 0.1952, 0.4605, 0.9054", \
            "0.02723, 0.03952, 0.08138, 0.1952, 0.4607, 0.9054", \
            "0.02683, 0.03902, 0.08084, 0.1953, 0.4605, 0.9054", \
            "0.02871, 0.04077, 0.08195, 0.1951, 0.4594, 0.9045", \
            "0.03278, 0.04445, 0.08474, 0.1976, 0.4613, 0.9048" \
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
            "0.1182, 0.1341, 0.1796, 0.2909, 0.5383, 0.9532", \
            "0.1514, 0.1673, 0.2128, 0.3242, 0.573, 0.9861", \
            "0.2097, 0.2255, 0.271, 0.383, 0.632, 1.045", \
            "0.3117, 0.3282, 0.3743, 0.4863, 0.7347, 1.147", \
            "0.3813, 0.3993, 0.4655, 0.589, 0.8377, 1.251" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02508, 0.03962, 0.09596, 0.2539, 0.6132, 1.213", \
            "0.02512, 0.03972, 0.09609, 0.2539, 0.6135, 1.213", \
            "0.03565, 0.04847, 0.1003, 0.2552, 0.6134, 1.213", \
            "0.06209, 0.079, 0.1223, 0.2623, 0.6169, 1.215", \
            "0.0855, 0.1059, 0.1534, 0.2784, 0.6219, 1.218" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1354, 0.1519, 0.194, 0.2854, 0.4824, 0.8134", \
            "0.166, 0.1824, 0.2247, 0.3161, 0.5149, 0.844", \
            "0.2222, 0.2385, 0.2803, 0.3724, 0.5712, 0.9002", \
            "0.3382, 0.3549, 0.3974, 0.4895, 0.6878, 1.016", \
            "0.43, 0.4477, 0.4917, 0.585, 0.7845, 1.114" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02721, 0.03946, 0.08117, 0.1952, 0.4605, 0.9054", \
            "0.02723, 0.03952, 0.08138, 0.1952, 0.4607, 0.9054", \
            "0.03599, 0.04731, 0.08674, 0.1975, 0.4605, 0.9054", \
            "0.06161, 0.07543, 0.1098, 0.2092, 0.4669, 0.9097", \
            "0.08444, 0.1013, 0.139, 0.2287, 0.4742, 0.9133" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.006533, 0.006704, 0.00697, 0.00712, 0.00723, 0.007272", \
            "0.006375, 0.006509, 0.006769, 0.006931, 0.00682, 0.006847", \
            "0.006377, 0.006438, 0.006628, 0.006846, 0.007078, 0.007138", \
            "0.008077, 0.007975, 0.007974, 0.008106, 0.008265, 0.008366", \
            "0.01132, 0.01106, 0.01089, 0.01091, 0.01102, 0.01112" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01137, 0.01166, 0.01193, 0.01211, 0.01219, 0.01212", \
            "0.01129, 0.01146, 0.01178, 0.01199, 0.01196, 0.01193", \
            "0.01136, 0.01144, 0.01168, 0.01195, 0.01214, 0.01213", \
            "0.0132, 0.01309, 0.01312, 0.01331, 0.01349, 0.01356", \
            "0.01651, 0.01621, 0.01606, 0.01615, 0.0163, 0.01641" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.004704, 0.004873, 0.005159, 0.005317, 0.005385, 0.005379", \
            "0.004508, 0.004645, 0.004911, 0.005072, 0.004985, 0.005008", \
            "0.004486, 0.004547, 0.004737, 0.004949, 0.005152, 0.005211", \
            "0.006187, 0.006085, 0.006084, 0.006216, 0.006372, 0.006473", \
            "0.009433, 0.009168, 0.009, 0.00902, 0.009132, 0.009232" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01317, 0.01352, 0.01377, 0.01395, 0.01403, 0.01397", \
            "0.01308, 0.01324, 0.01358, 0.01378, 0.01372, 0.0137", \
            "0.01313, 0.0132, 0.01346, 0.01374, 0.01394, 0.01394", \
            "0.01495, 0.01484, 0.01489, 0.01509, 0.01528, 0.01536", \
            "0.01825, 0.01796, 0.01782, 0.01792, 0.01809, 0.01821" \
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
            "0.004052, 0.004298, 0.0046, 0.004613, 0.004682, 0.004874", \
            "0.003472, 0.003629, 0.003915, 0.004102, 0.004085, 0.004111", \
            "0.004089, 0.004144, 0.004333, 0.004552, 0.004706, 0.004769", \
            "0.009275, 0.009118, 0.009103, 0.009237, 0.009382, 0.009481", \
            "0.01729, 0.0169, 0.01668, 0.0167, 0.01681, 0.01691" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01569, 0.01594, 0.01625, 0.01632, 0.01614, 0.01599", \
            "0.01528, 0.01546, 0.01577, 0.0159, 0.0158, 0.01573", \
            "0.01603, 0.01608, 0.01631, 0.01656, 0.01663, 0.01659", \
            "0.0213, 0.02111, 0.0211, 0.02127, 0.02143, 0.02149", \
            "0.02931, 0.02888, 0.02865, 0.02871, 0.02884, 0.02894" \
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
            "0.01651, 0.01676, 0.01695, 0.01702, 0.01689, 0.01714", \
            "0.0165, 0.01665, 0.01687, 0.01702, 0.01691, 0.01699", \
            "0.01688, 0.01701, 0.01727, 0.01743, 0.01763, 0.01766", \
            "0.01931, 0.01941, 0.01964, 0.01989, 0.02006, 0.02014", \
            "0.02312, 0.02318, 0.0234, 0.02364, 0.02374, 0.02386" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01001, 0.01034, 0.01057, 0.01076, 0.01072, 0.01098", \
            "0.009616, 0.009785, 0.0101, 0.01023, 0.01029, 0.01034", \
            "0.009654, 0.009815, 0.01012, 0.01037, 0.01045, 0.0105", \
            "0.01198, 0.0121, 0.01237, 0.01262, 0.01273, 0.01279", \
            "0.01617, 0.01623, 0.01644, 0.0167, 0.01691, 0.017" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01028, 0.01053, 0.01077, 0.01082, 0.01078, 0.01101", \
            "0.009988, 0.01014, 0.01039, 0.01056, 0.01049, 0.01055", \
            "0.01048, 0.01058, 0.0108, 0.01099, 0.01117, 0.01121", \
            "0.01429, 0.01426, 0.01437, 0.01456, 0.01472, 0.01481", \
            "0.0202, 0.02004, 0.02004, 0.02017, 0.02028, 0.02038" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01285, 0.01314, 0.01341, 0.01354, 0.01343, 0.01349", \
            "0.01245, 0.01262, 0.01293, 0.01307, 0.01304, 0.01303", \
            "0.01284, 0.01295, 0.01321, 0.01346, 0.01354, 0.01354", \
            "0.01664, 0.0166, 0.01674, 0.01694, 0.01708, 0.01714", \
            "0.02274, 0.02255, 0.02254, 0.0227, 0.02288, 0.02297" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003047;
      rise_capacitance : 0.00308;
      rise_capacitance_range (0.002757, 0.003398);
      fall_capacitance : 0.003013;
      fall_capacitance_range (0.002691, 0.003335);
      internal_power () {
        rise_power (scalar) {
          values ("-0.00172");
        }
        fall_power (scalar) {
          values ("0.001745");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003019;
      rise_capacitance : 0.003053;
      rise_capacitance_range (0.002674, 0.003426);
      fall_capacitance : 0.002986;
      fall_capacitance_range (0.002608, 0.003363);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002096");
        }
        fall_power (scalar) {
          values ("0.002112");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006373;
      rise_capacitance : 0.006341;
      rise_capacitance_range (0.00505, 0.007624);
      fall_capacitance : 0.006405;
      fall_capacitance_range (0.005225, 0.007624);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001027");
        }
        fall_power (scalar) {
          values ("0.008202");
        }
      }
    }
  }
}
