/* flintmux_tinv_1_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_1_slow_1p08V_125C) {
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
  operating_conditions (flintmux_tinv_1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_tinv_1_slow_1p08V_125C;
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
    cell_leakage_power : 401.2;
    leakage_power () {
      value : 227.2;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 411.3;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 496.2;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 470.3;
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
            "0.06932, 0.1184, 0.2878, 0.736, 1.743, 3.421", \
            "0.1019, 0.1541, 0.3275, 0.7774, 1.785, 3.463", \
            "0.1797, 0.2561, 0.4507, 0.9037, 1.912, 3.591", \
            "0.3881, 0.5252, 0.849, 1.401, 2.429, 4.106", \
            "0.5306, 0.7945, 1.235, 1.96, 3.103, 4.799" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05283, 0.1144, 0.3451, 0.9603, 2.344, 4.651", \
            "0.0734, 0.1296, 0.3568, 0.9713, 2.355, 4.662", \
            "0.1635, 0.2149, 0.4128, 1.007, 2.388, 4.694", \
            "0.5419, 0.5827, 0.7758, 1.277, 2.558, 4.833", \
            "1.061, 1.087, 1.267, 1.768, 2.924, 5.079" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05543, 0.08968, 0.2098, 0.5281, 1.243, 2.435", \
            "0.09342, 0.1346, 0.2602, 0.5795, 1.295, 2.487", \
            "0.1718, 0.2375, 0.3965, 0.7304, 1.448, 2.641", \
            "0.378, 0.5066, 0.792, 1.257, 2.046, 3.256", \
            "0.5361, 0.7698, 1.175, 1.804, 2.75, 4.041" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03628, 0.07829, 0.236, 0.6567, 1.603, 3.18", \
            "0.06306, 0.1017, 0.2538, 0.6724, 1.618, 3.195", \
            "0.1549, 0.1946, 0.3347, 0.7302, 1.666, 3.241", \
            "0.527, 0.5653, 0.7182, 1.086, 1.941, 3.458", \
            "1.027, 1.058, 1.212, 1.603, 2.424, 3.856" \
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
            "0.06113, 0.1058, 0.2725, 0.7181, 1.717, 3.383", \
            "0.1023, 0.1529, 0.3219, 0.7654, 1.765, 3.43", \
            "0.1847, 0.2716, 0.4698, 0.9186, 1.918, 3.584", \
            "0.237, 0.4711, 0.8915, 1.445, 2.471, 4.14", \
            "0.08551, 0.4494, 1.226, 1.997, 3.135, 4.832" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05208, 0.1135, 0.3444, 0.9605, 2.346, 4.656", \
            "0.06511, 0.1225, 0.3457, 0.9606, 2.347, 4.657", \
            "0.1246, 0.1833, 0.3721, 0.9642, 2.347, 4.657", \
            "0.3384, 0.4823, 0.6116, 1.074, 2.377, 4.663", \
            "0.5209, 0.7981, 1.049, 1.34, 2.516, 4.716" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09009, 0.1222, 0.2415, 0.5609, 1.275, 2.466", \
            "0.1318, 0.1645, 0.2842, 0.6022, 1.316, 2.507", \
            "0.2165, 0.2516, 0.372, 0.6904, 1.405, 2.595", \
            "0.3955, 0.4475, 0.5826, 0.9032, 1.619, 2.81", \
            "0.518, 0.5948, 0.7669, 1.104, 1.822, 3.014" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03586, 0.0771, 0.2345, 0.6555, 1.603, 3.181", \
            "0.03719, 0.07806, 0.2349, 0.6557, 1.603, 3.181", \
            "0.0431, 0.0818, 0.2366, 0.6559, 1.603, 3.181", \
            "0.07375, 0.1106, 0.2494, 0.6592, 1.604, 3.181", \
            "0.1143, 0.1575, 0.29, 0.6739, 1.607, 3.183" \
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
            "0.06003, 0.06003, 0.06003, 0.06003, 0.06003, 0.06003", \
            "0.09387, 0.09387, 0.09387, 0.09387, 0.09387, 0.09387", \
            "0.1413, 0.1413, 0.1413, 0.1413, 0.1413, 0.1413", \
            "0.2712, 0.2712, 0.2712, 0.2712, 0.2712, 0.2712", \
            "0.386, 0.386, 0.386, 0.386, 0.386, 0.386" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0328, 0.0328, 0.0328, 0.0328, 0.0328, 0.0328", \
            "0.05387, 0.05387, 0.05387, 0.05387, 0.05387, 0.05387", \
            "0.09438, 0.09438, 0.09438, 0.09438, 0.09438, 0.09438", \
            "0.2632, 0.2632, 0.2632, 0.2632, 0.2632, 0.2632", \
            "0.4747, 0.4747, 0.4747, 0.4747, 0.4747, 0.4747" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03347, 0.03347, 0.03347, 0.03347, 0.03347, 0.03347", \
            "0.03384, 0.03384, 0.03384, 0.03384, 0.03384, 0.03384", \
            "0.03228, 0.03228, 0.03228, 0.03228, 0.03228, 0.03228", \
            "0.0432, 0.0432, 0.0432, 0.0432, 0.0432, 0.0432", \
            "0.07018, 0.07018, 0.07018, 0.07018, 0.07018, 0.07018" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03155, 0.03155, 0.03155, 0.03155, 0.03155, 0.03155", \
            "0.07677, 0.07677, 0.07677, 0.07677, 0.07677, 0.07677", \
            "0.2217, 0.2217, 0.2217, 0.2217, 0.2217, 0.2217", \
            "0.8455, 0.8455, 0.8455, 0.8455, 0.8455, 0.8455", \
            "1.721, 1.721, 1.721, 1.721, 1.721, 1.721" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.004341, 0.004564, 0.004593, 0.004594, 0.004678, 0.004612", \
            "0.00402, 0.0042, 0.004441, 0.004546, 0.004587, 0.004603", \
            "0.004137, 0.004089, 0.004234, 0.004424, 0.004538, 0.004588", \
            "0.006971, 0.005707, 0.004552, 0.004375, 0.004434, 0.004506", \
            "0.01159, 0.009767, 0.00629, 0.004892, 0.004589, 0.004547" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.0005764, -0.0003996, -0.0003242, -0.0002861, -0.0003064, -0.0003053", \
            "-0.0009228, -0.0007078, -0.0004582, -0.0003581, -0.0003244, -0.0003129", \
            "-0.0007629, -0.0008354, -0.0006654, -0.0004784, -0.0003836, -0.000346", \
            "0.002116, 0.001065, -0.0002005, -0.0004817, -0.0004438, -0.0003914", \
            "0.006586, 0.005102, 0.002037, 0.0002262, -0.0002199, -0.000302" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.009639, 0.009644, 0.009725, 0.009093, 0.00909, 0.009088", \
            "0.009423, 0.009429, 0.009433, 0.009388, 0.009387, 0.009386", \
            "0.009573, 0.009569, 0.009571, 0.009571, 0.00957, 0.00957", \
            "0.01185, 0.01165, 0.01159, 0.01158, 0.01158, 0.01158", \
            "0.01563, 0.01541, 0.01493, 0.01489, 0.01488, 0.01488" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.007635, 0.007631, 0.007647, 0.007498, 0.007356, 0.007356", \
            "0.00742, 0.007422, 0.007413, 0.007387, 0.007387, 0.007387", \
            "0.007532, 0.007532, 0.007538, 0.007547, 0.007546, 0.007545", \
            "0.00934, 0.009348, 0.009357, 0.009362, 0.009362, 0.009362", \
            "0.0125, 0.01251, 0.01253, 0.01254, 0.01254, 0.01255" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002975;
      rise_capacitance : 0.002978;
      rise_capacitance_range (0.001853, 0.004103);
      fall_capacitance : 0.002972;
      fall_capacitance_range (0.001835, 0.004108);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006353");
        }
        fall_power (scalar) {
          values ("0.0006294");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005005;
      rise_capacitance : 0.005006;
      rise_capacitance_range (0.004979, 0.005034);
      fall_capacitance : 0.005004;
      fall_capacitance_range (0.004977, 0.005032);
    }
  }
}
