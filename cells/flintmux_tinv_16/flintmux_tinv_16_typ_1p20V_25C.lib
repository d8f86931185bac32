/* flintmux_tinv_16_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_16_typ_1p20V_25C) {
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
  operating_conditions (flintmux_tinv_16_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_tinv_16_typ_1p20V_25C;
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
  cell (flintmux_tinv_16) {
    area : 30.8448;
    cell_footprint : "tinv";
    cell_leakage_power : 397.7;
    leakage_power () {
      value : 519.6;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 369;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 435.9;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 266.4;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.016;
      three_state : "TE_B";
      max_capacitance : 4.8;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04854, 0.07845, 0.1824, 0.4571, 1.074, 2.103", \
            "0.08035, 0.1103, 0.2139, 0.4877, 1.105, 2.134", \
            "0.1399, 0.1947, 0.3151, 0.5893, 1.207, 2.236", \
            "0.2408, 0.3526, 0.6098, 0.9948, 1.614, 2.643", \
            "0.3061, 0.4634, 0.8329, 1.406, 2.159, 3.187" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02181, 0.05958, 0.2083, 0.6069, 1.504, 2.998", \
            "0.02628, 0.06035, 0.2084, 0.6071, 1.504, 2.998", \
            "0.06213, 0.1008, 0.2199, 0.6071, 1.504, 2.998", \
            "0.1778, 0.2463, 0.4226, 0.7139, 1.509, 2.998", \
            "0.2977, 0.3943, 0.6436, 1.017, 1.665, 3.011" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0434, 0.06758, 0.1437, 0.3423, 0.789, 1.533", \
            "0.07729, 0.1026, 0.1788, 0.3768, 0.8235, 1.568", \
            "0.1388, 0.187, 0.2858, 0.4842, 0.9308, 1.675", \
            "0.2442, 0.3493, 0.5715, 0.8958, 1.358, 2.102", \
            "0.3122, 0.4644, 0.7948, 1.287, 1.921, 2.672" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01927, 0.04468, 0.1436, 0.4119, 1.016, 2.023", \
            "0.02571, 0.04683, 0.1439, 0.4121, 1.016, 2.023", \
            "0.06556, 0.0897, 0.1626, 0.4123, 1.016, 2.023", \
            "0.1902, 0.2387, 0.361, 0.5518, 1.04, 2.023", \
            "0.3156, 0.3931, 0.5728, 0.8449, 1.242, 2.073" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.07537, 0.104, 0.2065, 0.4788, 1.095, 2.119", \
            "0.1075, 0.1363, 0.2397, 0.5127, 1.127, 2.151", \
            "0.1598, 0.1888, 0.2921, 0.5663, 1.181, 2.205", \
            "0.2487, 0.2792, 0.382, 0.6554, 1.27, 2.294", \
            "0.3092, 0.3424, 0.4452, 0.7181, 1.332, 2.356" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02145, 0.05943, 0.2083, 0.607, 1.504, 2.998", \
            "0.02159, 0.05958, 0.2086, 0.6069, 1.504, 2.998", \
            "0.02275, 0.05983, 0.2083, 0.607, 1.504, 2.998", \
            "0.02785, 0.06201, 0.2089, 0.6067, 1.504, 2.998", \
            "0.03407, 0.06543, 0.2095, 0.6069, 1.504, 2.998" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05248, 0.07604, 0.1516, 0.3495, 0.7956, 1.539", \
            "0.08371, 0.1077, 0.1833, 0.3816, 0.8274, 1.57", \
            "0.1321, 0.1613, 0.2388, 0.4372, 0.8827, 1.626", \
            "0.1919, 0.2373, 0.3245, 0.5223, 0.9675, 1.709", \
            "0.2029, 0.2642, 0.3683, 0.5695, 1.014, 1.756" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0188, 0.04463, 0.1436, 0.4119, 1.016, 2.023", \
            "0.02048, 0.0452, 0.1437, 0.412, 1.016, 2.023", \
            "0.03227, 0.054, 0.1471, 0.4127, 1.016, 2.023", \
            "0.06485, 0.08494, 0.1619, 0.4181, 1.019, 2.024", \
            "0.09614, 0.1183, 0.1865, 0.4278, 1.023, 2.026" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04027, 0.04027, 0.04027, 0.04027, 0.04027, 0.04027", \
            "0.0728, 0.0728, 0.0728, 0.0728, 0.0728, 0.0728", \
            "0.1316, 0.1316, 0.1316, 0.1316, 0.1316, 0.1316", \
            "0.2556, 0.2556, 0.2556, 0.2556, 0.2556, 0.2556", \
            "0.3671, 0.3671, 0.3671, 0.3671, 0.3671, 0.3671" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02083, 0.02083, 0.02083, 0.02083, 0.02083, 0.02083", \
            "0.04191, 0.04191, 0.04191, 0.04191, 0.04191, 0.04191", \
            "0.1014, 0.1014, 0.1014, 0.1014, 0.1014, 0.1014", \
            "0.2653, 0.2653, 0.2653, 0.2653, 0.2653, 0.2653", \
            "0.4403, 0.4403, 0.4403, 0.4403, 0.4403, 0.4403" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0816, 0.0816, 0.0816, 0.0816, 0.0816, 0.0816", \
            "0.1105, 0.1105, 0.1105, 0.1105, 0.1105, 0.1105", \
            "0.1598, 0.1598, 0.1598, 0.1598, 0.1598, 0.1598", \
            "0.2545, 0.2545, 0.2545, 0.2545, 0.2545, 0.2545", \
            "0.3242, 0.3242, 0.3242, 0.3242, 0.3242, 0.3242" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0382, 0.0382, 0.0382, 0.0382, 0.0382, 0.0382", \
            "0.03908, 0.03908, 0.03908, 0.03908, 0.03908, 0.03908", \
            "0.04581, 0.04581, 0.04581, 0.04581, 0.04581, 0.04581", \
            "0.07414, 0.07414, 0.07414, 0.07414, 0.07414, 0.07414", \
            "0.1027, 0.1027, 0.1027, 0.1027, 0.1027, 0.1027" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03953, 0.04118, 0.0426, 0.04291, 0.04283, 0.04284", \
            "0.03952, 0.0399, 0.04155, 0.04204, 0.0426, 0.04273", \
            "0.04515, 0.04214, 0.04126, 0.04204, 0.04279, 0.04314", \
            "0.07386, 0.06248, 0.05211, 0.04642, 0.04425, 0.0437", \
            "0.1113, 0.09556, 0.07499, 0.06024, 0.05147, 0.04759" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "-0.01951, -0.0181, -0.01686, -0.01637, -0.01594, -0.01589", \
            "-0.01937, -0.01947, -0.01777, -0.0166, -0.01625, -0.01611", \
            "-0.01108, -0.01619, -0.01767, -0.01715, -0.01669, -0.01648", \
            "0.02003, 0.007186, -0.005985, -0.01231, -0.01471, -0.01549", \
            "0.05763, 0.04161, 0.01755, 0.001299, -0.007563, -0.01147" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05132, 0.05127, 0.05118, 0.05092, 0.05141, 0.05143", \
            "0.05125, 0.05119, 0.05054, 0.05084, 0.05082, 0.05084", \
            "0.05326, 0.05324, 0.05276, 0.05182, 0.0518, 0.05179", \
            "0.06392, 0.0639, 0.06405, 0.06341, 0.0634, 0.06339", \
            "0.07922, 0.0792, 0.07934, 0.07907, 0.07905, 0.07905" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01871, 0.01873, 0.01872, 0.01843, 0.01874, 0.01874", \
            "0.01813, 0.0182, 0.01837, 0.01809, 0.01809, 0.0181", \
            "0.01916, 0.01925, 0.01931, 0.01933, 0.01933, 0.01933", \
            "0.02712, 0.02709, 0.02708, 0.02705, 0.02705, 0.02705", \
            "0.03955, 0.0392, 0.03904, 0.03899, 0.03898, 0.03897" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.02358;
      rise_capacitance : 0.02358;
      rise_capacitance_range (0.005498, 0.04167);
      fall_capacitance : 0.02358;
      fall_capacitance_range (0.005498, 0.04166);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001789");
        }
        fall_power (scalar) {
          values ("0.001788");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01738;
      rise_capacitance : 0.01738;
      rise_capacitance_range (0.01523, 0.01953);
      fall_capacitance : 0.01738;
      fall_capacitance_range (0.01523, 0.01953);
    }
  }
}
