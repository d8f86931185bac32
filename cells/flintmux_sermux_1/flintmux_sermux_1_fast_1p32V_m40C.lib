/* flintmux_sermux_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_sermux_1_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_sermux_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_sermux_1_fast_1p32V_m40C;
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
    cell_leakage_power : 1116;
    leakage_power () {
      value : 1381;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 985.8;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 1283;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 879.8;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 1275;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 885.8;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 1319;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 922.2;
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
            "0.08229, 0.09389, 0.1254, 0.1974, 0.3549, 0.6176", \
            "0.1044, 0.1159, 0.1474, 0.2196, 0.3773, 0.6393", \
            "0.154, 0.167, 0.2005, 0.2737, 0.4322, 0.6943", \
            "0.2567, 0.2744, 0.3165, 0.3937, 0.5527, 0.8153", \
            "0.3363, 0.3573, 0.4084, 0.4939, 0.6562, 0.9205" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02218, 0.03165, 0.06683, 0.1664, 0.396, 0.7802", \
            "0.02225, 0.03179, 0.06709, 0.1666, 0.3961, 0.7802", \
            "0.02824, 0.03767, 0.07104, 0.1683, 0.3969, 0.7804", \
            "0.0468, 0.05765, 0.08862, 0.1768, 0.4005, 0.7828", \
            "0.06415, 0.07653, 0.1101, 0.1923, 0.4092, 0.7879" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1296, 0.1418, 0.1725, 0.2361, 0.3694, 0.5903", \
            "0.1589, 0.1709, 0.2018, 0.2654, 0.3978, 0.6175", \
            "0.2099, 0.2219, 0.2527, 0.3163, 0.45, 0.6697", \
            "0.3097, 0.3218, 0.353, 0.4169, 0.5504, 0.7697", \
            "0.3874, 0.4001, 0.4321, 0.4966, 0.6302, 0.8498" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02401, 0.03271, 0.06145, 0.1384, 0.3186, 0.6233", \
            "0.02406, 0.03278, 0.06165, 0.1387, 0.3187, 0.6232", \
            "0.02401, 0.03272, 0.06128, 0.1384, 0.319, 0.6233", \
            "0.02532, 0.03396, 0.06231, 0.1387, 0.3185, 0.6225", \
            "0.02759, 0.03617, 0.06419, 0.1397, 0.3189, 0.6228" \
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
            "0.1177, 0.1293, 0.1606, 0.2326, 0.3904, 0.655", \
            "0.147, 0.1584, 0.1899, 0.2619, 0.4196, 0.6818", \
            "0.1955, 0.2069, 0.2384, 0.3104, 0.4693, 0.7315", \
            "0.2765, 0.2883, 0.3202, 0.3925, 0.551, 0.813", \
            "0.3285, 0.341, 0.3736, 0.4462, 0.6047, 0.8668" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02182, 0.03141, 0.06679, 0.1664, 0.396, 0.7803", \
            "0.02186, 0.03153, 0.06686, 0.1666, 0.3965, 0.7803", \
            "0.0222, 0.03179, 0.06684, 0.1663, 0.3965, 0.7803", \
            "0.02392, 0.03333, 0.06799, 0.1667, 0.3963, 0.7799", \
            "0.02635, 0.03564, 0.0695, 0.1673, 0.3963, 0.7802" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0984, 0.1106, 0.1415, 0.2049, 0.3378, 0.5575", \
            "0.1186, 0.1306, 0.1615, 0.2253, 0.3587, 0.5783", \
            "0.1655, 0.1788, 0.212, 0.2776, 0.4115, 0.6312", \
            "0.262, 0.279, 0.3199, 0.3915, 0.5276, 0.7481", \
            "0.335, 0.3549, 0.4034, 0.4836, 0.6251, 0.8481" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02421, 0.03283, 0.06147, 0.1384, 0.3187, 0.6234", \
            "0.02419, 0.03293, 0.06166, 0.1387, 0.319, 0.6233", \
            "0.02989, 0.0386, 0.06647, 0.1415, 0.3196, 0.6233", \
            "0.04723, 0.05678, 0.084, 0.1536, 0.3261, 0.6275", \
            "0.06392, 0.07454, 0.1037, 0.1705, 0.3378, 0.6345" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03779, 0.03801, 0.0384, 0.0387, 0.03947, 0.03889", \
            "0.03601, 0.03616, 0.03653, 0.03691, 0.03674, 0.03687", \
            "0.03936, 0.03939, 0.03967, 0.04, 0.04014, 0.04024", \
            "0.0632, 0.063, 0.06296, 0.06314, 0.06328, 0.06344", \
            "0.09918, 0.09875, 0.09841, 0.09839, 0.09859, 0.09865" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03645, 0.03671, 0.03708, 0.0374, 0.0381, 0.03734", \
            "0.03467, 0.0348, 0.03521, 0.03561, 0.03553, 0.03554", \
            "0.03812, 0.03813, 0.03845, 0.03881, 0.03886, 0.03887", \
            "0.06214, 0.06189, 0.06187, 0.06212, 0.0624, 0.06255", \
            "0.09815, 0.09767, 0.09732, 0.09738, 0.09757, 0.09771" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003774;
      rise_capacitance : 0.00377;
      rise_capacitance_range (0.002872, 0.004645);
      fall_capacitance : 0.003779;
      fall_capacitance_range (0.002851, 0.004645);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1296, 0.09244, 0.1025", \
            "0.224, 0.1852, 0.1908", \
            "0.3596, 0.3135, 0.3057" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.09705, 0.161, 0.277", \
            "0.1863, 0.2277, 0.3334", \
            "0.3107, 0.3361, 0.4628" \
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
            "-0.03066, 0.01539, 0.06117", \
            "-0.1168, -0.06096, -0.00762", \
            "-0.2241, -0.1581, -0.09172" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.06018, -0.1454, -0.2644", \
            "-0.1329, -0.2056, -0.3209", \
            "-0.2151, -0.3015, -0.4473" \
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
            "0.08363, 0.151, 0.2725", \
            "0.1739, 0.2148, 0.3269", \
            "0.2993, 0.3235, 0.4556" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1279, 0.1068, 0.1148", \
            "0.2203, 0.1916, 0.1996", \
            "0.3497, 0.3159, 0.3111" \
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
            "-0.05094, -0.1368, -0.2607", \
            "-0.1271, -0.1965, -0.3134", \
            "-0.2133, -0.2925, -0.4404" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.03382, 0.00618, 0.03402", \
            "-0.1137, -0.06659, -0.03435", \
            "-0.2098, -0.1559, -0.1172" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.03368;
      rise_capacitance : 0.03375;
      rise_capacitance_range (0.03289, 0.03468);
      fall_capacitance : 0.03362;
      fall_capacitance_range (0.03289, 0.03454);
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
