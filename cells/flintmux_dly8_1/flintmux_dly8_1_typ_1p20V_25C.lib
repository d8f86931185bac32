/* flintmux_dly8_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dly8_1_typ_1p20V_25C) {
  comment : "flintmux typ_1p20V_25C: post-layout, own ngspice characterization";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (flintmux_dly8_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_dly8_1_typ_1p20V_25C;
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
    cell_leakage_power : 603.7;
    leakage_power () {
      value : 614.3;
      when : "!A";
    }
    leakage_power () {
      value : 593;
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
            "0.9878, 1.007, 1.059, 1.174, 1.422, 1.838", \
            "1.02, 1.04, 1.092, 1.207, 1.457, 1.87", \
            "1.105, 1.125, 1.176, 1.292, 1.543, 1.956", \
            "1.299, 1.319, 1.371, 1.487, 1.737, 2.15", \
            "1.468, 1.487, 1.539, 1.655, 1.905, 2.318" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03753, 0.05276, 0.1078, 0.2617, 0.6186, 1.217", \
            "0.03763, 0.05282, 0.1081, 0.262, 0.6187, 1.217", \
            "0.03755, 0.05294, 0.1081, 0.2618, 0.6188, 1.217", \
            "0.03758, 0.05287, 0.1081, 0.2619, 0.6186, 1.217", \
            "0.03758, 0.05277, 0.1081, 0.262, 0.6187, 1.217" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.9762, 0.9975, 1.049, 1.15, 1.351, 1.682", \
            "1.008, 1.03, 1.082, 1.183, 1.385, 1.714", \
            "1.083, 1.105, 1.157, 1.258, 1.461, 1.79", \
            "1.223, 1.245, 1.297, 1.398, 1.601, 1.93", \
            "1.315, 1.336, 1.388, 1.49, 1.692, 2.022" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04455, 0.05864, 0.1022, 0.2133, 0.4727, 0.9151", \
            "0.04462, 0.0587, 0.1026, 0.2138, 0.4729, 0.9152", \
            "0.04457, 0.05868, 0.1026, 0.2137, 0.4729, 0.9153", \
            "0.04461, 0.05866, 0.1025, 0.2135, 0.4728, 0.9153", \
            "0.04457, 0.05875, 0.1025, 0.2138, 0.4727, 0.9152" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04002, 0.0414, 0.04163, 0.04193, 0.04209, 0.04213", \
            "0.04097, 0.04104, 0.04129, 0.04149, 0.04169, 0.0417", \
            "0.04078, 0.04086, 0.04111, 0.04137, 0.04164, 0.04166", \
            "0.04174, 0.04181, 0.04206, 0.04237, 0.04257, 0.04258", \
            "0.04367, 0.04374, 0.04399, 0.0443, 0.04444, 0.04447" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04241, 0.04552, 0.04582, 0.04607, 0.0461, 0.04591", \
            "0.04516, 0.0452, 0.04548, 0.04569, 0.04593, 0.04584", \
            "0.04495, 0.04499, 0.04527, 0.04558, 0.0457, 0.04571", \
            "0.04584, 0.04587, 0.04615, 0.04645, 0.04654, 0.04658", \
            "0.04775, 0.04778, 0.04806, 0.04836, 0.04847, 0.04851" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00297;
      rise_capacitance : 0.00297;
      rise_capacitance_range (0.00297, 0.00297);
      fall_capacitance : 0.00297;
      fall_capacitance_range (0.00297, 0.00297);
    }
  }
}
