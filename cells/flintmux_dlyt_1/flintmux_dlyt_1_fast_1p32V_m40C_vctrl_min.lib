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
            "1.31, 1.335, 1.411, 1.542, 1.736, 1.998", \
            "1.297, 1.323, 1.399, 1.531, 1.724, 1.986", \
            "1.318, 1.344, 1.42, 1.552, 1.745, 2.007", \
            "1.428, 1.454, 1.53, 1.662, 1.855, 2.117", \
            "1.568, 1.595, 1.671, 1.803, 1.996, 2.258" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1441, 0.1571, 0.2063, 0.3024, 0.4781, 0.8162", \
            "0.1445, 0.1574, 0.2066, 0.3032, 0.4781, 0.8162", \
            "0.1445, 0.1571, 0.2065, 0.3033, 0.4782, 0.8162", \
            "0.1445, 0.1573, 0.2065, 0.3029, 0.4785, 0.8161", \
            "0.1443, 0.1573, 0.2065, 0.3031, 0.4783, 0.8161" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "1.34, 1.364, 1.438, 1.563, 1.745, 1.974", \
            "1.323, 1.349, 1.423, 1.548, 1.729, 1.958", \
            "1.338, 1.364, 1.438, 1.564, 1.744, 1.973", \
            "1.408, 1.435, 1.508, 1.634, 1.815, 2.043", \
            "1.508, 1.535, 1.608, 1.734, 1.915, 2.143" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1438, 0.1568, 0.2008, 0.284, 0.4246, 0.6765", \
            "0.1442, 0.1569, 0.2011, 0.2846, 0.4243, 0.6766", \
            "0.1441, 0.157, 0.201, 0.2847, 0.4245, 0.6765", \
            "0.1438, 0.1568, 0.201, 0.284, 0.4245, 0.6766", \
            "0.1437, 0.1569, 0.201, 0.2843, 0.4245, 0.6764" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02722, 0.025, 0.02107, 0.01885, 0.01801, 0.01774", \
            "0.02693, 0.02471, 0.02078, 0.01861, 0.01777, 0.01748", \
            "0.02701, 0.0248, 0.02087, 0.01869, 0.01784, 0.01755", \
            "0.0288, 0.02657, 0.02264, 0.02046, 0.01961, 0.01933", \
            "0.03184, 0.02962, 0.02569, 0.02351, 0.02265, 0.02236" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03267, 0.03053, 0.0265, 0.0241, 0.02338, 0.02317", \
            "0.0324, 0.0303, 0.02626, 0.02385, 0.0231, 0.02288", \
            "0.03254, 0.03044, 0.02641, 0.02401, 0.02326, 0.02304", \
            "0.0343, 0.03221, 0.02818, 0.02578, 0.02504, 0.02482", \
            "0.03729, 0.0352, 0.03117, 0.02879, 0.02804, 0.02782" \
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
      fall_capacitance : 0.003067;
      fall_capacitance_range (0.003067, 0.003067);
    }
    pin (VBN) {
      direction : "input";
    }
    pin (VBP) {
      direction : "input";
    }
  }
}
