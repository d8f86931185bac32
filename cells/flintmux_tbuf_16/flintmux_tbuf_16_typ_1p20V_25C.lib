/* flintmux_tbuf_16_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_16_typ_1p20V_25C) {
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
  operating_conditions (flintmux_tbuf_16_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_tbuf_16_typ_1p20V_25C;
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
  cell (flintmux_tbuf_16) {
    area : 38.1024;
    cell_footprint : "tbuf";
    cell_leakage_power : 732.1;
    leakage_power () {
      value : 1132;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 481.2;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 915.7;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 399.6;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "A";
      min_capacitance : 0.016;
      three_state : "TE_B";
      max_capacitance : 4.8;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.09351, 0.1224, 0.2038, 0.4103, 0.874, 1.646", \
            "0.1353, 0.166, 0.2486, 0.4557, 0.9188, 1.69", \
            "0.1958, 0.2309, 0.3153, 0.5228, 0.986, 1.758", \
            "0.3142, 0.3653, 0.4612, 0.6681, 1.131, 1.903", \
            "0.4024, 0.4684, 0.5831, 0.7928, 1.255, 2.027" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02738, 0.05571, 0.1638, 0.4615, 1.134, 2.255", \
            "0.03274, 0.05951, 0.1651, 0.462, 1.134, 2.255", \
            "0.04364, 0.06788, 0.1683, 0.4632, 1.134, 2.255", \
            "0.07535, 0.09987, 0.1839, 0.4672, 1.137, 2.257", \
            "0.104, 0.1333, 0.2096, 0.4753, 1.14, 2.259" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1075, 0.1358, 0.2031, 0.3554, 0.6916, 1.25", \
            "0.1432, 0.1726, 0.2415, 0.3946, 0.7302, 1.289", \
            "0.2071, 0.2398, 0.3115, 0.4662, 0.8022, 1.361", \
            "0.3309, 0.376, 0.4599, 0.617, 0.9536, 1.513", \
            "0.4265, 0.4829, 0.5838, 0.7483, 1.085, 1.643" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03032, 0.05211, 0.1242, 0.3206, 0.7726, 1.528", \
            "0.03423, 0.05548, 0.1264, 0.3217, 0.7726, 1.528", \
            "0.04497, 0.06423, 0.1318, 0.3245, 0.7735, 1.528", \
            "0.07472, 0.09589, 0.1529, 0.3331, 0.7789, 1.532", \
            "0.1023, 0.1277, 0.182, 0.3478, 0.7839, 1.535" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1263, 0.1541, 0.2344, 0.4409, 0.9024, 1.67", \
            "0.1589, 0.1868, 0.2677, 0.4745, 0.9348, 1.702", \
            "0.2098, 0.2379, 0.3186, 0.5246, 0.985, 1.752", \
            "0.3049, 0.3339, 0.4148, 0.6203, 1.081, 1.848", \
            "0.3755, 0.4062, 0.4879, 0.6933, 1.154, 1.921" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02849, 0.05661, 0.164, 0.4615, 1.134, 2.255", \
            "0.02858, 0.05683, 0.1641, 0.4616, 1.134, 2.255", \
            "0.02895, 0.05705, 0.1642, 0.4618, 1.134, 2.255", \
            "0.03116, 0.05854, 0.1647, 0.4619, 1.134, 2.255", \
            "0.03472, 0.06132, 0.1659, 0.4617, 1.134, 2.255" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.114, 0.1417, 0.2086, 0.3608, 0.6966, 1.254", \
            "0.1477, 0.1762, 0.2437, 0.396, 0.7308, 1.288", \
            "0.2038, 0.236, 0.3071, 0.4606, 0.7954, 1.352", \
            "0.3132, 0.3583, 0.4425, 0.6007, 0.936, 1.493", \
            "0.399, 0.4566, 0.5568, 0.7238, 1.061, 1.618" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03204, 0.05385, 0.1249, 0.3207, 0.7726, 1.528", \
            "0.03391, 0.05536, 0.1261, 0.3215, 0.7726, 1.528", \
            "0.04172, 0.06251, 0.131, 0.3236, 0.7731, 1.528", \
            "0.06946, 0.08955, 0.1509, 0.3328, 0.7774, 1.53", \
            "0.09649, 0.1182, 0.1768, 0.3481, 0.7832, 1.533" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04036, 0.04036, 0.04036, 0.04036, 0.04036, 0.04036", \
            "0.07747, 0.07747, 0.07747, 0.07747, 0.07747, 0.07747", \
            "0.1279, 0.1279, 0.1279, 0.1279, 0.1279, 0.1279", \
            "0.2145, 0.2145, 0.2145, 0.2145, 0.2145, 0.2145", \
            "0.2705, 0.2705, 0.2705, 0.2705, 0.2705, 0.2705" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02376, 0.02376, 0.02376, 0.02376, 0.02376, 0.02376", \
            "0.05049, 0.05049, 0.05049, 0.05049, 0.05049, 0.05049", \
            "0.1075, 0.1075, 0.1075, 0.1075, 0.1075, 0.1075", \
            "0.2813, 0.2813, 0.2813, 0.2813, 0.2813, 0.2813", \
            "0.4724, 0.4724, 0.4724, 0.4724, 0.4724, 0.4724" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.07852, 0.07852, 0.07852, 0.07852, 0.07852, 0.07852", \
            "0.1097, 0.1097, 0.1097, 0.1097, 0.1097, 0.1097", \
            "0.1589, 0.1589, 0.1589, 0.1589, 0.1589, 0.1589", \
            "0.252, 0.252, 0.252, 0.252, 0.252, 0.252", \
            "0.3192, 0.3192, 0.3192, 0.3192, 0.3192, 0.3192" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03415, 0.03415, 0.03415, 0.03415, 0.03415, 0.03415", \
            "0.03689, 0.03689, 0.03689, 0.03689, 0.03689, 0.03689", \
            "0.0458, 0.0458, 0.0458, 0.0458, 0.0458, 0.0458", \
            "0.07657, 0.07657, 0.07657, 0.07657, 0.07657, 0.07657", \
            "0.1065, 0.1065, 0.1065, 0.1065, 0.1065, 0.1065" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03816, 0.04073, 0.04272, 0.04313, 0.0428, 0.04281", \
            "0.03491, 0.03684, 0.03931, 0.04071, 0.04113, 0.04126", \
            "0.0352, 0.03642, 0.03856, 0.04036, 0.04119, 0.0415", \
            "0.04747, 0.04765, 0.04896, 0.05062, 0.05183, 0.05246", \
            "0.06699, 0.06659, 0.06743, 0.06892, 0.0702, 0.07099" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06658, 0.06982, 0.07182, 0.07219, 0.0718, 0.07192", \
            "0.06396, 0.0663, 0.06891, 0.07, 0.07047, 0.07059", \
            "0.06537, 0.06637, 0.06875, 0.07041, 0.0713, 0.07148", \
            "0.08019, 0.07889, 0.07974, 0.08162, 0.08273, 0.08334", \
            "0.1014, 0.09906, 0.09906, 0.1005, 0.1019, 0.1026" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06518, 0.06518, 0.06513, 0.06457, 0.06501, 0.06528", \
            "0.06424, 0.0642, 0.06412, 0.0635, 0.06349, 0.0639", \
            "0.06506, 0.0651, 0.06527, 0.06554, 0.06553, 0.06553", \
            "0.07232, 0.07226, 0.07227, 0.07242, 0.07241, 0.07241", \
            "0.08352, 0.08355, 0.08352, 0.08359, 0.08363, 0.08363" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06831, 0.06841, 0.06844, 0.06814, 0.06818, 0.06818", \
            "0.06711, 0.06713, 0.06716, 0.06792, 0.06791, 0.06791", \
            "0.0683, 0.06829, 0.06833, 0.06837, 0.06839, 0.06839", \
            "0.08039, 0.08034, 0.08028, 0.08041, 0.08043, 0.08043", \
            "0.1003, 0.1004, 0.1005, 0.1005, 0.1006, 0.1006" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01709;
      rise_capacitance : 0.01703;
      rise_capacitance_range (0.0128, 0.02126);
      fall_capacitance : 0.01715;
      fall_capacitance_range (0.01305, 0.02124);
      internal_power () {
        rise_power (scalar) {
          values ("-0.007998");
        }
        fall_power (scalar) {
          values ("0.008877");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01828;
      rise_capacitance : 0.0183;
      rise_capacitance_range (0.01704, 0.01956);
      fall_capacitance : 0.01825;
      fall_capacitance_range (0.01699, 0.01951);
    }
  }
}
