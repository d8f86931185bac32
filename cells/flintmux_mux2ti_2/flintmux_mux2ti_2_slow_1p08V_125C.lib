/* flintmux_mux2ti_2_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_2_slow_1p08V_125C) {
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
  operating_conditions (flintmux_mux2ti_2_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_mux2ti_2_slow_1p08V_125C;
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
  cell (flintmux_mux2ti_2) {
    area : 16.3296;
    cell_footprint : "mux2ti";
    cell_leakage_power : 1322;
    leakage_power () {
      value : 1175;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 1454;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 1241;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1530;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1254;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 1520;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 1064;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1339;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.002;
      max_capacitance : 0.6;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1868, 0.2168, 0.2937, 0.4707, 0.8621, 1.51", \
            "0.2332, 0.2635, 0.3404, 0.5172, 0.9066, 1.554", \
            "0.3495, 0.3823, 0.4618, 0.6384, 1.028, 1.675", \
            "0.6179, 0.6645, 0.7628, 0.9463, 1.335, 1.982", \
            "0.8754, 0.9351, 1.06, 1.261, 1.651, 2.297" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04855, 0.07142, 0.156, 0.3971, 0.9518, 1.878", \
            "0.04966, 0.07243, 0.1569, 0.3973, 0.9517, 1.878", \
            "0.05766, 0.07969, 0.1612, 0.399, 0.9522, 1.878", \
            "0.09908, 0.1225, 0.1939, 0.4127, 0.9562, 1.88", \
            "0.1459, 0.1742, 0.2467, 0.4425, 0.9663, 1.884" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2172, 0.2523, 0.3285, 0.4861, 0.8215, 1.372", \
            "0.2601, 0.2925, 0.3698, 0.528, 0.8616, 1.413", \
            "0.3635, 0.3976, 0.4774, 0.6372, 0.9718, 1.524", \
            "0.6115, 0.6565, 0.7526, 0.9222, 1.257, 1.808", \
            "0.8323, 0.8888, 1.008, 1.198, 1.539, 2.089" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0562, 0.07745, 0.1467, 0.3336, 0.7715, 1.509", \
            "0.05676, 0.07803, 0.1472, 0.3341, 0.7716, 1.509", \
            "0.06283, 0.08371, 0.1516, 0.3363, 0.7722, 1.509", \
            "0.1017, 0.1234, 0.186, 0.3564, 0.7802, 1.513", \
            "0.1482, 0.1735, 0.2374, 0.3939, 0.7974, 1.52" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1836, 0.2134, 0.29, 0.4667, 0.8579, 1.505", \
            "0.2318, 0.262, 0.3387, 0.5154, 0.9049, 1.552", \
            "0.353, 0.3862, 0.466, 0.6428, 1.032, 1.68", \
            "0.6373, 0.6862, 0.7887, 0.9746, 1.364, 2.01", \
            "0.9152, 0.9781, 1.112, 1.321, 1.713, 2.359" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04792, 0.07079, 0.1556, 0.3969, 0.9517, 1.878", \
            "0.04933, 0.07213, 0.1567, 0.3972, 0.9517, 1.878", \
            "0.05849, 0.08051, 0.162, 0.3993, 0.9523, 1.878", \
            "0.1046, 0.1291, 0.2006, 0.4157, 0.9572, 1.88", \
            "0.1561, 0.1863, 0.2624, 0.4544, 0.9705, 1.886" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2228, 0.2579, 0.3342, 0.492, 0.8277, 1.378", \
            "0.2643, 0.2969, 0.3744, 0.5327, 0.8664, 1.418", \
            "0.3687, 0.4033, 0.4834, 0.6442, 0.9789, 1.531", \
            "0.6306, 0.6773, 0.7766, 0.9487, 1.285, 1.835", \
            "0.8708, 0.9301, 1.057, 1.254, 1.598, 2.149" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05643, 0.07774, 0.1469, 0.3337, 0.7714, 1.509", \
            "0.05711, 0.07847, 0.1476, 0.3344, 0.7717, 1.509", \
            "0.06375, 0.08477, 0.1526, 0.3369, 0.7724, 1.509", \
            "0.1064, 0.129, 0.192, 0.3609, 0.7821, 1.514", \
            "0.1578, 0.1849, 0.2519, 0.407, 0.8041, 1.523" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.153, 0.183, 0.2597, 0.4362, 0.8256, 1.473", \
            "0.2089, 0.2396, 0.3168, 0.4936, 0.883, 1.53", \
            "0.3531, 0.3904, 0.4728, 0.6498, 1.039, 1.686", \
            "0.7584, 0.8221, 0.9477, 1.138, 1.525, 2.171", \
            "1.142, 1.226, 1.41, 1.651, 2.041, 2.684" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04762, 0.07044, 0.1555, 0.3969, 0.9517, 1.878", \
            "0.05156, 0.07357, 0.157, 0.3975, 0.9517, 1.878", \
            "0.0746, 0.09317, 0.1671, 0.4005, 0.9523, 1.878", \
            "0.1675, 0.191, 0.244, 0.4287, 0.9592, 1.881", \
            "0.271, 0.3046, 0.3732, 0.5099, 0.9807, 1.888" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1789, 0.2117, 0.2878, 0.4445, 0.7781, 1.329", \
            "0.2258, 0.2581, 0.3346, 0.4917, 0.8242, 1.375", \
            "0.3652, 0.4014, 0.4823, 0.6413, 0.974, 1.525", \
            "0.7635, 0.8215, 0.937, 1.112, 1.446, 1.996", \
            "1.11, 1.186, 1.348, 1.565, 1.908, 2.456" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05484, 0.07617, 0.1458, 0.3331, 0.7712, 1.509", \
            "0.05679, 0.07774, 0.1469, 0.3334, 0.7709, 1.509", \
            "0.07503, 0.09337, 0.1567, 0.3377, 0.7718, 1.509", \
            "0.1607, 0.1814, 0.2283, 0.3737, 0.7853, 1.515", \
            "0.2557, 0.2841, 0.3389, 0.4509, 0.8137, 1.525" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2067, 0.2496, 0.326, 0.5024, 0.8936, 1.541", \
            "0.266, 0.2961, 0.3728, 0.55, 0.9395, 1.587", \
            "0.3721, 0.4022, 0.4789, 0.6559, 1.045, 1.693", \
            "0.5874, 0.6177, 0.6944, 0.871, 1.26, 1.908", \
            "0.7366, 0.7676, 0.8448, 1.021, 1.41, 2.058" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04856, 0.07141, 0.1561, 0.3969, 0.9516, 1.878", \
            "0.0488, 0.0717, 0.1563, 0.3972, 0.9518, 1.878", \
            "0.04867, 0.07154, 0.1565, 0.3975, 0.9517, 1.878", \
            "0.05045, 0.07271, 0.1567, 0.3971, 0.9514, 1.878", \
            "0.05417, 0.07554, 0.1579, 0.3972, 0.9511, 1.878" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2568, 0.289, 0.3657, 0.5233, 0.8576, 1.408", \
            "0.3008, 0.3331, 0.4101, 0.5684, 0.9012, 1.452", \
            "0.3935, 0.4257, 0.5023, 0.6595, 0.9924, 1.543", \
            "0.6221, 0.6541, 0.7305, 0.8876, 1.22, 1.771", \
            "0.8338, 0.8663, 0.9432, 1.1, 1.433, 1.983" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0564, 0.07773, 0.1469, 0.3337, 0.7716, 1.509", \
            "0.05669, 0.07801, 0.1473, 0.3339, 0.7716, 1.509", \
            "0.05617, 0.07762, 0.1473, 0.3345, 0.7717, 1.509", \
            "0.05684, 0.07799, 0.1471, 0.3333, 0.7709, 1.509", \
            "0.05992, 0.08047, 0.1483, 0.3336, 0.7705, 1.508" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2067, 0.2496, 0.326, 0.5024, 0.8936, 1.541", \
            "0.266, 0.2961, 0.3728, 0.55, 0.9395, 1.587", \
            "0.3721, 0.4022, 0.4789, 0.6559, 1.045, 1.693", \
            "0.7584, 0.8221, 0.9477, 1.138, 1.525, 2.171", \
            "1.142, 1.226, 1.41, 1.651, 2.041, 2.684" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04856, 0.07141, 0.1561, 0.3969, 0.9517, 1.878", \
            "0.05156, 0.07357, 0.157, 0.3975, 0.9518, 1.878", \
            "0.0746, 0.09317, 0.1671, 0.4005, 0.9523, 1.878", \
            "0.1675, 0.191, 0.244, 0.4287, 0.9592, 1.881", \
            "0.271, 0.3046, 0.3732, 0.5099, 0.9807, 1.888" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2568, 0.289, 0.3657, 0.5233, 0.8576, 1.408", \
            "0.3008, 0.3331, 0.4101, 0.5684, 0.9012, 1.452", \
            "0.3935, 0.4257, 0.5023, 0.6595, 0.9924, 1.543", \
            "0.7635, 0.8215, 0.937, 1.112, 1.446, 1.996", \
            "1.11, 1.186, 1.348, 1.565, 1.908, 2.456" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0564, 0.07773, 0.1469, 0.3337, 0.7716, 1.509", \
            "0.05679, 0.07801, 0.1473, 0.3339, 0.7716, 1.509", \
            "0.07503, 0.09337, 0.1567, 0.3377, 0.7718, 1.509", \
            "0.1607, 0.1814, 0.2283, 0.3737, 0.7853, 1.515", \
            "0.2557, 0.2841, 0.3389, 0.4509, 0.8137, 1.525" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.007192, 0.008716, 0.009132, 0.009453, 0.009567, 0.00962", \
            "0.008404, 0.00856, 0.008951, 0.009308, 0.009451, 0.009507", \
            "0.008377, 0.008443, 0.008719, 0.009043, 0.009241, 0.009327", \
            "0.009499, 0.009221, 0.009137, 0.009288, 0.009517, 0.009663", \
            "0.01179, 0.01112, 0.01072, 0.01065, 0.01078, 0.01094" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.007294, 0.01242, 0.01278, 0.01309, 0.01301, 0.01308", \
            "0.01203, 0.01222, 0.01267, 0.01305, 0.01319, 0.01317", \
            "0.01205, 0.01213, 0.01248, 0.01287, 0.01305, 0.01306", \
            "0.01275, 0.01254, 0.01268, 0.01305, 0.01332, 0.01341", \
            "0.01491, 0.01428, 0.01402, 0.01426, 0.01456, 0.01471" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.006236, 0.007331, 0.007763, 0.008068, 0.008228, 0.008277", \
            "0.007, 0.007157, 0.007557, 0.007899, 0.008037, 0.008091", \
            "0.006952, 0.007013, 0.007285, 0.007614, 0.007814, 0.007901", \
            "0.008173, 0.007858, 0.007749, 0.007893, 0.008121, 0.00827", \
            "0.01076, 0.01001, 0.009545, 0.009461, 0.009593, 0.009746" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.008084, 0.01385, 0.01421, 0.01453, 0.0146, 0.01458", \
            "0.0134, 0.0136, 0.01407, 0.01446, 0.01459, 0.01458", \
            "0.01339, 0.01347, 0.01385, 0.01425, 0.01445, 0.01447", \
            "0.01413, 0.01389, 0.01404, 0.01443, 0.01473, 0.01484", \
            "0.01659, 0.0159, 0.01559, 0.01584, 0.01615, 0.01633" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.006565, 0.007246, 0.007776, 0.008004, 0.007984, 0.008018", \
            "0.006405, 0.006561, 0.00699, 0.007384, 0.007524, 0.007573", \
            "0.006651, 0.006578, 0.006757, 0.007075, 0.007301, 0.007402", \
            "0.01237, 0.01154, 0.01092, 0.01077, 0.01093, 0.01108", \
            "0.0218, 0.02028, 0.01891, 0.01833, 0.01821, 0.0183" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01337, 0.01604, 0.0165, 0.01669, 0.01674, 0.01671", \
            "0.01523, 0.01544, 0.0159, 0.01623, 0.0163, 0.01625", \
            "0.01542, 0.01542, 0.01568, 0.01603, 0.01619, 0.01619", \
            "0.01959, 0.01911, 0.01913, 0.01938, 0.01956, 0.01962", \
            "0.02895, 0.02781, 0.02681, 0.02668, 0.02677, 0.02684" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.008818, 0.01661, 0.01691, 0.01711, 0.01726, 0.01743", \
            "0.0162, 0.0164, 0.01677, 0.01698, 0.01713, 0.0172", \
            "0.01629, 0.01647, 0.01683, 0.0171, 0.01723, 0.01731", \
            "0.01751, 0.01764, 0.01796, 0.01827, 0.01845, 0.01852", \
            "0.01942, 0.01951, 0.01979, 0.02011, 0.02031, 0.02041" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.004048, 0.01149, 0.01188, 0.01217, 0.01238, 0.01246", \
            "0.01083, 0.01102, 0.01148, 0.01181, 0.01197, 0.01205", \
            "0.01067, 0.01084, 0.01127, 0.01161, 0.01176, 0.01184", \
            "0.01164, 0.01173, 0.01208, 0.01243, 0.01263, 0.01272", \
            "0.01356, 0.01358, 0.01384, 0.01415, 0.01438, 0.01449" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.007691, 0.01193, 0.01235, 0.01256, 0.01262, 0.01272", \
            "0.0113, 0.01148, 0.01188, 0.01218, 0.01233, 0.01239", \
            "0.01147, 0.01152, 0.01179, 0.01209, 0.01227, 0.01236", \
            "0.01494, 0.01459, 0.01444, 0.01452, 0.01469, 0.0148", \
            "0.02061, 0.01989, 0.01935, 0.01922, 0.01926, 0.01936" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.008708, 0.01376, 0.01419, 0.01443, 0.01456, 0.01458", \
            "0.01303, 0.01323, 0.01369, 0.01402, 0.01414, 0.01415", \
            "0.01305, 0.01313, 0.01347, 0.01382, 0.01398, 0.01401", \
            "0.01561, 0.01542, 0.0156, 0.01591, 0.01609, 0.01617", \
            "0.02125, 0.0207, 0.02032, 0.02042, 0.02057, 0.02067" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002895;
      rise_capacitance : 0.002928;
      rise_capacitance_range (0.002617, 0.003233);
      fall_capacitance : 0.002862;
      fall_capacitance_range (0.002555, 0.003169);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001306");
        }
        fall_power (scalar) {
          values ("0.001341");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002867;
      rise_capacitance : 0.0029;
      rise_capacitance_range (0.002534, 0.003259);
      fall_capacitance : 0.002835;
      fall_capacitance_range (0.002472, 0.003197);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001606");
        }
        fall_power (scalar) {
          values ("0.00163");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006126;
      rise_capacitance : 0.006095;
      rise_capacitance_range (0.004881, 0.007299);
      fall_capacitance : 0.006158;
      fall_capacitance_range (0.005046, 0.007302);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006802");
        }
        fall_power (scalar) {
          values ("0.006479");
        }
      }
    }
  }
}
