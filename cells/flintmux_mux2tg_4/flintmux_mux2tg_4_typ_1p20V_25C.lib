/* flintmux_mux2tg_4_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_4_typ_1p20V_25C) {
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
  operating_conditions (flintmux_mux2tg_4_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_mux2tg_4_typ_1p20V_25C;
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
  cell (flintmux_mux2tg_4) {
    area : 23.5872;
    cell_leakage_power : 332.6;
    leakage_power () {
      value : 413.4;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 403.8;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 412.4;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 263;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 251.6;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 403.6;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 250.6;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 262.8;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.004;
      max_capacitance : 0.6;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.11, 0.1267, 0.172, 0.2832, 0.5308", \
            "0.1442, 0.1608, 0.2061, 0.3173, 0.5648", \
            "0.2409, 0.2595, 0.3056, 0.4167, 0.6648", \
            "0.4411, 0.4703, 0.5318, 0.6443, 0.8905", \
            "0.5902, 0.6261, 0.7053, 0.8279, 1.072" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02545, 0.03939, 0.09489, 0.253, 0.6125", \
            "0.02559, 0.03949, 0.09507, 0.2531, 0.6124", \
            "0.03323, 0.04554, 0.0969, 0.2532, 0.6127", \
            "0.06928, 0.08396, 0.1249, 0.2622, 0.6151", \
            "0.1031, 0.1204, 0.164, 0.2817, 0.6204" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1214, 0.1383, 0.1799, 0.271, 0.4688", \
            "0.1515, 0.1684, 0.21, 0.3006, 0.498", \
            "0.2446, 0.2627, 0.3054, 0.3967, 0.5948", \
            "0.4332, 0.4601, 0.5166, 0.6136, 0.8112", \
            "0.5653, 0.5981, 0.6695, 0.7778, 0.9759" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.0277, 0.03976, 0.0813, 0.196, 0.4619", \
            "0.02774, 0.03985, 0.08148, 0.1962, 0.462", \
            "0.03414, 0.04497, 0.08381, 0.1967, 0.4622", \
            "0.07007, 0.08192, 0.1144, 0.212, 0.4675", \
            "0.1039, 0.1175, 0.1515, 0.2361, 0.477" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1154, 0.1321, 0.1775, 0.2886, 0.5361", \
            "0.147, 0.1636, 0.2089, 0.32, 0.5676", \
            "0.2431, 0.2616, 0.3077, 0.4187, 0.6668", \
            "0.4431, 0.4723, 0.5337, 0.6462, 0.8927", \
            "0.5921, 0.6279, 0.7072, 0.8298, 1.074" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02543, 0.03938, 0.09487, 0.253, 0.6124", \
            "0.02556, 0.03951, 0.09499, 0.253, 0.6125", \
            "0.03303, 0.04537, 0.09684, 0.2533, 0.6127", \
            "0.0691, 0.08377, 0.1247, 0.2622, 0.6153", \
            "0.1031, 0.1203, 0.1639, 0.2817, 0.6206" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1165, 0.1334, 0.175, 0.2661, 0.4636", \
            "0.1496, 0.1665, 0.2081, 0.2988, 0.4963", \
            "0.244, 0.2623, 0.305, 0.3963, 0.5944", \
            "0.4333, 0.4602, 0.5168, 0.6139, 0.8117", \
            "0.5658, 0.5985, 0.67, 0.7783, 0.9766" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02769, 0.03974, 0.08126, 0.196, 0.4619", \
            "0.0277, 0.03984, 0.08136, 0.1963, 0.4621", \
            "0.03435, 0.04519, 0.08394, 0.1966, 0.4622", \
            "0.07017, 0.08206, 0.1146, 0.2122, 0.468", \
            "0.104, 0.1175, 0.1515, 0.2361, 0.4774" \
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
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.146, 0.1626, 0.2079, 0.319, 0.5663", \
            "0.1807, 0.1974, 0.243, 0.355, 0.6041", \
            "0.2487, 0.2653, 0.3108, 0.4229, 0.6724", \
            "0.3723, 0.389, 0.4345, 0.5463, 0.7952", \
            "0.4621, 0.4789, 0.5245, 0.6362, 0.8849" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02545, 0.0394, 0.09489, 0.253, 0.6125", \
            "0.02547, 0.0395, 0.09493, 0.2531, 0.6126", \
            "0.02537, 0.03939, 0.09499, 0.2532, 0.6127", \
            "0.02584, 0.03969, 0.09506, 0.2531, 0.6127", \
            "0.02651, 0.04026, 0.09521, 0.2532, 0.6127" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1609, 0.1778, 0.2194, 0.3103, 0.5078", \
            "0.1944, 0.2113, 0.2531, 0.3449, 0.5441", \
            "0.263, 0.2799, 0.3216, 0.4134, 0.6124", \
            "0.3808, 0.3977, 0.4394, 0.531, 0.7297", \
            "0.4632, 0.4802, 0.522, 0.6135, 0.8122" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02769, 0.03975, 0.08129, 0.196, 0.4619", \
            "0.02774, 0.03982, 0.08136, 0.1963, 0.4621", \
            "0.02766, 0.03977, 0.08146, 0.1961, 0.462", \
            "0.02791, 0.04001, 0.08149, 0.1964, 0.4621", \
            "0.02827, 0.04029, 0.08168, 0.1962, 0.4622" \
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
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1219, 0.1386, 0.1839, 0.2949, 0.542", \
            "0.1541, 0.1708, 0.2162, 0.3275, 0.5754", \
            "0.2175, 0.2344, 0.2799, 0.3917, 0.6405", \
            "0.3347, 0.353, 0.3993, 0.5106, 0.7591", \
            "0.4207, 0.4411, 0.4891, 0.6003, 0.8484" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02538, 0.03933, 0.09486, 0.253, 0.6125", \
            "0.02546, 0.03945, 0.09504, 0.2531, 0.6124", \
            "0.02647, 0.04025, 0.09532, 0.2532, 0.6127", \
            "0.03125, 0.04418, 0.0968, 0.2535, 0.6127", \
            "0.03746, 0.05019, 0.09979, 0.2541, 0.6125" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1227, 0.1396, 0.1812, 0.2721, 0.4695", \
            "0.155, 0.172, 0.2136, 0.3044, 0.5033", \
            "0.2154, 0.2324, 0.2742, 0.3657, 0.5643", \
            "0.3354, 0.353, 0.3955, 0.4871, 0.6856", \
            "0.4276, 0.4468, 0.4909, 0.5829, 0.7812" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02768, 0.03974, 0.08129, 0.196, 0.4619", \
            "0.02771, 0.03982, 0.08135, 0.1964, 0.4619", \
            "0.02814, 0.04016, 0.08165, 0.1964, 0.462", \
            "0.03125, 0.04285, 0.08314, 0.1967, 0.462", \
            "0.03703, 0.04811, 0.08649, 0.198, 0.4621" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.146, 0.1626, 0.2079, 0.319, 0.5663", \
            "0.1807, 0.1974, 0.243, 0.355, 0.6041", \
            "0.2487, 0.2653, 0.3108, 0.4229, 0.6724", \
            "0.3723, 0.389, 0.4345, 0.5463, 0.7952", \
            "0.4621, 0.4789, 0.5245, 0.6362, 0.8849" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02545, 0.0394, 0.09489, 0.253, 0.6125", \
            "0.02547, 0.0395, 0.09504, 0.2531, 0.6126", \
            "0.02647, 0.04025, 0.09532, 0.2532, 0.6127", \
            "0.03125, 0.04418, 0.0968, 0.2535, 0.6127", \
            "0.03746, 0.05019, 0.09979, 0.2541, 0.6127" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1609, 0.1778, 0.2194, 0.3103, 0.5078", \
            "0.1944, 0.2113, 0.2531, 0.3449, 0.5441", \
            "0.263, 0.2799, 0.3216, 0.4134, 0.6124", \
            "0.3808, 0.3977, 0.4394, 0.531, 0.7297", \
            "0.4632, 0.4802, 0.522, 0.6135, 0.8122" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02769, 0.03975, 0.08129, 0.196, 0.4619", \
            "0.02774, 0.03982, 0.08136, 0.1964, 0.4621", \
            "0.02814, 0.04016, 0.08165, 0.1964, 0.462", \
            "0.03125, 0.04285, 0.08314, 0.1967, 0.4621", \
            "0.03703, 0.04811, 0.08649, 0.198, 0.4622" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01301, 0.01356, 0.01462, 0.01534, 0.01562", \
            "0.0127, 0.01319, 0.01413, 0.0148, 0.01502", \
            "0.01326, 0.01333, 0.01392, 0.01471, 0.0151", \
            "0.01892, 0.01746, 0.01687, 0.01707, 0.01752", \
            "0.02747, 0.02444, 0.02246, 0.02197, 0.02212" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02742, 0.0281, 0.02927, 0.02979, 0.02836", \
            "0.02722, 0.0278, 0.02896, 0.0294, 0.03008", \
            "0.02776, 0.02784, 0.02863, 0.02946, 0.02977", \
            "0.03359, 0.0319, 0.03132, 0.03171, 0.03226", \
            "0.04215, 0.03893, 0.03674, 0.03643, 0.03675" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01569, 0.01625, 0.01735, 0.01805, 0.01832", \
            "0.01538, 0.01591, 0.01707, 0.01753, 0.01772", \
            "0.01591, 0.01599, 0.01659, 0.0174, 0.01777", \
            "0.02156, 0.02012, 0.01953, 0.01973, 0.02018", \
            "0.03011, 0.02709, 0.02512, 0.02463, 0.02479" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02484, 0.02551, 0.02671, 0.02723, 0.02747", \
            "0.02456, 0.02516, 0.02627, 0.02677, 0.02748", \
            "0.0251, 0.02517, 0.02595, 0.0268, 0.02709", \
            "0.03094, 0.02923, 0.02865, 0.02905, 0.0296", \
            "0.03949, 0.03627, 0.03408, 0.03377, 0.03409" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01551, 0.01608, 0.01713, 0.01778, 0.01816", \
            "0.01518, 0.01571, 0.01665, 0.01754, 0.01823", \
            "0.0154, 0.01594, 0.01699, 0.01771, 0.01786", \
            "0.01781, 0.0183, 0.01928, 0.02005, 0.02035", \
            "0.02174, 0.02217, 0.02311, 0.02374, 0.0241" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03503, 0.03583, 0.03699, 0.03744, 0.0362", \
            "0.03497, 0.03556, 0.0367, 0.03724, 0.03668", \
            "0.03523, 0.03588, 0.03703, 0.03787, 0.03801", \
            "0.03772, 0.03828, 0.03941, 0.04016, 0.04041", \
            "0.04163, 0.04216, 0.04325, 0.04397, 0.04417" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02467, 0.02519, 0.02642, 0.02686, 0.02673", \
            "0.0242, 0.02477, 0.02565, 0.02646, 0.02375", \
            "0.02438, 0.02488, 0.02583, 0.0265, 0.02713", \
            "0.02722, 0.02742, 0.02814, 0.0289, 0.02931", \
            "0.03179, 0.03173, 0.03224, 0.033, 0.03358" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02302, 0.02377, 0.02485, 0.02549, 0.0256", \
            "0.02258, 0.02322, 0.02446, 0.0248, 0.02493", \
            "0.02274, 0.02328, 0.0244, 0.02515, 0.02543", \
            "0.02549, 0.02574, 0.02667, 0.02748, 0.02781", \
            "0.03006, 0.03002, 0.03072, 0.03156, 0.03207" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02009, 0.02063, 0.02177, 0.02232, 0.02244", \
            "0.01969, 0.02024, 0.02115, 0.022, 0.02099", \
            "0.01989, 0.02041, 0.02141, 0.0221, 0.02249", \
            "0.02251, 0.02286, 0.02371, 0.02448, 0.02483", \
            "0.02676, 0.02695, 0.02767, 0.02837, 0.02884" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02903, 0.0298, 0.03092, 0.03146, 0.0309", \
            "0.02877, 0.02939, 0.03058, 0.03102, 0.03081", \
            "0.02898, 0.02958, 0.03071, 0.03151, 0.03172", \
            "0.0316, 0.03201, 0.03304, 0.03382, 0.03411", \
            "0.03585, 0.03609, 0.03699, 0.03776, 0.03812" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006122;
      rise_capacitance : 0.006123;
      rise_capacitance_range (0.002247, 0.009999);
      fall_capacitance : 0.006122;
      fall_capacitance_range (0.002246, 0.009998);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006177");
        }
        fall_power (scalar) {
          values ("0.0006175");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006408;
      rise_capacitance : 0.006408;
      rise_capacitance_range (0.002355, 0.01046);
      fall_capacitance : 0.006408;
      fall_capacitance_range (0.002355, 0.01046);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001789");
        }
        fall_power (scalar) {
          values ("0.001789");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006593;
      rise_capacitance : 0.006593;
      rise_capacitance_range (0.00546, 0.007722);
      fall_capacitance : 0.006593;
      fall_capacitance_range (0.00546, 0.007723);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001303");
        }
        fall_power (scalar) {
          values ("0.009433");
        }
      }
    }
  }
}
