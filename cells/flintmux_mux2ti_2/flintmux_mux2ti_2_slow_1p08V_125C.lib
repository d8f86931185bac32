/* flintmux_mux2ti_2_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_2_slow_1p08V_125C) {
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
  operating_conditions (flintmux_mux2ti_2_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_mux2ti_2_slow_1p08V_125C;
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
    cell_leakage_power : 1308;
    leakage_power () {
      value : 1208;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 1475;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 1270;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1530;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1263;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 1537;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 956.6;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1223;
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
            "0.2032, 0.2345, 0.3139, 0.4915, 0.8817, 1.529", \
            "0.233, 0.2644, 0.3438, 0.5216, 0.9114, 1.559", \
            "0.3269, 0.3581, 0.4373, 0.6154, 1.006, 1.653", \
            "0.5887, 0.632, 0.7236, 0.904, 1.294, 1.941", \
            "0.7893, 0.8443, 0.957, 1.144, 1.532, 2.18" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05996, 0.08244, 0.1647, 0.4019, 0.9558, 1.882", \
            "0.06011, 0.08268, 0.165, 0.4023, 0.9557, 1.882", \
            "0.06161, 0.08381, 0.1656, 0.4024, 0.9557, 1.882", \
            "0.1119, 0.132, 0.1952, 0.4132, 0.9579, 1.882", \
            "0.1599, 0.1841, 0.2424, 0.4342, 0.9649, 1.886" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2657, 0.3008, 0.3835, 0.5487, 0.8852, 1.437", \
            "0.2917, 0.3268, 0.4095, 0.5744, 0.9106, 1.462", \
            "0.3797, 0.4147, 0.4973, 0.6631, 0.9993, 1.551", \
            "0.6529, 0.6962, 0.7892, 0.9598, 1.298, 1.849", \
            "0.8588, 0.9118, 1.022, 1.204, 1.545, 2.098" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.07322, 0.09699, 0.1662, 0.3489, 0.7804, 1.516", \
            "0.07355, 0.09648, 0.1667, 0.3492, 0.7804, 1.517", \
            "0.07401, 0.09706, 0.167, 0.3495, 0.7804, 1.517", \
            "0.1194, 0.1392, 0.197, 0.3661, 0.7857, 1.517", \
            "0.168, 0.1899, 0.2443, 0.3941, 0.7999, 1.525" \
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
            "0.2028, 0.234, 0.3133, 0.4909, 0.8811, 1.529", \
            "0.2324, 0.2637, 0.343, 0.5207, 0.9106, 1.558", \
            "0.3266, 0.3577, 0.4368, 0.6148, 1.005, 1.653", \
            "0.5885, 0.6318, 0.7234, 0.9038, 1.293, 1.94", \
            "0.7891, 0.8441, 0.9568, 1.144, 1.532, 2.179" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05985, 0.08234, 0.1646, 0.4019, 0.9557, 1.882", \
            "0.06002, 0.08237, 0.1649, 0.4023, 0.9557, 1.882", \
            "0.06156, 0.08373, 0.1655, 0.4024, 0.9557, 1.882", \
            "0.1119, 0.132, 0.1952, 0.4132, 0.9579, 1.882", \
            "0.1599, 0.1841, 0.2424, 0.4342, 0.9649, 1.886" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2656, 0.3007, 0.3835, 0.5484, 0.8848, 1.436", \
            "0.2919, 0.327, 0.4098, 0.5744, 0.9106, 1.462", \
            "0.3798, 0.4149, 0.4975, 0.6631, 0.9994, 1.551", \
            "0.6531, 0.6964, 0.7894, 0.9599, 1.298, 1.849", \
            "0.859, 0.912, 1.023, 1.204, 1.545, 2.098" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0733, 0.09704, 0.1662, 0.3489, 0.7804, 1.517", \
            "0.07362, 0.09654, 0.1667, 0.3492, 0.7804, 1.517", \
            "0.07407, 0.09712, 0.167, 0.3495, 0.7804, 1.517", \
            "0.1194, 0.1392, 0.197, 0.3661, 0.7856, 1.517", \
            "0.168, 0.1899, 0.2443, 0.3941, 0.7999, 1.525" \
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
            "0.2048, 0.236, 0.3153, 0.4928, 0.8831, 1.531", \
            "0.2365, 0.2678, 0.3472, 0.5251, 0.9149, 1.562", \
            "0.326, 0.3573, 0.4365, 0.6147, 1.005, 1.652", \
            "0.5823, 0.6226, 0.7122, 0.8935, 1.283, 1.931", \
            "0.7932, 0.8437, 0.9499, 1.138, 1.527, 2.174" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05465, 0.07782, 0.1622, 0.4017, 0.9557, 1.882", \
            "0.05474, 0.07805, 0.1626, 0.4018, 0.9556, 1.882", \
            "0.0554, 0.07841, 0.1625, 0.402, 0.9556, 1.882", \
            "0.08586, 0.1074, 0.1821, 0.4093, 0.9574, 1.882", \
            "0.1217, 0.1454, 0.2137, 0.4238, 0.9631, 1.885" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2661, 0.302, 0.3843, 0.5465, 0.8819, 1.433", \
            "0.2954, 0.3306, 0.4137, 0.5766, 0.9117, 1.463", \
            "0.375, 0.4101, 0.4931, 0.6564, 0.9917, 1.543", \
            "0.6143, 0.656, 0.7486, 0.9181, 1.255, 1.806", \
            "0.8091, 0.8588, 0.9654, 1.144, 1.484, 2.036" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.06817, 0.09039, 0.1604, 0.3452, 0.7798, 1.516", \
            "0.06825, 0.0905, 0.1608, 0.3455, 0.7798, 1.516", \
            "0.06836, 0.09061, 0.1608, 0.3457, 0.7799, 1.516", \
            "0.09545, 0.1169, 0.182, 0.3581, 0.7841, 1.517", \
            "0.1298, 0.1523, 0.2143, 0.379, 0.7949, 1.523" \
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
            "0.2881, 0.3217, 0.4005, 0.5785, 0.9693, 1.617", \
            "0.3225, 0.354, 0.4338, 0.613, 1.003, 1.651", \
            "0.4175, 0.449, 0.5288, 0.7077, 1.098, 1.746", \
            "0.6157, 0.6474, 0.7271, 0.9056, 1.296, 1.944", \
            "0.7622, 0.7944, 0.8745, 1.053, 1.443, 2.091" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05492, 0.07812, 0.1623, 0.4017, 0.9556, 1.882", \
            "0.05513, 0.07835, 0.1627, 0.402, 0.9556, 1.882", \
            "0.05512, 0.07838, 0.1628, 0.4021, 0.9556, 1.882", \
            "0.05615, 0.07924, 0.1632, 0.4014, 0.9554, 1.882", \
            "0.05848, 0.08116, 0.1642, 0.4021, 0.955, 1.881" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.3346, 0.3696, 0.4523, 0.6147, 0.951, 1.502", \
            "0.3689, 0.4041, 0.4873, 0.6508, 0.9855, 1.537", \
            "0.4606, 0.4957, 0.5788, 0.7421, 1.077, 1.628", \
            "0.6577, 0.6929, 0.7756, 0.9383, 1.273, 1.824", \
            "0.8129, 0.8482, 0.9312, 1.094, 1.429, 1.979" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.06824, 0.09047, 0.1605, 0.3452, 0.7797, 1.516", \
            "0.06838, 0.09065, 0.1608, 0.3457, 0.7798, 1.516", \
            "0.0684, 0.09068, 0.161, 0.3459, 0.78, 1.516", \
            "0.06851, 0.09071, 0.1607, 0.3447, 0.7794, 1.516", \
            "0.06956, 0.09169, 0.1616, 0.3454, 0.7788, 1.515" \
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
            "0.2881, 0.3217, 0.4005, 0.5785, 0.9693, 1.617", \
            "0.3225, 0.354, 0.4338, 0.613, 1.003, 1.651", \
            "0.4175, 0.449, 0.5288, 0.7077, 1.098, 1.746", \
            "0.6157, 0.6474, 0.7271, 0.9056, 1.296, 1.944", \
            "0.7932, 0.8437, 0.9499, 1.138, 1.527, 2.174" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05492, 0.07812, 0.1623, 0.4017, 0.9557, 1.882", \
            "0.05513, 0.07835, 0.1627, 0.402, 0.9556, 1.882", \
            "0.0554, 0.07841, 0.1628, 0.4021, 0.9556, 1.882", \
            "0.08586, 0.1074, 0.1821, 0.4093, 0.9574, 1.882", \
            "0.1217, 0.1454, 0.2137, 0.4238, 0.9631, 1.885" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.3346, 0.3696, 0.4523, 0.6147, 0.951, 1.502", \
            "0.3689, 0.4041, 0.4873, 0.6508, 0.9855, 1.537", \
            "0.4606, 0.4957, 0.5788, 0.7421, 1.077, 1.628", \
            "0.6577, 0.6929, 0.7756, 0.9383, 1.273, 1.824", \
            "0.8129, 0.8588, 0.9654, 1.144, 1.484, 2.036" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.06824, 0.09047, 0.1605, 0.3452, 0.7798, 1.516", \
            "0.06838, 0.09065, 0.1608, 0.3457, 0.7798, 1.516", \
            "0.0684, 0.09068, 0.161, 0.3459, 0.78, 1.516", \
            "0.09545, 0.1169, 0.182, 0.3581, 0.7841, 1.517", \
            "0.1298, 0.1523, 0.2143, 0.379, 0.7949, 1.523" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.008922, 0.009161, 0.009626, 0.01002, 0.01022, 0.01028", \
            "0.008741, 0.008945, 0.009423, 0.009769, 0.009929, 0.009986", \
            "0.008547, 0.008673, 0.009029, 0.009393, 0.00964, 0.009747", \
            "0.009486, 0.00929, 0.009331, 0.009592, 0.009879, 0.01006", \
            "0.0114, 0.01085, 0.01058, 0.01066, 0.01089, 0.01108" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01511, 0.01587, 0.0163, 0.01672, 0.01676, 0.01676", \
            "0.01534, 0.01555, 0.01606, 0.01644, 0.01659, 0.01658", \
            "0.01525, 0.01535, 0.01574, 0.01615, 0.01637, 0.01639", \
            "0.0164, 0.01609, 0.01608, 0.01637, 0.01667, 0.01679", \
            "0.0184, 0.01771, 0.01731, 0.01739, 0.01764, 0.01782" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.008675, 0.008895, 0.009368, 0.00976, 0.009949, 0.01", \
            "0.008486, 0.008688, 0.009162, 0.009506, 0.009659, 0.009711", \
            "0.008289, 0.008413, 0.008765, 0.009123, 0.009363, 0.009465", \
            "0.009224, 0.009026, 0.009065, 0.00932, 0.0096, 0.009776", \
            "0.01113, 0.01058, 0.01031, 0.01039, 0.01061, 0.01079" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01535, 0.01615, 0.0166, 0.017, 0.01704, 0.01705", \
            "0.0156, 0.01582, 0.01633, 0.01672, 0.01688, 0.01686", \
            "0.01552, 0.01562, 0.01601, 0.01644, 0.01666, 0.01668", \
            "0.01668, 0.01637, 0.01636, 0.01666, 0.01696, 0.01709", \
            "0.01869, 0.018, 0.0176, 0.01768, 0.01794, 0.01811" \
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
            "0.00948, 0.009708, 0.01017, 0.01059, 0.01075, 0.01081", \
            "0.008816, 0.009014, 0.009489, 0.00972, 0.009881, 0.009943", \
            "0.008459, 0.008607, 0.00899, 0.009423, 0.00965, 0.009744", \
            "0.009666, 0.009584, 0.009719, 0.01003, 0.01033, 0.0105", \
            "0.01249, 0.01214, 0.01203, 0.0122, 0.01246, 0.01265" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02561, 0.02634, 0.02666, 0.02702, 0.0271, 0.02708", \
            "0.02535, 0.02554, 0.02603, 0.02627, 0.0265, 0.02645", \
            "0.02515, 0.02527, 0.02571, 0.02619, 0.0264, 0.02645", \
            "0.02647, 0.0263, 0.02643, 0.02682, 0.02715, 0.02727", \
            "0.02932, 0.02885, 0.02869, 0.0289, 0.02921, 0.02941" \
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
            "0.02119, 0.02243, 0.02276, 0.02312, 0.02317, 0.02328", \
            "0.02162, 0.02185, 0.02233, 0.02264, 0.0229, 0.023", \
            "0.02149, 0.0217, 0.02217, 0.02257, 0.02277, 0.02291", \
            "0.02217, 0.02233, 0.02274, 0.02317, 0.02341, 0.02351", \
            "0.02357, 0.02369, 0.02405, 0.02445, 0.02471, 0.02483" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01333, 0.01465, 0.01509, 0.01551, 0.01588, 0.01595", \
            "0.01384, 0.01403, 0.01456, 0.01487, 0.01508, 0.01516", \
            "0.01357, 0.01371, 0.01422, 0.01458, 0.01479, 0.01488", \
            "0.01423, 0.01433, 0.01477, 0.0152, 0.01543, 0.01553", \
            "0.01567, 0.01574, 0.01613, 0.01656, 0.01681, 0.01691" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01534, 0.01607, 0.01646, 0.01685, 0.01696, 0.01705", \
            "0.01522, 0.01543, 0.01591, 0.01618, 0.01639, 0.01647", \
            "0.01498, 0.01516, 0.01558, 0.016, 0.01621, 0.01633", \
            "0.01592, 0.01596, 0.01623, 0.0166, 0.01687, 0.017", \
            "0.01803, 0.01791, 0.01804, 0.01832, 0.01858, 0.01874" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01947, 0.0205, 0.02088, 0.02127, 0.02149, 0.02152", \
            "0.0196, 0.01978, 0.0203, 0.02057, 0.02079, 0.02081", \
            "0.01936, 0.01949, 0.01996, 0.02039, 0.0206, 0.02067", \
            "0.02035, 0.02031, 0.0206, 0.02101, 0.02129, 0.0214", \
            "0.02249, 0.0223, 0.02241, 0.02273, 0.02301, 0.02316" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003532;
      rise_capacitance : 0.003529;
      rise_capacitance_range (0.002694, 0.004341);
      fall_capacitance : 0.003534;
      fall_capacitance_range (0.002672, 0.004341);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001185");
        }
        fall_power (scalar) {
          values ("0.001319");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003533;
      rise_capacitance : 0.003531;
      rise_capacitance_range (0.002693, 0.004344);
      fall_capacitance : 0.003535;
      fall_capacitance_range (0.002671, 0.004344);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001707");
        }
        fall_power (scalar) {
          values ("0.001834");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01053;
      rise_capacitance : 0.01056;
      rise_capacitance_range (0.009973, 0.01141);
      fall_capacitance : 0.0105;
      fall_capacitance_range (0.009904, 0.01134);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001298");
        }
        fall_power (scalar) {
          values ("0.01075");
        }
      }
    }
  }
}
