/* flintmux_dly4_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dly4_1_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_dly4_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_dly4_1_fast_1p32V_m40C;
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
    cell_leakage_power : 987.1;
    leakage_power () {
      value : 1033;
      when : "!A";
    }
    leakage_power () {
      value : 941;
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
            "0.499, 0.5149, 0.555, 0.635, 0.7975, 1.062", \
            "0.5363, 0.5522, 0.5924, 0.6727, 0.8356, 1.099", \
            "0.6289, 0.6448, 0.6849, 0.7649, 0.9275, 1.191", \
            "0.9381, 0.9541, 0.9944, 1.075, 1.237, 1.5", \
            "1.297, 1.313, 1.354, 1.434, 1.597, 1.86" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03648, 0.0477, 0.08408, 0.1804, 0.405, 0.7858", \
            "0.03659, 0.04781, 0.08421, 0.1807, 0.4054, 0.786", \
            "0.03663, 0.04784, 0.08442, 0.1807, 0.4054, 0.7859", \
            "0.03716, 0.04831, 0.08483, 0.181, 0.4056, 0.7861", \
            "0.03899, 0.05007, 0.08612, 0.182, 0.4062, 0.7864" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.4266, 0.4541, 0.4999, 0.5826, 0.7296, 0.9543", \
            "0.4723, 0.4904, 0.5364, 0.6191, 0.7665, 0.9905", \
            "0.5541, 0.5722, 0.618, 0.7006, 0.8475, 1.072", \
            "0.7542, 0.7723, 0.8184, 0.9012, 1.048, 1.272", \
            "0.8456, 0.8638, 0.9102, 0.9935, 1.141, 1.365" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04795, 0.05976, 0.09508, 0.1741, 0.3466, 0.642", \
            "0.04801, 0.0598, 0.09525, 0.1742, 0.347, 0.6421", \
            "0.04799, 0.05983, 0.09524, 0.1747, 0.3471, 0.642", \
            "0.04856, 0.06033, 0.09579, 0.175, 0.3473, 0.642", \
            "0.04975, 0.06145, 0.09694, 0.1762, 0.3481, 0.6427" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02952, 0.02921, 0.02912, 0.02933, 0.02948, 0.02935", \
            "0.02896, 0.02858, 0.02853, 0.02876, 0.02909, 0.02918", \
            "0.02925, 0.0289, 0.02882, 0.02904, 0.0293, 0.02939", \
            "0.03781, 0.03745, 0.03735, 0.03754, 0.03777, 0.03786", \
            "0.05279, 0.05237, 0.0522, 0.05234, 0.05254, 0.05264" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03525, 0.03453, 0.03414, 0.03428, 0.03454, 0.03445", \
            "0.03477, 0.03407, 0.03366, 0.03389, 0.03406, 0.03411", \
            "0.03496, 0.03424, 0.03386, 0.03405, 0.03426, 0.03431", \
            "0.04287, 0.04214, 0.04174, 0.04191, 0.04212, 0.04214", \
            "0.05775, 0.05699, 0.05653, 0.05666, 0.05685, 0.05692" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003063;
      rise_capacitance : 0.003069;
      rise_capacitance_range (0.003069, 0.003069);
      fall_capacitance : 0.003058;
      fall_capacitance_range (0.003058, 0.003058);
    }
  }
}
