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
            "5.085, 5.177, 5.437, 5.865, 6.453, 7.152", \
            "5.054, 5.147, 5.406, 5.834, 6.423, 7.121", \
            "5.181, 5.273, 5.533, 5.961, 6.549, 7.248", \
            "5.367, 5.459, 5.719, 6.147, 6.735, 7.434" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.5361, 0.5732, 0.7181, 0.9865, 1.414, 2.134", \
            "0.5365, 0.5729, 0.7182, 0.9864, 1.414, 2.134", \
            "0.5362, 0.5731, 0.7179, 0.9865, 1.414, 2.134", \
            "0.5364, 0.5732, 0.7181, 0.9865, 1.414, 2.134", \
            "0.5367, 0.5732, 0.7183, 0.9865, 1.414, 2.134" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "5.121, 5.21, 5.458, 5.856, 6.394, 7.016", \
            "5.065, 5.156, 5.403, 5.803, 6.339, 6.962", \
            "5.023, 5.114, 5.361, 5.76, 6.297, 6.92", \
            "5.073, 5.164, 5.412, 5.81, 6.348, 6.97", \
            "5.142, 5.233, 5.48, 5.879, 6.416, 7.039" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.5127, 0.5535, 0.6884, 0.9145, 1.253, 1.797", \
            "0.5131, 0.5535, 0.6882, 0.9145, 1.254, 1.797", \
            "0.5128, 0.5535, 0.6884, 0.9145, 1.254, 1.797", \
            "0.513, 0.5534, 0.6883, 0.9145, 1.253, 1.797", \
            "0.5131, 0.5536, 0.6884, 0.9146, 1.254, 1.797" \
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
            "0.01622, 0.01482, 0.01265, 0.0116, 0.01123, 0.01113", \
            "0.01605, 0.01465, 0.01248, 0.01143, 0.01105, 0.01095", \
            "0.01607, 0.01467, 0.0125, 0.01145, 0.01107, 0.01097", \
            "0.01635, 0.01495, 0.01278, 0.01173, 0.01135, 0.01125" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0195, 0.0183, 0.01634, 0.01521, 0.01484, 0.01475", \
            "0.01939, 0.01818, 0.01621, 0.01509, 0.0147, 0.0146", \
            "0.01927, 0.01806, 0.01608, 0.01497, 0.01457, 0.01448", \
            "0.01929, 0.01809, 0.01611, 0.01499, 0.0146, 0.01451", \
            "0.01955, 0.01834, 0.01636, 0.01525, 0.01485, 0.01476" \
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
