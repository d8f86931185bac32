/* flintmux_tbuf_16_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_16_slow_1p08V_125C) {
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
  operating_conditions (flintmux_tbuf_16_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_tbuf_16_slow_1p08V_125C;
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
  cell (flintmux_tbuf_16) {
    area : 38.1024;
    cell_footprint : "tbuf";
    cell_leakage_power : 4173;
    leakage_power () {
      value : 5379;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 3636;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 4668;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 3008;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "A";
      min_capacitance : 0.016;
      three_state : "TE_B";
      max_capacitance : 4.8;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1452, 0.19, 0.3168, 0.6406, 1.367, 2.578", \
            "0.1948, 0.2413, 0.3697, 0.6935, 1.42, 2.63", \
            "0.3176, 0.3766, 0.5106, 0.8349, 1.561, 2.771", \
            "0.6367, 0.752, 0.9501, 1.283, 2.008, 3.218", \
            "0.942, 1.114, 1.41, 1.798, 2.526, 3.734" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04255, 0.08629, 0.2536, 0.7142, 1.754, 3.487", \
            "0.04798, 0.09009, 0.2549, 0.7144, 1.754, 3.487", \
            "0.07401, 0.1107, 0.2627, 0.7161, 1.754, 3.487", \
            "0.1622, 0.2175, 0.3352, 0.7333, 1.759, 3.489", \
            "0.2484, 0.3337, 0.4701, 0.7933, 1.77, 3.493" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1657, 0.2103, 0.3189, 0.5715, 1.132, 2.063", \
            "0.2043, 0.25, 0.36, 0.613, 1.173, 2.105", \
            "0.3174, 0.3713, 0.4888, 0.7446, 1.304, 2.236", \
            "0.6315, 0.7238, 0.8968, 1.174, 1.736, 2.667", \
            "0.9587, 1.095, 1.354, 1.704, 2.279, 3.211" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04734, 0.08243, 0.2012, 0.5278, 1.276, 2.525", \
            "0.05128, 0.08566, 0.2032, 0.5283, 1.276, 2.525", \
            "0.0727, 0.1043, 0.2148, 0.5325, 1.277, 2.525", \
            "0.1495, 0.1973, 0.2957, 0.568, 1.289, 2.53", \
            "0.233, 0.3063, 0.4311, 0.659, 1.315, 2.539" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1961, 0.2379, 0.3573, 0.6639, 1.348, 2.487", \
            "0.2338, 0.2758, 0.396, 0.7018, 1.385, 2.525", \
            "0.3167, 0.3588, 0.4785, 0.7832, 1.467, 2.606", \
            "0.5071, 0.5509, 0.6712, 0.9757, 1.659, 2.799", \
            "0.6816, 0.7295, 0.8521, 1.156, 1.84, 2.979" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04559, 0.08917, 0.2546, 0.7143, 1.754, 3.488", \
            "0.0457, 0.0894, 0.2551, 0.7144, 1.754, 3.488", \
            "0.04621, 0.08962, 0.2553, 0.7143, 1.754, 3.488", \
            "0.05014, 0.09256, 0.2558, 0.7144, 1.754, 3.488", \
            "0.05879, 0.09965, 0.2589, 0.7149, 1.754, 3.488" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.175, 0.2184, 0.3253, 0.5746, 1.126, 2.044", \
            "0.213, 0.2568, 0.3644, 0.6131, 1.164, 2.082", \
            "0.3237, 0.3728, 0.4845, 0.7339, 1.285, 2.202", \
            "0.6062, 0.6918, 0.8391, 1.1, 1.651, 2.568", \
            "0.8692, 1.002, 1.212, 1.507, 2.062, 2.978" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05061, 0.08562, 0.2027, 0.5281, 1.276, 2.525", \
            "0.05185, 0.08669, 0.2033, 0.5282, 1.276, 2.525", \
            "0.06426, 0.09695, 0.2096, 0.5302, 1.276, 2.525", \
            "0.1407, 0.1703, 0.26, 0.55, 1.282, 2.527", \
            "0.2321, 0.2718, 0.3543, 0.5995, 1.296, 2.533" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05665, 0.05665, 0.05665, 0.05665, 0.05665, 0.05665", \
            "0.1006, 0.1006, 0.1006, 0.1006, 0.1006, 0.1006", \
            "0.1935, 0.1935, 0.1935, 0.1935, 0.1935, 0.1935", \
            "0.4187, 0.4187, 0.4187, 0.4187, 0.4187, 0.4187", \
            "0.5986, 0.5986, 0.5986, 0.5986, 0.5986, 0.5986" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03369, 0.03369, 0.03369, 0.03369, 0.03369, 0.03369", \
            "0.06162, 0.06162, 0.06162, 0.06162, 0.06162, 0.06162", \
            "0.1471, 0.1471, 0.1471, 0.1471, 0.1471, 0.1471", \
            "0.4529, 0.4529, 0.4529, 0.4529, 0.4529, 0.4529", \
            "0.8196, 0.8196, 0.8196, 0.8196, 0.8196, 0.8196" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1144, 0.1144, 0.1144, 0.1144, 0.1144, 0.1144", \
            "0.1518, 0.1518, 0.1518, 0.1518, 0.1518, 0.1518", \
            "0.2297, 0.2297, 0.2297, 0.2297, 0.2297, 0.2297", \
            "0.4201, 0.4201, 0.4201, 0.4201, 0.4201, 0.4201", \
            "0.5824, 0.5824, 0.5824, 0.5824, 0.5824, 0.5824" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05011, 0.05011, 0.05011, 0.05011, 0.05011, 0.05011", \
            "0.0527, 0.0527, 0.0527, 0.0527, 0.0527, 0.0527", \
            "0.06587, 0.06587, 0.06587, 0.06587, 0.06587, 0.06587", \
            "0.1279, 0.1279, 0.1279, 0.1279, 0.1279, 0.1279", \
            "0.1966, 0.1966, 0.1966, 0.1966, 0.1966, 0.1966" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03101, 0.03302, 0.03453, 0.03421, 0.03402, 0.03402", \
            "0.0285, 0.03014, 0.03198, 0.0328, 0.033, 0.03305", \
            "0.02746, 0.02851, 0.03025, 0.03155, 0.03208, 0.03227", \
            "0.03873, 0.0386, 0.03967, 0.04115, 0.04225, 0.04279", \
            "0.06194, 0.06072, 0.06112, 0.06264, 0.06401, 0.06481" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05328, 0.05568, 0.05698, 0.05704, 0.05716, 0.05713", \
            "0.05097, 0.05302, 0.05489, 0.05566, 0.05584, 0.05593", \
            "0.05047, 0.05145, 0.05339, 0.05458, 0.05508, 0.05527", \
            "0.06365, 0.0617, 0.06186, 0.06319, 0.06417, 0.06467", \
            "0.08905, 0.08537, 0.08379, 0.08485, 0.0862, 0.08696" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05109, 0.05106, 0.05117, 0.05096, 0.05096, 0.05095", \
            "0.05021, 0.05019, 0.05041, 0.05015, 0.05014, 0.05013", \
            "0.05004, 0.05006, 0.05009, 0.05026, 0.05027, 0.05027", \
            "0.05328, 0.05328, 0.05331, 0.0533, 0.0533, 0.05329", \
            "0.06003, 0.05999, 0.05994, 0.05993, 0.05992, 0.05991" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05398, 0.05398, 0.0539, 0.05366, 0.05384, 0.05384", \
            "0.05275, 0.05277, 0.05288, 0.05272, 0.05272, 0.05272", \
            "0.05268, 0.05269, 0.05271, 0.05278, 0.05278, 0.05278", \
            "0.06026, 0.06043, 0.06059, 0.06069, 0.06072, 0.06073", \
            "0.07698, 0.0774, 0.07805, 0.07856, 0.07881, 0.07889" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01645;
      rise_capacitance : 0.01639;
      rise_capacitance_range (0.01238, 0.0204);
      fall_capacitance : 0.01652;
      fall_capacitance_range (0.01262, 0.02042);
      internal_power () {
        rise_power (scalar) {
          values ("-0.006253");
        }
        fall_power (scalar) {
          values ("0.006939");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01741;
      rise_capacitance : 0.0174;
      rise_capacitance_range (0.01617, 0.01863);
      fall_capacitance : 0.01741;
      fall_capacitance_range (0.01618, 0.01864);
    }
  }
}
