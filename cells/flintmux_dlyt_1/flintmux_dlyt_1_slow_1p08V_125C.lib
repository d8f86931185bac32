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
            "1.377, 1.433, 1.56, 1.768, 2.163, 2.809", \
            "1.376, 1.432, 1.56, 1.769, 2.163, 2.809", \
            "1.409, 1.465, 1.593, 1.803, 2.196, 2.843", \
            "1.638, 1.695, 1.822, 2.032, 2.425, 3.072", \
            "1.965, 2.022, 2.149, 2.359, 2.752, 3.399" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1517, 0.1832, 0.2659, 0.4665, 0.9861, 1.903", \
            "0.152, 0.1834, 0.266, 0.4666, 0.986, 1.903", \
            "0.152, 0.1834, 0.266, 0.4667, 0.9861, 1.903", \
            "0.1518, 0.1832, 0.2664, 0.4668, 0.986, 1.903", \
            "0.152, 0.1831, 0.2664, 0.4668, 0.986, 1.903" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "1.294, 1.342, 1.451, 1.634, 1.975, 2.525", \
            "1.292, 1.341, 1.45, 1.634, 1.974, 2.524", \
            "1.322, 1.37, 1.48, 1.664, 2.004, 2.554", \
            "1.508, 1.556, 1.666, 1.849, 2.189, 2.739", \
            "1.756, 1.804, 1.914, 2.097, 2.437, 2.987" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1282, 0.1547, 0.2236, 0.3884, 0.7996, 1.527", \
            "0.1286, 0.1547, 0.2236, 0.3887, 0.7996, 1.527", \
            "0.1286, 0.1549, 0.2236, 0.389, 0.7996, 1.527", \
            "0.1285, 0.1548, 0.2235, 0.3886, 0.7996, 1.527", \
            "0.1289, 0.155, 0.2242, 0.3891, 0.7996, 1.527" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01108, 0.01086, 0.01077, 0.01085, 0.01099, 0.01106", \
            "0.01091, 0.01067, 0.0106, 0.0107, 0.01083, 0.01091", \
            "0.01074, 0.01049, 0.01041, 0.01051, 0.01064, 0.01072", \
            "0.0109, 0.01065, 0.01057, 0.01066, 0.0108, 0.01087", \
            "0.01175, 0.01151, 0.01142, 0.01151, 0.01165, 0.01172" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01428, 0.01405, 0.01406, 0.01424, 0.01437, 0.01442", \
            "0.01413, 0.01396, 0.01394, 0.01409, 0.01422, 0.01428", \
            "0.01399, 0.01382, 0.01381, 0.01397, 0.0141, 0.01416", \
            "0.01412, 0.01395, 0.01394, 0.01409, 0.01422, 0.01428", \
            "0.01497, 0.0148, 0.01479, 0.01494, 0.01507, 0.01513" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002887;
      rise_capacitance : 0.002892;
      rise_capacitance_range (0.002892, 0.002892);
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
