/* flintmux_dly4_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dly4_1_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_dly4_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_dly4_1_fast_1p32V_m40C;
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
  cell (flintmux_dly4_1) {
    area : 19.9584;
    cell_leakage_power : 853.5;
    leakage_power () {
      value : 953.1;
      when : "!A";
    }
    leakage_power () {
      value : 753.8;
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
            "0.4407, 0.4553, 0.4924, 0.5692, 0.7293", \
            "0.4609, 0.4755, 0.5127, 0.5897, 0.7499", \
            "0.5158, 0.5304, 0.5676, 0.6448, 0.8055", \
            "0.5809, 0.5956, 0.6329, 0.7101, 0.8708", \
            "0.5766, 0.5913, 0.6287, 0.7061, 0.8666" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03118, 0.0419, 0.07757, 0.1745, 0.4007", \
            "0.03125, 0.04201, 0.07786, 0.1747, 0.4011", \
            "0.0313, 0.04201, 0.07788, 0.175, 0.401", \
            "0.03157, 0.04232, 0.07799, 0.1749, 0.4009", \
            "0.03201, 0.0427, 0.07838, 0.1753, 0.4013" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.5143, 0.5345, 0.5762, 0.6525, 0.7936", \
            "0.5367, 0.5534, 0.5951, 0.6715, 0.8125", \
            "0.6255, 0.6421, 0.6838, 0.7603, 0.9017", \
            "0.9152, 0.9318, 0.9736, 1.05, 1.192", \
            "1.21, 1.226, 1.268, 1.345, 1.486" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.04061, 0.05166, 0.08477, 0.162, 0.3355", \
            "0.04061, 0.0517, 0.08493, 0.1622, 0.3356", \
            "0.04062, 0.05172, 0.08501, 0.1624, 0.336", \
            "0.04091, 0.05194, 0.08508, 0.1625, 0.336", \
            "0.04121, 0.05225, 0.08552, 0.1625, 0.3363" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0198, 0.02244, 0.02249, 0.0209, 0.02343", \
            "0.02192, 0.02175, 0.02179, 0.02233, 0.02318", \
            "0.02169, 0.02151, 0.02156, 0.02219, 0.02077", \
            "0.025, 0.0248, 0.02484, 0.0251, 0.02538", \
            "0.03076, 0.03054, 0.03057, 0.03083, 0.03101" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02631, 0.0357, 0.03628, 0.03364, 0.03867", \
            "0.03578, 0.03546, 0.03514, 0.03503, 0.04013", \
            "0.03584, 0.03535, 0.03535, 0.0342, 0.03695", \
            "0.03931, 0.03879, 0.0387, 0.03894, 0.03911", \
            "0.04503, 0.04451, 0.04436, 0.04459, 0.04477" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007442;
      rise_capacitance : 0.007441;
      rise_capacitance_range (0.007441, 0.007441);
      fall_capacitance : 0.007443;
      fall_capacitance_range (0.007443, 0.007443);
    }
  }
}
