/* flintmux_mux2ti_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_1_typ_1p20V_25C) {
  comment : "flintmux typ_1p20V_25C: post-layout, own ngspice characterization";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (flintmux_mux2ti_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_mux2ti_1_typ_1p20V_25C;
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
  cell (flintmux_mux2ti_1) {
    area : 29.0304;
    cell_leakage_power : 275.4;
    leakage_power () {
      value : 288.8;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 280.4;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 282.3;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 278.2;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 287.2;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 273.9;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 260.4;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 252;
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
            "0.1177, 0.1378, 0.1951, 0.3333, 0.6416", \
            "0.147, 0.1671, 0.2246, 0.3633, 0.6712", \
            "0.2287, 0.2502, 0.3087, 0.4476, 0.7556", \
            "0.3918, 0.4233, 0.4925, 0.6329, 0.9414", \
            "0.5099, 0.5497, 0.6347, 0.7807, 1.088" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03481, 0.05232, 0.1206, 0.3149, 0.7596", \
            "0.03511, 0.05282, 0.1208, 0.3149, 0.7595", \
            "0.04398, 0.05937, 0.1242, 0.3154, 0.7597", \
            "0.07784, 0.09418, 0.1466, 0.3232, 0.7624", \
            "0.1066, 0.1266, 0.1788, 0.3368, 0.7654" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1527, 0.1738, 0.2266, 0.3373, 0.5708", \
            "0.1781, 0.1991, 0.2519, 0.3629, 0.596", \
            "0.2593, 0.2814, 0.3349, 0.4464, 0.6795", \
            "0.4277, 0.458, 0.5237, 0.6423, 0.8785", \
            "0.5503, 0.5875, 0.6669, 0.7967, 1.035" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03943, 0.05495, 0.1039, 0.2345, 0.5417", \
            "0.03972, 0.05517, 0.1048, 0.2346, 0.5419", \
            "0.04616, 0.06042, 0.107, 0.2361, 0.5418", \
            "0.07861, 0.09392, 0.1355, 0.2518, 0.55", \
            "0.1064, 0.1243, 0.1676, 0.2718, 0.5563" \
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
            "0.1187, 0.1388, 0.1962, 0.3343, 0.6426", \
            "0.1478, 0.1679, 0.2254, 0.3641, 0.672", \
            "0.2291, 0.2507, 0.3093, 0.4482, 0.7562", \
            "0.3922, 0.4237, 0.4929, 0.6334, 0.9419", \
            "0.5103, 0.5501, 0.6352, 0.7811, 1.089" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03494, 0.05238, 0.1207, 0.3149, 0.7596", \
            "0.03526, 0.05293, 0.1209, 0.3149, 0.7595", \
            "0.04406, 0.05943, 0.1242, 0.3154, 0.7597", \
            "0.07784, 0.09416, 0.1467, 0.3232, 0.7625", \
            "0.1066, 0.1267, 0.1788, 0.3368, 0.7655" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1532, 0.1743, 0.2271, 0.3379, 0.5714", \
            "0.1785, 0.1996, 0.2524, 0.3634, 0.5965", \
            "0.2597, 0.2818, 0.3354, 0.4469, 0.6799", \
            "0.4281, 0.4584, 0.524, 0.6427, 0.879", \
            "0.5507, 0.5879, 0.6673, 0.7971, 1.035" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03951, 0.05501, 0.1039, 0.2345, 0.5417", \
            "0.03981, 0.05519, 0.1049, 0.2347, 0.5419", \
            "0.04622, 0.06045, 0.107, 0.2361, 0.5418", \
            "0.07864, 0.09402, 0.1356, 0.2519, 0.5501", \
            "0.1064, 0.1243, 0.1676, 0.2719, 0.5564" \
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
            "0.1947, 0.2149, 0.2723, 0.4112, 0.7226", \
            "0.2276, 0.248, 0.3063, 0.4464, 0.7541", \
            "0.2998, 0.3201, 0.3786, 0.5192, 0.8269", \
            "0.4364, 0.4567, 0.5147, 0.6546, 0.9624", \
            "0.5374, 0.5578, 0.6159, 0.7558, 1.064" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0321, 0.05031, 0.1197, 0.3148, 0.7595", \
            "0.03213, 0.05067, 0.1199, 0.3152, 0.7596", \
            "0.03236, 0.0504, 0.1203, 0.3149, 0.7597", \
            "0.03252, 0.05083, 0.1201, 0.3155, 0.7599", \
            "0.03282, 0.05113, 0.1209, 0.3161, 0.7606" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1895, 0.2105, 0.263, 0.3724, 0.6043", \
            "0.2219, 0.243, 0.2965, 0.4051, 0.6394", \
            "0.3081, 0.3291, 0.3818, 0.4904, 0.7229", \
            "0.5212, 0.5467, 0.6063, 0.7202, 0.9536", \
            "0.6836, 0.7136, 0.7808, 0.9006, 1.135" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03633, 0.0514, 0.1006, 0.2325, 0.5417", \
            "0.03654, 0.05157, 0.1014, 0.2328, 0.5415", \
            "0.03672, 0.05171, 0.1012, 0.2328, 0.5417", \
            "0.0501, 0.06541, 0.113, 0.2397, 0.5438", \
            "0.06398, 0.08058, 0.1273, 0.2489, 0.5478" \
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
            "0.1422, 0.1637, 0.2212, 0.3601, 0.6689", \
            "0.1736, 0.1941, 0.2522, 0.3909, 0.6991", \
            "0.2227, 0.2429, 0.301, 0.4413, 0.7493", \
            "0.3135, 0.3336, 0.3907, 0.5311, 0.8393", \
            "0.3797, 0.4006, 0.4585, 0.5983, 0.907" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03211, 0.05029, 0.1198, 0.3149, 0.7594", \
            "0.03217, 0.05066, 0.1202, 0.3152, 0.7596", \
            "0.03152, 0.05024, 0.1202, 0.3151, 0.7597", \
            "0.03299, 0.05056, 0.12, 0.3161, 0.7598", \
            "0.03512, 0.05278, 0.121, 0.3161, 0.7605" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.195, 0.2161, 0.2687, 0.3782, 0.6132", \
            "0.2283, 0.2495, 0.3024, 0.4123, 0.6446", \
            "0.3007, 0.3219, 0.375, 0.4854, 0.7177", \
            "0.4494, 0.4707, 0.524, 0.6342, 0.8667", \
            "0.5663, 0.5884, 0.6426, 0.7532, 0.9858" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0364, 0.05132, 0.1004, 0.2325, 0.5416", \
            "0.0366, 0.05169, 0.101, 0.2329, 0.5416", \
            "0.03669, 0.05158, 0.1013, 0.233, 0.5418", \
            "0.03766, 0.05258, 0.1018, 0.2329, 0.5416", \
            "0.04078, 0.05551, 0.1033, 0.2337, 0.5418" \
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
            "0.1947, 0.2149, 0.2723, 0.4112, 0.7226", \
            "0.2276, 0.248, 0.3063, 0.4464, 0.7541", \
            "0.2998, 0.3201, 0.3786, 0.5192, 0.8269", \
            "0.4364, 0.4567, 0.5147, 0.6546, 0.9624", \
            "0.5374, 0.5578, 0.6159, 0.7558, 1.064" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03211, 0.05031, 0.1198, 0.3149, 0.7595", \
            "0.03217, 0.05067, 0.1202, 0.3152, 0.7596", \
            "0.03236, 0.0504, 0.1203, 0.3151, 0.7597", \
            "0.03299, 0.05083, 0.1201, 0.3161, 0.7599", \
            "0.03512, 0.05278, 0.121, 0.3161, 0.7606" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.195, 0.2161, 0.2687, 0.3782, 0.6132", \
            "0.2283, 0.2495, 0.3024, 0.4123, 0.6446", \
            "0.3081, 0.3291, 0.3818, 0.4904, 0.7229", \
            "0.5212, 0.5467, 0.6063, 0.7202, 0.9536", \
            "0.6836, 0.7136, 0.7808, 0.9006, 1.135" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0364, 0.0514, 0.1006, 0.2325, 0.5417", \
            "0.0366, 0.05169, 0.1014, 0.2329, 0.5416", \
            "0.03672, 0.05171, 0.1013, 0.233, 0.5418", \
            "0.0501, 0.06541, 0.113, 0.2397, 0.5438", \
            "0.06398, 0.08058, 0.1273, 0.2489, 0.5478" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.006893, 0.007123, 0.007488, 0.007768, 0.007846", \
            "0.006562, 0.006743, 0.007055, 0.007215, 0.007318", \
            "0.006519, 0.006593, 0.006828, 0.007111, 0.007296", \
            "0.008614, 0.008505, 0.008514, 0.008684, 0.00888", \
            "0.01226, 0.01197, 0.01179, 0.01181, 0.01196" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01508, 0.01607, 0.01644, 0.01658, 0.01649", \
            "0.01543, 0.01562, 0.01594, 0.01615, 0.01651", \
            "0.01552, 0.0156, 0.01588, 0.01614, 0.01632", \
            "0.01781, 0.01764, 0.01765, 0.01786, 0.01806", \
            "0.02149, 0.02113, 0.02092, 0.02099, 0.02115" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.006925, 0.007135, 0.007485, 0.007787, 0.007862", \
            "0.00658, 0.00676, 0.007067, 0.007222, 0.00732", \
            "0.006531, 0.006601, 0.006833, 0.007106, 0.007285", \
            "0.008615, 0.008504, 0.008511, 0.008678, 0.008869", \
            "0.01225, 0.01197, 0.01178, 0.0118, 0.01194" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01508, 0.0161, 0.01645, 0.01662, 0.01664", \
            "0.01545, 0.01565, 0.01597, 0.01618, 0.01648", \
            "0.01555, 0.01562, 0.0159, 0.01615, 0.01635", \
            "0.01783, 0.01767, 0.01768, 0.01788, 0.01809", \
            "0.02152, 0.02116, 0.02095, 0.02101, 0.02118" \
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
            "0.01467, 0.01505, 0.01577, 0.01574, 0.01585", \
            "0.01391, 0.01405, 0.01431, 0.01434, 0.01445", \
            "0.01422, 0.0144, 0.01472, 0.0152, 0.01529", \
            "0.01961, 0.01979, 0.02015, 0.0204, 0.02052", \
            "0.02852, 0.0287, 0.02903, 0.02934, 0.02945" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03887, 0.0405, 0.04147, 0.04074, 0.04751", \
            "0.04031, 0.04047, 0.04088, 0.04051, 0.0398", \
            "0.04218, 0.04232, 0.0426, 0.04294, 0.04313", \
            "0.04963, 0.04967, 0.04989, 0.05018, 0.05045", \
            "0.06056, 0.0605, 0.06065, 0.06096, 0.06108" \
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
            "0.0305, 0.0314, 0.03221, 0.03208, 0.03667", \
            "0.0305, 0.03105, 0.03124, 0.03113, 0.03064", \
            "0.03154, 0.03172, 0.03211, 0.03238, 0.03252", \
            "0.0379, 0.03806, 0.03837, 0.03873, 0.03892", \
            "0.04729, 0.04743, 0.04771, 0.04804, 0.04823" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01833, 0.02016, 0.0205, 0.02101, 0.02089", \
            "0.01904, 0.01923, 0.0193, 0.01946, 0.01957", \
            "0.01929, 0.01947, 0.01992, 0.02061, 0.02072", \
            "0.02456, 0.02468, 0.02501, 0.02525, 0.0254", \
            "0.03301, 0.03309, 0.03336, 0.03371, 0.03387" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02258, 0.02322, 0.02399, 0.02391, 0.02626", \
            "0.0222, 0.02255, 0.02278, 0.02274, 0.02254", \
            "0.02288, 0.02306, 0.02342, 0.02379, 0.0239", \
            "0.02875, 0.02892, 0.02926, 0.02957, 0.02972", \
            "0.0379, 0.03806, 0.03837, 0.03869, 0.03884" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0286, 0.03033, 0.03098, 0.03087, 0.0342", \
            "0.02968, 0.02985, 0.03009, 0.02998, 0.02968", \
            "0.03073, 0.03089, 0.03126, 0.03177, 0.03193", \
            "0.03709, 0.03717, 0.03745, 0.03771, 0.03793", \
            "0.04678, 0.04679, 0.04701, 0.04733, 0.04748" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00432;
      rise_capacitance : 0.00432;
      rise_capacitance_range (0.002584, 0.00432);
      fall_capacitance : 0.00432;
      fall_capacitance_range (0.002551, 0.00432);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001629");
        }
        fall_power (scalar) {
          values ("0.001775");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004351;
      rise_capacitance : 0.004351;
      rise_capacitance_range (0.002579, 0.004351);
      fall_capacitance : 0.004351;
      fall_capacitance_range (0.002545, 0.004351);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001912");
        }
        fall_power (scalar) {
          values ("0.002052");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01205;
      rise_capacitance : 0.01205;
      rise_capacitance_range (0.0117, 0.01205);
      fall_capacitance : 0.01205;
      fall_capacitance_range (0.0117, 0.01205);
      internal_power () {
        rise_power (scalar) {
          values ("0.0045");
        }
        fall_power (scalar) {
          values ("0.02133");
        }
      }
    }
  }
}
