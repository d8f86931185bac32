/* flintmux_dly2_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dly2_1_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_dly2_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_dly2_1_fast_1p32V_m40C;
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
  cell (flintmux_dly2_1) {
    area : 10.8864;
    cell_footprint : "dly2";
    cell_leakage_power : 230.9;
    leakage_power () {
      value : 384.1;
      when : "!A";
    }
    leakage_power () {
      value : 77.72;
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
            "0.1654, 0.1811, 0.2211, 0.3006, 0.4609, 0.7234", \
            "0.18, 0.1956, 0.2356, 0.3151, 0.4755, 0.7378", \
            "0.2364, 0.2532, 0.2956, 0.3759, 0.5366, 0.7993", \
            "0.2896, 0.3095, 0.3599, 0.4504, 0.6187, 0.8867", \
            "0.267, 0.2892, 0.3476, 0.4469, 0.621, 0.8922" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03102, 0.0433, 0.08127, 0.1782, 0.4037, 0.7865", \
            "0.0311, 0.04329, 0.08147, 0.1786, 0.4041, 0.7865", \
            "0.03693, 0.04938, 0.08647, 0.1805, 0.4042, 0.7865", \
            "0.06812, 0.07894, 0.1145, 0.2049, 0.4225, 0.8006", \
            "0.0991, 0.1093, 0.1447, 0.2294, 0.44, 0.8135" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2524, 0.2732, 0.322, 0.4083, 0.5574, 0.7823", \
            "0.267, 0.2863, 0.3351, 0.4213, 0.5705, 0.7956", \
            "0.3512, 0.3705, 0.4191, 0.5051, 0.6543, 0.8796", \
            "0.6136, 0.6343, 0.6891, 0.7874, 0.9527, 1.191", \
            "0.882, 0.9036, 0.9617, 1.065, 1.236, 1.478" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04788, 0.0608, 0.09805, 0.178, 0.35, 0.6444", \
            "0.0479, 0.06086, 0.09825, 0.1786, 0.3502, 0.6443", \
            "0.0479, 0.06089, 0.09829, 0.1789, 0.3506, 0.6444", \
            "0.07906, 0.08992, 0.1273, 0.2106, 0.385, 0.6678", \
            "0.1069, 0.116, 0.1501, 0.231, 0.401, 0.6914" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.001527, -0.001043, -0.0008373, -0.0002659, 0.00005825, 0.0001087", \
            "-0.00192, -0.00206, -0.001846, -0.0014, -0.001266, -0.001272", \
            "-0.002188, -0.00253, -0.002593, -0.002437, -0.002176, -0.002083", \
            "0.002396, 0.001173, 0.00008165, -0.0002896, -0.0003218, -0.0002603", \
            "0.009328, 0.007537, 0.005312, 0.004318, 0.003931, 0.003836" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01462, 0.02472, 0.02427, 0.02445, 0.025, 0.02465", \
            "0.02395, 0.02357, 0.02349, 0.02388, 0.02389, 0.02386", \
            "0.02411, 0.02353, 0.0232, 0.02333, 0.02346, 0.02345", \
            "0.02967, 0.02823, 0.02653, 0.02598, 0.02591, 0.02593", \
            "0.03638, 0.03451, 0.03177, 0.03057, 0.0302, 0.03012" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01271;
      rise_capacitance : 0.01271;
      rise_capacitance_range (0.01271, 0.01271);
      fall_capacitance : 0.01271;
      fall_capacitance_range (0.01271, 0.01271);
    }
  }
}
