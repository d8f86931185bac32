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
            "0.9925, 1.012, 1.064, 1.179, 1.429, 1.843", \
            "1.031, 1.051, 1.103, 1.219, 1.469, 1.882", \
            "1.112, 1.132, 1.183, 1.299, 1.549, 1.962", \
            "1.295, 1.315, 1.367, 1.483, 1.733, 2.146", \
            "1.454, 1.474, 1.526, 1.642, 1.892, 2.305" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03753, 0.05281, 0.1078, 0.2617, 0.6186, 1.217", \
            "0.03759, 0.0529, 0.108, 0.262, 0.6188, 1.217", \
            "0.03754, 0.05294, 0.108, 0.2621, 0.6187, 1.217", \
            "0.03766, 0.05281, 0.1081, 0.262, 0.6189, 1.217", \
            "0.03766, 0.05294, 0.108, 0.2619, 0.6189, 1.218" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.9791, 1, 1.052, 1.153, 1.356, 1.687", \
            "1.016, 1.037, 1.089, 1.191, 1.394, 1.723", \
            "1.086, 1.108, 1.16, 1.262, 1.464, 1.793", \
            "1.222, 1.243, 1.295, 1.397, 1.599, 1.929", \
            "1.312, 1.333, 1.385, 1.487, 1.689, 2.018" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04455, 0.05864, 0.1023, 0.2132, 0.4726, 0.9152", \
            "0.04462, 0.05872, 0.1026, 0.2137, 0.4728, 0.9152", \
            "0.04457, 0.05872, 0.1026, 0.2138, 0.4727, 0.9152", \
            "0.04462, 0.05875, 0.1025, 0.2136, 0.4728, 0.9153", \
            "0.04457, 0.05869, 0.1025, 0.2134, 0.4727, 0.9153" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04139, 0.04147, 0.04173, 0.042, 0.04221, 0.04209", \
            "0.04093, 0.041, 0.04125, 0.04163, 0.04171, 0.04174", \
            "0.04075, 0.04082, 0.04107, 0.04134, 0.04147, 0.0415", \
            "0.04162, 0.04169, 0.04194, 0.04221, 0.04236, 0.0424", \
            "0.0434, 0.04348, 0.04372, 0.04404, 0.04415, 0.04418" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04556, 0.0456, 0.04586, 0.04611, 0.04629, 0.04633", \
            "0.04514, 0.04518, 0.04545, 0.04574, 0.04582, 0.04596", \
            "0.04493, 0.04496, 0.04525, 0.04556, 0.04562, 0.04566", \
            "0.04573, 0.04577, 0.04605, 0.04633, 0.04648, 0.0465", \
            "0.04749, 0.04753, 0.04782, 0.04813, 0.04825, 0.04827" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002973;
      rise_capacitance : 0.002969;
      rise_capacitance_range (0.002969, 0.002969);
      fall_capacitance : 0.002976;
      fall_capacitance_range (0.002976, 0.002976);
    }
  }
}
