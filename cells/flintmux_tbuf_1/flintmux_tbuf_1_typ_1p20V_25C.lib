/* flintmux_tbuf_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_1_typ_1p20V_25C) {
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
  operating_conditions (flintmux_tbuf_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_tbuf_1_typ_1p20V_25C;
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
    cell_leakage_power : 148.6;
    leakage_power () {
      value : 198.2;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 101.7;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 174.3;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 120.3;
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
            "0.06468, 0.09304, 0.1881, 0.4355, 0.9918, 1.916", \
            "0.09988, 0.1275, 0.2231, 0.472, 1.027, 1.951", \
            "0.1727, 0.2041, 0.2996, 0.5479, 1.103, 2.028", \
            "0.3505, 0.4036, 0.5301, 0.7831, 1.338, 2.262", \
            "0.4853, 0.5542, 0.7252, 1.016, 1.575, 2.499" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02907, 0.06333, 0.1924, 0.5367, 1.311, 2.602", \
            "0.03172, 0.06442, 0.1928, 0.5368, 1.311, 2.602", \
            "0.047, 0.074, 0.1947, 0.5375, 1.311, 2.602", \
            "0.09316, 0.1305, 0.2348, 0.5464, 1.313, 2.602", \
            "0.1381, 0.186, 0.3113, 0.5929, 1.322, 2.604" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06318, 0.08287, 0.1458, 0.3092, 0.6761, 1.285", \
            "0.09774, 0.118, 0.1819, 0.3462, 0.7117, 1.321", \
            "0.1689, 0.1941, 0.2607, 0.4239, 0.7893, 1.398", \
            "0.3404, 0.385, 0.4873, 0.6669, 1.034, 1.642", \
            "0.4331, 0.4933, 0.6359, 0.8645, 1.251, 1.86" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02082, 0.04171, 0.1224, 0.3387, 0.8258, 1.637", \
            "0.02423, 0.044, 0.1233, 0.3392, 0.8257, 1.637", \
            "0.03876, 0.05628, 0.1282, 0.3408, 0.8261, 1.637", \
            "0.08599, 0.112, 0.1798, 0.3622, 0.831, 1.639", \
            "0.1326, 0.1683, 0.2557, 0.4295, 0.8581, 1.645" \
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
            "0.04045, 0.06578, 0.1586, 0.4059, 0.9605, 1.885", \
            "0.07262, 0.1064, 0.2043, 0.4522, 1.007, 1.931", \
            "0.1118, 0.1816, 0.3249, 0.5864, 1.143, 2.067", \
            "0.02406, 0.1937, 0.5891, 1.008, 1.63, 2.569", \
            "-0.4246, -0.09888, 0.5679, 1.326, 2.114, 3.127" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02991, 0.0637, 0.1927, 0.5373, 1.312, 2.604", \
            "0.04379, 0.07682, 0.1968, 0.5377, 1.313, 2.604", \
            "0.09664, 0.1434, 0.2406, 0.5495, 1.314, 2.605", \
            "0.2338, 0.3661, 0.5492, 0.7284, 1.392, 2.63", \
            "0.3424, 0.515, 0.9439, 1.126, 1.619, 2.757" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05926, 0.07706, 0.1388, 0.3023, 0.6714, 1.28", \
            "0.09362, 0.1121, 0.1745, 0.339, 0.7043, 1.313", \
            "0.1541, 0.1758, 0.2404, 0.4039, 0.7696, 1.379", \
            "0.2763, 0.3151, 0.4032, 0.5764, 0.9442, 1.554", \
            "0.3102, 0.3711, 0.4979, 0.7034, 1.083, 1.695" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02043, 0.04182, 0.1224, 0.3389, 0.8262, 1.638", \
            "0.02163, 0.04286, 0.1229, 0.3395, 0.8261, 1.638", \
            "0.02736, 0.04746, 0.1248, 0.3403, 0.8264, 1.638", \
            "0.05419, 0.07773, 0.1494, 0.349, 0.8285, 1.639", \
            "0.08861, 0.1198, 0.198, 0.3837, 0.8409, 1.642" \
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
            "0.04282, 0.04282, 0.04282, 0.04282, 0.04282, 0.04282", \
            "0.06934, 0.06934, 0.06934, 0.06934, 0.06934, 0.06934", \
            "0.1087, 0.1087, 0.1087, 0.1087, 0.1087, 0.1087", \
            "0.2116, 0.2116, 0.2116, 0.2116, 0.2116, 0.2116", \
            "0.2859, 0.2859, 0.2859, 0.2859, 0.2859, 0.2859" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02306, 0.02306, 0.02306, 0.02306, 0.02306, 0.02306", \
            "0.04119, 0.04119, 0.04119, 0.04119, 0.04119, 0.04119", \
            "0.08125, 0.08125, 0.08125, 0.08125, 0.08125, 0.08125", \
            "0.2424, 0.2424, 0.2424, 0.2424, 0.2424, 0.2424", \
            "0.4535, 0.4535, 0.4535, 0.4535, 0.4535, 0.4535" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02355, 0.02355, 0.02355, 0.02355, 0.02355, 0.02355", \
            "0.02517, 0.02517, 0.02517, 0.02517, 0.02517, 0.02517", \
            "0.0359, 0.0359, 0.0359, 0.0359, 0.0359, 0.0359", \
            "0.1646, 0.1646, 0.1646, 0.1646, 0.1646, 0.1646", \
            "0.4625, 0.4625, 0.4625, 0.4625, 0.4625, 0.4625" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02436, 0.02436, 0.02436, 0.02436, 0.02436, 0.02436", \
            "0.07027, 0.07027, 0.07027, 0.07027, 0.07027, 0.07027", \
            "0.2234, 0.2234, 0.2234, 0.2234, 0.2234, 0.2234", \
            "0.9538, 0.9538, 0.9538, 0.9538, 0.9538, 0.9538", \
            "2.108, 2.108, 2.108, 2.108, 2.108, 2.108" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.004174, 0.004562, 0.004853, 0.005172, 0.004766, 0.004766", \
            "0.003693, 0.003958, 0.004337, 0.004702, 0.004745, 0.004756", \
            "0.004395, 0.004499, 0.004815, 0.0051, 0.005233, 0.005285", \
            "0.01185, 0.01159, 0.01158, 0.01184, 0.01209, 0.01222", \
            "0.02339, 0.0228, 0.0223, 0.02229, 0.02247, 0.02261" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.009998, 0.01037, 0.01061, 0.0107, 0.01001, 0.01015", \
            "0.009584, 0.009895, 0.01024, 0.01056, 0.01058, 0.01048", \
            "0.01013, 0.01033, 0.0107, 0.01095, 0.01102, 0.01098", \
            "0.017, 0.01696, 0.01735, 0.01781, 0.01806, 0.01812", \
            "0.02889, 0.02849, 0.02825, 0.0285, 0.02881, 0.02895" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01389, 0.01389, 0.01387, 0.01345, 0.01322, 0.01322", \
            "0.0137, 0.0137, 0.0137, 0.01381, 0.01381, 0.01381", \
            "0.01457, 0.01471, 0.01475, 0.01477, 0.01477, 0.01477", \
            "0.02126, 0.02181, 0.02164, 0.02174, 0.02173, 0.02172", \
            "0.03193, 0.03321, 0.0325, 0.03179, 0.03176, 0.03174" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01385, 0.01385, 0.01385, 0.0137, 0.01344, 0.01344", \
            "0.01366, 0.01366, 0.01363, 0.014, 0.01401, 0.01401", \
            "0.01422, 0.01443, 0.01454, 0.01461, 0.01461, 0.01462", \
            "0.01915, 0.0196, 0.02058, 0.02114, 0.02118, 0.02118", \
            "0.0286, 0.02895, 0.0297, 0.03061, 0.03094, 0.03096" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00405;
      rise_capacitance : 0.004054;
      rise_capacitance_range (0.004048, 0.00406);
      fall_capacitance : 0.004045;
      fall_capacitance_range (0.004043, 0.004048);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0003713");
        }
        fall_power (scalar) {
          values ("0.00663");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006323;
      rise_capacitance : 0.006321;
      rise_capacitance_range (0.006297, 0.006346);
      fall_capacitance : 0.006324;
      fall_capacitance_range (0.006297, 0.006351);
    }
  }
}
