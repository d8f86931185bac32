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
            "0.1692, 0.1848, 0.2249, 0.3044, 0.4645, 0.7271", \
            "0.1945, 0.2102, 0.2507, 0.3311, 0.4918, 0.7543", \
            "0.2576, 0.2742, 0.3166, 0.3996, 0.563, 0.8265", \
            "0.2831, 0.3033, 0.3552, 0.4476, 0.6191, 0.8894", \
            "0.2388, 0.2615, 0.3229, 0.4271, 0.6077, 0.8853" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03121, 0.04347, 0.08152, 0.1784, 0.4039, 0.7865", \
            "0.03224, 0.04459, 0.08295, 0.1801, 0.4045, 0.7868", \
            "0.03889, 0.05095, 0.08919, 0.1859, 0.4091, 0.7886", \
            "0.07446, 0.08515, 0.1206, 0.2114, 0.4302, 0.8063", \
            "0.1091, 0.1198, 0.1567, 0.2425, 0.4552, 0.828" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2561, 0.2763, 0.325, 0.4114, 0.5601, 0.7854", \
            "0.2775, 0.2966, 0.3455, 0.4327, 0.5835, 0.8097", \
            "0.3651, 0.3844, 0.434, 0.5232, 0.6787, 0.9088", \
            "0.6366, 0.657, 0.7114, 0.8088, 0.975, 1.218", \
            "0.9365, 0.9587, 1.019, 1.127, 1.307, 1.565" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04821, 0.06111, 0.09845, 0.1786, 0.3505, 0.6445", \
            "0.04958, 0.06236, 0.1001, 0.1815, 0.3538, 0.6465", \
            "0.05561, 0.0679, 0.1057, 0.1886, 0.363, 0.6544", \
            "0.0865, 0.09662, 0.1321, 0.2149, 0.3924, 0.6885", \
            "0.1201, 0.1295, 0.1639, 0.2468, 0.4282, 0.7274" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.0008645, -0.0009778, -0.0007237, 0.0000437, -0.0001942, -0.0002432", \
            "-0.001813, -0.001987, -0.001835, -0.001355, -0.001035, -0.001038", \
            "-0.002004, -0.002414, -0.002554, -0.002382, -0.00211, -0.00201", \
            "0.003627, 0.002302, 0.001004, 0.0005286, 0.0004476, 0.0004976", \
            "0.01219, 0.01035, 0.00781, 0.006585, 0.00608, 0.005952" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02548, 0.02478, 0.0244, 0.02435, 0.02489, 0.02463", \
            "0.02473, 0.024, 0.02356, 0.02375, 0.02386, 0.02385", \
            "0.02497, 0.02407, 0.02335, 0.02336, 0.02351, 0.02358", \
            "0.03062, 0.02908, 0.02714, 0.02648, 0.02641, 0.02648", \
            "0.03947, 0.03756, 0.03443, 0.03288, 0.03245, 0.03239" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0127;
      rise_capacitance : 0.01269;
      rise_capacitance_range (0.01269, 0.01269);
      fall_capacitance : 0.0127;
      fall_capacitance_range (0.0127, 0.0127);
    }
  }
}
