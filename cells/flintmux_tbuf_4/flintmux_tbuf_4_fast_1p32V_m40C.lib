/* flintmux_tbuf_4_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_4_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_tbuf_4_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_tbuf_4_fast_1p32V_m40C;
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
    area : 23.5872;
    cell_footprint : "tbuf";
    cell_leakage_power : 657;
    leakage_power () {
      value : 1375;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 128.3;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 1026;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 99.33;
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
            "0.056, 0.07705, 0.1467, 0.3271, 0.7314, 1.404", \
            "0.09069, 0.1122, 0.1817, 0.3627, 0.7671, 1.44", \
            "0.1588, 0.1857, 0.257, 0.4363, 0.84, 1.513", \
            "0.3292, 0.369, 0.4712, 0.6634, 1.066, 1.737", \
            "0.4701, 0.5199, 0.6516, 0.887, 1.305, 1.976" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02105, 0.04519, 0.1401, 0.3946, 0.9673, 1.922", \
            "0.02575, 0.0478, 0.1406, 0.395, 0.9672, 1.922", \
            "0.04019, 0.062, 0.145, 0.3958, 0.9674, 1.922", \
            "0.08449, 0.1126, 0.1971, 0.4166, 0.9712, 1.922", \
            "0.1299, 0.164, 0.2661, 0.4813, 0.9971, 1.928" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.06001, 0.07711, 0.1273, 0.2544, 0.5389, 1.012", \
            "0.09348, 0.1114, 0.1623, 0.29, 0.574, 1.047", \
            "0.1609, 0.1835, 0.239, 0.3657, 0.6495, 1.122", \
            "0.3258, 0.3611, 0.4473, 0.5973, 0.8845, 1.356", \
            "0.4401, 0.486, 0.6011, 0.7967, 1.114, 1.592" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01883, 0.03478, 0.09741, 0.2689, 0.6556, 1.3", \
            "0.02292, 0.03804, 0.09861, 0.2696, 0.6556, 1.3", \
            "0.03765, 0.05268, 0.1067, 0.2717, 0.6561, 1.3", \
            "0.08329, 0.1041, 0.1632, 0.3055, 0.6659, 1.302", \
            "0.1297, 0.1571, 0.2313, 0.3803, 0.7114, 1.319" \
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
            "0.02959, 0.04926, 0.1174, 0.2973, 0.7011, 1.373", \
            "0.04746, 0.0767, 0.1548, 0.3361, 0.7397, 1.412", \
            "0.03571, 0.09579, 0.2258, 0.4353, 0.8457, 1.519", \
            "-0.288, -0.09929, 0.2892, 0.7059, 1.23, 1.945", \
            "-0.7749, -0.589, 0.1143, 0.8106, 1.555, 2.392" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02119, 0.04545, 0.1403, 0.3948, 0.9676, 1.922", \
            "0.03423, 0.06017, 0.1488, 0.3964, 0.9681, 1.922", \
            "0.07485, 0.1145, 0.2078, 0.4252, 0.9752, 1.924", \
            "0.1924, 0.2606, 0.4662, 0.6766, 1.125, 1.999", \
            "0.3349, 0.4012, 0.6807, 1.065, 1.448, 2.227" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05104, 0.06703, 0.1164, 0.2434, 0.5292, 1.002", \
            "0.08066, 0.09762, 0.1479, 0.2756, 0.56, 1.033", \
            "0.1238, 0.1444, 0.1975, 0.3252, 0.6094, 1.082", \
            "0.203, 0.2382, 0.3109, 0.4482, 0.7348, 1.209", \
            "0.2274, 0.2798, 0.3808, 0.543, 0.842, 1.319" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01655, 0.03406, 0.0974, 0.2689, 0.6557, 1.3", \
            "0.0179, 0.03513, 0.09803, 0.2692, 0.6557, 1.3", \
            "0.02344, 0.04001, 0.1001, 0.2696, 0.656, 1.3", \
            "0.04416, 0.06286, 0.1199, 0.2791, 0.6584, 1.301", \
            "0.06918, 0.09267, 0.1552, 0.3064, 0.672, 1.306" \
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
            "0.03793, 0.03793, 0.03793, 0.03793, 0.03793, 0.03793", \
            "0.06136, 0.06136, 0.06136, 0.06136, 0.06136, 0.06136", \
            "0.1005, 0.1005, 0.1005, 0.1005, 0.1005, 0.1005", \
            "0.1896, 0.1896, 0.1896, 0.1896, 0.1896, 0.1896", \
            "0.2636, 0.2636, 0.2636, 0.2636, 0.2636, 0.2636" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02084, 0.02084, 0.02084, 0.02084, 0.02084, 0.02084", \
            "0.03685, 0.03685, 0.03685, 0.03685, 0.03685, 0.03685", \
            "0.07764, 0.07764, 0.07764, 0.07764, 0.07764, 0.07764", \
            "0.2185, 0.2185, 0.2185, 0.2185, 0.2185, 0.2185", \
            "0.3952, 0.3952, 0.3952, 0.3952, 0.3952, 0.3952" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01939, 0.01939, 0.01939, 0.01939, 0.01939, 0.01939", \
            "0.02385, 0.02385, 0.02385, 0.02385, 0.02385, 0.02385", \
            "0.05511, 0.05511, 0.05511, 0.05511, 0.05511, 0.05511", \
            "0.3401, 0.3401, 0.3401, 0.3401, 0.3401, 0.3401", \
            "0.6381, 0.6381, 0.6381, 0.6381, 0.6381, 0.6381" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02356, 0.02356, 0.02356, 0.02356, 0.02356, 0.02356", \
            "0.07567, 0.07567, 0.07567, 0.07567, 0.07567, 0.07567", \
            "0.2556, 0.2556, 0.2556, 0.2556, 0.2556, 0.2556", \
            "1.158, 1.158, 1.158, 1.158, 1.158, 1.158", \
            "2.307, 2.307, 2.307, 2.307, 2.307, 2.307" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01759, 0.01894, 0.02041, 0.02101, 0.021, 0.02103", \
            "0.0174, 0.01799, 0.01943, 0.02091, 0.02116, 0.02066", \
            "0.02175, 0.02111, 0.02163, 0.02265, 0.02333, 0.02357", \
            "0.05399, 0.04976, 0.04648, 0.04578, 0.04599, 0.04627", \
            "0.1008, 0.0951, 0.08714, 0.08293, 0.08122, 0.08067" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02568, 0.02706, 0.02842, 0.02886, 0.02867, 0.02815", \
            "0.02554, 0.02624, 0.02774, 0.02877, 0.02894, 0.02842", \
            "0.02977, 0.02895, 0.02969, 0.03069, 0.03095, 0.03056", \
            "0.06065, 0.05667, 0.05341, 0.05337, 0.05381, 0.05376", \
            "0.1075, 0.1024, 0.09418, 0.09031, 0.08932, 0.08897" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04213, 0.04213, 0.04211, 0.04163, 0.04195, 0.04195", \
            "0.04243, 0.04249, 0.04262, 0.04288, 0.04287, 0.04287", \
            "0.04517, 0.04603, 0.04637, 0.04628, 0.04627, 0.04627", \
            "0.06406, 0.0679, 0.06726, 0.06629, 0.06628, 0.06624", \
            "0.09048, 0.09954, 0.1057, 0.0967, 0.09496, 0.09478" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04139, 0.04138, 0.04138, 0.04081, 0.04126, 0.04148", \
            "0.04154, 0.04158, 0.04154, 0.04253, 0.04275, 0.04275", \
            "0.04327, 0.04409, 0.04482, 0.04511, 0.04509, 0.0451", \
            "0.05747, 0.05841, 0.06069, 0.063, 0.06351, 0.06353", \
            "0.08356, 0.08426, 0.08586, 0.08848, 0.09029, 0.0906" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004815;
      rise_capacitance : 0.004814;
      rise_capacitance_range (0.004813, 0.004815);
      fall_capacitance : 0.004816;
      fall_capacitance_range (0.004812, 0.004819);
      internal_power () {
        rise_power (scalar) {
          values ("0.001281");
        }
        fall_power (scalar) {
          values ("0.01476");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01129;
      rise_capacitance : 0.01129;
      rise_capacitance_range (0.01122, 0.01136);
      fall_capacitance : 0.0113;
      fall_capacitance_range (0.01121, 0.01138);
    }
  }
}
