/* flintmux_sermux_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_sermux_1_typ_1p20V_25C) {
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
  operating_conditions (flintmux_sermux_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_sermux_1_typ_1p20V_25C;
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
  lu_table_template (flintmux_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.3294, 1.263");
    index_2 ("0.0186, 0.3294, 1.263");
  }
  cell (flintmux_sermux_1) {
    area : 48.9888;
    cell_footprint : "sermux";
    cell_leakage_power : 545.6;
    leakage_power () {
      value : 570;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 536.5;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 572;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 518;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 551.6;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 537.7;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 556.5;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 522.4;
      when : "D0&D1&CK";
    }
    pin (Y) {
      direction : "output";
      function : "(CK&IQD0)|(!CK&IQD1)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1211, 0.1385, 0.1861, 0.2983, 0.545, 0.9597", \
            "0.1477, 0.1647, 0.2125, 0.3256, 0.5743, 0.9875", \
            "0.2168, 0.2349, 0.2838, 0.397, 0.6459, 1.059", \
            "0.3734, 0.3983, 0.4563, 0.5721, 0.8214, 1.235", \
            "0.4953, 0.5262, 0.5964, 0.7182, 0.9674, 1.381" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03218, 0.04658, 0.1019, 0.2585, 0.6173, 1.216", \
            "0.03234, 0.04672, 0.102, 0.2587, 0.6176, 1.216", \
            "0.03683, 0.05079, 0.1043, 0.2591, 0.6178, 1.217", \
            "0.06001, 0.07438, 0.1212, 0.2662, 0.6207, 1.219", \
            "0.08218, 0.0991, 0.1448, 0.2775, 0.6243, 1.221" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.199, 0.2178, 0.2639, 0.3591, 0.5581, 0.8905", \
            "0.2312, 0.2494, 0.2961, 0.3918, 0.5905, 0.92", \
            "0.3046, 0.3229, 0.3694, 0.4651, 0.6653, 0.9946", \
            "0.4509, 0.4691, 0.5156, 0.611, 0.8103, 1.139", \
            "0.5639, 0.5825, 0.6296, 0.7255, 0.925, 1.254" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03658, 0.04926, 0.09131, 0.2035, 0.4667, 0.9109", \
            "0.03664, 0.04935, 0.0915, 0.2038, 0.4667, 0.9109", \
            "0.03683, 0.04948, 0.09149, 0.2039, 0.4667, 0.911", \
            "0.03724, 0.04987, 0.09164, 0.2037, 0.4654, 0.91", \
            "0.03927, 0.05171, 0.09313, 0.2041, 0.4665, 0.9099" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1775, 0.1948, 0.2422, 0.3546, 0.6026, 1.018", \
            "0.2093, 0.2262, 0.2741, 0.3873, 0.6366, 1.05", \
            "0.2845, 0.3015, 0.3493, 0.4624, 0.7113, 1.125", \
            "0.4186, 0.4358, 0.4837, 0.5967, 0.8454, 1.258", \
            "0.5117, 0.5295, 0.5781, 0.6911, 0.9401, 1.353" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03173, 0.04631, 0.1019, 0.2585, 0.6173, 1.217", \
            "0.03181, 0.04641, 0.102, 0.2588, 0.6177, 1.216", \
            "0.03216, 0.04682, 0.1022, 0.2586, 0.6176, 1.217", \
            "0.03353, 0.04791, 0.1027, 0.2587, 0.6171, 1.216", \
            "0.03612, 0.05011, 0.104, 0.2591, 0.6173, 1.216" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.153, 0.1717, 0.218, 0.3129, 0.5109, 0.8415", \
            "0.1768, 0.1951, 0.2417, 0.3371, 0.5367, 0.8661", \
            "0.2421, 0.2613, 0.309, 0.405, 0.6049, 0.9343", \
            "0.3884, 0.413, 0.4701, 0.573, 0.7753, 1.106", \
            "0.5013, 0.5309, 0.5983, 0.7097, 0.9143, 1.245" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03675, 0.04937, 0.09129, 0.2035, 0.4667, 0.9109", \
            "0.03682, 0.04947, 0.09155, 0.2036, 0.4668, 0.9109", \
            "0.04072, 0.05319, 0.0938, 0.2047, 0.4668, 0.9109", \
            "0.06215, 0.0753, 0.1139, 0.2178, 0.4738, 0.9148", \
            "0.08345, 0.0982, 0.137, 0.2339, 0.4806, 0.9188" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03113, 0.03151, 0.0319, 0.03221, 0.03253, 0.03299", \
            "0.02923, 0.02937, 0.02974, 0.02991, 0.02998, 0.0302", \
            "0.02916, 0.02929, 0.02963, 0.02997, 0.03049, 0.03057", \
            "0.03547, 0.03549, 0.03567, 0.03594, 0.0362, 0.03633", \
            "0.04652, 0.04644, 0.0465, 0.04669, 0.0469, 0.04704" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02988, 0.03043, 0.0308, 0.03114, 0.03146, 0.03182", \
            "0.02806, 0.02821, 0.02862, 0.02883, 0.02893, 0.02908", \
            "0.02807, 0.0282, 0.02857, 0.02892, 0.02943, 0.02945", \
            "0.03446, 0.03447, 0.03467, 0.03498, 0.03521, 0.03533", \
            "0.04558, 0.04547, 0.04555, 0.04578, 0.046, 0.04615" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003636;
      rise_capacitance : 0.003653;
      rise_capacitance_range (0.002833, 0.004473);
      fall_capacitance : 0.003618;
      fall_capacitance_range (0.002763, 0.004474);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.19, 0.1214, 0.116", \
            "0.3075, 0.2346, 0.2247", \
            "0.4936, 0.4208, 0.4001" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.152, 0.221, 0.3921", \
            "0.2612, 0.3093, 0.4512", \
            "0.4405, 0.4562, 0.5903" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.04535, 0.01998, 0.08459", \
            "-0.1552, -0.07962, -0.00443", \
            "-0.3077, -0.2264, -0.1324" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.0953, -0.1922, -0.3713", \
            "-0.1902, -0.2685, -0.4277", \
            "-0.3116, -0.3899, -0.5602" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00365;
      rise_capacitance : 0.003627;
      rise_capacitance_range (0.002782, 0.004471);
      fall_capacitance : 0.003673;
      fall_capacitance_range (0.002874, 0.004471);
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1189, 0.1977, 0.3748", \
            "0.2332, 0.285, 0.4307", \
            "0.4086, 0.4266, 0.5643" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.195, 0.1471, 0.1451", \
            "0.3022, 0.2542, 0.2502", \
            "0.491, 0.435, 0.4224" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.07545, -0.176, -0.3559", \
            "-0.1754, -0.2521, -0.4095", \
            "-0.3048, -0.3714, -0.5382" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.05379, 0.007783, 0.06003", \
            "-0.1538, -0.08821, -0.02997", \
            "-0.2932, -0.2257, -0.1575" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.03278;
      rise_capacitance : 0.03285;
      rise_capacitance_range (0.03199, 0.03376);
      fall_capacitance : 0.03271;
      fall_capacitance_range (0.032, 0.03361);
    }
    ff (IQD0,IQND0) {
      clocked_on : "CK";
      next_state : "D0";
    }
    ff (IQD1,IQND1) {
      clocked_on : "!CK";
      next_state : "D1";
    }
  }
}
