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
            "0.4955, 0.5113, 0.5514, 0.6311, 0.7926, 1.056", \
            "0.5245, 0.5404, 0.5805, 0.6605, 0.8223, 1.085", \
            "0.5935, 0.6094, 0.6496, 0.7298, 0.8925, 1.156", \
            "0.7531, 0.7691, 0.8093, 0.8895, 1.052, 1.315", \
            "0.8992, 0.9151, 0.9554, 1.036, 1.198, 1.461" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03647, 0.04771, 0.08408, 0.1804, 0.4051, 0.7859", \
            "0.03649, 0.04785, 0.08422, 0.1808, 0.4052, 0.7857", \
            "0.03659, 0.04785, 0.08428, 0.1807, 0.4053, 0.7858", \
            "0.03667, 0.04785, 0.08449, 0.1808, 0.4053, 0.786", \
            "0.03691, 0.04815, 0.08442, 0.1809, 0.4055, 0.786" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.4216, 0.4511, 0.4969, 0.5792, 0.7254, 0.9503", \
            "0.4624, 0.4806, 0.5266, 0.609, 0.7554, 0.9794", \
            "0.5248, 0.5429, 0.5888, 0.6715, 0.8185, 1.043", \
            "0.6358, 0.654, 0.6999, 0.7826, 0.9297, 1.154", \
            "0.7075, 0.7256, 0.7716, 0.8543, 1.001, 1.225" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04794, 0.05975, 0.09506, 0.1741, 0.3465, 0.642", \
            "0.04801, 0.05981, 0.0952, 0.1743, 0.347, 0.6419", \
            "0.048, 0.05979, 0.09522, 0.1747, 0.3469, 0.642", \
            "0.04805, 0.05987, 0.09532, 0.1747, 0.347, 0.6421", \
            "0.04828, 0.06005, 0.09553, 0.1746, 0.3471, 0.6421" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02036, 0.02915, 0.02901, 0.02923, 0.02951, 0.02952", \
            "0.02854, 0.02843, 0.02856, 0.02879, 0.02896, 0.02906", \
            "0.0291, 0.02883, 0.02884, 0.02911, 0.02944, 0.02952", \
            "0.03325, 0.03291, 0.03282, 0.03303, 0.03334, 0.03343", \
            "0.03996, 0.0396, 0.03951, 0.03971, 0.03995, 0.04004" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02323, 0.03446, 0.03401, 0.03425, 0.03434, 0.03408", \
            "0.03414, 0.03372, 0.03365, 0.03386, 0.03398, 0.03405", \
            "0.03483, 0.0342, 0.03392, 0.03412, 0.03447, 0.03444", \
            "0.03894, 0.03822, 0.03783, 0.03802, 0.03821, 0.03828", \
            "0.04557, 0.04484, 0.04444, 0.04462, 0.04481, 0.04483" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003068;
      rise_capacitance : 0.003068;
      rise_capacitance_range (0.003068, 0.003068);
      fall_capacitance : 0.003068;
      fall_capacitance_range (0.003068, 0.003068);
    }
  }
}
