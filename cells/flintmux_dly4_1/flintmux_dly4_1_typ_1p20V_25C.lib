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
    cell_leakage_power : 372.8;
    leakage_power () {
      value : 446.6;
      when : "!A";
    }
    leakage_power () {
      value : 299;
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
            "0.6559, 0.6788, 0.7366, 0.8563, 1.108", \
            "0.6779, 0.7009, 0.7587, 0.8789, 1.13", \
            "0.7494, 0.7724, 0.8303, 0.9508, 1.202", \
            "0.8958, 0.9189, 0.9769, 1.097, 1.349", \
            "0.9593, 0.9825, 1.041, 1.161, 1.413" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.04728, 0.06392, 0.1198, 0.2712, 0.6245", \
            "0.04744, 0.06408, 0.1201, 0.2714, 0.6246", \
            "0.04745, 0.06395, 0.1198, 0.2716, 0.6247", \
            "0.0477, 0.06437, 0.1202, 0.2717, 0.6248", \
            "0.04813, 0.06472, 0.1205, 0.2721, 0.6247" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.7613, 0.7871, 0.8484, 0.9599, 1.168", \
            "0.7806, 0.8061, 0.8675, 0.9793, 1.188", \
            "0.8696, 0.8952, 0.9566, 1.069, 1.277", \
            "1.216, 1.242, 1.303, 1.416, 1.624", \
            "1.551, 1.576, 1.638, 1.75, 1.959" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05901, 0.07526, 0.1225, 0.2344, 0.488", \
            "0.05906, 0.07533, 0.1227, 0.2345, 0.4881", \
            "0.05909, 0.07529, 0.1227, 0.235, 0.4883", \
            "0.05937, 0.07559, 0.1231, 0.2347, 0.4883", \
            "0.05963, 0.0759, 0.1234, 0.2353, 0.4883" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01763, 0.01786, 0.01787, 0.01671, 0.01756", \
            "0.01714, 0.01717, 0.01756, 0.01769, 0.01562", \
            "0.01664, 0.01664, 0.01681, 0.01695, 0.01754", \
            "0.01727, 0.01726, 0.01743, 0.01769, 0.01788", \
            "0.01919, 0.01918, 0.01933, 0.01959, 0.01976" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0277, 0.02928, 0.02796, 0.0278, 0.02513", \
            "0.02771, 0.02775, 0.02795, 0.02907, 0.02416", \
            "0.02742, 0.0273, 0.02746, 0.02807, 0.02648", \
            "0.02813, 0.02802, 0.02813, 0.02846, 0.02848", \
            "0.02999, 0.02987, 0.03001, 0.03027, 0.03043" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006939;
      rise_capacitance : 0.006941;
      rise_capacitance_range (0.006941, 0.006941);
      fall_capacitance : 0.006936;
      fall_capacitance_range (0.006936, 0.006936);
    }
  }
}
