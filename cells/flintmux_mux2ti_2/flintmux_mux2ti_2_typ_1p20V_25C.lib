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
  cell (flintmux_mux2ti_2) {
    area : 16.3296;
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
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.115, 0.1341, 0.1832, 0.2956, 0.5431", \
            "0.143, 0.1622, 0.2113, 0.3243, 0.5731", \
            "0.2174, 0.2378, 0.2879, 0.401, 0.6498", \
            "0.385, 0.4132, 0.474, 0.59, 0.8383", \
            "0.519, 0.5532, 0.6271, 0.7497, 0.9978" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03056, 0.04546, 0.1003, 0.2561, 0.615", \
            "0.03059, 0.04562, 0.1005, 0.2564, 0.6152", \
            "0.03549, 0.04972, 0.1024, 0.2567, 0.615", \
            "0.06115, 0.07628, 0.1221, 0.2647, 0.6175", \
            "0.08592, 0.1033, 0.1487, 0.2779, 0.6223" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1414, 0.1622, 0.2098, 0.3055, 0.5043", \
            "0.1677, 0.188, 0.236, 0.332, 0.5318", \
            "0.2355, 0.2567, 0.3056, 0.4022, 0.6021", \
            "0.3857, 0.4131, 0.4722, 0.5753, 0.7766", \
            "0.4993, 0.5317, 0.6018, 0.7135, 0.9172" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03584, 0.04917, 0.09137, 0.2035, 0.4664", \
            "0.03589, 0.04926, 0.09168, 0.2036, 0.4664", \
            "0.0399, 0.05275, 0.09352, 0.2044, 0.4667", \
            "0.06418, 0.07768, 0.1155, 0.2181, 0.4724", \
            "0.08844, 0.1032, 0.1412, 0.2362, 0.4809" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1126, 0.1315, 0.1804, 0.2928, 0.5402", \
            "0.1416, 0.1606, 0.2095, 0.3224, 0.5712", \
            "0.217, 0.2373, 0.2873, 0.4004, 0.6491", \
            "0.3851, 0.4133, 0.4741, 0.5901, 0.8384", \
            "0.5191, 0.5533, 0.6272, 0.7499, 0.998" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03014, 0.04506, 0.1, 0.2561, 0.615", \
            "0.0302, 0.04517, 0.1003, 0.2563, 0.6151", \
            "0.03528, 0.04949, 0.1023, 0.2567, 0.615", \
            "0.06116, 0.0763, 0.1221, 0.2647, 0.6177", \
            "0.08599, 0.1033, 0.1488, 0.2779, 0.6224" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1447, 0.1656, 0.2133, 0.309, 0.5078", \
            "0.1701, 0.1905, 0.2386, 0.3346, 0.5345", \
            "0.237, 0.2583, 0.3074, 0.404, 0.6039", \
            "0.3866, 0.414, 0.4731, 0.5763, 0.7778", \
            "0.5, 0.5324, 0.6025, 0.7142, 0.918" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03593, 0.04929, 0.09149, 0.2036, 0.4665", \
            "0.03594, 0.04938, 0.09172, 0.2039, 0.4665", \
            "0.03996, 0.05294, 0.0938, 0.2046, 0.4666", \
            "0.06415, 0.07763, 0.1157, 0.2183, 0.4727", \
            "0.08838, 0.1032, 0.1413, 0.2363, 0.4811" \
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
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0923, 0.1114, 0.1604, 0.2729, 0.5206", \
            "0.1219, 0.1409, 0.1898, 0.3027, 0.5509", \
            "0.1966, 0.2184, 0.2694, 0.3823, 0.6309", \
            "0.3401, 0.3726, 0.4399, 0.556, 0.8035", \
            "0.4487, 0.4875, 0.5722, 0.6997, 0.946" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02989, 0.04477, 0.09991, 0.2561, 0.6149", \
            "0.02988, 0.04485, 0.1002, 0.2563, 0.6151", \
            "0.04184, 0.05452, 0.1043, 0.2568, 0.6151", \
            "0.07879, 0.09439, 0.135, 0.2679, 0.619", \
            "0.1109, 0.1294, 0.174, 0.2887, 0.6246" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1132, 0.1336, 0.1813, 0.2767, 0.4753", \
            "0.1411, 0.1612, 0.2086, 0.304, 0.5035", \
            "0.2148, 0.2368, 0.2865, 0.3827, 0.5822", \
            "0.3528, 0.3837, 0.4478, 0.5512, 0.7516", \
            "0.4537, 0.4904, 0.5694, 0.6848, 0.8866" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03498, 0.04838, 0.09094, 0.2033, 0.4665", \
            "0.03479, 0.0482, 0.09085, 0.2033, 0.4661", \
            "0.04475, 0.05667, 0.09558, 0.2046, 0.4663", \
            "0.08128, 0.0948, 0.1281, 0.2229, 0.4748", \
            "0.1126, 0.1285, 0.1647, 0.2477, 0.4838" \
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
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1355, 0.1555, 0.2044, 0.3169, 0.5644", \
            "0.1698, 0.1889, 0.238, 0.3504, 0.5992", \
            "0.2288, 0.2479, 0.2968, 0.4101, 0.6591", \
            "0.3328, 0.3524, 0.4018, 0.5148, 0.7634", \
            "0.4061, 0.427, 0.4774, 0.5909, 0.8399" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03055, 0.0455, 0.1004, 0.2562, 0.6149", \
            "0.03064, 0.04558, 0.1006, 0.2562, 0.6152", \
            "0.03043, 0.04537, 0.1004, 0.2565, 0.615", \
            "0.03271, 0.04726, 0.1013, 0.2563, 0.6145", \
            "0.03725, 0.0512, 0.1034, 0.2574, 0.6151" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1623, 0.1827, 0.2305, 0.326, 0.524", \
            "0.194, 0.2144, 0.2624, 0.3578, 0.5578", \
            "0.2504, 0.2706, 0.3184, 0.4146, 0.6145", \
            "0.3668, 0.3872, 0.4351, 0.5312, 0.7305", \
            "0.4621, 0.4831, 0.5318, 0.6285, 0.8288" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03593, 0.04929, 0.09155, 0.2036, 0.4663", \
            "0.03597, 0.04935, 0.0918, 0.204, 0.4665", \
            "0.03536, 0.04879, 0.09151, 0.2041, 0.4667", \
            "0.03648, 0.04984, 0.09201, 0.2033, 0.4654", \
            "0.0396, 0.05255, 0.09381, 0.205, 0.4671" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1355, 0.1555, 0.2044, 0.3169, 0.5644", \
            "0.1698, 0.1889, 0.238, 0.3504, 0.5992", \
            "0.2288, 0.2479, 0.2968, 0.4101, 0.6591", \
            "0.3401, 0.3726, 0.4399, 0.556, 0.8035", \
            "0.4487, 0.4875, 0.5722, 0.6997, 0.946" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03055, 0.0455, 0.1004, 0.2562, 0.6149", \
            "0.03064, 0.04558, 0.1006, 0.2563, 0.6152", \
            "0.04184, 0.05452, 0.1043, 0.2568, 0.6151", \
            "0.07879, 0.09439, 0.135, 0.2679, 0.619", \
            "0.1109, 0.1294, 0.174, 0.2887, 0.6246" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1623, 0.1827, 0.2305, 0.326, 0.524", \
            "0.194, 0.2144, 0.2624, 0.3578, 0.5578", \
            "0.2504, 0.2706, 0.3184, 0.4146, 0.6145", \
            "0.3668, 0.3872, 0.4478, 0.5512, 0.7516", \
            "0.4621, 0.4904, 0.5694, 0.6848, 0.8866" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03593, 0.04929, 0.09155, 0.2036, 0.4665", \
            "0.03597, 0.04935, 0.0918, 0.204, 0.4665", \
            "0.04475, 0.05667, 0.09558, 0.2046, 0.4667", \
            "0.08128, 0.0948, 0.1281, 0.2229, 0.4748", \
            "0.1126, 0.1285, 0.1647, 0.2477, 0.4838" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01067, 0.01092, 0.01137, 0.01179, 0.01196", \
            "0.01059, 0.01076, 0.01122, 0.01164, 0.01157", \
            "0.01068, 0.0107, 0.01099, 0.01143, 0.0117", \
            "0.01291, 0.0124, 0.01223, 0.0124, 0.01267", \
            "0.01693, 0.01584, 0.0152, 0.01509, 0.01524" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01502, 0.01571, 0.01623, 0.01659, 0.01678", \
            "0.01539, 0.01551, 0.01608, 0.0165, 0.01661", \
            "0.01557, 0.01552, 0.01586, 0.01636, 0.01659", \
            "0.01802, 0.01737, 0.01718, 0.01744, 0.01776", \
            "0.02215, 0.02092, 0.02018, 0.02016, 0.02038" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.008843, 0.009098, 0.009621, 0.00998, 0.01014", \
            "0.008723, 0.00892, 0.009396, 0.009794, 0.009691", \
            "0.008788, 0.008811, 0.009108, 0.009538, 0.009824", \
            "0.01102, 0.01051, 0.01034, 0.01051, 0.01078", \
            "0.01504, 0.01395, 0.01331, 0.0132, 0.01335" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0167, 0.01757, 0.018, 0.01845, 0.0184", \
            "0.0172, 0.0173, 0.01788, 0.01831, 0.01834", \
            "0.01733, 0.01729, 0.01766, 0.01816, 0.0184", \
            "0.01978, 0.01913, 0.01895, 0.01923, 0.01955", \
            "0.02391, 0.02267, 0.02195, 0.02193, 0.02217" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.008235, 0.008581, 0.009123, 0.009515, 0.009629", \
            "0.007725, 0.007925, 0.008464, 0.008863, 0.008841", \
            "0.008469, 0.008404, 0.008654, 0.009045, 0.009367", \
            "0.01453, 0.01366, 0.01331, 0.01342, 0.01366", \
            "0.02361, 0.02201, 0.02097, 0.02075, 0.02086" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01949, 0.01992, 0.02047, 0.02079, 0.01989", \
            "0.01925, 0.01942, 0.02001, 0.02042, 0.02041", \
            "0.02016, 0.02003, 0.02031, 0.02079, 0.02098", \
            "0.02644, 0.02545, 0.02503, 0.02521, 0.02549", \
            "0.03553, 0.03388, 0.03269, 0.03254, 0.0327" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0199, 0.02079, 0.02103, 0.02147, 0.02158", \
            "0.02055, 0.02074, 0.02111, 0.0215, 0.02139", \
            "0.02098, 0.02117, 0.02163, 0.02206, 0.02218", \
            "0.02356, 0.02367, 0.02406, 0.02446, 0.02472", \
            "0.02752, 0.02751, 0.02783, 0.02826, 0.02851" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01298, 0.01423, 0.01461, 0.01508, 0.01514", \
            "0.01364, 0.01378, 0.01429, 0.01464, 0.01483", \
            "0.01375, 0.01387, 0.0144, 0.01484, 0.01497", \
            "0.01611, 0.01617, 0.01661, 0.01707, 0.01734", \
            "0.02029, 0.02024, 0.02056, 0.02101, 0.02133" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01407, 0.01469, 0.01508, 0.01549, 0.01561", \
            "0.01414, 0.01433, 0.01479, 0.01518, 0.01512", \
            "0.01473, 0.01478, 0.01514, 0.01555, 0.01577", \
            "0.01905, 0.01867, 0.01868, 0.01894, 0.01919", \
            "0.02556, 0.02476, 0.0244, 0.02451, 0.02469" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01624, 0.01707, 0.01754, 0.01793, 0.01751", \
            "0.01644, 0.0166, 0.01715, 0.01753, 0.01762", \
            "0.01695, 0.01695, 0.01735, 0.01781, 0.01797", \
            "0.02127, 0.02081, 0.02082, 0.02114, 0.02142", \
            "0.02791, 0.02706, 0.02662, 0.02677, 0.02701" \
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
