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
    area : 48.9888;
    cell_footprint : "sermux";
    cell_leakage_power : 605.7;
    leakage_power () {
      value : 649.5;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 616.1;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 612.7;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 597.5;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 631.1;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 578.4;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 597.1;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 563;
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
            "0.136, 0.1574, 0.2084, 0.322, 0.5693, 0.9839", \
            "0.1638, 0.1841, 0.2354, 0.3497, 0.5986, 1.012", \
            "0.2373, 0.2586, 0.3106, 0.4249, 0.674, 1.087", \
            "0.4146, 0.4434, 0.5066, 0.625, 0.874, 1.287", \
            "0.5557, 0.5904, 0.6671, 0.7931, 1.042, 1.455" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03583, 0.05087, 0.105, 0.2594, 0.6174, 1.216", \
            "0.03597, 0.05092, 0.1053, 0.2595, 0.6176, 1.216", \
            "0.04009, 0.05451, 0.1069, 0.26, 0.6177, 1.217", \
            "0.06647, 0.082, 0.1285, 0.2696, 0.6211, 1.218", \
            "0.09289, 0.1105, 0.157, 0.2847, 0.6262, 1.221" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2243, 0.2474, 0.2993, 0.3992, 0.6003, 0.9329", \
            "0.2569, 0.2793, 0.3318, 0.432, 0.6328, 0.9627", \
            "0.3309, 0.3533, 0.4057, 0.5063, 0.7083, 1.038", \
            "0.4783, 0.5006, 0.5528, 0.6529, 0.854, 1.183", \
            "0.5934, 0.616, 0.6686, 0.769, 0.9704, 1.3" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04401, 0.0581, 0.101, 0.2119, 0.4722, 0.9151", \
            "0.04409, 0.05819, 0.1013, 0.2124, 0.4725, 0.9154", \
            "0.04419, 0.05823, 0.1014, 0.2124, 0.4725, 0.9155", \
            "0.04436, 0.05841, 0.1013, 0.2115, 0.4711, 0.9146", \
            "0.04586, 0.05975, 0.1022, 0.2124, 0.4717, 0.9142" \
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
            "0.1928, 0.2136, 0.2645, 0.3782, 0.6263, 1.042", \
            "0.2249, 0.2451, 0.2966, 0.4112, 0.6606, 1.074", \
            "0.3011, 0.3215, 0.3729, 0.4873, 0.7366, 1.15", \
            "0.4371, 0.4576, 0.5091, 0.6233, 0.8723, 1.285", \
            "0.5328, 0.5539, 0.6061, 0.7205, 0.9695, 1.383" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03547, 0.05064, 0.105, 0.2593, 0.6173, 1.216", \
            "0.03552, 0.05078, 0.1052, 0.2596, 0.6177, 1.217", \
            "0.03605, 0.0511, 0.1052, 0.2597, 0.6177, 1.217", \
            "0.03699, 0.0519, 0.1058, 0.2594, 0.6169, 1.216", \
            "0.03945, 0.05413, 0.1072, 0.26, 0.6172, 1.216" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1787, 0.2015, 0.2535, 0.3532, 0.5534, 0.8842", \
            "0.2027, 0.2251, 0.2775, 0.3777, 0.5791, 0.9089", \
            "0.2718, 0.2945, 0.3471, 0.4475, 0.649, 0.9789", \
            "0.4401, 0.4686, 0.5317, 0.6399, 0.8443, 1.175", \
            "0.5733, 0.6066, 0.6807, 0.7981, 1.006, 1.336" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04414, 0.05817, 0.101, 0.2119, 0.4722, 0.9154", \
            "0.0442, 0.05824, 0.1011, 0.2122, 0.4724, 0.9153", \
            "0.04696, 0.06031, 0.1022, 0.2125, 0.4726, 0.9155", \
            "0.07204, 0.08618, 0.126, 0.2287, 0.4807, 0.9192", \
            "0.09791, 0.113, 0.153, 0.2483, 0.4903, 0.9246" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03523, 0.03595, 0.03631, 0.03694, 0.03752, 0.03735", \
            "0.0336, 0.03376, 0.03425, 0.03465, 0.03473, 0.03514", \
            "0.03358, 0.03368, 0.03414, 0.03468, 0.03528, 0.03547", \
            "0.04016, 0.03997, 0.04012, 0.0405, 0.04084, 0.04107", \
            "0.05163, 0.05112, 0.05097, 0.05118, 0.05148, 0.05168" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03325, 0.03468, 0.03499, 0.03562, 0.0362, 0.03583", \
            "0.03233, 0.03238, 0.03288, 0.03331, 0.03343, 0.03368", \
            "0.03238, 0.03236, 0.03283, 0.03343, 0.03401, 0.03405", \
            "0.0391, 0.03875, 0.03888, 0.03931, 0.03967, 0.03983", \
            "0.05066, 0.04999, 0.04977, 0.05004, 0.05035, 0.05055" \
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
            "0.189, 0.1121, 0.09716", \
            "0.3022, 0.2273, 0.2067", \
            "0.4901, 0.4123, 0.3817" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1517, 0.2206, 0.3919", \
            "0.261, 0.3089, 0.4498", \
            "0.4379, 0.4551, 0.5895" \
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
            "-0.04533, 0.02004, 0.085", \
            "-0.1559, -0.08, -0.003778", \
            "-0.3106, -0.2276, -0.1332" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.09594, -0.1939, -0.3749", \
            "-0.1897, -0.2702, -0.4291", \
            "-0.3123, -0.3927, -0.564" \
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
            "0.2332, 0.2844, 0.4306", \
            "0.4084, 0.4269, 0.5641" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1922, 0.1371, 0.1304", \
            "0.3007, 0.2443, 0.2345", \
            "0.4869, 0.4255, 0.4056" \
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
            "-0.07742, -0.1777, -0.3584", \
            "-0.1762, -0.2543, -0.4126", \
            "-0.3097, -0.3758, -0.5424" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.05242, 0.007687, 0.06057", \
            "-0.1539, -0.0874, -0.02944", \
            "-0.2943, -0.2257, -0.1575" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.03311;
      rise_capacitance : 0.03317;
      rise_capacitance_range (0.03228, 0.03413);
      fall_capacitance : 0.03305;
      fall_capacitance_range (0.0323, 0.03398);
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
