/* flintmux_dlyt_1: VBN, VBP held by flintmux_dlybias_1 at VCTRL = 1.00 x VDD (control point 'max') */
/* flintmux_dlyt_1_fast_1p32V_m40C_vctrl_max: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dlyt_1_fast_1p32V_m40C_vctrl_max) {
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
  operating_conditions (flintmux_dlyt_1_fast_1p32V_m40C_vctrl_max) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_dlyt_1_fast_1p32V_m40C_vctrl_max;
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
  cell (flintmux_dlyt_1) {
    area : 21.7728;
    cell_footprint : "dlyt";
    cell_leakage_power : 261.9;
    leakage_power () {
      value : 308;
      when : "!A";
    }
    leakage_power () {
      value : 215.8;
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
            "0.318, 0.3343, 0.3741, 0.451, 0.6098, 0.8735", \
            "0.3343, 0.3506, 0.3906, 0.4679, 0.6282, 0.8901", \
            "0.3958, 0.4121, 0.452, 0.5291, 0.6887, 0.9508", \
            "0.6162, 0.6326, 0.6726, 0.7497, 0.9091, 1.171", \
            "0.8641, 0.8806, 0.9208, 0.9979, 1.157, 1.419" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03763, 0.04889, 0.08291, 0.1756, 0.4004, 0.7837", \
            "0.03767, 0.04897, 0.08302, 0.1758, 0.4006, 0.7836", \
            "0.03768, 0.04892, 0.08307, 0.1757, 0.4009, 0.7838", \
            "0.03818, 0.04939, 0.08357, 0.1761, 0.4007, 0.7837", \
            "0.03891, 0.05001, 0.084, 0.1763, 0.4009, 0.7838" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2996, 0.3139, 0.3486, 0.4153, 0.5495, 0.7703", \
            "0.3162, 0.3304, 0.3653, 0.4322, 0.5681, 0.7876", \
            "0.3695, 0.3837, 0.4185, 0.4853, 0.6205, 0.8399", \
            "0.527, 0.5414, 0.5763, 0.6431, 0.7771, 0.9967", \
            "0.5596, 0.574, 0.6092, 0.6763, 0.8108, 1.03" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0317, 0.0411, 0.06958, 0.144, 0.3214, 0.6249", \
            "0.03178, 0.04119, 0.06981, 0.1443, 0.3217, 0.625", \
            "0.03184, 0.04123, 0.06987, 0.1444, 0.3219, 0.625", \
            "0.03237, 0.04174, 0.07035, 0.1446, 0.322, 0.6249", \
            "0.03332, 0.0426, 0.07102, 0.1451, 0.3222, 0.6251" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01702, 0.01667, 0.01659, 0.01684, 0.01694, 0.01702", \
            "0.01668, 0.01631, 0.01624, 0.01647, 0.01664, 0.01671", \
            "0.01715, 0.01678, 0.0167, 0.01692, 0.01714, 0.0172", \
            "0.02402, 0.02364, 0.02353, 0.02372, 0.02391, 0.02398", \
            "0.03523, 0.03482, 0.03469, 0.03483, 0.03503, 0.03511" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02205, 0.0218, 0.02192, 0.02216, 0.02235, 0.02248", \
            "0.02174, 0.02149, 0.02161, 0.02191, 0.02204, 0.0221", \
            "0.02221, 0.02196, 0.02207, 0.02237, 0.02256, 0.02263", \
            "0.0291, 0.02879, 0.02888, 0.02918, 0.0294, 0.02947", \
            "0.04036, 0.04006, 0.04003, 0.04031, 0.04054, 0.04062" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003097;
      rise_capacitance : 0.003097;
      rise_capacitance_range (0.003097, 0.003097);
      fall_capacitance : 0.003097;
      fall_capacitance_range (0.003097, 0.003097);
    }
    pin (VBN) {
      direction : "input";
    }
    pin (VBP) {
      direction : "input";
    }
  }
}
