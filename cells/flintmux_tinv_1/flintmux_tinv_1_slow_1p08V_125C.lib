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
    area : 10.8864;
    cell_footprint : "tinv";
    cell_leakage_power : 401.3;
    leakage_power () {
      value : 227.2;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 411.3;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 496.3;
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
            "0.06924, 0.1183, 0.2877, 0.7359, 1.743, 3.421", \
            "0.102, 0.154, 0.3274, 0.7773, 1.784, 3.463", \
            "0.1804, 0.2565, 0.4507, 0.9035, 1.912, 3.591", \
            "0.3922, 0.5289, 0.8513, 1.402, 2.428, 4.106", \
            "0.5332, 0.8027, 1.241, 1.964, 3.104, 4.799" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05293, 0.1145, 0.3452, 0.9604, 2.344, 4.651", \
            "0.07369, 0.1299, 0.3572, 0.9717, 2.356, 4.662", \
            "0.1651, 0.216, 0.4138, 1.008, 2.389, 4.695", \
            "0.5506, 0.5899, 0.7805, 1.281, 2.562, 4.837", \
            "1.079, 1.104, 1.279, 1.777, 2.93, 5.086" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05541, 0.08968, 0.2097, 0.5281, 1.243, 2.435", \
            "0.09361, 0.1347, 0.2602, 0.5795, 1.295, 2.487", \
            "0.1728, 0.2383, 0.3969, 0.7306, 1.449, 2.641", \
            "0.3822, 0.5107, 0.7953, 1.259, 2.047, 3.257", \
            "0.5397, 0.778, 1.183, 1.81, 2.753, 4.044" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03633, 0.07836, 0.2361, 0.6568, 1.603, 3.18", \
            "0.06344, 0.102, 0.2542, 0.6727, 1.618, 3.195", \
            "0.1567, 0.196, 0.336, 0.7315, 1.667, 3.242", \
            "0.5356, 0.5729, 0.7241, 1.091, 1.946, 3.463", \
            "1.045, 1.075, 1.226, 1.613, 2.434, 3.865" \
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
            "0.06158, 0.1062, 0.273, 0.7185, 1.718, 3.383", \
            "0.1016, 0.1523, 0.3213, 0.7652, 1.764, 3.43", \
            "0.1836, 0.2706, 0.4698, 0.9185, 1.918, 3.584", \
            "0.2421, 0.475, 0.9033, 1.456, 2.481, 4.149", \
            "0.1018, 0.4627, 1.253, 2.026, 3.161, 4.856" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05216, 0.1137, 0.3445, 0.9606, 2.346, 4.656", \
            "0.06485, 0.1228, 0.3463, 0.9607, 2.347, 4.657", \
            "0.1233, 0.1846, 0.3731, 0.9642, 2.347, 4.657", \
            "0.335, 0.4868, 0.6192, 1.072, 2.376, 4.663", \
            "0.5168, 0.799, 1.066, 1.338, 2.511, 4.712" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09504, 0.1273, 0.2465, 0.5662, 1.28, 2.47", \
            "0.137, 0.1698, 0.2898, 0.6079, 1.322, 2.513", \
            "0.2251, 0.2604, 0.3812, 0.6994, 1.414, 2.604", \
            "0.4166, 0.4696, 0.6062, 0.9274, 1.643, 2.834", \
            "0.5536, 0.6325, 0.8081, 1.147, 1.865, 3.057" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03611, 0.07724, 0.2346, 0.6555, 1.603, 3.181", \
            "0.03745, 0.07814, 0.2351, 0.6557, 1.603, 3.181", \
            "0.04354, 0.0823, 0.2367, 0.6562, 1.603, 3.181", \
            "0.0754, 0.1126, 0.2509, 0.6594, 1.604, 3.181", \
            "0.1175, 0.1614, 0.2944, 0.6754, 1.607, 3.183" \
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
            "0.06407, 0.06407, 0.06407, 0.06407, 0.06407, 0.06407", \
            "0.0979, 0.0979, 0.0979, 0.0979, 0.0979, 0.0979", \
            "0.1483, 0.1483, 0.1483, 0.1483, 0.1483, 0.1483", \
            "0.2872, 0.2872, 0.2872, 0.2872, 0.2872, 0.2872", \
            "0.4122, 0.4122, 0.4122, 0.4122, 0.4122, 0.4122" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03492, 0.03492, 0.03492, 0.03492, 0.03492, 0.03492", \
            "0.05504, 0.05504, 0.05504, 0.05504, 0.05504, 0.05504", \
            "0.09651, 0.09651, 0.09651, 0.09651, 0.09651, 0.09651", \
            "0.2709, 0.2709, 0.2709, 0.2709, 0.2709, 0.2709", \
            "0.4898, 0.4898, 0.4898, 0.4898, 0.4898, 0.4898" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03497, 0.03497, 0.03497, 0.03497, 0.03497, 0.03497", \
            "0.03527, 0.03527, 0.03527, 0.03527, 0.03527, 0.03527", \
            "0.03337, 0.03337, 0.03337, 0.03337, 0.03337, 0.03337", \
            "0.04404, 0.04404, 0.04404, 0.04404, 0.04404, 0.04404", \
            "0.07043, 0.07043, 0.07043, 0.07043, 0.07043, 0.07043" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03274, 0.03274, 0.03274, 0.03274, 0.03274, 0.03274", \
            "0.07709, 0.07709, 0.07709, 0.07709, 0.07709, 0.07709", \
            "0.2195, 0.2195, 0.2195, 0.2195, 0.2195, 0.2195", \
            "0.8347, 0.8347, 0.8347, 0.8347, 0.8347, 0.8347", \
            "1.7, 1.7, 1.7, 1.7, 1.7, 1.7" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.004312, 0.004534, 0.00458, 0.004564, 0.004584, 0.00465", \
            "0.00399, 0.004173, 0.004414, 0.004516, 0.004561, 0.004569", \
            "0.003958, 0.004037, 0.004206, 0.004397, 0.004509, 0.004557", \
            "0.00599, 0.005106, 0.004441, 0.004344, 0.004403, 0.004475", \
            "0.01125, 0.009547, 0.006217, 0.004857, 0.004558, 0.004515" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.0005511, -0.0003753, -0.0002993, -0.0002625, -0.0002781, -0.0002757", \
            "-0.0008947, -0.0006804, -0.0004311, -0.0003309, -0.0002964, -0.0002834", \
            "-0.0006522, -0.0007921, -0.0006377, -0.0004505, -0.0003549, -0.0003158", \
            "0.002568, 0.001377, -0.0001116, -0.0004531, -0.0004154, -0.0003614", \
            "0.006917, 0.005381, 0.002179, 0.0002685, -0.0001916, -0.0002728" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0104, 0.01039, 0.01048, 0.01028, 0.01028, 0.01027", \
            "0.01014, 0.01015, 0.01009, 0.01008, 0.01008, 0.01008", \
            "0.0102, 0.01024, 0.01024, 0.01024, 0.01024, 0.01024", \
            "0.01178, 0.01202, 0.0122, 0.01221, 0.01221, 0.0122", \
            "0.01568, 0.01588, 0.01557, 0.01557, 0.01556, 0.01556" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.008401, 0.008395, 0.008401, 0.008263, 0.008312, 0.008312", \
            "0.00814, 0.008141, 0.008147, 0.008076, 0.008076, 0.008076", \
            "0.00815, 0.008206, 0.008216, 0.008225, 0.008225, 0.008225", \
            "0.009035, 0.009428, 0.009935, 0.01, 0.01, 0.01", \
            "0.01203, 0.01233, 0.01289, 0.01322, 0.01324, 0.01324" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002913;
      rise_capacitance : 0.002916;
      rise_capacitance_range (0.0018, 0.004031);
      fall_capacitance : 0.00291;
      fall_capacitance_range (0.001784, 0.004037);
      internal_power () {
        rise_power (scalar) {
          values ("-0.000654");
        }
        fall_power (scalar) {
          values ("0.0006505");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005565;
      rise_capacitance : 0.005564;
      rise_capacitance_range (0.005538, 0.00559);
      fall_capacitance : 0.005567;
      fall_capacitance_range (0.00554, 0.005594);
    }
  }
}
