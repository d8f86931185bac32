/* flintmux_tinv_4_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_4_slow_1p08V_125C) {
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
  operating_conditions (flintmux_tinv_4_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_tinv_4_slow_1p08V_125C;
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
  cell (flintmux_tinv_4) {
    area : 19.9584;
    cell_footprint : "tinv";
    cell_leakage_power : 981.2;
    leakage_power () {
      value : 684.7;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 638.2;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 1708;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 893.6;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.004;
      three_state : "TE_B";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05474, 0.1045, 0.2748, 0.7252, 1.738, 3.425", \
            "0.08418, 0.1384, 0.3125, 0.7647, 1.777, 3.465", \
            "0.1284, 0.2132, 0.4171, 0.8748, 1.889, 3.576", \
            "0.2038, 0.358, 0.7051, 1.285, 2.337, 4.027", \
            "0.2563, 0.4628, 0.9356, 1.698, 2.894, 4.626" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04126, 0.1033, 0.3357, 0.9551, 2.349, 4.671", \
            "0.05959, 0.1154, 0.3432, 0.9621, 2.355, 4.678", \
            "0.1025, 0.1649, 0.3698, 0.9658, 2.356, 4.678", \
            "0.2096, 0.3176, 0.5708, 1.11, 2.402, 4.685", \
            "0.3168, 0.4616, 0.7963, 1.387, 2.602, 4.772" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04336, 0.07619, 0.1906, 0.4948, 1.178, 2.317", \
            "0.07483, 0.1172, 0.238, 0.5431, 1.227, 2.365", \
            "0.1134, 0.1842, 0.3456, 0.669, 1.355, 2.493", \
            "0.18, 0.3145, 0.6064, 1.075, 1.85, 3.011", \
            "0.2218, 0.4068, 0.8128, 1.446, 2.393, 3.657" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02689, 0.06688, 0.2177, 0.6191, 1.522, 3.027", \
            "0.04897, 0.08595, 0.23, 0.6289, 1.532, 3.036", \
            "0.08713, 0.1339, 0.2724, 0.6448, 1.533, 3.036", \
            "0.1911, 0.2773, 0.4696, 0.8423, 1.653, 3.082", \
            "0.2959, 0.4178, 0.6785, 1.116, 1.927, 3.279" \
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
            "0.05436, 0.09833, 0.2618, 0.6982, 1.678, 3.311", \
            "0.09301, 0.1427, 0.3094, 0.7442, 1.724, 3.357", \
            "0.1417, 0.2127, 0.4015, 0.8422, 1.822, 3.456", \
            "0.1761, 0.33, 0.6467, 1.183, 2.196, 3.833", \
            "0.1087, 0.3573, 0.8341, 1.531, 2.656, 4.331" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04084, 0.1026, 0.3346, 0.9542, 2.348, 4.671", \
            "0.05143, 0.1108, 0.3371, 0.9546, 2.348, 4.672", \
            "0.08187, 0.1445, 0.3585, 0.9584, 2.349, 4.672", \
            "0.1963, 0.2865, 0.5146, 1.066, 2.385, 4.679", \
            "0.3319, 0.4552, 0.7256, 1.281, 2.533, 4.745" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1075, 0.1404, 0.2542, 0.5568, 1.236, 2.367", \
            "0.1513, 0.1847, 0.2993, 0.601, 1.28, 2.411", \
            "0.229, 0.2652, 0.381, 0.6832, 1.362, 2.493", \
            "0.3775, 0.4258, 0.5497, 0.853, 1.532, 2.664", \
            "0.4818, 0.5434, 0.6803, 0.9858, 1.666, 2.798" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03046, 0.06838, 0.2163, 0.6175, 1.52, 3.026", \
            "0.03164, 0.06931, 0.2168, 0.6175, 1.521, 3.025", \
            "0.03679, 0.07288, 0.2178, 0.6179, 1.521, 3.026", \
            "0.05658, 0.09001, 0.2243, 0.6193, 1.521, 3.026", \
            "0.07678, 0.1105, 0.2356, 0.6211, 1.522, 3.027" \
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
            "0.07504, 0.07504, 0.07504, 0.07504, 0.07504, 0.07504", \
            "0.11, 0.11, 0.11, 0.11, 0.11, 0.11", \
            "0.1668, 0.1668, 0.1668, 0.1668, 0.1668, 0.1668", \
            "0.2816, 0.2816, 0.2816, 0.2816, 0.2816, 0.2816", \
            "0.3626, 0.3626, 0.3626, 0.3626, 0.3626, 0.3626" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04452, 0.04452, 0.04452, 0.04452, 0.04452, 0.04452", \
            "0.06208, 0.06208, 0.06208, 0.06208, 0.06208, 0.06208", \
            "0.1051, 0.1051, 0.1051, 0.1051, 0.1051, 0.1051", \
            "0.2424, 0.2424, 0.2424, 0.2424, 0.2424, 0.2424", \
            "0.3819, 0.3819, 0.3819, 0.3819, 0.3819, 0.3819" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04056, 0.04056, 0.04056, 0.04056, 0.04056, 0.04056", \
            "0.04144, 0.04144, 0.04144, 0.04144, 0.04144, 0.04144", \
            "0.03803, 0.03803, 0.03803, 0.03803, 0.03803, 0.03803", \
            "0.04875, 0.04875, 0.04875, 0.04875, 0.04875, 0.04875", \
            "0.06378, 0.06378, 0.06378, 0.06378, 0.06378, 0.06378" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03851, 0.03851, 0.03851, 0.03851, 0.03851, 0.03851", \
            "0.08887, 0.08887, 0.08887, 0.08887, 0.08887, 0.08887", \
            "0.2421, 0.2421, 0.2421, 0.2421, 0.2421, 0.2421", \
            "0.8776, 0.8776, 0.8776, 0.8776, 0.8776, 0.8776", \
            "1.725, 1.725, 1.725, 1.725, 1.725, 1.725" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01258, 0.01357, 0.01376, 0.01397, 0.01394, 0.01384", \
            "0.0117, 0.01231, 0.01318, 0.01355, 0.01372, 0.01374", \
            "0.01213, 0.01208, 0.01252, 0.01315, 0.01354, 0.01371", \
            "0.01609, 0.01487, 0.01364, 0.01318, 0.01328, 0.01348", \
            "0.02228, 0.02002, 0.01713, 0.01507, 0.01407, 0.0138" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "-0.002499, -0.001715, -0.001468, -0.001409, -0.001462, -0.00146", \
            "-0.003523, -0.00275, -0.001861, -0.001508, -0.001393, -0.001353", \
            "-0.003181, -0.003133, -0.002503, -0.001881, -0.00157, -0.001448", \
            "0.0008492, -0.0003202, -0.001472, -0.001793, -0.001665, -0.001528", \
            "0.007015, 0.004991, 0.002104, 0.000114, -0.0007889, -0.001079" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02609, 0.02607, 0.02636, 0.02598, 0.02598, 0.02598", \
            "0.02569, 0.02567, 0.02603, 0.02572, 0.02572, 0.02572", \
            "0.02574, 0.02574, 0.02581, 0.02582, 0.02582, 0.02582", \
            "0.027, 0.02699, 0.02699, 0.02699, 0.02699, 0.02698", \
            "0.02911, 0.02908, 0.02905, 0.02907, 0.02907, 0.02906" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01939, 0.01938, 0.0193, 0.01895, 0.01921, 0.01921", \
            "0.01899, 0.01899, 0.01905, 0.01891, 0.01891, 0.01891", \
            "0.01903, 0.01903, 0.01904, 0.01907, 0.01906, 0.01906", \
            "0.02025, 0.02026, 0.02026, 0.02026, 0.02026, 0.02026", \
            "0.02229, 0.02231, 0.0223, 0.02231, 0.02231, 0.02231" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.009116;
      rise_capacitance : 0.00912;
      rise_capacitance_range (0.005349, 0.01289);
      fall_capacitance : 0.009111;
      fall_capacitance_range (0.005326, 0.0129);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001629");
        }
        fall_power (scalar) {
          values ("0.001638");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01019;
      rise_capacitance : 0.01017;
      rise_capacitance_range (0.0101, 0.01025);
      fall_capacitance : 0.0102;
      fall_capacitance_range (0.01013, 0.01027);
    }
  }
}
