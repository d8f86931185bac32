/* flintmux_sermux_2_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_sermux_2_slow_1p08V_125C) {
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
  operating_conditions (flintmux_sermux_2_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_sermux_2_slow_1p08V_125C;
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
    area : 92.5344;
    cell_footprint : "sermux";
    cell_leakage_power : 4528;
    leakage_power () {
      value : 4504;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 5095;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 3759;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 5676;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 5091;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 4355;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 3575;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 4164;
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
            "0.2613, 0.2783, 0.3265, 0.443, 0.7029, 1.134", \
            "0.3014, 0.3185, 0.3668, 0.4844, 0.7445, 1.176", \
            "0.3801, 0.3971, 0.4454, 0.5628, 0.8222, 1.253", \
            "0.561, 0.5782, 0.6266, 0.7437, 1.003, 1.434", \
            "0.6994, 0.7169, 0.7654, 0.8822, 1.142, 1.573" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03676, 0.05059, 0.1065, 0.268, 0.6382, 1.256", \
            "0.0368, 0.05067, 0.1066, 0.2682, 0.6382, 1.256", \
            "0.03641, 0.05022, 0.1065, 0.268, 0.6383, 1.256", \
            "0.03733, 0.05102, 0.1068, 0.2684, 0.6381, 1.256", \
            "0.03851, 0.05203, 0.1073, 0.2684, 0.6384, 1.256" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2586, 0.2762, 0.3225, 0.4244, 0.6461, 1.013", \
            "0.3167, 0.3342, 0.3807, 0.4831, 0.7052, 1.072", \
            "0.4566, 0.4742, 0.5209, 0.6233, 0.8446, 1.211", \
            "0.8319, 0.8515, 0.9004, 1.003, 1.224, 1.591", \
            "1.171, 1.195, 1.25, 1.355, 1.576, 1.942" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03806, 0.05084, 0.0963, 0.2226, 0.5163, 1.008", \
            "0.03835, 0.05108, 0.09668, 0.2231, 0.5163, 1.008", \
            "0.03952, 0.05218, 0.09726, 0.2231, 0.5165, 1.008", \
            "0.04989, 0.06123, 0.1028, 0.2249, 0.5168, 1.008", \
            "0.06879, 0.0797, 0.1167, 0.2314, 0.5181, 1.009" \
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
            "0.2675, 0.2846, 0.3329, 0.4495, 0.7092, 1.141", \
            "0.318, 0.3353, 0.3837, 0.5011, 0.7607, 1.192", \
            "0.4595, 0.477, 0.5255, 0.6425, 0.9021, 1.333", \
            "0.8536, 0.8737, 0.9244, 1.041, 1.3, 1.731", \
            "1.221, 1.246, 1.303, 1.42, 1.679, 2.109" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03692, 0.05073, 0.1065, 0.2681, 0.6381, 1.256", \
            "0.03728, 0.05107, 0.1068, 0.2684, 0.6383, 1.256", \
            "0.03883, 0.05229, 0.1074, 0.2683, 0.6384, 1.256", \
            "0.04972, 0.06183, 0.1121, 0.2696, 0.6386, 1.256", \
            "0.06864, 0.08068, 0.1242, 0.2732, 0.6391, 1.256" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2676, 0.2849, 0.3313, 0.4332, 0.6548, 1.022", \
            "0.3096, 0.3271, 0.3736, 0.4765, 0.6983, 1.065", \
            "0.4076, 0.425, 0.4714, 0.5741, 0.7957, 1.162", \
            "0.6452, 0.6627, 0.7092, 0.8115, 1.033, 1.4", \
            "0.8756, 0.8932, 0.9398, 1.042, 1.264, 1.63" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03785, 0.05066, 0.09624, 0.2226, 0.5161, 1.008", \
            "0.03794, 0.0507, 0.09627, 0.223, 0.5163, 1.008", \
            "0.03784, 0.0507, 0.0964, 0.2226, 0.5163, 1.008", \
            "0.03834, 0.05109, 0.09644, 0.2229, 0.5162, 1.008", \
            "0.0392, 0.05185, 0.09696, 0.2232, 0.5165, 1.008" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03503, 0.03625, 0.03676, 0.03736, 0.0373, 0.03727", \
            "0.03424, 0.03451, 0.03507, 0.03563, 0.03583, 0.03591", \
            "0.03387, 0.03412, 0.03463, 0.0351, 0.0353, 0.03539", \
            "0.03802, 0.0384, 0.03931, 0.04001, 0.04022, 0.04035", \
            "0.04843, 0.04867, 0.04944, 0.05049, 0.05096, 0.0511" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03138, 0.03285, 0.03346, 0.03403, 0.03385, 0.03384", \
            "0.03075, 0.03108, 0.03175, 0.03226, 0.03246, 0.03246", \
            "0.03054, 0.03082, 0.03143, 0.03188, 0.03211, 0.03214", \
            "0.03556, 0.03587, 0.03666, 0.03718, 0.03738, 0.03747", \
            "0.04619, 0.04639, 0.04706, 0.04789, 0.0482, 0.0483" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005813;
      rise_capacitance : 0.005887;
      rise_capacitance_range (0.005247, 0.006528);
      fall_capacitance : 0.005739;
      fall_capacitance_range (0.005089, 0.00639);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1261, 0.07718, 0.1101", \
            "0.275, 0.1994, 0.1408", \
            "0.5525, 0.4104, 0.3045" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.2051, 0.298, 0.4899", \
            "0.3525, 0.4335, 0.6025", \
            "0.6268, 0.6645, 0.7924" \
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
            "-0.02163, 0.02919, 0.1147", \
            "-0.1147, -0.07352, 0.01365", \
            "-0.2211, -0.1861, -0.1049" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.09732, -0.197, -0.3269", \
            "-0.2154, -0.3105, -0.4294", \
            "-0.365, -0.4705, -0.5622" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005814;
      rise_capacitance : 0.005888;
      rise_capacitance_range (0.005251, 0.006524);
      fall_capacitance : 0.00574;
      fall_capacitance_range (0.005092, 0.006388);
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1554, 0.259, 0.4389", \
            "0.3156, 0.4002, 0.5568", \
            "0.6022, 0.6529, 0.7744" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1624, 0.1015, 0.07529", \
            "0.303, 0.2186, 0.1684", \
            "0.565, 0.4111, 0.2983" \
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
            "-0.07066, -0.1762, -0.3148", \
            "-0.1944, -0.2947, -0.419", \
            "-0.3539, -0.4839, -0.5899" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.03948, 0.0005, 0.03935", \
            "-0.1401, -0.1061, -0.06587", \
            "-0.2477, -0.2131, -0.1641" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.03806;
      rise_capacitance : 0.03803;
      rise_capacitance_range (0.03555, 0.04051);
      fall_capacitance : 0.0381;
      fall_capacitance_range (0.03572, 0.04046);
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
