/* flintmux_tinv_4_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_4_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_tinv_4_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_tinv_4_fast_1p32V_m40C;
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
  cell (flintmux_tinv_4) {
    area : 19.9584;
    cell_footprint : "tinv";
    cell_leakage_power : 486.5;
    leakage_power () {
      value : 995.3;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 69.09;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 837.5;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 44.07;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.004;
      three_state : "TE_B";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02632, 0.04697, 0.116, 0.2961, 0.7002, 1.373", \
            "0.04147, 0.07103, 0.1486, 0.3307, 0.7352, 1.408", \
            "0.06112, 0.1069, 0.2187, 0.4277, 0.8384, 1.512", \
            "0.09577, 0.1736, 0.3577, 0.6798, 1.199, 1.919", \
            "0.1194, 0.2221, 0.464, 0.8795, 1.534, 2.375" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01992, 0.04461, 0.1399, 0.3944, 0.967, 1.921", \
            "0.03499, 0.06062, 0.1481, 0.3971, 0.9688, 1.923", \
            "0.06193, 0.09815, 0.1963, 0.4273, 0.9762, 1.924", \
            "0.1358, 0.1954, 0.3416, 0.6183, 1.14, 2.016", \
            "0.2164, 0.2949, 0.4833, 0.8216, 1.401, 2.264" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02355, 0.03858, 0.08701, 0.2135, 0.4978, 0.971", \
            "0.0378, 0.06251, 0.1231, 0.2538, 0.5384, 1.012", \
            "0.0552, 0.0957, 0.1894, 0.3546, 0.6552, 1.131", \
            "0.08142, 0.1537, 0.3182, 0.5912, 1.012, 1.566", \
            "0.09414, 0.191, 0.4129, 0.777, 1.326, 2.005" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01506, 0.03144, 0.0954, 0.2672, 0.654, 1.298", \
            "0.02903, 0.0477, 0.1077, 0.2726, 0.6561, 1.3", \
            "0.05548, 0.08337, 0.1554, 0.3141, 0.6752, 1.305", \
            "0.129, 0.1804, 0.2949, 0.4997, 0.8682, 1.453", \
            "0.2091, 0.28, 0.4364, 0.6937, 1.119, 1.724" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02783, 0.04661, 0.1142, 0.2939, 0.6976, 1.37", \
            "0.04322, 0.06907, 0.1431, 0.3239, 0.7273, 1.4", \
            "0.04336, 0.08978, 0.1947, 0.3958, 0.8045, 1.477", \
            "-0.06942, 0.04239, 0.2591, 0.5754, 1.07, 1.779", \
            "-0.3018, -0.1217, 0.2181, 0.6777, 1.308, 2.112" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01855, 0.04327, 0.1379, 0.3924, 0.9652, 1.92", \
            "0.02921, 0.05413, 0.1437, 0.3934, 0.9653, 1.92", \
            "0.05762, 0.08832, 0.179, 0.4135, 0.9702, 1.92", \
            "0.1499, 0.2022, 0.3232, 0.5638, 1.082, 1.979", \
            "0.2541, 0.3282, 0.4891, 0.7634, 1.287, 2.151" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04964, 0.06361, 0.1114, 0.2379, 0.5235, 0.9961", \
            "0.07519, 0.09014, 0.1385, 0.2662, 0.5495, 1.022", \
            "0.1097, 0.1274, 0.1776, 0.3045, 0.5887, 1.062", \
            "0.167, 0.1934, 0.2522, 0.3812, 0.6657, 1.139", \
            "0.2013, 0.2363, 0.3063, 0.441, 0.7282, 1.202" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01349, 0.02967, 0.09288, 0.2646, 0.6513, 1.296", \
            "0.01522, 0.03097, 0.09333, 0.265, 0.6514, 1.296", \
            "0.02006, 0.03487, 0.09476, 0.2655, 0.6516, 1.296", \
            "0.0335, 0.04815, 0.1025, 0.2676, 0.6523, 1.296", \
            "0.04685, 0.06236, 0.1148, 0.2739, 0.6556, 1.297" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03749, 0.03749, 0.03749, 0.03749, 0.03749, 0.03749", \
            "0.05985, 0.05985, 0.05985, 0.05985, 0.05985, 0.05985", \
            "0.09066, 0.09066, 0.09066, 0.09066, 0.09066, 0.09066", \
            "0.1477, 0.1477, 0.1477, 0.1477, 0.1477, 0.1477", \
            "0.1879, 0.1879, 0.1879, 0.1879, 0.1879, 0.1879" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02065, 0.02065, 0.02065, 0.02065, 0.02065, 0.02065", \
            "0.03588, 0.03588, 0.03588, 0.03588, 0.03588, 0.03588", \
            "0.06821, 0.06821, 0.06821, 0.06821, 0.06821, 0.06821", \
            "0.1614, 0.1614, 0.1614, 0.1614, 0.1614, 0.1614", \
            "0.2606, 0.2606, 0.2606, 0.2606, 0.2606, 0.2606" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01897, 0.01897, 0.01897, 0.01897, 0.01897, 0.01897", \
            "0.02323, 0.02323, 0.02323, 0.02323, 0.02323, 0.02323", \
            "0.0453, 0.0453, 0.0453, 0.0453, 0.0453, 0.0453", \
            "0.1353, 0.1353, 0.1353, 0.1353, 0.1353, 0.1353", \
            "0.254, 0.254, 0.254, 0.254, 0.254, 0.254" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02262, 0.02262, 0.02262, 0.02262, 0.02262, 0.02262", \
            "0.07482, 0.07482, 0.07482, 0.07482, 0.07482, 0.07482", \
            "0.2397, 0.2397, 0.2397, 0.2397, 0.2397, 0.2397", \
            "0.9014, 0.9014, 0.9014, 0.9014, 0.9014, 0.9014", \
            "1.783, 1.783, 1.783, 1.783, 1.783, 1.783" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01912, 0.02065, 0.02192, 0.02214, 0.0226, 0.02268", \
            "0.02001, 0.01986, 0.02064, 0.02149, 0.02196, 0.02215", \
            "0.02686, 0.02474, 0.02263, 0.02192, 0.02203, 0.02221", \
            "0.05752, 0.0527, 0.04388, 0.03546, 0.02949, 0.02644", \
            "0.09955, 0.09301, 0.07938, 0.063, 0.04867, 0.03933" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "-0.00588, -0.004304, -0.003205, -0.002818, -0.00267, -0.002741", \
            "-0.005462, -0.005405, -0.004282, -0.003331, -0.002897, -0.00274", \
            "0.0009144, -0.001284, -0.003031, -0.003223, -0.002992, -0.002834", \
            "0.03076, 0.02551, 0.01597, 0.007901, 0.00303, 0.000694", \
            "0.07203, 0.0651, 0.04993, 0.03251, 0.01918, 0.01139" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04226, 0.04228, 0.04219, 0.04158, 0.042, 0.04201", \
            "0.04239, 0.04241, 0.04278, 0.0416, 0.04159, 0.0416", \
            "0.04481, 0.0448, 0.0449, 0.04512, 0.04512, 0.04512", \
            "0.05655, 0.05652, 0.05643, 0.05642, 0.05643, 0.05645", \
            "0.07309, 0.07304, 0.0729, 0.07281, 0.07286, 0.07286" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03078, 0.03078, 0.0308, 0.03051, 0.03013, 0.03081", \
            "0.03088, 0.03089, 0.03093, 0.03131, 0.03167, 0.03167", \
            "0.03321, 0.03324, 0.03324, 0.0333, 0.03323, 0.03323", \
            "0.04477, 0.04474, 0.0448, 0.04477, 0.04482, 0.04482", \
            "0.06107, 0.06113, 0.06112, 0.06114, 0.06116, 0.0612" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.009843;
      rise_capacitance : 0.00984;
      rise_capacitance_range (0.005501, 0.01418);
      fall_capacitance : 0.009846;
      fall_capacitance_range (0.005476, 0.01422);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002294");
        }
        fall_power (scalar) {
          values ("0.002299");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0113;
      rise_capacitance : 0.01129;
      rise_capacitance_range (0.01122, 0.01136);
      fall_capacitance : 0.0113;
      fall_capacitance_range (0.01121, 0.01138);
    }
  }
}
