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
            "0.5222, 0.5488, 0.6111, 0.7308, 0.9803, 1.394", \
            "0.5352, 0.5619, 0.6243, 0.7445, 0.9944, 1.408", \
            "0.5942, 0.6209, 0.6834, 0.8035, 1.053, 1.466", \
            "0.758, 0.7846, 0.8471, 0.9671, 1.217, 1.63", \
            "0.9072, 0.9339, 0.9964, 1.116, 1.366, 1.779" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06057, 0.0776, 0.1288, 0.2728, 0.6245, 1.222", \
            "0.06062, 0.0777, 0.1291, 0.2731, 0.6247, 1.223", \
            "0.06062, 0.0777, 0.1291, 0.2733, 0.6248, 1.223", \
            "0.06072, 0.0777, 0.1291, 0.2733, 0.6247, 1.223", \
            "0.06097, 0.07798, 0.1293, 0.2733, 0.6248, 1.223" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.4851, 0.5116, 0.5647, 0.6648, 0.8655, 1.195", \
            "0.5052, 0.5278, 0.581, 0.6818, 0.8828, 1.212", \
            "0.5608, 0.5834, 0.6366, 0.7374, 0.9386, 1.268", \
            "0.6786, 0.7012, 0.7544, 0.8551, 1.056, 1.385", \
            "0.7639, 0.7865, 0.8398, 0.9405, 1.141, 1.471" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05007, 0.06389, 0.1053, 0.2134, 0.4717, 0.9143", \
            "0.0501, 0.06395, 0.1054, 0.2135, 0.4718, 0.9143", \
            "0.05021, 0.06401, 0.1055, 0.2139, 0.4718, 0.9143", \
            "0.05023, 0.06403, 0.1056, 0.2136, 0.4718, 0.9143", \
            "0.05054, 0.06432, 0.1058, 0.2141, 0.4718, 0.9143" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.006371, 0.01329, 0.01336, 0.0136, 0.01376, 0.01386", \
            "0.01313, 0.01302, 0.01309, 0.01332, 0.01348, 0.01355", \
            "0.01306, 0.01295, 0.01301, 0.01324, 0.01342, 0.01349", \
            "0.01392, 0.0138, 0.01387, 0.01409, 0.01426, 0.01433", \
            "0.01551, 0.01539, 0.01545, 0.01567, 0.01584, 0.01592" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.008136, 0.01748, 0.01766, 0.01793, 0.01794, 0.01799", \
            "0.01728, 0.01725, 0.01744, 0.0177, 0.01782, 0.01777", \
            "0.01723, 0.01719, 0.01738, 0.01764, 0.01775, 0.01776", \
            "0.01811, 0.01807, 0.01825, 0.01851, 0.01865, 0.01867", \
            "0.01972, 0.01967, 0.01985, 0.02011, 0.02025, 0.02029" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002997;
      rise_capacitance : 0.002997;
      rise_capacitance_range (0.002997, 0.002997);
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
