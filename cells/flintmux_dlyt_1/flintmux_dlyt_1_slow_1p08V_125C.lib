/* flintmux_dlyt_1: VBN, VBP held by flintmux_dlybias_1 at VCTRL = 0.70 x VDD (control point 'mid', the nominal one) */
/* flintmux_dlyt_1_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dlyt_1_slow_1p08V_125C) {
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
  operating_conditions (flintmux_dlyt_1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_dlyt_1_slow_1p08V_125C;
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
    cell_leakage_power : 742.5;
    leakage_power () {
      value : 808.6;
      when : "!A";
    }
    leakage_power () {
      value : 676.4;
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
            "1.371, 1.428, 1.555, 1.765, 2.158, 2.805", \
            "1.369, 1.426, 1.553, 1.763, 2.157, 2.803", \
            "1.405, 1.461, 1.589, 1.799, 2.192, 2.839", \
            "1.594, 1.651, 1.778, 1.988, 2.381, 3.028", \
            "1.793, 1.85, 1.977, 2.187, 2.58, 3.227" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1517, 0.1832, 0.266, 0.4664, 0.986, 1.903", \
            "0.152, 0.1832, 0.2662, 0.4669, 0.986, 1.903", \
            "0.1518, 0.1834, 0.2662, 0.4669, 0.9861, 1.903", \
            "0.152, 0.1834, 0.2665, 0.4669, 0.9861, 1.903", \
            "0.1518, 0.1832, 0.266, 0.4667, 0.9861, 1.903" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "1.288, 1.337, 1.447, 1.63, 1.97, 2.52", \
            "1.29, 1.339, 1.448, 1.632, 1.972, 2.522", \
            "1.325, 1.374, 1.484, 1.667, 2.007, 2.557", \
            "1.46, 1.508, 1.618, 1.802, 2.141, 2.692", \
            "1.577, 1.625, 1.735, 1.918, 2.258, 2.808" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1282, 0.1546, 0.2235, 0.3885, 0.7996, 1.526", \
            "0.1286, 0.1549, 0.2241, 0.3889, 0.7995, 1.527", \
            "0.1284, 0.1547, 0.2238, 0.389, 0.7996, 1.527", \
            "0.1285, 0.155, 0.2242, 0.3885, 0.7996, 1.527", \
            "0.1285, 0.1547, 0.2238, 0.3886, 0.7995, 1.527" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01099, 0.0108, 0.01072, 0.01081, 0.01095, 0.01103", \
            "0.01085, 0.01062, 0.01054, 0.01062, 0.01076, 0.01083", \
            "0.01071, 0.01047, 0.01039, 0.01048, 0.01062, 0.01069", \
            "0.01089, 0.01065, 0.01056, 0.01066, 0.01079, 0.01087", \
            "0.01139, 0.01115, 0.01106, 0.01116, 0.01129, 0.01137" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01417, 0.01407, 0.01406, 0.01415, 0.01424, 0.01425", \
            "0.01407, 0.01391, 0.01391, 0.01407, 0.01418, 0.01419", \
            "0.01396, 0.0138, 0.01379, 0.01395, 0.01407, 0.01409", \
            "0.01414, 0.01397, 0.01396, 0.01411, 0.01424, 0.01427", \
            "0.01462, 0.01445, 0.01444, 0.01459, 0.01472, 0.01477" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002888;
      rise_capacitance : 0.002893;
      rise_capacitance_range (0.002893, 0.002893);
      fall_capacitance : 0.002883;
      fall_capacitance_range (0.002883, 0.002883);
    }
    pin (VBN) {
      direction : "input";
    }
    pin (VBP) {
      direction : "input";
    }
  }
}
