/* flintmux_mux2ti_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_1_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_mux2ti_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_mux2ti_1_fast_1p32V_m40C;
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
    area : 16.3296;
    cell_leakage_power : 284.2;
    leakage_power () {
      value : 376.7;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 343.7;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 328.2;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 200.3;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 336.2;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 295.2;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 264.6;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 128.6;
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
            "0.06495, 0.07561, 0.1055, 0.1766, 0.3339", \
            "0.08807, 0.09876, 0.1286, 0.1997, 0.3571", \
            "0.133, 0.1457, 0.1776, 0.2494, 0.4075", \
            "0.2204, 0.2383, 0.2792, 0.3548, 0.5137", \
            "0.2867, 0.3082, 0.3583, 0.4417, 0.6044" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01709, 0.02654, 0.06233, 0.163, 0.3932", \
            "0.01756, 0.02697, 0.06258, 0.1632, 0.3935", \
            "0.02349, 0.03266, 0.06594, 0.1644, 0.394", \
            "0.04018, 0.0513, 0.08192, 0.1718, 0.3969", \
            "0.05515, 0.06812, 0.1015, 0.1856, 0.406" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.07772, 0.08909, 0.1177, 0.1793, 0.3109", \
            "0.09948, 0.1107, 0.1394, 0.2012, 0.3336", \
            "0.1429, 0.1558, 0.1869, 0.2502, 0.3835", \
            "0.2294, 0.2466, 0.2858, 0.3548, 0.4897", \
            "0.2943, 0.3146, 0.3618, 0.4391, 0.5797" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0187, 0.0271, 0.05557, 0.1334, 0.315", \
            "0.0189, 0.02736, 0.05584, 0.1334, 0.3153", \
            "0.02457, 0.03304, 0.06031, 0.1359, 0.3158", \
            "0.04004, 0.04974, 0.07633, 0.1462, 0.3209", \
            "0.05435, 0.06549, 0.09426, 0.1615, 0.3329" \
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
            "0.06342, 0.07401, 0.1037, 0.1747, 0.332", \
            "0.08754, 0.09815, 0.1279, 0.1989, 0.3564", \
            "0.133, 0.1456, 0.1775, 0.2493, 0.4074", \
            "0.2205, 0.2384, 0.2794, 0.355, 0.5139", \
            "0.2868, 0.3083, 0.3585, 0.4418, 0.6046" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01686, 0.02629, 0.06215, 0.1629, 0.3932", \
            "0.01744, 0.02678, 0.06238, 0.1631, 0.3935", \
            "0.0235, 0.03266, 0.0659, 0.1644, 0.394", \
            "0.04026, 0.05139, 0.08193, 0.1717, 0.397", \
            "0.05522, 0.06819, 0.1015, 0.1855, 0.406" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.07998, 0.09136, 0.12, 0.1816, 0.3132", \
            "0.1009, 0.1121, 0.1409, 0.2027, 0.3352", \
            "0.1437, 0.1565, 0.1878, 0.2512, 0.3845", \
            "0.2299, 0.247, 0.2862, 0.3552, 0.4902", \
            "0.2946, 0.3149, 0.362, 0.4393, 0.58" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01872, 0.02715, 0.05565, 0.1335, 0.3149", \
            "0.01891, 0.02741, 0.05593, 0.1336, 0.3152", \
            "0.02455, 0.03304, 0.06042, 0.1361, 0.3158", \
            "0.03992, 0.04963, 0.07626, 0.1464, 0.321", \
            "0.05422, 0.06536, 0.09424, 0.1619, 0.333" \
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
            "0.04953, 0.06016, 0.08983, 0.1607, 0.3181", \
            "0.07483, 0.08587, 0.1157, 0.1869, 0.3444", \
            "0.1142, 0.1281, 0.1611, 0.2331, 0.3915", \
            "0.1837, 0.2033, 0.2489, 0.3264, 0.4854", \
            "0.2318, 0.2548, 0.3109, 0.4007, 0.5648" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01625, 0.02583, 0.06199, 0.1629, 0.3932", \
            "0.01848, 0.02753, 0.06256, 0.1631, 0.3934", \
            "0.02718, 0.03656, 0.06796, 0.1654, 0.394", \
            "0.04708, 0.05976, 0.09127, 0.1761, 0.3986", \
            "0.06616, 0.08032, 0.1176, 0.1968, 0.4113" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05957, 0.0706, 0.0988, 0.1599, 0.2917", \
            "0.08473, 0.09576, 0.1241, 0.1855, 0.3176", \
            "0.1256, 0.1391, 0.1708, 0.2343, 0.3679", \
            "0.2025, 0.221, 0.2634, 0.3335, 0.4682", \
            "0.2613, 0.2831, 0.3352, 0.417, 0.5585" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0175, 0.02602, 0.05484, 0.133, 0.3147", \
            "0.01904, 0.02712, 0.05537, 0.1332, 0.315", \
            "0.02737, 0.03578, 0.06193, 0.1373, 0.3167", \
            "0.047, 0.05767, 0.08398, 0.1498, 0.3223", \
            "0.06586, 0.07812, 0.1088, 0.1719, 0.3379" \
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
            "0.08203, 0.09267, 0.1224, 0.1934, 0.3507", \
            "0.1095, 0.1202, 0.1501, 0.2215, 0.3793", \
            "0.1499, 0.1605, 0.1903, 0.2614, 0.4203", \
            "0.2214, 0.2329, 0.2635, 0.3353, 0.4937", \
            "0.2703, 0.2831, 0.3149, 0.3878, 0.5469" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01711, 0.02658, 0.06237, 0.163, 0.3932", \
            "0.01718, 0.02669, 0.06244, 0.163, 0.3932", \
            "0.01731, 0.02678, 0.06227, 0.1628, 0.3933", \
            "0.02046, 0.02942, 0.06403, 0.1639, 0.3935", \
            "0.02441, 0.03328, 0.06641, 0.1659, 0.3942" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.09364, 0.1048, 0.1335, 0.195, 0.3271", \
            "0.118, 0.1292, 0.158, 0.2199, 0.3519", \
            "0.157, 0.168, 0.1965, 0.2579, 0.3913", \
            "0.2336, 0.2452, 0.2745, 0.337, 0.4707", \
            "0.2904, 0.303, 0.3336, 0.3977, 0.5333" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01871, 0.02717, 0.05567, 0.1334, 0.3149", \
            "0.01872, 0.02721, 0.05582, 0.1337, 0.3154", \
            "0.01841, 0.02692, 0.05529, 0.133, 0.3152", \
            "0.02076, 0.0291, 0.05707, 0.1346, 0.3155", \
            "0.0244, 0.03254, 0.05995, 0.1378, 0.3185" \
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
            "0.08203, 0.09267, 0.1224, 0.1934, 0.3507", \
            "0.1095, 0.1202, 0.1501, 0.2215, 0.3793", \
            "0.1499, 0.1605, 0.1903, 0.2614, 0.4203", \
            "0.2214, 0.2329, 0.2635, 0.3353, 0.4937", \
            "0.2703, 0.2831, 0.3149, 0.4007, 0.5648" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01711, 0.02658, 0.06237, 0.163, 0.3932", \
            "0.01848, 0.02753, 0.06256, 0.1631, 0.3934", \
            "0.02718, 0.03656, 0.06796, 0.1654, 0.394", \
            "0.04708, 0.05976, 0.09127, 0.1761, 0.3986", \
            "0.06616, 0.08032, 0.1176, 0.1968, 0.4113" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.09364, 0.1048, 0.1335, 0.195, 0.3271", \
            "0.118, 0.1292, 0.158, 0.2199, 0.3519", \
            "0.157, 0.168, 0.1965, 0.2579, 0.3913", \
            "0.2336, 0.2452, 0.2745, 0.337, 0.4707", \
            "0.2904, 0.303, 0.3352, 0.417, 0.5585" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01871, 0.02717, 0.05567, 0.1334, 0.3149", \
            "0.01904, 0.02721, 0.05582, 0.1337, 0.3154", \
            "0.02737, 0.03578, 0.06193, 0.1373, 0.3167", \
            "0.047, 0.05767, 0.08398, 0.1498, 0.3223", \
            "0.06586, 0.07812, 0.1088, 0.1719, 0.3379" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.008477, 0.008674, 0.008983, 0.009182, 0.00934", \
            "0.008362, 0.008451, 0.008722, 0.008908, 0.008967", \
            "0.009251, 0.009179, 0.009267, 0.009489, 0.009548", \
            "0.01669, 0.01623, 0.01586, 0.01578, 0.0159", \
            "0.02775, 0.02693, 0.02611, 0.02572, 0.02564" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01463, 0.01464, 0.01511, 0.01528, 0.01539", \
            "0.01444, 0.01452, 0.01485, 0.01511, 0.01547", \
            "0.01553, 0.01545, 0.01556, 0.01584, 0.01596", \
            "0.02319, 0.02267, 0.02233, 0.02235, 0.02251", \
            "0.03423, 0.03335, 0.03254, 0.03227, 0.0323" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.005872, 0.006054, 0.006352, 0.006564, 0.006654", \
            "0.005673, 0.00576, 0.006034, 0.006234, 0.006234", \
            "0.006544, 0.006468, 0.006555, 0.006774, 0.006864", \
            "0.01398, 0.01352, 0.01315, 0.01307, 0.01317", \
            "0.02504, 0.02422, 0.0234, 0.02301, 0.02292" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01729, 0.01732, 0.01777, 0.01793, 0.01804", \
            "0.01705, 0.01713, 0.01746, 0.01771, 0.01793", \
            "0.0181, 0.01803, 0.01815, 0.01844, 0.01858", \
            "0.02573, 0.02522, 0.02489, 0.02492, 0.02509", \
            "0.03678, 0.03589, 0.03509, 0.03483, 0.03488" \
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
            "0.004684, 0.005009, 0.005315, 0.005416, 0.00564", \
            "0.00455, 0.004642, 0.004926, 0.005261, 0.005324", \
            "0.007786, 0.007683, 0.007752, 0.007988, 0.008272", \
            "0.0253, 0.02466, 0.0242, 0.02411, 0.0242", \
            "0.05017, 0.04909, 0.04802, 0.04756, 0.04746" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02027, 0.02034, 0.02079, 0.02068, 0.02079", \
            "0.02031, 0.02043, 0.02073, 0.02094, 0.02096", \
            "0.02387, 0.02372, 0.02379, 0.02407, 0.02444", \
            "0.04157, 0.04088, 0.04039, 0.04037, 0.04047", \
            "0.0665, 0.06539, 0.06419, 0.06381, 0.06379" \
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
            "0.02198, 0.02205, 0.0224, 0.02231, 0.02193", \
            "0.02209, 0.02217, 0.02242, 0.02262, 0.02235", \
            "0.02377, 0.02388, 0.02415, 0.02442, 0.0244", \
            "0.03245, 0.03249, 0.03275, 0.03303, 0.0334", \
            "0.04509, 0.04502, 0.04513, 0.04538, 0.04548" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01283, 0.01305, 0.01326, 0.01355, 0.0137", \
            "0.01238, 0.01253, 0.01287, 0.01305, 0.01281", \
            "0.01363, 0.01376, 0.0141, 0.01437, 0.01456", \
            "0.02268, 0.02269, 0.0229, 0.02322, 0.02333", \
            "0.03629, 0.03621, 0.03636, 0.03664, 0.03679" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01333, 0.01353, 0.01386, 0.01386, 0.01379", \
            "0.01332, 0.01341, 0.01367, 0.01394, 0.01383", \
            "0.01578, 0.01578, 0.01595, 0.01621, 0.01633", \
            "0.02888, 0.02858, 0.02847, 0.02857, 0.0288", \
            "0.04763, 0.04706, 0.04657, 0.04647, 0.04647" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01655, 0.0167, 0.01702, 0.01712, 0.01725", \
            "0.01634, 0.01648, 0.0168, 0.017, 0.01688", \
            "0.01875, 0.01874, 0.01895, 0.01922, 0.0195", \
            "0.03212, 0.03178, 0.03164, 0.03179, 0.0319", \
            "0.0514, 0.0508, 0.05027, 0.05023, 0.05029" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003545;
      rise_capacitance : 0.003577;
      rise_capacitance_range (0.003238, 0.003912);
      fall_capacitance : 0.003512;
      fall_capacitance_range (0.00317, 0.003853);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002229");
        }
        fall_power (scalar) {
          values ("0.002258");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00342;
      rise_capacitance : 0.003452;
      rise_capacitance_range (0.003065, 0.003835);
      fall_capacitance : 0.003387;
      fall_capacitance_range (0.002997, 0.003776);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002898");
        }
        fall_power (scalar) {
          values ("0.002917");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00728;
      rise_capacitance : 0.007246;
      rise_capacitance_range (0.005781, 0.008702);
      fall_capacitance : 0.007315;
      fall_capacitance_range (0.00596, 0.008703);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001278");
        }
        fall_power (scalar) {
          values ("0.01122");
        }
      }
    }
  }
}
