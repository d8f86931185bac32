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
            "0.06932, 0.1184, 0.2878, 0.7361, 1.743, 3.421", \
            "0.09697, 0.1494, 0.3227, 0.7728, 1.78, 3.459", \
            "0.1492, 0.2272, 0.4276, 0.8832, 1.892, 3.571", \
            "0.239, 0.383, 0.7213, 1.297, 2.343, 4.025", \
            "0.2997, 0.4938, 0.9574, 1.714, 2.903, 4.627" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05283, 0.1144, 0.3451, 0.9603, 2.344, 4.651", \
            "0.06456, 0.1207, 0.3471, 0.9618, 2.346, 4.652", \
            "0.1106, 0.1695, 0.3732, 0.9655, 2.346, 4.652", \
            "0.2294, 0.3296, 0.5748, 1.11, 2.393, 4.66", \
            "0.3444, 0.4807, 0.8047, 1.386, 2.592, 4.747" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05543, 0.08968, 0.2098, 0.5281, 1.243, 2.435", \
            "0.08476, 0.1266, 0.2527, 0.5718, 1.287, 2.479", \
            "0.134, 0.2002, 0.3632, 0.6994, 1.417, 2.609", \
            "0.2238, 0.3494, 0.6383, 1.116, 1.918, 3.129", \
            "0.2861, 0.4595, 0.8613, 1.503, 2.474, 3.784" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03628, 0.07829, 0.236, 0.6567, 1.603, 3.18", \
            "0.05064, 0.08953, 0.2407, 0.6586, 1.605, 3.182", \
            "0.09282, 0.1385, 0.2824, 0.6742, 1.606, 3.182", \
            "0.2071, 0.2883, 0.4815, 0.869, 1.72, 3.223", \
            "0.32, 0.4348, 0.6949, 1.144, 1.992, 3.414" \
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
            "0.09656, 0.1447, 0.3124, 0.757, 1.756, 3.422", \
            "0.152, 0.2189, 0.4067, 0.8551, 1.855, 3.52", \
            "0.2125, 0.3545, 0.6641, 1.204, 2.235, 3.904", \
            "0.1715, 0.3999, 0.8646, 1.563, 2.702, 4.407" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05208, 0.1135, 0.3444, 0.9605, 2.346, 4.656", \
            "0.06028, 0.1189, 0.3453, 0.9605, 2.346, 4.656", \
            "0.09262, 0.1521, 0.364, 0.9634, 2.347, 4.656", \
            "0.2149, 0.2956, 0.5154, 1.063, 2.379, 4.662", \
            "0.3593, 0.4673, 0.7234, 1.271, 2.517, 4.721" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09009, 0.1222, 0.2415, 0.5609, 1.275, 2.466", \
            "0.1274, 0.16, 0.2807, 0.5991, 1.313, 2.504", \
            "0.1901, 0.2238, 0.3444, 0.6622, 1.377, 2.567", \
            "0.3014, 0.3415, 0.4647, 0.7833, 1.498, 2.689", \
            "0.3763, 0.4251, 0.5554, 0.8754, 1.591, 2.782" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03586, 0.0771, 0.2345, 0.6555, 1.603, 3.181", \
            "0.03671, 0.07774, 0.2351, 0.6556, 1.603, 3.181", \
            "0.04003, 0.07956, 0.2359, 0.6559, 1.603, 3.181", \
            "0.05378, 0.0896, 0.2379, 0.6572, 1.603, 3.181", \
            "0.06972, 0.1043, 0.2445, 0.6584, 1.604, 3.182" \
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
            "0.0941, 0.0941, 0.0941, 0.0941, 0.0941, 0.0941", \
            "0.1348, 0.1348, 0.1348, 0.1348, 0.1348, 0.1348", \
            "0.2151, 0.2151, 0.2151, 0.2151, 0.2151, 0.2151", \
            "0.2721, 0.2721, 0.2721, 0.2721, 0.2721, 0.2721" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0328, 0.0328, 0.0328, 0.0328, 0.0328, 0.0328", \
            "0.05334, 0.05334, 0.05334, 0.05334, 0.05334, 0.05334", \
            "0.08875, 0.08875, 0.08875, 0.08875, 0.08875, 0.08875", \
            "0.2011, 0.2011, 0.2011, 0.2011, 0.2011, 0.2011", \
            "0.3181, 0.3181, 0.3181, 0.3181, 0.3181, 0.3181" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03347, 0.03347, 0.03347, 0.03347, 0.03347, 0.03347", \
            "0.0342, 0.0342, 0.0342, 0.0342, 0.0342, 0.0342", \
            "0.03235, 0.03235, 0.03235, 0.03235, 0.03235, 0.03235", \
            "0.03934, 0.03934, 0.03934, 0.03934, 0.03934, 0.03934", \
            "0.04924, 0.04924, 0.04924, 0.04924, 0.04924, 0.04924" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03156, 0.03156, 0.03156, 0.03156, 0.03156, 0.03156", \
            "0.08117, 0.08117, 0.08117, 0.08117, 0.08117, 0.08117", \
            "0.236, 0.236, 0.236, 0.236, 0.236, 0.236", \
            "0.8706, 0.8706, 0.8706, 0.8706, 0.8706, 0.8706", \
            "1.714, 1.714, 1.714, 1.714, 1.714, 1.714" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.004341, 0.004557, 0.004593, 0.004594, 0.004678, 0.004612", \
            "0.004018, 0.004196, 0.004438, 0.004537, 0.004591, 0.004597", \
            "0.004044, 0.004075, 0.004231, 0.004423, 0.004538, 0.004588", \
            "0.004856, 0.004648, 0.00442, 0.004363, 0.004432, 0.004507", \
            "0.006217, 0.005794, 0.005195, 0.004761, 0.004576, 0.004549" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.0005765, -0.0003996, -0.0003242, -0.0002861, -0.0003063, -0.0003053", \
            "-0.0009262, -0.0007108, -0.0004584, -0.0003567, -0.0003227, -0.0003111", \
            "-0.0009395, -0.0008784, -0.0006699, -0.0004788, -0.0003835, -0.000346", \
            "-0.0001149, -0.0003145, -0.0005134, -0.0005294, -0.0004507, -0.0003921", \
            "0.001259, 0.0008643, 0.0002743, -0.0001316, -0.0002882, -0.0003179" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.009639, 0.009644, 0.009726, 0.009093, 0.00909, 0.009088", \
            "0.009412, 0.009409, 0.009489, 0.00944, 0.009441, 0.00944", \
            "0.009503, 0.009509, 0.009545, 0.009545, 0.009545, 0.009546", \
            "0.01049, 0.01048, 0.01048, 0.01048, 0.01048, 0.01048", \
            "0.01205, 0.01204, 0.01204, 0.01205, 0.01205, 0.01205" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.007635, 0.007631, 0.007647, 0.007498, 0.007356, 0.007356", \
            "0.007409, 0.007411, 0.007453, 0.007374, 0.007373, 0.007372", \
            "0.007503, 0.007503, 0.007521, 0.007519, 0.00752, 0.00752", \
            "0.008471, 0.008474, 0.008474, 0.008471, 0.00847, 0.00847", \
            "0.01003, 0.01002, 0.01002, 0.01002, 0.01003, 0.01003" \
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
