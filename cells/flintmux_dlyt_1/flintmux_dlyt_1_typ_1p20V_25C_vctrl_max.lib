/* flintmux_dlyt_1: VBN, VBP held by flintmux_dlybias_1 at VCTRL = 1.00 x VDD (control point 'max') */
/* flintmux_dlyt_1_typ_1p20V_25C_vctrl_max: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dlyt_1_typ_1p20V_25C_vctrl_max) {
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
  operating_conditions (flintmux_dlyt_1_typ_1p20V_25C_vctrl_max) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_dlyt_1_typ_1p20V_25C_vctrl_max;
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
    cell_leakage_power : 151.7;
    leakage_power () {
      value : 162.3;
      when : "!A";
    }
    leakage_power () {
      value : 141;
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
            "0.5249, 0.5515, 0.6138, 0.7335, 0.9829, 1.397", \
            "0.5393, 0.566, 0.6284, 0.7488, 0.9989, 1.412", \
            "0.6057, 0.6323, 0.6948, 0.8146, 1.064, 1.477", \
            "0.8624, 0.8891, 0.9516, 1.072, 1.321, 1.734", \
            "1.156, 1.183, 1.246, 1.366, 1.615, 2.028" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06057, 0.07759, 0.1289, 0.2728, 0.6246, 1.223", \
            "0.06069, 0.07768, 0.1291, 0.2732, 0.6248, 1.223", \
            "0.06066, 0.07764, 0.1291, 0.2731, 0.6248, 1.223", \
            "0.06107, 0.07802, 0.1294, 0.2734, 0.6248, 1.223", \
            "0.06169, 0.07856, 0.1298, 0.2735, 0.6248, 1.223" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.4885, 0.5138, 0.5669, 0.6673, 0.8681, 1.198", \
            "0.5067, 0.5293, 0.5825, 0.6835, 0.8851, 1.214", \
            "0.5688, 0.5914, 0.6446, 0.7454, 0.9463, 1.275", \
            "0.7816, 0.8042, 0.8575, 0.958, 1.159, 1.488", \
            "0.9706, 0.9933, 1.047, 1.147, 1.348, 1.678" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05008, 0.06389, 0.1053, 0.2133, 0.4717, 0.9143", \
            "0.05017, 0.064, 0.1055, 0.2139, 0.4717, 0.9143", \
            "0.05016, 0.06398, 0.1056, 0.2135, 0.4719, 0.9143", \
            "0.05065, 0.06439, 0.1059, 0.2141, 0.4719, 0.9143", \
            "0.05143, 0.06516, 0.1066, 0.2145, 0.472, 0.9144" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01347, 0.01337, 0.01346, 0.01367, 0.0138, 0.01383", \
            "0.01318, 0.01306, 0.01314, 0.01338, 0.01356, 0.01363", \
            "0.01304, 0.01292, 0.01299, 0.01321, 0.01339, 0.01346", \
            "0.01451, 0.01439, 0.01444, 0.01466, 0.01483, 0.0149", \
            "0.01799, 0.01786, 0.01791, 0.01811, 0.01828, 0.01835" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01759, 0.01755, 0.01772, 0.01796, 0.01812, 0.01821", \
            "0.01732, 0.01729, 0.01748, 0.01774, 0.01788, 0.01794", \
            "0.01719, 0.01715, 0.01734, 0.01761, 0.01775, 0.0178", \
            "0.01866, 0.01862, 0.0188, 0.01906, 0.0192, 0.01925", \
            "0.02222, 0.02216, 0.0223, 0.02256, 0.02272, 0.02278" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002996;
      rise_capacitance : 0.002996;
      rise_capacitance_range (0.002996, 0.002996);
      fall_capacitance : 0.002997;
      fall_capacitance_range (0.002997, 0.002997);
    }
    pin (VBN) {
      direction : "input";
    }
    pin (VBP) {
      direction : "input";
    }
  }
}
