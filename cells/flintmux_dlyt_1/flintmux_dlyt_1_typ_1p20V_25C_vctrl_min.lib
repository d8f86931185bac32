/* flintmux_dlyt_1: VBN, VBP held by flintmux_dlybias_1 at VCTRL = 0.40 x VDD (control point 'min') */
/* flintmux_dlyt_1_typ_1p20V_25C_vctrl_min: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dlyt_1_typ_1p20V_25C_vctrl_min) {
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
  operating_conditions (flintmux_dlyt_1_typ_1p20V_25C_vctrl_min) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_dlyt_1_typ_1p20V_25C_vctrl_min;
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
    cell_leakage_power : 143.9;
    leakage_power () {
      value : 154.6;
      when : "!A";
    }
    leakage_power () {
      value : 133.3;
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
            "2.732, 2.782, 2.926, 3.169, 3.512, 3.938", \
            "2.696, 2.746, 2.89, 3.133, 3.476, 3.902", \
            "2.689, 2.739, 2.882, 3.126, 3.469, 3.894", \
            "2.828, 2.878, 3.021, 3.265, 3.608, 4.033", \
            "2.98, 3.03, 3.173, 3.417, 3.76, 4.185" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2892, 0.3111, 0.3972, 0.5606, 0.8309, 1.32", \
            "0.2896, 0.3114, 0.3973, 0.5606, 0.8311, 1.32", \
            "0.2896, 0.3116, 0.3975, 0.5608, 0.831, 1.32", \
            "0.2895, 0.3115, 0.3973, 0.5606, 0.8311, 1.32", \
            "0.2899, 0.312, 0.3978, 0.561, 0.8311, 1.321" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "2.761, 2.811, 2.949, 3.176, 3.489, 3.855", \
            "2.724, 2.774, 2.911, 3.138, 3.45, 3.817", \
            "2.714, 2.764, 2.901, 3.128, 3.441, 3.807", \
            "2.801, 2.851, 2.989, 3.216, 3.528, 3.895", \
            "2.877, 2.927, 3.064, 3.291, 3.604, 3.97" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2825, 0.3046, 0.3816, 0.5172, 0.725, 1.061", \
            "0.2826, 0.3047, 0.3813, 0.5173, 0.7249, 1.061", \
            "0.283, 0.3048, 0.3814, 0.5174, 0.725, 1.06", \
            "0.2828, 0.3048, 0.3814, 0.5174, 0.725, 1.061", \
            "0.2831, 0.305, 0.3816, 0.5176, 0.725, 1.061" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02091, 0.0192, 0.01624, 0.01477, 0.01424, 0.01409", \
            "0.02072, 0.01895, 0.016, 0.01454, 0.014, 0.01385", \
            "0.0206, 0.01882, 0.01587, 0.0144, 0.01387, 0.01372", \
            "0.02104, 0.01926, 0.01629, 0.01483, 0.01429, 0.01414", \
            "0.02194, 0.02015, 0.01718, 0.01571, 0.01518, 0.01503" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02495, 0.02351, 0.02052, 0.01896, 0.01847, 0.01833", \
            "0.02485, 0.02326, 0.02042, 0.01885, 0.01838, 0.01823", \
            "0.0248, 0.0232, 0.02032, 0.01876, 0.01828, 0.01814", \
            "0.0253, 0.02366, 0.02077, 0.0192, 0.01871, 0.01859", \
            "0.02616, 0.02452, 0.02162, 0.02005, 0.01956, 0.01944" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002972;
      rise_capacitance : 0.002981;
      rise_capacitance_range (0.002981, 0.002981);
      fall_capacitance : 0.002963;
      fall_capacitance_range (0.002963, 0.002963);
    }
    pin (VBN) {
      direction : "input";
    }
    pin (VBP) {
      direction : "input";
    }
  }
}
