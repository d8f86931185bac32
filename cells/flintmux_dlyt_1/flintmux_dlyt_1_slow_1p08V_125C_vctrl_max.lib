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
            "0.9585, 1.004, 1.107, 1.298, 1.69, 2.337", \
            "1.022, 1.067, 1.17, 1.362, 1.753, 2.4", \
            "1.232, 1.277, 1.381, 1.572, 1.963, 2.61", \
            "1.433, 1.479, 1.582, 1.773, 2.164, 2.812" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1074, 0.1341, 0.2125, 0.4308, 0.9711, 1.895", \
            "0.1075, 0.1342, 0.2129, 0.4311, 0.971, 1.895", \
            "0.1076, 0.1342, 0.2128, 0.4311, 0.9711, 1.895", \
            "0.1076, 0.1341, 0.2128, 0.4312, 0.9711, 1.895", \
            "0.1077, 0.1344, 0.2126, 0.4314, 0.9711, 1.895" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.8722, 0.9126, 1.001, 1.168, 1.504, 2.054", \
            "0.8889, 0.927, 1.016, 1.184, 1.518, 2.068", \
            "0.9494, 0.9875, 1.077, 1.244, 1.579, 2.129", \
            "1.11, 1.148, 1.237, 1.405, 1.74, 2.29", \
            "1.235, 1.273, 1.362, 1.53, 1.864, 2.415" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08783, 0.1102, 0.1772, 0.3547, 0.7828, 1.517", \
            "0.08794, 0.1102, 0.1774, 0.3553, 0.7828, 1.517", \
            "0.08804, 0.1104, 0.1777, 0.3553, 0.7828, 1.517", \
            "0.08814, 0.1104, 0.1775, 0.355, 0.7828, 1.517", \
            "0.08826, 0.1105, 0.1775, 0.3551, 0.7827, 1.517" \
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
            "0.01057, 0.0105, 0.01057, 0.01076, 0.0109, 0.01095", \
            "0.0104, 0.01034, 0.0104, 0.01057, 0.01071, 0.01076", \
            "0.01057, 0.0105, 0.01056, 0.01073, 0.01087, 0.01092", \
            "0.01107, 0.011, 0.01106, 0.01122, 0.01136, 0.01141" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01405, 0.01399, 0.01415, 0.01437, 0.01451, 0.01453", \
            "0.01386, 0.01384, 0.01399, 0.01419, 0.0143, 0.01433", \
            "0.01371, 0.0137, 0.01384, 0.01404, 0.01415, 0.01419", \
            "0.01386, 0.01384, 0.01398, 0.01419, 0.0143, 0.01434", \
            "0.01433, 0.01431, 0.01446, 0.01466, 0.01477, 0.01482" \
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
