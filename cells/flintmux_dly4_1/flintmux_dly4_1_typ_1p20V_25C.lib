/* flintmux_dly4_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dly4_1_typ_1p20V_25C) {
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
  operating_conditions (flintmux_dly4_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_dly4_1_typ_1p20V_25C;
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
    cell_leakage_power : 391.2;
    leakage_power () {
      value : 401.9;
      when : "!A";
    }
    leakage_power () {
      value : 380.5;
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
            "0.7268, 0.7521, 0.8145, 0.9388, 1.193, 1.608", \
            "0.7591, 0.7845, 0.8471, 0.9717, 1.225, 1.64", \
            "0.8475, 0.8729, 0.9356, 1.061, 1.315, 1.729", \
            "1.071, 1.096, 1.159, 1.284, 1.539, 1.953", \
            "1.267, 1.292, 1.355, 1.48, 1.735, 2.149" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05494, 0.07261, 0.1295, 0.2799, 0.6306, 1.225", \
            "0.05508, 0.07277, 0.1298, 0.2802, 0.6309, 1.225", \
            "0.05511, 0.07281, 0.13, 0.2805, 0.6308, 1.225", \
            "0.0552, 0.07284, 0.1299, 0.2806, 0.631, 1.226", \
            "0.05536, 0.07304, 0.13, 0.2805, 0.6308, 1.226" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.6445, 0.6744, 0.7422, 0.8625, 1.079, 1.414", \
            "0.6783, 0.7067, 0.7748, 0.8954, 1.111, 1.446", \
            "0.7627, 0.791, 0.8591, 0.9801, 1.197, 1.531", \
            "0.9408, 0.9691, 1.037, 1.158, 1.375, 1.709", \
            "1.067, 1.095, 1.163, 1.284, 1.501, 1.835" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0694, 0.08707, 0.1376, 0.2517, 0.5033, 0.9355", \
            "0.06949, 0.08721, 0.1379, 0.252, 0.5033, 0.9354", \
            "0.06948, 0.08714, 0.1378, 0.2524, 0.5032, 0.9355", \
            "0.06956, 0.08723, 0.1379, 0.2522, 0.5033, 0.9356", \
            "0.06969, 0.08739, 0.1379, 0.2525, 0.5032, 0.9355" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02176, 0.02262, 0.02268, 0.02299, 0.02322, 0.02331", \
            "0.02196, 0.02208, 0.02237, 0.02258, 0.02271, 0.02279", \
            "0.02189, 0.02192, 0.02212, 0.02241, 0.02257, 0.02264", \
            "0.02277, 0.0227, 0.0228, 0.02304, 0.02324, 0.02332", \
            "0.02448, 0.02441, 0.0245, 0.02474, 0.02494, 0.02502" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02559, 0.02678, 0.02678, 0.02707, 0.02716, 0.0271", \
            "0.02615, 0.02619, 0.0265, 0.0268, 0.02685, 0.02684", \
            "0.02618, 0.02608, 0.02626, 0.02659, 0.02669, 0.02667", \
            "0.02705, 0.02682, 0.02687, 0.02714, 0.02729, 0.0273", \
            "0.0287, 0.02846, 0.02851, 0.02877, 0.02894, 0.02898" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002967;
      rise_capacitance : 0.002967;
      rise_capacitance_range (0.002967, 0.002967);
      fall_capacitance : 0.002967;
      fall_capacitance_range (0.002967, 0.002967);
    }
  }
}
