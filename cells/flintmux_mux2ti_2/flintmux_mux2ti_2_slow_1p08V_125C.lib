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
            "0.008525, 0.008722, 0.009139, 0.00946, 0.009574, 0.009626", \
            "0.00842, 0.008573, 0.00896, 0.009315, 0.009457, 0.009513", \
            "0.008402, 0.008459, 0.008731, 0.009051, 0.009248, 0.009334", \
            "0.009379, 0.009132, 0.009111, 0.009299, 0.009527, 0.009672", \
            "0.01162, 0.01098, 0.01063, 0.01063, 0.0108, 0.01095" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01219, 0.01244, 0.0128, 0.01313, 0.01311, 0.01329", \
            "0.01212, 0.01226, 0.0127, 0.01308, 0.01327, 0.01336", \
            "0.01218, 0.01219, 0.01252, 0.0129, 0.01313, 0.01323", \
            "0.01319, 0.01289, 0.01287, 0.0131, 0.01337, 0.01353", \
            "0.0155, 0.01476, 0.01436, 0.01438, 0.0146, 0.01478" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.007135, 0.007337, 0.007771, 0.008075, 0.008234, 0.008284", \
            "0.007015, 0.007169, 0.007566, 0.007906, 0.008044, 0.008097", \
            "0.006977, 0.007029, 0.007298, 0.007623, 0.007821, 0.007907", \
            "0.008068, 0.007782, 0.007731, 0.007905, 0.008132, 0.008278", \
            "0.01062, 0.009892, 0.009472, 0.00945, 0.009604, 0.009756" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01361, 0.01388, 0.01424, 0.01458, 0.0147, 0.01479", \
            "0.01352, 0.01366, 0.01411, 0.0145, 0.01469, 0.01479", \
            "0.01357, 0.01357, 0.0139, 0.01429, 0.01453, 0.01465", \
            "0.01468, 0.01434, 0.0143, 0.01451, 0.01479, 0.01496", \
            "0.01731, 0.01649, 0.01601, 0.01599, 0.01622, 0.0164" \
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
            "0.006977, 0.007252, 0.007783, 0.00801, 0.00799, 0.008023", \
            "0.00642, 0.006572, 0.006999, 0.007391, 0.007529, 0.007578", \
            "0.006652, 0.006584, 0.006768, 0.007083, 0.007307, 0.007407", \
            "0.01202, 0.01126, 0.0108, 0.01077, 0.01094, 0.01109", \
            "0.02147, 0.02, 0.01872, 0.01827, 0.01822, 0.0183" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0158, 0.01606, 0.01652, 0.01673, 0.01685, 0.01691", \
            "0.01531, 0.01547, 0.01592, 0.01625, 0.01639, 0.01645", \
            "0.01554, 0.01547, 0.0157, 0.01605, 0.01626, 0.01637", \
            "0.02063, 0.01987, 0.01939, 0.0194, 0.01959, 0.01974", \
            "0.02985, 0.02854, 0.02726, 0.02677, 0.02678, 0.02689" \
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
            "0.01648, 0.01664, 0.01695, 0.01714, 0.01728, 0.01745", \
            "0.0163, 0.01646, 0.0168, 0.01701, 0.01716, 0.01723", \
            "0.01637, 0.01653, 0.01687, 0.01713, 0.01726, 0.01734", \
            "0.01762, 0.01774, 0.01803, 0.01833, 0.01849, 0.01855", \
            "0.01958, 0.01964, 0.01989, 0.02019, 0.02036, 0.02045" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01132, 0.01151, 0.01191, 0.01219, 0.0124, 0.01248", \
            "0.01091, 0.01107, 0.01151, 0.01184, 0.01199, 0.01206", \
            "0.01074, 0.01088, 0.0113, 0.01163, 0.01179, 0.01186", \
            "0.01168, 0.01178, 0.01213, 0.01247, 0.01266, 0.01275", \
            "0.01357, 0.0136, 0.01387, 0.01421, 0.01442, 0.01452" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01173, 0.01195, 0.01237, 0.01257, 0.01264, 0.01274", \
            "0.01136, 0.01152, 0.0119, 0.0122, 0.01235, 0.0124", \
            "0.01151, 0.01156, 0.01182, 0.01211, 0.01228, 0.01237", \
            "0.01482, 0.0145, 0.01442, 0.01455, 0.01471, 0.01482", \
            "0.02053, 0.01982, 0.01931, 0.01923, 0.01929, 0.01938" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01356, 0.01378, 0.01422, 0.01446, 0.01463, 0.01469", \
            "0.01311, 0.01327, 0.01372, 0.01405, 0.01419, 0.01426", \
            "0.01314, 0.01318, 0.0135, 0.01384, 0.01402, 0.01411", \
            "0.01615, 0.01583, 0.01576, 0.01594, 0.01613, 0.01624", \
            "0.02171, 0.02107, 0.02056, 0.02049, 0.0206, 0.02071" \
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
