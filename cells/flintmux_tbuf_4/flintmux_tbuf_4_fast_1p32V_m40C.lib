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
            "0.05243, 0.07354, 0.1432, 0.3232, 0.7273, 1.4", \
            "0.08279, 0.1031, 0.1728, 0.3524, 0.7572, 1.43", \
            "0.1337, 0.1559, 0.2244, 0.4051, 0.8092, 1.482", \
            "0.2275, 0.2563, 0.3288, 0.507, 0.91, 1.582", \
            "0.2978, 0.3304, 0.4132, 0.5922, 0.9956, 1.667" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02053, 0.04498, 0.1401, 0.3946, 0.9674, 1.922", \
            "0.02201, 0.04543, 0.1402, 0.3947, 0.9674, 1.922", \
            "0.03166, 0.05162, 0.1415, 0.3952, 0.9673, 1.922", \
            "0.05662, 0.07671, 0.1523, 0.3983, 0.9684, 1.922", \
            "0.0816, 0.1019, 0.1735, 0.4071, 0.9727, 1.923" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05741, 0.07441, 0.1245, 0.251, 0.5356, 1.009", \
            "0.08738, 0.104, 0.1542, 0.2805, 0.5651, 1.037", \
            "0.1392, 0.1583, 0.2094, 0.3367, 0.6206, 1.094", \
            "0.2298, 0.2544, 0.3132, 0.4399, 0.7227, 1.195", \
            "0.294, 0.3224, 0.3914, 0.5228, 0.8072, 1.279" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01842, 0.03448, 0.09735, 0.2689, 0.6556, 1.3", \
            "0.0196, 0.03511, 0.09764, 0.2695, 0.6557, 1.3", \
            "0.03029, 0.04386, 0.1009, 0.27, 0.6555, 1.3", \
            "0.05684, 0.07023, 0.118, 0.2759, 0.6582, 1.301", \
            "0.08208, 0.09594, 0.143, 0.2896, 0.665, 1.304" \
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
            "0.02749, 0.04647, 0.1142, 0.2934, 0.6968, 1.369", \
            "0.0413, 0.06596, 0.1357, 0.3153, 0.7187, 1.391", \
            "0.04121, 0.08871, 0.1904, 0.3789, 0.7831, 1.456", \
            "-0.09048, 0.02885, 0.2545, 0.5692, 1.036, 1.712", \
            "-0.3582, -0.1626, 0.1992, 0.6721, 1.292, 2.047" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02006, 0.04465, 0.1401, 0.3947, 0.9675, 1.922", \
            "0.02804, 0.05081, 0.1408, 0.395, 0.9675, 1.922", \
            "0.05844, 0.08776, 0.1711, 0.4006, 0.9674, 1.922", \
            "0.1616, 0.2148, 0.3303, 0.5517, 1.029, 1.929", \
            "0.2792, 0.3561, 0.5148, 0.7734, 1.246, 2.046" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04738, 0.0633, 0.1126, 0.2392, 0.5237, 0.9967", \
            "0.07362, 0.09005, 0.1398, 0.2661, 0.5511, 1.024", \
            "0.1105, 0.1294, 0.181, 0.3089, 0.5929, 1.066", \
            "0.1698, 0.1973, 0.2575, 0.3875, 0.6724, 1.146", \
            "0.2047, 0.241, 0.3128, 0.4489, 0.7368, 1.211" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01647, 0.034, 0.09738, 0.2689, 0.6557, 1.3", \
            "0.0172, 0.0345, 0.09768, 0.2692, 0.6556, 1.3", \
            "0.02119, 0.03765, 0.09905, 0.2698, 0.6558, 1.3", \
            "0.0341, 0.05023, 0.1065, 0.272, 0.6566, 1.3", \
            "0.04775, 0.06461, 0.1188, 0.2785, 0.6598, 1.302" \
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
            "0.03571, 0.03571, 0.03571, 0.03571, 0.03571, 0.03571", \
            "0.06033, 0.06033, 0.06033, 0.06033, 0.06033, 0.06033", \
            "0.09187, 0.09187, 0.09187, 0.09187, 0.09187, 0.09187", \
            "0.1514, 0.1514, 0.1514, 0.1514, 0.1514, 0.1514", \
            "0.193, 0.193, 0.193, 0.193, 0.193, 0.193" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01849, 0.01849, 0.01849, 0.01849, 0.01849, 0.01849", \
            "0.03601, 0.03601, 0.03601, 0.03601, 0.03601, 0.03601", \
            "0.07007, 0.07007, 0.07007, 0.07007, 0.07007, 0.07007", \
            "0.1714, 0.1714, 0.1714, 0.1714, 0.1714, 0.1714", \
            "0.2799, 0.2799, 0.2799, 0.2799, 0.2799, 0.2799" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01942, 0.01942, 0.01942, 0.01942, 0.01942, 0.01942", \
            "0.02394, 0.02394, 0.02394, 0.02394, 0.02394, 0.02394", \
            "0.04717, 0.04717, 0.04717, 0.04717, 0.04717, 0.04717", \
            "0.1425, 0.1425, 0.1425, 0.1425, 0.1425, 0.1425", \
            "0.2704, 0.2704, 0.2704, 0.2704, 0.2704, 0.2704" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02549, 0.02549, 0.02549, 0.02549, 0.02549, 0.02549", \
            "0.079, 0.079, 0.079, 0.079, 0.079, 0.079", \
            "0.251, 0.251, 0.251, 0.251, 0.251, 0.251", \
            "0.944, 0.944, 0.944, 0.944, 0.944, 0.944", \
            "1.868, 1.868, 1.868, 1.868, 1.868, 1.868" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01757, 0.01903, 0.02035, 0.02066, 0.02107, 0.02118", \
            "0.01727, 0.01807, 0.01962, 0.02009, 0.02036, 0.02045", \
            "0.01985, 0.01976, 0.02059, 0.02178, 0.022, 0.02222", \
            "0.03541, 0.03294, 0.03203, 0.03239, 0.03297, 0.03334", \
            "0.05798, 0.05311, 0.05029, 0.04957, 0.04976, 0.05006" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02562, 0.02706, 0.02835, 0.02868, 0.02787, 0.02749", \
            "0.02544, 0.02634, 0.02788, 0.02832, 0.02824, 0.02766", \
            "0.02855, 0.02826, 0.02924, 0.03038, 0.03027, 0.02988", \
            "0.04517, 0.04193, 0.0409, 0.04141, 0.04194, 0.04185", \
            "0.06796, 0.06274, 0.05911, 0.05866, 0.05898, 0.0591" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04203, 0.04203, 0.04209, 0.04198, 0.04223, 0.04224", \
            "0.04228, 0.04231, 0.04258, 0.04287, 0.04295, 0.04295", \
            "0.04482, 0.04482, 0.04489, 0.04494, 0.04493, 0.04493", \
            "0.05735, 0.05729, 0.05728, 0.05728, 0.05727, 0.05726", \
            "0.075, 0.07496, 0.07488, 0.07487, 0.07486, 0.07486" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04131, 0.04131, 0.04134, 0.0413, 0.04147, 0.04145", \
            "0.04154, 0.04154, 0.04164, 0.04156, 0.0413, 0.0413", \
            "0.04406, 0.04406, 0.04404, 0.0439, 0.04434, 0.04435", \
            "0.0564, 0.05642, 0.05642, 0.05638, 0.05632, 0.05632", \
            "0.0739, 0.07393, 0.07396, 0.07403, 0.07406, 0.07406" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004807;
      rise_capacitance : 0.004806;
      rise_capacitance_range (0.004806, 0.004806);
      fall_capacitance : 0.004807;
      fall_capacitance_range (0.004807, 0.004807);
      internal_power () {
        rise_power (scalar) {
          values ("0.001246");
        }
        fall_power (scalar) {
          values ("0.01469");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01129;
      rise_capacitance : 0.01129;
      rise_capacitance_range (0.01121, 0.01137);
      fall_capacitance : 0.0113;
      fall_capacitance_range (0.01121, 0.01138);
    }
  }
}
