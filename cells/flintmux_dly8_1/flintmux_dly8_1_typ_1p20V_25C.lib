/* flintmux_dly8_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dly8_1_typ_1p20V_25C) {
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
  operating_conditions (flintmux_dly8_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_dly8_1_typ_1p20V_25C;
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
    cell_leakage_power : 621.9;
    leakage_power () {
      value : 679.7;
      when : "!A";
    }
    leakage_power () {
      value : 564;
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
            "1.033, 1.053, 1.104, 1.219, 1.468", \
            "1.057, 1.077, 1.128, 1.244, 1.494", \
            "1.124, 1.143, 1.195, 1.311, 1.561", \
            "1.228, 1.247, 1.299, 1.415, 1.665", \
            "1.265, 1.285, 1.337, 1.453, 1.703" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03754, 0.05277, 0.1078, 0.2617, 0.6186", \
            "0.03766, 0.05294, 0.1081, 0.2618, 0.6188", \
            "0.0376, 0.05293, 0.1081, 0.2618, 0.6187", \
            "0.03758, 0.05292, 0.1081, 0.2621, 0.6188", \
            "0.03759, 0.05289, 0.1081, 0.2621, 0.6188" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "1.098, 1.12, 1.171, 1.272, 1.473", \
            "1.123, 1.144, 1.196, 1.298, 1.499", \
            "1.218, 1.24, 1.292, 1.393, 1.596", \
            "1.5, 1.521, 1.573, 1.675, 1.877", \
            "1.768, 1.789, 1.841, 1.943, 2.145" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.04455, 0.05864, 0.1023, 0.2133, 0.4726", \
            "0.04459, 0.05874, 0.1026, 0.2135, 0.4728", \
            "0.0446, 0.05865, 0.1023, 0.2135, 0.4726", \
            "0.04459, 0.05873, 0.1025, 0.2135, 0.4729", \
            "0.04462, 0.05874, 0.1024, 0.2134, 0.4727" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0382, 0.04039, 0.04012, 0.04066, 0.04441", \
            "0.03935, 0.03948, 0.03965, 0.03986, 0.03994", \
            "0.03902, 0.0391, 0.03943, 0.04023, 0.04256", \
            "0.04032, 0.0404, 0.04069, 0.0403, 0.04313", \
            "0.04285, 0.04292, 0.04317, 0.04348, 0.04357" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03897, 0.04727, 0.04807, 0.04911, 0.05533", \
            "0.04734, 0.04738, 0.04756, 0.04696, 0.04577", \
            "0.04711, 0.04715, 0.04754, 0.04838, 0.04894", \
            "0.04835, 0.04839, 0.04852, 0.04868, 0.04702", \
            "0.05078, 0.05082, 0.05109, 0.05138, 0.05155" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005427;
      rise_capacitance : 0.005427;
      rise_capacitance_range (0.005427, 0.005427);
      fall_capacitance : 0.005428;
      fall_capacitance_range (0.005428, 0.005428);
    }
  }
}
