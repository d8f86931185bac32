/* flintmux_dly8_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dly8_1_fast_1p32V_m40C) {
  comment : "flintmux fast_1p32V_m40C: post-layout, own ngspice characterization";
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (flintmux_dly8_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_dly8_1_fast_1p32V_m40C;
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
  cell (flintmux_dly8_1) {
    area : 32.6592;
    cell_footprint : "dly8";
    cell_leakage_power : 1464;
    leakage_power () {
      value : 1510;
      when : "!A";
    }
    leakage_power () {
      value : 1418;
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
            "0.6668, 0.6796, 0.7129, 0.7866, 0.9457, 1.211", \
            "0.7043, 0.7171, 0.7506, 0.825, 0.9865, 1.249", \
            "0.7943, 0.807, 0.8405, 0.9146, 1.075, 1.337", \
            "1.081, 1.093, 1.127, 1.201, 1.361, 1.623", \
            "1.394, 1.407, 1.44, 1.514, 1.674, 1.936" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02479, 0.0347, 0.06984, 0.1682, 0.3966, 0.7802", \
            "0.02482, 0.03481, 0.07008, 0.1684, 0.397, 0.7804", \
            "0.02484, 0.03479, 0.07009, 0.1683, 0.3968, 0.7804", \
            "0.02479, 0.0348, 0.06996, 0.1685, 0.397, 0.7804", \
            "0.02485, 0.03477, 0.07013, 0.1685, 0.3968, 0.7803" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.6555, 0.6698, 0.7052, 0.7737, 0.9097, 1.133", \
            "0.6898, 0.704, 0.7396, 0.8086, 0.9471, 1.167", \
            "0.762, 0.7762, 0.8118, 0.8805, 1.018, 1.238", \
            "0.9016, 0.9159, 0.9515, 1.02, 1.157, 1.377", \
            "0.8905, 0.9048, 0.9404, 1.009, 1.147, 1.366" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03048, 0.04033, 0.07063, 0.1467, 0.3238, 0.627", \
            "0.0305, 0.04039, 0.07081, 0.147, 0.3244, 0.6269", \
            "0.0305, 0.04037, 0.07083, 0.1472, 0.3242, 0.6269", \
            "0.03052, 0.04037, 0.07083, 0.1468, 0.3241, 0.6268", \
            "0.03051, 0.04037, 0.07071, 0.1468, 0.324, 0.6268" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05228, 0.05227, 0.0525, 0.05288, 0.05301, 0.05285", \
            "0.05176, 0.05175, 0.05199, 0.05234, 0.05285, 0.05289", \
            "0.05261, 0.0526, 0.05284, 0.05316, 0.05331, 0.05335", \
            "0.06267, 0.06265, 0.06288, 0.06324, 0.06361, 0.06363", \
            "0.07868, 0.07866, 0.07888, 0.07925, 0.07935, 0.07938" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05761, 0.05742, 0.05763, 0.05795, 0.05811, 0.05834", \
            "0.05711, 0.05693, 0.05716, 0.05749, 0.05805, 0.05811", \
            "0.05775, 0.05757, 0.05777, 0.05815, 0.05843, 0.05842", \
            "0.0675, 0.06732, 0.06752, 0.06788, 0.06816, 0.06813", \
            "0.08366, 0.08348, 0.0837, 0.08405, 0.08423, 0.08426" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003072;
      rise_capacitance : 0.003073;
      rise_capacitance_range (0.003073, 0.003073);
      fall_capacitance : 0.003072;
      fall_capacitance_range (0.003072, 0.003072);
    }
  }
}
