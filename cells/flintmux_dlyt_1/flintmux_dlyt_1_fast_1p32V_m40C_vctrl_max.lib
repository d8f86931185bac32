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
            "0.316, 0.3323, 0.3722, 0.4491, 0.6079, 0.8717", \
            "0.3312, 0.3476, 0.3875, 0.4648, 0.6251, 0.8872", \
            "0.3804, 0.3968, 0.4367, 0.5139, 0.6735, 0.9356", \
            "0.5052, 0.5215, 0.5615, 0.6386, 0.7982, 1.06", \
            "0.6184, 0.6348, 0.6748, 0.752, 0.9115, 1.174" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03762, 0.04889, 0.08293, 0.1756, 0.4006, 0.7838", \
            "0.03768, 0.04893, 0.08309, 0.1757, 0.4009, 0.7838", \
            "0.03772, 0.04892, 0.08306, 0.1758, 0.4009, 0.7838", \
            "0.03785, 0.04908, 0.08314, 0.1759, 0.4008, 0.7836", \
            "0.03809, 0.0494, 0.08351, 0.176, 0.4008, 0.7838" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2981, 0.3124, 0.3472, 0.4138, 0.5478, 0.7692", \
            "0.3148, 0.3291, 0.3639, 0.4309, 0.5659, 0.7854", \
            "0.355, 0.3693, 0.4042, 0.4711, 0.6061, 0.8257", \
            "0.4323, 0.4466, 0.4815, 0.5484, 0.6831, 0.9026", \
            "0.4817, 0.496, 0.5309, 0.5979, 0.7326, 0.952" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03172, 0.0411, 0.0696, 0.144, 0.3214, 0.625", \
            "0.03172, 0.04117, 0.06975, 0.1443, 0.3219, 0.625", \
            "0.03185, 0.04121, 0.06971, 0.1445, 0.3219, 0.625", \
            "0.03198, 0.04127, 0.06999, 0.1445, 0.3218, 0.6248", \
            "0.03226, 0.04166, 0.07016, 0.1446, 0.322, 0.625" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01691, 0.01659, 0.01652, 0.01672, 0.01693, 0.01722", \
            "0.01666, 0.0163, 0.01623, 0.01646, 0.01664, 0.0167", \
            "0.0171, 0.01673, 0.01666, 0.01688, 0.01705, 0.01712", \
            "0.02066, 0.02029, 0.0202, 0.02041, 0.02068, 0.02074", \
            "0.02619, 0.0258, 0.02571, 0.0259, 0.0261, 0.02617" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0219, 0.02173, 0.02183, 0.02211, 0.0222, 0.02239", \
            "0.02173, 0.02149, 0.02162, 0.0219, 0.02198, 0.02192", \
            "0.02221, 0.02196, 0.02208, 0.02237, 0.02261, 0.02247", \
            "0.02583, 0.02558, 0.02569, 0.02597, 0.02618, 0.02617", \
            "0.03138, 0.03111, 0.0312, 0.03147, 0.0317, 0.03172" \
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
