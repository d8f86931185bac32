/* flintmux_dlyt_1: VBN, VBP held by flintmux_dlybias_1 at VCTRL = 0.40 x VDD (control point 'min') */
/* flintmux_dlyt_1_fast_1p32V_m40C_vctrl_min: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dlyt_1_fast_1p32V_m40C_vctrl_min) {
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
  operating_conditions (flintmux_dlyt_1_fast_1p32V_m40C_vctrl_min) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_dlyt_1_fast_1p32V_m40C_vctrl_min;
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
    cell_leakage_power : 238.6;
    leakage_power () {
      value : 284.7;
      when : "!A";
    }
    leakage_power () {
      value : 192.5;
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
            "1.311, 1.336, 1.412, 1.543, 1.737, 1.999", \
            "1.296, 1.323, 1.398, 1.53, 1.723, 1.985", \
            "1.309, 1.335, 1.411, 1.543, 1.737, 1.998", \
            "1.459, 1.486, 1.561, 1.694, 1.887, 2.148", \
            "1.711, 1.738, 1.813, 1.945, 2.139, 2.4" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1441, 0.157, 0.2063, 0.3025, 0.4781, 0.8162", \
            "0.1443, 0.1574, 0.2065, 0.3032, 0.4783, 0.8162", \
            "0.1443, 0.1572, 0.2065, 0.3032, 0.478, 0.8163", \
            "0.1445, 0.1571, 0.2066, 0.3029, 0.4785, 0.8163", \
            "0.1448, 0.1577, 0.2068, 0.3035, 0.4786, 0.8163" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "1.342, 1.366, 1.44, 1.565, 1.747, 1.975", \
            "1.322, 1.348, 1.422, 1.547, 1.728, 1.956", \
            "1.326, 1.352, 1.426, 1.552, 1.732, 1.961", \
            "1.425, 1.452, 1.525, 1.651, 1.832, 2.06", \
            "1.631, 1.658, 1.731, 1.857, 2.038, 2.267" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1438, 0.1567, 0.2008, 0.284, 0.4246, 0.6766", \
            "0.144, 0.1568, 0.2011, 0.2842, 0.4246, 0.6765", \
            "0.1442, 0.157, 0.2011, 0.2843, 0.4245, 0.6766", \
            "0.1437, 0.1566, 0.2006, 0.2841, 0.4241, 0.6764", \
            "0.1454, 0.1582, 0.2017, 0.2849, 0.4249, 0.6767" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02724, 0.025, 0.02106, 0.01886, 0.01801, 0.01773", \
            "0.02696, 0.02474, 0.02082, 0.01867, 0.01782, 0.01754", \
            "0.02695, 0.02473, 0.0208, 0.01862, 0.01777, 0.01749", \
            "0.02947, 0.02725, 0.02332, 0.02114, 0.02028, 0.02", \
            "0.03538, 0.03316, 0.02922, 0.02704, 0.02618, 0.0259" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03269, 0.03056, 0.02654, 0.02412, 0.02342, 0.02321", \
            "0.03242, 0.03032, 0.02628, 0.02387, 0.02311, 0.02289", \
            "0.03242, 0.03032, 0.02629, 0.02389, 0.02314, 0.02292", \
            "0.03443, 0.03233, 0.02831, 0.02592, 0.02518, 0.02496", \
            "0.04038, 0.03828, 0.03421, 0.03178, 0.03102, 0.03078" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003075;
      rise_capacitance : 0.003082;
      rise_capacitance_range (0.003082, 0.003082);
      fall_capacitance : 0.003067;
      fall_capacitance_range (0.003067, 0.003067);
    }
    pin (VBN) {
      direction : "input";
    }
    pin (VBP) {
      direction : "input";
    }
  }
}
