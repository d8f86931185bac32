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
            "0.5414, 0.5681, 0.6305, 0.7508, 1.001, 1.414", \
            "0.5983, 0.625, 0.6875, 0.8076, 1.057, 1.47", \
            "0.7532, 0.7798, 0.8423, 0.9623, 1.212, 1.625", \
            "0.8939, 0.9206, 0.9831, 1.103, 1.353, 1.766" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06057, 0.0776, 0.1289, 0.2728, 0.6246, 1.223", \
            "0.06062, 0.07769, 0.1291, 0.2733, 0.6246, 1.223", \
            "0.06071, 0.07771, 0.1291, 0.2733, 0.6246, 1.223", \
            "0.06078, 0.07768, 0.1292, 0.273, 0.6248, 1.223", \
            "0.06093, 0.07788, 0.1293, 0.2734, 0.6248, 1.223" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.4884, 0.5138, 0.5669, 0.6673, 0.8681, 1.198", \
            "0.5098, 0.5324, 0.5856, 0.6865, 0.8879, 1.217", \
            "0.5627, 0.5853, 0.6386, 0.7394, 0.9405, 1.27", \
            "0.6773, 0.6998, 0.7531, 0.8538, 1.055, 1.384", \
            "0.7604, 0.783, 0.8363, 0.937, 1.138, 1.467" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05008, 0.06388, 0.1053, 0.2133, 0.4716, 0.9143", \
            "0.05021, 0.0639, 0.1056, 0.2138, 0.4717, 0.9142", \
            "0.05018, 0.06402, 0.1055, 0.2136, 0.4719, 0.9144", \
            "0.05026, 0.0641, 0.1056, 0.2137, 0.4718, 0.9144", \
            "0.05055, 0.06433, 0.1057, 0.2139, 0.4719, 0.9143" \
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
            "0.01315, 0.01303, 0.0131, 0.01336, 0.01355, 0.01362", \
            "0.01305, 0.01293, 0.013, 0.01324, 0.01339, 0.01345", \
            "0.01383, 0.01371, 0.01377, 0.01399, 0.01416, 0.01423", \
            "0.01529, 0.01517, 0.01524, 0.01545, 0.01562, 0.01569" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01759, 0.01755, 0.01772, 0.01796, 0.01811, 0.01821", \
            "0.01729, 0.01725, 0.01745, 0.01772, 0.01786, 0.01791", \
            "0.01722, 0.01718, 0.01737, 0.01763, 0.01777, 0.01783", \
            "0.018, 0.01797, 0.01816, 0.01843, 0.01858, 0.01862", \
            "0.01952, 0.01948, 0.01963, 0.0199, 0.02006, 0.02012" \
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
