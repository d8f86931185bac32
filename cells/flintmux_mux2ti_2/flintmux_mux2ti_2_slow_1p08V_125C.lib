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
  lu_table_template (flintmux_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  power_lut_template (flintmux_power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  cell (flintmux_mux2ti_2) {
    area : 32.6592;
    cell_leakage_power : 1683;
    leakage_power () {
      value : 1515;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 1781;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 1577;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1973;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1707;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 1844;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 1400;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1667;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.002;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2112, 0.2476, 0.3419, 0.5602, 1.042", \
            "0.2411, 0.2777, 0.3719, 0.59, 1.072", \
            "0.3353, 0.3718, 0.466, 0.6841, 1.166", \
            "0.6016, 0.6513, 0.7573, 0.9774, 1.459", \
            "0.8054, 0.8692, 0.9963, 1.221, 1.702" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.06086, 0.08869, 0.1918, 0.4881, 1.174", \
            "0.06143, 0.08936, 0.1929, 0.4881, 1.174", \
            "0.06258, 0.0902, 0.1931, 0.4882, 1.174", \
            "0.1091, 0.1334, 0.2178, 0.4959, 1.175", \
            "0.1539, 0.1834, 0.2589, 0.5116, 1.181" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2725, 0.3123, 0.4058, 0.596, 0.988", \
            "0.2985, 0.3385, 0.4317, 0.6216, 1.013", \
            "0.3864, 0.4264, 0.5198, 0.7101, 1.102", \
            "0.6615, 0.711, 0.8155, 1.011, 1.404", \
            "0.8685, 0.9296, 1.053, 1.259, 1.655" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.07263, 0.09993, 0.181, 0.3965, 0.9059", \
            "0.0731, 0.09992, 0.1817, 0.3967, 0.9058", \
            "0.07349, 0.1, 0.1828, 0.3965, 0.9059", \
            "0.1155, 0.1392, 0.2091, 0.4106, 0.9095", \
            "0.161, 0.1879, 0.253, 0.435, 0.9225" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2128, 0.2493, 0.3437, 0.5619, 1.044", \
            "0.2425, 0.2792, 0.3735, 0.5916, 1.073", \
            "0.3363, 0.3728, 0.4671, 0.6853, 1.168", \
            "0.6023, 0.6521, 0.7581, 0.9782, 1.46", \
            "0.8061, 0.8699, 0.9971, 1.222, 1.703" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.06106, 0.08889, 0.1919, 0.4881, 1.174", \
            "0.06163, 0.08953, 0.1929, 0.4881, 1.174", \
            "0.06272, 0.09031, 0.1932, 0.4882, 1.174", \
            "0.1091, 0.1334, 0.2178, 0.4959, 1.175", \
            "0.1541, 0.1834, 0.2589, 0.5117, 1.181" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2733, 0.3132, 0.4067, 0.5971, 0.989", \
            "0.2994, 0.3394, 0.4326, 0.6226, 1.014", \
            "0.3871, 0.4271, 0.5206, 0.7109, 1.103", \
            "0.6621, 0.7116, 0.8162, 1.012, 1.405", \
            "0.8691, 0.9303, 1.054, 1.26, 1.656" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.07278, 0.1, 0.181, 0.3965, 0.9059", \
            "0.07331, 0.09998, 0.182, 0.3967, 0.9058", \
            "0.07365, 0.1003, 0.1829, 0.3965, 0.9059", \
            "0.1155, 0.1393, 0.209, 0.4107, 0.9096", \
            "0.1611, 0.1878, 0.253, 0.435, 0.9227" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.3365, 0.3729, 0.4676, 0.6887, 1.17", \
            "0.3698, 0.4068, 0.5026, 0.7207, 1.203", \
            "0.4645, 0.5016, 0.5969, 0.8145, 1.296", \
            "0.6701, 0.7071, 0.8026, 1.021, 1.504", \
            "0.8249, 0.8619, 0.9574, 1.176, 1.658" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.05614, 0.08484, 0.1897, 0.4881, 1.174", \
            "0.05671, 0.0855, 0.1907, 0.488, 1.174", \
            "0.05678, 0.08547, 0.1905, 0.4879, 1.174", \
            "0.05694, 0.08569, 0.191, 0.4887, 1.175", \
            "0.05707, 0.08579, 0.191, 0.4886, 1.175" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.3229, 0.3626, 0.4554, 0.643, 1.034", \
            "0.356, 0.3959, 0.4893, 0.6759, 1.067", \
            "0.456, 0.4961, 0.5886, 0.7755, 1.166", \
            "0.7603, 0.8042, 0.903, 1.092, 1.483", \
            "1.025, 1.076, 1.186, 1.382, 1.775" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.06779, 0.09404, 0.1758, 0.3934, 0.9055", \
            "0.06808, 0.0942, 0.1768, 0.3935, 0.9056", \
            "0.06805, 0.09445, 0.1767, 0.3934, 0.9057", \
            "0.08087, 0.1066, 0.1858, 0.3974, 0.9062", \
            "0.1026, 0.1295, 0.2063, 0.4112, 0.9118" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2494, 0.2883, 0.3824, 0.6025, 1.085", \
            "0.2853, 0.3223, 0.4166, 0.635, 1.117", \
            "0.3573, 0.3944, 0.4904, 0.7088, 1.191", \
            "0.493, 0.529, 0.6244, 0.8434, 1.326", \
            "0.5951, 0.6317, 0.7259, 0.9454, 1.428" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.05613, 0.08474, 0.1897, 0.4881, 1.174", \
            "0.05668, 0.08537, 0.1904, 0.4881, 1.174", \
            "0.05648, 0.08506, 0.1908, 0.4881, 1.174", \
            "0.05522, 0.08379, 0.1911, 0.4889, 1.174", \
            "0.05714, 0.08519, 0.1908, 0.4897, 1.175" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.3409, 0.3806, 0.4741, 0.6622, 1.053", \
            "0.3754, 0.4156, 0.5099, 0.6963, 1.087", \
            "0.4699, 0.5101, 0.6043, 0.7912, 1.182", \
            "0.6867, 0.7268, 0.8208, 1.008, 1.399", \
            "0.8643, 0.9047, 0.9988, 1.186, 1.577" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.06785, 0.09396, 0.1756, 0.3932, 0.9055", \
            "0.0682, 0.09446, 0.1771, 0.3934, 0.9056", \
            "0.06827, 0.09447, 0.1763, 0.3933, 0.9058", \
            "0.06859, 0.09486, 0.1775, 0.3936, 0.9058", \
            "0.07023, 0.09615, 0.1779, 0.3937, 0.9059" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.3365, 0.3729, 0.4676, 0.6887, 1.17", \
            "0.3698, 0.4068, 0.5026, 0.7207, 1.203", \
            "0.4645, 0.5016, 0.5969, 0.8145, 1.296", \
            "0.6701, 0.7071, 0.8026, 1.021, 1.504", \
            "0.8249, 0.8619, 0.9574, 1.176, 1.658" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.05614, 0.08484, 0.1897, 0.4881, 1.174", \
            "0.05671, 0.0855, 0.1907, 0.4881, 1.174", \
            "0.05678, 0.08547, 0.1908, 0.4881, 1.174", \
            "0.05694, 0.08569, 0.1911, 0.4889, 1.175", \
            "0.05714, 0.08579, 0.191, 0.4897, 1.175" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.3409, 0.3806, 0.4741, 0.6622, 1.053", \
            "0.3754, 0.4156, 0.5099, 0.6963, 1.087", \
            "0.4699, 0.5101, 0.6043, 0.7912, 1.182", \
            "0.7603, 0.8042, 0.903, 1.092, 1.483", \
            "1.025, 1.076, 1.186, 1.382, 1.775" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.06785, 0.09404, 0.1758, 0.3934, 0.9055", \
            "0.0682, 0.09446, 0.1771, 0.3935, 0.9056", \
            "0.06827, 0.09447, 0.1767, 0.3934, 0.9058", \
            "0.08087, 0.1066, 0.1858, 0.3974, 0.9062", \
            "0.1026, 0.1295, 0.2063, 0.4112, 0.9118" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.008499, 0.008759, 0.009206, 0.009523, 0.009662", \
            "0.008327, 0.008537, 0.008981, 0.009267, 0.009393", \
            "0.008118, 0.008263, 0.008598, 0.008919, 0.00912", \
            "0.008871, 0.008768, 0.008866, 0.00912, 0.009373", \
            "0.01052, 0.01016, 0.01003, 0.01016, 0.01038" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01493, 0.01567, 0.01609, 0.01639, 0.0164", \
            "0.01512, 0.01536, 0.01581, 0.01616, 0.01625", \
            "0.01502, 0.01515, 0.01551, 0.01589, 0.01604", \
            "0.01594, 0.01576, 0.01584, 0.01612, 0.01637", \
            "0.01766, 0.01718, 0.01697, 0.0171, 0.01734" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.008532, 0.008773, 0.009227, 0.009539, 0.009672", \
            "0.00835, 0.008556, 0.008999, 0.009278, 0.009399", \
            "0.008136, 0.008279, 0.008608, 0.008924, 0.009118", \
            "0.00888, 0.008775, 0.008869, 0.009118, 0.009366", \
            "0.01052, 0.01016, 0.01003, 0.01015, 0.01037" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01494, 0.01568, 0.01607, 0.01634, 0.01649", \
            "0.01514, 0.01534, 0.01583, 0.01618, 0.01628", \
            "0.01503, 0.01516, 0.01553, 0.0159, 0.01608", \
            "0.01596, 0.01577, 0.01585, 0.01614, 0.0164", \
            "0.01768, 0.0172, 0.01699, 0.01713, 0.01735" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01506, 0.01542, 0.01585, 0.01631, 0.01641", \
            "0.01436, 0.01455, 0.01496, 0.01527, 0.01541", \
            "0.01408, 0.01429, 0.01475, 0.01501, 0.01515", \
            "0.01582, 0.016, 0.01638, 0.01668, 0.01683", \
            "0.01911, 0.01929, 0.01966, 0.01997, 0.02011" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03404, 0.03512, 0.03523, 0.03532, 0.03541", \
            "0.03426, 0.03441, 0.03472, 0.03478, 0.03516", \
            "0.03512, 0.0353, 0.03568, 0.03589, 0.03614", \
            "0.0381, 0.03814, 0.03843, 0.0388, 0.03903", \
            "0.04241, 0.04226, 0.04242, 0.04275, 0.04297" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02742, 0.02893, 0.02862, 0.02844, 0.02923", \
            "0.02735, 0.02762, 0.02797, 0.02791, 0.02854", \
            "0.02731, 0.02757, 0.02812, 0.02845, 0.0286", \
            "0.02943, 0.02963, 0.03003, 0.03042, 0.0306", \
            "0.03299, 0.03315, 0.03353, 0.03385, 0.03406" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01798, 0.01925, 0.01965, 0.02015, 0.02035", \
            "0.01815, 0.01841, 0.01898, 0.01919, 0.01934", \
            "0.01792, 0.01809, 0.01863, 0.01882, 0.01898", \
            "0.01964, 0.01976, 0.02016, 0.02055, 0.02073", \
            "0.02284, 0.02292, 0.02327, 0.02365, 0.02385" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02124, 0.02217, 0.02223, 0.02238, 0.02282", \
            "0.02085, 0.02109, 0.02146, 0.02159, 0.02197", \
            "0.02069, 0.02093, 0.02143, 0.02173, 0.02188", \
            "0.02262, 0.02282, 0.0232, 0.02355, 0.02371", \
            "0.02605, 0.02622, 0.02659, 0.02691, 0.02709" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02601, 0.02718, 0.02744, 0.02774, 0.02788", \
            "0.0262, 0.02641, 0.02685, 0.02698, 0.02725", \
            "0.02652, 0.02669, 0.02716, 0.02736, 0.02756", \
            "0.02887, 0.02895, 0.0293, 0.02968, 0.02988", \
            "0.03262, 0.03259, 0.03284, 0.0332, 0.03341" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00416;
      rise_capacitance : 0.00416;
      rise_capacitance_range (0.002509, 0.00416);
      fall_capacitance : 0.00416;
      fall_capacitance_range (0.002476, 0.00416);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001284");
        }
        fall_power (scalar) {
          values ("0.001401");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004191;
      rise_capacitance : 0.004191;
      rise_capacitance_range (0.002503, 0.004191);
      fall_capacitance : 0.004191;
      fall_capacitance_range (0.002471, 0.004191);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001506");
        }
        fall_power (scalar) {
          values ("0.001615");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01164;
      rise_capacitance : 0.01164;
      rise_capacitance_range (0.01131, 0.01164);
      fall_capacitance : 0.01164;
      fall_capacitance_range (0.01131, 0.01164);
      internal_power () {
        rise_power (scalar) {
          values ("0.003956");
        }
        fall_power (scalar) {
          values ("0.01707");
        }
      }
    }
  }
}
