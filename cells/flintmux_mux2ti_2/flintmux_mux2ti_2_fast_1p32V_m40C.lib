/* flintmux_mux2ti_2_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_2_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_mux2ti_2_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_mux2ti_2_fast_1p32V_m40C;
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
  cell (flintmux_mux2ti_2) {
    area : 21.7728;
    cell_footprint : "mux2ti";
    cell_leakage_power : 441.9;
    leakage_power () {
      value : 638.4;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 503.9;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 587;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 278.1;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 414.3;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 452.5;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 397.7;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 263.2;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.002;
      max_capacitance : 0.6;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.08682, 0.1002, 0.1341, 0.2071, 0.365, 0.6275", \
            "0.1146, 0.1279, 0.1617, 0.235, 0.3929, 0.6552", \
            "0.1816, 0.1969, 0.2328, 0.3068, 0.465, 0.7272", \
            "0.3075, 0.3282, 0.3761, 0.4553, 0.613, 0.875", \
            "0.4007, 0.4246, 0.4834, 0.5748, 0.7353, 0.9976" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02547, 0.03563, 0.07023, 0.1677, 0.3964, 0.7804", \
            "0.02552, 0.03577, 0.07047, 0.1679, 0.3968, 0.7804", \
            "0.03671, 0.04596, 0.07692, 0.1703, 0.3966, 0.7805", \
            "0.06629, 0.07662, 0.1071, 0.186, 0.4023, 0.7832", \
            "0.09247, 0.1038, 0.1397, 0.213, 0.4146, 0.7885" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1102, 0.1244, 0.1587, 0.2255, 0.3603, 0.5801", \
            "0.135, 0.1492, 0.1835, 0.2503, 0.3851, 0.605", \
            "0.2038, 0.2191, 0.2552, 0.3227, 0.458, 0.6778", \
            "0.3351, 0.3549, 0.4008, 0.4755, 0.6133, 0.8338", \
            "0.4348, 0.4575, 0.5125, 0.599, 0.743, 0.9641" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02972, 0.03969, 0.06928, 0.1448, 0.3223, 0.6258", \
            "0.02981, 0.03971, 0.06961, 0.1453, 0.3227, 0.6258", \
            "0.03916, 0.0481, 0.07584, 0.148, 0.3234, 0.6258", \
            "0.06842, 0.07796, 0.1051, 0.1679, 0.3326, 0.6309", \
            "0.09465, 0.105, 0.1355, 0.1954, 0.3482, 0.6375" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.08669, 0.1001, 0.1339, 0.2069, 0.3648, 0.6273", \
            "0.1145, 0.1278, 0.1615, 0.2348, 0.3927, 0.655", \
            "0.1816, 0.1969, 0.2328, 0.3067, 0.4649, 0.7271", \
            "0.3074, 0.3281, 0.376, 0.4552, 0.6129, 0.8749", \
            "0.4007, 0.4246, 0.4833, 0.5748, 0.7352, 0.9975" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02543, 0.03559, 0.0702, 0.1677, 0.3964, 0.7804", \
            "0.0255, 0.03574, 0.07045, 0.1679, 0.3968, 0.7804", \
            "0.03671, 0.04596, 0.07693, 0.1703, 0.3966, 0.7805", \
            "0.0663, 0.07664, 0.1071, 0.186, 0.4023, 0.7832", \
            "0.09253, 0.1038, 0.1397, 0.213, 0.4146, 0.7885" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1102, 0.1244, 0.1588, 0.2254, 0.3602, 0.58", \
            "0.1351, 0.1493, 0.1836, 0.2503, 0.3851, 0.605", \
            "0.2039, 0.2192, 0.2553, 0.3228, 0.458, 0.6779", \
            "0.3352, 0.355, 0.4009, 0.4755, 0.6134, 0.8338", \
            "0.4349, 0.4576, 0.5125, 0.599, 0.7431, 0.9641" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02975, 0.03973, 0.0693, 0.1448, 0.3223, 0.6257", \
            "0.02984, 0.03972, 0.06962, 0.1453, 0.3227, 0.6258", \
            "0.03916, 0.04812, 0.07575, 0.148, 0.3234, 0.6258", \
            "0.06842, 0.07796, 0.1051, 0.1679, 0.3326, 0.6309", \
            "0.09467, 0.105, 0.1355, 0.1954, 0.3482, 0.6375" \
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
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.08766, 0.101, 0.1348, 0.208, 0.3658, 0.6283", \
            "0.1123, 0.1257, 0.1595, 0.2327, 0.391, 0.6532", \
            "0.1691, 0.184, 0.2199, 0.294, 0.4526, 0.7147", \
            "0.2868, 0.3064, 0.352, 0.4314, 0.5902, 0.8522", \
            "0.3799, 0.4023, 0.4572, 0.5459, 0.7078, 0.9708" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02363, 0.03387, 0.069, 0.1673, 0.3964, 0.7804", \
            "0.02366, 0.03401, 0.0692, 0.1675, 0.3968, 0.7804", \
            "0.03026, 0.04029, 0.07356, 0.1693, 0.3967, 0.7806", \
            "0.0526, 0.06372, 0.09518, 0.1806, 0.4012, 0.7829", \
            "0.07421, 0.08599, 0.1203, 0.1993, 0.4108, 0.7878" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.111, 0.1254, 0.1596, 0.2258, 0.3603, 0.58", \
            "0.1324, 0.1466, 0.181, 0.2475, 0.382, 0.6019", \
            "0.1856, 0.2009, 0.2371, 0.305, 0.4397, 0.6597", \
            "0.2982, 0.3171, 0.3614, 0.4362, 0.5735, 0.7938", \
            "0.3854, 0.4069, 0.4587, 0.5426, 0.6852, 0.9072" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02807, 0.03761, 0.06696, 0.1431, 0.3217, 0.6256", \
            "0.02809, 0.03768, 0.06713, 0.1434, 0.3222, 0.6257", \
            "0.03394, 0.04327, 0.07177, 0.1457, 0.3225, 0.6257", \
            "0.05506, 0.0647, 0.09263, 0.1609, 0.3308, 0.6301", \
            "0.07589, 0.08589, 0.1154, 0.1808, 0.3434, 0.6369" \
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
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1206, 0.1344, 0.1681, 0.2413, 0.3994, 0.6632", \
            "0.1497, 0.1631, 0.197, 0.2705, 0.4286, 0.6908", \
            "0.1956, 0.2091, 0.243, 0.3164, 0.4757, 0.7379", \
            "0.2772, 0.291, 0.3252, 0.3988, 0.5575, 0.8196", \
            "0.3346, 0.349, 0.3842, 0.4579, 0.6167, 0.8788" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02372, 0.034, 0.06909, 0.1674, 0.3964, 0.7805", \
            "0.02379, 0.03407, 0.06924, 0.1676, 0.3966, 0.7804", \
            "0.02399, 0.03427, 0.06924, 0.1674, 0.3967, 0.7805", \
            "0.02559, 0.03576, 0.07028, 0.1679, 0.3965, 0.7802", \
            "0.0282, 0.03833, 0.07207, 0.1686, 0.3969, 0.7804" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1387, 0.1529, 0.1872, 0.2535, 0.3882, 0.6088", \
            "0.1674, 0.1817, 0.2161, 0.2825, 0.4173, 0.6371", \
            "0.2134, 0.2276, 0.2618, 0.3283, 0.4636, 0.6835", \
            "0.3023, 0.3166, 0.3511, 0.4178, 0.5523, 0.772", \
            "0.371, 0.3858, 0.421, 0.4881, 0.6228, 0.8426" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02813, 0.03764, 0.06703, 0.1431, 0.3217, 0.6255", \
            "0.02815, 0.03775, 0.06723, 0.1432, 0.3221, 0.6256", \
            "0.02811, 0.03762, 0.06707, 0.1433, 0.3221, 0.6256", \
            "0.02904, 0.03851, 0.06783, 0.1436, 0.3216, 0.625", \
            "0.03129, 0.04065, 0.06949, 0.1446, 0.3223, 0.6255" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1206, 0.1344, 0.1681, 0.2413, 0.3994, 0.6632", \
            "0.1497, 0.1631, 0.197, 0.2705, 0.4286, 0.6908", \
            "0.1956, 0.2091, 0.243, 0.3164, 0.4757, 0.7379", \
            "0.2868, 0.3064, 0.352, 0.4314, 0.5902, 0.8522", \
            "0.3799, 0.4023, 0.4572, 0.5459, 0.7078, 0.9708" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02372, 0.034, 0.06909, 0.1674, 0.3964, 0.7805", \
            "0.02379, 0.03407, 0.06924, 0.1676, 0.3968, 0.7804", \
            "0.03026, 0.04029, 0.07356, 0.1693, 0.3967, 0.7806", \
            "0.0526, 0.06372, 0.09518, 0.1806, 0.4012, 0.7829", \
            "0.07421, 0.08599, 0.1203, 0.1993, 0.4108, 0.7878" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1387, 0.1529, 0.1872, 0.2535, 0.3882, 0.6088", \
            "0.1674, 0.1817, 0.2161, 0.2825, 0.4173, 0.6371", \
            "0.2134, 0.2276, 0.2618, 0.3283, 0.4636, 0.6835", \
            "0.3023, 0.3171, 0.3614, 0.4362, 0.5735, 0.7938", \
            "0.3854, 0.4069, 0.4587, 0.5426, 0.6852, 0.9072" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02813, 0.03764, 0.06703, 0.1431, 0.3217, 0.6256", \
            "0.02815, 0.03775, 0.06723, 0.1434, 0.3222, 0.6257", \
            "0.03394, 0.04327, 0.07177, 0.1457, 0.3225, 0.6257", \
            "0.05506, 0.0647, 0.09263, 0.1609, 0.3308, 0.6301", \
            "0.07589, 0.08589, 0.1154, 0.1808, 0.3434, 0.6369" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01407, 0.0141, 0.01469, 0.01524, 0.0156, 0.01559", \
            "0.01372, 0.01365, 0.01409, 0.01468, 0.01487, 0.01498", \
            "0.0157, 0.01498, 0.01475, 0.01505, 0.0156, 0.01582", \
            "0.0266, 0.02432, 0.02229, 0.02153, 0.02149, 0.02161", \
            "0.04153, 0.03827, 0.03433, 0.03242, 0.03167, 0.03151" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02496, 0.02502, 0.02547, 0.02605, 0.02625, 0.02591", \
            "0.02491, 0.02455, 0.02494, 0.02554, 0.02562, 0.02552", \
            "0.02716, 0.02612, 0.02578, 0.02615, 0.02658, 0.02659", \
            "0.03854, 0.03596, 0.03349, 0.03282, 0.03289, 0.033", \
            "0.05343, 0.05002, 0.04547, 0.04358, 0.04305, 0.04299" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01366, 0.01368, 0.01428, 0.01483, 0.01519, 0.01519", \
            "0.01331, 0.01324, 0.01368, 0.01426, 0.01446, 0.01457", \
            "0.01529, 0.01457, 0.01433, 0.01463, 0.01517, 0.01539", \
            "0.02618, 0.0239, 0.02187, 0.0211, 0.02106, 0.02118", \
            "0.04111, 0.03784, 0.0339, 0.03199, 0.03124, 0.03107" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02536, 0.02545, 0.0259, 0.02647, 0.02667, 0.02636", \
            "0.02533, 0.02498, 0.02537, 0.02598, 0.02606, 0.02597", \
            "0.02759, 0.02655, 0.02621, 0.02659, 0.02705, 0.02704", \
            "0.03898, 0.0364, 0.03393, 0.03326, 0.03332, 0.03344", \
            "0.05387, 0.05046, 0.04591, 0.04403, 0.0435, 0.04344" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01419, 0.01423, 0.0148, 0.01539, 0.01565, 0.0159", \
            "0.01339, 0.01336, 0.01388, 0.01444, 0.0144, 0.0145", \
            "0.01591, 0.01543, 0.01542, 0.01584, 0.0164, 0.01661", \
            "0.03364, 0.03184, 0.03047, 0.03008, 0.03017, 0.03036", \
            "0.05968, 0.05689, 0.05402, 0.05274, 0.05239, 0.05239" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04082, 0.04089, 0.0413, 0.04185, 0.04207, 0.04141", \
            "0.04045, 0.04013, 0.04059, 0.04127, 0.04117, 0.04116", \
            "0.04343, 0.04262, 0.04254, 0.04308, 0.04345, 0.04345", \
            "0.06167, 0.0596, 0.05798, 0.05774, 0.05802, 0.05821", \
            "0.08772, 0.08478, 0.08152, 0.08041, 0.08027, 0.08039" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0339, 0.03455, 0.03501, 0.03557, 0.0359, 0.03536", \
            "0.03405, 0.03406, 0.03462, 0.03523, 0.03527, 0.03554", \
            "0.03555, 0.03551, 0.03601, 0.03665, 0.03698, 0.03712", \
            "0.04446, 0.04428, 0.04458, 0.04516, 0.04543, 0.04562", \
            "0.05764, 0.05728, 0.05738, 0.05786, 0.05837, 0.05855" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02211, 0.02244, 0.02287, 0.02356, 0.0239, 0.02423", \
            "0.022, 0.02168, 0.02217, 0.02269, 0.02296, 0.02309", \
            "0.02315, 0.0228, 0.02326, 0.0239, 0.02414, 0.02428", \
            "0.03165, 0.03119, 0.03148, 0.0321, 0.03251, 0.03267", \
            "0.04468, 0.04404, 0.04412, 0.04467, 0.04512, 0.0453" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02405, 0.02439, 0.0249, 0.02548, 0.02578, 0.02563", \
            "0.02372, 0.02371, 0.02425, 0.02484, 0.02483, 0.02502", \
            "0.02573, 0.02547, 0.02572, 0.02624, 0.02669, 0.02687", \
            "0.03905, 0.03806, 0.03752, 0.03762, 0.0378, 0.03799", \
            "0.05866, 0.05708, 0.0557, 0.0553, 0.05538, 0.05547" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03146, 0.03167, 0.03209, 0.03271, 0.03298, 0.03282", \
            "0.03123, 0.03091, 0.03138, 0.03198, 0.03206, 0.03212", \
            "0.03329, 0.03271, 0.0329, 0.03349, 0.03379, 0.03387", \
            "0.04666, 0.04539, 0.04473, 0.04492, 0.04526, 0.04544", \
            "0.0662, 0.06441, 0.06282, 0.06254, 0.0627, 0.06285" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00378;
      rise_capacitance : 0.003775;
      rise_capacitance_range (0.002856, 0.004672);
      fall_capacitance : 0.003784;
      fall_capacitance_range (0.002834, 0.004673);
      internal_power () {
        rise_power (scalar) {
          values ("-0.00189");
        }
        fall_power (scalar) {
          values ("0.002113");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003781;
      rise_capacitance : 0.003777;
      rise_capacitance_range (0.002855, 0.004676);
      fall_capacitance : 0.003786;
      fall_capacitance_range (0.002834, 0.004676);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002682");
        }
        fall_power (scalar) {
          values ("0.002899");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01118;
      rise_capacitance : 0.0112;
      rise_capacitance_range (0.01061, 0.0121);
      fall_capacitance : 0.01115;
      fall_capacitance_range (0.01054, 0.01204);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002522");
        }
        fall_power (scalar) {
          values ("0.01676");
        }
      }
    }
  }
}
