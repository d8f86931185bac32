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
            "2.739, 2.787, 2.931, 3.174, 3.517, 3.943", \
            "2.704, 2.754, 2.897, 3.141, 3.484, 3.909", \
            "2.707, 2.758, 2.901, 3.145, 3.488, 3.913", \
            "2.823, 2.873, 3.017, 3.26, 3.603, 4.029", \
            "2.969, 3.019, 3.162, 3.406, 3.749, 4.174" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2892, 0.3113, 0.3974, 0.5607, 0.8309, 1.32", \
            "0.2896, 0.3116, 0.3974, 0.5607, 0.8309, 1.32", \
            "0.2897, 0.3116, 0.3973, 0.5606, 0.8311, 1.32", \
            "0.2897, 0.3118, 0.3975, 0.5609, 0.831, 1.32", \
            "0.2897, 0.3116, 0.3974, 0.5607, 0.8311, 1.32" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "2.772, 2.82, 2.958, 3.185, 3.497, 3.863", \
            "2.729, 2.779, 2.916, 3.143, 3.455, 3.822", \
            "2.725, 2.775, 2.913, 3.14, 3.452, 3.818", \
            "2.794, 2.844, 2.981, 3.208, 3.52, 3.887", \
            "2.873, 2.923, 3.06, 3.287, 3.599, 3.966" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2825, 0.3047, 0.3816, 0.5173, 0.725, 1.061", \
            "0.2829, 0.3046, 0.3813, 0.5173, 0.7249, 1.06", \
            "0.2826, 0.305, 0.3816, 0.5173, 0.7249, 1.061", \
            "0.283, 0.3051, 0.3817, 0.5174, 0.7249, 1.061", \
            "0.2829, 0.3048, 0.3813, 0.5171, 0.7248, 1.06" \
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
            "0.02079, 0.01901, 0.01604, 0.01458, 0.01404, 0.01389", \
            "0.02062, 0.01884, 0.01587, 0.01441, 0.01387, 0.01372", \
            "0.021, 0.01921, 0.01624, 0.01478, 0.01424, 0.01409", \
            "0.02181, 0.02002, 0.01705, 0.01558, 0.01505, 0.0149" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02519, 0.02356, 0.02071, 0.01913, 0.01862, 0.01854", \
            "0.02497, 0.02333, 0.02044, 0.01886, 0.01838, 0.01827", \
            "0.02486, 0.02322, 0.02033, 0.01876, 0.01827, 0.01816", \
            "0.02524, 0.0236, 0.02071, 0.01914, 0.01865, 0.01854", \
            "0.02603, 0.02439, 0.0215, 0.01993, 0.01945, 0.01934" \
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
