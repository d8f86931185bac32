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
            "0.4452, 0.4876, 0.5915, 0.792, 1.191, 1.84", \
            "0.4697, 0.5127, 0.6175, 0.8191, 1.218, 1.867", \
            "0.5538, 0.5978, 0.7049, 0.9092, 1.31, 1.96", \
            "0.8014, 0.8516, 0.971, 1.189, 1.601, 2.256", \
            "0.9423, 1, 1.136, 1.371, 1.796, 2.461" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08743, 0.1182, 0.211, 0.444, 0.9853, 1.907", \
            "0.08904, 0.1199, 0.2131, 0.4455, 0.986, 1.907", \
            "0.09309, 0.1243, 0.2187, 0.4511, 0.9887, 1.908", \
            "0.1251, 0.156, 0.2497, 0.48, 1.011, 1.92", \
            "0.1774, 0.2066, 0.297, 0.5201, 1.044, 1.947" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.5713, 0.6193, 0.7334, 0.9344, 1.293, 1.851", \
            "0.5918, 0.64, 0.7548, 0.9573, 1.318, 1.875", \
            "0.6826, 0.7308, 0.8466, 1.052, 1.417, 1.976", \
            "1.056, 1.108, 1.232, 1.449, 1.831, 2.406", \
            "1.437, 1.494, 1.629, 1.861, 2.259, 2.851" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1092, 0.1399, 0.2242, 0.4118, 0.8283, 1.548", \
            "0.1107, 0.1416, 0.227, 0.4149, 0.8307, 1.549", \
            "0.1143, 0.1452, 0.2319, 0.4235, 0.8385, 1.554", \
            "0.1449, 0.1746, 0.2614, 0.4567, 0.8777, 1.586", \
            "0.1933, 0.2208, 0.3044, 0.4975, 0.9216, 1.636" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.00006901, 0.0002218, 0.0002936, 0.000214, 0.0005719, 0.0005686", \
            "-0.0004607, -0.0004399, -0.0002348, 0.0001489, 0.0003341, 0.0003383", \
            "-0.001073, -0.001072, -0.0009275, -0.000686, -0.0005111, -0.0004713", \
            "-0.001182, -0.001317, -0.00133, -0.001218, -0.00108, -0.0009881", \
            "-0.0001343, -0.0004837, -0.0006875, -0.0006849, -0.0005966, -0.0005092" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01498, 0.0149, 0.01483, 0.01572, 0.01547, 0.01542", \
            "0.01468, 0.0146, 0.01471, 0.01493, 0.01508, 0.01508", \
            "0.01426, 0.01417, 0.01425, 0.0145, 0.01464, 0.01466", \
            "0.01444, 0.01421, 0.01412, 0.01423, 0.01437, 0.01445", \
            "0.01558, 0.01515, 0.01483, 0.01481, 0.01492, 0.01501" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01104;
      rise_capacitance : 0.01105;
      rise_capacitance_range (0.01105, 0.01105);
      fall_capacitance : 0.01104;
      fall_capacitance_range (0.01104, 0.01104);
    }
  }
}
