/* flintmux_mux2tg_4_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_4_slow_1p08V_125C) {
  comment : "flintmux slow_1p08V_125C: post-layout, own ngspice characterization";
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (flintmux_mux2tg_4_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_mux2tg_4_slow_1p08V_125C;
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
  cell (flintmux_mux2tg_4) {
    area : 25.4016;
    cell_footprint : "mux2tg";
    cell_leakage_power : 2127;
    leakage_power () {
      value : 2611;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 2869;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 2516;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1739;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1478;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 2774;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 1383;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1644;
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
            "0.169, 0.1918, 0.2596, 0.4322, 0.8202, 1.467", \
            "0.2496, 0.2748, 0.3437, 0.5167, 0.9048, 1.552", \
            "0.4118, 0.446, 0.522, 0.6948, 1.082, 1.728", \
            "0.7776, 0.836, 0.9574, 1.148, 1.533, 2.177", \
            "1.087, 1.163, 1.333, 1.58, 1.979, 2.622" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03223, 0.05333, 0.1415, 0.3874, 0.9432, 1.87", \
            "0.04027, 0.05974, 0.144, 0.3881, 0.9433, 1.87", \
            "0.06426, 0.08331, 0.1559, 0.3914, 0.9445, 1.87", \
            "0.1371, 0.1663, 0.2354, 0.4262, 0.9541, 1.874", \
            "0.2115, 0.25, 0.341, 0.5131, 0.9889, 1.887" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1785, 0.2014, 0.2633, 0.4113, 0.742, 1.292", \
            "0.2544, 0.2788, 0.3421, 0.4909, 0.8211, 1.371", \
            "0.4243, 0.4554, 0.5255, 0.6758, 1.006, 1.555", \
            "0.795, 0.8476, 0.9562, 1.127, 1.456, 2.003", \
            "1.103, 1.172, 1.326, 1.548, 1.899, 2.448" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03312, 0.05164, 0.1211, 0.3154, 0.758, 1.496", \
            "0.03879, 0.05641, 0.1239, 0.3165, 0.7582, 1.496", \
            "0.06095, 0.07751, 0.1373, 0.3216, 0.7598, 1.497", \
            "0.1347, 0.1582, 0.214, 0.3633, 0.775, 1.504", \
            "0.211, 0.2433, 0.3164, 0.4545, 0.8212, 1.523" \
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
            "0.1773, 0.2, 0.2678, 0.4405, 0.8287, 1.476", \
            "0.2546, 0.2799, 0.3489, 0.5217, 0.9098, 1.557", \
            "0.4153, 0.4497, 0.5258, 0.6987, 1.086, 1.732", \
            "0.7824, 0.8412, 0.9637, 1.155, 1.54, 2.184", \
            "1.096, 1.172, 1.344, 1.593, 1.994, 2.637" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03228, 0.05335, 0.1415, 0.3874, 0.9433, 1.87", \
            "0.04038, 0.05986, 0.1441, 0.3882, 0.9432, 1.87", \
            "0.06454, 0.08364, 0.1562, 0.3914, 0.9445, 1.87", \
            "0.1382, 0.1676, 0.2371, 0.4275, 0.9544, 1.874", \
            "0.2135, 0.2523, 0.3446, 0.5169, 0.9905, 1.887" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1666, 0.1895, 0.2514, 0.3993, 0.7298, 1.279", \
            "0.2484, 0.2728, 0.336, 0.4849, 0.8151, 1.365", \
            "0.4203, 0.4515, 0.5217, 0.6721, 1.002, 1.551", \
            "0.7946, 0.8477, 0.9572, 1.129, 1.459, 2.006", \
            "1.108, 1.178, 1.334, 1.558, 1.911, 2.46" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03305, 0.0516, 0.1211, 0.3154, 0.7581, 1.496", \
            "0.03877, 0.05646, 0.1239, 0.3165, 0.7582, 1.496", \
            "0.06124, 0.07781, 0.1374, 0.3216, 0.7598, 1.497", \
            "0.1358, 0.1596, 0.2159, 0.3647, 0.7754, 1.504", \
            "0.2131, 0.2459, 0.3199, 0.4583, 0.8233, 1.524" \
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
            "0.2174, 0.24, 0.3077, 0.4813, 0.8714, 1.518", \
            "0.2628, 0.2854, 0.3535, 0.5289, 0.9172, 1.564", \
            "0.3614, 0.384, 0.4519, 0.6256, 1.014, 1.661", \
            "0.5997, 0.6223, 0.6902, 0.8644, 1.253, 1.9", \
            "0.8049, 0.8276, 0.8955, 1.07, 1.458, 2.105" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03148, 0.05277, 0.1413, 0.3874, 0.9433, 1.87", \
            "0.03155, 0.05289, 0.1414, 0.3876, 0.9432, 1.87", \
            "0.03154, 0.0528, 0.1414, 0.3876, 0.9432, 1.87", \
            "0.0319, 0.05308, 0.1414, 0.3876, 0.9433, 1.87", \
            "0.03266, 0.05358, 0.1416, 0.3876, 0.9434, 1.87" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2301, 0.2529, 0.3147, 0.4633, 0.7957, 1.345", \
            "0.271, 0.2938, 0.3558, 0.5061, 0.8364, 1.386", \
            "0.3701, 0.3929, 0.4549, 0.6046, 0.9349, 1.485", \
            "0.6036, 0.6264, 0.6883, 0.8375, 1.168, 1.718", \
            "0.7978, 0.8207, 0.8825, 1.031, 1.362, 1.912" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03269, 0.05127, 0.1209, 0.3153, 0.7581, 1.496", \
            "0.03274, 0.05135, 0.1212, 0.3155, 0.7581, 1.496", \
            "0.03275, 0.05137, 0.1212, 0.3156, 0.7581, 1.496", \
            "0.033, 0.05157, 0.1211, 0.3158, 0.758, 1.496", \
            "0.03344, 0.05192, 0.1214, 0.3158, 0.7582, 1.496" \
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
            "0.1802, 0.2027, 0.2706, 0.444, 0.8339, 1.481", \
            "0.2346, 0.2572, 0.3252, 0.4992, 0.8875, 1.534", \
            "0.3795, 0.4031, 0.4711, 0.6444, 1.033, 1.68", \
            "0.7831, 0.8154, 0.8883, 1.061, 1.448, 2.095", \
            "1.132, 1.175, 1.261, 1.433, 1.819, 2.465" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03135, 0.05268, 0.1413, 0.3874, 0.9432, 1.87", \
            "0.03192, 0.0531, 0.1415, 0.3878, 0.9432, 1.87", \
            "0.03583, 0.05571, 0.1422, 0.3879, 0.9433, 1.87", \
            "0.06067, 0.07775, 0.1509, 0.3894, 0.9434, 1.87", \
            "0.08748, 0.1075, 0.1707, 0.3941, 0.9445, 1.87" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1747, 0.1975, 0.2592, 0.4077, 0.739, 1.289", \
            "0.235, 0.2578, 0.3196, 0.4686, 0.7989, 1.349", \
            "0.3811, 0.4044, 0.4666, 0.6154, 0.9458, 1.496", \
            "0.7882, 0.8182, 0.8863, 1.036, 1.365, 1.915", \
            "1.155, 1.194, 1.273, 1.425, 1.753, 2.302" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0326, 0.0512, 0.1209, 0.3154, 0.7581, 1.496", \
            "0.03299, 0.05152, 0.1212, 0.3158, 0.7581, 1.496", \
            "0.03582, 0.05362, 0.1221, 0.316, 0.7582, 1.496", \
            "0.05908, 0.07421, 0.1331, 0.3186, 0.7583, 1.496", \
            "0.08516, 0.1019, 0.1542, 0.3269, 0.7605, 1.497" \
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
            "0.2174, 0.24, 0.3077, 0.4813, 0.8714, 1.518", \
            "0.2628, 0.2854, 0.3535, 0.5289, 0.9172, 1.564", \
            "0.3795, 0.4031, 0.4711, 0.6444, 1.033, 1.68", \
            "0.7831, 0.8154, 0.8883, 1.061, 1.448, 2.095", \
            "1.132, 1.175, 1.261, 1.433, 1.819, 2.465" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03148, 0.05277, 0.1413, 0.3874, 0.9433, 1.87", \
            "0.03192, 0.0531, 0.1415, 0.3878, 0.9432, 1.87", \
            "0.03583, 0.05571, 0.1422, 0.3879, 0.9433, 1.87", \
            "0.06067, 0.07775, 0.1509, 0.3894, 0.9434, 1.87", \
            "0.08748, 0.1075, 0.1707, 0.3941, 0.9445, 1.87" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2301, 0.2529, 0.3147, 0.4633, 0.7957, 1.345", \
            "0.271, 0.2938, 0.3558, 0.5061, 0.8364, 1.386", \
            "0.3811, 0.4044, 0.4666, 0.6154, 0.9458, 1.496", \
            "0.7882, 0.8182, 0.8863, 1.036, 1.365, 1.915", \
            "1.155, 1.194, 1.273, 1.425, 1.753, 2.302" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03269, 0.05127, 0.1209, 0.3154, 0.7581, 1.496", \
            "0.03299, 0.05152, 0.1212, 0.3158, 0.7581, 1.496", \
            "0.03582, 0.05362, 0.1221, 0.316, 0.7582, 1.496", \
            "0.05908, 0.07421, 0.1331, 0.3186, 0.7583, 1.496", \
            "0.08516, 0.1019, 0.1542, 0.3269, 0.7605, 1.497" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.009258, 0.00981, 0.01064, 0.01107, 0.01139, 0.01143", \
            "0.008933, 0.009292, 0.01002, 0.0107, 0.01095, 0.01105", \
            "0.009538, 0.009564, 0.01004, 0.0106, 0.01099, 0.01115", \
            "0.01613, 0.01501, 0.01458, 0.01485, 0.01527, 0.01555", \
            "0.02753, 0.0252, 0.02348, 0.0232, 0.02347, 0.0237" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02318, 0.02385, 0.02473, 0.0251, 0.02535, 0.02535", \
            "0.02284, 0.02335, 0.02422, 0.02476, 0.02498, 0.02506", \
            "0.02337, 0.02344, 0.02401, 0.0247, 0.02507, 0.02524", \
            "0.02965, 0.02851, 0.02807, 0.02841, 0.02889, 0.02919", \
            "0.04105, 0.03883, 0.03696, 0.03658, 0.03686, 0.0373" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01135, 0.0119, 0.01273, 0.01318, 0.01334, 0.01339", \
            "0.01106, 0.01143, 0.01216, 0.01282, 0.01307, 0.01315", \
            "0.01167, 0.0117, 0.01217, 0.01274, 0.01313, 0.01329", \
            "0.01834, 0.01721, 0.01678, 0.01704, 0.01746, 0.01775", \
            "0.02991, 0.02757, 0.02581, 0.0255, 0.02575, 0.02601" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02108, 0.02178, 0.02265, 0.02301, 0.0233, 0.02327", \
            "0.0207, 0.0212, 0.02207, 0.02261, 0.02283, 0.02291", \
            "0.02123, 0.02129, 0.02187, 0.02254, 0.02291, 0.02309", \
            "0.0276, 0.02644, 0.02597, 0.02631, 0.02679, 0.02709", \
            "0.03919, 0.03694, 0.03502, 0.03464, 0.03494, 0.03534" \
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
            "0.01151, 0.01207, 0.0129, 0.01336, 0.01345, 0.01351", \
            "0.01113, 0.01169, 0.0125, 0.01312, 0.01325, 0.0133", \
            "0.011, 0.01156, 0.01233, 0.01278, 0.01295, 0.01301", \
            "0.01182, 0.01234, 0.01312, 0.01337, 0.01358, 0.0136", \
            "0.01347, 0.01395, 0.0147, 0.01533, 0.01551, 0.01557" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02941, 0.03009, 0.03094, 0.03134, 0.03153, 0.03137", \
            "0.02907, 0.02975, 0.03063, 0.03107, 0.03119, 0.03123", \
            "0.02898, 0.02966, 0.03053, 0.03098, 0.03113, 0.03103", \
            "0.02973, 0.03037, 0.03124, 0.03163, 0.03178, 0.03186", \
            "0.03132, 0.03192, 0.03279, 0.03328, 0.03347, 0.03351" \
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
            "0.01871, 0.01929, 0.02012, 0.02047, 0.02084, 0.02087", \
            "0.01818, 0.01872, 0.01953, 0.01987, 0.02003, 0.02008", \
            "0.01797, 0.01838, 0.01911, 0.01981, 0.02006, 0.01995", \
            "0.02083, 0.02087, 0.0213, 0.0219, 0.02228, 0.02248", \
            "0.02677, 0.02646, 0.0266, 0.02705, 0.02749, 0.02773" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01997, 0.0207, 0.02159, 0.02204, 0.02223, 0.02227", \
            "0.01937, 0.02002, 0.02091, 0.02132, 0.02147, 0.02152", \
            "0.01917, 0.01966, 0.0205, 0.02101, 0.02122, 0.0213", \
            "0.0221, 0.02214, 0.02268, 0.02334, 0.02372, 0.02389", \
            "0.02785, 0.02748, 0.02767, 0.02824, 0.02868, 0.0289" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01511, 0.01568, 0.01651, 0.01692, 0.01715, 0.01719", \
            "0.01466, 0.01521, 0.01602, 0.01649, 0.01664, 0.01669", \
            "0.01449, 0.01497, 0.01572, 0.0163, 0.0165, 0.01648", \
            "0.01632, 0.0166, 0.01721, 0.01763, 0.01793, 0.01804", \
            "0.02012, 0.0202, 0.02065, 0.02119, 0.0215, 0.02165" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02469, 0.0254, 0.02627, 0.02669, 0.02688, 0.02682", \
            "0.02422, 0.02489, 0.02577, 0.02619, 0.02633, 0.02638", \
            "0.02408, 0.02466, 0.02552, 0.026, 0.02618, 0.02617", \
            "0.02592, 0.02626, 0.02696, 0.02748, 0.02775, 0.02787", \
            "0.02959, 0.0297, 0.03023, 0.03076, 0.03107, 0.03121" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007233;
      rise_capacitance : 0.007235;
      rise_capacitance_range (0.002323, 0.01215);
      fall_capacitance : 0.007232;
      fall_capacitance_range (0.002322, 0.01214);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0005603");
        }
        fall_power (scalar) {
          values ("0.0005594");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007199;
      rise_capacitance : 0.007202;
      rise_capacitance_range (0.002348, 0.01205);
      fall_capacitance : 0.007197;
      fall_capacitance_range (0.002348, 0.01205);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001419");
        }
        fall_power (scalar) {
          values ("0.001418");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006339;
      rise_capacitance : 0.006336;
      rise_capacitance_range (0.005274, 0.007394);
      fall_capacitance : 0.006342;
      fall_capacitance_range (0.00528, 0.007401);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0008918");
        }
        fall_power (scalar) {
          values ("0.007486");
        }
      }
    }
  }
}
