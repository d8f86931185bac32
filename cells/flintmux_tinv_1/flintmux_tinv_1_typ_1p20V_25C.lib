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
            "0.04574, 0.07761, 0.1861, 0.4709, 1.111, 2.176", \
            "0.07566, 0.1128, 0.2253, 0.5119, 1.152, 2.217", \
            "0.1389, 0.196, 0.3394, 0.6352, 1.276, 2.342", \
            "0.3075, 0.4247, 0.6622, 1.079, 1.776, 2.848", \
            "0.3699, 0.6434, 0.9838, 1.527, 2.374, 3.511" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03486, 0.07437, 0.2229, 0.6191, 1.511, 2.996", \
            "0.06028, 0.09455, 0.2359, 0.6306, 1.522, 3.007", \
            "0.1509, 0.1837, 0.3081, 0.6741, 1.556, 3.04", \
            "0.5407, 0.5586, 0.6727, 1.001, 1.778, 3.2", \
            "1.065, 1.076, 1.163, 1.49, 2.223, 3.53" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03736, 0.05858, 0.131, 0.3221, 0.751, 1.465", \
            "0.06982, 0.0994, 0.1799, 0.3729, 0.8022, 1.517", \
            "0.1322, 0.1824, 0.2997, 0.5178, 0.9542, 1.67", \
            "0.2749, 0.3964, 0.6154, 0.9649, 1.506, 2.266", \
            "0.2862, 0.5789, 0.9214, 1.402, 2.1, 2.975" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02363, 0.04867, 0.1438, 0.3979, 0.9695, 1.922", \
            "0.05234, 0.07562, 0.1646, 0.4145, 0.985, 1.937", \
            "0.1431, 0.1673, 0.2541, 0.4851, 1.037, 1.984", \
            "0.5161, 0.5339, 0.6229, 0.8578, 1.363, 2.245", \
            "1.015, 1.029, 1.107, 1.351, 1.866, 2.707" \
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
            "0.04262, 0.07146, 0.178, 0.4631, 1.102, 2.167", \
            "0.07628, 0.1132, 0.2237, 0.5089, 1.148, 2.213", \
            "0.1206, 0.1957, 0.3478, 0.6436, 1.284, 2.349", \
            "0.05896, 0.241, 0.6502, 1.089, 1.784, 2.859", \
            "-0.3831, 0.01086, 0.693, 1.444, 2.291, 3.428" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0339, 0.07313, 0.2214, 0.6181, 1.51, 2.997", \
            "0.04891, 0.08589, 0.2248, 0.6184, 1.51, 2.997", \
            "0.106, 0.1539, 0.264, 0.6277, 1.511, 2.998", \
            "0.2562, 0.4019, 0.5661, 0.7876, 1.575, 3.016", \
            "0.3689, 0.5664, 0.9877, 1.15, 1.778, 3.121" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06221, 0.0817, 0.1532, 0.345, 0.7763, 1.491", \
            "0.09771, 0.1179, 0.1903, 0.3823, 0.8109, 1.525", \
            "0.1607, 0.1841, 0.258, 0.4493, 0.8781, 1.593", \
            "0.2908, 0.3324, 0.4291, 0.628, 1.058, 1.773", \
            "0.3285, 0.3935, 0.5305, 0.7597, 1.199, 1.915" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02185, 0.04653, 0.1414, 0.3956, 0.9674, 1.921", \
            "0.02344, 0.04776, 0.1419, 0.3959, 0.9675, 1.921", \
            "0.03017, 0.05269, 0.1436, 0.3968, 0.9677, 1.921", \
            "0.06008, 0.08543, 0.1672, 0.404, 0.9695, 1.921", \
            "0.09764, 0.1308, 0.2175, 0.4358, 0.9791, 1.923" \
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
            "0.04309, 0.04309, 0.04309, 0.04309, 0.04309, 0.04309", \
            "0.0687, 0.0687, 0.0687, 0.0687, 0.0687, 0.0687", \
            "0.1109, 0.1109, 0.1109, 0.1109, 0.1109, 0.1109", \
            "0.2202, 0.2202, 0.2202, 0.2202, 0.2202, 0.2202", \
            "0.3056, 0.3056, 0.3056, 0.3056, 0.3056, 0.3056" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02282, 0.02282, 0.02282, 0.02282, 0.02282, 0.02282", \
            "0.0396, 0.0396, 0.0396, 0.0396, 0.0396, 0.0396", \
            "0.08145, 0.08145, 0.08145, 0.08145, 0.08145, 0.08145", \
            "0.2442, 0.2442, 0.2442, 0.2442, 0.2442, 0.2442", \
            "0.4568, 0.4568, 0.4568, 0.4568, 0.4568, 0.4568" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02358, 0.02358, 0.02358, 0.02358, 0.02358, 0.02358", \
            "0.02371, 0.02371, 0.02371, 0.02371, 0.02371, 0.02371", \
            "0.03369, 0.03369, 0.03369, 0.03369, 0.03369, 0.03369", \
            "0.1482, 0.1482, 0.1482, 0.1482, 0.1482, 0.1482", \
            "0.4407, 0.4407, 0.4407, 0.4407, 0.4407, 0.4407" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0243, 0.0243, 0.0243, 0.0243, 0.0243, 0.0243", \
            "0.0689, 0.0689, 0.0689, 0.0689, 0.0689, 0.0689", \
            "0.2202, 0.2202, 0.2202, 0.2202, 0.2202, 0.2202", \
            "0.9303, 0.9303, 0.9303, 0.9303, 0.9303, 0.9303", \
            "2.067, 2.067, 2.067, 2.067, 2.067, 2.067" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.005246, 0.005577, 0.005757, 0.005711, 0.005899, 0.005916", \
            "0.004973, 0.005129, 0.005446, 0.005638, 0.005728, 0.005763", \
            "0.005643, 0.005288, 0.005285, 0.005465, 0.005636, 0.005724", \
            "0.01259, 0.01073, 0.007215, 0.006051, 0.005754, 0.005719", \
            "0.02484, 0.02236, 0.01525, 0.008657, 0.006837, 0.006252" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.0009709, -0.0006812, -0.0005322, -0.0004478, -0.0004693, -0.0004639", \
            "-0.001288, -0.001103, -0.0007593, -0.0005668, -0.000498, -0.000473", \
            "0.00006826, -0.0006991, -0.0009346, -0.0007373, -0.0005933, -0.0005277", \
            "0.008266, 0.006299, 0.002139, -0.00006705, -0.000437, -0.0004828", \
            "0.01889, 0.01669, 0.01049, 0.003375, 0.0007326, 0.00007963" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01309, 0.01308, 0.01317, 0.01268, 0.01268, 0.01268", \
            "0.01289, 0.0129, 0.01281, 0.01298, 0.01298, 0.01298", \
            "0.01358, 0.01369, 0.01371, 0.01376, 0.01376, 0.01376", \
            "0.01915, 0.01953, 0.01949, 0.01956, 0.01956, 0.01955", \
            "0.02827, 0.02927, 0.02844, 0.0281, 0.02807, 0.02806" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01046, 0.01046, 0.01046, 0.01035, 0.01, 0.01", \
            "0.01025, 0.01025, 0.01028, 0.01043, 0.01043, 0.01044", \
            "0.01069, 0.01087, 0.01094, 0.01096, 0.01096, 0.01096", \
            "0.01479, 0.01522, 0.01613, 0.01653, 0.01655, 0.01655", \
            "0.02284, 0.02317, 0.02389, 0.02466, 0.02487, 0.02487" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002999;
      rise_capacitance : 0.003006;
      rise_capacitance_range (0.001809, 0.004204);
      fall_capacitance : 0.002992;
      fall_capacitance_range (0.001792, 0.004192);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0007828");
        }
        fall_power (scalar) {
          values ("0.0007789");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005823;
      rise_capacitance : 0.00583;
      rise_capacitance_range (0.005804, 0.005856);
      fall_capacitance : 0.005817;
      fall_capacitance_range (0.00579, 0.005843);
    }
  }
}
