/* flintmux_dly2_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dly2_1_typ_1p20V_25C) {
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
  operating_conditions (flintmux_dly2_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_dly2_1_typ_1p20V_25C;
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
  cell (flintmux_dly2_1) {
    area : 10.8864;
    cell_footprint : "dly2";
    cell_leakage_power : 141.4;
    leakage_power () {
      value : 238.8;
      when : "!A";
    }
    leakage_power () {
      value : 44.1;
      when : "A";
    }
    pin (X) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2553, 0.2803, 0.3428, 0.4671, 0.7196, 1.133", \
            "0.2821, 0.3074, 0.3706, 0.4959, 0.7485, 1.162", \
            "0.3623, 0.3885, 0.4538, 0.5818, 0.8366, 1.251", \
            "0.5017, 0.5336, 0.6105, 0.7498, 1.014, 1.435", \
            "0.508, 0.5452, 0.6357, 0.7878, 1.061, 1.487" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04912, 0.06815, 0.1271, 0.2782, 0.6306, 1.228", \
            "0.05033, 0.06943, 0.1289, 0.2803, 0.6313, 1.228", \
            "0.05544, 0.07462, 0.1345, 0.2856, 0.6344, 1.229", \
            "0.09297, 0.1105, 0.1669, 0.3125, 0.6561, 1.244", \
            "0.1357, 0.1535, 0.2078, 0.3453, 0.6807, 1.265" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.3691, 0.3991, 0.4709, 0.596, 0.8148, 1.15", \
            "0.3897, 0.4195, 0.4916, 0.618, 0.8386, 1.175", \
            "0.4836, 0.5134, 0.5862, 0.7148, 0.9401, 1.279", \
            "0.8082, 0.8407, 0.9207, 1.059, 1.298, 1.652", \
            "1.14, 1.176, 1.264, 1.414, 1.664, 2.029" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06862, 0.08792, 0.1408, 0.2559, 0.5066, 0.9377", \
            "0.07006, 0.0894, 0.1431, 0.2594, 0.5092, 0.9393", \
            "0.07426, 0.0933, 0.1477, 0.2664, 0.5181, 0.9454", \
            "0.1076, 0.1244, 0.1771, 0.2965, 0.5531, 0.9829", \
            "0.1482, 0.1634, 0.2131, 0.3293, 0.5849, 1.017" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.0005059, -0.0003414, 0.00004959, 0.0003112, 0.0004477, 0.0003629", \
            "-0.001108, -0.001098, -0.0008617, -0.0003654, -0.0001138, -0.0001099", \
            "-0.001854, -0.00191, -0.001783, -0.001537, -0.001283, -0.001207", \
            "-0.0005033, -0.001015, -0.001338, -0.001364, -0.001248, -0.001135", \
            "0.002584, 0.001652, 0.0008476, 0.0005432, 0.0005066, 0.0005777" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01573, 0.01912, 0.01907, 0.01933, 0.01981, 0.02058", \
            "0.01801, 0.01814, 0.01852, 0.01892, 0.01899, 0.01891", \
            "0.01749, 0.01757, 0.01793, 0.01828, 0.01845, 0.01842", \
            "0.01787, 0.01761, 0.01786, 0.0185, 0.01883, 0.01891", \
            "0.02073, 0.01996, 0.01951, 0.01998, 0.02057, 0.02077" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01174;
      rise_capacitance : 0.01174;
      rise_capacitance_range (0.01174, 0.01174);
      fall_capacitance : 0.01174;
      fall_capacitance_range (0.01174, 0.01174);
    }
  }
}
