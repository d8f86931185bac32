/* flintmux_tinv_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_1_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_tinv_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_tinv_1_fast_1p32V_m40C;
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
    cell_leakage_power : 145.2;
    leakage_power () {
      value : 274.9;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 36.76;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 239.1;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 29.82;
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
            "0.03091, 0.0512, 0.1199, 0.2987, 0.7002, 1.368", \
            "0.04736, 0.0752, 0.1517, 0.3327, 0.7342, 1.402", \
            "0.06988, 0.1131, 0.2227, 0.4301, 0.8382, 1.507", \
            "0.1093, 0.1824, 0.3634, 0.6838, 1.2, 1.917", \
            "0.1351, 0.2319, 0.4696, 0.8839, 1.537, 2.374" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02288, 0.04746, 0.1418, 0.3939, 0.9612, 1.907", \
            "0.03778, 0.06221, 0.1486, 0.395, 0.9613, 1.907", \
            "0.06675, 0.1013, 0.1971, 0.4258, 0.9689, 1.907", \
            "0.1454, 0.2017, 0.345, 0.6179, 1.134, 2.001", \
            "0.2295, 0.3042, 0.4888, 0.8233, 1.397, 2.25" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02694, 0.04218, 0.09223, 0.2228, 0.5158, 1.004", \
            "0.04284, 0.06624, 0.1273, 0.2618, 0.5549, 1.043", \
            "0.06471, 0.1027, 0.1957, 0.3634, 0.6718, 1.161", \
            "0.1007, 0.1684, 0.3305, 0.6053, 1.033, 1.599", \
            "0.1222, 0.2131, 0.4315, 0.7973, 1.353, 2.044" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01705, 0.03412, 0.1001, 0.2773, 0.6762, 1.341", \
            "0.03046, 0.04899, 0.1107, 0.2807, 0.6765, 1.341", \
            "0.05895, 0.0859, 0.1587, 0.3224, 0.695, 1.345", \
            "0.1373, 0.1858, 0.3002, 0.5091, 0.8872, 1.49", \
            "0.221, 0.2881, 0.4432, 0.7047, 1.14, 1.762" \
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
            "0.02978, 0.04827, 0.1152, 0.2938, 0.6957, 1.364", \
            "0.04583, 0.07005, 0.1425, 0.322, 0.7228, 1.391", \
            "0.05195, 0.09482, 0.1966, 0.3955, 0.8014, 1.47", \
            "-0.04507, 0.05674, 0.2664, 0.5786, 1.07, 1.774", \
            "-0.2609, -0.09616, 0.2316, 0.6855, 1.311, 2.111" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0225, 0.04698, 0.1408, 0.3931, 0.9606, 1.907", \
            "0.03274, 0.05697, 0.1459, 0.394, 0.9607, 1.907", \
            "0.06304, 0.09204, 0.1808, 0.4136, 0.9655, 1.907", \
            "0.1611, 0.2091, 0.3262, 0.5636, 1.077, 1.967", \
            "0.2712, 0.3392, 0.4937, 0.764, 1.282, 2.139" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04169, 0.05499, 0.1038, 0.2347, 0.5312, 1.018", \
            "0.06127, 0.07505, 0.1244, 0.2568, 0.5488, 1.036", \
            "0.08688, 0.102, 0.1519, 0.2828, 0.5764, 1.064", \
            "0.1269, 0.1478, 0.2029, 0.3356, 0.629, 1.117", \
            "0.1478, 0.1753, 0.239, 0.3762, 0.6732, 1.162" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01521, 0.03242, 0.0986, 0.276, 0.6751, 1.34", \
            "0.01624, 0.03315, 0.09903, 0.2767, 0.6752, 1.34", \
            "0.01939, 0.03523, 0.09957, 0.2767, 0.6753, 1.34", \
            "0.0299, 0.04503, 0.1046, 0.2791, 0.6763, 1.341", \
            "0.04127, 0.05718, 0.1141, 0.2849, 0.6803, 1.342" \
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
            "0.03042, 0.03042, 0.03042, 0.03042, 0.03042, 0.03042", \
            "0.04806, 0.04806, 0.04806, 0.04806, 0.04806, 0.04806", \
            "0.06792, 0.06792, 0.06792, 0.06792, 0.06792, 0.06792", \
            "0.1065, 0.1065, 0.1065, 0.1065, 0.1065, 0.1065", \
            "0.1341, 0.1341, 0.1341, 0.1341, 0.1341, 0.1341" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01612, 0.01612, 0.01612, 0.01612, 0.01612, 0.01612", \
            "0.03032, 0.03032, 0.03032, 0.03032, 0.03032, 0.03032", \
            "0.05582, 0.05582, 0.05582, 0.05582, 0.05582, 0.05582", \
            "0.1349, 0.1349, 0.1349, 0.1349, 0.1349, 0.1349", \
            "0.2223, 0.2223, 0.2223, 0.2223, 0.2223, 0.2223" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01575, 0.01575, 0.01575, 0.01575, 0.01575, 0.01575", \
            "0.02097, 0.02097, 0.02097, 0.02097, 0.02097, 0.02097", \
            "0.04205, 0.04205, 0.04205, 0.04205, 0.04205, 0.04205", \
            "0.1281, 0.1281, 0.1281, 0.1281, 0.1281, 0.1281", \
            "0.2461, 0.2461, 0.2461, 0.2461, 0.2461, 0.2461" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01896, 0.01896, 0.01896, 0.01896, 0.01896, 0.01896", \
            "0.07243, 0.07243, 0.07243, 0.07243, 0.07243, 0.07243", \
            "0.2366, 0.2366, 0.2366, 0.2366, 0.2366, 0.2366", \
            "0.8963, 0.8963, 0.8963, 0.8963, 0.8963, 0.8963", \
            "1.78, 1.78, 1.78, 1.78, 1.78, 1.78" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.006391, 0.006797, 0.00713, 0.007252, 0.007335, 0.007308", \
            "0.006415, 0.006463, 0.006741, 0.006992, 0.007132, 0.00719", \
            "0.007878, 0.007511, 0.007112, 0.007028, 0.007113, 0.007189", \
            "0.0151, 0.01407, 0.0121, 0.01016, 0.008798, 0.008122", \
            "0.02522, 0.02373, 0.02059, 0.01673, 0.01334, 0.01115" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.001567, -0.001162, -0.0008604, -0.0007418, -0.000717, -0.0007241", \
            "-0.001689, -0.001568, -0.001207, -0.0009137, -0.0007837, -0.0007362", \
            "-0.0003683, -0.0007304, -0.001014, -0.0009714, -0.0008581, -0.0007914", \
            "0.006653, 0.005524, 0.003421, 0.001602, 0.0005021, -0.000009723", \
            "0.01658, 0.01503, 0.01152, 0.007484, 0.004353, 0.002525" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01519, 0.01518, 0.01526, 0.01485, 0.01516, 0.01516", \
            "0.01543, 0.01544, 0.0156, 0.01544, 0.01543, 0.01543", \
            "0.01732, 0.01732, 0.01734, 0.01766, 0.01766, 0.01766", \
            "0.02612, 0.02612, 0.0261, 0.02606, 0.02607, 0.02607", \
            "0.03829, 0.03832, 0.03828, 0.03826, 0.03828, 0.03828" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01184, 0.01183, 0.01183, 0.01184, 0.01171, 0.0117", \
            "0.01207, 0.01207, 0.01208, 0.01245, 0.0122, 0.0122", \
            "0.01394, 0.01395, 0.01395, 0.0141, 0.01426, 0.01426", \
            "0.02269, 0.02267, 0.0227, 0.02272, 0.02268, 0.02269", \
            "0.03481, 0.03483, 0.03483, 0.03484, 0.03485, 0.03487" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003159;
      rise_capacitance : 0.003163;
      rise_capacitance_range (0.001883, 0.004442);
      fall_capacitance : 0.003156;
      fall_capacitance_range (0.001863, 0.004449);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0009027");
        }
        fall_power (scalar) {
          values ("0.000897");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005499;
      rise_capacitance : 0.005503;
      rise_capacitance_range (0.005471, 0.005535);
      fall_capacitance : 0.005496;
      fall_capacitance_range (0.005471, 0.005521);
    }
  }
}
