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
  cell (flintmux_sermux_2) {
    area : 112.4928;
    cell_footprint : "sermux";
    cell_leakage_power : 1023;
    leakage_power () {
      value : 993.8;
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
      value : 991.2;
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
      max_capacitance : 0.6;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1214, 0.1366, 0.1782, 0.272, 0.4771, 0.8181", \
            "0.1541, 0.1694, 0.211, 0.305, 0.5104, 0.8517", \
            "0.2459, 0.2629, 0.3059, 0.4001, 0.606, 0.9473", \
            "0.4286, 0.455, 0.5157, 0.6168, 0.8218, 1.163", \
            "0.5627, 0.595, 0.673, 0.7905, 0.9959, 1.335" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03331, 0.04548, 0.09052, 0.2181, 0.5134, 1.008", \
            "0.03373, 0.04588, 0.09098, 0.2185, 0.514, 1.008", \
            "0.04313, 0.05384, 0.0946, 0.2191, 0.514, 1.008", \
            "0.08522, 0.09843, 0.133, 0.2362, 0.5193, 1.011", \
            "0.1216, 0.1376, 0.1781, 0.2662, 0.5289, 1.015" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1396, 0.1545, 0.1913, 0.2609, 0.3967, 0.6157", \
            "0.1735, 0.1885, 0.2254, 0.295, 0.4311, 0.6514", \
            "0.244, 0.2587, 0.2948, 0.3645, 0.5014, 0.7218", \
            "0.3634, 0.3784, 0.4153, 0.485, 0.6207, 0.8391", \
            "0.4472, 0.4628, 0.5005, 0.5709, 0.7077, 0.928" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03786, 0.0473, 0.07687, 0.1509, 0.3228, 0.6172", \
            "0.03809, 0.04756, 0.07714, 0.1512, 0.3229, 0.6172", \
            "0.03714, 0.04633, 0.0759, 0.1509, 0.3231, 0.6173", \
            "0.03909, 0.04843, 0.07754, 0.1509, 0.3206, 0.6129", \
            "0.0428, 0.05178, 0.07999, 0.1528, 0.3237, 0.6162" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1379, 0.153, 0.1941, 0.2881, 0.494, 0.8359", \
            "0.1714, 0.1865, 0.2278, 0.3219, 0.5277, 0.8694", \
            "0.2495, 0.2646, 0.3057, 0.4, 0.6069, 0.9485", \
            "0.3853, 0.401, 0.4427, 0.5367, 0.7422, 1.082", \
            "0.4867, 0.5035, 0.5464, 0.6409, 0.847, 1.188" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03344, 0.04559, 0.09059, 0.2181, 0.5135, 1.008", \
            "0.03361, 0.04572, 0.0908, 0.2184, 0.5139, 1.008", \
            "0.03394, 0.04582, 0.09066, 0.2184, 0.5141, 1.008", \
            "0.03722, 0.04873, 0.09211, 0.218, 0.512, 1.007", \
            "0.04221, 0.05334, 0.09498, 0.2197, 0.5137, 1.007" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1386, 0.1536, 0.1904, 0.2596, 0.3951, 0.6151", \
            "0.1705, 0.1856, 0.2223, 0.2916, 0.4264, 0.6465", \
            "0.2624, 0.2785, 0.3162, 0.3861, 0.5222, 0.7422", \
            "0.4472, 0.4707, 0.5242, 0.6065, 0.7469, 0.968", \
            "0.5819, 0.6103, 0.6775, 0.776, 0.9232, 1.144" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03782, 0.04726, 0.07679, 0.151, 0.3229, 0.6171", \
            "0.03806, 0.04755, 0.07709, 0.1515, 0.3231, 0.6174", \
            "0.04509, 0.05338, 0.08009, 0.1521, 0.3236, 0.6173", \
            "0.08619, 0.0962, 0.1213, 0.1807, 0.3384, 0.6247", \
            "0.1207, 0.133, 0.1626, 0.2167, 0.3572, 0.6336" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0459, 0.04606, 0.04693, 0.04762, 0.0484, 0.04731", \
            "0.04289, 0.0431, 0.04389, 0.0445, 0.04437, 0.04452", \
            "0.04566, 0.04574, 0.04617, 0.04681, 0.04701, 0.04728", \
            "0.06752, 0.06713, 0.06705, 0.06736, 0.06781, 0.06811", \
            "0.1012, 0.1004, 0.09974, 0.09976, 0.1001, 0.1003" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05305, 0.05354, 0.05444, 0.05506, 0.05555, 0.0541", \
            "0.05032, 0.05056, 0.05148, 0.05202, 0.0517, 0.05165", \
            "0.05315, 0.05319, 0.05368, 0.0543, 0.05436, 0.05441", \
            "0.07511, 0.07458, 0.07443, 0.07478, 0.07519, 0.07537", \
            "0.1088, 0.1078, 0.107, 0.107, 0.1073, 0.1076" \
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
            "0.1994, 0.2932, 0.4533", \
            "0.3114, 0.4023, 0.5605", \
            "0.4638, 0.5486, 0.702" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1571, 0.1031, 0.07388", \
            "0.2669, 0.2097, 0.186", \
            "0.4091, 0.3412, 0.3195" \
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
            "-0.1082, -0.2307, -0.3516", \
            "-0.2171, -0.3366, -0.4575", \
            "-0.3604, -0.4779, -0.5963" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.08067, -0.04648, -0.006622", \
            "-0.1887, -0.1545, -0.1193", \
            "-0.3186, -0.2782, -0.2523" \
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
            "0.1705, 0.1186, 0.09605", \
            "0.2822, 0.2269, 0.2122", \
            "0.4357, 0.3727, 0.358" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1705, 0.2691, 0.4048", \
            "0.2828, 0.3765, 0.5103", \
            "0.4267, 0.5141, 0.6419" \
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
            "-0.08593, -0.06356, -0.04371", \
            "-0.1962, -0.1738, -0.1639", \
            "-0.3412, -0.3146, -0.3149" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.1116, -0.2198, -0.3281", \
            "-0.2197, -0.3279, -0.4325", \
            "-0.3536, -0.4598, -0.562" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.07431;
      rise_capacitance : 0.07453;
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
