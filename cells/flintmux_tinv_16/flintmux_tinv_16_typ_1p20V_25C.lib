/* flintmux_tinv_16_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_16_typ_1p20V_25C) {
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
  operating_conditions (flintmux_tinv_16_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_tinv_16_typ_1p20V_25C;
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
  cell (flintmux_tinv_16) {
    area : 30.8448;
    cell_footprint : "tinv";
    cell_leakage_power : 397.7;
    leakage_power () {
      value : 519.6;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 369;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 435.9;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 266.4;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.016;
      three_state : "TE_B";
      max_capacitance : 4.8;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05782, 0.09068, 0.1957, 0.4702, 1.088, 2.117", \
            "0.1103, 0.1605, 0.2811, 0.559, 1.177, 2.206", \
            "0.1534, 0.2205, 0.3767, 0.6756, 1.297, 2.326", \
            "0.2464, 0.3621, 0.6352, 1.078, 1.788, 2.84", \
            "0.309, 0.4672, 0.8439, 1.453, 2.339, 3.492" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02596, 0.06371, 0.2104, 0.6087, 1.505, 3", \
            "0.05435, 0.0966, 0.2326, 0.6214, 1.517, 3.011", \
            "0.0803, 0.1323, 0.275, 0.6415, 1.52, 3.012", \
            "0.1888, 0.2631, 0.4654, 0.8377, 1.635, 3.054", \
            "0.3039, 0.4036, 0.6695, 1.117, 1.91, 3.242" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0533, 0.08073, 0.16, 0.3589, 0.8058, 1.55", \
            "0.1007, 0.1437, 0.2466, 0.4562, 0.905, 1.65", \
            "0.1494, 0.208, 0.3427, 0.5843, 1.045, 1.791", \
            "0.2466, 0.3543, 0.5922, 0.9726, 1.557, 2.362", \
            "0.3113, 0.4626, 0.7988, 1.328, 2.085, 3.027" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02401, 0.05049, 0.1479, 0.4146, 1.019, 2.025", \
            "0.05276, 0.08561, 0.1836, 0.4376, 1.035, 2.041", \
            "0.08266, 0.1199, 0.2283, 0.4746, 1.049, 2.044", \
            "0.1968, 0.252, 0.4039, 0.6858, 1.231, 2.152", \
            "0.3143, 0.3951, 0.5959, 0.9446, 1.53, 2.428" \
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
            "0.07756, 0.1061, 0.2089, 0.4836, 1.098, 2.123", \
            "0.11, 0.1389, 0.2428, 0.5177, 1.132, 2.156", \
            "0.1613, 0.1903, 0.2935, 0.567, 1.181, 2.206", \
            "0.2482, 0.2788, 0.3816, 0.6547, 1.269, 2.293", \
            "0.3072, 0.3403, 0.443, 0.7159, 1.33, 2.354" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02148, 0.05942, 0.2083, 0.6069, 1.504, 2.998", \
            "0.02178, 0.05953, 0.2086, 0.6069, 1.504, 2.998", \
            "0.02289, 0.05995, 0.2085, 0.6069, 1.504, 2.998", \
            "0.02785, 0.062, 0.2089, 0.607, 1.504, 2.998", \
            "0.03376, 0.06527, 0.2094, 0.6071, 1.504, 2.998" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0564, 0.08015, 0.1558, 0.3545, 0.8004, 1.543", \
            "0.09433, 0.1204, 0.1967, 0.3951, 0.8407, 1.584", \
            "0.1386, 0.1696, 0.2478, 0.4461, 0.8915, 1.634", \
            "0.1945, 0.241, 0.3295, 0.5274, 0.9723, 1.715", \
            "0.205, 0.2665, 0.3712, 0.5727, 1.017, 1.759" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01929, 0.04488, 0.1436, 0.4119, 1.016, 2.023", \
            "0.02454, 0.04855, 0.1448, 0.4122, 1.016, 2.023", \
            "0.03541, 0.05704, 0.1483, 0.4133, 1.016, 2.023", \
            "0.06609, 0.08692, 0.1635, 0.4186, 1.019, 2.024", \
            "0.09557, 0.1183, 0.1872, 0.4284, 1.023, 2.027" \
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
            "0.04605, 0.04605, 0.04605, 0.04605, 0.04605, 0.04605", \
            "0.08556, 0.08556, 0.08556, 0.08556, 0.08556, 0.08556", \
            "0.1397, 0.1397, 0.1397, 0.1397, 0.1397, 0.1397", \
            "0.2572, 0.2572, 0.2572, 0.2572, 0.2572, 0.2572", \
            "0.3626, 0.3626, 0.3626, 0.3626, 0.3626, 0.3626" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02509, 0.02509, 0.02509, 0.02509, 0.02509, 0.02509", \
            "0.05398, 0.05398, 0.05398, 0.05398, 0.05398, 0.05398", \
            "0.1083, 0.1083, 0.1083, 0.1083, 0.1083, 0.1083", \
            "0.2615, 0.2615, 0.2615, 0.2615, 0.2615, 0.2615", \
            "0.424, 0.424, 0.424, 0.424, 0.424, 0.424" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.08471, 0.08471, 0.08471, 0.08471, 0.08471, 0.08471", \
            "0.1141, 0.1141, 0.1141, 0.1141, 0.1141, 0.1141", \
            "0.1615, 0.1615, 0.1615, 0.1615, 0.1615, 0.1615", \
            "0.2521, 0.2521, 0.2521, 0.2521, 0.2521, 0.2521", \
            "0.3187, 0.3187, 0.3187, 0.3187, 0.3187, 0.3187" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03836, 0.03836, 0.03836, 0.03836, 0.03836, 0.03836", \
            "0.04, 0.04, 0.04, 0.04, 0.04, 0.04", \
            "0.04708, 0.04708, 0.04708, 0.04708, 0.04708, 0.04708", \
            "0.07382, 0.07382, 0.07382, 0.07382, 0.07382, 0.07382", \
            "0.1005, 0.1005, 0.1005, 0.1005, 0.1005, 0.1005" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03969, 0.04121, 0.04278, 0.04337, 0.04291, 0.0432", \
            "0.04174, 0.04036, 0.04154, 0.04266, 0.04312, 0.0433", \
            "0.04736, 0.04275, 0.04146, 0.042, 0.04272, 0.0431", \
            "0.0755, 0.06303, 0.05195, 0.04629, 0.04412, 0.0436", \
            "0.1117, 0.09516, 0.07369, 0.05912, 0.05082, 0.04718" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "-0.0188, -0.01793, -0.01669, -0.01624, -0.01622, -0.01618", \
            "-0.01458, -0.01827, -0.01753, -0.01654, -0.01625, -0.01614", \
            "-0.007827, -0.01502, -0.01735, -0.01706, -0.01667, -0.01647", \
            "0.02093, 0.0074, -0.00645, -0.01261, -0.01489, -0.01561", \
            "0.05609, 0.03965, 0.01524, -0.0003599, -0.0085, -0.01202" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05151, 0.05146, 0.05144, 0.05238, 0.05154, 0.05151", \
            "0.05119, 0.05117, 0.05182, 0.05255, 0.05257, 0.05258", \
            "0.05302, 0.05303, 0.05379, 0.05249, 0.05248, 0.05314", \
            "0.06319, 0.06315, 0.06329, 0.06383, 0.06385, 0.06386", \
            "0.07758, 0.07748, 0.07763, 0.07791, 0.07796, 0.07795" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01877, 0.0188, 0.01879, 0.0188, 0.01876, 0.01876", \
            "0.01806, 0.01812, 0.01815, 0.01864, 0.01865, 0.01866", \
            "0.01915, 0.01922, 0.01925, 0.01909, 0.01909, 0.01909", \
            "0.027, 0.02699, 0.02699, 0.02703, 0.02703, 0.02703", \
            "0.03888, 0.03858, 0.0384, 0.03837, 0.03841, 0.03841" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.02353;
      rise_capacitance : 0.02353;
      rise_capacitance_range (0.005497, 0.04157);
      fall_capacitance : 0.02352;
      fall_capacitance_range (0.005496, 0.04155);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001789");
        }
        fall_power (scalar) {
          values ("0.001787");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01741;
      rise_capacitance : 0.0174;
      rise_capacitance_range (0.01529, 0.01951);
      fall_capacitance : 0.01742;
      fall_capacitance_range (0.01526, 0.01957);
    }
  }
}
