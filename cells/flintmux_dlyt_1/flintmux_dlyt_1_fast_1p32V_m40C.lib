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
            "0.402, 0.4202, 0.4645, 0.5445, 0.7035, 0.9669", \
            "0.4135, 0.4317, 0.4761, 0.5565, 0.7173, 0.9792", \
            "0.4529, 0.4711, 0.5154, 0.5958, 0.7558, 1.018", \
            "0.5683, 0.5864, 0.6308, 0.7111, 0.8709, 1.133", \
            "0.6767, 0.6949, 0.7393, 0.8195, 0.9793, 1.241" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04652, 0.05853, 0.0931, 0.1819, 0.4031, 0.785", \
            "0.0466, 0.05857, 0.0933, 0.1822, 0.4035, 0.7853", \
            "0.0466, 0.05857, 0.0933, 0.1822, 0.4035, 0.7852", \
            "0.04667, 0.05866, 0.09337, 0.1821, 0.4033, 0.7853", \
            "0.04684, 0.05881, 0.09339, 0.1823, 0.4035, 0.7852" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.3842, 0.4004, 0.4394, 0.5094, 0.6444, 0.8655", \
            "0.3959, 0.4121, 0.4511, 0.5214, 0.658, 0.8775", \
            "0.4275, 0.4436, 0.4826, 0.5529, 0.6891, 0.9087", \
            "0.5012, 0.5173, 0.5564, 0.6266, 0.7624, 0.9818", \
            "0.5525, 0.5686, 0.6077, 0.678, 0.8136, 1.033" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04027, 0.05029, 0.0791, 0.1508, 0.3248, 0.6269", \
            "0.04037, 0.05039, 0.07933, 0.1512, 0.3254, 0.6269", \
            "0.0404, 0.0504, 0.07922, 0.151, 0.325, 0.6268", \
            "0.04045, 0.05049, 0.07937, 0.1513, 0.3251, 0.6269", \
            "0.04071, 0.05078, 0.07965, 0.1513, 0.325, 0.6268" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01764, 0.017, 0.01668, 0.0168, 0.01691, 0.01697", \
            "0.01731, 0.01667, 0.01634, 0.01645, 0.0167, 0.01678", \
            "0.01764, 0.01699, 0.01666, 0.01676, 0.01697, 0.01704", \
            "0.02069, 0.02005, 0.01971, 0.01979, 0.01997, 0.02004", \
            "0.0255, 0.02485, 0.0245, 0.02457, 0.02474, 0.02482" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02257, 0.02205, 0.0219, 0.02208, 0.02224, 0.02235", \
            "0.0223, 0.02178, 0.02164, 0.02187, 0.0221, 0.02218", \
            "0.02267, 0.02215, 0.02201, 0.02224, 0.02247, 0.02255", \
            "0.02573, 0.02521, 0.02508, 0.02532, 0.02554, 0.02559", \
            "0.03049, 0.02996, 0.02982, 0.03007, 0.03031, 0.0304" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003096;
      rise_capacitance : 0.003096;
      rise_capacitance_range (0.003096, 0.003096);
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
