/* flintmux_tbuf_1_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_1_slow_1p08V_125C) {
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
  operating_conditions (flintmux_tbuf_1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_tbuf_1_slow_1p08V_125C;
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
  cell (flintmux_tbuf_1) {
    area : 16.3296;
    cell_footprint : "tbuf";
    cell_leakage_power : 883.9;
    leakage_power () {
      value : 845.3;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 796.3;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 840.9;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 1053;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      three_state : "TE_B";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08898, 0.1279, 0.2576, 0.5952, 1.356, 2.621", \
            "0.1219, 0.1599, 0.2904, 0.6282, 1.388, 2.653", \
            "0.1911, 0.228, 0.359, 0.6993, 1.46, 2.725", \
            "0.3236, 0.3671, 0.4959, 0.8356, 1.596, 2.862", \
            "0.4163, 0.4709, 0.6056, 0.9433, 1.703, 2.969" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04216, 0.08864, 0.2629, 0.7275, 1.773, 3.514", \
            "0.04221, 0.08867, 0.2631, 0.7277, 1.773, 3.514", \
            "0.04703, 0.0906, 0.2634, 0.7277, 1.773, 3.514", \
            "0.07608, 0.109, 0.2678, 0.7297, 1.773, 3.514", \
            "0.1049, 0.1393, 0.2792, 0.733, 1.775, 3.515" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08841, 0.1158, 0.2039, 0.4315, 0.9451, 1.799", \
            "0.1217, 0.1488, 0.2375, 0.4654, 0.9781, 1.832", \
            "0.1945, 0.2227, 0.3128, 0.5424, 1.055, 1.909", \
            "0.3268, 0.3631, 0.4562, 0.6856, 1.199, 2.053", \
            "0.4183, 0.4636, 0.5672, 0.7962, 1.309, 2.163" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03061, 0.05987, 0.1722, 0.4732, 1.15, 2.279", \
            "0.03089, 0.06007, 0.1723, 0.4734, 1.15, 2.279", \
            "0.03863, 0.06475, 0.1736, 0.4733, 1.15, 2.279", \
            "0.0684, 0.08981, 0.1835, 0.4774, 1.152, 2.279", \
            "0.09715, 0.1202, 0.2023, 0.4831, 1.156, 2.281" \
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
            "0.05375, 0.08734, 0.2126, 0.5463, 1.298, 2.55", \
            "0.08521, 0.1192, 0.2448, 0.5784, 1.33, 2.582", \
            "0.1367, 0.1883, 0.3261, 0.6606, 1.412, 2.664", \
            "0.1758, 0.2987, 0.5606, 0.9774, 1.734, 2.987", \
            "0.1002, 0.3054, 0.7191, 1.303, 2.159, 3.416" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04225, 0.08839, 0.2632, 0.7283, 1.775, 3.518", \
            "0.04475, 0.08896, 0.2638, 0.7283, 1.775, 3.518", \
            "0.07513, 0.1185, 0.2717, 0.7284, 1.774, 3.518", \
            "0.195, 0.261, 0.427, 0.8008, 1.778, 3.518", \
            "0.341, 0.4321, 0.6385, 1.026, 1.882, 3.527" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0831, 0.1078, 0.194, 0.4212, 0.9352, 1.787", \
            "0.1172, 0.1419, 0.2284, 0.4554, 0.9669, 1.819", \
            "0.182, 0.2083, 0.2963, 0.5244, 1.036, 1.888", \
            "0.295, 0.3281, 0.4207, 0.6501, 1.163, 2.015", \
            "0.3715, 0.4132, 0.5155, 0.7474, 1.261, 2.114" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03041, 0.06019, 0.1723, 0.4735, 1.151, 2.28", \
            "0.03046, 0.06022, 0.1727, 0.4738, 1.151, 2.28", \
            "0.03341, 0.06253, 0.1735, 0.4735, 1.151, 2.28", \
            "0.04654, 0.07354, 0.1776, 0.4756, 1.152, 2.281", \
            "0.06202, 0.08908, 0.1868, 0.4775, 1.154, 2.282" \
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
            "0.05784, 0.05784, 0.05784, 0.05784, 0.05784, 0.05784", \
            "0.09103, 0.09103, 0.09103, 0.09103, 0.09103, 0.09103", \
            "0.1368, 0.1368, 0.1368, 0.1368, 0.1368, 0.1368", \
            "0.2113, 0.2113, 0.2113, 0.2113, 0.2113, 0.2113", \
            "0.2631, 0.2631, 0.2631, 0.2631, 0.2631, 0.2631" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03199, 0.03199, 0.03199, 0.03199, 0.03199, 0.03199", \
            "0.04984, 0.04984, 0.04984, 0.04984, 0.04984, 0.04984", \
            "0.09283, 0.09283, 0.09283, 0.09283, 0.09283, 0.09283", \
            "0.2099, 0.2099, 0.2099, 0.2099, 0.2099, 0.2099", \
            "0.3361, 0.3361, 0.3361, 0.3361, 0.3361, 0.3361" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03369, 0.03369, 0.03369, 0.03369, 0.03369, 0.03369", \
            "0.03965, 0.03965, 0.03965, 0.03965, 0.03965, 0.03965", \
            "0.03699, 0.03699, 0.03699, 0.03699, 0.03699, 0.03699", \
            "0.04763, 0.04763, 0.04763, 0.04763, 0.04763, 0.04763", \
            "0.06261, 0.06261, 0.06261, 0.06261, 0.06261, 0.06261" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03435, 0.03435, 0.03435, 0.03435, 0.03435, 0.03435", \
            "0.09255, 0.09255, 0.09255, 0.09255, 0.09255, 0.09255", \
            "0.2481, 0.2481, 0.2481, 0.2481, 0.2481, 0.2481", \
            "0.8945, 0.8945, 0.8945, 0.8945, 0.8945, 0.8945", \
            "1.757, 1.757, 1.757, 1.757, 1.757, 1.757" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.003863, 0.004183, 0.004338, 0.004278, 0.004334, 0.004336", \
            "0.003458, 0.003699, 0.003964, 0.003997, 0.004028, 0.004038", \
            "0.003438, 0.003598, 0.003872, 0.004059, 0.004145, 0.004177", \
            "0.004863, 0.004911, 0.00509, 0.005309, 0.005462, 0.005534", \
            "0.007275, 0.007248, 0.007341, 0.007529, 0.007699, 0.007795" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.008936, 0.009239, 0.009407, 0.009372, 0.009122, 0.009075", \
            "0.008589, 0.008855, 0.009066, 0.0091, 0.009066, 0.009024", \
            "0.008573, 0.008767, 0.00908, 0.009294, 0.009339, 0.00932", \
            "0.009932, 0.009986, 0.01021, 0.01045, 0.01057, 0.01059", \
            "0.01229, 0.01224, 0.01236, 0.01259, 0.01275, 0.0128" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01234, 0.01232, 0.01222, 0.01214, 0.01218, 0.01218", \
            "0.01209, 0.01208, 0.01199, 0.012, 0.012, 0.012", \
            "0.01226, 0.01226, 0.01226, 0.01224, 0.01224, 0.01224", \
            "0.01373, 0.01373, 0.01373, 0.01372, 0.01372, 0.01372", \
            "0.01608, 0.01607, 0.01607, 0.01607, 0.01607, 0.01606" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01235, 0.01234, 0.01232, 0.01233, 0.01208, 0.01208", \
            "0.0121, 0.0121, 0.01205, 0.01204, 0.01204, 0.01204", \
            "0.01227, 0.01227, 0.01227, 0.0123, 0.0123, 0.0123", \
            "0.01372, 0.01372, 0.01372, 0.01371, 0.01371, 0.01371", \
            "0.01604, 0.01604, 0.01604, 0.01604, 0.01604, 0.01604" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004365;
      rise_capacitance : 0.004365;
      rise_capacitance_range (0.004365, 0.004365);
      fall_capacitance : 0.004366;
      fall_capacitance_range (0.004366, 0.004366);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0001602");
        }
        fall_power (scalar) {
          values ("0.005828");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006852;
      rise_capacitance : 0.006852;
      rise_capacitance_range (0.006823, 0.00688);
      fall_capacitance : 0.006852;
      fall_capacitance_range (0.006824, 0.006881);
    }
  }
}
