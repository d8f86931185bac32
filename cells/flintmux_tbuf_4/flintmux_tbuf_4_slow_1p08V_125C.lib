/* flintmux_tbuf_4_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_4_slow_1p08V_125C) {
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
  operating_conditions (flintmux_tbuf_4_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_tbuf_4_slow_1p08V_125C;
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
    area : 27.216;
    cell_footprint : "tbuf";
    cell_leakage_power : 1651;
    leakage_power () {
      value : 2049;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 1218;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 1692;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 1646;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "A";
      min_capacitance : 0.004;
      three_state : "TE_B";
      max_capacitance : 1.2;
      capacitance : 0.009689;
      rise_capacitance : 0.009893;
      rise_capacitance_range (0.009099, 0.01069);
      fall_capacitance : 0.009486;
      fall_capacitance_range (0.009098, 0.009874);
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.09483, 0.1456, 0.3172, 0.7674, 1.781, 3.468", \
            "0.1288, 0.1787, 0.3508, 0.8009, 1.813, 3.501", \
            "0.2064, 0.2551, 0.428, 0.8804, 1.894, 3.581", \
            "0.3577, 0.4148, 0.5847, 1.036, 2.049, 3.737", \
            "0.4652, 0.536, 0.7099, 1.159, 2.171, 3.858" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04276, 0.1045, 0.3368, 0.9563, 2.35, 4.672", \
            "0.04289, 0.1046, 0.3371, 0.9564, 2.35, 4.672", \
            "0.04873, 0.1063, 0.3371, 0.9564, 2.35, 4.672", \
            "0.08112, 0.1254, 0.3413, 0.9579, 2.35, 4.672", \
            "0.1128, 0.1577, 0.3507, 0.9609, 2.351, 4.672" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.09784, 0.134, 0.2504, 0.5537, 1.238, 2.377", \
            "0.1314, 0.1674, 0.2844, 0.5885, 1.272, 2.41", \
            "0.2128, 0.25, 0.368, 0.6732, 1.357, 2.495", \
            "0.3659, 0.4135, 0.5341, 0.8386, 1.522, 2.66", \
            "0.473, 0.5319, 0.6624, 0.9651, 1.648, 2.786" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03293, 0.07142, 0.2211, 0.6225, 1.525, 3.03", \
            "0.03313, 0.07164, 0.2214, 0.6227, 1.525, 3.03", \
            "0.04128, 0.07616, 0.2219, 0.6225, 1.525, 3.03", \
            "0.07492, 0.1031, 0.2316, 0.6264, 1.526, 3.03", \
            "0.1068, 0.1366, 0.2487, 0.6311, 1.53, 3.032" \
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
            "0.05414, 0.09828, 0.2615, 0.697, 1.677, 3.31", \
            "0.08514, 0.1298, 0.2934, 0.7288, 1.709, 3.342", \
            "0.1357, 0.2016, 0.3747, 0.8108, 1.791, 3.424", \
            "0.1726, 0.327, 0.6335, 1.131, 2.113, 3.747", \
            "0.09356, 0.3506, 0.8275, 1.499, 2.539, 4.176" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04337, 0.1044, 0.337, 0.9566, 2.351, 4.674", \
            "0.04582, 0.1048, 0.3373, 0.9567, 2.351, 4.674", \
            "0.07619, 0.1332, 0.342, 0.9567, 2.351, 4.674", \
            "0.1978, 0.2828, 0.4923, 1.007, 2.351, 4.674", \
            "0.3445, 0.4641, 0.7165, 1.215, 2.417, 4.674" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1056, 0.1404, 0.2553, 0.5564, 1.237, 2.368", \
            "0.1397, 0.1745, 0.2898, 0.5917, 1.271, 2.402", \
            "0.2227, 0.2597, 0.3763, 0.6787, 1.358, 2.489", \
            "0.3781, 0.4271, 0.5519, 0.856, 1.536, 2.667", \
            "0.4854, 0.5477, 0.6857, 0.9922, 1.673, 2.805" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03415, 0.07326, 0.2215, 0.6227, 1.526, 3.031", \
            "0.03416, 0.07346, 0.2219, 0.6228, 1.526, 3.031", \
            "0.03797, 0.07601, 0.2225, 0.6228, 1.526, 3.031", \
            "0.05702, 0.09217, 0.2287, 0.6243, 1.526, 3.031", \
            "0.07739, 0.1125, 0.2399, 0.6261, 1.527, 3.032" \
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
            "0.07167, 0.07167, 0.07167, 0.07167, 0.07167, 0.07167", \
            "0.1066, 0.1066, 0.1066, 0.1066, 0.1066, 0.1066", \
            "0.1674, 0.1674, 0.1674, 0.1674, 0.1674, 0.1674", \
            "0.2849, 0.2849, 0.2849, 0.2849, 0.2849, 0.2849", \
            "0.3682, 0.3682, 0.3682, 0.3682, 0.3682, 0.3682" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0432, 0.0432, 0.0432, 0.0432, 0.0432, 0.0432", \
            "0.05716, 0.05716, 0.05716, 0.05716, 0.05716, 0.05716", \
            "0.1053, 0.1053, 0.1053, 0.1053, 0.1053, 0.1053", \
            "0.2503, 0.2503, 0.2503, 0.2503, 0.2503, 0.2503", \
            "0.3992, 0.3992, 0.3992, 0.3992, 0.3992, 0.3992" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03854, 0.03854, 0.03854, 0.03854, 0.03854, 0.03854", \
            "0.04392, 0.04392, 0.04392, 0.04392, 0.04392, 0.04392", \
            "0.0383, 0.0383, 0.0383, 0.0383, 0.0383, 0.0383", \
            "0.04983, 0.04983, 0.04983, 0.04983, 0.04983, 0.04983", \
            "0.066, 0.066, 0.066, 0.066, 0.066, 0.066" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03944, 0.03944, 0.03944, 0.03944, 0.03944, 0.03944", \
            "0.09681, 0.09681, 0.09681, 0.09681, 0.09681, 0.09681", \
            "0.2493, 0.2493, 0.2493, 0.2493, 0.2493, 0.2493", \
            "0.8965, 0.8965, 0.8965, 0.8965, 0.8965, 0.8965", \
            "1.76, 1.76, 1.76, 1.76, 1.76, 1.76" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01106, 0.0121, 0.01258, 0.01238, 0.01299, 0.013", \
            "0.01026, 0.01106, 0.01177, 0.01184, 0.0119, 0.01192", \
            "0.01005, 0.01058, 0.0114, 0.01203, 0.01223, 0.0123", \
            "0.01282, 0.01293, 0.01348, 0.01412, 0.01451, 0.01467", \
            "0.0177, 0.01751, 0.01777, 0.01831, 0.01876, 0.019" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0214, 0.02228, 0.02272, 0.02215, 0.01805, 0.02235", \
            "0.02055, 0.02146, 0.02191, 0.02141, 0.02195, 0.02019", \
            "0.0203, 0.02098, 0.02189, 0.02242, 0.02209, 0.02247", \
            "0.02303, 0.02314, 0.02383, 0.02447, 0.02467, 0.02463", \
            "0.02784, 0.02753, 0.02789, 0.02852, 0.02886, 0.02893" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02604, 0.02585, 0.02586, 0.02576, 0.02576, 0.02576", \
            "0.02555, 0.02561, 0.02556, 0.02534, 0.02535, 0.02534", \
            "0.02567, 0.02566, 0.02573, 0.02573, 0.02573, 0.02573", \
            "0.02697, 0.02696, 0.02697, 0.02697, 0.02697, 0.02697", \
            "0.02916, 0.02914, 0.02915, 0.02915, 0.02914, 0.02914" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02576, 0.0256, 0.02561, 0.02581, 0.0258, 0.0258", \
            "0.02528, 0.02537, 0.02512, 0.02505, 0.02505, 0.02505", \
            "0.02539, 0.02539, 0.02546, 0.02557, 0.02558, 0.02558", \
            "0.02668, 0.02668, 0.02667, 0.02666, 0.02666, 0.02667", \
            "0.02881, 0.02881, 0.02883, 0.02882, 0.02882, 0.02883" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.008902;
      rise_capacitance : 0.008902;
      rise_capacitance_range (0.008901, 0.008902);
      fall_capacitance : 0.008903;
      fall_capacitance_range (0.008903, 0.008903);
      internal_power () {
        rise_power (scalar) {
          values ("0.0003642");
        }
        fall_power (scalar) {
          values ("0.01357");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0102;
      rise_capacitance : 0.0102;
      rise_capacitance_range (0.01013, 0.01028);
      fall_capacitance : 0.0102;
      fall_capacitance_range (0.01013, 0.01028);
    }
  }
}
