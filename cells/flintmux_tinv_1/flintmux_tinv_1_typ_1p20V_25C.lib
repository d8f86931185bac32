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
    area : 10.8864;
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
            "0.04261, 0.07395, 0.1826, 0.4668, 1.106, 2.171", \
            "0.06719, 0.09942, 0.2087, 0.4942, 1.134, 2.2", \
            "0.1033, 0.1618, 0.2941, 0.5794, 1.22, 2.286", \
            "0.165, 0.2699, 0.5216, 0.9237, 1.568, 2.632", \
            "0.2073, 0.3474, 0.6867, 1.248, 2.041, 3.1" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03288, 0.07254, 0.2211, 0.6173, 1.509, 2.994", \
            "0.04507, 0.07571, 0.2213, 0.6175, 1.509, 2.994", \
            "0.08507, 0.1267, 0.2409, 0.6175, 1.509, 2.994", \
            "0.1807, 0.2566, 0.4373, 0.7439, 1.522, 2.994", \
            "0.2788, 0.3803, 0.6262, 1.027, 1.7, 3.021" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03251, 0.05344, 0.126, 0.3163, 0.745, 1.459", \
            "0.05724, 0.08265, 0.156, 0.347, 0.776, 1.491", \
            "0.09255, 0.141, 0.247, 0.4402, 0.8695, 1.584", \
            "0.1513, 0.2449, 0.4585, 0.7853, 1.247, 1.96", \
            "0.1883, 0.3173, 0.6161, 1.085, 1.724, 2.465" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02044, 0.04593, 0.1413, 0.3953, 0.967, 1.919", \
            "0.03345, 0.05153, 0.1415, 0.3958, 0.967, 1.919", \
            "0.07063, 0.1002, 0.1709, 0.3966, 0.9669, 1.919", \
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
            "0.04058, 0.06896, 0.1753, 0.4588, 1.098, 2.163", \
            "0.06678, 0.09676, 0.2032, 0.4873, 1.126, 2.191", \
            "0.1009, 0.1513, 0.2773, 0.562, 1.201, 2.266", \
            "0.08579, 0.2077, 0.4584, 0.8434, 1.498, 2.564", \
            "-0.04518, 0.1554, 0.5513, 1.099, 1.881, 2.958" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0328, 0.07257, 0.2214, 0.618, 1.51, 2.997", \
            "0.03902, 0.07485, 0.2218, 0.6182, 1.51, 2.997", \
            "0.07253, 0.1102, 0.2362, 0.618, 1.51, 2.997", \
            "0.1887, 0.2482, 0.3953, 0.7144, 1.524, 2.997", \
            "0.3224, 0.4068, 0.5947, 0.9411, 1.659, 3.026" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05905, 0.07849, 0.15, 0.3409, 0.7696, 1.484", \
            "0.08942, 0.1091, 0.1811, 0.3713, 0.7999, 1.514", \
            "0.1349, 0.1562, 0.2289, 0.4209, 0.8494, 1.564", \
            "0.2102, 0.2381, 0.3152, 0.5073, 0.9368, 1.651", \
            "0.2577, 0.2935, 0.3798, 0.5749, 1.005, 1.721" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0217, 0.04645, 0.1413, 0.3956, 0.9675, 1.921", \
            "0.02234, 0.04673, 0.1415, 0.396, 0.9676, 1.921", \
            "0.02597, 0.04931, 0.1427, 0.3964, 0.9676, 1.921", \
            "0.03858, 0.06, 0.1463, 0.3974, 0.9686, 1.921", \
            "0.05217, 0.07415, 0.1554, 0.4007, 0.9699, 1.922" \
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
            "0.03986, 0.03986, 0.03986, 0.03986, 0.03986, 0.03986", \
            "0.06834, 0.06834, 0.06834, 0.06834, 0.06834, 0.06834", \
            "0.09916, 0.09916, 0.09916, 0.09916, 0.09916, 0.09916", \
            "0.1589, 0.1589, 0.1589, 0.1589, 0.1589, 0.1589", \
            "0.1997, 0.1997, 0.1997, 0.1997, 0.1997, 0.1997" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0199, 0.0199, 0.0199, 0.0199, 0.0199, 0.0199", \
            "0.03914, 0.03914, 0.03914, 0.03914, 0.03914, 0.03914", \
            "0.07154, 0.07154, 0.07154, 0.07154, 0.07154, 0.07154", \
            "0.1722, 0.1722, 0.1722, 0.1722, 0.1722, 0.1722", \
            "0.2789, 0.2789, 0.2789, 0.2789, 0.2789, 0.2789" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02371, 0.02371, 0.02371, 0.02371, 0.02371, 0.02371", \
            "0.02464, 0.02464, 0.02464, 0.02464, 0.02464, 0.02464", \
            "0.03296, 0.03296, 0.03296, 0.03296, 0.03296, 0.03296", \
            "0.07176, 0.07176, 0.07176, 0.07176, 0.07176, 0.07176", \
            "0.1239, 0.1239, 0.1239, 0.1239, 0.1239, 0.1239" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02769, 0.02769, 0.02769, 0.02769, 0.02769, 0.02769", \
            "0.0799, 0.0799, 0.0799, 0.0799, 0.0799, 0.0799", \
            "0.2425, 0.2425, 0.2425, 0.2425, 0.2425, 0.2425", \
            "0.9001, 0.9001, 0.9001, 0.9001, 0.9001, 0.9001", \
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
            "0.005201, 0.005505, 0.005722, 0.005669, 0.005494, 0.005772", \
            "0.004979, 0.00512, 0.00544, 0.005665, 0.005763, 0.005738", \
            "0.00535, 0.005265, 0.005273, 0.00547, 0.005643, 0.005715", \
            "0.007782, 0.007284, 0.006548, 0.005995, 0.005772, 0.005744", \
            "0.01146, 0.01062, 0.009158, 0.007765, 0.006771, 0.006291" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.001029, -0.0007411, -0.0005624, -0.0005066, -0.000484, -0.0004789", \
            "-0.001332, -0.001124, -0.0007751, -0.0005891, -0.0005177, -0.0004918", \
            "-0.001022, -0.001079, -0.000971, -0.0007401, -0.0005924, -0.0005282", \
            "0.001414, 0.0008981, 0.0001567, -0.0003094, -0.0004532, -0.0004715", \
            "0.005113, 0.004263, 0.002729, 0.001344, 0.00046, 0.00005326" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01302, 0.013, 0.01296, 0.01282, 0.01313, 0.01313", \
            "0.01289, 0.01291, 0.0129, 0.01294, 0.01294, 0.01295", \
            "0.01337, 0.01337, 0.01341, 0.01337, 0.01337, 0.01338", \
            "0.01624, 0.01624, 0.01625, 0.01623, 0.01623, 0.01623", \
            "0.02052, 0.02051, 0.02051, 0.0205, 0.0205, 0.0205" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01038, 0.01039, 0.01038, 0.01032, 0.01032, 0.01032", \
            "0.01025, 0.01026, 0.01028, 0.01022, 0.01023, 0.01023", \
            "0.01074, 0.01074, 0.01073, 0.0107, 0.0107, 0.0107", \
            "0.01359, 0.01359, 0.01359, 0.01359, 0.01359, 0.01359", \
            "0.01783, 0.01784, 0.01784, 0.01784, 0.01784, 0.01784" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003;
      rise_capacitance : 0.003005;
      rise_capacitance_range (0.00181, 0.004199);
      fall_capacitance : 0.002996;
      fall_capacitance_range (0.001793, 0.004199);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0007825");
        }
        fall_power (scalar) {
          values ("0.0007797");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005806;
      rise_capacitance : 0.005806;
      rise_capacitance_range (0.005777, 0.005834);
      fall_capacitance : 0.005806;
      fall_capacitance_range (0.005778, 0.005835);
    }
  }
}
