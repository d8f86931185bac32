/* flintmux_dly8_1_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dly8_1_slow_1p08V_125C) {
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
  operating_conditions (flintmux_dly8_1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_dly8_1_slow_1p08V_125C;
  lu_table_template (flintmux_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  power_lut_template (flintmux_power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  cell (flintmux_dly8_1) {
    area : 32.6592;
    cell_leakage_power : 2999;
    leakage_power () {
      value : 3390;
      when : "!A";
    }
    leakage_power () {
      value : 2609;
      when : "A";
    }
    pin (X) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      max_capacitance : 0.15;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "1.683, 1.715, 1.798, 1.98, 2.371", \
            "1.707, 1.739, 1.823, 2.004, 2.394", \
            "1.787, 1.82, 1.903, 2.086, 2.476", \
            "1.985, 2.017, 2.101, 2.283, 2.673", \
            "2.102, 2.135, 2.218, 2.401, 2.791" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.06279, 0.08708, 0.1725, 0.409, 0.9598", \
            "0.06305, 0.08718, 0.1729, 0.4095, 0.9598", \
            "0.06303, 0.08734, 0.173, 0.4096, 0.9597", \
            "0.06303, 0.08719, 0.1729, 0.4094, 0.9598", \
            "0.06305, 0.08724, 0.1729, 0.4096, 0.9597" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "1.767, 1.8, 1.884, 2.048, 2.384", \
            "1.79, 1.824, 1.908, 2.073, 2.408", \
            "1.884, 1.918, 2.002, 2.167, 2.502", \
            "2.224, 2.258, 2.342, 2.508, 2.843", \
            "2.536, 2.57, 2.654, 2.819, 3.154" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.07138, 0.09381, 0.1649, 0.3489, 0.781", \
            "0.07149, 0.09388, 0.1652, 0.3491, 0.7809", \
            "0.07148, 0.09396, 0.1649, 0.3493, 0.781", \
            "0.07151, 0.09391, 0.1653, 0.3493, 0.781", \
            "0.07151, 0.09391, 0.1653, 0.3492, 0.7809" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03145, 0.03115, 0.03154, 0.03277, 0.03069", \
            "0.03107, 0.03113, 0.03135, 0.03214, 0.0325", \
            "0.03072, 0.03079, 0.03095, 0.03102, 0.03105", \
            "0.03103, 0.03109, 0.03131, 0.03145, 0.03136", \
            "0.03209, 0.03214, 0.03236, 0.0326, 0.0327" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03755, 0.01864, 0.03792, 0.03843, 0.03734", \
            "0.03732, 0.03733, 0.03765, 0.03866, 0.03912", \
            "0.03705, 0.03712, 0.03732, 0.03739, 0.03734", \
            "0.0373, 0.03737, 0.03759, 0.03789, 0.03802", \
            "0.03831, 0.03832, 0.0386, 0.03896, 0.03903" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005168;
      rise_capacitance : 0.005168;
      rise_capacitance_range (0.005168, 0.005168);
      fall_capacitance : 0.005168;
      fall_capacitance_range (0.005168, 0.005168);
    }
  }
}
