/* flintmux_mux2tg_1_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_1_slow_1p08V_125C) {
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
  operating_conditions (flintmux_mux2tg_1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_mux2tg_1_slow_1p08V_125C;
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
  cell (flintmux_mux2tg_1) {
    area : 21.7728;
    cell_leakage_power : 1428;
    leakage_power () {
      value : 808.6;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 1079;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 1561;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1678;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1412;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 1831;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 1394;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1660;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.001;
      max_capacitance : 0.15;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1855, 0.2125, 0.2876, 0.4633, 0.8523", \
            "0.2196, 0.2467, 0.3218, 0.4974, 0.8865", \
            "0.3175, 0.3445, 0.4195, 0.596, 0.9855", \
            "0.5686, 0.604, 0.6895, 0.8692, 1.259", \
            "0.766, 0.8117, 0.9142, 1.101, 1.491" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.04911, 0.07201, 0.1577, 0.3991, 0.9538", \
            "0.04925, 0.07221, 0.158, 0.3992, 0.9539", \
            "0.05012, 0.07291, 0.1583, 0.3992, 0.9539", \
            "0.0769, 0.09883, 0.1758, 0.4057, 0.9553", \
            "0.1087, 0.1334, 0.2056, 0.4186, 0.9596" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.2123, 0.2432, 0.3188, 0.4756, 0.8076", \
            "0.2475, 0.2771, 0.3526, 0.509, 0.8415", \
            "0.3461, 0.3756, 0.4513, 0.6094, 0.9421", \
            "0.5946, 0.6311, 0.7175, 0.8825, 1.217", \
            "0.7817, 0.8266, 0.9281, 1.104, 1.441" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05705, 0.0781, 0.1477, 0.3342, 0.7712", \
            "0.05714, 0.07827, 0.1479, 0.3347, 0.7712", \
            "0.05777, 0.07888, 0.1487, 0.3349, 0.7713", \
            "0.08323, 0.1041, 0.1693, 0.3464, 0.7748", \
            "0.1136, 0.1364, 0.1998, 0.3653, 0.7836" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1789, 0.2056, 0.2802, 0.4558, 0.8447", \
            "0.2134, 0.2401, 0.3148, 0.4902, 0.8793", \
            "0.3139, 0.3404, 0.415, 0.5913, 0.9809", \
            "0.5669, 0.6023, 0.6877, 0.8674, 1.257", \
            "0.7642, 0.8099, 0.9126, 1.099, 1.489" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.04778, 0.07082, 0.1569, 0.3989, 0.9537", \
            "0.04795, 0.071, 0.1573, 0.3992, 0.9539", \
            "0.04913, 0.07181, 0.1576, 0.399, 0.9539", \
            "0.07702, 0.09893, 0.1756, 0.4058, 0.9554", \
            "0.1091, 0.1339, 0.2058, 0.4187, 0.9599" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.2192, 0.2498, 0.3255, 0.4822, 0.8143", \
            "0.2536, 0.2833, 0.3589, 0.5153, 0.8478", \
            "0.3506, 0.3801, 0.4559, 0.614, 0.9467", \
            "0.5965, 0.633, 0.7195, 0.8845, 1.219", \
            "0.7828, 0.8276, 0.929, 1.105, 1.442" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05723, 0.07826, 0.1478, 0.3342, 0.7713", \
            "0.05736, 0.07841, 0.1483, 0.3344, 0.7711", \
            "0.05788, 0.07907, 0.1486, 0.3347, 0.7712", \
            "0.08286, 0.1039, 0.1693, 0.3467, 0.7749", \
            "0.113, 0.1359, 0.1995, 0.3653, 0.784" \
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
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1409, 0.1676, 0.2425, 0.4179, 0.8067", \
            "0.1702, 0.1967, 0.2713, 0.4471, 0.8361", \
            "0.2592, 0.2865, 0.3615, 0.5379, 0.9273", \
            "0.4495, 0.487, 0.5742, 0.754, 1.145", \
            "0.5894, 0.637, 0.742, 0.9282, 1.317" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.04512, 0.06896, 0.1563, 0.3989, 0.9536", \
            "0.04489, 0.06898, 0.1566, 0.3991, 0.9538", \
            "0.05036, 0.07301, 0.1579, 0.3993, 0.9539", \
            "0.08553, 0.1076, 0.1812, 0.4097, 0.9582", \
            "0.12, 0.1449, 0.2149, 0.4233, 0.9639" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1792, 0.2094, 0.2849, 0.4418, 0.774", \
            "0.2041, 0.2333, 0.3085, 0.4651, 0.7974", \
            "0.2923, 0.3211, 0.3961, 0.5537, 0.8864", \
            "0.4855, 0.5236, 0.6114, 0.777, 1.115", \
            "0.6245, 0.671, 0.7743, 0.9488, 1.286" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05356, 0.07527, 0.1464, 0.3339, 0.7711", \
            "0.05296, 0.07484, 0.1464, 0.3342, 0.7712", \
            "0.05598, 0.07672, 0.147, 0.3344, 0.7712", \
            "0.09131, 0.1122, 0.1755, 0.3525, 0.7804", \
            "0.1246, 0.1481, 0.2097, 0.371, 0.7897" \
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
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.2199, 0.2506, 0.3252, 0.5012, 0.891", \
            "0.2561, 0.283, 0.3578, 0.5335, 0.9228", \
            "0.3587, 0.3858, 0.4609, 0.6378, 1.027", \
            "0.5877, 0.6155, 0.6908, 0.8663, 1.254", \
            "0.7484, 0.7779, 0.8552, 1.032, 1.42" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.04992, 0.07268, 0.158, 0.3992, 0.9536", \
            "0.05003, 0.07287, 0.1582, 0.3993, 0.9538", \
            "0.05028, 0.0729, 0.1583, 0.3993, 0.9539", \
            "0.05389, 0.07565, 0.1588, 0.3969, 0.9518", \
            "0.06085, 0.08136, 0.1626, 0.3994, 0.9504" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.233, 0.2625, 0.3379, 0.4952, 0.8285", \
            "0.2666, 0.2962, 0.3715, 0.528, 0.8605", \
            "0.3671, 0.3967, 0.4724, 0.6305, 0.9631", \
            "0.6008, 0.6304, 0.7057, 0.8619, 1.191", \
            "0.7756, 0.8064, 0.8834, 1.041, 1.372" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05727, 0.07847, 0.1481, 0.3342, 0.7713", \
            "0.05737, 0.07857, 0.1483, 0.3347, 0.7712", \
            "0.05732, 0.07852, 0.1482, 0.3345, 0.7712", \
            "0.05861, 0.0793, 0.1477, 0.3304, 0.7673", \
            "0.06389, 0.08398, 0.1514, 0.3341, 0.7662" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.2199, 0.2506, 0.3252, 0.5012, 0.891", \
            "0.2561, 0.283, 0.3578, 0.5335, 0.9228", \
            "0.3587, 0.3858, 0.4609, 0.6378, 1.027", \
            "0.5877, 0.6155, 0.6908, 0.8663, 1.254", \
            "0.7484, 0.7779, 0.8552, 1.032, 1.42" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.04992, 0.07268, 0.158, 0.3992, 0.9536", \
            "0.05003, 0.07287, 0.1582, 0.3993, 0.9538", \
            "0.05036, 0.07301, 0.1583, 0.3993, 0.9539", \
            "0.08553, 0.1076, 0.1812, 0.4097, 0.9582", \
            "0.12, 0.1449, 0.2149, 0.4233, 0.9639" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.233, 0.2625, 0.3379, 0.4952, 0.8285", \
            "0.2666, 0.2962, 0.3715, 0.528, 0.8605", \
            "0.3671, 0.3967, 0.4724, 0.6305, 0.9631", \
            "0.6008, 0.6304, 0.7057, 0.8619, 1.191", \
            "0.7756, 0.8064, 0.8834, 1.041, 1.372" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05727, 0.07847, 0.1481, 0.3342, 0.7713", \
            "0.05737, 0.07857, 0.1483, 0.3347, 0.7712", \
            "0.05732, 0.07852, 0.1482, 0.3345, 0.7712", \
            "0.09131, 0.1122, 0.1755, 0.3525, 0.7804", \
            "0.1246, 0.1481, 0.2097, 0.371, 0.7897" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00762, 0.008559, 0.008846, 0.009063, 0.009176", \
            "0.0082, 0.00834, 0.008611, 0.008771, 0.008859", \
            "0.008069, 0.008163, 0.008372, 0.008559, 0.008702", \
            "0.008746, 0.008744, 0.008826, 0.009005, 0.009183", \
            "0.01023, 0.01014, 0.01011, 0.01021, 0.01037" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01104, 0.01425, 0.01457, 0.01463, 0.0144", \
            "0.01387, 0.01403, 0.01431, 0.0144, 0.01439", \
            "0.01377, 0.01386, 0.01412, 0.01435, 0.01448", \
            "0.01448, 0.01446, 0.01454, 0.01475, 0.01494", \
            "0.01594, 0.01581, 0.01576, 0.01588, 0.01606" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.005321, 0.005809, 0.006104, 0.006309, 0.00643", \
            "0.005429, 0.005577, 0.005859, 0.006042, 0.006125", \
            "0.005271, 0.005368, 0.005581, 0.005779, 0.005919", \
            "0.005932, 0.005929, 0.006014, 0.006193, 0.006372", \
            "0.007408, 0.007323, 0.007294, 0.007397, 0.007554" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01303, 0.01703, 0.01736, 0.01749, 0.0172", \
            "0.01666, 0.01684, 0.01712, 0.01702, 0.01693", \
            "0.01656, 0.01665, 0.01691, 0.01714, 0.01727", \
            "0.01725, 0.01723, 0.01731, 0.01752, 0.01771", \
            "0.01871, 0.01858, 0.01853, 0.01865, 0.01883" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.004796, 0.005148, 0.005467, 0.005682, 0.005699", \
            "0.004027, 0.004214, 0.004508, 0.004556, 0.004597", \
            "0.003579, 0.003697, 0.003947, 0.004207, 0.004331", \
            "0.005047, 0.005054, 0.005172, 0.00537, 0.005542", \
            "0.007993, 0.007904, 0.007918, 0.00806, 0.008217" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0185, 0.02021, 0.02053, 0.02097, 0.02094", \
            "0.01909, 0.01933, 0.01963, 0.01939, 0.01936", \
            "0.01881, 0.01893, 0.01919, 0.01946, 0.01955", \
            "0.02028, 0.02027, 0.02039, 0.02062, 0.02079", \
            "0.02314, 0.02301, 0.02301, 0.02317, 0.02334" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01735, 0.02209, 0.02216, 0.0228, 0.02186", \
            "0.02164, 0.02176, 0.02194, 0.02209, 0.02197", \
            "0.02198, 0.02208, 0.02231, 0.02256, 0.02259", \
            "0.02358, 0.02366, 0.02385, 0.02405, 0.02418", \
            "0.02599, 0.02605, 0.02621, 0.02641, 0.02655" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.007125, 0.01158, 0.01182, 0.01208, 0.01229", \
            "0.01118, 0.01133, 0.01157, 0.01162, 0.01175", \
            "0.01135, 0.01148, 0.01173, 0.01192, 0.01205", \
            "0.01299, 0.01308, 0.0133, 0.01353, 0.01367", \
            "0.01557, 0.01563, 0.01582, 0.01604, 0.0162" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01107, 0.01362, 0.01381, 0.01424, 0.01378", \
            "0.01283, 0.01299, 0.01322, 0.01332, 0.01328", \
            "0.01278, 0.01289, 0.01313, 0.01338, 0.01346", \
            "0.01431, 0.01436, 0.01451, 0.01471, 0.01486", \
            "0.01699, 0.01698, 0.01706, 0.01724, 0.01739" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01281, 0.0159, 0.01618, 0.01653, 0.01662", \
            "0.01514, 0.01533, 0.0156, 0.01551, 0.01555", \
            "0.01508, 0.01521, 0.01546, 0.01569, 0.0158", \
            "0.01664, 0.01667, 0.01685, 0.01707, 0.01723", \
            "0.01935, 0.01932, 0.01941, 0.01961, 0.01977" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005069;
      rise_capacitance : 0.005069;
      rise_capacitance_range (0.005069, 0.005069);
      fall_capacitance : 0.005069;
      fall_capacitance_range (0.005069, 0.005069);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001022");
        }
        fall_power (scalar) {
          values ("0.006193");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005147;
      rise_capacitance : 0.005147;
      rise_capacitance_range (0.005084, 0.00521);
      fall_capacitance : 0.005147;
      fall_capacitance_range (0.005084, 0.00521);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0003512");
        }
        fall_power (scalar) {
          values ("0.005496");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01121;
      rise_capacitance : 0.01121;
      rise_capacitance_range (0.009513, 0.01291);
      fall_capacitance : 0.01121;
      fall_capacitance_range (0.009513, 0.01291);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001541");
        }
        fall_power (scalar) {
          values ("0.01147");
        }
      }
    }
  }
}
