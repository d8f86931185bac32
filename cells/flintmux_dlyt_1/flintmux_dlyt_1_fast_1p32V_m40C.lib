/* flintmux_dlyt_1: VBN, VBP held by flintmux_dlybias_1 at VCTRL = 0.70 x VDD (control point 'mid', the nominal one) */
/* flintmux_dlyt_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dlyt_1_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_dlyt_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_dlyt_1_fast_1p32V_m40C;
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
    cell_leakage_power : 252.1;
    leakage_power () {
      value : 298.2;
      when : "!A";
    }
    leakage_power () {
      value : 206;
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
            "0.4002, 0.4183, 0.4627, 0.5427, 0.702, 0.9651", \
            "0.4099, 0.4281, 0.4725, 0.5529, 0.7137, 0.9755", \
            "0.4533, 0.4715, 0.5159, 0.5962, 0.7562, 1.018", \
            "0.5755, 0.5936, 0.638, 0.7183, 0.8782, 1.14", \
            "0.6905, 0.7087, 0.7531, 0.8333, 0.9931, 1.255" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04653, 0.05854, 0.09311, 0.1818, 0.4032, 0.7852", \
            "0.0466, 0.05859, 0.09321, 0.1822, 0.4035, 0.7852", \
            "0.04663, 0.0586, 0.09322, 0.1822, 0.4035, 0.7853", \
            "0.04666, 0.05861, 0.09335, 0.1821, 0.4035, 0.7852", \
            "0.04683, 0.0588, 0.09346, 0.1823, 0.4034, 0.7852" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.3826, 0.399, 0.4379, 0.5079, 0.6432, 0.8639", \
            "0.3936, 0.4098, 0.4488, 0.5191, 0.6553, 0.8747", \
            "0.4277, 0.4438, 0.4828, 0.5531, 0.6889, 0.9084", \
            "0.5035, 0.5196, 0.5587, 0.6289, 0.7647, 0.9842", \
            "0.5557, 0.5718, 0.6109, 0.6812, 0.8169, 1.036" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04028, 0.05029, 0.07911, 0.1508, 0.3247, 0.6269", \
            "0.04031, 0.05039, 0.07923, 0.1511, 0.3253, 0.6269", \
            "0.04038, 0.05039, 0.07937, 0.1511, 0.3253, 0.6268", \
            "0.04052, 0.05046, 0.07944, 0.1509, 0.3249, 0.6268", \
            "0.04072, 0.05081, 0.07969, 0.1515, 0.3254, 0.6269" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01638, 0.01695, 0.01661, 0.01669, 0.01691, 0.01701", \
            "0.0173, 0.01666, 0.01633, 0.01644, 0.01666, 0.01673", \
            "0.0177, 0.01706, 0.01672, 0.01681, 0.01703, 0.0171", \
            "0.02102, 0.02038, 0.02004, 0.02013, 0.02032, 0.0204", \
            "0.0262, 0.02555, 0.02521, 0.02529, 0.02547, 0.02555" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02072, 0.02199, 0.02186, 0.02205, 0.02216, 0.02206", \
            "0.02229, 0.02178, 0.02164, 0.02186, 0.02203, 0.02198", \
            "0.02274, 0.02221, 0.02207, 0.02229, 0.0225, 0.02248", \
            "0.02613, 0.0256, 0.02545, 0.02567, 0.02587, 0.02592", \
            "0.03133, 0.03079, 0.03063, 0.03084, 0.03104, 0.0311" \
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
