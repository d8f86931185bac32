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
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.663, 0.6757, 0.709, 0.7825, 0.9411, 1.206", \
            "0.6924, 0.7052, 0.7387, 0.813, 0.9734, 1.235", \
            "0.7551, 0.7679, 0.8014, 0.8758, 1.037, 1.299", \
            "0.8934, 0.9061, 0.9397, 1.014, 1.175, 1.437", \
            "1.017, 1.03, 1.064, 1.138, 1.298, 1.56" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0248, 0.03471, 0.06983, 0.1682, 0.3965, 0.7804", \
            "0.02483, 0.03481, 0.07003, 0.1684, 0.3968, 0.7803", \
            "0.02481, 0.03478, 0.07002, 0.1684, 0.397, 0.7804", \
            "0.02483, 0.03479, 0.07013, 0.1685, 0.3968, 0.7804", \
            "0.02485, 0.03474, 0.07014, 0.1685, 0.3966, 0.7803" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.6527, 0.6669, 0.7023, 0.7705, 0.9059, 1.129", \
            "0.6812, 0.6954, 0.731, 0.7999, 0.9369, 1.157", \
            "0.7319, 0.7462, 0.7818, 0.8508, 0.9891, 1.209", \
            "0.8144, 0.8287, 0.8643, 0.9332, 1.071, 1.291", \
            "0.8593, 0.8736, 0.9092, 0.9781, 1.116, 1.336" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03049, 0.04033, 0.07063, 0.1468, 0.3239, 0.627", \
            "0.03052, 0.04039, 0.07082, 0.147, 0.3239, 0.6267", \
            "0.03052, 0.04037, 0.0707, 0.1468, 0.3243, 0.6269", \
            "0.03052, 0.04036, 0.0708, 0.1469, 0.3241, 0.6268", \
            "0.03051, 0.04037, 0.07073, 0.1471, 0.3244, 0.6269" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05225, 0.05223, 0.05245, 0.05276, 0.053, 0.05317", \
            "0.05185, 0.05184, 0.05207, 0.05241, 0.0526, 0.05264", \
            "0.05233, 0.05232, 0.05255, 0.05289, 0.05331, 0.05336", \
            "0.0569, 0.05688, 0.05712, 0.05748, 0.05765, 0.05769", \
            "0.06409, 0.06407, 0.06431, 0.06467, 0.06491, 0.06494" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05757, 0.05738, 0.05757, 0.05791, 0.05804, 0.05767", \
            "0.05718, 0.057, 0.0572, 0.05757, 0.05774, 0.05776", \
            "0.05763, 0.05745, 0.05766, 0.05798, 0.05828, 0.05824", \
            "0.06215, 0.06197, 0.06217, 0.06253, 0.06274, 0.06282", \
            "0.06935, 0.06917, 0.06938, 0.06971, 0.07005, 0.07009" \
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
