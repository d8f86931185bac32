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
            "1.598, 1.63, 1.713, 1.894, 2.285, 2.933", \
            "1.631, 1.664, 1.747, 1.929, 2.319, 2.966", \
            "1.733, 1.766, 1.849, 2.031, 2.421, 3.069", \
            "2.011, 2.044, 2.127, 2.31, 2.7, 3.347", \
            "2.256, 2.288, 2.372, 2.554, 2.944, 3.592" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06281, 0.08715, 0.1724, 0.409, 0.9598, 1.885", \
            "0.06302, 0.08724, 0.1729, 0.4094, 0.9598, 1.885", \
            "0.06299, 0.08737, 0.1729, 0.4095, 0.9597, 1.885", \
            "0.06306, 0.08721, 0.1729, 0.4092, 0.9598, 1.885", \
            "0.06302, 0.08732, 0.1729, 0.4095, 0.9597, 1.885" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "1.579, 1.613, 1.696, 1.86, 2.196, 2.747", \
            "1.613, 1.647, 1.73, 1.895, 2.23, 2.781", \
            "1.707, 1.741, 1.825, 1.99, 2.325, 2.876", \
            "1.92, 1.954, 2.038, 2.203, 2.538, 3.089", \
            "2.073, 2.107, 2.191, 2.357, 2.692, 3.242" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.07138, 0.09379, 0.1649, 0.349, 0.781, 1.516", \
            "0.0715, 0.094, 0.1653, 0.3493, 0.781, 1.516", \
            "0.07148, 0.09391, 0.1652, 0.3493, 0.7809, 1.516", \
            "0.07151, 0.09389, 0.1651, 0.3491, 0.7809, 1.516", \
            "0.07151, 0.09393, 0.1653, 0.3494, 0.781, 1.516" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03254, 0.03262, 0.03281, 0.03305, 0.03321, 0.03318", \
            "0.03232, 0.0324, 0.03259, 0.03278, 0.03288, 0.03289", \
            "0.03208, 0.03215, 0.03235, 0.03256, 0.03266, 0.03268", \
            "0.03221, 0.03228, 0.03248, 0.0327, 0.0328, 0.03282", \
            "0.0328, 0.03287, 0.03307, 0.03329, 0.03338, 0.0334" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03582, 0.03591, 0.03613, 0.03629, 0.03634, 0.03632", \
            "0.03564, 0.0357, 0.03592, 0.0361, 0.03615, 0.03613", \
            "0.03538, 0.03544, 0.03567, 0.03588, 0.03595, 0.03592", \
            "0.03543, 0.03548, 0.03571, 0.03593, 0.036, 0.036", \
            "0.03597, 0.03603, 0.03626, 0.03648, 0.03655, 0.03656" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002877;
      rise_capacitance : 0.002877;
      rise_capacitance_range (0.002877, 0.002877);
      fall_capacitance : 0.002877;
      fall_capacitance_range (0.002877, 0.002877);
    }
  }
}
