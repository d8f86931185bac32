/* flintmux_dly4_1_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dly4_1_slow_1p08V_125C) {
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
  operating_conditions (flintmux_dly4_1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_dly4_1_slow_1p08V_125C;
  lu_table_template (flintmux_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  power_lut_template (flintmux_power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  cell (flintmux_dly4_1) {
    area : 19.9584;
    cell_leakage_power : 1707;
    leakage_power () {
      value : 2202;
      when : "!A";
    }
    leakage_power () {
      value : 1213;
      when : "A";
    }
    pin (X) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      max_capacitance : 0.15;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "1.081, 1.12, 1.214, 1.405, 1.8", \
            "1.103, 1.141, 1.236, 1.427, 1.821", \
            "1.179, 1.217, 1.312, 1.504, 1.898", \
            "1.43, 1.468, 1.563, 1.755, 2.149", \
            "1.59, 1.628, 1.723, 1.915, 2.309" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.08045, 0.1073, 0.1948, 0.4271, 0.9709", \
            "0.08073, 0.1074, 0.1949, 0.4276, 0.9709", \
            "0.08072, 0.1074, 0.1951, 0.4276, 0.9712", \
            "0.08079, 0.1075, 0.1954, 0.4279, 0.9714", \
            "0.08155, 0.1082, 0.1959, 0.4283, 0.9713" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "1.217, 1.258, 1.356, 1.538, 1.883", \
            "1.236, 1.277, 1.376, 1.557, 1.903", \
            "1.32, 1.362, 1.46, 1.642, 1.987", \
            "1.708, 1.749, 1.848, 2.03, 2.375", \
            "2.112, 2.153, 2.252, 2.435, 2.78" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.09541, 0.1212, 0.1976, 0.3817, 0.8039", \
            "0.09554, 0.1213, 0.1979, 0.3821, 0.8039", \
            "0.09555, 0.1213, 0.198, 0.3821, 0.8038", \
            "0.09564, 0.1215, 0.198, 0.3821, 0.8038", \
            "0.09609, 0.1218, 0.1987, 0.3828, 0.8041" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01406, 0.01372, 0.01373, 0.01382, 0.01325", \
            "0.01353, 0.01359, 0.0137, 0.01357, 0.01355", \
            "0.01316, 0.01321, 0.01337, 0.01366, 0.01384", \
            "0.01309, 0.01311, 0.01326, 0.01337, 0.01351", \
            "0.0138, 0.01382, 0.01396, 0.01416, 0.0143" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02195, 0.02132, 0.02342, 0.02284, 0.02074", \
            "0.02175, 0.02173, 0.02201, 0.0219, 0.02191", \
            "0.02145, 0.02143, 0.0216, 0.02207, 0.02228", \
            "0.02145, 0.02142, 0.02157, 0.02178, 0.02192", \
            "0.02213, 0.02209, 0.02223, 0.02245, 0.02253" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006522;
      rise_capacitance : 0.006544;
      rise_capacitance_range (0.006544, 0.006544);
      fall_capacitance : 0.0065;
      fall_capacitance_range (0.0065, 0.0065);
    }
  }
}
