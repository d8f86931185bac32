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
            "0.721, 0.7524, 0.8254, 0.9526, 1.203, 1.616", \
            "0.7651, 0.7966, 0.8696, 0.9966, 1.247, 1.66", \
            "0.9079, 0.9393, 1.012, 1.139, 1.39, 1.802", \
            "1.048, 1.079, 1.152, 1.279, 1.529, 1.942" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08012, 0.09923, 0.1516, 0.2866, 0.6301, 1.226", \
            "0.08023, 0.09931, 0.1519, 0.287, 0.6303, 1.226", \
            "0.08023, 0.0993, 0.1519, 0.287, 0.6303, 1.226", \
            "0.08025, 0.09931, 0.1519, 0.2869, 0.6303, 1.226", \
            "0.08031, 0.09933, 0.1519, 0.287, 0.6304, 1.226" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.677, 0.7039, 0.7661, 0.8734, 1.077, 1.407", \
            "0.6855, 0.7126, 0.7749, 0.883, 1.086, 1.416", \
            "0.7252, 0.7523, 0.8147, 0.9227, 1.126, 1.455", \
            "0.8289, 0.8559, 0.9182, 1.026, 1.229, 1.559", \
            "0.9112, 0.9383, 1.001, 1.109, 1.312, 1.641" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06796, 0.08347, 0.1254, 0.2279, 0.4792, 0.9186", \
            "0.06814, 0.08355, 0.1254, 0.2282, 0.4794, 0.9186", \
            "0.0681, 0.08362, 0.1256, 0.2286, 0.4794, 0.9186", \
            "0.06811, 0.08358, 0.1256, 0.2285, 0.4794, 0.9186", \
            "0.06833, 0.08376, 0.1258, 0.2286, 0.4795, 0.9186" \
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
            "0.01353, 0.0132, 0.0131, 0.01326, 0.01345, 0.01353", \
            "0.01343, 0.0131, 0.013, 0.01314, 0.01333, 0.01341", \
            "0.01415, 0.01383, 0.01372, 0.01386, 0.01404, 0.01413", \
            "0.01553, 0.0152, 0.01509, 0.01523, 0.0154, 0.01549" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01787, 0.0176, 0.0176, 0.01784, 0.01803, 0.01813", \
            "0.01759, 0.01736, 0.01738, 0.01762, 0.01777, 0.01784", \
            "0.01753, 0.01729, 0.01732, 0.01754, 0.01771, 0.01778", \
            "0.01827, 0.01804, 0.01807, 0.01829, 0.01845, 0.01852", \
            "0.01964, 0.01941, 0.01944, 0.01968, 0.01985, 0.01992" \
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
