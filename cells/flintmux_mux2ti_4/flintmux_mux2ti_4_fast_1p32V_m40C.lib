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
            "0.1115, 0.1271, 0.1649, 0.2408, 0.4001, 0.6644", \
            "0.14, 0.1559, 0.1938, 0.2699, 0.4296, 0.6919", \
            "0.2004, 0.2173, 0.2575, 0.3347, 0.4938, 0.7562", \
            "0.3369, 0.3571, 0.4057, 0.4888, 0.6482, 0.91", \
            "0.4509, 0.4731, 0.5296, 0.6218, 0.7843, 1.046" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0313, 0.04229, 0.0774, 0.1734, 0.4006, 0.7842", \
            "0.03239, 0.0433, 0.07816, 0.1739, 0.4009, 0.7842", \
            "0.0392, 0.04992, 0.08374, 0.1766, 0.4018, 0.7846", \
            "0.0642, 0.07457, 0.107, 0.1909, 0.4073, 0.7869", \
            "0.08992, 0.09978, 0.1338, 0.2114, 0.4181, 0.7922" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.134, 0.1504, 0.1883, 0.2586, 0.3953, 0.617", \
            "0.1599, 0.176, 0.2142, 0.2846, 0.4215, 0.6419", \
            "0.2162, 0.233, 0.2731, 0.3449, 0.4819, 0.7023", \
            "0.3406, 0.36, 0.407, 0.4855, 0.625, 0.8453", \
            "0.438, 0.4591, 0.5126, 0.5997, 0.7442, 0.9659" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03725, 0.04711, 0.0772, 0.1526, 0.329, 0.6317", \
            "0.03789, 0.04766, 0.07781, 0.1532, 0.3295, 0.6317", \
            "0.04418, 0.05369, 0.08307, 0.1564, 0.3306, 0.632", \
            "0.06833, 0.07721, 0.1055, 0.1734, 0.3399, 0.6364", \
            "0.09335, 0.1018, 0.1307, 0.1952, 0.3538, 0.6441" \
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
            "0.1103, 0.1259, 0.1635, 0.2393, 0.3986, 0.6628", \
            "0.1395, 0.1553, 0.1931, 0.2691, 0.4288, 0.6912", \
            "0.2003, 0.2172, 0.2573, 0.3344, 0.4936, 0.7559", \
            "0.3371, 0.3572, 0.4058, 0.4888, 0.6483, 0.9101", \
            "0.4511, 0.4732, 0.5297, 0.622, 0.7845, 1.046" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03114, 0.04207, 0.07719, 0.1734, 0.4005, 0.7842", \
            "0.03228, 0.04314, 0.07794, 0.1738, 0.4009, 0.7843", \
            "0.03922, 0.04983, 0.08363, 0.1766, 0.4019, 0.7846", \
            "0.06426, 0.07456, 0.107, 0.1909, 0.4074, 0.787", \
            "0.09, 0.09983, 0.1339, 0.2114, 0.4181, 0.7923" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1361, 0.1526, 0.1906, 0.2609, 0.3976, 0.6194", \
            "0.1614, 0.1775, 0.2158, 0.2863, 0.4232, 0.6436", \
            "0.2172, 0.2341, 0.2742, 0.3461, 0.4831, 0.7036", \
            "0.3412, 0.3606, 0.4076, 0.4861, 0.6257, 0.8461", \
            "0.4385, 0.4596, 0.5131, 0.6002, 0.7448, 0.9665" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0373, 0.04719, 0.0773, 0.1526, 0.329, 0.6317", \
            "0.03789, 0.04777, 0.07793, 0.1532, 0.3295, 0.6317", \
            "0.04423, 0.05375, 0.0832, 0.1565, 0.3308, 0.6321", \
            "0.06834, 0.07724, 0.1055, 0.1732, 0.3401, 0.6366", \
            "0.09337, 0.1019, 0.1307, 0.1953, 0.3539, 0.6442" \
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
            "0.1343, 0.1502, 0.1882, 0.2642, 0.4235, 0.6858", \
            "0.2, 0.2178, 0.2592, 0.3362, 0.4949, 0.7571", \
            "0.3345, 0.3561, 0.4094, 0.4946, 0.6527, 0.9136", \
            "0.4418, 0.4654, 0.528, 0.6272, 0.789, 1.05" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03124, 0.0422, 0.07729, 0.1734, 0.4006, 0.7843", \
            "0.03392, 0.04452, 0.07885, 0.1741, 0.4007, 0.7843", \
            "0.04656, 0.05661, 0.08784, 0.178, 0.4022, 0.7847", \
            "0.08169, 0.09168, 0.1228, 0.198, 0.4087, 0.7874", \
            "0.1156, 0.1252, 0.1593, 0.2293, 0.4236, 0.7937" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1182, 0.1343, 0.1725, 0.2427, 0.3789, 0.5995", \
            "0.1504, 0.1665, 0.2048, 0.2751, 0.4118, 0.6321", \
            "0.2169, 0.2341, 0.2749, 0.3467, 0.4836, 0.7039", \
            "0.3476, 0.3682, 0.4188, 0.4992, 0.6374, 0.8568", \
            "0.4471, 0.4695, 0.5282, 0.621, 0.765, 0.9846" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03733, 0.04718, 0.07724, 0.1526, 0.329, 0.6316", \
            "0.03897, 0.04859, 0.07826, 0.1532, 0.3295, 0.6316", \
            "0.05144, 0.06003, 0.0871, 0.1583, 0.3314, 0.6323", \
            "0.08841, 0.09651, 0.1221, 0.1818, 0.3425, 0.6373", \
            "0.1228, 0.1308, 0.158, 0.2142, 0.3609, 0.646" \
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
            "0.1505, 0.1662, 0.2039, 0.2799, 0.4405, 0.7028", \
            "0.187, 0.2026, 0.2402, 0.3161, 0.4756, 0.738", \
            "0.2518, 0.2675, 0.3054, 0.3815, 0.541, 0.8031", \
            "0.2968, 0.313, 0.3517, 0.4283, 0.5886, 0.8512" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0313, 0.04228, 0.07738, 0.1735, 0.4005, 0.7842", \
            "0.03116, 0.04225, 0.07736, 0.1736, 0.4007, 0.7841", \
            "0.03096, 0.04203, 0.07719, 0.1734, 0.4007, 0.7843", \
            "0.03248, 0.04337, 0.07834, 0.1738, 0.4006, 0.784", \
            "0.03571, 0.04632, 0.08038, 0.1753, 0.402, 0.7846" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1483, 0.1644, 0.2025, 0.2728, 0.4099, 0.6309", \
            "0.1732, 0.1892, 0.2273, 0.2979, 0.4347, 0.655", \
            "0.2106, 0.2265, 0.2645, 0.3346, 0.4713, 0.6916", \
            "0.2893, 0.3053, 0.3435, 0.4138, 0.5504, 0.7705", \
            "0.3567, 0.3729, 0.4116, 0.4823, 0.62, 0.8417" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03731, 0.04721, 0.07732, 0.1526, 0.329, 0.6316", \
            "0.03712, 0.04702, 0.07732, 0.1529, 0.3294, 0.6316", \
            "0.03678, 0.04665, 0.077, 0.1526, 0.3289, 0.6314", \
            "0.03777, 0.04764, 0.07788, 0.1531, 0.3293, 0.6312", \
            "0.03997, 0.04964, 0.07944, 0.1545, 0.3313, 0.6333" \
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
            "0.1505, 0.1662, 0.2039, 0.2799, 0.4405, 0.7028", \
            "0.2, 0.2178, 0.2592, 0.3362, 0.4949, 0.7571", \
            "0.3345, 0.3561, 0.4094, 0.4946, 0.6527, 0.9136", \
            "0.4418, 0.4654, 0.528, 0.6272, 0.789, 1.05" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0313, 0.04228, 0.07738, 0.1735, 0.4006, 0.7843", \
            "0.03392, 0.04452, 0.07885, 0.1741, 0.4007, 0.7843", \
            "0.04656, 0.05661, 0.08784, 0.178, 0.4022, 0.7847", \
            "0.08169, 0.09168, 0.1228, 0.198, 0.4087, 0.7874", \
            "0.1156, 0.1252, 0.1593, 0.2293, 0.4236, 0.7937" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1483, 0.1644, 0.2025, 0.2728, 0.4099, 0.6309", \
            "0.1732, 0.1892, 0.2273, 0.2979, 0.4347, 0.655", \
            "0.2169, 0.2341, 0.2749, 0.3467, 0.4836, 0.7039", \
            "0.3476, 0.3682, 0.4188, 0.4992, 0.6374, 0.8568", \
            "0.4471, 0.4695, 0.5282, 0.621, 0.765, 0.9846" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03733, 0.04721, 0.07732, 0.1526, 0.329, 0.6316", \
            "0.03897, 0.04859, 0.07826, 0.1532, 0.3295, 0.6316", \
            "0.05144, 0.06003, 0.0871, 0.1583, 0.3314, 0.6323", \
            "0.08841, 0.09651, 0.1221, 0.1818, 0.3425, 0.6373", \
            "0.1228, 0.1308, 0.158, 0.2142, 0.3609, 0.646" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02742, 0.02602, 0.02611, 0.02705, 0.02746, 0.02749", \
            "0.02763, 0.02603, 0.02591, 0.02669, 0.02741, 0.02768", \
            "0.03021, 0.0276, 0.02646, 0.02674, 0.02743, 0.02773", \
            "0.04373, 0.03824, 0.03362, 0.03203, 0.03182, 0.03197", \
            "0.06155, 0.05412, 0.04554, 0.04189, 0.04052, 0.04019" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03487, 0.03238, 0.03182, 0.03266, 0.03305, 0.03345", \
            "0.03496, 0.03231, 0.03165, 0.03245, 0.03318, 0.03346", \
            "0.03761, 0.03406, 0.03228, 0.03262, 0.03326, 0.0336", \
            "0.05123, 0.04533, 0.03946, 0.03804, 0.03807, 0.0383", \
            "0.0687, 0.06123, 0.05137, 0.04774, 0.04682, 0.04673" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02501, 0.02363, 0.02377, 0.0247, 0.02516, 0.02511", \
            "0.02521, 0.02362, 0.02352, 0.02429, 0.02504, 0.0253", \
            "0.02778, 0.02517, 0.02404, 0.02433, 0.025, 0.02531", \
            "0.04133, 0.03582, 0.0312, 0.02961, 0.0294, 0.02955", \
            "0.05915, 0.05171, 0.04313, 0.03947, 0.03811, 0.03778" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03728, 0.0348, 0.03422, 0.03505, 0.03549, 0.03601", \
            "0.03731, 0.03466, 0.03399, 0.0348, 0.03558, 0.03586", \
            "0.03995, 0.03639, 0.0346, 0.03494, 0.0356, 0.03595", \
            "0.05354, 0.04764, 0.04177, 0.04035, 0.04039, 0.04063", \
            "0.07101, 0.06355, 0.05368, 0.05005, 0.04914, 0.04905" \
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
            "0.02419, 0.02282, 0.02306, 0.02406, 0.02419, 0.0243", \
            "0.0248, 0.02294, 0.02259, 0.02332, 0.02402, 0.02427", \
            "0.03111, 0.02755, 0.02548, 0.02535, 0.02594, 0.02623", \
            "0.05702, 0.05018, 0.04303, 0.04026, 0.03951, 0.03942", \
            "0.08951, 0.08097, 0.0687, 0.06306, 0.06074, 0.05999" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04001, 0.0375, 0.0371, 0.0379, 0.03816, 0.03786", \
            "0.04046, 0.03763, 0.0368, 0.03756, 0.03848, 0.03873", \
            "0.04726, 0.04285, 0.03997, 0.03987, 0.04053, 0.04082", \
            "0.07434, 0.06714, 0.05804, 0.05517, 0.05464, 0.05462", \
            "0.107, 0.0985, 0.08439, 0.07805, 0.07607, 0.07551" \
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
            "0.03955, 0.03814, 0.03816, 0.03879, 0.03937, 0.0397", \
            "0.03974, 0.03834, 0.03845, 0.03933, 0.03983, 0.04003", \
            "0.04151, 0.04014, 0.04025, 0.041, 0.04164, 0.04183", \
            "0.05015, 0.04838, 0.04823, 0.04904, 0.04975, 0.04996", \
            "0.06214, 0.06007, 0.0593, 0.06, 0.06068, 0.06092" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03244, 0.02994, 0.02939, 0.03021, 0.03073, 0.03084", \
            "0.03222, 0.0297, 0.02924, 0.03011, 0.03086, 0.03105", \
            "0.03344, 0.03095, 0.03052, 0.03135, 0.03211, 0.03231", \
            "0.04163, 0.03901, 0.03827, 0.03893, 0.0396, 0.03986", \
            "0.05465, 0.05164, 0.05042, 0.05079, 0.05143, 0.05181" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03187, 0.03048, 0.03061, 0.03142, 0.03178, 0.032", \
            "0.03227, 0.03064, 0.03052, 0.03133, 0.03193, 0.03215", \
            "0.03631, 0.03384, 0.03286, 0.03317, 0.03379, 0.03403", \
            "0.05359, 0.04928, 0.04563, 0.04465, 0.04463, 0.04469", \
            "0.07582, 0.07052, 0.064, 0.06153, 0.06071, 0.06046" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03622, 0.03372, 0.03325, 0.03406, 0.03445, 0.03435", \
            "0.03634, 0.03367, 0.03302, 0.03383, 0.03467, 0.03489", \
            "0.04035, 0.0369, 0.03524, 0.03561, 0.03632, 0.03657", \
            "0.05798, 0.05308, 0.04815, 0.04705, 0.04712, 0.04724", \
            "0.08085, 0.07507, 0.06741, 0.06442, 0.06375, 0.06366" \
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
