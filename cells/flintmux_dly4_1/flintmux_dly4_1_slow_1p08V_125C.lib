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
            "1.219, 1.262, 1.365, 1.566, 1.966, 2.615", \
            "1.351, 1.394, 1.497, 1.697, 2.097, 2.746", \
            "1.786, 1.828, 1.932, 2.132, 2.532, 3.181", \
            "2.281, 2.324, 2.428, 2.629, 3.028, 3.678" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09383, 0.1227, 0.2125, 0.4441, 0.9829, 1.901", \
            "0.09415, 0.1228, 0.2128, 0.4443, 0.9829, 1.901", \
            "0.09416, 0.1227, 0.2129, 0.4443, 0.9828, 1.901", \
            "0.09427, 0.123, 0.2133, 0.4445, 0.9825, 1.901", \
            "0.09504, 0.1237, 0.2139, 0.4448, 0.9827, 1.901" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "1.063, 1.109, 1.219, 1.415, 1.773, 2.329", \
            "1.106, 1.152, 1.262, 1.459, 1.815, 2.372", \
            "1.225, 1.271, 1.381, 1.577, 1.934, 2.49", \
            "1.589, 1.635, 1.745, 1.941, 2.298, 2.854", \
            "1.95, 1.996, 2.106, 2.302, 2.659, 3.216" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1127, 0.141, 0.2222, 0.4094, 0.8267, 1.546", \
            "0.1129, 0.1411, 0.2225, 0.4095, 0.8268, 1.546", \
            "0.1129, 0.1411, 0.2226, 0.4095, 0.8268, 1.546", \
            "0.113, 0.1413, 0.2227, 0.4097, 0.8269, 1.546", \
            "0.1137, 0.1419, 0.2233, 0.4102, 0.8269, 1.546" \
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
            "0.0175, 0.01746, 0.0176, 0.01781, 0.01798, 0.01804", \
            "0.01718, 0.01715, 0.01727, 0.01746, 0.01762, 0.01768", \
            "0.01719, 0.01717, 0.01727, 0.01747, 0.01762, 0.01768", \
            "0.01822, 0.01819, 0.01829, 0.01847, 0.01863, 0.01869" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02113, 0.02104, 0.02107, 0.02131, 0.02148, 0.02154", \
            "0.02091, 0.02081, 0.02091, 0.02112, 0.02125, 0.02129", \
            "0.0206, 0.02051, 0.02059, 0.02081, 0.02095, 0.02099", \
            "0.02045, 0.02036, 0.02044, 0.02065, 0.0208, 0.02083", \
            "0.02128, 0.02119, 0.02126, 0.02146, 0.0216, 0.02165" \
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
