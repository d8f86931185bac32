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
            "-0.0004359, -0.000341, 0.00004973, 0.0003114, 0.0004486, 0.0003645", \
            "-0.001107, -0.001097, -0.0008616, -0.0003652, -0.000113, -0.0001083", \
            "-0.001854, -0.00191, -0.001783, -0.001537, -0.001282, -0.001205", \
            "-0.000664, -0.001134, -0.00139, -0.001373, -0.001248, -0.001134", \
            "0.002318, 0.001424, 0.0006982, 0.0004866, 0.0005013, 0.000578" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01933, 0.01912, 0.01909, 0.01933, 0.01985, 0.02071", \
            "0.01876, 0.01854, 0.01858, 0.01892, 0.01902, 0.01904", \
            "0.01833, 0.01805, 0.01803, 0.01828, 0.01846, 0.01852", \
            "0.01984, 0.01917, 0.01871, 0.0187, 0.01884, 0.01894", \
            "0.0229, 0.02188, 0.02089, 0.02062, 0.02066, 0.02078" \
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
