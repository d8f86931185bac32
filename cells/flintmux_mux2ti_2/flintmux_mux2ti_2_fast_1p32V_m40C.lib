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
  cell (flintmux_mux2ti_2) {
    area : 32.6592;
    cell_leakage_power : 587.7;
    leakage_power () {
      value : 775.5;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 638.6;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 724.1;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 432.5;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 571.2;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 587.2;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 554.6;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 417.6;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.002;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.08908, 0.1047, 0.1445, 0.2336, 0.4293", \
            "0.1169, 0.1325, 0.1724, 0.2619, 0.4571", \
            "0.1844, 0.2022, 0.2442, 0.3345, 0.5297", \
            "0.3107, 0.3352, 0.3896, 0.4838, 0.6788", \
            "0.4038, 0.4326, 0.4995, 0.6048, 0.8021" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02586, 0.03808, 0.08124, 0.2031, 0.487", \
            "0.02585, 0.03853, 0.08175, 0.2037, 0.4872", \
            "0.03614, 0.0477, 0.08723, 0.2053, 0.4871", \
            "0.06316, 0.0769, 0.1144, 0.2183, 0.4911", \
            "0.08722, 0.1029, 0.146, 0.241, 0.5003" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.111, 0.1272, 0.1655, 0.2414, 0.3975", \
            "0.1359, 0.152, 0.1903, 0.2667, 0.4225", \
            "0.2043, 0.2219, 0.2623, 0.3394, 0.4956", \
            "0.3341, 0.3573, 0.4085, 0.493, 0.6517", \
            "0.432, 0.459, 0.5208, 0.6174, 0.7818" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02923, 0.0408, 0.07499, 0.1637, 0.3721", \
            "0.0294, 0.04087, 0.07559, 0.1648, 0.3721", \
            "0.03815, 0.04884, 0.08155, 0.1667, 0.3726", \
            "0.06546, 0.07752, 0.1092, 0.1853, 0.381", \
            "0.08994, 0.1035, 0.139, 0.21, 0.3937" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.08961, 0.1052, 0.1451, 0.2341, 0.4299", \
            "0.1173, 0.1329, 0.1729, 0.2623, 0.4576", \
            "0.1847, 0.2025, 0.2445, 0.3348, 0.53", \
            "0.3109, 0.3354, 0.3898, 0.484, 0.6791", \
            "0.404, 0.4328, 0.4998, 0.6051, 0.8024" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02593, 0.03817, 0.08127, 0.2031, 0.487", \
            "0.02596, 0.03861, 0.08176, 0.2037, 0.4872", \
            "0.03613, 0.04768, 0.0873, 0.2053, 0.4871", \
            "0.06319, 0.07692, 0.1144, 0.2183, 0.4912", \
            "0.0872, 0.1029, 0.1461, 0.241, 0.5003" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1113, 0.1275, 0.1659, 0.2417, 0.3978", \
            "0.1361, 0.1523, 0.1906, 0.267, 0.4228", \
            "0.2045, 0.2221, 0.2626, 0.3397, 0.4959", \
            "0.3343, 0.3575, 0.4087, 0.4933, 0.652", \
            "0.4322, 0.4592, 0.521, 0.6177, 0.7821" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0293, 0.04084, 0.07501, 0.1637, 0.3721", \
            "0.02945, 0.04091, 0.07569, 0.1648, 0.3721", \
            "0.03818, 0.04892, 0.08143, 0.1667, 0.3726", \
            "0.06551, 0.07745, 0.109, 0.1853, 0.381", \
            "0.08995, 0.1035, 0.1392, 0.21, 0.3938" \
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
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.139, 0.1547, 0.1947, 0.2846, 0.4825", \
            "0.1684, 0.1842, 0.2246, 0.3134, 0.5103", \
            "0.2173, 0.233, 0.2736, 0.365, 0.5611", \
            "0.3081, 0.3239, 0.3645, 0.4557, 0.6523", \
            "0.3762, 0.3923, 0.4334, 0.5259, 0.7243" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02414, 0.03668, 0.08013, 0.2029, 0.487", \
            "0.02429, 0.03696, 0.08042, 0.2035, 0.487", \
            "0.02428, 0.03686, 0.08046, 0.2032, 0.4872", \
            "0.02466, 0.03737, 0.08124, 0.2042, 0.4877", \
            "0.02514, 0.03793, 0.0827, 0.2069, 0.4908" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1308, 0.147, 0.1851, 0.2602, 0.4194", \
            "0.1605, 0.1766, 0.2147, 0.2889, 0.444", \
            "0.2313, 0.2479, 0.287, 0.3641, 0.518", \
            "0.3812, 0.4013, 0.447, 0.5282, 0.6857", \
            "0.4825, 0.5052, 0.5568, 0.6436, 0.801" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02767, 0.03879, 0.07287, 0.162, 0.3718", \
            "0.02777, 0.03897, 0.07354, 0.1631, 0.3718", \
            "0.03002, 0.04113, 0.07477, 0.1627, 0.3719", \
            "0.04331, 0.05514, 0.08832, 0.1726, 0.3758", \
            "0.05481, 0.06737, 0.1013, 0.1825, 0.3802" \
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
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1049, 0.1209, 0.1608, 0.2503, 0.4465", \
            "0.1281, 0.144, 0.184, 0.2759, 0.4707", \
            "0.1595, 0.1752, 0.2157, 0.3065, 0.5027", \
            "0.2188, 0.2346, 0.2748, 0.3658, 0.5617", \
            "0.2607, 0.2773, 0.3185, 0.4096, 0.6059" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02424, 0.03663, 0.08022, 0.2029, 0.487", \
            "0.02434, 0.03679, 0.08061, 0.2029, 0.4869", \
            "0.02392, 0.03671, 0.08091, 0.2032, 0.4872", \
            "0.02522, 0.03755, 0.08161, 0.2039, 0.4874", \
            "0.02743, 0.04, 0.08312, 0.2054, 0.4879" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.14, 0.1561, 0.1945, 0.2703, 0.4264", \
            "0.1693, 0.1855, 0.2241, 0.2996, 0.4552", \
            "0.2199, 0.2361, 0.2747, 0.3509, 0.5068", \
            "0.3212, 0.3376, 0.3764, 0.4527, 0.6081", \
            "0.3994, 0.4165, 0.4563, 0.533, 0.6887" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02773, 0.03879, 0.07278, 0.162, 0.3715", \
            "0.02778, 0.03902, 0.07346, 0.1626, 0.3717", \
            "0.02792, 0.03913, 0.07357, 0.1629, 0.3718", \
            "0.02927, 0.04039, 0.07443, 0.1636, 0.3719", \
            "0.03257, 0.04353, 0.07674, 0.1638, 0.3722" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.139, 0.1547, 0.1947, 0.2846, 0.4825", \
            "0.1684, 0.1842, 0.2246, 0.3134, 0.5103", \
            "0.2173, 0.233, 0.2736, 0.365, 0.5611", \
            "0.3081, 0.3239, 0.3645, 0.4557, 0.6523", \
            "0.3762, 0.3923, 0.4334, 0.5259, 0.7243" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02424, 0.03668, 0.08022, 0.2029, 0.487", \
            "0.02434, 0.03696, 0.08061, 0.2035, 0.487", \
            "0.02428, 0.03686, 0.08091, 0.2032, 0.4872", \
            "0.02522, 0.03755, 0.08161, 0.2042, 0.4877", \
            "0.02743, 0.04, 0.08312, 0.2069, 0.4908" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.14, 0.1561, 0.1945, 0.2703, 0.4264", \
            "0.1693, 0.1855, 0.2241, 0.2996, 0.4552", \
            "0.2313, 0.2479, 0.287, 0.3641, 0.518", \
            "0.3812, 0.4013, 0.447, 0.5282, 0.6857", \
            "0.4825, 0.5052, 0.5568, 0.6436, 0.801" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02773, 0.03879, 0.07287, 0.162, 0.3718", \
            "0.02778, 0.03902, 0.07354, 0.1631, 0.3718", \
            "0.03002, 0.04113, 0.07477, 0.1629, 0.3719", \
            "0.04331, 0.05514, 0.08832, 0.1726, 0.3758", \
            "0.05481, 0.06737, 0.1013, 0.1825, 0.3802" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01303, 0.01315, 0.01373, 0.0143, 0.01452", \
            "0.01268, 0.01272, 0.01332, 0.01357, 0.01379", \
            "0.01423, 0.01377, 0.01371, 0.0141, 0.01454", \
            "0.02378, 0.02206, 0.02072, 0.02026, 0.02032", \
            "0.03742, 0.03476, 0.03206, 0.03076, 0.0303" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02425, 0.02445, 0.02496, 0.0254, 0.02533", \
            "0.02412, 0.02397, 0.02434, 0.02481, 0.02512", \
            "0.02599, 0.02527, 0.02517, 0.02562, 0.0259", \
            "0.03609, 0.03404, 0.03241, 0.03204, 0.03216", \
            "0.04979, 0.04694, 0.04372, 0.0425, 0.04219" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01305, 0.01316, 0.01373, 0.01431, 0.01454", \
            "0.01269, 0.01272, 0.01332, 0.01356, 0.01377", \
            "0.01423, 0.01377, 0.0137, 0.01408, 0.01452", \
            "0.02376, 0.02204, 0.0207, 0.02024, 0.0203", \
            "0.0374, 0.03474, 0.03204, 0.03073, 0.03027" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0243, 0.02449, 0.02501, 0.02551, 0.02541", \
            "0.02415, 0.02401, 0.0244, 0.02487, 0.02522", \
            "0.02603, 0.02531, 0.02521, 0.02567, 0.02594", \
            "0.03612, 0.03409, 0.03245, 0.03209, 0.03221", \
            "0.04984, 0.04698, 0.04377, 0.04254, 0.04223" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02224, 0.02243, 0.02259, 0.02343, 0.02379", \
            "0.02172, 0.02185, 0.02262, 0.02299, 0.0234", \
            "0.02484, 0.0249, 0.02547, 0.0266, 0.02622", \
            "0.04404, 0.04409, 0.04461, 0.04539, 0.04544", \
            "0.0735, 0.07355, 0.07411, 0.07475, 0.07492" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.05347, 0.05375, 0.05332, 0.05475, 0.053", \
            "0.05509, 0.0551, 0.05534, 0.05553, 0.05553", \
            "0.06122, 0.0609, 0.0612, 0.06178, 0.06199", \
            "0.08726, 0.08614, 0.08582, 0.08609, 0.0865", \
            "0.1223, 0.1206, 0.1196, 0.1197, 0.1197" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.04241, 0.04338, 0.04374, 0.04449, 0.04354", \
            "0.04314, 0.04319, 0.04343, 0.04412, 0.04631", \
            "0.04731, 0.04732, 0.04796, 0.04875, 0.04914", \
            "0.0679, 0.06793, 0.06836, 0.06878, 0.06934", \
            "0.09659, 0.09645, 0.09676, 0.09731, 0.09763" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02857, 0.02893, 0.02942, 0.03023, 0.03031", \
            "0.02835, 0.02823, 0.02872, 0.02936, 0.02963", \
            "0.03151, 0.03136, 0.03194, 0.03326, 0.03214", \
            "0.04997, 0.04966, 0.04996, 0.05058, 0.05062", \
            "0.07685, 0.07631, 0.07637, 0.07702, 0.07709" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03232, 0.0329, 0.03316, 0.03396, 0.03366", \
            "0.03243, 0.03252, 0.03303, 0.03356, 0.03486", \
            "0.03608, 0.03611, 0.03671, 0.03768, 0.03768", \
            "0.05597, 0.05601, 0.05649, 0.05708, 0.05739", \
            "0.08504, 0.085, 0.08543, 0.08603, 0.08627" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.04102, 0.04134, 0.04137, 0.04249, 0.04166", \
            "0.04172, 0.04166, 0.04203, 0.04244, 0.04258", \
            "0.04636, 0.04613, 0.04657, 0.04752, 0.04706", \
            "0.06862, 0.0679, 0.06789, 0.06834, 0.06856", \
            "0.09957, 0.09844, 0.09796, 0.09836, 0.09842" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004491;
      rise_capacitance : 0.004491;
      rise_capacitance_range (0.002671, 0.004491);
      fall_capacitance : 0.004492;
      fall_capacitance_range (0.002639, 0.004492);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002037");
        }
        fall_power (scalar) {
          values ("0.002235");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004522;
      rise_capacitance : 0.004522;
      rise_capacitance_range (0.002665, 0.004522);
      fall_capacitance : 0.004523;
      fall_capacitance_range (0.002634, 0.004523);
      internal_power () {
        rise_power (scalar) {
          values ("-0.00238");
        }
        fall_power (scalar) {
          values ("0.002572");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0125;
      rise_capacitance : 0.0125;
      rise_capacitance_range (0.01213, 0.0125);
      fall_capacitance : 0.0125;
      fall_capacitance_range (0.01214, 0.0125);
      internal_power () {
        rise_power (scalar) {
          values ("0.005584");
        }
        fall_power (scalar) {
          values ("0.02693");
        }
      }
    }
  }
}
