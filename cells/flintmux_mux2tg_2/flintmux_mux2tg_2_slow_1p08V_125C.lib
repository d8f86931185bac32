/* flintmux_mux2tg_2_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_2_slow_1p08V_125C) {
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
  operating_conditions (flintmux_mux2tg_2_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_mux2tg_2_slow_1p08V_125C;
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
  cell (flintmux_mux2tg_2) {
    area : 23.5872;
    cell_footprint : "mux2tg";
    cell_leakage_power : 1732;
    leakage_power () {
      value : 1284;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 1554;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 2036;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1811;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1544;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 2306;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 1526;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1793;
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
            "0.2065, 0.2386, 0.3192, 0.4969, 0.8867, 1.534", \
            "0.2407, 0.2729, 0.3535, 0.5313, 0.9208, 1.568", \
            "0.3399, 0.372, 0.4527, 0.6316, 1.021, 1.669", \
            "0.6115, 0.6525, 0.7442, 0.9267, 1.316, 1.963", \
            "0.8312, 0.8828, 0.993, 1.184, 1.574, 2.221" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05621, 0.07982, 0.1639, 0.4018, 0.9552, 1.881", \
            "0.05633, 0.08004, 0.1643, 0.4019, 0.9551, 1.881", \
            "0.05664, 0.08042, 0.1645, 0.4022, 0.9551, 1.881", \
            "0.08515, 0.1081, 0.1841, 0.4099, 0.9564, 1.881", \
            "0.1209, 0.1467, 0.2186, 0.4271, 0.9623, 1.884" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2354, 0.2791, 0.3631, 0.5263, 0.861, 1.412", \
            "0.2773, 0.3131, 0.397, 0.5601, 0.8949, 1.446", \
            "0.3767, 0.4123, 0.4965, 0.6611, 0.9961, 1.547", \
            "0.6478, 0.6901, 0.7844, 0.9556, 1.292, 1.843", \
            "0.8592, 0.91, 1.02, 1.203, 1.543, 2.095" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.06889, 0.0917, 0.1625, 0.3467, 0.7796, 1.516", \
            "0.06896, 0.0918, 0.1627, 0.3471, 0.7798, 1.516", \
            "0.06915, 0.0921, 0.1631, 0.3473, 0.7798, 1.516", \
            "0.09538, 0.1178, 0.1844, 0.3596, 0.7833, 1.516", \
            "0.1297, 0.1537, 0.2184, 0.383, 0.7951, 1.521" \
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
            "0.1999, 0.2315, 0.3116, 0.4891, 0.8789, 1.526", \
            "0.2344, 0.2661, 0.3462, 0.5238, 0.9133, 1.561", \
            "0.3359, 0.3675, 0.4476, 0.6262, 1.016, 1.664", \
            "0.6098, 0.6507, 0.7422, 0.9246, 1.314, 1.961", \
            "0.8295, 0.8811, 0.9914, 1.183, 1.573, 2.219" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05478, 0.07847, 0.1631, 0.4016, 0.9551, 1.881", \
            "0.05498, 0.07871, 0.1634, 0.4018, 0.9551, 1.881", \
            "0.05546, 0.07915, 0.1638, 0.4017, 0.9551, 1.881", \
            "0.08513, 0.108, 0.1841, 0.4099, 0.9565, 1.881", \
            "0.1212, 0.147, 0.2188, 0.4271, 0.9626, 1.884" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2436, 0.286, 0.3702, 0.5335, 0.8682, 1.419", \
            "0.2838, 0.3197, 0.4038, 0.5669, 0.9017, 1.453", \
            "0.3815, 0.4173, 0.5017, 0.6662, 1.001, 1.552", \
            "0.6499, 0.6923, 0.7867, 0.958, 1.295, 1.845", \
            "0.8604, 0.9112, 1.021, 1.204, 1.545, 2.097" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.06911, 0.09195, 0.1627, 0.3468, 0.7798, 1.516", \
            "0.06919, 0.0921, 0.1632, 0.3471, 0.7797, 1.516", \
            "0.06936, 0.09238, 0.1635, 0.3472, 0.7798, 1.516", \
            "0.09513, 0.1177, 0.1844, 0.3598, 0.7834, 1.516", \
            "0.1291, 0.1534, 0.2182, 0.3829, 0.7955, 1.522" \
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
            "0.1652, 0.1971, 0.2775, 0.4553, 0.8448, 1.492", \
            "0.1948, 0.2267, 0.307, 0.4848, 0.8743, 1.522", \
            "0.2888, 0.3206, 0.4009, 0.5792, 0.9689, 1.616", \
            "0.5098, 0.5564, 0.6538, 0.8366, 1.226, 1.873", \
            "0.6759, 0.7332, 0.8544, 1.047, 1.435, 2.083" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05348, 0.07748, 0.1626, 0.4016, 0.955, 1.881", \
            "0.05338, 0.07758, 0.1628, 0.4019, 0.9551, 1.881", \
            "0.05709, 0.0797, 0.1638, 0.4019, 0.955, 1.881", \
            "0.1024, 0.1269, 0.1959, 0.4148, 0.9588, 1.882", \
            "0.1423, 0.1726, 0.2429, 0.4365, 0.9669, 1.887" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2126, 0.2537, 0.3382, 0.5019, 0.8364, 1.388", \
            "0.2424, 0.2783, 0.3626, 0.5262, 0.861, 1.412", \
            "0.332, 0.3674, 0.4514, 0.6157, 0.9507, 1.502", \
            "0.5649, 0.6115, 0.7103, 0.8827, 1.221, 1.771", \
            "0.7342, 0.7906, 0.9096, 1.094, 1.433, 1.986" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.06719, 0.09043, 0.1618, 0.3465, 0.7796, 1.516", \
            "0.06718, 0.09028, 0.1619, 0.347, 0.7798, 1.516", \
            "0.06712, 0.09053, 0.1625, 0.3468, 0.7796, 1.516", \
            "0.1146, 0.1364, 0.1968, 0.367, 0.7875, 1.517", \
            "0.1578, 0.1839, 0.2438, 0.3949, 0.8021, 1.528" \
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
            "0.2393, 0.2716, 0.3519, 0.5298, 0.92, 1.568", \
            "0.2723, 0.3044, 0.3848, 0.5626, 0.9523, 1.6", \
            "0.3759, 0.4081, 0.4888, 0.6677, 1.057, 1.705", \
            "0.6092, 0.6421, 0.7229, 0.9004, 1.288, 1.936", \
            "0.7733, 0.8079, 0.8905, 1.069, 1.457, 2.102" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05674, 0.08035, 0.1642, 0.4019, 0.9549, 1.881", \
            "0.05679, 0.08048, 0.1647, 0.402, 0.9552, 1.881", \
            "0.05701, 0.08046, 0.1643, 0.4021, 0.9552, 1.881", \
            "0.06013, 0.08279, 0.165, 0.3997, 0.9534, 1.881", \
            "0.06655, 0.0883, 0.1684, 0.4022, 0.9516, 1.878" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2576, 0.2933, 0.3773, 0.5411, 0.8768, 1.428", \
            "0.2918, 0.3276, 0.4115, 0.5745, 0.9094, 1.46", \
            "0.3935, 0.4294, 0.5137, 0.6783, 1.013, 1.564", \
            "0.6319, 0.6676, 0.7512, 0.9138, 1.246, 1.797", \
            "0.8098, 0.8463, 0.9312, 1.095, 1.428, 1.975" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.06912, 0.09205, 0.1629, 0.3468, 0.7798, 1.516", \
            "0.06923, 0.09215, 0.1632, 0.347, 0.7798, 1.516", \
            "0.06917, 0.09211, 0.1631, 0.3473, 0.7798, 1.516", \
            "0.0696, 0.09216, 0.1621, 0.3428, 0.7764, 1.515", \
            "0.07361, 0.09573, 0.165, 0.3462, 0.7746, 1.509" \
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
            "0.2393, 0.2716, 0.3519, 0.5298, 0.92, 1.568", \
            "0.2723, 0.3044, 0.3848, 0.5626, 0.9523, 1.6", \
            "0.3759, 0.4081, 0.4888, 0.6677, 1.057, 1.705", \
            "0.6092, 0.6421, 0.7229, 0.9004, 1.288, 1.936", \
            "0.7733, 0.8079, 0.8905, 1.069, 1.457, 2.102" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05674, 0.08035, 0.1642, 0.4019, 0.955, 1.881", \
            "0.05679, 0.08048, 0.1647, 0.402, 0.9552, 1.881", \
            "0.05709, 0.08046, 0.1643, 0.4021, 0.9552, 1.881", \
            "0.1024, 0.1269, 0.1959, 0.4148, 0.9588, 1.882", \
            "0.1423, 0.1726, 0.2429, 0.4365, 0.9669, 1.887" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2576, 0.2933, 0.3773, 0.5411, 0.8768, 1.428", \
            "0.2918, 0.3276, 0.4115, 0.5745, 0.9094, 1.46", \
            "0.3935, 0.4294, 0.5137, 0.6783, 1.013, 1.564", \
            "0.6319, 0.6676, 0.7512, 0.9138, 1.246, 1.797", \
            "0.8098, 0.8463, 0.9312, 1.095, 1.433, 1.986" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.06912, 0.09205, 0.1629, 0.3468, 0.7798, 1.516", \
            "0.06923, 0.09215, 0.1632, 0.347, 0.7798, 1.516", \
            "0.06917, 0.09211, 0.1631, 0.3473, 0.7798, 1.516", \
            "0.1146, 0.1364, 0.1968, 0.367, 0.7875, 1.517", \
            "0.1578, 0.1839, 0.2438, 0.3949, 0.8021, 1.528" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.008082, 0.01189, 0.01235, 0.01271, 0.01292, 0.01298", \
            "0.01151, 0.01169, 0.01212, 0.01243, 0.0126, 0.01266", \
            "0.01141, 0.01153, 0.01186, 0.0122, 0.01244, 0.01254", \
            "0.01227, 0.01216, 0.01222, 0.01248, 0.01277, 0.01295", \
            "0.01409, 0.01372, 0.01353, 0.01362, 0.01385, 0.01404" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.007801, 0.01745, 0.01793, 0.01823, 0.0183, 0.01831", \
            "0.01701, 0.01724, 0.0177, 0.018, 0.01813, 0.0181", \
            "0.01702, 0.01711, 0.01747, 0.01789, 0.01807, 0.01807", \
            "0.01801, 0.01779, 0.01782, 0.01811, 0.01841, 0.01852", \
            "0.01987, 0.01936, 0.01907, 0.01918, 0.01944, 0.01961" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.006703, 0.009134, 0.0096, 0.00996, 0.01017, 0.01023", \
            "0.008734, 0.008932, 0.009381, 0.009707, 0.009865, 0.00992", \
            "0.008608, 0.008736, 0.00907, 0.009419, 0.009655, 0.009757", \
            "0.009452, 0.009345, 0.009412, 0.009672, 0.009957, 0.01014", \
            "0.01128, 0.0109, 0.01071, 0.01081, 0.01103, 0.01122" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.009756, 0.02028, 0.02075, 0.0211, 0.02111, 0.02105", \
            "0.01981, 0.02004, 0.02051, 0.02077, 0.02091, 0.02087", \
            "0.0198, 0.01989, 0.02026, 0.02066, 0.02086, 0.02087", \
            "0.02077, 0.02056, 0.02059, 0.02089, 0.02118, 0.02129", \
            "0.02262, 0.02213, 0.02184, 0.02195, 0.02221, 0.02238" \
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
            "0.007123, 0.008533, 0.0091, 0.00946, 0.009556, 0.009574", \
            "0.007389, 0.00767, 0.008167, 0.008384, 0.008485, 0.008507", \
            "0.006938, 0.007091, 0.007477, 0.007864, 0.008084, 0.008166", \
            "0.008606, 0.008438, 0.008529, 0.008815, 0.009093, 0.009258", \
            "0.01196, 0.01144, 0.01125, 0.01139, 0.01162, 0.01181" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0173, 0.02345, 0.02406, 0.02426, 0.0244, 0.02409", \
            "0.02228, 0.02259, 0.02311, 0.02329, 0.0233, 0.02323", \
            "0.02205, 0.02218, 0.0226, 0.02301, 0.02317, 0.02316", \
            "0.02393, 0.02362, 0.02365, 0.02397, 0.02424, 0.02434", \
            "0.0273, 0.02661, 0.02627, 0.02641, 0.02666, 0.02682" \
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
            "0.02455, 0.0252, 0.02548, 0.0257, 0.02579, 0.02588", \
            "0.02466, 0.02488, 0.02517, 0.02534, 0.02563, 0.02573", \
            "0.02509, 0.02526, 0.0256, 0.02592, 0.02612, 0.02623", \
            "0.02678, 0.02688, 0.02717, 0.02748, 0.02771, 0.02784", \
            "0.02924, 0.02928, 0.02951, 0.02982, 0.03006, 0.0302" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01387, 0.01456, 0.01492, 0.01536, 0.01566, 0.01576", \
            "0.01409, 0.01429, 0.01469, 0.01492, 0.01514, 0.01524", \
            "0.01439, 0.01453, 0.01492, 0.01527, 0.01549, 0.01559", \
            "0.01612, 0.01618, 0.0165, 0.01687, 0.01711, 0.01723", \
            "0.01873, 0.01873, 0.01899, 0.01935, 0.01961, 0.01975" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01583, 0.01686, 0.01729, 0.01758, 0.01767, 0.01773", \
            "0.01602, 0.01628, 0.01667, 0.01686, 0.01706, 0.01712", \
            "0.01602, 0.01617, 0.01654, 0.01689, 0.0171, 0.0172", \
            "0.0177, 0.01766, 0.01785, 0.01815, 0.0184, 0.01855", \
            "0.0206, 0.02036, 0.02038, 0.0206, 0.02084, 0.021" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01558, 0.019, 0.01949, 0.01981, 0.02003, 0.01992", \
            "0.01819, 0.01844, 0.0189, 0.0191, 0.01922, 0.01924", \
            "0.01822, 0.01835, 0.01876, 0.01914, 0.01933, 0.01937", \
            "0.02002, 0.0199, 0.02008, 0.02042, 0.02068, 0.02078", \
            "0.02301, 0.02267, 0.02263, 0.02288, 0.02314, 0.02329" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005069;
      rise_capacitance : 0.005069;
      rise_capacitance_range (0.005069, 0.005069);
      fall_capacitance : 0.005069;
      fall_capacitance_range (0.005069, 0.005069);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001022");
        }
        fall_power (scalar) {
          values ("0.006193");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005147;
      rise_capacitance : 0.005147;
      rise_capacitance_range (0.005084, 0.00521);
      fall_capacitance : 0.005147;
      fall_capacitance_range (0.005084, 0.00521);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0003512");
        }
        fall_power (scalar) {
          values ("0.005496");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01121;
      rise_capacitance : 0.01121;
      rise_capacitance_range (0.009514, 0.01291);
      fall_capacitance : 0.01121;
      fall_capacitance_range (0.009515, 0.01291);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001531");
        }
        fall_power (scalar) {
          values ("0.01149");
        }
      }
    }
  }
}
