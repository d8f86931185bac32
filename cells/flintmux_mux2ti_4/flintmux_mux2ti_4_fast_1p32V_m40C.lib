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
            "0.02712, 0.02602, 0.0261, 0.02704, 0.02745, 0.02751", \
            "0.02778, 0.02611, 0.0259, 0.02665, 0.02737, 0.02764", \
            "0.03165, 0.02861, 0.027, 0.02704, 0.02763, 0.02791", \
            "0.05359, 0.04704, 0.03988, 0.03686, 0.0359, 0.03578", \
            "0.08343, 0.07513, 0.06221, 0.05534, 0.05214, 0.05097" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03263, 0.03237, 0.03181, 0.03261, 0.03273, 0.03253", \
            "0.03493, 0.03231, 0.03162, 0.03238, 0.03292, 0.03265", \
            "0.03861, 0.03485, 0.03266, 0.03284, 0.03332, 0.03326", \
            "0.05908, 0.05252, 0.04448, 0.04201, 0.04166, 0.04162", \
            "0.08846, 0.08043, 0.06663, 0.05969, 0.05751, 0.05697" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02479, 0.02365, 0.02376, 0.0247, 0.02515, 0.02512", \
            "0.0254, 0.02372, 0.02351, 0.02427, 0.02498, 0.02523", \
            "0.02955, 0.02642, 0.02469, 0.02467, 0.02528, 0.02556", \
            "0.05345, 0.0468, 0.0391, 0.03575, 0.03462, 0.03443", \
            "0.08643, 0.07816, 0.0645, 0.05672, 0.05303, 0.05163" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03474, 0.03479, 0.03419, 0.03499, 0.03518, 0.03507", \
            "0.03729, 0.03466, 0.03396, 0.03473, 0.03528, 0.03503", \
            "0.04111, 0.03731, 0.03503, 0.03518, 0.03567, 0.03561", \
            "0.06331, 0.0567, 0.04817, 0.04537, 0.04493, 0.04487", \
            "0.09591, 0.08793, 0.07351, 0.06555, 0.0629, 0.0622" \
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
            "0.02401, 0.02282, 0.02305, 0.02405, 0.02418, 0.02428", \
            "0.02545, 0.02342, 0.02278, 0.02342, 0.02413, 0.02441", \
            "0.03766, 0.03339, 0.03004, 0.02897, 0.02912, 0.02937", \
            "0.09883, 0.09077, 0.07837, 0.07094, 0.06702, 0.0655", \
            "0.1859, 0.1762, 0.1552, 0.1383, 0.1282, 0.123" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03848, 0.03748, 0.03708, 0.03786, 0.03785, 0.03691", \
            "0.04064, 0.03785, 0.03684, 0.03751, 0.03804, 0.03774", \
            "0.05197, 0.04733, 0.04347, 0.0427, 0.04283, 0.04264", \
            "0.1077, 0.1, 0.08747, 0.08131, 0.07894, 0.07783", \
            "0.1879, 0.179, 0.159, 0.1432, 0.136, 0.1328" \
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
            "0.03711, 0.03812, 0.03813, 0.03879, 0.03934, 0.03954", \
            "0.03966, 0.03831, 0.03844, 0.03926, 0.03984, 0.04002", \
            "0.04246, 0.04108, 0.04115, 0.04193, 0.04264, 0.04284", \
            "0.05365, 0.05198, 0.05167, 0.05232, 0.05305, 0.05331", \
            "0.06718, 0.06512, 0.06441, 0.06485, 0.06543, 0.06573" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02965, 0.02993, 0.02936, 0.03019, 0.03071, 0.03083", \
            "0.03214, 0.02967, 0.02925, 0.03003, 0.03098, 0.03118", \
            "0.03408, 0.03161, 0.03117, 0.03199, 0.03274, 0.03297", \
            "0.04478, 0.04201, 0.04107, 0.04162, 0.04226, 0.04257", \
            "0.05848, 0.05534, 0.05387, 0.0541, 0.05456, 0.05489" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03056, 0.03047, 0.03059, 0.03142, 0.03176, 0.03191", \
            "0.03255, 0.03087, 0.03061, 0.03134, 0.03198, 0.03222", \
            "0.04006, 0.03723, 0.0356, 0.03545, 0.03588, 0.03611", \
            "0.07624, 0.07138, 0.06502, 0.06163, 0.06004, 0.05941", \
            "0.1265, 0.1207, 0.1098, 0.1016, 0.09679, 0.09435" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03406, 0.0337, 0.03322, 0.03402, 0.03428, 0.03387", \
            "0.03639, 0.03376, 0.03304, 0.03377, 0.03451, 0.03446", \
            "0.04302, 0.03947, 0.03732, 0.03734, 0.03779, 0.03781", \
            "0.07623, 0.07102, 0.06427, 0.06147, 0.0606, 0.0602", \
            "0.1232, 0.1172, 0.1064, 0.09867, 0.09526, 0.09386" \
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
