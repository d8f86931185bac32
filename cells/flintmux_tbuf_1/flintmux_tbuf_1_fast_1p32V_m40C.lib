/* flintmux_tbuf_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_1_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_tbuf_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_tbuf_1_fast_1p32V_m40C;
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
  cell (flintmux_tbuf_1) {
    area : 16.3296;
    cell_footprint : "tbuf";
    cell_leakage_power : 250.9;
    leakage_power () {
      value : 478.1;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 103.1;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 354.7;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 67.7;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      three_state : "TE_B";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04496, 0.06292, 0.1229, 0.2784, 0.6274, 1.207", \
            "0.07363, 0.09136, 0.1516, 0.3079, 0.6568, 1.237", \
            "0.129, 0.1522, 0.2148, 0.3705, 0.7186, 1.299", \
            "0.2564, 0.2935, 0.3882, 0.5622, 0.9126, 1.493", \
            "0.3361, 0.3837, 0.507, 0.725, 1.097, 1.679" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01903, 0.04062, 0.1227, 0.342, 0.8353, 1.657", \
            "0.02269, 0.04229, 0.1233, 0.3422, 0.8353, 1.657", \
            "0.03635, 0.0552, 0.1273, 0.3431, 0.8356, 1.657", \
            "0.07395, 0.1013, 0.1786, 0.3676, 0.8406, 1.658", \
            "0.1119, 0.1464, 0.2427, 0.4344, 0.8727, 1.667" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04429, 0.0579, 0.1012, 0.2132, 0.4658, 0.882", \
            "0.07225, 0.0866, 0.1307, 0.2436, 0.4939, 0.9112", \
            "0.1254, 0.1449, 0.194, 0.3065, 0.5564, 0.9737", \
            "0.2259, 0.2591, 0.3402, 0.4808, 0.7388, 1.156", \
            "0.2492, 0.2922, 0.3989, 0.5814, 0.8725, 1.299" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01463, 0.02916, 0.0856, 0.2372, 0.5784, 1.147", \
            "0.01848, 0.03192, 0.08675, 0.2376, 0.5786, 1.147", \
            "0.03162, 0.04516, 0.09358, 0.2398, 0.5794, 1.147", \
            "0.07065, 0.09158, 0.1479, 0.276, 0.591, 1.15", \
            "0.1099, 0.1383, 0.2112, 0.349, 0.6409, 1.171" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02847, 0.04495, 0.1035, 0.2588, 0.6078, 1.188", \
            "0.04904, 0.07555, 0.1436, 0.2994, 0.6478, 1.228", \
            "0.04429, 0.1006, 0.2268, 0.4087, 0.7629, 1.344", \
            "-0.2355, -0.1022, 0.2433, 0.6614, 1.127, 1.748", \
            "-0.6823, -0.5261, -0.01974, 0.7049, 1.428, 2.17" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02026, 0.04141, 0.1229, 0.3422, 0.8359, 1.658", \
            "0.03591, 0.0586, 0.1313, 0.3439, 0.8361, 1.659", \
            "0.07846, 0.1235, 0.1946, 0.3702, 0.8423, 1.66", \
            "0.173, 0.2495, 0.4806, 0.6469, 0.9868, 1.728", \
            "0.2842, 0.3583, 0.6583, 1.086, 1.346, 1.953" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04143, 0.05366, 0.09598, 0.2078, 0.4618, 0.8788", \
            "0.06677, 0.07976, 0.1226, 0.2354, 0.4861, 0.9035", \
            "0.1073, 0.124, 0.17, 0.2821, 0.532, 0.9494", \
            "0.1557, 0.1891, 0.2619, 0.3917, 0.6481, 1.066", \
            "0.1562, 0.2103, 0.3202, 0.4857, 0.7624, 1.187" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01421, 0.02918, 0.08563, 0.2373, 0.5787, 1.147", \
            "0.01565, 0.0303, 0.08632, 0.2379, 0.5789, 1.148", \
            "0.0218, 0.03597, 0.08887, 0.2387, 0.5792, 1.148", \
            "0.04811, 0.06692, 0.1196, 0.2561, 0.5845, 1.149", \
            "0.08146, 0.1073, 0.1686, 0.2996, 0.6094, 1.159" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03164, 0.03164, 0.03164, 0.03164, 0.03164, 0.03164", \
            "0.05183, 0.05183, 0.05183, 0.05183, 0.05183, 0.05183", \
            "0.08519, 0.08519, 0.08519, 0.08519, 0.08519, 0.08519", \
            "0.1694, 0.1694, 0.1694, 0.1694, 0.1694, 0.1694", \
            "0.2246, 0.2246, 0.2246, 0.2246, 0.2246, 0.2246" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01692, 0.01692, 0.01692, 0.01692, 0.01692, 0.01692", \
            "0.03307, 0.03307, 0.03307, 0.03307, 0.03307, 0.03307", \
            "0.07354, 0.07354, 0.07354, 0.07354, 0.07354, 0.07354", \
            "0.2375, 0.2375, 0.2375, 0.2375, 0.2375, 0.2375", \
            "0.4571, 0.4571, 0.4571, 0.4571, 0.4571, 0.4571" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01637, 0.01637, 0.01637, 0.01637, 0.01637, 0.01637", \
            "0.02261, 0.02261, 0.02261, 0.02261, 0.02261, 0.02261", \
            "0.0746, 0.0746, 0.0746, 0.0746, 0.0746, 0.0746", \
            "0.4006, 0.4006, 0.4006, 0.4006, 0.4006, 0.4006", \
            "0.7135, 0.7135, 0.7135, 0.7135, 0.7135, 0.7135" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01946, 0.01946, 0.01946, 0.01946, 0.01946, 0.01946", \
            "0.07037, 0.07037, 0.07037, 0.07037, 0.07037, 0.07037", \
            "0.2638, 0.2638, 0.2638, 0.2638, 0.2638, 0.2638", \
            "1.198, 1.198, 1.198, 1.198, 1.198, 1.198", \
            "2.378, 2.378, 2.378, 2.378, 2.378, 2.378" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.004822, 0.00529, 0.005687, 0.006039, 0.005743, 0.00585", \
            "0.004737, 0.004994, 0.005471, 0.005922, 0.005679, 0.005707", \
            "0.0088, 0.008806, 0.009137, 0.009511, 0.009823, 0.009913", \
            "0.03233, 0.03153, 0.0308, 0.0307, 0.03086, 0.03099", \
            "0.06495, 0.06382, 0.06204, 0.06093, 0.06051, 0.06041" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01224, 0.01272, 0.01307, 0.01316, 0.01311, 0.01284", \
            "0.01222, 0.01252, 0.013, 0.01346, 0.01311, 0.01297", \
            "0.01583, 0.01599, 0.0165, 0.01692, 0.01708, 0.01704", \
            "0.03858, 0.03806, 0.03786, 0.03826, 0.03856, 0.03863", \
            "0.07159, 0.07071, 0.06928, 0.06867, 0.06862, 0.06862" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01729, 0.01729, 0.01726, 0.0171, 0.01726, 0.01726", \
            "0.01773, 0.01774, 0.01779, 0.01773, 0.01772, 0.01772", \
            "0.02188, 0.02197, 0.02195, 0.02194, 0.02193, 0.02193", \
            "0.04187, 0.04331, 0.04289, 0.0421, 0.04205, 0.04203", \
            "0.06871, 0.072, 0.07456, 0.07066, 0.06957, 0.06946" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01724, 0.01723, 0.01724, 0.01695, 0.01633, 0.01709", \
            "0.01757, 0.01759, 0.01759, 0.01802, 0.01772, 0.01772", \
            "0.02063, 0.02103, 0.02142, 0.02156, 0.02144, 0.02144", \
            "0.03795, 0.0384, 0.03957, 0.04082, 0.04111, 0.04113", \
            "0.06431, 0.0647, 0.06555, 0.06681, 0.06778, 0.06795" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004223;
      rise_capacitance : 0.004219;
      rise_capacitance_range (0.004206, 0.004232);
      fall_capacitance : 0.004227;
      fall_capacitance_range (0.004226, 0.004228);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0003817");
        }
        fall_power (scalar) {
          values ("0.008602");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006606;
      rise_capacitance : 0.006609;
      rise_capacitance_range (0.006577, 0.00664);
      fall_capacitance : 0.006603;
      fall_capacitance_range (0.006579, 0.006628);
    }
  }
}
