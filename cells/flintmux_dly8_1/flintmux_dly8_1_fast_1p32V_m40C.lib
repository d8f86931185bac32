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
            "0.6665, 0.6793, 0.7126, 0.7863, 0.9455, 1.211", \
            "0.698, 0.7108, 0.7444, 0.8187, 0.981, 1.243", \
            "0.7556, 0.7684, 0.8019, 0.8763, 1.037, 1.299", \
            "0.8858, 0.8986, 0.9321, 1.006, 1.167, 1.429", \
            "1.003, 1.015, 1.049, 1.123, 1.284, 1.546" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0248, 0.03471, 0.06985, 0.1682, 0.3966, 0.7802", \
            "0.02484, 0.03478, 0.06996, 0.1683, 0.3967, 0.7803", \
            "0.02478, 0.03479, 0.07011, 0.1684, 0.397, 0.7802", \
            "0.02484, 0.0348, 0.07013, 0.1684, 0.3968, 0.7803", \
            "0.02482, 0.03476, 0.07008, 0.1684, 0.3968, 0.7803" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.6554, 0.6696, 0.7051, 0.7735, 0.9096, 1.133", \
            "0.685, 0.6992, 0.7349, 0.804, 0.9422, 1.162", \
            "0.7323, 0.7466, 0.7822, 0.8513, 0.989, 1.209", \
            "0.8121, 0.8264, 0.862, 0.9309, 1.069, 1.289", \
            "0.8569, 0.8712, 0.9068, 0.9757, 1.113, 1.333" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03049, 0.04032, 0.07063, 0.1467, 0.3239, 0.627", \
            "0.03052, 0.04039, 0.07079, 0.1471, 0.3241, 0.6269", \
            "0.03052, 0.04039, 0.0707, 0.1471, 0.3241, 0.6269", \
            "0.03052, 0.04036, 0.07084, 0.1472, 0.3239, 0.627", \
            "0.03052, 0.04039, 0.07085, 0.1472, 0.324, 0.6269" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05227, 0.05225, 0.05248, 0.05287, 0.05303, 0.05281", \
            "0.0518, 0.05179, 0.05202, 0.05241, 0.05297, 0.05299", \
            "0.05223, 0.05221, 0.05245, 0.05282, 0.05288, 0.05291", \
            "0.05641, 0.0564, 0.05663, 0.05696, 0.05714, 0.05718", \
            "0.06306, 0.06304, 0.06328, 0.06364, 0.06376, 0.0638" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0576, 0.05741, 0.05761, 0.05795, 0.05807, 0.05832", \
            "0.05715, 0.05697, 0.05717, 0.05752, 0.0579, 0.05793", \
            "0.05754, 0.05736, 0.05757, 0.05793, 0.05815, 0.0582", \
            "0.06165, 0.06147, 0.06168, 0.06205, 0.06233, 0.06239", \
            "0.06824, 0.06806, 0.06828, 0.06867, 0.06896, 0.06898" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003072;
      rise_capacitance : 0.003073;
      rise_capacitance_range (0.003073, 0.003073);
      fall_capacitance : 0.003072;
      fall_capacitance_range (0.003072, 0.003072);
    }
  }
}
