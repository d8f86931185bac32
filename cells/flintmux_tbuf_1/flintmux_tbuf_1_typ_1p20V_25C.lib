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
            "0.06108, 0.0895, 0.1842, 0.431, 0.9861, 1.911", \
            "0.09068, 0.1181, 0.2139, 0.4616, 1.017, 1.941", \
            "0.1414, 0.1685, 0.2638, 0.5127, 1.068, 1.993", \
            "0.2335, 0.268, 0.3626, 0.6104, 1.166, 2.091", \
            "0.2989, 0.3416, 0.4438, 0.6916, 1.247, 2.172" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02889, 0.06329, 0.1924, 0.5367, 1.311, 2.602", \
            "0.02939, 0.06337, 0.1926, 0.537, 1.311, 2.602", \
            "0.03533, 0.06567, 0.1933, 0.5369, 1.311, 2.602", \
            "0.05884, 0.08392, 0.1976, 0.5388, 1.312, 2.602", \
            "0.0804, 0.1088, 0.2102, 0.5436, 1.314, 2.603" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0607, 0.08031, 0.1431, 0.3055, 0.6717, 1.281", \
            "0.09117, 0.1106, 0.174, 0.3373, 0.703, 1.312", \
            "0.1423, 0.1633, 0.2277, 0.392, 0.7576, 1.367", \
            "0.2292, 0.2577, 0.3265, 0.49, 0.856, 1.465", \
            "0.2878, 0.3231, 0.4027, 0.5686, 0.9349, 1.544" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02056, 0.04156, 0.1223, 0.3388, 0.8258, 1.637", \
            "0.02151, 0.04191, 0.1226, 0.3392, 0.8258, 1.637", \
            "0.02963, 0.04743, 0.1247, 0.3399, 0.8259, 1.637", \
            "0.05308, 0.06945, 0.1342, 0.343, 0.828, 1.638", \
            "0.07512, 0.09386, 0.153, 0.3515, 0.8315, 1.64" \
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
            "0.03844, 0.06333, 0.1559, 0.4017, 0.9565, 1.881", \
            "0.06349, 0.09068, 0.1836, 0.4301, 0.9846, 1.909", \
            "0.09337, 0.1404, 0.2561, 0.5043, 1.059, 1.983", \
            "0.06473, 0.1805, 0.4176, 0.7741, 1.354, 2.279", \
            "-0.08084, 0.1099, 0.4869, 1.003, 1.723, 2.671" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02892, 0.06314, 0.1926, 0.5372, 1.312, 2.604", \
            "0.03497, 0.06578, 0.193, 0.5374, 1.312, 2.604", \
            "0.06563, 0.1004, 0.2105, 0.5377, 1.312, 2.604", \
            "0.175, 0.2322, 0.3687, 0.6495, 1.336, 2.604", \
            "0.3021, 0.3833, 0.5615, 0.8747, 1.493, 2.652" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05622, 0.07397, 0.1356, 0.2984, 0.6644, 1.273", \
            "0.08579, 0.1038, 0.1657, 0.3287, 0.694, 1.303", \
            "0.1289, 0.1485, 0.2116, 0.3761, 0.7415, 1.35", \
            "0.2006, 0.2267, 0.2951, 0.4597, 0.826, 1.435", \
            "0.2459, 0.2797, 0.3577, 0.5261, 0.8939, 1.504" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02034, 0.04176, 0.1224, 0.3389, 0.8261, 1.638", \
            "0.02088, 0.04207, 0.1226, 0.3392, 0.8262, 1.638", \
            "0.02381, 0.04433, 0.1237, 0.3395, 0.8262, 1.638", \
            "0.03513, 0.05467, 0.1279, 0.3407, 0.8274, 1.639", \
            "0.04787, 0.0682, 0.1377, 0.3451, 0.8289, 1.64" \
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
            "0.03985, 0.03985, 0.03985, 0.03985, 0.03985, 0.03985", \
            "0.06717, 0.06717, 0.06717, 0.06717, 0.06717, 0.06717", \
            "0.09729, 0.09729, 0.09729, 0.09729, 0.09729, 0.09729", \
            "0.1527, 0.1527, 0.1527, 0.1527, 0.1527, 0.1527", \
            "0.1901, 0.1901, 0.1901, 0.1901, 0.1901, 0.1901" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02032, 0.02032, 0.02032, 0.02032, 0.02032, 0.02032", \
            "0.03905, 0.03905, 0.03905, 0.03905, 0.03905, 0.03905", \
            "0.07162, 0.07162, 0.07162, 0.07162, 0.07162, 0.07162", \
            "0.17, 0.17, 0.17, 0.17, 0.17, 0.17", \
            "0.2757, 0.2757, 0.2757, 0.2757, 0.2757, 0.2757" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02294, 0.02294, 0.02294, 0.02294, 0.02294, 0.02294", \
            "0.026, 0.026, 0.026, 0.026, 0.026, 0.026", \
            "0.03442, 0.03442, 0.03442, 0.03442, 0.03442, 0.03442", \
            "0.07409, 0.07409, 0.07409, 0.07409, 0.07409, 0.07409", \
            "0.1277, 0.1277, 0.1277, 0.1277, 0.1277, 0.1277" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0268, 0.0268, 0.0268, 0.0268, 0.0268, 0.0268", \
            "0.08071, 0.08071, 0.08071, 0.08071, 0.08071, 0.08071", \
            "0.2431, 0.2431, 0.2431, 0.2431, 0.2431, 0.2431", \
            "0.9007, 0.9007, 0.9007, 0.9007, 0.9007, 0.9007", \
            "1.778, 1.778, 1.778, 1.778, 1.778, 1.778" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.00414, 0.004523, 0.00472, 0.004619, 0.004926, 0.004929", \
            "0.003708, 0.00399, 0.004424, 0.004332, 0.004371, 0.004385", \
            "0.004083, 0.004241, 0.004565, 0.00478, 0.004894, 0.004937", \
            "0.007411, 0.007415, 0.007577, 0.007827, 0.008008, 0.0081", \
            "0.01259, 0.01246, 0.01249, 0.01268, 0.01287, 0.01299" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.009948, 0.01031, 0.01052, 0.01048, 0.01034, 0.01031", \
            "0.009614, 0.00993, 0.0103, 0.01025, 0.01024, 0.01016", \
            "0.01003, 0.01023, 0.01059, 0.01072, 0.01095, 0.01071", \
            "0.0134, 0.0134, 0.01363, 0.01389, 0.01403, 0.01404", \
            "0.01862, 0.01843, 0.01851, 0.01875, 0.01893, 0.019" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0138, 0.01379, 0.01372, 0.0137, 0.0139, 0.0139", \
            "0.0137, 0.01371, 0.01378, 0.01372, 0.01373, 0.01373", \
            "0.0143, 0.0143, 0.01431, 0.01432, 0.01432, 0.01432", \
            "0.01776, 0.01775, 0.01775, 0.01774, 0.01774, 0.01773", \
            "0.02286, 0.02284, 0.02284, 0.02283, 0.02283, 0.02283" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01378, 0.01378, 0.01379, 0.01378, 0.01391, 0.01391", \
            "0.01367, 0.01367, 0.01373, 0.0136, 0.0136, 0.0136", \
            "0.01427, 0.01427, 0.01426, 0.01425, 0.01425, 0.01425", \
            "0.01769, 0.01769, 0.01769, 0.01768, 0.01768, 0.01768", \
            "0.02274, 0.02274, 0.02275, 0.02275, 0.02275, 0.02275" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004039;
      rise_capacitance : 0.004039;
      rise_capacitance_range (0.004038, 0.004039);
      fall_capacitance : 0.004039;
      fall_capacitance_range (0.004039, 0.00404);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0003838");
        }
        fall_power (scalar) {
          values ("0.006593");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006312;
      rise_capacitance : 0.006312;
      rise_capacitance_range (0.006284, 0.00634);
      fall_capacitance : 0.006313;
      fall_capacitance_range (0.006285, 0.006341);
    }
  }
}
