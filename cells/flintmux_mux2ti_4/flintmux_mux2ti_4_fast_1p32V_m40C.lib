/* flintmux_mux2ti_4_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_4_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_mux2ti_4_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_mux2ti_4_fast_1p32V_m40C;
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
  cell (flintmux_mux2ti_4) {
    area : 27.216;
    cell_footprint : "mux2ti";
    cell_leakage_power : 671.8;
    leakage_power () {
      value : 947.1;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 812.7;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 895.7;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 429.2;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 565.4;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 761.2;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 548.8;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 414.3;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.004;
      max_capacitance : 1.2;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1141, 0.1299, 0.1683, 0.2448, 0.4035, 0.6663", \
            "0.142, 0.1578, 0.1962, 0.2728, 0.4319, 0.6943", \
            "0.2207, 0.2374, 0.2771, 0.3539, 0.513, 0.7753", \
            "0.3815, 0.4027, 0.4548, 0.5393, 0.698, 0.9596", \
            "0.5036, 0.5273, 0.5893, 0.6878, 0.8497, 1.11" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03461, 0.0456, 0.0807, 0.1759, 0.4019, 0.7853", \
            "0.03469, 0.04573, 0.08098, 0.1762, 0.402, 0.7854", \
            "0.04387, 0.0537, 0.0859, 0.1778, 0.4025, 0.7854", \
            "0.08097, 0.09076, 0.1227, 0.1997, 0.4102, 0.788", \
            "0.1147, 0.1246, 0.1605, 0.2327, 0.4254, 0.7939" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1495, 0.1665, 0.2066, 0.279, 0.4174, 0.6386", \
            "0.1747, 0.1913, 0.2313, 0.3039, 0.4424, 0.6634", \
            "0.2531, 0.27, 0.3103, 0.383, 0.5215, 0.7426", \
            "0.4231, 0.4435, 0.4938, 0.575, 0.7165, 0.9377", \
            "0.5529, 0.5754, 0.6339, 0.7269, 0.8748, 1.096" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04292, 0.05349, 0.08467, 0.1599, 0.334, 0.6348", \
            "0.04306, 0.05344, 0.08492, 0.1604, 0.3346, 0.6348", \
            "0.04916, 0.0585, 0.08787, 0.1617, 0.3348, 0.6348", \
            "0.08751, 0.09619, 0.1243, 0.1875, 0.348, 0.641", \
            "0.1214, 0.1301, 0.1602, 0.2204, 0.367, 0.6495" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.114, 0.1297, 0.1681, 0.2445, 0.4033, 0.6661", \
            "0.1418, 0.1576, 0.196, 0.2726, 0.4316, 0.694", \
            "0.2206, 0.2373, 0.277, 0.3538, 0.5129, 0.7752", \
            "0.3814, 0.4026, 0.4547, 0.5393, 0.6979, 0.9595", \
            "0.5036, 0.5272, 0.5893, 0.6878, 0.8496, 1.11" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03458, 0.04556, 0.08067, 0.1759, 0.4019, 0.7853", \
            "0.0346, 0.04571, 0.08095, 0.1762, 0.402, 0.7854", \
            "0.04388, 0.0537, 0.08588, 0.1778, 0.4024, 0.7854", \
            "0.08099, 0.09077, 0.1227, 0.1997, 0.4102, 0.788", \
            "0.1147, 0.1246, 0.1605, 0.2327, 0.4254, 0.7939" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1495, 0.1665, 0.2066, 0.2791, 0.4173, 0.6385", \
            "0.1748, 0.1914, 0.2314, 0.304, 0.4424, 0.6634", \
            "0.2532, 0.27, 0.3104, 0.3831, 0.5215, 0.7426", \
            "0.4232, 0.4436, 0.4939, 0.5751, 0.7165, 0.9378", \
            "0.5529, 0.5754, 0.6339, 0.727, 0.8749, 1.096" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04293, 0.05351, 0.08469, 0.1599, 0.334, 0.6348", \
            "0.04307, 0.05345, 0.08493, 0.1604, 0.3346, 0.6348", \
            "0.04918, 0.05848, 0.08784, 0.1617, 0.3348, 0.6348", \
            "0.08748, 0.09619, 0.1243, 0.1875, 0.348, 0.641", \
            "0.1213, 0.1301, 0.1601, 0.2204, 0.367, 0.6495" \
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
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1147, 0.1305, 0.1689, 0.2452, 0.4042, 0.667", \
            "0.1397, 0.1554, 0.1938, 0.2705, 0.4299, 0.6923", \
            "0.2054, 0.222, 0.2617, 0.3389, 0.4981, 0.7606", \
            "0.3526, 0.3728, 0.4221, 0.5062, 0.6662, 0.9281", \
            "0.4715, 0.4939, 0.5518, 0.6463, 0.8096, 1.071" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03297, 0.04406, 0.07938, 0.1752, 0.4018, 0.7853", \
            "0.03305, 0.04416, 0.07944, 0.1755, 0.4018, 0.7854", \
            "0.03879, 0.04939, 0.08328, 0.1768, 0.4023, 0.7852", \
            "0.06645, 0.0769, 0.1095, 0.193, 0.4087, 0.7877", \
            "0.09482, 0.1049, 0.1394, 0.2166, 0.4203, 0.7932" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.15, 0.1672, 0.2071, 0.2796, 0.417, 0.6382", \
            "0.172, 0.1886, 0.2288, 0.3015, 0.4394, 0.6602", \
            "0.2328, 0.2498, 0.2907, 0.3638, 0.5018, 0.7227", \
            "0.3748, 0.3945, 0.4429, 0.524, 0.6656, 0.8868", \
            "0.4885, 0.5101, 0.5653, 0.6556, 0.8027, 1.025" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04167, 0.05179, 0.08259, 0.1578, 0.333, 0.6346", \
            "0.04174, 0.0518, 0.0828, 0.1582, 0.3335, 0.6346", \
            "0.0462, 0.05584, 0.08554, 0.1595, 0.3336, 0.6346", \
            "0.07252, 0.0816, 0.1106, 0.1789, 0.3445, 0.6398", \
            "0.09957, 0.1081, 0.1377, 0.2029, 0.3601, 0.6481" \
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
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1442, 0.1636, 0.2018, 0.2784, 0.438, 0.7016", \
            "0.1767, 0.1925, 0.231, 0.3077, 0.4669, 0.7284", \
            "0.223, 0.2388, 0.2773, 0.3542, 0.5143, 0.7768", \
            "0.306, 0.3219, 0.3606, 0.4375, 0.5971, 0.8594", \
            "0.3661, 0.3824, 0.4217, 0.4988, 0.6584, 0.9207" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03306, 0.04416, 0.07947, 0.1752, 0.4018, 0.7853", \
            "0.03315, 0.0442, 0.07958, 0.1753, 0.402, 0.7853", \
            "0.03326, 0.04434, 0.07954, 0.1754, 0.402, 0.7853", \
            "0.03428, 0.04529, 0.08044, 0.1757, 0.4018, 0.7849", \
            "0.03656, 0.04743, 0.08199, 0.1764, 0.4022, 0.7852" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1775, 0.1941, 0.2342, 0.3068, 0.4448, 0.6665", \
            "0.2066, 0.2232, 0.2634, 0.336, 0.4744, 0.6951", \
            "0.2526, 0.2692, 0.3093, 0.3822, 0.5208, 0.7416", \
            "0.3421, 0.3588, 0.399, 0.4718, 0.6097, 0.8303", \
            "0.4129, 0.4297, 0.4702, 0.5433, 0.6814, 0.9021" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04172, 0.05182, 0.08264, 0.1579, 0.333, 0.6345", \
            "0.04176, 0.05193, 0.08285, 0.1581, 0.3335, 0.6345", \
            "0.04163, 0.05177, 0.08271, 0.1584, 0.3334, 0.6345", \
            "0.04217, 0.05229, 0.08314, 0.1584, 0.3328, 0.634", \
            "0.04367, 0.05365, 0.0843, 0.1591, 0.3337, 0.6344" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1442, 0.1636, 0.2018, 0.2784, 0.438, 0.7016", \
            "0.1767, 0.1925, 0.231, 0.3077, 0.4669, 0.7284", \
            "0.223, 0.2388, 0.2773, 0.3542, 0.5143, 0.7768", \
            "0.3526, 0.3728, 0.4221, 0.5062, 0.6662, 0.9281", \
            "0.4715, 0.4939, 0.5518, 0.6463, 0.8096, 1.071" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03306, 0.04416, 0.07947, 0.1752, 0.4018, 0.7853", \
            "0.03315, 0.0442, 0.07958, 0.1755, 0.402, 0.7854", \
            "0.03879, 0.04939, 0.08328, 0.1768, 0.4023, 0.7853", \
            "0.06645, 0.0769, 0.1095, 0.193, 0.4087, 0.7877", \
            "0.09482, 0.1049, 0.1394, 0.2166, 0.4203, 0.7932" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.1775, 0.1941, 0.2342, 0.3068, 0.4448, 0.6665", \
            "0.2066, 0.2232, 0.2634, 0.336, 0.4744, 0.6951", \
            "0.2526, 0.2692, 0.3093, 0.3822, 0.5208, 0.7416", \
            "0.3748, 0.3945, 0.4429, 0.524, 0.6656, 0.8868", \
            "0.4885, 0.5101, 0.5653, 0.6556, 0.8027, 1.025" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04172, 0.05182, 0.08264, 0.1579, 0.333, 0.6346", \
            "0.04176, 0.05193, 0.08285, 0.1582, 0.3335, 0.6346", \
            "0.0462, 0.05584, 0.08554, 0.1595, 0.3336, 0.6346", \
            "0.07252, 0.0816, 0.1106, 0.1789, 0.3445, 0.6398", \
            "0.09957, 0.1081, 0.1377, 0.2029, 0.3601, 0.6481" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02787, 0.02699, 0.02714, 0.02801, 0.02871, 0.02883", \
            "0.02799, 0.02661, 0.02665, 0.0275, 0.02791, 0.02816", \
            "0.03142, 0.02884, 0.02748, 0.02764, 0.02824, 0.0286", \
            "0.04985, 0.04358, 0.03716, 0.0346, 0.03394, 0.03393", \
            "0.07219, 0.06401, 0.05245, 0.04687, 0.04446, 0.04369" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03606, 0.03853, 0.03756, 0.03834, 0.03866, 0.03815", \
            "0.04068, 0.03798, 0.0371, 0.03784, 0.03821, 0.03795", \
            "0.0437, 0.04016, 0.03799, 0.03812, 0.03861, 0.03855", \
            "0.06321, 0.0564, 0.04811, 0.04531, 0.04479, 0.04474", \
            "0.08537, 0.07707, 0.06358, 0.05733, 0.05521, 0.05465" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02751, 0.02658, 0.02674, 0.02761, 0.02831, 0.02844", \
            "0.02758, 0.02621, 0.02625, 0.02709, 0.02751, 0.02776", \
            "0.03102, 0.02844, 0.02708, 0.02723, 0.02784, 0.02819", \
            "0.04944, 0.04317, 0.03675, 0.03419, 0.03352, 0.03351", \
            "0.07178, 0.0636, 0.05204, 0.04646, 0.04404, 0.04327" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03633, 0.03895, 0.03797, 0.03872, 0.03904, 0.03864", \
            "0.04109, 0.03839, 0.03752, 0.03826, 0.03864, 0.0384", \
            "0.04412, 0.04057, 0.0384, 0.03854, 0.03902, 0.03897", \
            "0.06363, 0.05682, 0.04853, 0.04573, 0.04521, 0.04517", \
            "0.0858, 0.0775, 0.06401, 0.05776, 0.05564, 0.05508" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02794, 0.02704, 0.02714, 0.02806, 0.02868, 0.02922", \
            "0.02758, 0.02623, 0.02637, 0.02728, 0.02738, 0.02763", \
            "0.03112, 0.02893, 0.02803, 0.02844, 0.02929, 0.02964", \
            "0.05435, 0.04904, 0.04438, 0.04275, 0.04246, 0.04266", \
            "0.08658, 0.07921, 0.07031, 0.06636, 0.06486, 0.06451" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05199, 0.05425, 0.05325, 0.05409, 0.05408, 0.05398", \
            "0.05616, 0.05346, 0.05269, 0.05353, 0.05374, 0.0536", \
            "0.05989, 0.0565, 0.05468, 0.05509, 0.05559, 0.05552", \
            "0.08346, 0.07756, 0.07143, 0.06976, 0.06975, 0.06994", \
            "0.1153, 0.1078, 0.09735, 0.09322, 0.09207, 0.09193" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04213, 0.0473, 0.04724, 0.04804, 0.04862, 0.04838", \
            "0.04804, 0.04677, 0.04696, 0.04789, 0.04821, 0.04867", \
            "0.04972, 0.04836, 0.04845, 0.04935, 0.04973, 0.05003", \
            "0.05881, 0.05725, 0.05704, 0.05781, 0.05858, 0.05887", \
            "0.07237, 0.07047, 0.06987, 0.07045, 0.07116, 0.07165" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03082, 0.03566, 0.03473, 0.0356, 0.03618, 0.03665", \
            "0.03762, 0.03494, 0.03417, 0.03485, 0.03538, 0.03562", \
            "0.03893, 0.03612, 0.03526, 0.03605, 0.03643, 0.0367", \
            "0.04748, 0.04457, 0.0435, 0.04422, 0.04486, 0.04517", \
            "0.0607, 0.05758, 0.05616, 0.05672, 0.05742, 0.05776" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03503, 0.03717, 0.03719, 0.03805, 0.03865, 0.0388", \
            "0.03781, 0.0365, 0.03666, 0.03758, 0.03779, 0.03815", \
            "0.04042, 0.03864, 0.03824, 0.0389, 0.03951, 0.03983", \
            "0.05658, 0.05314, 0.05071, 0.05028, 0.05052, 0.05077", \
            "0.07947, 0.07484, 0.07009, 0.06841, 0.06801, 0.06808" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0414, 0.04495, 0.04399, 0.04485, 0.04513, 0.04532", \
            "0.04689, 0.0442, 0.04343, 0.04419, 0.04456, 0.04461", \
            "0.04941, 0.04631, 0.04497, 0.04557, 0.04601, 0.04611", \
            "0.06547, 0.06107, 0.05746, 0.05699, 0.05731, 0.05756", \
            "0.088, 0.08269, 0.07675, 0.07497, 0.07474, 0.07484" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00378;
      rise_capacitance : 0.003776;
      rise_capacitance_range (0.002856, 0.004672);
      fall_capacitance : 0.003784;
      fall_capacitance_range (0.002834, 0.004673);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001891");
        }
        fall_power (scalar) {
          values ("0.002114");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003781;
      rise_capacitance : 0.003777;
      rise_capacitance_range (0.002856, 0.004676);
      fall_capacitance : 0.003786;
      fall_capacitance_range (0.002834, 0.004676);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002683");
        }
        fall_power (scalar) {
          values ("0.0029");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01118;
      rise_capacitance : 0.0112;
      rise_capacitance_range (0.01061, 0.0121);
      fall_capacitance : 0.01115;
      fall_capacitance_range (0.01054, 0.01204);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002518");
        }
        fall_power (scalar) {
          values ("0.01676");
        }
      }
    }
  }
}
