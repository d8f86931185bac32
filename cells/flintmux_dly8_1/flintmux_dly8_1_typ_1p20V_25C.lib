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
  lu_table_template (flintmux_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  power_lut_template (flintmux_power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  cell (flintmux_dly8_1) {
    area : 32.6592;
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
      max_capacitance : 0.15;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.9878, 1.007, 1.059, 1.174, 1.422", \
            "1.02, 1.04, 1.092, 1.207, 1.457", \
            "1.105, 1.125, 1.176, 1.292, 1.543", \
            "1.299, 1.319, 1.371, 1.487, 1.737", \
            "1.468, 1.487, 1.539, 1.655, 1.905" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03753, 0.05276, 0.1078, 0.2617, 0.6186", \
            "0.03763, 0.05282, 0.1081, 0.262, 0.6187", \
            "0.03755, 0.05294, 0.1081, 0.2618, 0.6188", \
            "0.03758, 0.05287, 0.1081, 0.2619, 0.6186", \
            "0.03758, 0.05277, 0.1081, 0.262, 0.6187" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.9762, 0.9975, 1.049, 1.15, 1.351", \
            "1.008, 1.03, 1.082, 1.183, 1.385", \
            "1.083, 1.105, 1.157, 1.258, 1.461", \
            "1.223, 1.245, 1.297, 1.398, 1.601", \
            "1.315, 1.336, 1.388, 1.49, 1.692" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.04455, 0.05864, 0.1022, 0.2133, 0.4727", \
            "0.04462, 0.0587, 0.1026, 0.2138, 0.4729", \
            "0.04457, 0.05868, 0.1026, 0.2137, 0.4729", \
            "0.04461, 0.05866, 0.1025, 0.2135, 0.4728", \
            "0.04457, 0.05875, 0.1025, 0.2138, 0.4727" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.04052, 0.04136, 0.04159, 0.04303, 0.0383", \
            "0.04097, 0.04108, 0.04136, 0.04238, 0.03874", \
            "0.04078, 0.04086, 0.04146, 0.0419, 0.04244", \
            "0.04175, 0.04181, 0.04209, 0.04242, 0.04203", \
            "0.04367, 0.04374, 0.04399, 0.04428, 0.04446" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.04364, 0.04596, 0.04591, 0.04882, 0.03738", \
            "0.04518, 0.04525, 0.04474, 0.04552, 0.03085", \
            "0.04495, 0.04498, 0.04532, 0.04551, 0.04139", \
            "0.04584, 0.04588, 0.04612, 0.04627, 0.04678", \
            "0.04775, 0.04778, 0.04806, 0.04835, 0.04847" \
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
