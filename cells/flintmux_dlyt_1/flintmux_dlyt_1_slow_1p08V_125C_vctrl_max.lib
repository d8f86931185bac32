/* flintmux_dlyt_1: VBN, VBP held by flintmux_dlybias_1 at VCTRL = 1.00 x VDD (control point 'max') */
/* flintmux_dlyt_1_slow_1p08V_125C_vctrl_max: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dlyt_1_slow_1p08V_125C_vctrl_max) {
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
  operating_conditions (flintmux_dlyt_1_slow_1p08V_125C_vctrl_max) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_dlyt_1_slow_1p08V_125C_vctrl_max;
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
    cell_leakage_power : 743.5;
    leakage_power () {
      value : 809.6;
      when : "!A";
    }
    leakage_power () {
      value : 677.4;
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
            "0.9467, 0.9917, 1.095, 1.285, 1.677, 2.324", \
            "0.9568, 1.002, 1.105, 1.297, 1.688, 2.335", \
            "1.017, 1.063, 1.166, 1.357, 1.748, 2.395", \
            "1.308, 1.354, 1.457, 1.648, 2.039, 2.686", \
            "1.659, 1.704, 1.808, 1.999, 2.39, 3.037" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1074, 0.1341, 0.2125, 0.4308, 0.9711, 1.895", \
            "0.1075, 0.1341, 0.2129, 0.4313, 0.9711, 1.895", \
            "0.1076, 0.1342, 0.213, 0.4311, 0.9711, 1.895", \
            "0.1076, 0.1343, 0.2129, 0.4313, 0.971, 1.895", \
            "0.1083, 0.1347, 0.2132, 0.4315, 0.9711, 1.895" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.8722, 0.9126, 1.001, 1.168, 1.504, 2.054", \
            "0.8858, 0.9239, 1.013, 1.181, 1.516, 2.066", \
            "0.9443, 0.9824, 1.071, 1.239, 1.574, 2.124", \
            "1.19, 1.228, 1.317, 1.484, 1.819, 2.369", \
            "1.456, 1.495, 1.584, 1.751, 2.086, 2.636" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08783, 0.1102, 0.1772, 0.3547, 0.7828, 1.517", \
            "0.08808, 0.1102, 0.1777, 0.3551, 0.7828, 1.517", \
            "0.08793, 0.1104, 0.1775, 0.3549, 0.7827, 1.517", \
            "0.08812, 0.1105, 0.1778, 0.355, 0.7828, 1.517", \
            "0.08894, 0.1111, 0.1781, 0.3552, 0.7827, 1.517" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01079, 0.01077, 0.01081, 0.01094, 0.01109, 0.01115", \
            "0.0106, 0.01053, 0.0106, 0.01079, 0.01093, 0.01098", \
            "0.01041, 0.01035, 0.01041, 0.01058, 0.01072, 0.01077", \
            "0.01062, 0.01055, 0.01061, 0.01078, 0.01091, 0.01097", \
            "0.0116, 0.01153, 0.01159, 0.01175, 0.01188, 0.01194" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01405, 0.01399, 0.01415, 0.01434, 0.01451, 0.01455", \
            "0.01389, 0.01387, 0.01401, 0.0142, 0.01431, 0.01435", \
            "0.01372, 0.01371, 0.01385, 0.01405, 0.01416, 0.0142", \
            "0.01389, 0.01387, 0.01401, 0.01421, 0.01432, 0.01436", \
            "0.01487, 0.01485, 0.01498, 0.01518, 0.01529, 0.01534" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002905;
      rise_capacitance : 0.002905;
      rise_capacitance_range (0.002905, 0.002905);
      fall_capacitance : 0.002905;
      fall_capacitance_range (0.002905, 0.002905);
    }
    pin (VBN) {
      direction : "input";
    }
    pin (VBP) {
      direction : "input";
    }
  }
}
