/* flintmux_dly4_1_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dly4_1_slow_1p08V_125C) {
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
  operating_conditions (flintmux_dly4_1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_dly4_1_slow_1p08V_125C;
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
    cell_leakage_power : 1450;
    leakage_power () {
      value : 1516;
      when : "!A";
    }
    leakage_power () {
      value : 1384;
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
            "1.17, 1.213, 1.316, 1.517, 1.917, 2.566", \
            "1.216, 1.259, 1.362, 1.563, 1.962, 2.612", \
            "1.328, 1.371, 1.475, 1.675, 2.075, 2.724", \
            "1.623, 1.666, 1.77, 1.97, 2.37, 3.019", \
            "1.89, 1.933, 2.037, 2.238, 2.637, 3.287" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09383, 0.1227, 0.2125, 0.4441, 0.9829, 1.901", \
            "0.09411, 0.1227, 0.2132, 0.4441, 0.9828, 1.901", \
            "0.09416, 0.1228, 0.213, 0.4443, 0.9828, 1.901", \
            "0.09428, 0.1227, 0.2131, 0.4445, 0.9824, 1.901", \
            "0.09445, 0.123, 0.2131, 0.4446, 0.9826, 1.901" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "1.063, 1.109, 1.219, 1.415, 1.773, 2.329", \
            "1.105, 1.151, 1.261, 1.458, 1.814, 2.371", \
            "1.208, 1.255, 1.364, 1.56, 1.917, 2.474", \
            "1.452, 1.498, 1.608, 1.804, 2.161, 2.718", \
            "1.642, 1.689, 1.798, 1.995, 2.351, 2.908" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1127, 0.141, 0.2222, 0.4094, 0.8267, 1.546", \
            "0.1128, 0.1411, 0.2226, 0.4097, 0.8267, 1.546", \
            "0.1128, 0.1411, 0.2226, 0.4095, 0.8268, 1.546", \
            "0.1129, 0.1412, 0.2226, 0.4097, 0.8267, 1.546", \
            "0.1129, 0.1413, 0.2227, 0.4099, 0.8268, 1.546" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01775, 0.01777, 0.01786, 0.01803, 0.01823, 0.01829", \
            "0.01749, 0.01745, 0.01759, 0.01781, 0.01797, 0.01803", \
            "0.01721, 0.01719, 0.0173, 0.01748, 0.01764, 0.0177", \
            "0.01719, 0.01717, 0.01728, 0.01747, 0.01763, 0.01769", \
            "0.01764, 0.01762, 0.01772, 0.01791, 0.01806, 0.01813" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02113, 0.02104, 0.02107, 0.02131, 0.02147, 0.02154", \
            "0.0209, 0.0208, 0.02088, 0.0211, 0.02128, 0.02132", \
            "0.02062, 0.02053, 0.02061, 0.02083, 0.02098, 0.02102", \
            "0.02051, 0.02042, 0.02049, 0.02071, 0.02086, 0.02089", \
            "0.02087, 0.02077, 0.02085, 0.02107, 0.02122, 0.02125" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002871;
      rise_capacitance : 0.002871;
      rise_capacitance_range (0.002871, 0.002871);
      fall_capacitance : 0.002872;
      fall_capacitance_range (0.002872, 0.002872);
    }
  }
}
