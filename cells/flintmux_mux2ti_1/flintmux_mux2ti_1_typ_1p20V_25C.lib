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
            "0.09919, 0.1151, 0.1608, 0.2725, 0.5216, 0.9356", \
            "0.1394, 0.1557, 0.2018, 0.3135, 0.5624, 0.9754", \
            "0.217, 0.2363, 0.2854, 0.3984, 0.6479, 1.061", \
            "0.3946, 0.4249, 0.4922, 0.612, 0.8611, 1.274", \
            "0.5602, 0.599, 0.6874, 0.8277, 1.084, 1.498" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02512, 0.03965, 0.09594, 0.2539, 0.6133, 1.213", \
            "0.02677, 0.04114, 0.09668, 0.2543, 0.6134, 1.213", \
            "0.03544, 0.0492, 0.1013, 0.2558, 0.614, 1.213", \
            "0.06666, 0.08405, 0.1314, 0.2687, 0.6182, 1.215", \
            "0.09685, 0.1188, 0.1739, 0.3003, 0.6325, 1.221" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1154, 0.1324, 0.1744, 0.2663, 0.4657, 0.795", \
            "0.1509, 0.1677, 0.2105, 0.303, 0.5015, 0.8309", \
            "0.2203, 0.2395, 0.2858, 0.3807, 0.5807, 0.9102", \
            "0.3806, 0.4095, 0.4729, 0.5795, 0.7817, 1.111", \
            "0.5152, 0.5519, 0.6348, 0.7639, 0.9801, 1.314" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02719, 0.03938, 0.08105, 0.1951, 0.4604, 0.9052", \
            "0.0283, 0.04051, 0.08203, 0.1958, 0.4607, 0.9054", \
            "0.03602, 0.04815, 0.08803, 0.1988, 0.4618, 0.9058", \
            "0.06613, 0.08122, 0.1202, 0.2198, 0.4704, 0.9102", \
            "0.09655, 0.1156, 0.1619, 0.2586, 0.4959, 0.9232" \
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
            "0.0971, 0.1129, 0.1585, 0.2701, 0.519, 0.933", \
            "0.1392, 0.1556, 0.2017, 0.3133, 0.5626, 0.9756", \
            "0.2219, 0.2418, 0.2915, 0.4044, 0.6543, 1.067", \
            "0.413, 0.4452, 0.5168, 0.6401, 0.8897, 1.303", \
            "0.5981, 0.6394, 0.7355, 0.8863, 1.147, 1.562" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02475, 0.03932, 0.09574, 0.2538, 0.6133, 1.213", \
            "0.02678, 0.04112, 0.09678, 0.2542, 0.6134, 1.213", \
            "0.0367, 0.0505, 0.1022, 0.2561, 0.6142, 1.213", \
            "0.07131, 0.08993, 0.1386, 0.2731, 0.6194, 1.215", \
            "0.1054, 0.129, 0.1888, 0.3151, 0.6397, 1.224" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1187, 0.1356, 0.1778, 0.2698, 0.4691, 0.7985", \
            "0.1533, 0.1702, 0.2133, 0.306, 0.5044, 0.8337", \
            "0.2249, 0.2445, 0.2915, 0.3866, 0.5868, 0.9163", \
            "0.3988, 0.4291, 0.4961, 0.6065, 0.8105, 1.141", \
            "0.5511, 0.5902, 0.6799, 0.8189, 1.043, 1.379" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02728, 0.03948, 0.08118, 0.1952, 0.4604, 0.9053", \
            "0.02851, 0.04075, 0.08229, 0.196, 0.4608, 0.9053", \
            "0.03689, 0.04917, 0.08906, 0.1996, 0.4621, 0.906", \
            "0.07044, 0.08638, 0.1268, 0.2253, 0.4736, 0.9114", \
            "0.1051, 0.1256, 0.176, 0.2748, 0.5075, 0.9287" \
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
            "0.1251, 0.1427, 0.1895, 0.3013, 0.5501, 0.963", \
            "0.2238, 0.2503, 0.3057, 0.4181, 0.6667, 1.08", \
            "0.4754, 0.5203, 0.6242, 0.7698, 1.019, 1.431", \
            "0.6672, 0.7237, 0.8648, 1.078, 1.362, 1.778" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02445, 0.03905, 0.09563, 0.2538, 0.6133, 1.213", \
            "0.03119, 0.04421, 0.098, 0.2546, 0.6134, 1.213", \
            "0.05518, 0.06887, 0.1109, 0.2581, 0.6147, 1.213", \
            "0.1213, 0.1471, 0.2022, 0.3057, 0.6253, 1.217", \
            "0.1887, 0.2209, 0.3038, 0.421, 0.6837, 1.234" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09165, 0.1081, 0.1498, 0.241, 0.4393, 0.7682", \
            "0.1332, 0.1504, 0.1936, 0.2858, 0.4836, 0.8124", \
            "0.2314, 0.2551, 0.3057, 0.4009, 0.5997, 0.9284", \
            "0.4823, 0.5233, 0.6139, 0.7395, 0.9439, 1.274", \
            "0.6008, 0.6536, 0.7804, 0.9625, 1.201, 1.538" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02608, 0.03833, 0.08022, 0.1945, 0.46, 0.9048", \
            "0.03061, 0.04229, 0.08293, 0.1958, 0.4601, 0.9049", \
            "0.05201, 0.0632, 0.09696, 0.203, 0.463, 0.9058", \
            "0.118, 0.1377, 0.1768, 0.2517, 0.4801, 0.9133", \
            "0.1864, 0.2127, 0.2733, 0.3532, 0.5401, 0.9374" \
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
            "0.1625, 0.1785, 0.2242, 0.3359, 0.585, 0.9979", \
            "0.2428, 0.2587, 0.3042, 0.4158, 0.664, 1.077", \
            "0.3712, 0.3875, 0.4334, 0.5447, 0.7923, 1.205", \
            "0.4475, 0.4646, 0.5109, 0.6225, 0.8703, 1.283" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02512, 0.03965, 0.09596, 0.2539, 0.6132, 1.213", \
            "0.0253, 0.03991, 0.09622, 0.2541, 0.6135, 1.213", \
            "0.02541, 0.03989, 0.09607, 0.254, 0.6135, 1.213", \
            "0.0279, 0.04164, 0.0967, 0.2539, 0.613, 1.212", \
            "0.03069, 0.04382, 0.09776, 0.2542, 0.613, 1.212" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1396, 0.1561, 0.1983, 0.2901, 0.4894, 0.8215", \
            "0.1754, 0.1919, 0.2342, 0.3265, 0.5256, 0.8545", \
            "0.2462, 0.2625, 0.3044, 0.3963, 0.5946, 0.9236", \
            "0.4107, 0.4273, 0.4696, 0.5614, 0.7588, 1.087", \
            "0.5517, 0.569, 0.6122, 0.7042, 0.902, 1.231" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02725, 0.03948, 0.08118, 0.1951, 0.4604, 0.9054", \
            "0.0273, 0.0396, 0.08154, 0.1956, 0.4604, 0.9054", \
            "0.02693, 0.03923, 0.081, 0.1951, 0.4607, 0.9055", \
            "0.02896, 0.04086, 0.0819, 0.1951, 0.4597, 0.9047", \
            "0.0319, 0.04338, 0.08337, 0.1957, 0.4601, 0.9045" \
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
            "0.1625, 0.1785, 0.2242, 0.3359, 0.585, 0.9979", \
            "0.2428, 0.2587, 0.3057, 0.4181, 0.6667, 1.08", \
            "0.4754, 0.5203, 0.6242, 0.7698, 1.019, 1.431", \
            "0.6672, 0.7237, 0.8648, 1.078, 1.362, 1.778" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02512, 0.03965, 0.09596, 0.2539, 0.6133, 1.213", \
            "0.03119, 0.04421, 0.098, 0.2546, 0.6135, 1.213", \
            "0.05518, 0.06887, 0.1109, 0.2581, 0.6147, 1.213", \
            "0.1213, 0.1471, 0.2022, 0.3057, 0.6253, 1.217", \
            "0.1887, 0.2209, 0.3038, 0.421, 0.6837, 1.234" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1396, 0.1561, 0.1983, 0.2901, 0.4894, 0.8215", \
            "0.1754, 0.1919, 0.2342, 0.3265, 0.5256, 0.8545", \
            "0.2462, 0.2625, 0.3057, 0.4009, 0.5997, 0.9284", \
            "0.4823, 0.5233, 0.6139, 0.7395, 0.9439, 1.274", \
            "0.6008, 0.6536, 0.7804, 0.9625, 1.201, 1.538" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02725, 0.03948, 0.08118, 0.1951, 0.4604, 0.9054", \
            "0.03061, 0.04229, 0.08293, 0.1958, 0.4604, 0.9054", \
            "0.05201, 0.0632, 0.09696, 0.203, 0.463, 0.9058", \
            "0.118, 0.1377, 0.1768, 0.2517, 0.4801, 0.9133", \
            "0.1864, 0.2127, 0.2733, 0.3532, 0.5401, 0.9374" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.006573, 0.006738, 0.007017, 0.007274, 0.007228, 0.007292", \
            "0.006389, 0.006501, 0.006751, 0.006982, 0.007085, 0.007125", \
            "0.006512, 0.006532, 0.006681, 0.006902, 0.007054, 0.007121", \
            "0.009483, 0.009272, 0.009169, 0.009242, 0.009382, 0.009489", \
            "0.01506, 0.01457, 0.01419, 0.0141, 0.01416, 0.01425" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01146, 0.01172, 0.01197, 0.01224, 0.01216, 0.01223", \
            "0.01134, 0.01148, 0.01179, 0.01202, 0.01222, 0.01226", \
            "0.01153, 0.01153, 0.01175, 0.01201, 0.01216, 0.01226", \
            "0.01463, 0.0144, 0.01428, 0.0144, 0.01461, 0.01473", \
            "0.02043, 0.01991, 0.01951, 0.01944, 0.01956, 0.0197" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.004747, 0.004913, 0.005199, 0.005418, 0.005415, 0.005405", \
            "0.004524, 0.004635, 0.004883, 0.005117, 0.005217, 0.005256", \
            "0.004644, 0.004661, 0.004799, 0.005017, 0.005168, 0.005235", \
            "0.008043, 0.0078, 0.007671, 0.007737, 0.007879, 0.007988", \
            "0.01444, 0.01389, 0.01344, 0.01331, 0.01337, 0.01347" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0133, 0.01359, 0.01383, 0.01409, 0.01412, 0.01419", \
            "0.01314, 0.01328, 0.0136, 0.01384, 0.01407, 0.01414", \
            "0.01334, 0.01337, 0.01354, 0.01381, 0.01399, 0.01409", \
            "0.01685, 0.01658, 0.01644, 0.01655, 0.01677, 0.01691", \
            "0.02352, 0.02295, 0.0224, 0.02235, 0.02246, 0.02263" \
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
            "0.003541, 0.003644, 0.003913, 0.004177, 0.004451, 0.004488", \
            "0.005209, 0.005145, 0.005225, 0.005431, 0.005651, 0.005731", \
            "0.01953, 0.01889, 0.01844, 0.0184, 0.0185, 0.01861", \
            "0.04115, 0.04003, 0.03861, 0.03802, 0.03788, 0.0379" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01583, 0.01605, 0.01639, 0.01651, 0.01645, 0.01614", \
            "0.01532, 0.01545, 0.01574, 0.016, 0.01621, 0.01623", \
            "0.01688, 0.0168, 0.01691, 0.01714, 0.01733, 0.0174", \
            "0.03116, 0.03054, 0.03004, 0.03001, 0.0302, 0.03032", \
            "0.05304, 0.05198, 0.05055, 0.04997, 0.04987, 0.04996" \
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
            "0.01655, 0.01668, 0.01692, 0.01712, 0.01713, 0.01717", \
            "0.01702, 0.01714, 0.01737, 0.01758, 0.01765, 0.0177", \
            "0.02062, 0.02069, 0.02088, 0.0211, 0.02131, 0.02121", \
            "0.02513, 0.02517, 0.02531, 0.02552, 0.02555, 0.02559" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01023, 0.01043, 0.01069, 0.01101, 0.01104, 0.01108", \
            "0.009621, 0.009786, 0.0101, 0.01033, 0.01058, 0.01062", \
            "0.009695, 0.009842, 0.01013, 0.01034, 0.01047, 0.01051", \
            "0.01271, 0.0128, 0.01302, 0.01324, 0.01337, 0.01342", \
            "0.01711, 0.01714, 0.01731, 0.01753, 0.0177, 0.01777" \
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
            "0.01005, 0.01016, 0.01042, 0.01065, 0.01079, 0.01083", \
            "0.01112, 0.01114, 0.0113, 0.01151, 0.01165, 0.01171", \
            "0.02007, 0.01979, 0.01966, 0.01975, 0.0199, 0.01991", \
            "0.03314, 0.0326, 0.03196, 0.03177, 0.03171, 0.03175" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01303, 0.01324, 0.01354, 0.01376, 0.01374, 0.01361", \
            "0.01247, 0.01262, 0.01292, 0.01317, 0.01339, 0.01343", \
            "0.01329, 0.01332, 0.01352, 0.01374, 0.0139, 0.01395", \
            "0.02194, 0.02167, 0.02153, 0.02162, 0.02178, 0.02187", \
            "0.03507, 0.03456, 0.03393, 0.03375, 0.03379, 0.03386" \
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
