/* flintmux_mux2ti_2_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_2_typ_1p20V_25C) {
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
  operating_conditions (flintmux_mux2ti_2_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_mux2ti_2_typ_1p20V_25C;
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
    cell_leakage_power : 233.8;
    leakage_power () {
      value : 257.4;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 271.3;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 251.8;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 228.4;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 233.8;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 265.8;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 183.6;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 178.2;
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
            "0.115, 0.1341, 0.1832, 0.2956, 0.5431, 0.9572", \
            "0.143, 0.1622, 0.2113, 0.3243, 0.5731, 0.9863", \
            "0.2174, 0.2378, 0.2879, 0.401, 0.6498, 1.063", \
            "0.385, 0.4132, 0.474, 0.59, 0.8383, 1.251", \
            "0.519, 0.5532, 0.6271, 0.7497, 0.9978, 1.41" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03056, 0.04546, 0.1003, 0.2561, 0.615, 1.214", \
            "0.03059, 0.04562, 0.1005, 0.2564, 0.6152, 1.214", \
            "0.03549, 0.04972, 0.1024, 0.2567, 0.615, 1.214", \
            "0.06115, 0.07628, 0.1221, 0.2647, 0.6175, 1.215", \
            "0.08592, 0.1033, 0.1487, 0.2779, 0.6223, 1.218" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1414, 0.1622, 0.2098, 0.3055, 0.5043, 0.8344", \
            "0.1677, 0.188, 0.236, 0.332, 0.5318, 0.8614", \
            "0.2355, 0.2567, 0.3056, 0.4022, 0.6021, 0.9317", \
            "0.3857, 0.4131, 0.4722, 0.5753, 0.7766, 1.106", \
            "0.4993, 0.5317, 0.6018, 0.7135, 0.9172, 1.246" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03584, 0.04917, 0.09137, 0.2035, 0.4664, 0.9107", \
            "0.03589, 0.04926, 0.09168, 0.2036, 0.4664, 0.9107", \
            "0.0399, 0.05275, 0.09352, 0.2044, 0.4667, 0.9108", \
            "0.06418, 0.07768, 0.1155, 0.2181, 0.4724, 0.9133", \
            "0.08844, 0.1032, 0.1412, 0.2362, 0.4809, 0.9177" \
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
            "0.1126, 0.1315, 0.1804, 0.2928, 0.5402, 0.9543", \
            "0.1416, 0.1606, 0.2095, 0.3224, 0.5712, 0.9844", \
            "0.217, 0.2373, 0.2873, 0.4004, 0.6491, 1.062", \
            "0.3851, 0.4133, 0.4741, 0.5901, 0.8384, 1.251", \
            "0.5191, 0.5533, 0.6272, 0.7499, 0.998, 1.41" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03014, 0.04506, 0.1, 0.2561, 0.615, 1.214", \
            "0.0302, 0.04517, 0.1003, 0.2563, 0.6151, 1.214", \
            "0.03528, 0.04949, 0.1023, 0.2567, 0.615, 1.214", \
            "0.06116, 0.0763, 0.1221, 0.2647, 0.6177, 1.216", \
            "0.08599, 0.1033, 0.1488, 0.2779, 0.6224, 1.218" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1447, 0.1656, 0.2133, 0.309, 0.5078, 0.838", \
            "0.1701, 0.1905, 0.2386, 0.3346, 0.5345, 0.864", \
            "0.237, 0.2583, 0.3074, 0.404, 0.6039, 0.9335", \
            "0.3866, 0.414, 0.4731, 0.5763, 0.7778, 1.108", \
            "0.5, 0.5324, 0.6025, 0.7142, 0.918, 1.247" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03593, 0.04929, 0.09149, 0.2036, 0.4665, 0.9108", \
            "0.03594, 0.04938, 0.09172, 0.2039, 0.4665, 0.9107", \
            "0.03996, 0.05294, 0.0938, 0.2046, 0.4666, 0.9108", \
            "0.06415, 0.07763, 0.1157, 0.2183, 0.4727, 0.9136", \
            "0.08838, 0.1032, 0.1413, 0.2363, 0.4811, 0.918" \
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
            "0.0923, 0.1114, 0.1604, 0.2729, 0.5206, 0.9344", \
            "0.1219, 0.1409, 0.1898, 0.3027, 0.5509, 0.964", \
            "0.1966, 0.2184, 0.2694, 0.3823, 0.6309, 1.044", \
            "0.3401, 0.3726, 0.4399, 0.556, 0.8035, 1.216", \
            "0.4487, 0.4875, 0.5722, 0.6997, 0.946, 1.358" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02989, 0.04477, 0.09991, 0.2561, 0.6149, 1.214", \
            "0.02988, 0.04485, 0.1002, 0.2563, 0.6151, 1.214", \
            "0.04184, 0.05452, 0.1043, 0.2568, 0.6151, 1.214", \
            "0.07879, 0.09439, 0.135, 0.2679, 0.619, 1.216", \
            "0.1109, 0.1294, 0.174, 0.2887, 0.6246, 1.219" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1132, 0.1336, 0.1813, 0.2767, 0.4753, 0.8053", \
            "0.1411, 0.1612, 0.2086, 0.304, 0.5035, 0.8325", \
            "0.2148, 0.2368, 0.2865, 0.3827, 0.5822, 0.9113", \
            "0.3528, 0.3837, 0.4478, 0.5512, 0.7516, 1.082", \
            "0.4537, 0.4904, 0.5694, 0.6848, 0.8866, 1.215" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03498, 0.04838, 0.09094, 0.2033, 0.4665, 0.9108", \
            "0.03479, 0.0482, 0.09085, 0.2033, 0.4661, 0.9104", \
            "0.04475, 0.05667, 0.09558, 0.2046, 0.4663, 0.9105", \
            "0.08128, 0.0948, 0.1281, 0.2229, 0.4748, 0.9146", \
            "0.1126, 0.1285, 0.1647, 0.2477, 0.4838, 0.9195" \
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
            "0.1355, 0.1555, 0.2044, 0.3169, 0.5644, 0.9795", \
            "0.1698, 0.1889, 0.238, 0.3504, 0.5992, 1.012", \
            "0.2288, 0.2479, 0.2968, 0.4101, 0.6591, 1.072", \
            "0.3328, 0.3524, 0.4018, 0.5148, 0.7634, 1.176", \
            "0.4061, 0.427, 0.4774, 0.5909, 0.8399, 1.253" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03055, 0.0455, 0.1004, 0.2562, 0.6149, 1.214", \
            "0.03064, 0.04558, 0.1006, 0.2562, 0.6152, 1.214", \
            "0.03043, 0.04537, 0.1004, 0.2565, 0.615, 1.214", \
            "0.03271, 0.04726, 0.1013, 0.2563, 0.6145, 1.214", \
            "0.03725, 0.0512, 0.1034, 0.2574, 0.6151, 1.214" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1623, 0.1827, 0.2305, 0.326, 0.524, 0.8556", \
            "0.194, 0.2144, 0.2624, 0.3578, 0.5578, 0.8871", \
            "0.2504, 0.2706, 0.3184, 0.4146, 0.6145, 0.9438", \
            "0.3668, 0.3872, 0.4351, 0.5312, 0.7305, 1.059", \
            "0.4621, 0.4831, 0.5318, 0.6285, 0.8288, 1.158" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03593, 0.04929, 0.09155, 0.2036, 0.4663, 0.9107", \
            "0.03597, 0.04935, 0.0918, 0.204, 0.4665, 0.9109", \
            "0.03536, 0.04879, 0.09151, 0.2041, 0.4667, 0.9109", \
            "0.03648, 0.04984, 0.09201, 0.2033, 0.4654, 0.9098", \
            "0.0396, 0.05255, 0.09381, 0.205, 0.4671, 0.9102" \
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
            "0.1355, 0.1555, 0.2044, 0.3169, 0.5644, 0.9795", \
            "0.1698, 0.1889, 0.238, 0.3504, 0.5992, 1.012", \
            "0.2288, 0.2479, 0.2968, 0.4101, 0.6591, 1.072", \
            "0.3401, 0.3726, 0.4399, 0.556, 0.8035, 1.216", \
            "0.4487, 0.4875, 0.5722, 0.6997, 0.946, 1.358" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03055, 0.0455, 0.1004, 0.2562, 0.6149, 1.214", \
            "0.03064, 0.04558, 0.1006, 0.2563, 0.6152, 1.214", \
            "0.04184, 0.05452, 0.1043, 0.2568, 0.6151, 1.214", \
            "0.07879, 0.09439, 0.135, 0.2679, 0.619, 1.216", \
            "0.1109, 0.1294, 0.174, 0.2887, 0.6246, 1.219" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1623, 0.1827, 0.2305, 0.326, 0.524, 0.8556", \
            "0.194, 0.2144, 0.2624, 0.3578, 0.5578, 0.8871", \
            "0.2504, 0.2706, 0.3184, 0.4146, 0.6145, 0.9438", \
            "0.3668, 0.3872, 0.4478, 0.5512, 0.7516, 1.082", \
            "0.4621, 0.4904, 0.5694, 0.6848, 0.8866, 1.215" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03593, 0.04929, 0.09155, 0.2036, 0.4665, 0.9108", \
            "0.03597, 0.04935, 0.0918, 0.204, 0.4665, 0.9109", \
            "0.04475, 0.05667, 0.09558, 0.2046, 0.4667, 0.9109", \
            "0.08128, 0.0948, 0.1281, 0.2229, 0.4748, 0.9146", \
            "0.1126, 0.1285, 0.1647, 0.2477, 0.4838, 0.9195" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01069, 0.01092, 0.01139, 0.01179, 0.01196, 0.01211", \
            "0.01059, 0.01076, 0.01123, 0.01164, 0.01157, 0.01164", \
            "0.01068, 0.0107, 0.01099, 0.01143, 0.0117, 0.01182", \
            "0.0129, 0.0124, 0.01223, 0.0124, 0.01267, 0.01286", \
            "0.01693, 0.01584, 0.0152, 0.01509, 0.01524, 0.01542" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01485, 0.01571, 0.0162, 0.01658, 0.01664, 0.01654", \
            "0.01539, 0.01552, 0.01605, 0.01649, 0.01663, 0.01651", \
            "0.01557, 0.01552, 0.01588, 0.01635, 0.01657, 0.01655", \
            "0.01802, 0.01737, 0.01718, 0.01744, 0.01775, 0.01787", \
            "0.02215, 0.02091, 0.02018, 0.02015, 0.02038, 0.02056" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.008866, 0.009098, 0.009593, 0.00998, 0.01014, 0.01026", \
            "0.008724, 0.008903, 0.009377, 0.009794, 0.00969, 0.009754", \
            "0.008787, 0.00881, 0.009108, 0.009538, 0.009823, 0.009943", \
            "0.01101, 0.01051, 0.01034, 0.0105, 0.01078, 0.01096", \
            "0.01504, 0.01395, 0.01331, 0.0132, 0.01335, 0.01352" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0165, 0.01757, 0.01804, 0.01844, 0.01846, 0.01847", \
            "0.01718, 0.01731, 0.01786, 0.01831, 0.01839, 0.01831", \
            "0.01734, 0.01729, 0.01766, 0.01815, 0.01838, 0.01837", \
            "0.01977, 0.01912, 0.01895, 0.01922, 0.01955, 0.01968", \
            "0.02389, 0.02266, 0.02194, 0.02193, 0.02217, 0.02236" \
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
            "0.008267, 0.008581, 0.009159, 0.009514, 0.009629, 0.009849", \
            "0.007723, 0.007938, 0.008456, 0.008863, 0.008841, 0.008893", \
            "0.008469, 0.008403, 0.008654, 0.009045, 0.009366, 0.009496", \
            "0.01453, 0.01366, 0.0133, 0.01342, 0.01366, 0.01384", \
            "0.02361, 0.02201, 0.02097, 0.02075, 0.02086, 0.02102" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01936, 0.01992, 0.02052, 0.02078, 0.02051, 0.02053", \
            "0.01923, 0.01943, 0.02, 0.02042, 0.02024, 0.02017", \
            "0.02017, 0.02003, 0.02032, 0.02077, 0.02094, 0.02088", \
            "0.02646, 0.02545, 0.02503, 0.02522, 0.02548, 0.02558", \
            "0.03554, 0.03388, 0.03269, 0.03253, 0.0327, 0.03285" \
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
            "0.01958, 0.02079, 0.02118, 0.02147, 0.02133, 0.02183", \
            "0.02053, 0.02072, 0.02117, 0.0215, 0.02162, 0.02172", \
            "0.021, 0.02117, 0.02163, 0.02205, 0.02216, 0.02226", \
            "0.02357, 0.02367, 0.02405, 0.02447, 0.02473, 0.02482", \
            "0.0275, 0.02751, 0.02782, 0.02825, 0.0285, 0.02863" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01282, 0.01423, 0.01464, 0.01508, 0.01514, 0.01542", \
            "0.01363, 0.01377, 0.01428, 0.01464, 0.01482, 0.01492", \
            "0.01375, 0.01387, 0.0144, 0.01484, 0.01497, 0.01506", \
            "0.0161, 0.01616, 0.01661, 0.01707, 0.01734, 0.01744", \
            "0.02028, 0.02023, 0.02055, 0.021, 0.02132, 0.02147" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01393, 0.01469, 0.01517, 0.01549, 0.01548, 0.01584", \
            "0.01413, 0.01433, 0.01481, 0.01518, 0.01523, 0.01531", \
            "0.01474, 0.01479, 0.01514, 0.01555, 0.01576, 0.01588", \
            "0.01905, 0.01867, 0.01868, 0.01894, 0.0192, 0.01933", \
            "0.02555, 0.02476, 0.02439, 0.0245, 0.02468, 0.02482" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01609, 0.01707, 0.01758, 0.01793, 0.01783, 0.01798", \
            "0.01643, 0.0166, 0.01714, 0.01753, 0.01753, 0.01754", \
            "0.01696, 0.01695, 0.01736, 0.01781, 0.01795, 0.01797", \
            "0.02128, 0.0208, 0.02082, 0.02114, 0.02141, 0.02151", \
            "0.02791, 0.02705, 0.02662, 0.02677, 0.02701, 0.02716" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003047;
      rise_capacitance : 0.00308;
      rise_capacitance_range (0.002757, 0.003397);
      fall_capacitance : 0.003013;
      fall_capacitance_range (0.002691, 0.003334);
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
      rise_capacitance_range (0.002674, 0.003425);
      fall_capacitance : 0.002985;
      fall_capacitance_range (0.002608, 0.003362);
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
      rise_capacitance : 0.006342;
      rise_capacitance_range (0.00505, 0.007624);
      fall_capacitance : 0.006405;
      fall_capacitance_range (0.005225, 0.007624);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001024");
        }
        fall_power (scalar) {
          values ("0.008207");
        }
      }
    }
  }
}
