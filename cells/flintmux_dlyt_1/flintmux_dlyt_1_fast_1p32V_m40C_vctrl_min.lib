/* flintmux_dlyt_1: VBN, VBP held by flintmux_dlybias_1 at VCTRL = 0.40 x VDD (control point 'min') */
/* flintmux_dlyt_1_fast_1p32V_m40C_vctrl_min: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dlyt_1_fast_1p32V_m40C_vctrl_min) {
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
  operating_conditions (flintmux_dlyt_1_fast_1p32V_m40C_vctrl_min) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_dlyt_1_fast_1p32V_m40C_vctrl_min;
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
  cell (flintmux_dlyt_1) {
    area : 21.7728;
    cell_footprint : "dlyt";
    cell_leakage_power : 238.6;
    leakage_power () {
      value : 284.7;
      when : "!A";
    }
    leakage_power () {
      value : 192.5;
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
            "1.307, 1.334, 1.41, 1.543, 1.735, 1.996", \
            "1.291, 1.317, 1.393, 1.525, 1.718, 1.98", \
            "1.312, 1.339, 1.414, 1.547, 1.74, 2.001", \
            "1.434, 1.46, 1.536, 1.668, 1.861, 2.123", \
            "1.582, 1.608, 1.684, 1.816, 2.009, 2.271" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1441, 0.1573, 0.2064, 0.3024, 0.478, 0.8161", \
            "0.1445, 0.1571, 0.2067, 0.3032, 0.4784, 0.8161", \
            "0.1445, 0.1571, 0.2065, 0.3032, 0.4785, 0.8162", \
            "0.1445, 0.1575, 0.2067, 0.3034, 0.4785, 0.8163", \
            "0.1441, 0.1574, 0.2064, 0.3029, 0.478, 0.8161" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "1.336, 1.363, 1.437, 1.562, 1.742, 1.971", \
            "1.318, 1.345, 1.418, 1.544, 1.725, 1.953", \
            "1.334, 1.36, 1.434, 1.559, 1.74, 1.969", \
            "1.411, 1.437, 1.511, 1.637, 1.818, 2.046", \
            "1.513, 1.54, 1.613, 1.739, 1.919, 2.148" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1438, 0.1569, 0.2006, 0.284, 0.4244, 0.6765", \
            "0.1442, 0.1569, 0.201, 0.2847, 0.4244, 0.6766", \
            "0.1441, 0.157, 0.201, 0.2846, 0.4245, 0.6765", \
            "0.1442, 0.1572, 0.201, 0.2848, 0.4247, 0.6766", \
            "0.1438, 0.1564, 0.2007, 0.2843, 0.424, 0.6762" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02715, 0.02498, 0.02106, 0.01889, 0.01803, 0.01775", \
            "0.0269, 0.02469, 0.02076, 0.01858, 0.01774, 0.01745", \
            "0.02702, 0.0248, 0.02087, 0.0187, 0.01785, 0.01756", \
            "0.02903, 0.02681, 0.02288, 0.02069, 0.01984, 0.01955", \
            "0.03228, 0.03006, 0.02614, 0.02396, 0.02311, 0.02282" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03246, 0.03049, 0.02651, 0.0241, 0.02323, 0.02291", \
            "0.0323, 0.03025, 0.02625, 0.02386, 0.02313, 0.02285", \
            "0.03253, 0.03044, 0.02642, 0.02402, 0.02328, 0.023", \
            "0.03455, 0.03245, 0.02841, 0.026, 0.02525, 0.02502", \
            "0.03774, 0.03564, 0.03162, 0.02923, 0.02848, 0.02826" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003075;
      rise_capacitance : 0.003082;
      rise_capacitance_range (0.003082, 0.003082);
      fall_capacitance : 0.003069;
      fall_capacitance_range (0.003069, 0.003069);
    }
    pin (VBN) {
      direction : "input";
    }
    pin (VBP) {
      direction : "input";
    }
  }
}
