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
    cell_leakage_power : 152.4;
    leakage_power () {
      value : 174.8;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 165.2;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 173.8;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 141;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 129.6;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 165;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 128.6;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 140.8;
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
            "0.07956, 0.09234, 0.135, 0.2454, 0.4931, 0.9073", \
            "0.1136, 0.1263, 0.1689, 0.2798, 0.527, 0.9398", \
            "0.1924, 0.207, 0.2502, 0.3611, 0.6091, 1.022", \
            "0.3328, 0.3576, 0.4109, 0.5218, 0.7696, 1.182", \
            "0.4304, 0.4632, 0.5332, 0.6508, 0.8989, 1.312" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01758, 0.03225, 0.09113, 0.2508, 0.6105, 1.21", \
            "0.01779, 0.0324, 0.09124, 0.251, 0.6104, 1.21", \
            "0.02554, 0.03756, 0.09281, 0.2513, 0.6107, 1.21", \
            "0.05138, 0.06474, 0.1071, 0.2548, 0.6124, 1.211", \
            "0.0735, 0.09136, 0.134, 0.2657, 0.6156, 1.213" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08293, 0.09459, 0.1296, 0.2177, 0.4152, 0.7445", \
            "0.1136, 0.1252, 0.1603, 0.2486, 0.4453, 0.7739", \
            "0.1872, 0.2008, 0.2377, 0.3269, 0.5245, 0.8531", \
            "0.3116, 0.3335, 0.3805, 0.4715, 0.6693, 0.9985", \
            "0.3906, 0.4197, 0.4811, 0.5807, 0.7798, 1.109" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01598, 0.02708, 0.06997, 0.188, 0.4551, 0.9004", \
            "0.01612, 0.02726, 0.07012, 0.1882, 0.4552, 0.9003", \
            "0.02291, 0.03283, 0.07304, 0.1892, 0.4553, 0.9004", \
            "0.04662, 0.05718, 0.08934, 0.1952, 0.4588, 0.9026", \
            "0.06813, 0.08214, 0.1148, 0.209, 0.4637, 0.9054" \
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
            "0.0843, 0.09709, 0.1397, 0.2502, 0.4981, 0.9115", \
            "0.116, 0.1288, 0.1714, 0.2823, 0.5299, 0.9426", \
            "0.1947, 0.2093, 0.2525, 0.3635, 0.6115, 1.024", \
            "0.3348, 0.3596, 0.4129, 0.5239, 0.7718, 1.185", \
            "0.4322, 0.465, 0.535, 0.6526, 0.9008, 1.314" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01758, 0.03224, 0.09113, 0.2508, 0.6105, 1.21", \
            "0.01777, 0.03241, 0.09118, 0.2509, 0.6105, 1.21", \
            "0.02536, 0.03746, 0.09279, 0.2513, 0.6107, 1.21", \
            "0.05126, 0.06461, 0.1071, 0.2549, 0.6126, 1.211", \
            "0.0735, 0.09138, 0.1339, 0.2657, 0.6158, 1.213" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.07763, 0.0893, 0.1243, 0.2124, 0.4093, 0.7394", \
            "0.1114, 0.123, 0.1581, 0.2465, 0.4432, 0.7717", \
            "0.1857, 0.1994, 0.2364, 0.3258, 0.5235, 0.852", \
            "0.3111, 0.333, 0.38, 0.4711, 0.6691, 0.9986", \
            "0.3905, 0.4196, 0.481, 0.5806, 0.7799, 1.109" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01592, 0.02704, 0.06995, 0.188, 0.4552, 0.9003", \
            "0.01605, 0.02723, 0.07001, 0.1883, 0.4553, 0.9002", \
            "0.02303, 0.03296, 0.07329, 0.1894, 0.4553, 0.9004", \
            "0.04661, 0.05719, 0.0894, 0.1955, 0.4592, 0.903", \
            "0.06809, 0.08207, 0.1148, 0.2093, 0.464, 0.9056" \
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
            "0.1151, 0.1278, 0.1705, 0.2809, 0.5281, 0.9429", \
            "0.1498, 0.1626, 0.2055, 0.3174, 0.5679, 0.9806", \
            "0.2175, 0.2303, 0.273, 0.3846, 0.6356, 1.048", \
            "0.3394, 0.3522, 0.395, 0.5063, 0.7561, 1.169", \
            "0.4275, 0.4404, 0.4832, 0.5944, 0.8436, 1.256" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01757, 0.03226, 0.09113, 0.2508, 0.6105, 1.21", \
            "0.01757, 0.03231, 0.0912, 0.251, 0.6105, 1.21", \
            "0.01759, 0.03228, 0.0912, 0.2508, 0.6107, 1.21", \
            "0.01813, 0.03261, 0.09128, 0.2509, 0.6104, 1.21", \
            "0.01894, 0.03307, 0.09137, 0.2511, 0.6106, 1.21" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1224, 0.134, 0.1691, 0.2571, 0.4543, 0.7846", \
            "0.1558, 0.1675, 0.2027, 0.292, 0.4905, 0.8191", \
            "0.2241, 0.2358, 0.271, 0.3603, 0.559, 0.8877", \
            "0.3408, 0.3525, 0.3878, 0.4768, 0.6754, 1.004", \
            "0.422, 0.4339, 0.4693, 0.5582, 0.756, 1.085" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01597, 0.02712, 0.06996, 0.188, 0.4551, 0.9002", \
            "0.01598, 0.02715, 0.07003, 0.1881, 0.4555, 0.9003", \
            "0.01605, 0.0272, 0.07009, 0.1884, 0.4554, 0.9004", \
            "0.01652, 0.02755, 0.07024, 0.1882, 0.4555, 0.9004", \
            "0.01723, 0.02811, 0.07041, 0.1884, 0.4554, 0.9004" \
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
            "0.09146, 0.1042, 0.1469, 0.2571, 0.5043, 0.9173", \
            "0.1236, 0.1364, 0.1791, 0.2902, 0.5388, 0.9516", \
            "0.1853, 0.1983, 0.2411, 0.3523, 0.6017, 1.014", \
            "0.2948, 0.3093, 0.3526, 0.4636, 0.712, 1.125", \
            "0.3713, 0.3879, 0.4322, 0.5432, 0.7914, 1.204" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01745, 0.03219, 0.09112, 0.2508, 0.6104, 1.21", \
            "0.01748, 0.03223, 0.09122, 0.2511, 0.6107, 1.21", \
            "0.01887, 0.03308, 0.0914, 0.2511, 0.6105, 1.21", \
            "0.02432, 0.03684, 0.09264, 0.2513, 0.6104, 1.21", \
            "0.03003, 0.04179, 0.09446, 0.2519, 0.6108, 1.21" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08433, 0.09601, 0.131, 0.2189, 0.4158, 0.7448", \
            "0.1168, 0.1285, 0.1636, 0.2525, 0.4505, 0.7791", \
            "0.1769, 0.1887, 0.2241, 0.313, 0.5111, 0.8397", \
            "0.2892, 0.3026, 0.3394, 0.4285, 0.6262, 0.9547", \
            "0.3703, 0.3854, 0.4238, 0.5135, 0.7111, 1.04" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01585, 0.02701, 0.06995, 0.188, 0.4551, 0.9003", \
            "0.01591, 0.02712, 0.07005, 0.1882, 0.4553, 0.9004", \
            "0.01698, 0.02793, 0.0703, 0.1881, 0.4553, 0.9003", \
            "0.02183, 0.032, 0.0727, 0.1888, 0.4554, 0.9004", \
            "0.02707, 0.03679, 0.07542, 0.1901, 0.4558, 0.9005" \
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
            "0.1151, 0.1278, 0.1705, 0.2809, 0.5281, 0.9429", \
            "0.1498, 0.1626, 0.2055, 0.3174, 0.5679, 0.9806", \
            "0.2175, 0.2303, 0.273, 0.3846, 0.6356, 1.048", \
            "0.3394, 0.3522, 0.395, 0.5063, 0.7561, 1.169", \
            "0.4275, 0.4404, 0.4832, 0.5944, 0.8436, 1.256" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01757, 0.03226, 0.09113, 0.2508, 0.6105, 1.21", \
            "0.01757, 0.03231, 0.09122, 0.2511, 0.6107, 1.21", \
            "0.01887, 0.03308, 0.0914, 0.2511, 0.6107, 1.21", \
            "0.02432, 0.03684, 0.09264, 0.2513, 0.6104, 1.21", \
            "0.03003, 0.04179, 0.09446, 0.2519, 0.6108, 1.21" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1224, 0.134, 0.1691, 0.2571, 0.4543, 0.7846", \
            "0.1558, 0.1675, 0.2027, 0.292, 0.4905, 0.8191", \
            "0.2241, 0.2358, 0.271, 0.3603, 0.559, 0.8877", \
            "0.3408, 0.3525, 0.3878, 0.4768, 0.6754, 1.004", \
            "0.422, 0.4339, 0.4693, 0.5582, 0.756, 1.085" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01597, 0.02712, 0.06996, 0.188, 0.4551, 0.9003", \
            "0.01598, 0.02715, 0.07005, 0.1882, 0.4555, 0.9004", \
            "0.01698, 0.02793, 0.0703, 0.1884, 0.4554, 0.9004", \
            "0.02183, 0.032, 0.0727, 0.1888, 0.4555, 0.9004", \
            "0.02707, 0.03679, 0.07542, 0.1901, 0.4558, 0.9005" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.0000578, 0.0001453, 0.0004031, 0.0005381, 0.0006167, 0.000658", \
            "-0.0002474, -0.00008417, 0.0001488, 0.0001568, 0.0004235, 0.0004348", \
            "0.000376, 0.0004501, 0.0006331, 0.0008557, 0.001134, 0.001181", \
            "0.004382, 0.004297, 0.004315, 0.004444, 0.004602, 0.004692", \
            "0.01012, 0.009866, 0.009713, 0.009746, 0.009858, 0.009952" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0148, 0.01504, 0.01527, 0.01532, 0.01531, 0.01465", \
            "0.01465, 0.01486, 0.01508, 0.01496, 0.01492, 0.01483", \
            "0.01519, 0.0153, 0.01554, 0.01574, 0.01596, 0.01591", \
            "0.01904, 0.01897, 0.01904, 0.01922, 0.01936, 0.0194", \
            "0.02474, 0.02449, 0.02438, 0.02447, 0.02462, 0.02471" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.002418, 0.002622, 0.002888, 0.003025, 0.003249, 0.003137", \
            "0.002296, 0.002466, 0.002704, 0.002675, 0.002905, 0.002916", \
            "0.002948, 0.003025, 0.00321, 0.003426, 0.003712, 0.003756", \
            "0.006972, 0.006888, 0.006906, 0.007037, 0.007192, 0.007282", \
            "0.01272, 0.01246, 0.01231, 0.01234, 0.01245, 0.01255" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01213, 0.01238, 0.01261, 0.01267, 0.01254, 0.01191", \
            "0.01199, 0.0122, 0.01243, 0.01235, 0.01228, 0.0122", \
            "0.01255, 0.01266, 0.0129, 0.01309, 0.01332, 0.01327", \
            "0.01642, 0.01635, 0.01642, 0.0166, 0.01674, 0.01678", \
            "0.02213, 0.02188, 0.02176, 0.02186, 0.02201, 0.0221" \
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
            "0.002418, 0.002615, 0.00287, 0.002975, 0.002856, 0.004054", \
            "0.002083, 0.002285, 0.002566, 0.00297, 0.002777, 0.002778", \
            "0.002306, 0.002501, 0.002757, 0.002786, 0.003325, 0.003341", \
            "0.004734, 0.004907, 0.005158, 0.005257, 0.004796, 0.004797", \
            "0.008682, 0.008838, 0.009094, 0.009306, 0.009446, 0.009456" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02253, 0.02276, 0.02299, 0.02303, 0.02288, 0.02347", \
            "0.02228, 0.02252, 0.02274, 0.02288, 0.02215, 0.02209", \
            "0.02259, 0.02282, 0.02306, 0.02312, 0.02367, 0.02361", \
            "0.02506, 0.02527, 0.02553, 0.02562, 0.02589, 0.0259", \
            "0.02901, 0.0292, 0.02947, 0.0295, 0.02944, 0.02932" \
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
            "0.0114, 0.01161, 0.01187, 0.01195, 0.01212, 0.01135", \
            "0.01098, 0.01118, 0.01143, 0.01123, 0.01149, 0.01154", \
            "0.01123, 0.01139, 0.01164, 0.01176, 0.01194, 0.01193", \
            "0.01406, 0.01416, 0.01438, 0.01454, 0.01476, 0.01479", \
            "0.01856, 0.01862, 0.0188, 0.01897, 0.01908, 0.01907" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01049, 0.01075, 0.01097, 0.01102, 0.011, 0.01068", \
            "0.009969, 0.01021, 0.01045, 0.01027, 0.01041, 0.01042", \
            "0.01016, 0.01036, 0.01063, 0.01074, 0.01077, 0.01078", \
            "0.01294, 0.01308, 0.01334, 0.01356, 0.01375, 0.01378", \
            "0.01741, 0.0175, 0.01773, 0.01793, 0.01799, 0.01803" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.00691, 0.007112, 0.007371, 0.007462, 0.007488, 0.007703", \
            "0.006532, 0.006733, 0.006997, 0.007102, 0.007133, 0.00716", \
            "0.006767, 0.006946, 0.007199, 0.007272, 0.007632, 0.007637", \
            "0.009399, 0.009536, 0.00977, 0.009897, 0.009776, 0.009792", \
            "0.01362, 0.01373, 0.01395, 0.01414, 0.01426, 0.01427" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01651, 0.01676, 0.01698, 0.01702, 0.01694, 0.01707", \
            "0.01613, 0.01636, 0.0166, 0.01657, 0.01628, 0.01625", \
            "0.01637, 0.01659, 0.01684, 0.01693, 0.01722, 0.0172", \
            "0.019, 0.01917, 0.01943, 0.01959, 0.01982, 0.01984", \
            "0.02321, 0.02335, 0.0236, 0.02372, 0.02372, 0.02367" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006104;
      rise_capacitance : 0.006105;
      rise_capacitance_range (0.002228, 0.009981);
      fall_capacitance : 0.006104;
      fall_capacitance_range (0.002228, 0.00998);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006648");
        }
        fall_power (scalar) {
          values ("0.0006646");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006352;
      rise_capacitance : 0.006352;
      rise_capacitance_range (0.002338, 0.01037);
      fall_capacitance : 0.006352;
      fall_capacitance_range (0.002338, 0.01036);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001779");
        }
        fall_power (scalar) {
          values ("0.001779");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006597;
      rise_capacitance : 0.006597;
      rise_capacitance_range (0.005464, 0.007725);
      fall_capacitance : 0.006597;
      fall_capacitance_range (0.005465, 0.007726);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001307");
        }
        fall_power (scalar) {
          values ("0.009323");
        }
      }
    }
  }
}
