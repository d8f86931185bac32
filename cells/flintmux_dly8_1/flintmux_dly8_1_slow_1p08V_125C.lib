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
            "1.648, 1.68, 1.764, 1.946, 2.336, 2.983", \
            "1.753, 1.786, 1.869, 2.052, 2.442, 3.089", \
            "2.017, 2.049, 2.133, 2.315, 2.705, 3.353", \
            "2.249, 2.282, 2.365, 2.548, 2.938, 3.585" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06281, 0.08714, 0.1726, 0.409, 0.9598, 1.885", \
            "0.06306, 0.08722, 0.1728, 0.4094, 0.9598, 1.885", \
            "0.06306, 0.08722, 0.1729, 0.4095, 0.9598, 1.885", \
            "0.06305, 0.0873, 0.173, 0.4096, 0.9597, 1.885", \
            "0.06295, 0.08723, 0.1728, 0.4095, 0.9598, 1.885" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "1.583, 1.617, 1.7, 1.865, 2.202, 2.752", \
            "1.623, 1.657, 1.741, 1.907, 2.242, 2.793", \
            "1.717, 1.751, 1.835, 2.001, 2.336, 2.886", \
            "1.922, 1.956, 2.04, 2.205, 2.54, 3.091", \
            "2.071, 2.105, 2.189, 2.354, 2.689, 3.24" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.07138, 0.0938, 0.1649, 0.349, 0.781, 1.516", \
            "0.07151, 0.094, 0.1653, 0.3494, 0.781, 1.516", \
            "0.0715, 0.09395, 0.1652, 0.3494, 0.7809, 1.516", \
            "0.0715, 0.09391, 0.1652, 0.3491, 0.781, 1.516", \
            "0.0715, 0.09397, 0.1649, 0.3494, 0.781, 1.516" \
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
            "0.0323, 0.03237, 0.03258, 0.03285, 0.03294, 0.03296", \
            "0.03205, 0.03213, 0.03233, 0.03256, 0.03265, 0.03267", \
            "0.03217, 0.03224, 0.03244, 0.03266, 0.03276, 0.03278", \
            "0.03273, 0.0328, 0.033, 0.03322, 0.03331, 0.03333" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03592, 0.03597, 0.03617, 0.03639, 0.03651, 0.03651", \
            "0.03563, 0.03569, 0.03592, 0.03616, 0.03622, 0.03627", \
            "0.03537, 0.03542, 0.03565, 0.03588, 0.03595, 0.03598", \
            "0.0354, 0.03545, 0.03568, 0.0359, 0.03598, 0.036", \
            "0.0359, 0.03596, 0.03619, 0.03641, 0.03649, 0.03651" \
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
