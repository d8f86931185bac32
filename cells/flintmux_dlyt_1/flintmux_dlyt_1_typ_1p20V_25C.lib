/* flintmux_dlyt_1: VBN, VBP held by flintmux_dlybias_1 at VCTRL = 0.70 x VDD (control point 'mid', the nominal one) */
/* flintmux_dlyt_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dlyt_1_typ_1p20V_25C) {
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
  operating_conditions (flintmux_dlyt_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_dlyt_1_typ_1p20V_25C;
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
    cell_leakage_power : 148.2;
    leakage_power () {
      value : 158.8;
      when : "!A";
    }
    leakage_power () {
      value : 137.5;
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
            "0.7136, 0.7448, 0.8178, 0.944, 1.194, 1.608", \
            "0.7189, 0.7504, 0.8234, 0.9506, 1.201, 1.614", \
            "0.7649, 0.7963, 0.8693, 0.9963, 1.246, 1.659", \
            "0.997, 1.028, 1.101, 1.228, 1.478, 1.891", \
            "1.286, 1.317, 1.39, 1.517, 1.767, 2.18" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08012, 0.09923, 0.1516, 0.2866, 0.6301, 1.226", \
            "0.08026, 0.09929, 0.1517, 0.2871, 0.6303, 1.226", \
            "0.08029, 0.09924, 0.1519, 0.287, 0.6303, 1.226", \
            "0.08031, 0.09937, 0.1519, 0.2871, 0.6301, 1.226", \
            "0.08065, 0.09972, 0.1521, 0.2874, 0.6303, 1.226" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.677, 0.7039, 0.7661, 0.8734, 1.077, 1.407", \
            "0.6822, 0.7093, 0.7716, 0.88, 1.083, 1.412", \
            "0.7236, 0.7507, 0.813, 0.9209, 1.124, 1.453", \
            "0.9135, 0.9406, 1.003, 1.111, 1.314, 1.643", \
            "1.112, 1.14, 1.202, 1.31, 1.513, 1.842" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06796, 0.08347, 0.1254, 0.2279, 0.4792, 0.9186", \
            "0.06801, 0.08344, 0.1255, 0.2282, 0.4793, 0.9186", \
            "0.06807, 0.08357, 0.1255, 0.2284, 0.4794, 0.9186", \
            "0.06828, 0.0838, 0.1256, 0.2281, 0.4793, 0.9186", \
            "0.0691, 0.08453, 0.1264, 0.2292, 0.4797, 0.9187" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01383, 0.01354, 0.01346, 0.01355, 0.01369, 0.01376", \
            "0.01356, 0.01323, 0.01314, 0.01329, 0.01347, 0.01356", \
            "0.01342, 0.0131, 0.01299, 0.01314, 0.01332, 0.01341", \
            "0.01468, 0.01436, 0.01425, 0.01439, 0.01456, 0.01465", \
            "0.01783, 0.0175, 0.01739, 0.01752, 0.01769, 0.01778" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01787, 0.01761, 0.0176, 0.01783, 0.01803, 0.01814", \
            "0.01763, 0.01739, 0.01742, 0.01764, 0.01778, 0.01784", \
            "0.01751, 0.01728, 0.0173, 0.01753, 0.01769, 0.01776", \
            "0.01876, 0.01852, 0.01854, 0.01876, 0.01892, 0.01899", \
            "0.02198, 0.02172, 0.02173, 0.02195, 0.02211, 0.02219" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002995;
      rise_capacitance : 0.002994;
      rise_capacitance_range (0.002994, 0.002994);
      fall_capacitance : 0.002995;
      fall_capacitance_range (0.002995, 0.002995);
    }
    pin (VBN) {
      direction : "input";
    }
    pin (VBP) {
      direction : "input";
    }
  }
}
