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
    cell_leakage_power : 987.1;
    leakage_power () {
      value : 1033;
      when : "!A";
    }
    leakage_power () {
      value : 941;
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
            "0.4989, 0.5147, 0.5548, 0.6349, 0.7974, 1.062", \
            "0.5318, 0.5477, 0.5879, 0.6682, 0.8313, 1.094", \
            "0.5962, 0.6121, 0.6523, 0.7326, 0.8952, 1.158", \
            "0.7459, 0.7618, 0.802, 0.8823, 1.045, 1.308", \
            "0.8835, 0.8994, 0.9397, 1.02, 1.183, 1.446" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03648, 0.04777, 0.08404, 0.1804, 0.4049, 0.7859", \
            "0.03657, 0.04775, 0.08439, 0.1806, 0.4051, 0.7859", \
            "0.03652, 0.04785, 0.08416, 0.1806, 0.4051, 0.7859", \
            "0.0367, 0.04792, 0.08443, 0.1808, 0.4054, 0.7859", \
            "0.0369, 0.04812, 0.08468, 0.181, 0.4056, 0.7861" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.4266, 0.454, 0.4999, 0.5824, 0.7295, 0.9543", \
            "0.4687, 0.4868, 0.5327, 0.6155, 0.763, 0.9869", \
            "0.5267, 0.5448, 0.5908, 0.6735, 0.8208, 1.045", \
            "0.6334, 0.6515, 0.6974, 0.7802, 0.9272, 1.151", \
            "0.7035, 0.7217, 0.7676, 0.8504, 0.9974, 1.221" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04796, 0.05977, 0.0951, 0.1741, 0.3466, 0.6419", \
            "0.04799, 0.0598, 0.09521, 0.1744, 0.3469, 0.6419", \
            "0.04799, 0.05982, 0.09523, 0.1744, 0.347, 0.6421", \
            "0.04805, 0.05989, 0.09537, 0.1747, 0.347, 0.642", \
            "0.04822, 0.06003, 0.09552, 0.1747, 0.3471, 0.6421" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02951, 0.02919, 0.02909, 0.02933, 0.02952, 0.02927", \
            "0.02901, 0.02866, 0.02858, 0.02882, 0.0291, 0.02918", \
            "0.02917, 0.02883, 0.02875, 0.02896, 0.02925, 0.02934", \
            "0.03279, 0.03244, 0.03235, 0.03256, 0.03284, 0.03291", \
            "0.03896, 0.0386, 0.03851, 0.0387, 0.03892, 0.039" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03524, 0.03452, 0.03412, 0.03428, 0.03454, 0.0344", \
            "0.0348, 0.03408, 0.03372, 0.0339, 0.03384, 0.03421", \
            "0.03497, 0.03425, 0.03387, 0.034, 0.03435, 0.03445", \
            "0.03847, 0.03776, 0.03738, 0.03759, 0.03785, 0.03781", \
            "0.04453, 0.04381, 0.04343, 0.04363, 0.04388, 0.04394" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003063;
      rise_capacitance : 0.003069;
      rise_capacitance_range (0.003069, 0.003069);
      fall_capacitance : 0.003058;
      fall_capacitance_range (0.003058, 0.003058);
    }
  }
}
