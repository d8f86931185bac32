/* flintmux_tinv_16_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_16_slow_1p08V_125C) {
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
  operating_conditions (flintmux_tinv_16_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_tinv_16_slow_1p08V_125C;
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
    cell_leakage_power : 2841;
    leakage_power () {
      value : 2599;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 3246;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 3346;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 2172;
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
            "0.08267, 0.1316, 0.2949, 0.7257, 1.694, 3.308", \
            "0.1437, 0.2108, 0.386, 0.8182, 1.787, 3.401", \
            "0.2641, 0.3757, 0.6121, 1.069, 2.042, 3.657", \
            "0.5342, 0.7293, 1.175, 1.847, 2.929, 4.569", \
            "0.7664, 1.024, 1.649, 2.596, 3.93, 5.693" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03655, 0.09496, 0.3237, 0.94, 2.327, 4.637", \
            "0.06451, 0.1254, 0.3414, 0.9518, 2.338, 4.649", \
            "0.1503, 0.2283, 0.4348, 1.005, 2.374, 4.683", \
            "0.4923, 0.5847, 0.8687, 1.407, 2.642, 4.861", \
            "0.9531, 1.035, 1.383, 2.006, 3.187, 5.261" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.07564, 0.1173, 0.2452, 0.5764, 1.322, 2.564", \
            "0.1336, 0.1936, 0.3443, 0.6821, 1.429, 2.671", \
            "0.2459, 0.3441, 0.563, 0.9498, 1.711, 2.956", \
            "0.5112, 0.6912, 1.1, 1.716, 2.658, 3.981", \
            "0.7398, 0.9876, 1.565, 2.434, 3.643, 5.162" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03374, 0.07654, 0.2395, 0.6825, 1.682, 3.347", \
            "0.06347, 0.1136, 0.2716, 0.7018, 1.698, 3.363", \
            "0.1489, 0.2153, 0.388, 0.7924, 1.757, 3.412", \
            "0.4867, 0.5694, 0.8196, 1.262, 2.163, 3.717", \
            "0.9335, 1.014, 1.32, 1.855, 2.793, 4.293" \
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
            "0.1169, 0.1599, 0.3145, 0.7275, 1.652, 3.194", \
            "0.1542, 0.1975, 0.3542, 0.765, 1.69, 3.231", \
            "0.2343, 0.2779, 0.4331, 0.8441, 1.769, 3.31", \
            "0.4137, 0.4595, 0.6138, 1.024, 1.949, 3.49", \
            "0.5552, 0.6049, 0.7593, 1.169, 2.094, 3.635" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03337, 0.09213, 0.3223, 0.9387, 2.325, 4.637", \
            "0.03371, 0.09243, 0.3229, 0.9386, 2.325, 4.637", \
            "0.03499, 0.09265, 0.3225, 0.9388, 2.325, 4.637", \
            "0.0424, 0.09576, 0.323, 0.9384, 2.325, 4.637", \
            "0.05233, 0.1008, 0.3239, 0.9386, 2.325, 4.636" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.08254, 0.1204, 0.2446, 0.5728, 1.309, 2.536", \
            "0.1302, 0.1702, 0.2948, 0.6221, 1.358, 2.585", \
            "0.2316, 0.2831, 0.4109, 0.7372, 1.473, 2.699", \
            "0.415, 0.5168, 0.6902, 1.019, 1.751, 2.976", \
            "0.4008, 0.5527, 0.7966, 1.164, 1.896, 3.118" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03017, 0.07255, 0.2367, 0.6807, 1.68, 3.346", \
            "0.03538, 0.07573, 0.2376, 0.6808, 1.68, 3.346", \
            "0.05924, 0.09397, 0.2434, 0.6819, 1.68, 3.346", \
            "0.142, 0.1863, 0.3007, 0.6962, 1.684, 3.347", \
            "0.2255, 0.285, 0.4097, 0.7519, 1.698, 3.351" \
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
            "0.0649, 0.0649, 0.0649, 0.0649, 0.0649, 0.0649", \
            "0.1117, 0.1117, 0.1117, 0.1117, 0.1117, 0.1117", \
            "0.2172, 0.2172, 0.2172, 0.2172, 0.2172, 0.2172", \
            "0.5268, 0.5268, 0.5268, 0.5268, 0.5268, 0.5268", \
            "0.87, 0.87, 0.87, 0.87, 0.87, 0.87" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03533, 0.03533, 0.03533, 0.03533, 0.03533, 0.03533", \
            "0.06578, 0.06578, 0.06578, 0.06578, 0.06578, 0.06578", \
            "0.1616, 0.1616, 0.1616, 0.1616, 0.1616, 0.1616", \
            "0.5157, 0.5157, 0.5157, 0.5157, 0.5157, 0.5157", \
            "0.971, 0.971, 0.971, 0.971, 0.971, 0.971" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1233, 0.1233, 0.1233, 0.1233, 0.1233, 0.1233", \
            "0.1587, 0.1587, 0.1587, 0.1587, 0.1587, 0.1587", \
            "0.2344, 0.2344, 0.2344, 0.2344, 0.2344, 0.2344", \
            "0.4241, 0.4241, 0.4241, 0.4241, 0.4241, 0.4241", \
            "0.5894, 0.5894, 0.5894, 0.5894, 0.5894, 0.5894" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.056, 0.056, 0.056, 0.056, 0.056, 0.056", \
            "0.05762, 0.05762, 0.05762, 0.05762, 0.05762, 0.05762", \
            "0.06857, 0.06857, 0.06857, 0.06857, 0.06857, 0.06857", \
            "0.1255, 0.1255, 0.1255, 0.1255, 0.1255, 0.1255", \
            "0.1875, 0.1875, 0.1875, 0.1875, 0.1875, 0.1875" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03123, 0.0327, 0.03369, 0.0339, 0.03409, 0.03417", \
            "0.03134, 0.03173, 0.03302, 0.03368, 0.03399, 0.03405", \
            "0.03609, 0.03249, 0.03238, 0.03316, 0.03371, 0.03394", \
            "0.0663, 0.04953, 0.03768, 0.03456, 0.03392, 0.03393", \
            "0.1106, 0.08654, 0.05396, 0.04138, 0.03693, 0.03537" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "-0.01472, -0.01355, -0.01262, -0.01258, -0.01248, -0.01246", \
            "-0.01381, -0.01447, -0.01328, -0.0127, -0.01251, -0.01244", \
            "-0.006841, -0.01257, -0.01359, -0.01313, -0.01281, -0.01268", \
            "0.02434, 0.008756, -0.006187, -0.01073, -0.01196, -0.01229", \
            "0.06735, 0.04656, 0.01381, -0.002149, -0.008099, -0.01024" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04043, 0.04039, 0.0404, 0.03967, 0.03966, 0.03965", \
            "0.0399, 0.03988, 0.03977, 0.03952, 0.0395, 0.0395", \
            "0.04028, 0.04026, 0.04068, 0.04069, 0.04071, 0.0407", \
            "0.04468, 0.04464, 0.0446, 0.0446, 0.0446, 0.04459", \
            "0.05223, 0.05221, 0.05228, 0.05227, 0.05226, 0.05225" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01526, 0.01527, 0.01525, 0.01526, 0.01526, 0.01526", \
            "0.0145, 0.01453, 0.01452, 0.01453, 0.01453, 0.01453", \
            "0.01455, 0.01462, 0.01466, 0.01467, 0.01467, 0.01467", \
            "0.02077, 0.02081, 0.02102, 0.02116, 0.02121, 0.02122", \
            "0.03304, 0.03254, 0.03234, 0.0325, 0.03262, 0.03266" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0229;
      rise_capacitance : 0.02291;
      rise_capacitance_range (0.005654, 0.04016);
      fall_capacitance : 0.02289;
      fall_capacitance_range (0.005652, 0.04013);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001591");
        }
        fall_power (scalar) {
          values ("0.001588");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01666;
      rise_capacitance : 0.01666;
      rise_capacitance_range (0.01465, 0.01867);
      fall_capacitance : 0.01666;
      fall_capacitance_range (0.01466, 0.01865);
    }
  }
}
