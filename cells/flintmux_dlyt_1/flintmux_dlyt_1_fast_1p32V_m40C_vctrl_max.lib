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
            "0.3179, 0.3342, 0.3741, 0.451, 0.6098, 0.874", \
            "0.3351, 0.3514, 0.3914, 0.4687, 0.6297, 0.8916", \
            "0.3804, 0.3967, 0.4367, 0.5139, 0.674, 0.9361", \
            "0.4978, 0.5142, 0.5541, 0.6312, 0.7908, 1.053", \
            "0.6046, 0.621, 0.661, 0.7382, 0.8977, 1.16" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03762, 0.04887, 0.08292, 0.1755, 0.4005, 0.7836", \
            "0.03769, 0.04895, 0.0831, 0.1759, 0.4007, 0.7837", \
            "0.03765, 0.04894, 0.08306, 0.1759, 0.4009, 0.7838", \
            "0.03786, 0.04913, 0.0831, 0.1759, 0.4009, 0.7838", \
            "0.0381, 0.04936, 0.08341, 0.1761, 0.4006, 0.7837" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2997, 0.3139, 0.3487, 0.4153, 0.5495, 0.7711", \
            "0.3175, 0.3318, 0.3667, 0.4335, 0.5698, 0.7893", \
            "0.3551, 0.3693, 0.4042, 0.4711, 0.6061, 0.8257", \
            "0.43, 0.4443, 0.4791, 0.546, 0.6807, 0.9003", \
            "0.4787, 0.493, 0.528, 0.5949, 0.7294, 0.949" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0317, 0.04108, 0.06964, 0.144, 0.3214, 0.6249", \
            "0.03178, 0.04118, 0.06982, 0.1444, 0.3219, 0.625", \
            "0.0318, 0.04116, 0.0697, 0.1444, 0.3215, 0.6248", \
            "0.03195, 0.04127, 0.06989, 0.1445, 0.3215, 0.6249", \
            "0.0322, 0.04161, 0.07023, 0.1446, 0.3217, 0.625" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.017, 0.01664, 0.01657, 0.01682, 0.01693, 0.01702", \
            "0.01667, 0.0163, 0.01623, 0.01647, 0.01664, 0.01671", \
            "0.01703, 0.01666, 0.01659, 0.01681, 0.01704, 0.01711", \
            "0.02031, 0.01993, 0.01985, 0.02005, 0.02031, 0.02037", \
            "0.02542, 0.02503, 0.02495, 0.02513, 0.02537, 0.02543" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02202, 0.02178, 0.02189, 0.02216, 0.0223, 0.02248", \
            "0.02173, 0.02149, 0.02161, 0.02191, 0.02207, 0.02213", \
            "0.02214, 0.02189, 0.02201, 0.0223, 0.02256, 0.02261", \
            "0.0254, 0.02515, 0.02528, 0.0256, 0.02583, 0.02589", \
            "0.03056, 0.0303, 0.03032, 0.03064, 0.03086, 0.03096" \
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
