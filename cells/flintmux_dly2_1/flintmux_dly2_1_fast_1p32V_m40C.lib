/* flintmux_dly2_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dly2_1_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_dly2_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_dly2_1_fast_1p32V_m40C;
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
  cell (flintmux_dly2_1) {
    area : 10.8864;
    cell_footprint : "dly2";
    cell_leakage_power : 230.9;
    leakage_power () {
      value : 384.1;
      when : "!A";
    }
    leakage_power () {
      value : 77.72;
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
            "0.1692, 0.1848, 0.2249, 0.3044, 0.4645, 0.7271", \
            "0.1925, 0.2082, 0.2485, 0.3283, 0.4894, 0.7519", \
            "0.242, 0.2587, 0.3013, 0.3837, 0.5468, 0.8103", \
            "0.2928, 0.3125, 0.3624, 0.4524, 0.62, 0.8866", \
            "0.2786, 0.3004, 0.3575, 0.4555, 0.6287, 0.8992" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03121, 0.04347, 0.08152, 0.1784, 0.4039, 0.7865", \
            "0.03189, 0.04416, 0.08236, 0.1794, 0.4043, 0.7867", \
            "0.03827, 0.05044, 0.08856, 0.1844, 0.4081, 0.7884", \
            "0.06591, 0.07678, 0.1125, 0.2033, 0.4206, 0.7988", \
            "0.0938, 0.1042, 0.1395, 0.2252, 0.4372, 0.8111" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2561, 0.2763, 0.325, 0.4114, 0.5601, 0.7854", \
            "0.2784, 0.2976, 0.3464, 0.4331, 0.5828, 0.8083", \
            "0.3665, 0.3864, 0.4372, 0.5267, 0.6794, 0.9062", \
            "0.6126, 0.6332, 0.688, 0.7861, 0.9493, 1.185", \
            "0.872, 0.8937, 0.9523, 1.056, 1.227, 1.469" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04821, 0.06111, 0.09845, 0.1786, 0.3505, 0.6445", \
            "0.04858, 0.06147, 0.09892, 0.1797, 0.3514, 0.6451", \
            "0.0552, 0.06794, 0.1057, 0.1861, 0.3565, 0.648", \
            "0.08177, 0.09223, 0.1289, 0.2108, 0.3818, 0.672", \
            "0.1093, 0.1184, 0.1525, 0.2332, 0.4027, 0.6898" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.0008646, -0.0009778, -0.0007237, 0.0000437, -0.0001942, -0.0002432", \
            "-0.001854, -0.002026, -0.001901, -0.001426, -0.001131, -0.001137", \
            "-0.002117, -0.002503, -0.002599, -0.002398, -0.002021, -0.001933", \
            "0.001816, 0.0006419, -0.0003698, -0.0006825, -0.000677, -0.0006046", \
            "0.007925, 0.006211, 0.004176, 0.003319, 0.002997, 0.002944" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02548, 0.02478, 0.0244, 0.02435, 0.02489, 0.02474", \
            "0.02465, 0.02393, 0.02349, 0.02374, 0.02388, 0.02389", \
            "0.02501, 0.0241, 0.02337, 0.02338, 0.02354, 0.02361", \
            "0.02986, 0.02835, 0.02656, 0.02596, 0.02587, 0.02591", \
            "0.03649, 0.0346, 0.03177, 0.03048, 0.03013, 0.03004" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0127;
      rise_capacitance : 0.01269;
      rise_capacitance_range (0.01269, 0.01269);
      fall_capacitance : 0.0127;
      fall_capacitance_range (0.0127, 0.0127);
    }
  }
}
