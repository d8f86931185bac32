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
    area : 48.9888;
    cell_footprint : "sermux";
    cell_leakage_power : 2892;
    leakage_power () {
      value : 2427;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 3092;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 2649;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 3317;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 2652;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 3314;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 2508;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 3174;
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
            "0.201, 0.2525, 0.3323, 0.5099, 0.9005, 1.548", \
            "0.2511, 0.2831, 0.3635, 0.542, 0.9323, 1.58", \
            "0.3346, 0.3665, 0.4468, 0.6256, 1.016, 1.664", \
            "0.5882, 0.6288, 0.7193, 0.9013, 1.292, 1.939", \
            "0.8014, 0.8521, 0.9588, 1.147, 1.537, 2.185" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05765, 0.08023, 0.1637, 0.4021, 0.9559, 1.882", \
            "0.05746, 0.08038, 0.1642, 0.4026, 0.956, 1.882", \
            "0.05767, 0.0806, 0.1645, 0.4026, 0.9558, 1.882", \
            "0.08706, 0.1087, 0.1833, 0.4102, 0.958, 1.882", \
            "0.1221, 0.146, 0.2149, 0.4249, 0.9638, 1.886" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.3543, 0.3909, 0.4738, 0.6373, 0.9732, 1.525", \
            "0.3867, 0.4224, 0.5064, 0.6713, 1.007, 1.558", \
            "0.4823, 0.5179, 0.6019, 0.7663, 1.102, 1.653", \
            "0.6976, 0.7331, 0.8166, 0.9798, 1.315, 1.867", \
            "0.8678, 0.9034, 0.9872, 1.151, 1.486, 2.036" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.06974, 0.09206, 0.162, 0.3462, 0.7801, 1.516", \
            "0.0699, 0.09221, 0.1624, 0.3468, 0.7802, 1.517", \
            "0.06992, 0.09224, 0.1626, 0.3466, 0.7803, 1.517", \
            "0.06993, 0.09219, 0.1622, 0.3456, 0.7797, 1.517", \
            "0.07099, 0.09312, 0.1629, 0.3463, 0.7785, 1.515" \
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
            "0.3094, 0.3421, 0.4216, 0.5997, 0.9909, 1.639", \
            "0.3415, 0.3735, 0.4539, 0.6327, 1.023, 1.671", \
            "0.4397, 0.4717, 0.5522, 0.7312, 1.121, 1.769", \
            "0.6497, 0.6819, 0.7623, 0.9408, 1.331, 1.979", \
            "0.8021, 0.8347, 0.9155, 1.094, 1.484, 2.131" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05678, 0.0799, 0.1637, 0.4022, 0.9556, 1.882", \
            "0.05699, 0.08008, 0.1639, 0.4027, 0.9556, 1.882", \
            "0.05698, 0.08018, 0.1639, 0.4026, 0.956, 1.882", \
            "0.05798, 0.08101, 0.1645, 0.402, 0.9556, 1.882", \
            "0.06001, 0.08274, 0.1652, 0.4025, 0.9549, 1.881" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.2752, 0.3144, 0.3975, 0.5607, 0.8959, 1.447", \
            "0.306, 0.3416, 0.4256, 0.5892, 0.9244, 1.476", \
            "0.3831, 0.4187, 0.5025, 0.6665, 1.002, 1.553", \
            "0.6221, 0.6641, 0.7574, 0.9278, 1.265, 1.816", \
            "0.8181, 0.868, 0.9752, 1.155, 1.495, 2.048" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.06988, 0.09215, 0.162, 0.3463, 0.7802, 1.517", \
            "0.06995, 0.09223, 0.1624, 0.3467, 0.7802, 1.517", \
            "0.07, 0.09239, 0.1627, 0.3467, 0.7803, 1.517", \
            "0.09647, 0.118, 0.1834, 0.3596, 0.7848, 1.517", \
            "0.1304, 0.153, 0.2155, 0.3805, 0.7959, 1.524" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02683, 0.02913, 0.02948, 0.02999, 0.03049, 0.0311", \
            "0.02718, 0.02741, 0.0279, 0.02804, 0.02817, 0.02842", \
            "0.02644, 0.0266, 0.02703, 0.02742, 0.02772, 0.02784", \
            "0.02821, 0.02825, 0.02852, 0.02888, 0.02918, 0.02937", \
            "0.03228, 0.03216, 0.03229, 0.03258, 0.03285, 0.03303" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02534, 0.02811, 0.02843, 0.02897, 0.0295, 0.03001", \
            "0.0261, 0.02629, 0.02684, 0.027, 0.02711, 0.02731", \
            "0.02539, 0.02549, 0.02598, 0.02639, 0.02667, 0.02671", \
            "0.02725, 0.02721, 0.02749, 0.0279, 0.0282, 0.02834", \
            "0.03136, 0.03116, 0.03126, 0.03159, 0.03189, 0.03207" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003534;
      rise_capacitance : 0.003512;
      rise_capacitance_range (0.00271, 0.004314);
      fall_capacitance : 0.003556;
      fall_capacitance_range (0.002797, 0.004314);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.2866, 0.1894, 0.1171", \
            "0.4087, 0.3136, 0.2393", \
            "0.6721, 0.577, 0.4938" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.2391, 0.2976, 0.5347", \
            "0.3545, 0.4066, 0.605", \
            "0.6115, 0.6247, 0.7839" \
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
            "-0.07768, 0.008768, 0.1051", \
            "-0.2006, -0.11, -0.001368", \
            "-0.4209, -0.3257, -0.1958" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.1502, -0.2473, -0.5016", \
            "-0.2602, -0.3431, -0.5651", \
            "-0.447, -0.514, -0.7296" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003531;
      rise_capacitance : 0.003509;
      rise_capacitance_range (0.002706, 0.004311);
      fall_capacitance : 0.003553;
      fall_capacitance_range (0.002794, 0.004312);
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1925, 0.2689, 0.5152", \
            "0.316, 0.3797, 0.5839", \
            "0.5708, 0.5939, 0.7607" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.306, 0.2271, 0.1707", \
            "0.42, 0.3411, 0.2847", \
            "0.6804, 0.599, 0.5332" \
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
            "-0.1228, -0.231, -0.486", \
            "-0.2421, -0.3282, -0.5508", \
            "-0.4386, -0.5006, -0.7157" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.08701, 0.0009403, 0.08773", \
            "-0.2, -0.1111, -0.01762", \
            "-0.4007, -0.3141, -0.2058" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.03229;
      rise_capacitance : 0.03235;
      rise_capacitance_range (0.03146, 0.0333);
      fall_capacitance : 0.03223;
      fall_capacitance_range (0.0315, 0.03314);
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
