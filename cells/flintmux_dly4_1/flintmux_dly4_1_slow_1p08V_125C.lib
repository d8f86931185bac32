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
            "1.165, 1.207, 1.31, 1.509, 1.91, 2.56", \
            "1.199, 1.242, 1.345, 1.545, 1.944, 2.594", \
            "1.301, 1.343, 1.447, 1.647, 2.047, 2.696", \
            "1.611, 1.654, 1.757, 1.958, 2.357, 3.007", \
            "1.892, 1.935, 2.039, 2.239, 2.639, 3.288" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09383, 0.1226, 0.2125, 0.4438, 0.9825, 1.901", \
            "0.09415, 0.1226, 0.2127, 0.4444, 0.9824, 1.901", \
            "0.09409, 0.1229, 0.2131, 0.4443, 0.9828, 1.901", \
            "0.09418, 0.1228, 0.2132, 0.4443, 0.9829, 1.901", \
            "0.09416, 0.1228, 0.213, 0.4444, 0.9829, 1.901" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "1.06, 1.105, 1.215, 1.41, 1.768, 2.324", \
            "1.093, 1.14, 1.25, 1.445, 1.802, 2.359", \
            "1.192, 1.238, 1.348, 1.544, 1.9, 2.457", \
            "1.447, 1.493, 1.603, 1.799, 2.156, 2.713", \
            "1.643, 1.69, 1.799, 1.996, 2.352, 2.909" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1127, 0.141, 0.2222, 0.4093, 0.8267, 1.546", \
            "0.1128, 0.1411, 0.2226, 0.4095, 0.8268, 1.546", \
            "0.1129, 0.1411, 0.2225, 0.4095, 0.8268, 1.546", \
            "0.1128, 0.1412, 0.2226, 0.4097, 0.8268, 1.547", \
            "0.113, 0.1413, 0.2227, 0.4096, 0.8269, 1.547" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01761, 0.01768, 0.01777, 0.01797, 0.01815, 0.01822", \
            "0.01718, 0.01731, 0.01755, 0.01775, 0.01791, 0.01798", \
            "0.01704, 0.01713, 0.01731, 0.0175, 0.01766, 0.01772", \
            "0.0172, 0.0172, 0.01731, 0.01751, 0.01767, 0.01773", \
            "0.01771, 0.01769, 0.01779, 0.01798, 0.01814, 0.0182" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02092, 0.02097, 0.02097, 0.02119, 0.02128, 0.02128", \
            "0.02035, 0.02052, 0.02082, 0.0211, 0.02122, 0.02121", \
            "0.0203, 0.02037, 0.0206, 0.02083, 0.02097, 0.02095", \
            "0.0205, 0.02042, 0.02051, 0.02074, 0.02088, 0.02089", \
            "0.02093, 0.02084, 0.02092, 0.02113, 0.02127, 0.0213" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002874;
      rise_capacitance : 0.002874;
      rise_capacitance_range (0.002874, 0.002874);
      fall_capacitance : 0.002874;
      fall_capacitance_range (0.002874, 0.002874);
    }
  }
}
