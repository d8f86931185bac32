/* flintmux_mux2ti_1_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_1_slow_1p08V_125C) {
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
  operating_conditions (flintmux_mux2ti_1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_mux2ti_1_slow_1p08V_125C;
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
  cell (flintmux_mux2ti_1) {
    area : 29.0304;
    cell_leakage_power : 1437;
    leakage_power () {
      value : 1132;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 1398;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 1194;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1864;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1598;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 1461;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 1292;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1558;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.001;
      max_capacitance : 0.15;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1915, 0.2229, 0.3126, 0.5297, 1.011", \
            "0.2211, 0.2527, 0.3423, 0.5591, 1.041", \
            "0.3147, 0.3461, 0.4356, 0.6526, 1.135", \
            "0.557, 0.6, 0.6996, 0.9183, 1.401", \
            "0.7389, 0.7948, 0.9123, 1.134, 1.616" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05559, 0.08249, 0.1878, 0.4877, 1.175", \
            "0.05584, 0.08307, 0.1884, 0.4879, 1.175", \
            "0.0587, 0.08503, 0.1887, 0.4879, 1.175", \
            "0.1035, 0.1248, 0.2107, 0.4945, 1.176", \
            "0.1448, 0.1701, 0.2464, 0.5061, 1.181" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.2386, 0.2752, 0.3612, 0.546, 0.9359", \
            "0.2672, 0.3009, 0.3863, 0.5709, 0.9609", \
            "0.3554, 0.389, 0.4749, 0.6598, 1.05", \
            "0.6032, 0.6461, 0.7428, 0.934, 1.327", \
            "0.7841, 0.8378, 0.9511, 1.153, 1.547" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.06334, 0.08871, 0.1688, 0.3865, 0.9", \
            "0.06413, 0.08861, 0.1702, 0.3868, 0.8999", \
            "0.0652, 0.08963, 0.1708, 0.3868, 0.9", \
            "0.1064, 0.1279, 0.1972, 0.4014, 0.9041", \
            "0.1467, 0.171, 0.2352, 0.4203, 0.9142" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1932, 0.2246, 0.3144, 0.5315, 1.013", \
            "0.2225, 0.2542, 0.3439, 0.5607, 1.042", \
            "0.3156, 0.3471, 0.4367, 0.6537, 1.136", \
            "0.5578, 0.6008, 0.7004, 0.9192, 1.402", \
            "0.7396, 0.7955, 0.9131, 1.135, 1.617" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05581, 0.08275, 0.1879, 0.4877, 1.175", \
            "0.05605, 0.08309, 0.1883, 0.4879, 1.175", \
            "0.0589, 0.08519, 0.1889, 0.4879, 1.175", \
            "0.1035, 0.125, 0.2108, 0.4946, 1.176", \
            "0.1448, 0.1701, 0.2465, 0.5062, 1.181" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.2394, 0.2761, 0.3622, 0.547, 0.9369", \
            "0.268, 0.3018, 0.3872, 0.5719, 0.9618", \
            "0.3561, 0.3897, 0.4756, 0.6606, 1.051", \
            "0.6038, 0.6468, 0.7435, 0.9348, 1.328", \
            "0.7847, 0.8385, 0.9518, 1.153, 1.548" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0635, 0.08882, 0.1688, 0.3865, 0.9", \
            "0.06427, 0.08878, 0.1703, 0.3867, 0.8999", \
            "0.06533, 0.08971, 0.1708, 0.3868, 0.9", \
            "0.1064, 0.1278, 0.1972, 0.4015, 0.9042", \
            "0.1469, 0.171, 0.2353, 0.4204, 0.9144" \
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
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.3171, 0.3485, 0.4384, 0.6574, 1.14", \
            "0.3502, 0.3823, 0.4739, 0.6902, 1.172", \
            "0.445, 0.4769, 0.5676, 0.7839, 1.266", \
            "0.6506, 0.6825, 0.7732, 0.9907, 1.473", \
            "0.8055, 0.8373, 0.9281, 1.145, 1.627" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05116, 0.07927, 0.1864, 0.4876, 1.174", \
            "0.05146, 0.07988, 0.1871, 0.4877, 1.175", \
            "0.05169, 0.07968, 0.1865, 0.4876, 1.175", \
            "0.05184, 0.07988, 0.1876, 0.4883, 1.175", \
            "0.05191, 0.07994, 0.1874, 0.4883, 1.175" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.298, 0.3313, 0.416, 0.5972, 0.9881", \
            "0.3311, 0.3647, 0.4507, 0.6312, 1.021", \
            "0.431, 0.4646, 0.5496, 0.7308, 1.12", \
            "0.7237, 0.7611, 0.8518, 1.036, 1.426", \
            "0.9716, 1.015, 1.115, 1.305, 1.696" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05844, 0.08285, 0.1637, 0.3843, 0.8997", \
            "0.05883, 0.08304, 0.1641, 0.3843, 0.8997", \
            "0.05874, 0.08313, 0.165, 0.3844, 0.8997", \
            "0.07062, 0.0947, 0.1734, 0.3881, 0.9004", \
            "0.08894, 0.1136, 0.1901, 0.3981, 0.9045" \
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
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.2311, 0.2637, 0.353, 0.5713, 1.053", \
            "0.2656, 0.2976, 0.3876, 0.6045, 1.086", \
            "0.3377, 0.3697, 0.461, 0.6782, 1.16", \
            "0.4745, 0.5055, 0.5955, 0.8136, 1.296", \
            "0.5757, 0.6075, 0.6969, 0.9152, 1.398" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05109, 0.07927, 0.1864, 0.4878, 1.174", \
            "0.05162, 0.0793, 0.1867, 0.4878, 1.174", \
            "0.05124, 0.0794, 0.1868, 0.4878, 1.175", \
            "0.05082, 0.07852, 0.1876, 0.4887, 1.175", \
            "0.05291, 0.0805, 0.1864, 0.4893, 1.175" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.3105, 0.344, 0.4293, 0.6115, 1.001", \
            "0.3447, 0.3787, 0.4655, 0.6461, 1.035", \
            "0.4391, 0.4731, 0.5593, 0.7409, 1.13", \
            "0.6556, 0.6895, 0.7755, 0.9574, 1.347", \
            "0.8317, 0.8661, 0.9526, 1.135, 1.524" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05846, 0.08259, 0.1634, 0.3841, 0.8997", \
            "0.05873, 0.08296, 0.1646, 0.3842, 0.8997", \
            "0.0587, 0.08305, 0.164, 0.3843, 0.8999", \
            "0.05943, 0.08377, 0.1643, 0.3843, 0.9", \
            "0.06192, 0.08589, 0.1659, 0.3848, 0.9" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.3171, 0.3485, 0.4384, 0.6574, 1.14", \
            "0.3502, 0.3823, 0.4739, 0.6902, 1.172", \
            "0.445, 0.4769, 0.5676, 0.7839, 1.266", \
            "0.6506, 0.6825, 0.7732, 0.9907, 1.473", \
            "0.8055, 0.8373, 0.9281, 1.145, 1.627" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05116, 0.07927, 0.1864, 0.4878, 1.174", \
            "0.05162, 0.07988, 0.1871, 0.4878, 1.175", \
            "0.05169, 0.07968, 0.1868, 0.4878, 1.175", \
            "0.05184, 0.07988, 0.1876, 0.4887, 1.175", \
            "0.05291, 0.0805, 0.1874, 0.4893, 1.175" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.3105, 0.344, 0.4293, 0.6115, 1.001", \
            "0.3447, 0.3787, 0.4655, 0.6461, 1.035", \
            "0.4391, 0.4731, 0.5593, 0.7409, 1.13", \
            "0.7237, 0.7611, 0.8518, 1.036, 1.426", \
            "0.9716, 1.015, 1.115, 1.305, 1.696" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05846, 0.08285, 0.1637, 0.3843, 0.8997", \
            "0.05883, 0.08304, 0.1646, 0.3843, 0.8997", \
            "0.05874, 0.08313, 0.165, 0.3844, 0.8999", \
            "0.07062, 0.0947, 0.1734, 0.3881, 0.9004", \
            "0.08894, 0.1136, 0.1901, 0.3981, 0.9045" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.005237, 0.005945, 0.006233, 0.006429, 0.00652", \
            "0.005538, 0.005696, 0.005943, 0.006114, 0.006185", \
            "0.005318, 0.005424, 0.005646, 0.005845, 0.005969", \
            "0.005917, 0.005923, 0.006031, 0.006215, 0.006379", \
            "0.007278, 0.007201, 0.007211, 0.007333, 0.007485" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.008324, 0.01291, 0.01317, 0.01333, 0.01332", \
            "0.0124, 0.0126, 0.01289, 0.01316, 0.01313", \
            "0.01226, 0.01238, 0.01263, 0.01283, 0.01296", \
            "0.01294, 0.01292, 0.01304, 0.01325, 0.01342", \
            "0.01429, 0.01417, 0.01417, 0.01431, 0.01447" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00525, 0.005959, 0.006255, 0.006446, 0.006534", \
            "0.005561, 0.005715, 0.005957, 0.006122, 0.006186", \
            "0.005335, 0.005438, 0.005655, 0.005847, 0.005964", \
            "0.005925, 0.00593, 0.006034, 0.006213, 0.006371", \
            "0.00728, 0.007201, 0.00721, 0.007329, 0.007475" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.008223, 0.01294, 0.01322, 0.01342, 0.01336", \
            "0.01242, 0.01261, 0.01291, 0.01314, 0.01318", \
            "0.01228, 0.0124, 0.01265, 0.01287, 0.01299", \
            "0.01295, 0.01294, 0.01306, 0.01327, 0.01344", \
            "0.01431, 0.01419, 0.01419, 0.01433, 0.01449" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01241, 0.01262, 0.01287, 0.01325, 0.01328", \
            "0.01163, 0.01177, 0.01198, 0.01219, 0.01227", \
            "0.01132, 0.01148, 0.01181, 0.01192, 0.012", \
            "0.01307, 0.01323, 0.01355, 0.01362, 0.0137", \
            "0.01637, 0.01651, 0.01678, 0.01691, 0.017" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0323, 0.0327, 0.03282, 0.03352, 0.03303", \
            "0.03188, 0.03196, 0.03221, 0.03177, 0.03248", \
            "0.03271, 0.03284, 0.03315, 0.03333, 0.03338", \
            "0.03547, 0.03558, 0.03577, 0.03602, 0.03618", \
            "0.03953, 0.03955, 0.03975, 0.03996, 0.04008" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02528, 0.02527, 0.02582, 0.02616, 0.02574", \
            "0.02456, 0.02483, 0.02511, 0.0246, 0.02538", \
            "0.0246, 0.02477, 0.02494, 0.02537, 0.02544", \
            "0.02677, 0.02689, 0.02719, 0.02741, 0.02753", \
            "0.03035, 0.03046, 0.03072, 0.03092, 0.03101" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01607, 0.0165, 0.01678, 0.01703, 0.01727", \
            "0.01537, 0.01569, 0.01603, 0.01617, 0.01625", \
            "0.01518, 0.01535, 0.01574, 0.01578, 0.01587", \
            "0.01688, 0.01701, 0.0173, 0.01753, 0.01764", \
            "0.02007, 0.02016, 0.02042, 0.02065, 0.02078" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01884, 0.01895, 0.01935, 0.01971, 0.01951", \
            "0.0181, 0.0183, 0.01855, 0.01839, 0.01882", \
            "0.01796, 0.01812, 0.01837, 0.01865, 0.01872", \
            "0.01992, 0.02006, 0.02037, 0.02051, 0.02061", \
            "0.02336, 0.02349, 0.02375, 0.02391, 0.024" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02418, 0.0246, 0.0248, 0.02528, 0.02515", \
            "0.02362, 0.02382, 0.02412, 0.02397, 0.02436", \
            "0.02395, 0.02409, 0.02444, 0.02456, 0.02462", \
            "0.02618, 0.02629, 0.02654, 0.02678, 0.02691", \
            "0.0298, 0.02986, 0.03008, 0.03031, 0.03043" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00416;
      rise_capacitance : 0.00416;
      rise_capacitance_range (0.002508, 0.00416);
      fall_capacitance : 0.00416;
      fall_capacitance_range (0.002476, 0.00416);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001284");
        }
        fall_power (scalar) {
          values ("0.0014");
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
          values ("0.003955");
        }
        fall_power (scalar) {
          values ("0.01707");
        }
      }
    }
  }
}
