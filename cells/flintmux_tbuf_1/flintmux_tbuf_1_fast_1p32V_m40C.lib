/* flintmux_tbuf_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_1_fast_1p32V_m40C) {
  comment : "flintmux fast_1p32V_m40C: post-layout, own ngspice characterization";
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (flintmux_tbuf_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_tbuf_1_fast_1p32V_m40C;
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
  cell (flintmux_tbuf_1) {
    area : 16.3296;
    cell_footprint : "tbuf";
    cell_leakage_power : 250.9;
    leakage_power () {
      value : 478.1;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 103.1;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 354.7;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 67.7;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      three_state : "TE_B";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04211, 0.06011, 0.1199, 0.275, 0.6227, 1.203", \
            "0.06544, 0.08286, 0.1431, 0.2989, 0.6468, 1.227", \
            "0.09986, 0.1178, 0.1774, 0.3338, 0.6827, 1.263", \
            "0.1611, 0.1854, 0.2482, 0.405, 0.7539, 1.334", \
            "0.206, 0.2348, 0.307, 0.467, 0.8195, 1.4" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0187, 0.04052, 0.1227, 0.342, 0.8353, 1.657", \
            "0.01999, 0.04106, 0.1228, 0.3422, 0.8355, 1.657", \
            "0.02663, 0.04428, 0.1238, 0.3426, 0.8354, 1.657", \
            "0.04441, 0.06279, 0.1318, 0.3462, 0.8368, 1.658", \
            "0.06192, 0.08223, 0.148, 0.3563, 0.8432, 1.66" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04197, 0.05548, 0.09873, 0.2104, 0.4607, 0.8782", \
            "0.0658, 0.07949, 0.1233, 0.2363, 0.4855, 0.9028", \
            "0.09851, 0.1137, 0.1579, 0.2709, 0.5218, 0.9391", \
            "0.1525, 0.1732, 0.2236, 0.3377, 0.5891, 1.007", \
            "0.1875, 0.2123, 0.2722, 0.3918, 0.6482, 1.067" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01424, 0.02895, 0.08557, 0.2372, 0.5784, 1.147", \
            "0.01623, 0.03021, 0.08588, 0.2377, 0.5787, 1.147", \
            "0.02308, 0.03518, 0.08783, 0.2385, 0.5789, 1.147", \
            "0.04121, 0.05404, 0.09929, 0.2438, 0.5814, 1.148", \
            "0.05919, 0.0735, 0.1181, 0.2563, 0.5907, 1.153" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02666, 0.04238, 0.1006, 0.2551, 0.6032, 1.183", \
            "0.04226, 0.06301, 0.1232, 0.2781, 0.6262, 1.206", \
            "0.04418, 0.08482, 0.1762, 0.3422, 0.6909, 1.271", \
            "-0.08149, 0.02159, 0.2279, 0.519, 0.9417, 1.528", \
            "-0.343, -0.1733, 0.1585, 0.6015, 1.175, 1.859" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01875, 0.04039, 0.1228, 0.3422, 0.8358, 1.658", \
            "0.028, 0.04753, 0.124, 0.3428, 0.8358, 1.658", \
            "0.05944, 0.08474, 0.1574, 0.3506, 0.8359, 1.658", \
            "0.1648, 0.2099, 0.3137, 0.5089, 0.9129, 1.673", \
            "0.2844, 0.3503, 0.4932, 0.7268, 1.141, 1.813" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03881, 0.05095, 0.09326, 0.2049, 0.4556, 0.8728", \
            "0.06012, 0.07276, 0.1156, 0.2283, 0.478, 0.8953", \
            "0.08673, 0.1009, 0.1445, 0.2573, 0.5085, 0.9259", \
            "0.1274, 0.1476, 0.1973, 0.3119, 0.5636, 0.9814", \
            "0.1481, 0.175, 0.2343, 0.3541, 0.6097, 1.029" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01407, 0.02907, 0.08561, 0.2373, 0.5787, 1.148", \
            "0.01491, 0.02982, 0.08588, 0.2377, 0.5789, 1.147", \
            "0.01778, 0.03184, 0.08669, 0.2382, 0.579, 1.148", \
            "0.0281, 0.04188, 0.09262, 0.2406, 0.58, 1.148", \
            "0.03965, 0.05431, 0.1031, 0.2473, 0.5851, 1.15" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02975, 0.02975, 0.02975, 0.02975, 0.02975, 0.02975", \
            "0.04978, 0.04978, 0.04978, 0.04978, 0.04978, 0.04978", \
            "0.07064, 0.07064, 0.07064, 0.07064, 0.07064, 0.07064", \
            "0.1107, 0.1107, 0.1107, 0.1107, 0.1107, 0.1107", \
            "0.1389, 0.1389, 0.1389, 0.1389, 0.1389, 0.1389" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01492, 0.01492, 0.01492, 0.01492, 0.01492, 0.01492", \
            "0.03153, 0.03153, 0.03153, 0.03153, 0.03153, 0.03153", \
            "0.05923, 0.05923, 0.05923, 0.05923, 0.05923, 0.05923", \
            "0.1458, 0.1458, 0.1458, 0.1458, 0.1458, 0.1458", \
            "0.2423, 0.2423, 0.2423, 0.2423, 0.2423, 0.2423" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01692, 0.01692, 0.01692, 0.01692, 0.01692, 0.01692", \
            "0.02249, 0.02249, 0.02249, 0.02249, 0.02249, 0.02249", \
            "0.04467, 0.04467, 0.04467, 0.04467, 0.04467, 0.04467", \
            "0.1357, 0.1357, 0.1357, 0.1357, 0.1357, 0.1357", \
            "0.2678, 0.2678, 0.2678, 0.2678, 0.2678, 0.2678" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02279, 0.02279, 0.02279, 0.02279, 0.02279, 0.02279", \
            "0.07783, 0.07783, 0.07783, 0.07783, 0.07783, 0.07783", \
            "0.2491, 0.2491, 0.2491, 0.2491, 0.2491, 0.2491", \
            "0.9386, 0.9386, 0.9386, 0.9386, 0.9386, 0.9386", \
            "1.868, 1.868, 1.868, 1.868, 1.868, 1.868" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.004811, 0.005288, 0.005601, 0.005516, 0.005801, 0.005895", \
            "0.004676, 0.004974, 0.005465, 0.006232, 0.005769, 0.005809", \
            "0.006727, 0.006832, 0.007165, 0.007662, 0.007906, 0.007966", \
            "0.01782, 0.01761, 0.01761, 0.01781, 0.01808, 0.01821", \
            "0.03379, 0.03318, 0.03285, 0.03286, 0.03303, 0.03316" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01222, 0.01269, 0.013, 0.01285, 0.01294, 0.01289", \
            "0.01226, 0.01259, 0.01311, 0.01318, 0.01326, 0.01315", \
            "0.01445, 0.01459, 0.01498, 0.01542, 0.01563, 0.01555", \
            "0.02576, 0.02546, 0.02552, 0.0258, 0.02598, 0.02601", \
            "0.04184, 0.04111, 0.04075, 0.04086, 0.04106, 0.04115" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01722, 0.01723, 0.01722, 0.01722, 0.01739, 0.01739", \
            "0.0176, 0.0176, 0.0175, 0.01773, 0.018, 0.01801", \
            "0.01996, 0.01995, 0.01996, 0.02016, 0.02016, 0.02016", \
            "0.03099, 0.03096, 0.03094, 0.03094, 0.03094, 0.03093", \
            "0.04629, 0.04626, 0.04622, 0.04621, 0.0462, 0.0462" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01718, 0.01718, 0.01716, 0.01706, 0.01719, 0.01724", \
            "0.01754, 0.01754, 0.01764, 0.01861, 0.01755, 0.01755", \
            "0.01988, 0.01988, 0.01988, 0.02014, 0.02025, 0.02025", \
            "0.03082, 0.03083, 0.03083, 0.03082, 0.03093, 0.03093", \
            "0.04604, 0.04605, 0.04606, 0.04605, 0.04605, 0.04605" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004237;
      rise_capacitance : 0.004236;
      rise_capacitance_range (0.004236, 0.004237);
      fall_capacitance : 0.004237;
      fall_capacitance_range (0.004236, 0.004238);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0004323");
        }
        fall_power (scalar) {
          values ("0.008578");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00661;
      rise_capacitance : 0.006609;
      rise_capacitance_range (0.006581, 0.006637);
      fall_capacitance : 0.00661;
      fall_capacitance_range (0.006582, 0.006638);
    }
  }
}
