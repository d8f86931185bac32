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
            "0.06562, 0.1142, 0.284, 0.7317, 1.739, 3.417", \
            "0.09136, 0.1391, 0.3114, 0.7606, 1.768, 3.447", \
            "0.1475, 0.2208, 0.3989, 0.8495, 1.858, 3.537", \
            "0.2396, 0.383, 0.7088, 1.215, 2.221, 3.9", \
            "0.3014, 0.4966, 0.9551, 1.666, 2.712, 4.387" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05153, 0.1131, 0.3439, 0.959, 2.343, 4.65", \
            "0.05558, 0.1132, 0.344, 0.959, 2.343, 4.65", \
            "0.1064, 0.1549, 0.3476, 0.9592, 2.343, 4.65", \
            "0.2293, 0.3256, 0.5406, 1.012, 2.343, 4.65", \
            "0.3482, 0.4824, 0.7873, 1.267, 2.402, 4.65" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05028, 0.08454, 0.2049, 0.5226, 1.238, 2.43", \
            "0.07906, 0.1135, 0.2354, 0.5543, 1.27, 2.462", \
            "0.1323, 0.1935, 0.3299, 0.6496, 1.366, 2.558", \
            "0.2263, 0.3516, 0.6277, 1.038, 1.751, 2.943", \
            "0.2908, 0.4667, 0.8646, 1.462, 2.272, 3.459" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03433, 0.07652, 0.2343, 0.655, 1.601, 3.178", \
            "0.04069, 0.07686, 0.2348, 0.655, 1.601, 3.178", \
            "0.08777, 0.1238, 0.2445, 0.655, 1.601, 3.178", \
            "0.2094, 0.2856, 0.4463, 0.7422, 1.602, 3.178", \
            "0.3296, 0.4419, 0.679, 1.029, 1.722, 3.181" \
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
            "0.05866, 0.103, 0.2691, 0.7132, 1.712, 3.378", \
            "0.09077, 0.1352, 0.3018, 0.7454, 1.745, 3.41", \
            "0.1484, 0.2106, 0.384, 0.8283, 1.828, 3.493", \
            "0.2098, 0.3516, 0.652, 1.152, 2.153, 3.819", \
            "0.1598, 0.3944, 0.8589, 1.53, 2.583, 4.252" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05144, 0.1132, 0.3444, 0.9605, 2.346, 4.656", \
            "0.05384, 0.1134, 0.3449, 0.9605, 2.346, 4.656", \
            "0.08733, 0.1404, 0.3487, 0.9604, 2.346, 4.656", \
            "0.2178, 0.2929, 0.4933, 1.005, 2.346, 4.656", \
            "0.3738, 0.4766, 0.7147, 1.202, 2.402, 4.656" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08668, 0.1188, 0.2377, 0.5547, 1.272, 2.463", \
            "0.121, 0.1532, 0.272, 0.5896, 1.304, 2.494", \
            "0.1871, 0.2206, 0.3411, 0.6587, 1.373, 2.563", \
            "0.302, 0.342, 0.465, 0.7838, 1.499, 2.689", \
            "0.3785, 0.4274, 0.5578, 0.8778, 1.594, 2.785" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03581, 0.07704, 0.2345, 0.6555, 1.603, 3.181", \
            "0.03591, 0.07721, 0.2348, 0.6555, 1.603, 3.181", \
            "0.03944, 0.07937, 0.2356, 0.6557, 1.603, 3.181", \
            "0.05359, 0.08935, 0.2382, 0.6574, 1.603, 3.181", \
            "0.07009, 0.1046, 0.2448, 0.6586, 1.605, 3.182" \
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
            "0.05595, 0.05595, 0.05595, 0.05595, 0.05595, 0.05595", \
            "0.09053, 0.09053, 0.09053, 0.09053, 0.09053, 0.09053", \
            "0.1359, 0.1359, 0.1359, 0.1359, 0.1359, 0.1359", \
            "0.218, 0.218, 0.218, 0.218, 0.218, 0.218", \
            "0.2769, 0.2769, 0.2769, 0.2769, 0.2769, 0.2769" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03055, 0.03055, 0.03055, 0.03055, 0.03055, 0.03055", \
            "0.04951, 0.04951, 0.04951, 0.04951, 0.04951, 0.04951", \
            "0.09076, 0.09076, 0.09076, 0.09076, 0.09076, 0.09076", \
            "0.2096, 0.2096, 0.2096, 0.2096, 0.2096, 0.2096", \
            "0.3353, 0.3353, 0.3353, 0.3353, 0.3353, 0.3353" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03174, 0.03174, 0.03174, 0.03174, 0.03174, 0.03174", \
            "0.03524, 0.03524, 0.03524, 0.03524, 0.03524, 0.03524", \
            "0.0325, 0.0325, 0.0325, 0.0325, 0.0325, 0.0325", \
            "0.04007, 0.04007, 0.04007, 0.04007, 0.04007, 0.04007", \
            "0.05079, 0.05079, 0.05079, 0.05079, 0.05079, 0.05079" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03284, 0.03284, 0.03284, 0.03284, 0.03284, 0.03284", \
            "0.0893, 0.0893, 0.0893, 0.0893, 0.0893, 0.0893", \
            "0.2453, 0.2453, 0.2453, 0.2453, 0.2453, 0.2453", \
            "0.8901, 0.8901, 0.8901, 0.8901, 0.8901, 0.8901", \
            "1.75, 1.75, 1.75, 1.75, 1.75, 1.75" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.004277, 0.00446, 0.004592, 0.004437, 0.004595, 0.004385", \
            "0.004012, 0.004185, 0.004431, 0.004523, 0.004567, 0.004622", \
            "0.00405, 0.004074, 0.004227, 0.004425, 0.004541, 0.004585", \
            "0.004897, 0.00469, 0.004446, 0.004375, 0.004441, 0.004511", \
            "0.006316, 0.005892, 0.005277, 0.004812, 0.004603, 0.004567" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.0006457, -0.0004656, -0.0003736, -0.0003324, -0.0003274, -0.0003237", \
            "-0.0009409, -0.0007304, -0.0004805, -0.0003759, -0.0003372, -0.0003227", \
            "-0.0009359, -0.0008855, -0.0006779, -0.0004808, -0.000383, -0.0003435", \
            "-0.0000462, -0.0002533, -0.0004837, -0.0005169, -0.0004413, -0.0003839", \
            "0.001428, 0.001024, 0.0003963, -0.00006554, -0.0002531, -0.0002948" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.009578, 0.00955, 0.009578, 0.009499, 0.009499, 0.009498", \
            "0.009402, 0.009378, 0.009316, 0.00935, 0.009352, 0.009352", \
            "0.009515, 0.009515, 0.009489, 0.009487, 0.009486, 0.009484", \
            "0.01053, 0.01053, 0.01053, 0.01053, 0.01053, 0.01053", \
            "0.01217, 0.01217, 0.01217, 0.01217, 0.01216, 0.01216" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.007577, 0.007569, 0.007551, 0.007448, 0.007432, 0.007431", \
            "0.007402, 0.007393, 0.007365, 0.00736, 0.00736, 0.00736", \
            "0.007514, 0.007514, 0.007533, 0.00753, 0.00753, 0.00753", \
            "0.008527, 0.008527, 0.008528, 0.008524, 0.008524, 0.008523", \
            "0.01015, 0.01015, 0.01015, 0.01015, 0.01015, 0.01015" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002978;
      rise_capacitance : 0.002982;
      rise_capacitance_range (0.001854, 0.00411);
      fall_capacitance : 0.002973;
      fall_capacitance_range (0.001836, 0.00411);
      internal_power () {
        rise_power (scalar) {
          values ("-0.000635");
        }
        fall_power (scalar) {
          values ("0.0006301");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005007;
      rise_capacitance : 0.005007;
      rise_capacitance_range (0.004981, 0.005034);
      fall_capacitance : 0.005008;
      fall_capacitance_range (0.004981, 0.005034);
    }
  }
}
