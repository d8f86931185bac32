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
    area : 23.5872;
    cell_footprint : "tbuf";
    cell_leakage_power : 308.1;
    leakage_power () {
      value : 512.6;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 143.6;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 400.9;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 175.5;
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
            "0.07522, 0.1081, 0.2183, 0.5047, 1.148, 2.22", \
            "0.1093, 0.1414, 0.2516, 0.5374, 1.181, 2.252", \
            "0.1819, 0.2143, 0.3236, 0.6112, 1.255, 2.327", \
            "0.3184, 0.361, 0.4699, 0.7546, 1.397, 2.469", \
            "0.4188, 0.4694, 0.5881, 0.8694, 1.51, 2.581" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03053, 0.06941, 0.219, 0.6183, 1.517, 3.014", \
            "0.03081, 0.06955, 0.2191, 0.6184, 1.517, 3.014", \
            "0.04071, 0.07363, 0.2195, 0.6186, 1.517, 3.014", \
            "0.07271, 0.1016, 0.227, 0.6206, 1.517, 3.014", \
            "0.1031, 0.1341, 0.2444, 0.625, 1.519, 3.015" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.08438, 0.1091, 0.1816, 0.3655, 0.7789, 1.467", \
            "0.1171, 0.1416, 0.2144, 0.3984, 0.8113, 1.499", \
            "0.1928, 0.2192, 0.2927, 0.4774, 0.8903, 1.578", \
            "0.3315, 0.367, 0.4478, 0.6307, 1.042, 1.729", \
            "0.431, 0.4731, 0.5667, 0.7506, 1.16, 1.846" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02714, 0.04985, 0.139, 0.3829, 0.9324, 1.848", \
            "0.02728, 0.05001, 0.1394, 0.3829, 0.9325, 1.848", \
            "0.03796, 0.05736, 0.1414, 0.3832, 0.9324, 1.848", \
            "0.07237, 0.09047, 0.1586, 0.3888, 0.9345, 1.849", \
            "0.104, 0.1236, 0.1856, 0.3982, 0.9384, 1.851" \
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
            "0.03985, 0.06933, 0.1766, 0.4614, 1.103, 2.173", \
            "0.06283, 0.09507, 0.2029, 0.4885, 1.13, 2.2", \
            "0.08995, 0.1451, 0.2751, 0.5619, 1.204, 2.274", \
            "0.05444, 0.1892, 0.4485, 0.8387, 1.497, 2.568", \
            "-0.09966, 0.1217, 0.5328, 1.088, 1.876, 2.959" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03054, 0.06905, 0.219, 0.6185, 1.517, 3.015", \
            "0.0353, 0.07128, 0.2194, 0.6188, 1.517, 3.015", \
            "0.06429, 0.105, 0.234, 0.6185, 1.517, 3.015", \
            "0.1712, 0.2381, 0.3911, 0.7154, 1.532, 3.015", \
            "0.2964, 0.3921, 0.5881, 0.9412, 1.667, 3.044" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.06998, 0.09323, 0.1649, 0.3488, 0.7629, 1.45", \
            "0.1022, 0.1255, 0.1973, 0.3808, 0.7933, 1.48", \
            "0.1602, 0.1861, 0.26, 0.4451, 0.8577, 1.545", \
            "0.2595, 0.2952, 0.3777, 0.5643, 0.9779, 1.665", \
            "0.3258, 0.372, 0.4669, 0.6581, 1.072, 1.761" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02404, 0.04912, 0.1391, 0.3829, 0.9326, 1.848", \
            "0.02414, 0.04916, 0.1394, 0.3834, 0.9326, 1.849", \
            "0.02816, 0.05217, 0.1405, 0.3833, 0.9325, 1.848", \
            "0.04287, 0.0658, 0.147, 0.385, 0.9336, 1.849", \
            "0.05838, 0.08207, 0.1593, 0.3889, 0.9344, 1.85" \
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
            "0.04803, 0.04803, 0.04803, 0.04803, 0.04803, 0.04803", \
            "0.07919, 0.07919, 0.07919, 0.07919, 0.07919, 0.07919", \
            "0.1222, 0.1222, 0.1222, 0.1222, 0.1222, 0.1222", \
            "0.2048, 0.2048, 0.2048, 0.2048, 0.2048, 0.2048", \
            "0.2613, 0.2613, 0.2613, 0.2613, 0.2613, 0.2613" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02672, 0.02672, 0.02672, 0.02672, 0.02672, 0.02672", \
            "0.04415, 0.04415, 0.04415, 0.04415, 0.04415, 0.04415", \
            "0.08328, 0.08328, 0.08328, 0.08328, 0.08328, 0.08328", \
            "0.2013, 0.2013, 0.2013, 0.2013, 0.2013, 0.2013", \
            "0.3236, 0.3236, 0.3236, 0.3236, 0.3236, 0.3236" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02654, 0.02654, 0.02654, 0.02654, 0.02654, 0.02654", \
            "0.02806, 0.02806, 0.02806, 0.02806, 0.02806, 0.02806", \
            "0.03641, 0.03641, 0.03641, 0.03641, 0.03641, 0.03641", \
            "0.07942, 0.07942, 0.07942, 0.07942, 0.07942, 0.07942", \
            "0.137, 0.137, 0.137, 0.137, 0.137, 0.137" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03069, 0.03069, 0.03069, 0.03069, 0.03069, 0.03069", \
            "0.08251, 0.08251, 0.08251, 0.08251, 0.08251, 0.08251", \
            "0.2443, 0.2443, 0.2443, 0.2443, 0.2443, 0.2443", \
            "0.9045, 0.9045, 0.9045, 0.9045, 0.9045, 0.9045", \
            "1.785, 1.785, 1.785, 1.785, 1.785, 1.785" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01422, 0.01543, 0.01639, 0.01668, 0.01696, 0.01699", \
            "0.0137, 0.01455, 0.01563, 0.01599, 0.01617, 0.01622", \
            "0.01398, 0.01435, 0.01531, 0.01618, 0.01658, 0.01673", \
            "0.01838, 0.01786, 0.01807, 0.01877, 0.01935, 0.01966", \
            "0.02572, 0.02407, 0.02359, 0.02394, 0.02447, 0.02484" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02053, 0.02174, 0.02268, 0.02296, 0.02239, 0.02224", \
            "0.02006, 0.02106, 0.02211, 0.02227, 0.02219, 0.02187", \
            "0.02047, 0.0209, 0.022, 0.02285, 0.02297, 0.02272", \
            "0.02544, 0.02451, 0.02481, 0.02559, 0.026, 0.02594", \
            "0.03313, 0.0309, 0.03028, 0.03077, 0.03128, 0.0314" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03333, 0.0333, 0.03329, 0.03349, 0.03339, 0.03339", \
            "0.03311, 0.03311, 0.03318, 0.03332, 0.03333, 0.03334", \
            "0.0337, 0.03371, 0.03364, 0.0337, 0.0337, 0.0337", \
            "0.03754, 0.03752, 0.03752, 0.03755, 0.03755, 0.03755", \
            "0.04336, 0.04334, 0.04331, 0.0433, 0.0433, 0.0433" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03279, 0.0328, 0.03274, 0.033, 0.03286, 0.03286", \
            "0.03254, 0.03253, 0.0324, 0.03249, 0.03249, 0.03249", \
            "0.03314, 0.03314, 0.03314, 0.03304, 0.03303, 0.03303", \
            "0.03691, 0.03691, 0.03692, 0.03691, 0.03691, 0.03691", \
            "0.04263, 0.04264, 0.04265, 0.04268, 0.04268, 0.04268" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004578;
      rise_capacitance : 0.004578;
      rise_capacitance_range (0.004578, 0.004578);
      fall_capacitance : 0.004578;
      fall_capacitance_range (0.004578, 0.004579);
      internal_power () {
        rise_power (scalar) {
          values ("0.001168");
        }
        fall_power (scalar) {
          values ("0.01155");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01072;
      rise_capacitance : 0.01072;
      rise_capacitance_range (0.01063, 0.0108);
      fall_capacitance : 0.01072;
      fall_capacitance_range (0.01064, 0.0108);
    }
  }
}
