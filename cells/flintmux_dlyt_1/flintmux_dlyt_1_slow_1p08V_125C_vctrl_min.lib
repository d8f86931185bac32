/* flintmux_dlyt_1: VBN, VBP held by flintmux_dlybias_1 at VCTRL = 0.40 x VDD (control point 'min') */
/* flintmux_dlyt_1_slow_1p08V_125C_vctrl_min: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dlyt_1_slow_1p08V_125C_vctrl_min) {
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
  operating_conditions (flintmux_dlyt_1_slow_1p08V_125C_vctrl_min) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_dlyt_1_slow_1p08V_125C_vctrl_min;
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
  cell (flintmux_dlyt_1) {
    area : 21.7728;
    cell_footprint : "dlyt";
    cell_leakage_power : 741.4;
    leakage_power () {
      value : 807.5;
      when : "!A";
    }
    leakage_power () {
      value : 675.3;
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
            "5.137, 5.227, 5.487, 5.915, 6.503, 7.202", \
            "5.095, 5.188, 5.447, 5.875, 6.464, 7.162", \
            "5.058, 5.151, 5.41, 5.838, 6.427, 7.125", \
            "5.14, 5.232, 5.492, 5.92, 6.508, 7.207", \
            "5.331, 5.424, 5.683, 6.111, 6.7, 7.398" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.5361, 0.5732, 0.7181, 0.9865, 1.414, 2.134", \
            "0.5365, 0.5731, 0.7182, 0.9865, 1.414, 2.134", \
            "0.5364, 0.573, 0.718, 0.9866, 1.414, 2.134", \
            "0.5366, 0.5733, 0.7182, 0.9866, 1.414, 2.134", \
            "0.5369, 0.5733, 0.7185, 0.9865, 1.414, 2.134" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "5.121, 5.21, 5.458, 5.856, 6.394, 7.016", \
            "5.075, 5.167, 5.414, 5.812, 6.35, 6.972", \
            "5.026, 5.117, 5.364, 5.763, 6.3, 6.923", \
            "5.038, 5.129, 5.377, 5.775, 6.313, 6.935", \
            "5.117, 5.209, 5.456, 5.854, 6.392, 7.014" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.5127, 0.5535, 0.6884, 0.9145, 1.253, 1.797", \
            "0.5128, 0.5534, 0.6884, 0.9145, 1.253, 1.797", \
            "0.5128, 0.5535, 0.6884, 0.9145, 1.254, 1.797", \
            "0.5132, 0.5536, 0.6882, 0.9145, 1.253, 1.797", \
            "0.513, 0.5535, 0.6884, 0.9145, 1.254, 1.797" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01633, 0.01494, 0.01278, 0.01173, 0.01135, 0.01125", \
            "0.01625, 0.01485, 0.01269, 0.01164, 0.01126, 0.01116", \
            "0.01608, 0.01468, 0.01251, 0.01146, 0.01108, 0.01099", \
            "0.01603, 0.01463, 0.01246, 0.01141, 0.01103, 0.01094", \
            "0.01628, 0.01488, 0.01271, 0.01166, 0.01128, 0.01118" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0195, 0.01833, 0.01634, 0.01521, 0.01484, 0.01475", \
            "0.0194, 0.01819, 0.01621, 0.01511, 0.01471, 0.01461", \
            "0.01929, 0.01808, 0.01611, 0.01499, 0.0146, 0.0145", \
            "0.01924, 0.01803, 0.01606, 0.01494, 0.01455, 0.01445", \
            "0.01944, 0.01823, 0.01625, 0.01513, 0.01474, 0.01465" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002882;
      rise_capacitance : 0.002889;
      rise_capacitance_range (0.002889, 0.002889);
      fall_capacitance : 0.002876;
      fall_capacitance_range (0.002876, 0.002876);
    }
    pin (VBN) {
      direction : "input";
    }
    pin (VBP) {
      direction : "input";
    }
  }
}
