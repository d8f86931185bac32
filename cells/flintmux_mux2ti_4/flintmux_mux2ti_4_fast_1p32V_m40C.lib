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
            "0.112, 0.1277, 0.1655, 0.2415, 0.4007, 0.6647", \
            "0.1473, 0.1632, 0.2013, 0.2772, 0.4368, 0.6991", \
            "0.2183, 0.2359, 0.2775, 0.3554, 0.5144, 0.7765", \
            "0.4062, 0.4285, 0.4844, 0.5763, 0.7393, 1.001", \
            "0.5794, 0.6045, 0.6724, 0.7853, 0.9626, 1.23" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03133, 0.04232, 0.07743, 0.1735, 0.4006, 0.7842", \
            "0.03291, 0.04382, 0.07873, 0.1742, 0.401, 0.7842", \
            "0.04268, 0.05342, 0.08672, 0.1782, 0.4023, 0.7847", \
            "0.08076, 0.09185, 0.1269, 0.2074, 0.4153, 0.7895", \
            "0.1211, 0.1325, 0.1725, 0.2543, 0.4474, 0.8078" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1344, 0.1509, 0.1888, 0.259, 0.3957, 0.6175", \
            "0.1649, 0.1811, 0.2195, 0.2902, 0.4272, 0.6477", \
            "0.2322, 0.2495, 0.2906, 0.3634, 0.5006, 0.7209", \
            "0.4022, 0.4236, 0.4766, 0.5633, 0.708, 0.9294", \
            "0.5488, 0.573, 0.637, 0.7428, 0.9049, 1.136" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03728, 0.04712, 0.07723, 0.1526, 0.329, 0.6317", \
            "0.0383, 0.0481, 0.07822, 0.1534, 0.3296, 0.6317", \
            "0.04708, 0.05661, 0.08586, 0.1586, 0.3321, 0.6326", \
            "0.08417, 0.09372, 0.1238, 0.1905, 0.3509, 0.6414", \
            "0.1243, 0.1343, 0.168, 0.2372, 0.3901, 0.6685" \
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
            "0.1109, 0.1265, 0.1641, 0.2401, 0.3992, 0.6631", \
            "0.1474, 0.1634, 0.2015, 0.2772, 0.4366, 0.699", \
            "0.2217, 0.2395, 0.2816, 0.3598, 0.5189, 0.7811", \
            "0.4221, 0.4451, 0.5032, 0.5986, 0.7633, 1.025", \
            "0.6119, 0.6381, 0.7095, 0.8295, 1.014, 1.284" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03119, 0.04212, 0.07722, 0.1734, 0.4005, 0.7842", \
            "0.03297, 0.04386, 0.0787, 0.1742, 0.401, 0.7842", \
            "0.04356, 0.05436, 0.08773, 0.1791, 0.4025, 0.7848", \
            "0.08469, 0.09628, 0.1326, 0.2134, 0.4183, 0.7907", \
            "0.1284, 0.1407, 0.1834, 0.2687, 0.4591, 0.8143" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1366, 0.1531, 0.1911, 0.2614, 0.398, 0.6199", \
            "0.1666, 0.1828, 0.2214, 0.2922, 0.4293, 0.6499", \
            "0.236, 0.2535, 0.295, 0.3682, 0.5055, 0.7259", \
            "0.4179, 0.4398, 0.4948, 0.5844, 0.7316, 0.9537", \
            "0.58, 0.6052, 0.6725, 0.7847, 0.9541, 1.189" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03734, 0.0472, 0.07734, 0.1527, 0.329, 0.6317", \
            "0.03845, 0.04829, 0.07847, 0.1535, 0.3297, 0.6317", \
            "0.04783, 0.05741, 0.08673, 0.1592, 0.3325, 0.6327", \
            "0.08794, 0.09789, 0.1289, 0.196, 0.3551, 0.6434", \
            "0.1317, 0.1426, 0.1784, 0.2505, 0.403, 0.6775" \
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
            "0.09946, 0.1151, 0.1528, 0.2287, 0.3876, 0.6502", \
            "0.1513, 0.1675, 0.2059, 0.2819, 0.4412, 0.7035", \
            "0.273, 0.2919, 0.3359, 0.4141, 0.5718, 0.8338", \
            "0.5917, 0.6168, 0.6826, 0.7859, 0.9498, 1.21", \
            "0.857, 0.8863, 0.9709, 1.114, 1.312, 1.579" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03124, 0.0422, 0.07729, 0.1734, 0.4006, 0.7843", \
            "0.03505, 0.04563, 0.07978, 0.1746, 0.4011, 0.7841", \
            "0.05321, 0.06345, 0.09415, 0.181, 0.403, 0.7848", \
            "0.1201, 0.1308, 0.1655, 0.2345, 0.424, 0.7915", \
            "0.2115, 0.2229, 0.264, 0.3405, 0.4963, 0.8257" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1182, 0.1343, 0.1725, 0.2427, 0.3789, 0.5995", \
            "0.1646, 0.1808, 0.2194, 0.29, 0.4264, 0.6467", \
            "0.2838, 0.3019, 0.3444, 0.4175, 0.5534, 0.7736", \
            "0.5633, 0.5869, 0.6474, 0.7421, 0.8878, 1.108", \
            "0.7394, 0.7671, 0.8444, 0.9717, 1.148, 1.379" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03733, 0.04718, 0.07724, 0.1526, 0.329, 0.6316", \
            "0.03978, 0.04945, 0.07923, 0.154, 0.3299, 0.6318", \
            "0.05706, 0.06571, 0.09239, 0.1617, 0.3332, 0.633", \
            "0.1202, 0.1292, 0.1573, 0.2135, 0.3589, 0.6439", \
            "0.2, 0.2097, 0.2421, 0.3029, 0.4272, 0.683" \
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
            "0.1235, 0.1399, 0.1776, 0.2535, 0.4127, 0.6767", \
            "0.1575, 0.1733, 0.211, 0.2868, 0.4465, 0.709", \
            "0.2087, 0.2243, 0.2619, 0.338, 0.4975, 0.7598", \
            "0.2981, 0.3137, 0.3513, 0.427, 0.5856, 0.8478", \
            "0.3053, 0.3212, 0.3593, 0.435, 0.594, 0.8563" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0313, 0.04228, 0.07738, 0.1735, 0.4005, 0.7842", \
            "0.03134, 0.0423, 0.07766, 0.1737, 0.4009, 0.7842", \
            "0.03102, 0.04202, 0.0773, 0.1736, 0.4008, 0.7843", \
            "0.03243, 0.04321, 0.07809, 0.1737, 0.4003, 0.784", \
            "0.03468, 0.0452, 0.07924, 0.1742, 0.4006, 0.7839" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1483, 0.1644, 0.2025, 0.2728, 0.4099, 0.6309", \
            "0.1783, 0.1944, 0.2327, 0.3031, 0.4397, 0.66", \
            "0.2324, 0.2482, 0.2862, 0.3561, 0.4926, 0.7129", \
            "0.365, 0.3809, 0.4188, 0.4888, 0.6241, 0.8443", \
            "0.4666, 0.4826, 0.5208, 0.5911, 0.7267, 0.947" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03731, 0.04721, 0.07732, 0.1526, 0.329, 0.6316", \
            "0.03732, 0.0473, 0.07739, 0.1531, 0.3296, 0.6315", \
            "0.03674, 0.04671, 0.077, 0.1527, 0.3294, 0.6317", \
            "0.03779, 0.04759, 0.07771, 0.1528, 0.3291, 0.6312", \
            "0.03996, 0.04943, 0.07897, 0.1535, 0.3295, 0.6314" \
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
            "0.1235, 0.1399, 0.1776, 0.2535, 0.4127, 0.6767", \
            "0.1575, 0.1733, 0.211, 0.2868, 0.4465, 0.709", \
            "0.273, 0.2919, 0.3359, 0.4141, 0.5718, 0.8338", \
            "0.5917, 0.6168, 0.6826, 0.7859, 0.9498, 1.21", \
            "0.857, 0.8863, 0.9709, 1.114, 1.312, 1.579" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0313, 0.04228, 0.07738, 0.1735, 0.4006, 0.7843", \
            "0.03505, 0.04563, 0.07978, 0.1746, 0.4011, 0.7842", \
            "0.05321, 0.06345, 0.09415, 0.181, 0.403, 0.7848", \
            "0.1201, 0.1308, 0.1655, 0.2345, 0.424, 0.7915", \
            "0.2115, 0.2229, 0.264, 0.3405, 0.4963, 0.8257" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1483, 0.1644, 0.2025, 0.2728, 0.4099, 0.6309", \
            "0.1783, 0.1944, 0.2327, 0.3031, 0.4397, 0.66", \
            "0.2838, 0.3019, 0.3444, 0.4175, 0.5534, 0.7736", \
            "0.5633, 0.5869, 0.6474, 0.7421, 0.8878, 1.108", \
            "0.7394, 0.7671, 0.8444, 0.9717, 1.148, 1.379" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03733, 0.04721, 0.07732, 0.1526, 0.329, 0.6316", \
            "0.03978, 0.04945, 0.07923, 0.154, 0.3299, 0.6318", \
            "0.05706, 0.06571, 0.09239, 0.1617, 0.3332, 0.633", \
            "0.1202, 0.1292, 0.1573, 0.2135, 0.3589, 0.6439", \
            "0.2, 0.2097, 0.2421, 0.3029, 0.4272, 0.683" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02743, 0.02603, 0.02611, 0.02704, 0.02746, 0.02752", \
            "0.0278, 0.02612, 0.02591, 0.02666, 0.02738, 0.02765", \
            "0.03164, 0.0286, 0.027, 0.02704, 0.02763, 0.02792", \
            "0.05328, 0.04676, 0.03968, 0.03679, 0.0359, 0.03579", \
            "0.08305, 0.07477, 0.06194, 0.05516, 0.05208, 0.05097" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03488, 0.03239, 0.03184, 0.03265, 0.03304, 0.03347", \
            "0.0351, 0.03239, 0.03166, 0.03242, 0.03317, 0.03345", \
            "0.03886, 0.03499, 0.03274, 0.03288, 0.03347, 0.03384", \
            "0.06006, 0.05341, 0.04516, 0.04225, 0.04173, 0.0418", \
            "0.08955, 0.08146, 0.06735, 0.06019, 0.05772, 0.05705" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02503, 0.02365, 0.02377, 0.0247, 0.02516, 0.02513", \
            "0.02542, 0.02374, 0.02352, 0.02428, 0.02499, 0.02524", \
            "0.02955, 0.02642, 0.0247, 0.02468, 0.02529, 0.02557", \
            "0.05317, 0.04655, 0.03892, 0.03569, 0.03462, 0.03444", \
            "0.08609, 0.07785, 0.06424, 0.05657, 0.05298, 0.05163" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03729, 0.03481, 0.03422, 0.03504, 0.03548, 0.03607", \
            "0.03749, 0.03477, 0.03401, 0.03477, 0.03554, 0.03584", \
            "0.04144, 0.0375, 0.03513, 0.03523, 0.03583, 0.0362", \
            "0.06447, 0.05776, 0.04898, 0.04569, 0.04504, 0.04507", \
            "0.09717, 0.08914, 0.07454, 0.06614, 0.06316, 0.0623" \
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
            "0.02419, 0.02282, 0.02306, 0.02406, 0.02419, 0.02429", \
            "0.02547, 0.02344, 0.02279, 0.02343, 0.02414, 0.02442", \
            "0.03756, 0.03333, 0.03003, 0.02898, 0.02913, 0.02938", \
            "0.09805, 0.09007, 0.07784, 0.07074, 0.067, 0.06551", \
            "0.1851, 0.1755, 0.1546, 0.1379, 0.128, 0.123" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04001, 0.0375, 0.0371, 0.0379, 0.03816, 0.03786", \
            "0.04091, 0.03796, 0.03687, 0.03755, 0.0383, 0.03856", \
            "0.05254, 0.04768, 0.04357, 0.04273, 0.04299, 0.04329", \
            "0.1101, 0.1023, 0.08908, 0.08185, 0.07902, 0.07808", \
            "0.1903, 0.1812, 0.1608, 0.1442, 0.1363, 0.1329" \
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
            "0.03955, 0.03814, 0.03816, 0.03882, 0.03937, 0.03958", \
            "0.0398, 0.03839, 0.03848, 0.03929, 0.03986, 0.04006", \
            "0.04253, 0.04115, 0.0412, 0.04197, 0.04267, 0.04287", \
            "0.05387, 0.05218, 0.05182, 0.05241, 0.0531, 0.05335", \
            "0.06749, 0.06542, 0.06466, 0.06501, 0.06551, 0.06579" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03244, 0.02994, 0.02939, 0.03021, 0.03073, 0.03084", \
            "0.03227, 0.02974, 0.02928, 0.03006, 0.03099, 0.03119", \
            "0.03415, 0.03167, 0.03122, 0.03202, 0.03277, 0.03299", \
            "0.04472, 0.04197, 0.04106, 0.04166, 0.0423, 0.0426", \
            "0.05834, 0.05522, 0.05378, 0.05408, 0.0546, 0.05492" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03187, 0.03048, 0.03061, 0.03144, 0.03178, 0.03194", \
            "0.03263, 0.03091, 0.03063, 0.03136, 0.032, 0.03224", \
            "0.04005, 0.03724, 0.03562, 0.03547, 0.0359, 0.03613", \
            "0.07596, 0.07112, 0.06483, 0.06157, 0.06005, 0.05943", \
            "0.1263, 0.1205, 0.1096, 0.1015, 0.09676, 0.09437" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03622, 0.03372, 0.03325, 0.03406, 0.03445, 0.03435", \
            "0.03659, 0.03385, 0.03307, 0.0338, 0.03465, 0.03488", \
            "0.04334, 0.03967, 0.03739, 0.03738, 0.03788, 0.03814", \
            "0.07743, 0.07211, 0.06507, 0.06176, 0.06066, 0.06034", \
            "0.1243, 0.1182, 0.1073, 0.09916, 0.09545, 0.09392" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003221;
      rise_capacitance : 0.003254;
      rise_capacitance_range (0.002917, 0.003586);
      fall_capacitance : 0.003187;
      fall_capacitance_range (0.002852, 0.003521);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002242");
        }
        fall_power (scalar) {
          values ("0.002274");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003192;
      rise_capacitance : 0.003225;
      rise_capacitance_range (0.002834, 0.003612);
      fall_capacitance : 0.003159;
      fall_capacitance_range (0.002769, 0.003549);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002687");
        }
        fall_power (scalar) {
          values ("0.002711");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006613;
      rise_capacitance : 0.006572;
      rise_capacitance_range (0.005205, 0.007934);
      fall_capacitance : 0.006654;
      fall_capacitance_range (0.005396, 0.00795);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001221");
        }
        fall_power (scalar) {
          values ("0.0105");
        }
      }
    }
  }
}
