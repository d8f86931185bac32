/* flintmux_sermux_2_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_sermux_2_typ_1p20V_25C) {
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
  operating_conditions (flintmux_sermux_2_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_sermux_2_typ_1p20V_25C;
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
  lu_table_template (flintmux_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.3294, 1.263");
    index_2 ("0.0186, 0.3294, 1.263");
  }
  cell (flintmux_sermux_2) {
    area : 112.4928;
    cell_leakage_power : 1023;
    leakage_power () {
      value : 993.9;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 990.2;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 1028;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 1114;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 1079;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 992.1;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 991.3;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 995.1;
      when : "D0&D1&CK";
    }
    pin (Y) {
      direction : "output";
      function : "(CK&IQD0)|(!CK&IQD1)";
      min_capacitance : 0.002;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1214, 0.1366, 0.1782, 0.272, 0.4771", \
            "0.1541, 0.1694, 0.211, 0.305, 0.5104", \
            "0.2459, 0.2629, 0.3059, 0.4001, 0.606", \
            "0.4286, 0.455, 0.5157, 0.6168, 0.8218", \
            "0.5627, 0.595, 0.673, 0.7905, 0.9959" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03331, 0.04548, 0.09052, 0.2181, 0.5134", \
            "0.03373, 0.04588, 0.09098, 0.2185, 0.514", \
            "0.04313, 0.05384, 0.0946, 0.2191, 0.514", \
            "0.08522, 0.09843, 0.133, 0.2362, 0.5193", \
            "0.1216, 0.1376, 0.1781, 0.2662, 0.5289" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1396, 0.1545, 0.1913, 0.2609, 0.3967", \
            "0.1735, 0.1885, 0.2254, 0.295, 0.4311", \
            "0.244, 0.2587, 0.2948, 0.3645, 0.5014", \
            "0.3634, 0.3784, 0.4153, 0.485, 0.6207", \
            "0.4472, 0.4628, 0.5005, 0.5709, 0.7077" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03786, 0.0473, 0.07687, 0.1509, 0.3228", \
            "0.03809, 0.04756, 0.07714, 0.1512, 0.3229", \
            "0.03714, 0.04633, 0.0759, 0.1509, 0.3231", \
            "0.03909, 0.04843, 0.07754, 0.1509, 0.3206", \
            "0.0428, 0.05178, 0.07999, 0.1528, 0.3237" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1379, 0.153, 0.1941, 0.2881, 0.494", \
            "0.1714, 0.1865, 0.2279, 0.322, 0.5277", \
            "0.2495, 0.2646, 0.3057, 0.4001, 0.6069", \
            "0.3853, 0.401, 0.4427, 0.5367, 0.7422", \
            "0.4867, 0.5035, 0.5464, 0.6409, 0.847" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03344, 0.04559, 0.09059, 0.2181, 0.5135", \
            "0.03361, 0.04572, 0.0908, 0.2184, 0.5139", \
            "0.03394, 0.04582, 0.09066, 0.2184, 0.5141", \
            "0.03722, 0.04873, 0.09211, 0.218, 0.512", \
            "0.04221, 0.05334, 0.09498, 0.2197, 0.5137" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1386, 0.1536, 0.1904, 0.2596, 0.3951", \
            "0.1705, 0.1856, 0.2223, 0.2916, 0.4264", \
            "0.2624, 0.2785, 0.3162, 0.3861, 0.5222", \
            "0.4472, 0.4707, 0.5242, 0.6065, 0.7469", \
            "0.5819, 0.6103, 0.6775, 0.776, 0.9232" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03782, 0.04726, 0.07679, 0.151, 0.3229", \
            "0.03806, 0.04755, 0.0771, 0.1515, 0.3231", \
            "0.04509, 0.05338, 0.08009, 0.1521, 0.3236", \
            "0.08619, 0.0962, 0.1213, 0.1807, 0.3384", \
            "0.1207, 0.133, 0.1626, 0.2167, 0.3572" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0459, 0.04608, 0.04679, 0.04683, 0.04351", \
            "0.04285, 0.04307, 0.0438, 0.04452, 0.04319", \
            "0.04562, 0.0457, 0.04613, 0.04681, 0.04704", \
            "0.06748, 0.06711, 0.067, 0.06731, 0.06805", \
            "0.1019, 0.1003, 0.09972, 0.09997, 0.1004" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.05312, 0.05359, 0.05439, 0.05416, 0.05114", \
            "0.05034, 0.05057, 0.05144, 0.052, 0.05151", \
            "0.05316, 0.0532, 0.0537, 0.05434, 0.05445", \
            "0.0751, 0.0746, 0.07441, 0.07476, 0.07545", \
            "0.1095, 0.1078, 0.107, 0.1072, 0.1076" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005882;
      rise_capacitance : 0.005882;
      rise_capacitance_range (0.005882, 0.005882);
      fall_capacitance : 0.005883;
      fall_capacitance_range (0.005883, 0.005883);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.203, 0.293, 0.455", \
            "0.313, 0.403, 0.561", \
            "0.465, 0.549, 0.703" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1577, 0.1027, 0.07374", \
            "0.2667, 0.2087, 0.1857", \
            "0.4107, 0.3417, 0.3187" \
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
            "-0.1086, -0.2306, -0.3526", \
            "-0.2166, -0.3366, -0.4566", \
            "-0.3606, -0.4786, -0.5966" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.08016, -0.04616, -0.007164", \
            "-0.1882, -0.1542, -0.1192", \
            "-0.3182, -0.2782, -0.2532" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005881;
      rise_capacitance : 0.005881;
      rise_capacitance_range (0.005881, 0.005881);
      fall_capacitance : 0.005882;
      fall_capacitance_range (0.005882, 0.005882);
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.172, 0.118, 0.09596", \
            "0.284, 0.226, 0.212", \
            "0.438, 0.374, 0.358" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1707, 0.2687, 0.4047", \
            "0.2847, 0.3767, 0.5107", \
            "0.4267, 0.5147, 0.6427" \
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
            "-0.08663, -0.06263, -0.04463", \
            "-0.1966, -0.1746, -0.1646", \
            "-0.3406, -0.3146, -0.3146" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.1112, -0.2192, -0.3282", \
            "-0.2212, -0.3272, -0.4322", \
            "-0.3532, -0.4592, -0.5622" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.07418;
      rise_capacitance : 0.07426;
      rise_capacitance_range (0.072, 0.07663);
      fall_capacitance : 0.07409;
      fall_capacitance_range (0.07158, 0.07659);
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
