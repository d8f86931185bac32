/* flintmux_dly4_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dly4_1_typ_1p20V_25C) {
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
  operating_conditions (flintmux_dly4_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_dly4_1_typ_1p20V_25C;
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
  cell (flintmux_dly4_1) {
    area : 19.9584;
    cell_footprint : "dly4";
    cell_leakage_power : 391.2;
    leakage_power () {
      value : 401.9;
      when : "!A";
    }
    leakage_power () {
      value : 380.5;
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
            "0.7312, 0.7565, 0.8191, 0.944, 1.199, 1.613", \
            "0.7752, 0.8005, 0.8632, 0.9885, 1.243, 1.657", \
            "0.8883, 0.9137, 0.9764, 1.102, 1.356, 1.77", \
            "1.252, 1.278, 1.34, 1.465, 1.72, 2.134", \
            "1.676, 1.702, 1.765, 1.89, 2.145, 2.559" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05494, 0.07266, 0.1296, 0.2799, 0.6308, 1.226", \
            "0.05511, 0.07273, 0.1299, 0.2803, 0.631, 1.226", \
            "0.05509, 0.07269, 0.1297, 0.2805, 0.631, 1.226", \
            "0.0553, 0.07292, 0.1301, 0.2808, 0.6311, 1.225", \
            "0.05643, 0.07406, 0.131, 0.2813, 0.6313, 1.225" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.6476, 0.6774, 0.7453, 0.8664, 1.083, 1.418", \
            "0.6895, 0.7179, 0.786, 0.9075, 1.124, 1.458", \
            "0.793, 0.8212, 0.8892, 1.01, 1.227, 1.561", \
            "1.082, 1.111, 1.179, 1.3, 1.516, 1.85", \
            "1.331, 1.36, 1.428, 1.55, 1.766, 2.101" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0694, 0.0871, 0.1376, 0.2517, 0.5032, 0.9355", \
            "0.06946, 0.0872, 0.1378, 0.2523, 0.5034, 0.9355", \
            "0.0695, 0.08713, 0.1378, 0.2525, 0.5032, 0.9354", \
            "0.06975, 0.08742, 0.138, 0.2526, 0.5034, 0.9355", \
            "0.071, 0.08863, 0.1392, 0.253, 0.5041, 0.9358" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02276, 0.02273, 0.02286, 0.02301, 0.02327, 0.02318", \
            "0.02233, 0.02224, 0.02237, 0.02258, 0.02292, 0.023", \
            "0.02196, 0.02189, 0.022, 0.02223, 0.02248, 0.02256", \
            "0.02338, 0.02331, 0.02341, 0.02364, 0.02384, 0.02393", \
            "0.02755, 0.02747, 0.02755, 0.02777, 0.02796, 0.02805" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0271, 0.02686, 0.02689, 0.02714, 0.02737, 0.02741", \
            "0.02674, 0.02651, 0.02655, 0.02684, 0.02706, 0.02707", \
            "0.02637, 0.02614, 0.02618, 0.02646, 0.02661, 0.02666", \
            "0.02746, 0.02723, 0.02727, 0.02754, 0.02769, 0.02775", \
            "0.03142, 0.03117, 0.03119, 0.03143, 0.0316, 0.03166" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002967;
      rise_capacitance : 0.002967;
      rise_capacitance_range (0.002967, 0.002967);
      fall_capacitance : 0.002967;
      fall_capacitance_range (0.002967, 0.002967);
    }
  }
}
