/* flintmux_tbuf_4_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_4_typ_1p20V_25C) {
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
  operating_conditions (flintmux_tbuf_4_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_tbuf_4_typ_1p20V_25C;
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
  cell (flintmux_tbuf_4) {
    area : 21.7728;
    cell_footprint : "tbuf";
    cell_leakage_power : 330.2;
    leakage_power () {
      value : 437;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 256.2;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 412.1;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 215.4;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "A";
      min_capacitance : 0.004;
      three_state : "TE_B";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07146, 0.09715, 0.1762, 0.3818, 0.8451, 1.617", \
            "0.09998, 0.1255, 0.2049, 0.4105, 0.8735, 1.645", \
            "0.1575, 0.1865, 0.2679, 0.475, 0.9382, 1.71", \
            "0.2614, 0.3055, 0.3942, 0.6013, 1.066, 1.837", \
            "0.3363, 0.3958, 0.5011, 0.711, 1.175, 1.948" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02145, 0.04988, 0.1599, 0.4585, 1.131, 2.252", \
            "0.02203, 0.05023, 0.16, 0.4589, 1.131, 2.252", \
            "0.03142, 0.05618, 0.1623, 0.4591, 1.131, 2.252", \
            "0.05894, 0.08176, 0.1714, 0.4628, 1.134, 2.253", \
            "0.08398, 0.1113, 0.1913, 0.4688, 1.136, 2.255" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.09004, 0.1147, 0.1774, 0.3271, 0.6627, 1.221", \
            "0.1162, 0.1407, 0.2038, 0.354, 0.6892, 1.247", \
            "0.175, 0.2035, 0.2709, 0.4231, 0.7582, 1.316", \
            "0.2816, 0.323, 0.4004, 0.5552, 0.8934, 1.453", \
            "0.3627, 0.4173, 0.5111, 0.6725, 1.01, 1.571" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02252, 0.04352, 0.1156, 0.3139, 0.7667, 1.522", \
            "0.02292, 0.04392, 0.1159, 0.3143, 0.7667, 1.522", \
            "0.03237, 0.05155, 0.1212, 0.3153, 0.7667, 1.522", \
            "0.0584, 0.07674, 0.1357, 0.3231, 0.7734, 1.525", \
            "0.08256, 0.1043, 0.1594, 0.3343, 0.7766, 1.53" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.09783, 0.1226, 0.201, 0.4064, 0.871, 1.642", \
            "0.1249, 0.1497, 0.2292, 0.4365, 0.8987, 1.669", \
            "0.1642, 0.1892, 0.2682, 0.4758, 0.9381, 1.709", \
            "0.2367, 0.2624, 0.3414, 0.5476, 1.01, 1.78", \
            "0.2891, 0.3163, 0.396, 0.602, 1.064, 1.835" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02277, 0.05072, 0.16, 0.4587, 1.131, 2.252", \
            "0.02277, 0.05086, 0.1603, 0.459, 1.131, 2.252", \
            "0.02305, 0.05094, 0.1602, 0.459, 1.131, 2.252", \
            "0.02467, 0.05201, 0.1606, 0.459, 1.131, 2.252", \
            "0.02749, 0.05416, 0.161, 0.4591, 1.131, 2.252" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.09505, 0.1192, 0.182, 0.3317, 0.6669, 1.225", \
            "0.1208, 0.145, 0.2079, 0.3584, 0.6934, 1.251", \
            "0.1737, 0.2016, 0.2677, 0.419, 0.7538, 1.312", \
            "0.2723, 0.3131, 0.3916, 0.5468, 0.8829, 1.441", \
            "0.3477, 0.4012, 0.4958, 0.6595, 0.9972, 1.556" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02446, 0.04522, 0.1162, 0.314, 0.7667, 1.522", \
            "0.02451, 0.04535, 0.1164, 0.3144, 0.7667, 1.522", \
            "0.03106, 0.05129, 0.1202, 0.3148, 0.7668, 1.522", \
            "0.05383, 0.07434, 0.1362, 0.3225, 0.7706, 1.524", \
            "0.07551, 0.09881, 0.1587, 0.3351, 0.7751, 1.527" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03173, 0.03173, 0.03173, 0.03173, 0.03173, 0.03173", \
            "0.06228, 0.06228, 0.06228, 0.06228, 0.06228, 0.06228", \
            "0.1085, 0.1085, 0.1085, 0.1085, 0.1085, 0.1085", \
            "0.1851, 0.1851, 0.1851, 0.1851, 0.1851, 0.1851", \
            "0.2321, 0.2321, 0.2321, 0.2321, 0.2321, 0.2321" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01614, 0.01614, 0.01614, 0.01614, 0.01614, 0.01614", \
            "0.03889, 0.03889, 0.03889, 0.03889, 0.03889, 0.03889", \
            "0.09886, 0.09886, 0.09886, 0.09886, 0.09886, 0.09886", \
            "0.2808, 0.2808, 0.2808, 0.2808, 0.2808, 0.2808", \
            "0.4832, 0.4832, 0.4832, 0.4832, 0.4832, 0.4832" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05959, 0.05959, 0.05959, 0.05959, 0.05959, 0.05959", \
            "0.08605, 0.08605, 0.08605, 0.08605, 0.08605, 0.08605", \
            "0.1255, 0.1255, 0.1255, 0.1255, 0.1255, 0.1255", \
            "0.1981, 0.1981, 0.1981, 0.1981, 0.1981, 0.1981", \
            "0.2487, 0.2487, 0.2487, 0.2487, 0.2487, 0.2487" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02572, 0.02572, 0.02572, 0.02572, 0.02572, 0.02572", \
            "0.02726, 0.02726, 0.02726, 0.02726, 0.02726, 0.02726", \
            "0.03471, 0.03471, 0.03471, 0.03471, 0.03471, 0.03471", \
            "0.06175, 0.06175, 0.06175, 0.06175, 0.06175, 0.06175", \
            "0.08799, 0.08799, 0.08799, 0.08799, 0.08799, 0.08799" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.009529, 0.01026, 0.01057, 0.01051, 0.01062, 0.01061", \
            "0.008227, 0.008776, 0.009388, 0.009366, 0.009423, 0.009425", \
            "0.008679, 0.009033, 0.009598, 0.00992, 0.0101, 0.01017", \
            "0.01544, 0.01554, 0.01592, 0.01637, 0.01667, 0.01682", \
            "0.02608, 0.0261, 0.0264, 0.0268, 0.02714, 0.02734" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02495, 0.02575, 0.02604, 0.02594, 0.02514, 0.02489", \
            "0.02385, 0.02451, 0.02502, 0.02485, 0.02473, 0.02428", \
            "0.02445, 0.02492, 0.02557, 0.02592, 0.02589, 0.02566", \
            "0.03125, 0.03143, 0.03195, 0.03244, 0.03265, 0.0325", \
            "0.04185, 0.04191, 0.04234, 0.04284, 0.04317, 0.04322" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02827, 0.02828, 0.02819, 0.02817, 0.02835, 0.02835", \
            "0.02791, 0.02791, 0.02801, 0.02786, 0.02786, 0.02786", \
            "0.02926, 0.02925, 0.02936, 0.02904, 0.02904, 0.02903", \
            "0.03746, 0.03747, 0.03743, 0.03735, 0.03734, 0.03734", \
            "0.04962, 0.04962, 0.04962, 0.04954, 0.04954, 0.04954" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03094, 0.03096, 0.03095, 0.03085, 0.03092, 0.03091", \
            "0.03056, 0.03058, 0.0307, 0.03014, 0.03024, 0.03023", \
            "0.03211, 0.03211, 0.03213, 0.03245, 0.03245, 0.03245", \
            "0.04298, 0.04298, 0.04298, 0.043, 0.043, 0.043", \
            "0.05987, 0.05988, 0.05991, 0.05993, 0.05994, 0.05994" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.008975;
      rise_capacitance : 0.008943;
      rise_capacitance_range (0.006717, 0.01117);
      fall_capacitance : 0.009006;
      fall_capacitance_range (0.006844, 0.01117);
      internal_power () {
        rise_power (scalar) {
          values ("-0.003985");
        }
        fall_power (scalar) {
          values ("0.004417");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01343;
      rise_capacitance : 0.01342;
      rise_capacitance_range (0.01282, 0.01403);
      fall_capacitance : 0.01343;
      fall_capacitance_range (0.01282, 0.01403);
    }
  }
}
