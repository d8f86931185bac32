/* flintmux_mux2tg_2_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_2_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_mux2tg_2_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_mux2tg_2_fast_1p32V_m40C;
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
  cell (flintmux_mux2tg_2) {
    area : 19.9584;
    cell_footprint : "mux2tg";
    cell_leakage_power : 351.7;
    leakage_power () {
      value : 548.7;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 410.3;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 545.9;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 207.7;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 243.1;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 410;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 240.4;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 207.4;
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
            "0.06023, 0.0697, 0.09764, 0.168, 0.325, 0.5874", \
            "0.09251, 0.102, 0.1299, 0.2002, 0.3557, 0.6177", \
            "0.1519, 0.1647, 0.1948, 0.2652, 0.4228, 0.6845", \
            "0.2548, 0.2742, 0.3176, 0.392, 0.5491, 0.8106", \
            "0.3309, 0.3539, 0.4089, 0.4953, 0.656, 0.9191" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01316, 0.02215, 0.05877, 0.1607, 0.3912, 0.7754", \
            "0.01401, 0.02275, 0.05896, 0.1608, 0.3916, 0.7755", \
            "0.02363, 0.03181, 0.0629, 0.1617, 0.3915, 0.7756", \
            "0.04656, 0.05775, 0.08653, 0.171, 0.3948, 0.777", \
            "0.06686, 0.07984, 0.1141, 0.191, 0.4047, 0.7827" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.06384, 0.07304, 0.09796, 0.1573, 0.2886, 0.5093", \
            "0.0932, 0.1024, 0.1274, 0.1867, 0.3176, 0.5367", \
            "0.1476, 0.1595, 0.1872, 0.2474, 0.3797, 0.5988", \
            "0.2332, 0.2508, 0.29, 0.3558, 0.4882, 0.7072", \
            "0.2863, 0.3076, 0.3572, 0.4344, 0.5718, 0.7931" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01284, 0.02054, 0.04931, 0.1294, 0.3123, 0.6176", \
            "0.01341, 0.02101, 0.04955, 0.1296, 0.3127, 0.6175", \
            "0.02245, 0.02957, 0.0547, 0.1315, 0.3132, 0.6176", \
            "0.04493, 0.05394, 0.07747, 0.1432, 0.3178, 0.6203", \
            "0.06512, 0.07567, 0.1032, 0.1639, 0.3302, 0.6278" \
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
            "0.06331, 0.07278, 0.1007, 0.1711, 0.3282, 0.5908", \
            "0.0942, 0.1037, 0.1316, 0.2019, 0.3574, 0.6194", \
            "0.1534, 0.1662, 0.1963, 0.2668, 0.4244, 0.6861", \
            "0.2561, 0.2754, 0.3188, 0.3933, 0.5504, 0.812", \
            "0.3319, 0.355, 0.4099, 0.4963, 0.6571, 0.9203" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01314, 0.02216, 0.05877, 0.1607, 0.3912, 0.7754", \
            "0.01387, 0.02269, 0.05895, 0.1607, 0.3916, 0.7755", \
            "0.02351, 0.03171, 0.06294, 0.1618, 0.3914, 0.7756", \
            "0.04653, 0.05772, 0.08649, 0.171, 0.395, 0.7773", \
            "0.06681, 0.07989, 0.1141, 0.191, 0.4048, 0.7829" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.06111, 0.07033, 0.09525, 0.1546, 0.2857, 0.5058", \
            "0.09236, 0.1016, 0.1265, 0.1859, 0.3168, 0.536", \
            "0.1472, 0.1592, 0.187, 0.2473, 0.3797, 0.5988", \
            "0.2334, 0.251, 0.2902, 0.3561, 0.4886, 0.7078", \
            "0.2867, 0.3079, 0.3575, 0.4348, 0.5722, 0.7937" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01281, 0.02051, 0.0493, 0.1294, 0.3123, 0.6176", \
            "0.01345, 0.02101, 0.04952, 0.1296, 0.3127, 0.6175", \
            "0.02252, 0.02963, 0.05485, 0.1317, 0.3133, 0.6176", \
            "0.04494, 0.05396, 0.07748, 0.1431, 0.318, 0.6206", \
            "0.06512, 0.07568, 0.1032, 0.164, 0.3306, 0.628" \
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
            "0.08457, 0.09403, 0.122, 0.1923, 0.3497, 0.6125", \
            "0.1149, 0.1244, 0.1524, 0.2236, 0.3815, 0.6434", \
            "0.1607, 0.1701, 0.1982, 0.2692, 0.4286, 0.6904", \
            "0.2414, 0.251, 0.2791, 0.3499, 0.5101, 0.7719", \
            "0.2993, 0.309, 0.3371, 0.4079, 0.567, 0.8288" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01318, 0.02217, 0.05877, 0.1607, 0.3912, 0.7754", \
            "0.01312, 0.02221, 0.05881, 0.1608, 0.3914, 0.7756", \
            "0.01317, 0.02226, 0.05879, 0.1608, 0.3913, 0.7756", \
            "0.01375, 0.02268, 0.05899, 0.1608, 0.3914, 0.7755", \
            "0.01451, 0.0232, 0.05914, 0.161, 0.3914, 0.7754" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.08947, 0.09867, 0.1236, 0.1829, 0.3149, 0.5362", \
            "0.1192, 0.1284, 0.1534, 0.2131, 0.3453, 0.5645", \
            "0.1636, 0.1728, 0.1978, 0.2577, 0.3914, 0.6106", \
            "0.2376, 0.2469, 0.272, 0.3318, 0.4657, 0.685", \
            "0.288, 0.2974, 0.3226, 0.3824, 0.5158, 0.735" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01286, 0.02054, 0.0493, 0.1294, 0.3123, 0.6176", \
            "0.01282, 0.02057, 0.04941, 0.1296, 0.3126, 0.6174", \
            "0.01287, 0.02065, 0.04944, 0.1295, 0.3127, 0.6175", \
            "0.01326, 0.02096, 0.04956, 0.1295, 0.3126, 0.6175", \
            "0.01386, 0.02145, 0.04982, 0.1296, 0.3127, 0.6176" \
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
            "0.06825, 0.07773, 0.1057, 0.1759, 0.3332, 0.5954", \
            "0.09544, 0.1049, 0.1329, 0.2035, 0.3609, 0.6227", \
            "0.1365, 0.1463, 0.1745, 0.2452, 0.4036, 0.6654", \
            "0.209, 0.2204, 0.2494, 0.3201, 0.4779, 0.7401", \
            "0.259, 0.2721, 0.3029, 0.3735, 0.5312, 0.793" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01307, 0.0221, 0.05876, 0.1607, 0.3912, 0.7755", \
            "0.01322, 0.02227, 0.0588, 0.1608, 0.3915, 0.7755", \
            "0.01461, 0.02333, 0.05916, 0.1607, 0.3915, 0.7755", \
            "0.0193, 0.02752, 0.06098, 0.1613, 0.3916, 0.7754", \
            "0.02381, 0.0324, 0.06357, 0.162, 0.3918, 0.7756" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.066, 0.07523, 0.1001, 0.1594, 0.2911, 0.5112", \
            "0.09271, 0.1019, 0.1269, 0.1866, 0.318, 0.5372", \
            "0.1342, 0.1436, 0.1688, 0.2285, 0.3615, 0.5807", \
            "0.2117, 0.2224, 0.2489, 0.3089, 0.4416, 0.6607", \
            "0.2679, 0.2801, 0.3083, 0.3688, 0.5011, 0.7203" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01278, 0.0205, 0.04929, 0.1294, 0.3123, 0.6175", \
            "0.01286, 0.02064, 0.04942, 0.1296, 0.3127, 0.6174", \
            "0.01384, 0.02142, 0.04981, 0.1297, 0.3127, 0.6176", \
            "0.01827, 0.02548, 0.05215, 0.1303, 0.3127, 0.6174", \
            "0.02282, 0.03013, 0.0553, 0.1318, 0.3129, 0.6175" \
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
            "0.08457, 0.09403, 0.122, 0.1923, 0.3497, 0.6125", \
            "0.1149, 0.1244, 0.1524, 0.2236, 0.3815, 0.6434", \
            "0.1607, 0.1701, 0.1982, 0.2692, 0.4286, 0.6904", \
            "0.2414, 0.251, 0.2791, 0.3499, 0.5101, 0.7719", \
            "0.2993, 0.309, 0.3371, 0.4079, 0.567, 0.8288" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01318, 0.02217, 0.05877, 0.1607, 0.3912, 0.7755", \
            "0.01322, 0.02227, 0.05881, 0.1608, 0.3915, 0.7756", \
            "0.01461, 0.02333, 0.05916, 0.1608, 0.3915, 0.7756", \
            "0.0193, 0.02752, 0.06098, 0.1613, 0.3916, 0.7755", \
            "0.02381, 0.0324, 0.06357, 0.162, 0.3918, 0.7756" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.08947, 0.09867, 0.1236, 0.1829, 0.3149, 0.5362", \
            "0.1192, 0.1284, 0.1534, 0.2131, 0.3453, 0.5645", \
            "0.1636, 0.1728, 0.1978, 0.2577, 0.3914, 0.6106", \
            "0.2376, 0.2469, 0.272, 0.3318, 0.4657, 0.685", \
            "0.288, 0.2974, 0.3226, 0.3824, 0.5158, 0.735" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01286, 0.02054, 0.0493, 0.1294, 0.3123, 0.6176", \
            "0.01286, 0.02064, 0.04942, 0.1296, 0.3127, 0.6174", \
            "0.01384, 0.02142, 0.04981, 0.1297, 0.3127, 0.6176", \
            "0.01827, 0.02548, 0.05215, 0.1303, 0.3127, 0.6175", \
            "0.02282, 0.03013, 0.0553, 0.1318, 0.3129, 0.6176" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.005109, 0.005518, 0.006199, 0.006562, 0.00691, 0.006672", \
            "0.005189, 0.00541, 0.005923, 0.006298, 0.0065, 0.00656", \
            "0.008005, 0.007729, 0.007807, 0.008182, 0.008438, 0.008579", \
            "0.02205, 0.0205, 0.01937, 0.01907, 0.01914, 0.01929", \
            "0.04105, 0.03858, 0.0361, 0.03498, 0.03466, 0.03464" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02349, 0.02401, 0.02473, 0.025, 0.02501, 0.02363", \
            "0.0236, 0.02393, 0.02457, 0.02487, 0.02478, 0.02456", \
            "0.02637, 0.02612, 0.02637, 0.02684, 0.02703, 0.02694", \
            "0.04048, 0.03885, 0.03779, 0.0377, 0.03797, 0.03809", \
            "0.05957, 0.05705, 0.05449, 0.05361, 0.05352, 0.0536" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.008376, 0.008788, 0.00949, 0.009867, 0.01028, 0.01011", \
            "0.008499, 0.008734, 0.009264, 0.009629, 0.009811, 0.009861", \
            "0.01134, 0.01107, 0.01115, 0.01153, 0.01181, 0.01195", \
            "0.02539, 0.02385, 0.02272, 0.02242, 0.0225, 0.02264", \
            "0.0444, 0.04194, 0.03946, 0.03833, 0.03801, 0.03799" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02008, 0.02063, 0.02135, 0.02162, 0.02165, 0.02117", \
            "0.0202, 0.02052, 0.02117, 0.02148, 0.02142, 0.02123", \
            "0.02299, 0.02274, 0.02299, 0.02347, 0.02364, 0.02355", \
            "0.03711, 0.03548, 0.03443, 0.03434, 0.03461, 0.03472", \
            "0.05621, 0.05369, 0.05113, 0.05026, 0.05015, 0.05024" \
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
            "0.007999, 0.008403, 0.009078, 0.009403, 0.00959, 0.009691", \
            "0.007842, 0.008249, 0.00891, 0.009276, 0.009528, 0.009581", \
            "0.009288, 0.009677, 0.01035, 0.01078, 0.01091, 0.01096", \
            "0.01781, 0.01812, 0.01875, 0.01934, 0.01887, 0.0189", \
            "0.03032, 0.03057, 0.03115, 0.03171, 0.03078, 0.03081" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03318, 0.03369, 0.03439, 0.03464, 0.03477, 0.0341", \
            "0.03321, 0.03372, 0.03441, 0.03463, 0.03408, 0.03387", \
            "0.03484, 0.03533, 0.03605, 0.0364, 0.03538, 0.03522", \
            "0.04354, 0.04395, 0.04465, 0.04501, 0.04606, 0.04439", \
            "0.05613, 0.05647, 0.05715, 0.05766, 0.05698, 0.05801" \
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
            "0.01936, 0.0198, 0.02049, 0.0208, 0.02068, 0.02091", \
            "0.01917, 0.01956, 0.02019, 0.0204, 0.0206, 0.02066", \
            "0.02097, 0.02122, 0.02181, 0.02218, 0.02175, 0.02188", \
            "0.03083, 0.03081, 0.03116, 0.03159, 0.03207, 0.03244", \
            "0.04494, 0.04469, 0.04482, 0.04525, 0.04558, 0.04598" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01784, 0.0184, 0.01911, 0.01938, 0.01961, 0.01951", \
            "0.01749, 0.01799, 0.0187, 0.01884, 0.01855, 0.01858", \
            "0.01914, 0.0195, 0.02019, 0.02063, 0.02047, 0.02053", \
            "0.02891, 0.02895, 0.02944, 0.02995, 0.03018, 0.03026", \
            "0.04303, 0.04279, 0.04306, 0.04354, 0.04387, 0.04398" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01368, 0.0141, 0.01478, 0.0151, 0.01514, 0.0153", \
            "0.01351, 0.0139, 0.01455, 0.01484, 0.01506, 0.01512", \
            "0.01513, 0.01545, 0.01608, 0.01648, 0.01633, 0.01642", \
            "0.02432, 0.02446, 0.02495, 0.02546, 0.02547, 0.02567", \
            "0.03763, 0.03763, 0.03799, 0.03848, 0.03818, 0.0384" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02551, 0.02604, 0.02675, 0.02701, 0.02719, 0.0268", \
            "0.02535, 0.02585, 0.02655, 0.02673, 0.02631, 0.02623", \
            "0.02699, 0.02741, 0.02812, 0.02852, 0.02793, 0.02787", \
            "0.03623, 0.03645, 0.03705, 0.03748, 0.03812, 0.03733", \
            "0.04958, 0.04963, 0.05011, 0.0506, 0.05042, 0.051" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006216;
      rise_capacitance : 0.006216;
      rise_capacitance_range (0.002187, 0.01025);
      fall_capacitance : 0.006216;
      fall_capacitance_range (0.002187, 0.01025);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006807");
        }
        fall_power (scalar) {
          values ("0.0006806");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006504;
      rise_capacitance : 0.006504;
      rise_capacitance_range (0.002297, 0.01071);
      fall_capacitance : 0.006504;
      fall_capacitance_range (0.002297, 0.01071);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002107");
        }
        fall_power (scalar) {
          values ("0.002107");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006856;
      rise_capacitance : 0.006855;
      rise_capacitance_range (0.005645, 0.008063);
      fall_capacitance : 0.006856;
      fall_capacitance_range (0.005646, 0.008063);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001602");
        }
        fall_power (scalar) {
          values ("0.01195");
        }
      }
    }
  }
}
