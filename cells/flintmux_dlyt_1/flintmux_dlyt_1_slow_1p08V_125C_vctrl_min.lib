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
            "5.125, 5.218, 5.478, 5.906, 6.494, 7.193", \
            "5.075, 5.167, 5.427, 5.855, 6.443, 7.142", \
            "5.031, 5.124, 5.384, 5.812, 6.4, 7.099", \
            "5.142, 5.235, 5.494, 5.922, 6.511, 7.209", \
            "5.369, 5.462, 5.721, 6.149, 6.738, 7.436" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.5361, 0.5729, 0.7179, 0.9865, 1.414, 2.134", \
            "0.5364, 0.573, 0.7181, 0.9865, 1.414, 2.134", \
            "0.5363, 0.573, 0.718, 0.9866, 1.414, 2.134", \
            "0.5365, 0.5729, 0.7182, 0.9864, 1.414, 2.134", \
            "0.5365, 0.573, 0.7182, 0.9865, 1.414, 2.134" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "5.106, 5.198, 5.446, 5.844, 6.382, 7.004", \
            "5.057, 5.148, 5.396, 5.794, 6.332, 6.954", \
            "5.01, 5.101, 5.349, 5.747, 6.285, 6.907", \
            "5.056, 5.148, 5.395, 5.793, 6.331, 6.953", \
            "5.153, 5.244, 5.492, 5.89, 6.428, 7.05" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.5127, 0.5534, 0.6884, 0.9145, 1.253, 1.797", \
            "0.513, 0.5535, 0.6883, 0.9145, 1.254, 1.797", \
            "0.5131, 0.5535, 0.6883, 0.9145, 1.254, 1.797", \
            "0.513, 0.5535, 0.6883, 0.9145, 1.254, 1.797", \
            "0.5129, 0.5534, 0.6884, 0.9145, 1.254, 1.797" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0163, 0.01492, 0.01276, 0.01171, 0.01133, 0.01123", \
            "0.01613, 0.01476, 0.01262, 0.01157, 0.01119, 0.0111", \
            "0.016, 0.01462, 0.01247, 0.01142, 0.01104, 0.01095", \
            "0.01605, 0.01466, 0.01249, 0.01144, 0.01106, 0.01097", \
            "0.01637, 0.01498, 0.01281, 0.01176, 0.01138, 0.01128" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01947, 0.0182, 0.01622, 0.01511, 0.01479, 0.01462", \
            "0.01926, 0.01811, 0.01618, 0.01509, 0.01469, 0.01458", \
            "0.01918, 0.01801, 0.01608, 0.01496, 0.01457, 0.01447", \
            "0.01928, 0.01808, 0.01611, 0.015, 0.01461, 0.01451", \
            "0.01959, 0.01838, 0.0164, 0.01529, 0.01489, 0.0148" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002883;
      rise_capacitance : 0.00289;
      rise_capacitance_range (0.00289, 0.00289);
      fall_capacitance : 0.002877;
      fall_capacitance_range (0.002877, 0.002877);
    }
    pin (VBN) {
      direction : "input";
    }
    pin (VBP) {
      direction : "input";
    }
  }
}
