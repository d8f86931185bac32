/* flintmux_mux2ti_4_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_4_typ_1p20V_25C) {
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
  operating_conditions (flintmux_mux2ti_4_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_mux2ti_4_typ_1p20V_25C;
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
    cell_leakage_power : 354;
    leakage_power () {
      value : 416.4;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 430.4;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 410.9;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 309.7;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 315.1;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 424.8;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 265;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 259.5;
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
            "0.1565, 0.1801, 0.236, 0.3521, 0.6011, 1.015", \
            "0.1848, 0.2086, 0.2646, 0.3811, 0.6306, 1.044", \
            "0.2666, 0.2906, 0.3467, 0.4632, 0.7126, 1.126", \
            "0.477, 0.5078, 0.5754, 0.6968, 0.9456, 1.358", \
            "0.6503, 0.686, 0.7671, 0.8974, 1.147, 1.558" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04479, 0.06086, 0.1146, 0.2661, 0.6224, 1.221", \
            "0.04491, 0.06102, 0.1148, 0.2665, 0.6224, 1.221", \
            "0.04759, 0.06288, 0.1155, 0.2667, 0.6225, 1.221", \
            "0.0791, 0.09441, 0.1412, 0.2786, 0.6258, 1.222", \
            "0.1129, 0.1287, 0.1751, 0.299, 0.6337, 1.226" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1983, 0.2274, 0.2845, 0.3891, 0.5928, 0.9236", \
            "0.2281, 0.2535, 0.311, 0.4161, 0.6201, 0.9508", \
            "0.3011, 0.3264, 0.3838, 0.489, 0.6931, 1.024", \
            "0.495, 0.5251, 0.5921, 0.7043, 0.9107, 1.241", \
            "0.6491, 0.6831, 0.7607, 0.8827, 1.093, 1.423" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05645, 0.07127, 0.1151, 0.2254, 0.4832, 0.925", \
            "0.05649, 0.07131, 0.1155, 0.226, 0.4834, 0.9251", \
            "0.05747, 0.07208, 0.1158, 0.226, 0.4834, 0.9251", \
            "0.08742, 0.1011, 0.1413, 0.243, 0.4912, 0.9276", \
            "0.1202, 0.1336, 0.1731, 0.2673, 0.5047, 0.9346" \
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
            "0.1541, 0.1776, 0.2333, 0.3492, 0.5982, 1.012", \
            "0.1834, 0.207, 0.2627, 0.3791, 0.6286, 1.042", \
            "0.2661, 0.2899, 0.3458, 0.4622, 0.7117, 1.125", \
            "0.4771, 0.5078, 0.5753, 0.6967, 0.9456, 1.358", \
            "0.6504, 0.6862, 0.7672, 0.8975, 1.147, 1.558" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04443, 0.06041, 0.1142, 0.266, 0.6224, 1.221", \
            "0.04455, 0.06055, 0.1145, 0.2663, 0.6224, 1.221", \
            "0.04737, 0.06254, 0.1152, 0.2666, 0.6225, 1.221", \
            "0.07908, 0.09425, 0.1411, 0.2785, 0.626, 1.222", \
            "0.113, 0.1287, 0.175, 0.2989, 0.6338, 1.226" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2019, 0.2308, 0.288, 0.3926, 0.5964, 0.9273", \
            "0.2306, 0.2561, 0.3137, 0.4188, 0.6229, 0.9536", \
            "0.3028, 0.3282, 0.3857, 0.491, 0.6952, 1.026", \
            "0.496, 0.5261, 0.5931, 0.7055, 0.912, 1.242", \
            "0.65, 0.6839, 0.7616, 0.8835, 1.094, 1.424" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05651, 0.0714, 0.1152, 0.2255, 0.4833, 0.925", \
            "0.05659, 0.07141, 0.1155, 0.226, 0.4835, 0.9251", \
            "0.05752, 0.07212, 0.1158, 0.2262, 0.4835, 0.9251", \
            "0.08742, 0.1011, 0.1413, 0.2432, 0.4915, 0.9278", \
            "0.1202, 0.1335, 0.1731, 0.2673, 0.5049, 0.9349" \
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
            "0.1342, 0.1578, 0.2135, 0.3297, 0.5789, 0.9925", \
            "0.1641, 0.1877, 0.2434, 0.3598, 0.6091, 1.022", \
            "0.2534, 0.2779, 0.3338, 0.4501, 0.6995, 1.113", \
            "0.4541, 0.4879, 0.5616, 0.6834, 0.9311, 1.343", \
            "0.6086, 0.6476, 0.7386, 0.8746, 1.121, 1.531" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04442, 0.0604, 0.1142, 0.2659, 0.6223, 1.221", \
            "0.04449, 0.06045, 0.1143, 0.2663, 0.6224, 1.221", \
            "0.05155, 0.06559, 0.1162, 0.2665, 0.6225, 1.221", \
            "0.0998, 0.1148, 0.1565, 0.2836, 0.627, 1.223", \
            "0.1438, 0.1595, 0.205, 0.3135, 0.6367, 1.227" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.172, 0.1992, 0.2566, 0.3612, 0.5648, 0.8955", \
            "0.2003, 0.2257, 0.2832, 0.3879, 0.5915, 0.922", \
            "0.2859, 0.311, 0.3683, 0.4733, 0.6772, 1.008", \
            "0.488, 0.5203, 0.5919, 0.7049, 0.9103, 1.24", \
            "0.6361, 0.6729, 0.7589, 0.8858, 1.094, 1.422" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05643, 0.07123, 0.115, 0.2254, 0.4833, 0.9249", \
            "0.05647, 0.07126, 0.1152, 0.2258, 0.4834, 0.9251", \
            "0.05974, 0.07353, 0.1162, 0.2264, 0.4836, 0.9251", \
            "0.1115, 0.1236, 0.158, 0.2506, 0.4942, 0.9287", \
            "0.1574, 0.1697, 0.2059, 0.2856, 0.5104, 0.9372" \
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
            "0.1566, 0.1999, 0.2557, 0.3717, 0.621, 1.036", \
            "0.2097, 0.2335, 0.2894, 0.4052, 0.6551, 1.069", \
            "0.2693, 0.2931, 0.3491, 0.4659, 0.7156, 1.129", \
            "0.3747, 0.3987, 0.4548, 0.5715, 0.8208, 1.234", \
            "0.4516, 0.4761, 0.5329, 0.6498, 0.8995, 1.313" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04479, 0.06089, 0.1146, 0.2661, 0.6224, 1.221", \
            "0.04489, 0.06101, 0.1146, 0.2665, 0.6226, 1.221", \
            "0.04462, 0.0609, 0.1149, 0.2665, 0.6224, 1.221", \
            "0.04567, 0.06174, 0.1151, 0.266, 0.622, 1.221", \
            "0.04879, 0.06448, 0.117, 0.2669, 0.6225, 1.221" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2201, 0.2455, 0.3029, 0.4073, 0.6107, 0.9426", \
            "0.253, 0.2785, 0.336, 0.4401, 0.6448, 0.9752", \
            "0.31, 0.3355, 0.3931, 0.4984, 0.7025, 1.033", \
            "0.4261, 0.4515, 0.5089, 0.6139, 0.8174, 1.147", \
            "0.5228, 0.5483, 0.6061, 0.7115, 0.9155, 1.246" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05651, 0.07141, 0.1152, 0.2255, 0.4834, 0.9251", \
            "0.05657, 0.07145, 0.1156, 0.2261, 0.4834, 0.9251", \
            "0.05639, 0.0713, 0.1155, 0.2261, 0.4835, 0.925", \
            "0.05639, 0.07132, 0.1152, 0.2251, 0.4821, 0.9243", \
            "0.05792, 0.07279, 0.1165, 0.2265, 0.4834, 0.9241" \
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
            "0.1566, 0.1999, 0.2557, 0.3717, 0.621, 1.036", \
            "0.2097, 0.2335, 0.2894, 0.4052, 0.6551, 1.069", \
            "0.2693, 0.2931, 0.3491, 0.4659, 0.7156, 1.129", \
            "0.4541, 0.4879, 0.5616, 0.6834, 0.9311, 1.343", \
            "0.6086, 0.6476, 0.7386, 0.8746, 1.121, 1.531" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04479, 0.06089, 0.1146, 0.2661, 0.6224, 1.221", \
            "0.04489, 0.06101, 0.1146, 0.2665, 0.6226, 1.221", \
            "0.05155, 0.06559, 0.1162, 0.2665, 0.6225, 1.221", \
            "0.0998, 0.1148, 0.1565, 0.2836, 0.627, 1.223", \
            "0.1438, 0.1595, 0.205, 0.3135, 0.6367, 1.227" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.2201, 0.2455, 0.3029, 0.4073, 0.6107, 0.9426", \
            "0.253, 0.2785, 0.336, 0.4401, 0.6448, 0.9752", \
            "0.31, 0.3355, 0.3931, 0.4984, 0.7025, 1.033", \
            "0.488, 0.5203, 0.5919, 0.7049, 0.9103, 1.24", \
            "0.6361, 0.6729, 0.7589, 0.8858, 1.094, 1.422" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05651, 0.07141, 0.1152, 0.2255, 0.4834, 0.9251", \
            "0.05657, 0.07145, 0.1156, 0.2261, 0.4834, 0.9251", \
            "0.05974, 0.07353, 0.1162, 0.2264, 0.4836, 0.9251", \
            "0.1115, 0.1236, 0.158, 0.2506, 0.4942, 0.9287", \
            "0.1574, 0.1697, 0.2059, 0.2856, 0.5104, 0.9372" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.018, 0.01999, 0.0206, 0.02142, 0.02187, 0.02207", \
            "0.02005, 0.01987, 0.02047, 0.02138, 0.0216, 0.02178", \
            "0.0203, 0.01991, 0.02022, 0.0209, 0.0214, 0.02167", \
            "0.02443, 0.02244, 0.02155, 0.02164, 0.02208, 0.02244", \
            "0.03093, 0.02731, 0.02493, 0.02429, 0.02439, 0.02467" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01548, 0.02468, 0.02502, 0.02583, 0.02612, 0.02584", \
            "0.0252, 0.02446, 0.02494, 0.02576, 0.02606, 0.02591", \
            "0.02554, 0.02455, 0.02473, 0.02552, 0.02596, 0.02593", \
            "0.03002, 0.02745, 0.02615, 0.02632, 0.02682, 0.02704", \
            "0.0366, 0.03264, 0.02959, 0.02897, 0.02919, 0.02948" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0166, 0.01816, 0.0188, 0.01961, 0.02005, 0.02023", \
            "0.01818, 0.01802, 0.01863, 0.01957, 0.01973, 0.01992", \
            "0.01841, 0.01803, 0.01835, 0.01903, 0.01954, 0.01981", \
            "0.02254, 0.02055, 0.01966, 0.01975, 0.02019, 0.02055", \
            "0.02904, 0.02542, 0.02304, 0.0224, 0.0225, 0.02277" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0165, 0.02656, 0.02686, 0.02769, 0.02804, 0.02781", \
            "0.027, 0.02626, 0.02676, 0.02758, 0.0279, 0.02775", \
            "0.02733, 0.02634, 0.02652, 0.02731, 0.02777, 0.02775", \
            "0.03178, 0.02922, 0.02792, 0.0281, 0.02862, 0.02885", \
            "0.03836, 0.0344, 0.03136, 0.03075, 0.03099, 0.03129" \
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
            "0.01673, 0.01764, 0.0184, 0.01919, 0.01956, 0.0199", \
            "0.01726, 0.01713, 0.01785, 0.01866, 0.01894, 0.01911", \
            "0.01837, 0.01775, 0.01787, 0.01856, 0.01903, 0.01931", \
            "0.02761, 0.02462, 0.0229, 0.02265, 0.02297, 0.02329", \
            "0.03999, 0.03525, 0.03132, 0.03009, 0.02993, 0.03011" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02298, 0.0289, 0.02936, 0.03008, 0.03005, 0.02986", \
            "0.02909, 0.02838, 0.02899, 0.0298, 0.02992, 0.02968", \
            "0.03029, 0.02913, 0.02913, 0.02985, 0.03024, 0.03019", \
            "0.04053, 0.03692, 0.03443, 0.03414, 0.03447, 0.03463", \
            "0.05332, 0.04822, 0.04309, 0.04162, 0.0415, 0.04166" \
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
            "0.01997, 0.02965, 0.03016, 0.03092, 0.03124, 0.03131", \
            "0.02962, 0.02955, 0.03014, 0.03084, 0.03127, 0.03148", \
            "0.03028, 0.03013, 0.03074, 0.03152, 0.0318, 0.03201", \
            "0.03305, 0.03281, 0.0333, 0.03408, 0.03457, 0.03479", \
            "0.03723, 0.0368, 0.03712, 0.03785, 0.03841, 0.03864" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0124, 0.02293, 0.02327, 0.02405, 0.02446, 0.02484", \
            "0.02331, 0.02256, 0.02303, 0.02379, 0.02421, 0.02443", \
            "0.02363, 0.0228, 0.02327, 0.02411, 0.02449, 0.02469", \
            "0.02602, 0.02515, 0.02552, 0.02635, 0.02686, 0.02708", \
            "0.03017, 0.02917, 0.02936, 0.03014, 0.03072, 0.031" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01835, 0.02365, 0.02428, 0.02506, 0.0254, 0.02561", \
            "0.02344, 0.02334, 0.024, 0.02475, 0.02511, 0.02529", \
            "0.02433, 0.02394, 0.0243, 0.02504, 0.02541, 0.02566", \
            "0.03033, 0.02871, 0.0281, 0.02836, 0.02877, 0.02904", \
            "0.03861, 0.03603, 0.03422, 0.03397, 0.03417, 0.03437" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01769, 0.02592, 0.02632, 0.02706, 0.02725, 0.02735", \
            "0.0262, 0.02547, 0.02601, 0.0268, 0.02707, 0.02706", \
            "0.02696, 0.02596, 0.0262, 0.02698, 0.02736, 0.02744", \
            "0.03328, 0.03104, 0.02998, 0.03024, 0.03066, 0.03085", \
            "0.04175, 0.0387, 0.03623, 0.03588, 0.03611, 0.03633" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003046;
      rise_capacitance : 0.00308;
      rise_capacitance_range (0.002757, 0.003397);
      fall_capacitance : 0.003012;
      fall_capacitance_range (0.002691, 0.003332);
      internal_power () {
        rise_power (scalar) {
          values ("-0.00172");
        }
        fall_power (scalar) {
          values ("0.001745");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003018;
      rise_capacitance : 0.003052;
      rise_capacitance_range (0.002674, 0.003425);
      fall_capacitance : 0.002985;
      fall_capacitance_range (0.002608, 0.00336);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002096");
        }
        fall_power (scalar) {
          values ("0.002112");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006374;
      rise_capacitance : 0.006342;
      rise_capacitance_range (0.005051, 0.007624);
      fall_capacitance : 0.006405;
      fall_capacitance_range (0.005226, 0.007624);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001019");
        }
        fall_power (scalar) {
          values ("0.008214");
        }
      }
    }
  }
}
