/* flintmux_dly8_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dly8_1_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_dly8_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_dly8_1_fast_1p32V_m40C;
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
    cell_leakage_power : 1464;
    leakage_power () {
      value : 1510;
      when : "!A";
    }
    leakage_power () {
      value : 1418;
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
            "0.663, 0.6757, 0.709, 0.7825, 0.9411", \
            "0.6924, 0.7052, 0.7387, 0.813, 0.9734", \
            "0.7551, 0.7679, 0.8014, 0.8758, 1.037", \
            "0.8934, 0.9061, 0.9397, 1.014, 1.175", \
            "1.017, 1.03, 1.064, 1.138, 1.298" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0248, 0.03471, 0.06983, 0.1682, 0.3965", \
            "0.02483, 0.03481, 0.07003, 0.1684, 0.3968", \
            "0.02481, 0.03478, 0.07002, 0.1684, 0.397", \
            "0.02483, 0.03479, 0.07013, 0.1685, 0.3968", \
            "0.02485, 0.03474, 0.07014, 0.1685, 0.3966" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.6527, 0.6669, 0.7023, 0.7705, 0.9059", \
            "0.6812, 0.6954, 0.731, 0.7999, 0.9369", \
            "0.7319, 0.7462, 0.7818, 0.8508, 0.9891", \
            "0.8144, 0.8287, 0.8643, 0.9332, 1.071", \
            "0.8593, 0.8736, 0.9092, 0.9781, 1.116" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03049, 0.04033, 0.07063, 0.1468, 0.3239", \
            "0.03052, 0.04039, 0.07082, 0.147, 0.3239", \
            "0.03052, 0.04037, 0.0707, 0.1468, 0.3243", \
            "0.03052, 0.04036, 0.0708, 0.1469, 0.3241", \
            "0.03051, 0.04037, 0.07073, 0.1471, 0.3244" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0522, 0.05264, 0.05232, 0.05199, 0.05159", \
            "0.05184, 0.05187, 0.05203, 0.05278, 0.05236", \
            "0.05232, 0.05232, 0.05253, 0.0523, 0.05482", \
            "0.0569, 0.05688, 0.05712, 0.05746, 0.05767", \
            "0.06409, 0.06407, 0.06431, 0.06467, 0.06491" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0579, 0.05786, 0.05745, 0.05684, 0.05557", \
            "0.05732, 0.05721, 0.05728, 0.05819, 0.0648", \
            "0.05764, 0.05746, 0.05709, 0.05717, 0.06118", \
            "0.06215, 0.06196, 0.06218, 0.06248, 0.06284", \
            "0.06935, 0.06917, 0.06939, 0.06971, 0.07003" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00307;
      rise_capacitance : 0.003069;
      rise_capacitance_range (0.003069, 0.003069);
      fall_capacitance : 0.00307;
      fall_capacitance_range (0.00307, 0.00307);
    }
  }
}
