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
    cell_leakage_power : 310.5;
    leakage_power () {
      value : 390.6;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 254.6;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 388;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 208.8;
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
            "0.09119, 0.119, 0.1996, 0.4058, 0.8694, 1.641", \
            "0.1257, 0.1547, 0.2363, 0.4432, 0.9063, 1.678", \
            "0.187, 0.2198, 0.3031, 0.5107, 0.9741, 1.746", \
            "0.3139, 0.3616, 0.4545, 0.662, 1.126, 1.898", \
            "0.4201, 0.4821, 0.5918, 0.8024, 1.266, 2.038" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02511, 0.05327, 0.1618, 0.4598, 1.132, 2.253", \
            "0.02828, 0.05566, 0.1627, 0.46, 1.132, 2.253", \
            "0.03775, 0.06246, 0.1654, 0.4615, 1.133, 2.253", \
            "0.06456, 0.08902, 0.177, 0.4643, 1.135, 2.255", \
            "0.08873, 0.1177, 0.1979, 0.4715, 1.138, 2.257" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0911, 0.1156, 0.1781, 0.3284, 0.6641, 1.222", \
            "0.1208, 0.1463, 0.2104, 0.3616, 0.6968, 1.255", \
            "0.1725, 0.2015, 0.2687, 0.4218, 0.7576, 1.316", \
            "0.259, 0.3009, 0.3789, 0.5335, 0.8707, 1.431", \
            "0.3121, 0.3666, 0.4609, 0.6219, 0.9595, 1.519" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02261, 0.04348, 0.1155, 0.3139, 0.7666, 1.522", \
            "0.02527, 0.04583, 0.1169, 0.3147, 0.7666, 1.522", \
            "0.03439, 0.05305, 0.1217, 0.3177, 0.7677, 1.522", \
            "0.06021, 0.07905, 0.1371, 0.3234, 0.7727, 1.526", \
            "0.08404, 0.1065, 0.1612, 0.3348, 0.7766, 1.529" \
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
            "0.1129, 0.1398, 0.2196, 0.427, 0.892, 1.663", \
            "0.1391, 0.1661, 0.2467, 0.4542, 0.9165, 1.687", \
            "0.1727, 0.1998, 0.28, 0.487, 0.9493, 1.72", \
            "0.2245, 0.2521, 0.3323, 0.5387, 1.001, 1.771", \
            "0.2501, 0.279, 0.3599, 0.566, 1.028, 1.799" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02616, 0.05409, 0.1619, 0.46, 1.133, 2.254", \
            "0.0263, 0.05424, 0.1622, 0.4603, 1.133, 2.254", \
            "0.02642, 0.05438, 0.1622, 0.4603, 1.133, 2.254", \
            "0.02771, 0.05528, 0.1625, 0.4599, 1.133, 2.254", \
            "0.03027, 0.0572, 0.163, 0.4602, 1.133, 2.254" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.09462, 0.1185, 0.1809, 0.3313, 0.667, 1.225", \
            "0.1272, 0.1519, 0.215, 0.3661, 0.7, 1.258", \
            "0.1764, 0.2048, 0.2712, 0.4227, 0.7578, 1.316", \
            "0.2558, 0.2975, 0.3768, 0.5318, 0.8675, 1.426", \
            "0.3039, 0.3583, 0.4539, 0.6173, 0.9546, 1.513" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02415, 0.04483, 0.1159, 0.3139, 0.7665, 1.522", \
            "0.02569, 0.04615, 0.1166, 0.3141, 0.7667, 1.522", \
            "0.03237, 0.05242, 0.121, 0.3163, 0.7672, 1.522", \
            "0.05598, 0.07641, 0.1375, 0.3225, 0.7704, 1.524", \
            "0.07821, 0.1015, 0.1603, 0.3354, 0.7749, 1.526" \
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
            "0.04294, 0.04294, 0.04294, 0.04294, 0.04294, 0.04294", \
            "0.07965, 0.07965, 0.07965, 0.07965, 0.07965, 0.07965", \
            "0.1327, 0.1327, 0.1327, 0.1327, 0.1327, 0.1327", \
            "0.2349, 0.2349, 0.2349, 0.2349, 0.2349, 0.2349", \
            "0.3152, 0.3152, 0.3152, 0.3152, 0.3152, 0.3152" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02506, 0.02506, 0.02506, 0.02506, 0.02506, 0.02506", \
            "0.05091, 0.05091, 0.05091, 0.05091, 0.05091, 0.05091", \
            "0.1079, 0.1079, 0.1079, 0.1079, 0.1079, 0.1079", \
            "0.2765, 0.2765, 0.2765, 0.2765, 0.2765, 0.2765", \
            "0.4605, 0.4605, 0.4605, 0.4605, 0.4605, 0.4605" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.06445, 0.06445, 0.06445, 0.06445, 0.06445, 0.06445", \
            "0.09349, 0.09349, 0.09349, 0.09349, 0.09349, 0.09349", \
            "0.1384, 0.1384, 0.1384, 0.1384, 0.1384, 0.1384", \
            "0.2301, 0.2301, 0.2301, 0.2301, 0.2301, 0.2301", \
            "0.307, 0.307, 0.307, 0.307, 0.307, 0.307" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02505, 0.02505, 0.02505, 0.02505, 0.02505, 0.02505", \
            "0.02783, 0.02783, 0.02783, 0.02783, 0.02783, 0.02783", \
            "0.03641, 0.03641, 0.03641, 0.03641, 0.03641, 0.03641", \
            "0.0623, 0.0623, 0.0623, 0.0623, 0.0623, 0.0623", \
            "0.08713, 0.08713, 0.08713, 0.08713, 0.08713, 0.08713" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.00954, 0.01025, 0.01079, 0.01093, 0.01067, 0.01066", \
            "0.008181, 0.008699, 0.009342, 0.009832, 0.00991, 0.009932", \
            "0.008413, 0.008748, 0.0093, 0.009798, 0.009999, 0.01006", \
            "0.01354, 0.01362, 0.014, 0.01445, 0.01476, 0.01491", \
            "0.0217, 0.02169, 0.02198, 0.02238, 0.02271, 0.0229" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02417, 0.02499, 0.02529, 0.02527, 0.02522, 0.02512", \
            "0.0229, 0.02357, 0.02416, 0.02447, 0.02454, 0.02458", \
            "0.02324, 0.02368, 0.02436, 0.02482, 0.0249, 0.02506", \
            "0.02866, 0.02878, 0.02926, 0.02976, 0.03003, 0.03019", \
            "0.0371, 0.03708, 0.0374, 0.03789, 0.03828, 0.03846" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02709, 0.0271, 0.02716, 0.02675, 0.02695, 0.02695", \
            "0.02654, 0.02656, 0.02666, 0.02667, 0.02666, 0.02667", \
            "0.02756, 0.02757, 0.02747, 0.02742, 0.02742, 0.02743", \
            "0.03407, 0.03408, 0.03411, 0.03409, 0.03409, 0.03411", \
            "0.04367, 0.04363, 0.04363, 0.04354, 0.04357, 0.04357" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02946, 0.02945, 0.02946, 0.02942, 0.02913, 0.02913", \
            "0.02885, 0.02885, 0.02882, 0.02886, 0.02928, 0.02928", \
            "0.03005, 0.03004, 0.03006, 0.03009, 0.03009, 0.03009", \
            "0.03862, 0.03863, 0.03863, 0.03862, 0.03862, 0.03863", \
            "0.05193, 0.05197, 0.05194, 0.05194, 0.05204, 0.05204" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.008227;
      rise_capacitance : 0.0082;
      rise_capacitance_range (0.006193, 0.01021);
      fall_capacitance : 0.008253;
      fall_capacitance_range (0.006288, 0.01022);
      internal_power () {
        rise_power (scalar) {
          values ("-0.003912");
        }
        fall_power (scalar) {
          values ("0.004239");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01205;
      rise_capacitance : 0.01206;
      rise_capacitance_range (0.01151, 0.0126);
      fall_capacitance : 0.01205;
      fall_capacitance_range (0.01152, 0.01258);
    }
  }
}
