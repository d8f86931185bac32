/* flintmux_dlyt_1: VBN, VBP held by flintmux_dlybias_1 at VCTRL = 0.40 x VDD (control point 'min') */
/* flintmux_dlyt_1_typ_1p20V_25C_vctrl_min: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dlyt_1_typ_1p20V_25C_vctrl_min) {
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
  operating_conditions (flintmux_dlyt_1_typ_1p20V_25C_vctrl_min) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_dlyt_1_typ_1p20V_25C_vctrl_min;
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
    cell_leakage_power : 143.9;
    leakage_power () {
      value : 154.6;
      when : "!A";
    }
    leakage_power () {
      value : 133.3;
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
            "2.74, 2.787, 2.931, 3.175, 3.518, 3.943", \
            "2.709, 2.758, 2.902, 3.146, 3.489, 3.914", \
            "2.7, 2.75, 2.893, 3.137, 3.48, 3.905", \
            "2.807, 2.857, 3, 3.244, 3.587, 4.012", \
            "3.016, 3.066, 3.209, 3.453, 3.796, 4.221" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2892, 0.3113, 0.3974, 0.5607, 0.8309, 1.32", \
            "0.2898, 0.3115, 0.3974, 0.5607, 0.8311, 1.32", \
            "0.2897, 0.3117, 0.3975, 0.5608, 0.831, 1.32", \
            "0.29, 0.3117, 0.3976, 0.5609, 0.8312, 1.32", \
            "0.2901, 0.3118, 0.3976, 0.5609, 0.831, 1.32" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "2.772, 2.82, 2.958, 3.185, 3.497, 3.864", \
            "2.734, 2.784, 2.921, 3.148, 3.461, 3.827", \
            "2.716, 2.766, 2.904, 3.131, 3.443, 3.809", \
            "2.773, 2.823, 2.961, 3.188, 3.5, 3.866", \
            "2.906, 2.956, 3.093, 3.32, 3.632, 3.999" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2825, 0.3047, 0.3816, 0.5173, 0.725, 1.061", \
            "0.283, 0.3051, 0.3816, 0.5174, 0.7249, 1.061", \
            "0.2826, 0.3047, 0.3814, 0.5173, 0.7251, 1.06", \
            "0.2831, 0.3047, 0.3814, 0.5174, 0.7249, 1.061", \
            "0.2821, 0.3043, 0.3809, 0.5165, 0.7243, 1.06" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.021, 0.0192, 0.01623, 0.01476, 0.01423, 0.01408", \
            "0.02084, 0.01906, 0.01609, 0.01462, 0.01409, 0.01394", \
            "0.02064, 0.01885, 0.01588, 0.01442, 0.01388, 0.01374", \
            "0.02092, 0.01913, 0.01616, 0.01469, 0.01416, 0.01401", \
            "0.02207, 0.02029, 0.01732, 0.01585, 0.01531, 0.01517" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02519, 0.02359, 0.02071, 0.01913, 0.01862, 0.01854", \
            "0.02499, 0.02334, 0.02045, 0.01888, 0.01839, 0.01829", \
            "0.02486, 0.02322, 0.02033, 0.01876, 0.01827, 0.01816", \
            "0.02509, 0.02345, 0.02056, 0.01899, 0.0185, 0.01839", \
            "0.02604, 0.0244, 0.02151, 0.01995, 0.01947, 0.01935" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002968;
      rise_capacitance : 0.00298;
      rise_capacitance_range (0.00298, 0.00298);
      fall_capacitance : 0.002956;
      fall_capacitance_range (0.002956, 0.002956);
    }
    pin (VBN) {
      direction : "input";
    }
    pin (VBP) {
      direction : "input";
    }
  }
}
