/* flintmux_mux2ti_4_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_4_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_mux2ti_4_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_mux2ti_4_fast_1p32V_m40C;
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
  cell (flintmux_mux2ti_4) {
    area : 19.9584;
    cell_footprint : "mux2ti";
    cell_leakage_power : 629.4;
    leakage_power () {
      value : 844.1;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 810.5;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 794;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 429.2;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 557;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 760.4;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 483.8;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 355.9;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.004;
      max_capacitance : 1.2;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1089, 0.1245, 0.1622, 0.2378, 0.3967, 0.6592", \
            "0.1333, 0.149, 0.1867, 0.2626, 0.4216, 0.6841", \
            "0.1979, 0.2145, 0.2536, 0.3299, 0.4889, 0.7512", \
            "0.3439, 0.364, 0.4125, 0.4952, 0.6546, 0.916", \
            "0.4646, 0.4868, 0.5438, 0.6364, 0.7988, 1.06" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03126, 0.04223, 0.07735, 0.1734, 0.4006, 0.7841", \
            "0.03127, 0.04235, 0.07762, 0.1737, 0.4008, 0.7841", \
            "0.03719, 0.04767, 0.08123, 0.1751, 0.4009, 0.7843", \
            "0.06433, 0.07453, 0.1065, 0.1901, 0.4066, 0.7863", \
            "0.09182, 0.1016, 0.1356, 0.2125, 0.4177, 0.7916" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1319, 0.1483, 0.1863, 0.2562, 0.3916, 0.6128", \
            "0.1543, 0.1703, 0.2084, 0.2787, 0.415, 0.6355", \
            "0.2135, 0.23, 0.2691, 0.3399, 0.4763, 0.6968", \
            "0.3444, 0.3637, 0.4106, 0.4889, 0.6282, 0.8484", \
            "0.4454, 0.4666, 0.5203, 0.6077, 0.7523, 0.9738" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03721, 0.04708, 0.07717, 0.1525, 0.3289, 0.6317", \
            "0.03728, 0.04708, 0.07729, 0.1528, 0.3294, 0.6317", \
            "0.04234, 0.05174, 0.08068, 0.1542, 0.3298, 0.6317", \
            "0.06838, 0.07717, 0.1052, 0.1728, 0.3395, 0.6359", \
            "0.09481, 0.1032, 0.1319, 0.1958, 0.3544, 0.644" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1075, 0.1231, 0.1606, 0.2361, 0.3949, 0.6576", \
            "0.1326, 0.1482, 0.1858, 0.2616, 0.4206, 0.6831", \
            "0.1978, 0.2142, 0.2532, 0.3295, 0.4886, 0.7508", \
            "0.3439, 0.364, 0.4125, 0.4951, 0.6546, 0.9161", \
            "0.4647, 0.4869, 0.5438, 0.6364, 0.7988, 1.06" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03108, 0.04201, 0.07714, 0.1734, 0.4006, 0.7841", \
            "0.03111, 0.04212, 0.07739, 0.1736, 0.4008, 0.7841", \
            "0.03709, 0.04759, 0.08112, 0.175, 0.4009, 0.7843", \
            "0.06436, 0.07454, 0.1065, 0.19, 0.4067, 0.7864", \
            "0.09192, 0.1017, 0.1356, 0.2125, 0.4177, 0.7917" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1341, 0.1506, 0.1886, 0.2585, 0.3946, 0.6152", \
            "0.1558, 0.1719, 0.2101, 0.2804, 0.4167, 0.6371", \
            "0.2144, 0.231, 0.2702, 0.341, 0.4775, 0.6979", \
            "0.3449, 0.3643, 0.4112, 0.4895, 0.6288, 0.8491", \
            "0.4458, 0.467, 0.5207, 0.6082, 0.7527, 0.9743" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03726, 0.04713, 0.07726, 0.1526, 0.329, 0.6317", \
            "0.03732, 0.04722, 0.07742, 0.1528, 0.3294, 0.6317", \
            "0.0424, 0.05179, 0.08071, 0.1543, 0.3299, 0.6318", \
            "0.06837, 0.07719, 0.1053, 0.1727, 0.3396, 0.6361", \
            "0.09481, 0.1031, 0.132, 0.1959, 0.3545, 0.6441" \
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
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.09345, 0.109, 0.1466, 0.2223, 0.3809, 0.6434", \
            "0.1216, 0.1372, 0.1747, 0.2505, 0.4093, 0.6716", \
            "0.1943, 0.2114, 0.2511, 0.3272, 0.4859, 0.7481", \
            "0.3385, 0.36, 0.413, 0.4976, 0.6556, 0.9165", \
            "0.4516, 0.4753, 0.5382, 0.6379, 0.7996, 1.06" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03107, 0.04199, 0.07707, 0.1733, 0.4006, 0.7842", \
            "0.03114, 0.04205, 0.07721, 0.1734, 0.4007, 0.7843", \
            "0.04288, 0.05256, 0.08381, 0.1757, 0.401, 0.7843", \
            "0.0815, 0.09137, 0.1218, 0.197, 0.4081, 0.7869", \
            "0.1178, 0.1274, 0.1612, 0.2304, 0.4231, 0.7931" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1136, 0.1298, 0.1679, 0.2379, 0.3736, 0.5942", \
            "0.1393, 0.1553, 0.1933, 0.2635, 0.3993, 0.6197", \
            "0.2106, 0.2273, 0.2668, 0.3375, 0.4737, 0.6939", \
            "0.3487, 0.3692, 0.4195, 0.4993, 0.6373, 0.857", \
            "0.4521, 0.4746, 0.5334, 0.6264, 0.7703, 0.9897" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03722, 0.04706, 0.0771, 0.1525, 0.329, 0.6316", \
            "0.03723, 0.04713, 0.07724, 0.1528, 0.3292, 0.6316", \
            "0.0477, 0.05618, 0.08335, 0.1552, 0.3299, 0.6317", \
            "0.08798, 0.09592, 0.1212, 0.1808, 0.3417, 0.6372", \
            "0.1243, 0.1321, 0.1593, 0.2148, 0.3603, 0.6457" \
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
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1197, 0.1365, 0.1742, 0.2499, 0.4086, 0.6714", \
            "0.1481, 0.1638, 0.2015, 0.2778, 0.4361, 0.6985", \
            "0.1868, 0.2023, 0.2399, 0.3159, 0.4755, 0.7379", \
            "0.2541, 0.2698, 0.3078, 0.3839, 0.5433, 0.8055", \
            "0.3003, 0.3167, 0.3555, 0.432, 0.5923, 0.8549" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03126, 0.04224, 0.07735, 0.1735, 0.4006, 0.7842", \
            "0.03133, 0.04226, 0.07759, 0.1737, 0.4008, 0.7843", \
            "0.03094, 0.04195, 0.07707, 0.1736, 0.4008, 0.7842", \
            "0.03257, 0.04349, 0.07834, 0.1739, 0.4007, 0.7838", \
            "0.0361, 0.04668, 0.08065, 0.1755, 0.4021, 0.7845" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1449, 0.161, 0.1991, 0.2691, 0.405, 0.6255", \
            "0.1713, 0.1873, 0.2256, 0.296, 0.4309, 0.6513", \
            "0.2112, 0.2271, 0.265, 0.3352, 0.4718, 0.6922", \
            "0.2946, 0.3106, 0.3489, 0.4192, 0.5557, 0.7758", \
            "0.3659, 0.3822, 0.4209, 0.4917, 0.6295, 0.8511" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03727, 0.04714, 0.07726, 0.1526, 0.329, 0.6315", \
            "0.03726, 0.04716, 0.07744, 0.1528, 0.3293, 0.6316", \
            "0.03668, 0.0466, 0.07683, 0.1527, 0.3293, 0.6318", \
            "0.03782, 0.0477, 0.07787, 0.1531, 0.3289, 0.6307", \
            "0.04031, 0.04997, 0.07972, 0.1546, 0.3317, 0.6333" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1197, 0.1365, 0.1742, 0.2499, 0.4086, 0.6714", \
            "0.1481, 0.1638, 0.2015, 0.2778, 0.4361, 0.6985", \
            "0.1943, 0.2114, 0.2511, 0.3272, 0.4859, 0.7481", \
            "0.3385, 0.36, 0.413, 0.4976, 0.6556, 0.9165", \
            "0.4516, 0.4753, 0.5382, 0.6379, 0.7996, 1.06" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03126, 0.04224, 0.07735, 0.1735, 0.4006, 0.7842", \
            "0.03133, 0.04226, 0.07759, 0.1737, 0.4008, 0.7843", \
            "0.04288, 0.05256, 0.08381, 0.1757, 0.401, 0.7843", \
            "0.0815, 0.09137, 0.1218, 0.197, 0.4081, 0.7869", \
            "0.1178, 0.1274, 0.1612, 0.2304, 0.4231, 0.7931" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1449, 0.161, 0.1991, 0.2691, 0.405, 0.6255", \
            "0.1713, 0.1873, 0.2256, 0.296, 0.4309, 0.6513", \
            "0.2112, 0.2273, 0.2668, 0.3375, 0.4737, 0.6939", \
            "0.3487, 0.3692, 0.4195, 0.4993, 0.6373, 0.857", \
            "0.4521, 0.4746, 0.5334, 0.6264, 0.7703, 0.9897" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03727, 0.04714, 0.07726, 0.1526, 0.329, 0.6316", \
            "0.03726, 0.04716, 0.07744, 0.1528, 0.3293, 0.6316", \
            "0.0477, 0.05618, 0.08335, 0.1552, 0.3299, 0.6318", \
            "0.08798, 0.09592, 0.1212, 0.1808, 0.3417, 0.6372", \
            "0.1243, 0.1321, 0.1593, 0.2148, 0.3603, 0.6457" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0271, 0.02598, 0.02604, 0.0268, 0.0274, 0.02753", \
            "0.02723, 0.02581, 0.02584, 0.02659, 0.02685, 0.02708", \
            "0.02966, 0.02735, 0.02641, 0.02677, 0.02749, 0.02779", \
            "0.04446, 0.03897, 0.03431, 0.03268, 0.03242, 0.03257", \
            "0.06376, 0.05622, 0.04737, 0.04353, 0.04206, 0.04168" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03279, 0.03233, 0.0318, 0.03252, 0.0329, 0.03242", \
            "0.03458, 0.0321, 0.0316, 0.03241, 0.03272, 0.03247", \
            "0.03702, 0.03375, 0.03221, 0.03262, 0.03322, 0.03311", \
            "0.05181, 0.04591, 0.04012, 0.03861, 0.0386, 0.03871", \
            "0.07065, 0.06311, 0.053, 0.04916, 0.04808, 0.04792" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02474, 0.02358, 0.0237, 0.02449, 0.02504, 0.02515", \
            "0.02478, 0.02339, 0.02345, 0.02418, 0.02443, 0.02465", \
            "0.02723, 0.02491, 0.02398, 0.02436, 0.02506, 0.02536", \
            "0.04205, 0.03655, 0.03189, 0.03026, 0.02999, 0.03015", \
            "0.06136, 0.05381, 0.04495, 0.04111, 0.03964, 0.03926" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0349, 0.03475, 0.03418, 0.03492, 0.0353, 0.03476", \
            "0.03691, 0.03443, 0.03393, 0.03475, 0.035, 0.03478", \
            "0.03933, 0.03606, 0.03452, 0.03493, 0.03554, 0.03547", \
            "0.05408, 0.04818, 0.0424, 0.0409, 0.04091, 0.04103", \
            "0.07291, 0.06537, 0.05527, 0.05145, 0.05038, 0.05023" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02386, 0.02267, 0.02291, 0.02366, 0.02433, 0.02455", \
            "0.02381, 0.0224, 0.02248, 0.02333, 0.02368, 0.02387", \
            "0.03021, 0.02715, 0.02548, 0.0255, 0.02624, 0.02653", \
            "0.05841, 0.0516, 0.04446, 0.04168, 0.0409, 0.04082", \
            "0.09339, 0.08478, 0.07224, 0.06639, 0.06396, 0.06315" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03853, 0.0373, 0.03698, 0.03759, 0.03796, 0.03738", \
            "0.03965, 0.03718, 0.03674, 0.0376, 0.03782, 0.03757", \
            "0.04623, 0.0423, 0.03994, 0.04002, 0.0406, 0.04045", \
            "0.07549, 0.0683, 0.05943, 0.05646, 0.05581, 0.05574", \
            "0.1107, 0.1021, 0.08774, 0.08112, 0.07887, 0.07823" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03703, 0.03798, 0.03804, 0.03876, 0.03924, 0.03919", \
            "0.03967, 0.03832, 0.03842, 0.03938, 0.03923, 0.03948", \
            "0.04161, 0.04025, 0.04037, 0.04119, 0.04207, 0.04229", \
            "0.05096, 0.04933, 0.04912, 0.04981, 0.05048, 0.05076", \
            "0.06405, 0.06191, 0.06124, 0.06181, 0.06239, 0.06256" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0297, 0.02985, 0.02923, 0.02993, 0.03047, 0.03091", \
            "0.03218, 0.0297, 0.02927, 0.0301, 0.03022, 0.03045", \
            "0.03354, 0.03107, 0.03067, 0.03147, 0.03218, 0.03239", \
            "0.04245, 0.03979, 0.03908, 0.03981, 0.04047, 0.04073", \
            "0.05654, 0.0535, 0.0522, 0.0526, 0.05336, 0.05378" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03045, 0.03033, 0.03048, 0.03121, 0.03178, 0.03187", \
            "0.03174, 0.03036, 0.03045, 0.03135, 0.03146, 0.03168", \
            "0.03591, 0.0337, 0.03292, 0.03334, 0.03416, 0.03441", \
            "0.05469, 0.05046, 0.04679, 0.04575, 0.04569, 0.04579", \
            "0.07872, 0.07334, 0.06674, 0.0641, 0.06317, 0.06286" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03411, 0.03357, 0.0331, 0.03376, 0.03422, 0.03415", \
            "0.03591, 0.03344, 0.03301, 0.03385, 0.03402, 0.03401", \
            "0.03988, 0.03669, 0.0353, 0.03574, 0.03639, 0.03642", \
            "0.05897, 0.05405, 0.04926, 0.04814, 0.04814, 0.04823", \
            "0.08362, 0.07779, 0.06997, 0.06686, 0.06611, 0.066" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003218;
      rise_capacitance : 0.003249;
      rise_capacitance_range (0.002918, 0.003576);
      fall_capacitance : 0.003188;
      fall_capacitance_range (0.002854, 0.003521);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002244");
        }
        fall_power (scalar) {
          values ("0.002272");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003191;
      rise_capacitance : 0.003221;
      rise_capacitance_range (0.002834, 0.003604);
      fall_capacitance : 0.00316;
      fall_capacitance_range (0.00277, 0.003549);
      internal_power () {
        rise_power (scalar) {
          values ("-0.00269");
        }
        fall_power (scalar) {
          values ("0.002709");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006623;
      rise_capacitance : 0.006589;
      rise_capacitance_range (0.005214, 0.007957);
      fall_capacitance : 0.006656;
      fall_capacitance_range (0.005388, 0.007957);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001218");
        }
        fall_power (scalar) {
          values ("0.01049");
        }
      }
    }
  }
}
