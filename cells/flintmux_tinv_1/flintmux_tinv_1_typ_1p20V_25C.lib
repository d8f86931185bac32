/* flintmux_tinv_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_1_typ_1p20V_25C) {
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
  operating_conditions (flintmux_tinv_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_tinv_1_typ_1p20V_25C;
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
  cell (flintmux_tinv_1) {
    area : 9.072;
    cell_footprint : "tinv";
    cell_leakage_power : 83.92;
    leakage_power () {
      value : 103.8;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 61.63;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 115;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 55.27;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.001;
      three_state : "TE_B";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04267, 0.07401, 0.1826, 0.4669, 1.106, 2.171", \
            "0.06725, 0.09948, 0.2088, 0.4943, 1.134, 2.2", \
            "0.1033, 0.1618, 0.2942, 0.5795, 1.22, 2.286", \
            "0.165, 0.27, 0.5216, 0.9237, 1.568, 2.632", \
            "0.2074, 0.3474, 0.6867, 1.248, 2.041, 3.1" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03283, 0.07248, 0.2211, 0.6172, 1.509, 2.994", \
            "0.04504, 0.07567, 0.2213, 0.6174, 1.509, 2.994", \
            "0.08507, 0.1267, 0.2408, 0.6175, 1.509, 2.994", \
            "0.1807, 0.2566, 0.4373, 0.7439, 1.522, 2.994", \
            "0.2788, 0.3803, 0.6262, 1.027, 1.7, 3.021" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03252, 0.05346, 0.126, 0.3164, 0.745, 1.459", \
            "0.05726, 0.08267, 0.156, 0.347, 0.776, 1.491", \
            "0.09256, 0.141, 0.2471, 0.4402, 0.8695, 1.584", \
            "0.1513, 0.2449, 0.4585, 0.7853, 1.247, 1.96", \
            "0.1884, 0.3173, 0.6161, 1.085, 1.724, 2.465" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02043, 0.04592, 0.1413, 0.3953, 0.967, 1.919", \
            "0.03345, 0.05152, 0.1415, 0.3958, 0.967, 1.919", \
            "0.07064, 0.1002, 0.1709, 0.3966, 0.9669, 1.919", \
            "0.1673, 0.2275, 0.3597, 0.5643, 1.01, 1.919", \
            "0.2667, 0.353, 0.5425, 0.8294, 1.244, 2.006" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04025, 0.06864, 0.175, 0.4585, 1.098, 2.163", \
            "0.06623, 0.09629, 0.2028, 0.4868, 1.126, 2.191", \
            "0.09989, 0.1506, 0.2768, 0.5614, 1.201, 2.266", \
            "0.08377, 0.2063, 0.4576, 0.8428, 1.497, 2.563", \
            "-0.04821, 0.1534, 0.5501, 1.098, 1.881, 2.958" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03276, 0.07253, 0.2213, 0.618, 1.51, 2.997", \
            "0.03917, 0.07487, 0.2218, 0.6182, 1.51, 2.997", \
            "0.07285, 0.1104, 0.2363, 0.6179, 1.51, 2.997", \
            "0.1893, 0.2488, 0.3958, 0.7146, 1.524, 2.997", \
            "0.323, 0.4075, 0.5952, 0.9414, 1.66, 3.026" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05629, 0.07567, 0.1471, 0.3383, 0.7671, 1.482", \
            "0.08587, 0.1055, 0.1774, 0.3683, 0.7969, 1.511", \
            "0.1292, 0.1503, 0.223, 0.4151, 0.8437, 1.558", \
            "0.201, 0.2286, 0.3054, 0.4973, 0.9268, 1.641", \
            "0.2463, 0.2817, 0.3673, 0.5625, 0.9929, 1.708" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02157, 0.04635, 0.1414, 0.3956, 0.9675, 1.921", \
            "0.02233, 0.04675, 0.1416, 0.396, 0.9675, 1.921", \
            "0.02579, 0.04907, 0.1426, 0.3963, 0.9675, 1.921", \
            "0.03821, 0.05956, 0.1462, 0.3974, 0.9686, 1.921", \
            "0.05166, 0.07343, 0.1548, 0.4009, 0.9698, 1.922" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03768, 0.03768, 0.03768, 0.03768, 0.03768, 0.03768", \
            "0.06567, 0.06567, 0.06567, 0.06567, 0.06567, 0.06567", \
            "0.09467, 0.09467, 0.09467, 0.09467, 0.09467, 0.09467", \
            "0.1511, 0.1511, 0.1511, 0.1511, 0.1511, 0.1511", \
            "0.1893, 0.1893, 0.1893, 0.1893, 0.1893, 0.1893" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01866, 0.01866, 0.01866, 0.01866, 0.01866, 0.01866", \
            "0.03858, 0.03858, 0.03858, 0.03858, 0.03858, 0.03858", \
            "0.07003, 0.07003, 0.07003, 0.07003, 0.07003, 0.07003", \
            "0.1683, 0.1683, 0.1683, 0.1683, 0.1683, 0.1683", \
            "0.2731, 0.2731, 0.2731, 0.2731, 0.2731, 0.2731" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02316, 0.02316, 0.02316, 0.02316, 0.02316, 0.02316", \
            "0.02395, 0.02395, 0.02395, 0.02395, 0.02395, 0.02395", \
            "0.03234, 0.03234, 0.03234, 0.03234, 0.03234, 0.03234", \
            "0.07109, 0.07109, 0.07109, 0.07109, 0.07109, 0.07109", \
            "0.1232, 0.1232, 0.1232, 0.1232, 0.1232, 0.1232" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02724, 0.02724, 0.02724, 0.02724, 0.02724, 0.02724", \
            "0.07933, 0.07933, 0.07933, 0.07933, 0.07933, 0.07933", \
            "0.242, 0.242, 0.242, 0.242, 0.242, 0.242", \
            "0.8996, 0.8996, 0.8996, 0.8996, 0.8996, 0.8996", \
            "1.777, 1.777, 1.777, 1.777, 1.777, 1.777" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.005235, 0.00554, 0.005756, 0.005703, 0.005527, 0.005536", \
            "0.005012, 0.005154, 0.005474, 0.005726, 0.005796, 0.005787", \
            "0.005383, 0.005298, 0.005306, 0.005503, 0.005676, 0.005749", \
            "0.007815, 0.007317, 0.006582, 0.006029, 0.005805, 0.00578", \
            "0.0115, 0.01065, 0.009192, 0.007798, 0.006802, 0.006324" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.001061, -0.0007728, -0.0005944, -0.0005388, -0.0005163, -0.0005112", \
            "-0.001366, -0.001157, -0.0008083, -0.0006224, -0.000551, -0.0005252", \
            "-0.001055, -0.001112, -0.001004, -0.0007736, -0.000626, -0.0005618", \
            "0.001381, 0.0008649, 0.0001234, -0.0003427, -0.0004867, -0.000505", \
            "0.00508, 0.00423, 0.002696, 0.001311, 0.0004266, 0.00001981" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01213, 0.01211, 0.01206, 0.012, 0.01223, 0.01223", \
            "0.01205, 0.01206, 0.01206, 0.01212, 0.01212, 0.01212", \
            "0.01256, 0.01256, 0.01258, 0.01261, 0.01261, 0.01261", \
            "0.01548, 0.01547, 0.01548, 0.01546, 0.01546, 0.01546", \
            "0.01978, 0.01977, 0.01977, 0.01977, 0.01977, 0.01977" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.009495, 0.009494, 0.009492, 0.009423, 0.009578, 0.009578", \
            "0.00941, 0.009415, 0.009458, 0.009387, 0.009394, 0.009394", \
            "0.009921, 0.009921, 0.009921, 0.009916, 0.009918, 0.009919", \
            "0.01282, 0.01282, 0.01282, 0.01281, 0.01281, 0.01281", \
            "0.01709, 0.01709, 0.0171, 0.0171, 0.0171, 0.0171" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003063;
      rise_capacitance : 0.003067;
      rise_capacitance_range (0.001864, 0.004271);
      fall_capacitance : 0.003058;
      fall_capacitance_range (0.001845, 0.004271);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0007604");
        }
        fall_power (scalar) {
          values ("0.0007554");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005242;
      rise_capacitance : 0.005242;
      rise_capacitance_range (0.005212, 0.005271);
      fall_capacitance : 0.005242;
      fall_capacitance_range (0.005213, 0.005272);
    }
  }
}
