/* flintmux_dly8_1_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dly8_1_slow_1p08V_125C) {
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
  operating_conditions (flintmux_dly8_1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_dly8_1_slow_1p08V_125C;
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
  cell (flintmux_dly8_1) {
    area : 32.6592;
    cell_footprint : "dly8";
    cell_leakage_power : 2768;
    leakage_power () {
      value : 2834;
      when : "!A";
    }
    leakage_power () {
      value : 2702;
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
            "1.603, 1.636, 1.718, 1.9, 2.292, 2.939", \
            "1.652, 1.684, 1.768, 1.951, 2.341, 2.988", \
            "1.782, 1.814, 1.898, 2.08, 2.47, 3.117", \
            "2.197, 2.229, 2.313, 2.495, 2.885, 3.532", \
            "2.655, 2.687, 2.771, 2.953, 3.343, 3.99" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06281, 0.08714, 0.1726, 0.409, 0.9598, 1.885", \
            "0.063, 0.08724, 0.1729, 0.4095, 0.9597, 1.885", \
            "0.06306, 0.08736, 0.1729, 0.4095, 0.9597, 1.885", \
            "0.06304, 0.08731, 0.1729, 0.4094, 0.9598, 1.885", \
            "0.06303, 0.08715, 0.1729, 0.4092, 0.9598, 1.885" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "1.583, 1.617, 1.7, 1.865, 2.202, 2.752", \
            "1.625, 1.659, 1.743, 1.909, 2.244, 2.795", \
            "1.74, 1.774, 1.858, 2.023, 2.358, 2.908", \
            "2.069, 2.103, 2.187, 2.352, 2.687, 3.238", \
            "2.36, 2.394, 2.478, 2.643, 2.978, 3.529" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.07138, 0.0938, 0.1649, 0.349, 0.781, 1.516", \
            "0.07149, 0.09397, 0.1653, 0.3492, 0.7809, 1.516", \
            "0.07148, 0.09399, 0.1653, 0.3492, 0.781, 1.516", \
            "0.07148, 0.09389, 0.1653, 0.3493, 0.781, 1.516", \
            "0.07147, 0.09389, 0.1653, 0.3494, 0.7809, 1.516" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03263, 0.03273, 0.03296, 0.0331, 0.03323, 0.03325", \
            "0.03231, 0.03238, 0.03259, 0.03287, 0.03296, 0.03298", \
            "0.03202, 0.03209, 0.03229, 0.03253, 0.03263, 0.03264", \
            "0.0323, 0.03237, 0.03257, 0.03279, 0.03289, 0.03291", \
            "0.0337, 0.03377, 0.03397, 0.03419, 0.03429, 0.03431" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03592, 0.03597, 0.03618, 0.03637, 0.03651, 0.03651", \
            "0.03564, 0.0357, 0.03593, 0.03617, 0.03625, 0.03628", \
            "0.03533, 0.03539, 0.03562, 0.03585, 0.03593, 0.03594", \
            "0.03545, 0.0355, 0.03573, 0.03595, 0.03603, 0.03605", \
            "0.03675, 0.03681, 0.03703, 0.03726, 0.03733, 0.03735" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002874;
      rise_capacitance : 0.002874;
      rise_capacitance_range (0.002874, 0.002874);
      fall_capacitance : 0.002875;
      fall_capacitance_range (0.002875, 0.002875);
    }
  }
}
