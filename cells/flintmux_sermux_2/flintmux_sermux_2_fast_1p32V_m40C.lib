/* flintmux_sermux_2_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_sermux_2_fast_1p32V_m40C) {
  comment : "flintmux fast_1p32V_m40C: post-layout, own ngspice characterization";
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (flintmux_sermux_2_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_sermux_2_fast_1p32V_m40C;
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
    cell_leakage_power : 1231;
    leakage_power () {
      value : 1535;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 1140;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 1358;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 1034;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 1430;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 961.4;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 1394;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 997.8;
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
            "0.09351, 0.1073, 0.1414, 0.2148, 0.3726, 0.6352", \
            "0.116, 0.1296, 0.1638, 0.2374, 0.3958, 0.658", \
            "0.1714, 0.1864, 0.2227, 0.2971, 0.4557, 0.7179", \
            "0.2901, 0.3096, 0.3554, 0.4351, 0.5941, 0.8563", \
            "0.384, 0.4065, 0.4614, 0.5505, 0.7125, 0.9756" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02473, 0.03493, 0.06982, 0.1677, 0.3964, 0.7806", \
            "0.02482, 0.03512, 0.06999, 0.1678, 0.3969, 0.7806", \
            "0.03101, 0.04108, 0.07441, 0.1696, 0.397, 0.7806", \
            "0.05271, 0.0639, 0.09557, 0.1812, 0.4015, 0.783", \
            "0.07397, 0.08585, 0.1204, 0.1996, 0.4113, 0.7881" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1462, 0.1609, 0.1954, 0.262, 0.3967, 0.6178", \
            "0.1758, 0.1902, 0.225, 0.2916, 0.4251, 0.6451", \
            "0.2272, 0.2416, 0.2761, 0.3431, 0.4778, 0.6978", \
            "0.3284, 0.3428, 0.3776, 0.4446, 0.5791, 0.7987", \
            "0.4085, 0.4233, 0.4588, 0.5262, 0.661, 0.8808" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02878, 0.03836, 0.06774, 0.1436, 0.3219, 0.6258", \
            "0.0288, 0.03843, 0.06789, 0.144, 0.3221, 0.6257", \
            "0.02874, 0.03834, 0.06777, 0.1439, 0.3224, 0.6258", \
            "0.02963, 0.03917, 0.06848, 0.1439, 0.3218, 0.6249", \
            "0.03182, 0.04123, 0.0701, 0.1451, 0.3223, 0.6253" \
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
            "0.1286, 0.1424, 0.1764, 0.2497, 0.4079, 0.6724", \
            "0.1582, 0.1718, 0.206, 0.2795, 0.437, 0.6992", \
            "0.2074, 0.221, 0.2552, 0.3288, 0.4881, 0.7501", \
            "0.2902, 0.3041, 0.3387, 0.4124, 0.5711, 0.833", \
            "0.3446, 0.3591, 0.3945, 0.4684, 0.627, 0.8891" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02449, 0.03479, 0.06978, 0.1677, 0.3965, 0.7806", \
            "0.02451, 0.03488, 0.06997, 0.1678, 0.3968, 0.7806", \
            "0.02479, 0.03501, 0.06991, 0.1678, 0.3968, 0.7806", \
            "0.02624, 0.03641, 0.07088, 0.168, 0.3965, 0.78", \
            "0.02868, 0.0388, 0.07256, 0.1688, 0.3969, 0.7803" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1154, 0.13, 0.1646, 0.2313, 0.3653, 0.5853", \
            "0.1356, 0.15, 0.1848, 0.2517, 0.3863, 0.6061", \
            "0.1884, 0.2038, 0.2404, 0.3086, 0.4435, 0.6635", \
            "0.3014, 0.3203, 0.3649, 0.4401, 0.5777, 0.7982", \
            "0.3893, 0.4108, 0.4629, 0.5472, 0.6902, 0.9122" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02888, 0.03841, 0.06775, 0.1437, 0.3219, 0.6258", \
            "0.02894, 0.03852, 0.06789, 0.1439, 0.3224, 0.6258", \
            "0.0346, 0.04396, 0.07247, 0.1464, 0.3227, 0.6258", \
            "0.05544, 0.06513, 0.09311, 0.1615, 0.3311, 0.6305", \
            "0.07604, 0.08613, 0.1158, 0.1812, 0.3441, 0.6375" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04368, 0.04379, 0.04433, 0.04484, 0.04529, 0.04537", \
            "0.04194, 0.04187, 0.04236, 0.043, 0.04289, 0.04336", \
            "0.04548, 0.04519, 0.04543, 0.04598, 0.04623, 0.04641", \
            "0.07033, 0.06934, 0.06879, 0.06889, 0.06917, 0.06932", \
            "0.1075, 0.106, 0.1046, 0.1042, 0.1043, 0.1045" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0424, 0.04228, 0.04271, 0.04324, 0.04361, 0.04303", \
            "0.04065, 0.04028, 0.04072, 0.04137, 0.04141, 0.04166", \
            "0.04431, 0.04371, 0.04388, 0.04445, 0.04454, 0.04456", \
            "0.06932, 0.06805, 0.06736, 0.06754, 0.06788, 0.0681", \
            "0.1065, 0.1047, 0.1031, 0.1028, 0.103, 0.1032" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003667;
      rise_capacitance : 0.003525;
      rise_capacitance_range (0.001892, 0.004645);
      fall_capacitance : 0.003809;
      fall_capacitance_range (0.002851, 0.004645);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1293, 0.08707, 0.09143", \
            "0.2204, 0.1822, 0.1793", \
            "0.3576, 0.3059, 0.2947" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.09659, 0.1617, 0.2777", \
            "0.186, 0.227, 0.3332", \
            "0.308, 0.3344, 0.4636" \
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
            "-0.03166, 0.01555, 0.06009", \
            "-0.1189, -0.06148, -0.006946", \
            "-0.2261, -0.159, -0.09224" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.05957, -0.1468, -0.2674", \
            "-0.1288, -0.2072, -0.3227", \
            "-0.2034, -0.3044, -0.4516" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003781;
      rise_capacitance : 0.003756;
      rise_capacitance_range (0.002869, 0.004642);
      fall_capacitance : 0.003807;
      fall_capacitance_range (0.002971, 0.004643);
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.08216, 0.1502, 0.2719", \
            "0.1726, 0.2156, 0.3274", \
            "0.2983, 0.3223, 0.4551" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.123, 0.09926, 0.1058", \
            "0.2113, 0.1862, 0.19", \
            "0.3436, 0.3074, 0.3005" \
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
            "-0.05294, -0.1376, -0.2618", \
            "-0.1285, -0.1972, -0.3162", \
            "-0.216, -0.2958, -0.4439" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.03354, 0.006459, 0.03465", \
            "-0.1118, -0.0671, -0.03349", \
            "-0.2053, -0.1586, -0.117" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.03394;
      rise_capacitance : 0.034;
      rise_capacitance_range (0.03317, 0.03505);
      fall_capacitance : 0.03389;
      fall_capacitance_range (0.0332, 0.03491);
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
