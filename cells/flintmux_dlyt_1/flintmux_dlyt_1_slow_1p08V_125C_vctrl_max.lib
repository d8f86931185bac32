/* flintmux_dlyt_1: VBN, VBP held by flintmux_dlybias_1 at VCTRL = 1.00 x VDD (control point 'max') */
/* flintmux_dlyt_1_slow_1p08V_125C_vctrl_max: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dlyt_1_slow_1p08V_125C_vctrl_max) {
  comment : "flintmux slow_1p08V_125C: post-layout, own ngspice characterization";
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (flintmux_dlyt_1_slow_1p08V_125C_vctrl_max) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_dlyt_1_slow_1p08V_125C_vctrl_max;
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
    cell_leakage_power : 743.5;
    leakage_power () {
      value : 809.6;
      when : "!A";
    }
    leakage_power () {
      value : 677.4;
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
            "0.9422, 0.9875, 1.091, 1.281, 1.673, 2.32", \
            "0.9514, 0.9969, 1.1, 1.291, 1.682, 2.33", \
            "1.008, 1.054, 1.157, 1.348, 1.739, 2.387", \
            "1.229, 1.275, 1.378, 1.569, 1.96, 2.607", \
            "1.441, 1.487, 1.59, 1.781, 2.172, 2.819" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1074, 0.134, 0.2125, 0.4308, 0.9707, 1.894", \
            "0.1076, 0.1342, 0.2126, 0.4313, 0.971, 1.895", \
            "0.1076, 0.1342, 0.2128, 0.4312, 0.9711, 1.895", \
            "0.1077, 0.1343, 0.2129, 0.4313, 0.971, 1.895", \
            "0.1076, 0.1341, 0.213, 0.4312, 0.9711, 1.895" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.8678, 0.9091, 0.9978, 1.165, 1.5, 2.051", \
            "0.8843, 0.9224, 1.011, 1.178, 1.513, 2.064", \
            "0.9418, 0.98, 1.069, 1.236, 1.571, 2.122", \
            "1.109, 1.147, 1.236, 1.404, 1.739, 2.289", \
            "1.237, 1.275, 1.364, 1.532, 1.866, 2.417" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08783, 0.1102, 0.1773, 0.3547, 0.7828, 1.517", \
            "0.08805, 0.1104, 0.1775, 0.3552, 0.7828, 1.517", \
            "0.08791, 0.1102, 0.1775, 0.3551, 0.7828, 1.517", \
            "0.08805, 0.1104, 0.1778, 0.3553, 0.7828, 1.517", \
            "0.08827, 0.1103, 0.1779, 0.3553, 0.7827, 1.517" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.007544, 0.01067, 0.01074, 0.01092, 0.01106, 0.01111", \
            "0.01054, 0.01048, 0.01055, 0.01071, 0.01085, 0.0109", \
            "0.0104, 0.01034, 0.0104, 0.01058, 0.01071, 0.01076", \
            "0.01059, 0.01052, 0.01059, 0.01076, 0.01089, 0.01095", \
            "0.01112, 0.01105, 0.01111, 0.01128, 0.01142, 0.01147" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01016, 0.01399, 0.01413, 0.01433, 0.01434, 0.01433", \
            "0.01384, 0.01383, 0.01397, 0.01416, 0.01425, 0.01426", \
            "0.01371, 0.0137, 0.01384, 0.01404, 0.01414, 0.01413", \
            "0.01388, 0.01387, 0.01401, 0.01421, 0.01431, 0.01433", \
            "0.0144, 0.01438, 0.01452, 0.01472, 0.01483, 0.01486" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002906;
      rise_capacitance : 0.002906;
      rise_capacitance_range (0.002906, 0.002906);
      fall_capacitance : 0.002906;
      fall_capacitance_range (0.002906, 0.002906);
    }
    pin (VBN) {
      direction : "input";
    }
    pin (VBP) {
      direction : "input";
    }
  }
}
