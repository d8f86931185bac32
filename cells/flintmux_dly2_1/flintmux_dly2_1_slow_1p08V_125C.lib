/* flintmux_dly2_1_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dly2_1_slow_1p08V_125C) {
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
  operating_conditions (flintmux_dly2_1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_dly2_1_slow_1p08V_125C;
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
    cell_leakage_power : 807.8;
    leakage_power () {
      value : 1344;
      when : "!A";
    }
    leakage_power () {
      value : 271.8;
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
            "0.4393, 0.4819, 0.5859, 0.7865, 1.185, 1.834", \
            "0.4508, 0.4936, 0.5976, 0.7981, 1.196, 1.846", \
            "0.5104, 0.5532, 0.6572, 0.8574, 1.256, 1.905", \
            "0.7571, 0.8068, 0.9244, 1.139, 1.54, 2.189", \
            "0.9019, 0.9587, 1.091, 1.32, 1.739, 2.402" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08728, 0.118, 0.2108, 0.4439, 0.9849, 1.907", \
            "0.08751, 0.1183, 0.2113, 0.4443, 0.9849, 1.907", \
            "0.08755, 0.1181, 0.2115, 0.444, 0.9854, 1.907", \
            "0.1195, 0.1501, 0.2428, 0.4658, 0.9908, 1.908", \
            "0.1664, 0.1955, 0.284, 0.505, 1.032, 1.933" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.5659, 0.6141, 0.7283, 0.929, 1.288, 1.845", \
            "0.5786, 0.6267, 0.7409, 0.9417, 1.3, 1.858", \
            "0.6488, 0.6969, 0.8111, 1.012, 1.37, 1.928", \
            "1.029, 1.082, 1.2, 1.402, 1.761, 2.319", \
            "1.386, 1.442, 1.577, 1.808, 2.201, 2.765" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.109, 0.1397, 0.2238, 0.4116, 0.8282, 1.548", \
            "0.1091, 0.1398, 0.2242, 0.4119, 0.8282, 1.548", \
            "0.1091, 0.1397, 0.2242, 0.4119, 0.8283, 1.548", \
            "0.1335, 0.1606, 0.2359, 0.4169, 0.8299, 1.549", \
            "0.1761, 0.205, 0.2913, 0.4832, 0.8821, 1.571" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.0001472, -0.000002989, 0.00009401, 0.0003684, 0.0006973, 0.0007118", \
            "-0.0005241, -0.0004935, -0.0003129, 0.00001649, 0.0002078, 0.000203", \
            "-0.001135, -0.001109, -0.0009272, -0.0006949, -0.0005376, -0.0005154", \
            "-0.001246, -0.00136, -0.001353, -0.001231, -0.001091, -0.001006", \
            "-0.0003612, -0.0006713, -0.0008364, -0.0008143, -0.0007201, -0.0006351" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01415, 0.01488, 0.01506, 0.01536, 0.01521, 0.01505", \
            "0.01412, 0.01434, 0.01465, 0.01497, 0.01509, 0.01504", \
            "0.01388, 0.01398, 0.01421, 0.0145, 0.0146, 0.01458", \
            "0.01428, 0.01413, 0.0141, 0.01422, 0.01436, 0.0144", \
            "0.01532, 0.01495, 0.0147, 0.0147, 0.0148, 0.01488" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01106;
      rise_capacitance : 0.01106;
      rise_capacitance_range (0.01106, 0.01106);
      fall_capacitance : 0.01106;
      fall_capacitance_range (0.01106, 0.01106);
    }
  }
}
