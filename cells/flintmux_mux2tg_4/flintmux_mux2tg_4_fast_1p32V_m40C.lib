/* flintmux_mux2tg_4_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_4_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_mux2tg_4_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_mux2tg_4_fast_1p32V_m40C;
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
    area : 34.4736;
    cell_leakage_power : 576.8;
    leakage_power () {
      value : 752.5;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 718.4;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 748.2;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 384.6;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 521.6;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 711.7;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 458.3;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 318.8;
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
            "0.1109, 0.1296, 0.1749, 0.2672, 0.4631", \
            "0.1408, 0.1597, 0.2052, 0.2984, 0.4944", \
            "0.2128, 0.2326, 0.2794, 0.3729, 0.5689", \
            "0.3668, 0.3915, 0.4492, 0.5497, 0.7463", \
            "0.486, 0.5146, 0.5836, 0.6956, 0.8953" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03292, 0.04688, 0.09043, 0.2098, 0.4913", \
            "0.0332, 0.04724, 0.09102, 0.21, 0.4912", \
            "0.03773, 0.05145, 0.09367, 0.2111, 0.4911", \
            "0.06208, 0.07684, 0.1182, 0.2256, 0.4959", \
            "0.08879, 0.1043, 0.1485, 0.2476, 0.5051" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1271, 0.1465, 0.1915, 0.2734, 0.4315", \
            "0.1572, 0.1765, 0.2218, 0.3043, 0.4628", \
            "0.2302, 0.2501, 0.2964, 0.3796, 0.5385", \
            "0.3768, 0.4008, 0.4566, 0.549, 0.7119", \
            "0.4846, 0.5119, 0.5772, 0.681, 0.8502" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03923, 0.05174, 0.08775, 0.1762, 0.3813", \
            "0.03933, 0.05187, 0.08855, 0.1772, 0.3815", \
            "0.04395, 0.05603, 0.09084, 0.178, 0.3819", \
            "0.06891, 0.08133, 0.1162, 0.1974, 0.3916", \
            "0.0959, 0.1086, 0.1451, 0.222, 0.4061" \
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
            "0.1065, 0.125, 0.1698, 0.2619, 0.4577", \
            "0.1373, 0.1559, 0.2009, 0.2939, 0.4898", \
            "0.2111, 0.2308, 0.2773, 0.3706, 0.5666", \
            "0.3658, 0.3905, 0.4482, 0.5485, 0.7451", \
            "0.485, 0.5135, 0.5826, 0.6945, 0.8942" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03211, 0.04597, 0.08973, 0.2095, 0.4913", \
            "0.03208, 0.04625, 0.09016, 0.21, 0.4913", \
            "0.03747, 0.05113, 0.09334, 0.211, 0.4912", \
            "0.06222, 0.07682, 0.118, 0.2254, 0.4958", \
            "0.08905, 0.1045, 0.1486, 0.2476, 0.5051" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1315, 0.1509, 0.1961, 0.278, 0.4362", \
            "0.1608, 0.1802, 0.2256, 0.3083, 0.4668", \
            "0.2321, 0.2521, 0.2985, 0.3819, 0.5407", \
            "0.3775, 0.4015, 0.4573, 0.5498, 0.7127", \
            "0.4849, 0.5123, 0.5776, 0.6813, 0.8505" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03939, 0.052, 0.08799, 0.1762, 0.3815", \
            "0.0395, 0.05209, 0.0886, 0.1775, 0.3816", \
            "0.0439, 0.05606, 0.09135, 0.1783, 0.3819", \
            "0.06871, 0.08108, 0.1164, 0.1973, 0.3917", \
            "0.09557, 0.1083, 0.1449, 0.2219, 0.4061" \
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
            "0.09363, 0.1122, 0.1573, 0.2497, 0.446", \
            "0.1217, 0.1403, 0.1855, 0.2783, 0.4743", \
            "0.1886, 0.2097, 0.2581, 0.3522, 0.5481", \
            "0.314, 0.3418, 0.4066, 0.5102, 0.7064", \
            "0.4103, 0.4414, 0.5191, 0.6393, 0.8394" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03179, 0.0456, 0.0896, 0.2095, 0.4912", \
            "0.03177, 0.04589, 0.08995, 0.21, 0.491", \
            "0.04392, 0.05708, 0.09761, 0.2127, 0.4915", \
            "0.077, 0.09323, 0.1345, 0.2328, 0.4989", \
            "0.1066, 0.1246, 0.1738, 0.2649, 0.5115" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1187, 0.1382, 0.1834, 0.2656, 0.4243", \
            "0.1438, 0.1632, 0.2084, 0.291, 0.4496", \
            "0.2123, 0.2331, 0.281, 0.3649, 0.5237", \
            "0.3413, 0.368, 0.4297, 0.5255, 0.6887", \
            "0.4422, 0.4723, 0.5456, 0.6569, 0.827" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03878, 0.05134, 0.08753, 0.1758, 0.3814", \
            "0.03866, 0.05135, 0.08825, 0.1767, 0.3814", \
            "0.04955, 0.06109, 0.09452, 0.1795, 0.3821", \
            "0.08494, 0.09832, 0.1324, 0.2071, 0.3966", \
            "0.1159, 0.1311, 0.1706, 0.2405, 0.4139" \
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
            "0.1275, 0.1471, 0.1922, 0.2848, 0.4807", \
            "0.1598, 0.1786, 0.2241, 0.3173, 0.5131", \
            "0.2277, 0.2463, 0.2913, 0.3849, 0.5808", \
            "0.3394, 0.3589, 0.4053, 0.4986, 0.6938", \
            "0.4176, 0.4383, 0.4865, 0.5813, 0.7782" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.0331, 0.04704, 0.09071, 0.2098, 0.4913", \
            "0.03332, 0.04715, 0.09135, 0.2108, 0.4913", \
            "0.03331, 0.04703, 0.0904, 0.2104, 0.4911", \
            "0.0371, 0.05071, 0.09346, 0.2102, 0.4891", \
            "0.0425, 0.05621, 0.09746, 0.214, 0.4927" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1387, 0.1581, 0.2031, 0.2853, 0.4435", \
            "0.1707, 0.1901, 0.2354, 0.3188, 0.4771", \
            "0.2415, 0.2603, 0.3049, 0.3879, 0.5467", \
            "0.3643, 0.3837, 0.4291, 0.512, 0.6697", \
            "0.4567, 0.4766, 0.5233, 0.6073, 0.7672" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03941, 0.05201, 0.08808, 0.1762, 0.3817", \
            "0.03951, 0.05212, 0.0882, 0.1772, 0.3815", \
            "0.03855, 0.05072, 0.08762, 0.1772, 0.3814", \
            "0.04126, 0.05347, 0.08921, 0.1763, 0.3789", \
            "0.04575, 0.05763, 0.09312, 0.1799, 0.3831" \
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
            "0.1275, 0.1471, 0.1922, 0.2848, 0.4807", \
            "0.1598, 0.1786, 0.2241, 0.3173, 0.5131", \
            "0.2277, 0.2463, 0.2913, 0.3849, 0.5808", \
            "0.3394, 0.3589, 0.4066, 0.5102, 0.7064", \
            "0.4176, 0.4414, 0.5191, 0.6393, 0.8394" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.0331, 0.04704, 0.09071, 0.2098, 0.4913", \
            "0.03332, 0.04715, 0.09135, 0.2108, 0.4913", \
            "0.04392, 0.05708, 0.09761, 0.2127, 0.4915", \
            "0.077, 0.09323, 0.1345, 0.2328, 0.4989", \
            "0.1066, 0.1246, 0.1738, 0.2649, 0.5115" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1387, 0.1581, 0.2031, 0.2853, 0.4435", \
            "0.1707, 0.1901, 0.2354, 0.3188, 0.4771", \
            "0.2415, 0.2603, 0.3049, 0.3879, 0.5467", \
            "0.3643, 0.3837, 0.4297, 0.5255, 0.6887", \
            "0.4567, 0.4766, 0.5456, 0.6569, 0.827" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03941, 0.05201, 0.08808, 0.1762, 0.3817", \
            "0.03951, 0.05212, 0.08825, 0.1772, 0.3815", \
            "0.04955, 0.06109, 0.09452, 0.1795, 0.3821", \
            "0.08494, 0.09832, 0.1324, 0.2071, 0.3966", \
            "0.1159, 0.1311, 0.1706, 0.2405, 0.4139" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02907, 0.02871, 0.02896, 0.02999, 0.03046", \
            "0.02942, 0.0286, 0.02906, 0.02943, 0.02988", \
            "0.03168, 0.03026, 0.02978, 0.0304, 0.03091", \
            "0.04567, 0.04173, 0.03862, 0.03746, 0.03733", \
            "0.0653, 0.05934, 0.05318, 0.05017, 0.04896" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03675, 0.03762, 0.03776, 0.03829, 0.03841", \
            "0.03915, 0.03747, 0.03735, 0.03798, 0.03797", \
            "0.04184, 0.0394, 0.03841, 0.03887, 0.03924", \
            "0.05675, 0.052, 0.04766, 0.04643, 0.04634", \
            "0.07666, 0.07029, 0.06247, 0.05923, 0.05818" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.0227, 0.02226, 0.02294, 0.02367, 0.02409", \
            "0.02282, 0.02218, 0.02245, 0.02316, 0.0236", \
            "0.02518, 0.0238, 0.02336, 0.024, 0.02454", \
            "0.03923, 0.03528, 0.03218, 0.03103, 0.0309", \
            "0.05886, 0.05289, 0.04673, 0.04373, 0.04253" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04238, 0.04408, 0.0438, 0.0446, 0.04418", \
            "0.04551, 0.04386, 0.04384, 0.04427, 0.04433", \
            "0.04821, 0.04577, 0.04476, 0.04524, 0.04554", \
            "0.06306, 0.0583, 0.05398, 0.05276, 0.05268", \
            "0.08298, 0.0766, 0.0688, 0.06556, 0.06452" \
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
            "0.02109, 0.02076, 0.02171, 0.02252, 0.02294", \
            "0.01996, 0.01944, 0.01983, 0.02084, 0.02113", \
            "0.02423, 0.0223, 0.02168, 0.02209, 0.0226", \
            "0.04744, 0.04236, 0.03808, 0.03683, 0.03666", \
            "0.0789, 0.0721, 0.06385, 0.06053, 0.05934" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04699, 0.04735, 0.04807, 0.04838, 0.04944", \
            "0.04763, 0.04613, 0.04643, 0.0469, 0.04706", \
            "0.05266, 0.04984, 0.04853, 0.04907, 0.04914", \
            "0.07736, 0.07174, 0.0658, 0.06426, 0.06408", \
            "0.1092, 0.1023, 0.09214, 0.08815, 0.08698" \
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
            "0.04983, 0.05214, 0.05224, 0.0528, 0.05319", \
            "0.05327, 0.05251, 0.05302, 0.05319, 0.05286", \
            "0.05652, 0.05563, 0.0557, 0.05654, 0.05687", \
            "0.07071, 0.06933, 0.06891, 0.06936, 0.06984", \
            "0.09142, 0.08949, 0.08832, 0.0884, 0.08895" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.0341, 0.03608, 0.03572, 0.03661, 0.03702", \
            "0.03798, 0.0363, 0.03614, 0.03674, 0.03705", \
            "0.04063, 0.03885, 0.03865, 0.03933, 0.03977", \
            "0.05421, 0.05206, 0.05138, 0.0519, 0.05236", \
            "0.07448, 0.0718, 0.07037, 0.07044, 0.07096" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03546, 0.03645, 0.03698, 0.03766, 0.03806", \
            "0.03662, 0.03597, 0.03643, 0.03701, 0.037", \
            "0.04037, 0.03897, 0.03869, 0.03931, 0.03973", \
            "0.05908, 0.05584, 0.0535, 0.0531, 0.05325", \
            "0.08516, 0.0808, 0.07608, 0.07447, 0.07414" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04054, 0.04172, 0.0419, 0.04249, 0.04323", \
            "0.04281, 0.04122, 0.04129, 0.04182, 0.04206", \
            "0.04665, 0.04434, 0.04359, 0.0442, 0.04446", \
            "0.06579, 0.0619, 0.05859, 0.05808, 0.05822", \
            "0.09183, 0.08705, 0.08125, 0.0793, 0.07897" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005366;
      rise_capacitance : 0.005366;
      rise_capacitance_range (0.005365, 0.005366);
      fall_capacitance : 0.005365;
      fall_capacitance_range (0.005365, 0.005365);
      internal_power () {
        rise_power (scalar) {
          values ("-0.00189");
        }
        fall_power (scalar) {
          values ("0.009688");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005386;
      rise_capacitance : 0.005387;
      rise_capacitance_range (0.005304, 0.005387);
      fall_capacitance : 0.005386;
      fall_capacitance_range (0.005304, 0.005386);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0007649");
        }
        fall_power (scalar) {
          values ("0.008534");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01529;
      rise_capacitance : 0.01529;
      rise_capacitance_range (0.009927, 0.01529);
      fall_capacitance : 0.01529;
      fall_capacitance_range (0.009928, 0.01529);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002356");
        }
        fall_power (scalar) {
          values ("0.01949");
        }
      }
    }
  }
}
