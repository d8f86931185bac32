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
    area : 48.9888;
    cell_leakage_power : 605.7;
    leakage_power () {
      value : 649.6;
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
      value : 631.2;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 578.4;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 597.2;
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
      max_capacitance : 0.3;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.136, 0.1574, 0.2084, 0.322, 0.5693", \
            "0.1638, 0.1841, 0.2354, 0.3497, 0.5986", \
            "0.2373, 0.2586, 0.3106, 0.4249, 0.674", \
            "0.4146, 0.4434, 0.5066, 0.625, 0.874", \
            "0.5557, 0.5904, 0.6671, 0.7931, 1.042" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03583, 0.05087, 0.105, 0.2594, 0.6174", \
            "0.03597, 0.05092, 0.1053, 0.2595, 0.6176", \
            "0.04009, 0.05451, 0.1069, 0.26, 0.6177", \
            "0.06647, 0.082, 0.1285, 0.2696, 0.6211", \
            "0.09289, 0.1105, 0.157, 0.2847, 0.6262" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2243, 0.2474, 0.2993, 0.3992, 0.6003", \
            "0.2569, 0.2793, 0.3318, 0.432, 0.6328", \
            "0.3309, 0.3533, 0.4057, 0.5063, 0.7083", \
            "0.4783, 0.5006, 0.5528, 0.6529, 0.854", \
            "0.5934, 0.616, 0.6686, 0.769, 0.9704" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.04401, 0.0581, 0.101, 0.2119, 0.4722", \
            "0.04409, 0.05819, 0.1013, 0.2124, 0.4725", \
            "0.04419, 0.05823, 0.1014, 0.2124, 0.4725", \
            "0.04436, 0.05841, 0.1013, 0.2115, 0.4711", \
            "0.04586, 0.05975, 0.1022, 0.2124, 0.4717" \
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
            "0.1928, 0.2136, 0.2645, 0.3782, 0.6263", \
            "0.2249, 0.2451, 0.2966, 0.4112, 0.6606", \
            "0.3011, 0.3215, 0.3729, 0.4873, 0.7366", \
            "0.4371, 0.4576, 0.5091, 0.6233, 0.8723", \
            "0.5328, 0.5539, 0.6061, 0.7205, 0.9695" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03547, 0.05064, 0.105, 0.2593, 0.6173", \
            "0.03552, 0.05078, 0.1052, 0.2596, 0.6177", \
            "0.03605, 0.0511, 0.1052, 0.2597, 0.6177", \
            "0.03699, 0.0519, 0.1058, 0.2594, 0.6169", \
            "0.03945, 0.05413, 0.1072, 0.26, 0.6172" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1787, 0.2015, 0.2535, 0.3532, 0.5534", \
            "0.2027, 0.2251, 0.2775, 0.3777, 0.5791", \
            "0.2718, 0.2945, 0.3471, 0.4475, 0.649", \
            "0.4401, 0.4686, 0.5317, 0.6399, 0.8443", \
            "0.5733, 0.6066, 0.6807, 0.7981, 1.006" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.04414, 0.05817, 0.101, 0.2119, 0.4722", \
            "0.0442, 0.05824, 0.1011, 0.2122, 0.4724", \
            "0.04696, 0.06031, 0.1022, 0.2125, 0.4726", \
            "0.07204, 0.08618, 0.126, 0.2287, 0.4807", \
            "0.09791, 0.113, 0.153, 0.2483, 0.4903" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03534, 0.03584, 0.03629, 0.03673, 0.0372", \
            "0.03357, 0.0338, 0.03412, 0.03467, 0.03469", \
            "0.03356, 0.03369, 0.03412, 0.03471, 0.0352", \
            "0.04016, 0.03999, 0.04014, 0.04053, 0.04095", \
            "0.05201, 0.0514, 0.05114, 0.05127, 0.05149" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03347, 0.03455, 0.03497, 0.03547, 0.03476", \
            "0.03231, 0.03242, 0.03278, 0.03315, 0.03291", \
            "0.03236, 0.03237, 0.03281, 0.03345, 0.03397", \
            "0.0391, 0.03877, 0.0389, 0.03933, 0.03978", \
            "0.05103, 0.05027, 0.04994, 0.05012, 0.05036" \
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
            "0.1952, 0.1132, 0.09724", \
            "0.3112, 0.2272, 0.2062", \
            "0.4972, 0.4132, 0.3812" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1526, 0.2206, 0.3916", \
            "0.2616, 0.3096, 0.4506", \
            "0.4396, 0.4556, 0.5906" \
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
            "-0.04525, 0.02075, 0.08475", \
            "-0.1573, -0.08025, -0.005254", \
            "-0.3113, -0.2283, -0.1343" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.09568, -0.1937, -0.3737", \
            "-0.1937, -0.2697, -0.4297", \
            "-0.3137, -0.3937, -0.5637" \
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
            "0.1215, 0.1995, 0.3755", \
            "0.2355, 0.2845, 0.4305", \
            "0.4095, 0.4265, 0.5645" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1952, 0.1372, 0.1312", \
            "0.3032, 0.2452, 0.2352", \
            "0.4892, 0.4252, 0.4052" \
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
            "-0.07758, -0.1786, -0.3586", \
            "-0.1776, -0.2546, -0.4126", \
            "-0.3116, -0.3766, -0.5426" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.05301, 0.008988, 0.06099", \
            "-0.157, -0.08801, -0.02801", \
            "-0.296, -0.225, -0.157" \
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
