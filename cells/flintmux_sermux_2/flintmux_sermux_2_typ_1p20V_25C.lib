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
    area : 92.5344;
    cell_footprint : "sermux";
    cell_leakage_power : 794.1;
    leakage_power () {
      value : 870.1;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 858.2;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 775.5;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 837.6;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 888.8;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 795.4;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 673.3;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 653.8;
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
            "0.1663, 0.1773, 0.2083, 0.2829, 0.4489, 0.725", \
            "0.1994, 0.2105, 0.2415, 0.3164, 0.4844, 0.7596", \
            "0.2588, 0.2698, 0.3007, 0.3756, 0.5429, 0.8183", \
            "0.3797, 0.3909, 0.422, 0.4967, 0.6628, 0.938", \
            "0.4442, 0.4557, 0.4869, 0.5617, 0.7279, 1.003" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02347, 0.03245, 0.06852, 0.1729, 0.4123, 0.8121", \
            "0.02333, 0.03231, 0.06857, 0.1731, 0.4125, 0.8121", \
            "0.02333, 0.0323, 0.0685, 0.1731, 0.4124, 0.8122", \
            "0.02416, 0.03302, 0.06889, 0.1732, 0.4128, 0.8121", \
            "0.02526, 0.03401, 0.06934, 0.1733, 0.4129, 0.8121" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1656, 0.1767, 0.2055, 0.2674, 0.3999, 0.6201", \
            "0.2176, 0.2287, 0.2576, 0.3197, 0.4537, 0.6731", \
            "0.33, 0.3413, 0.3705, 0.4325, 0.565, 0.7853", \
            "0.6066, 0.6206, 0.6534, 0.7169, 0.8489, 1.068", \
            "0.8289, 0.8461, 0.885, 0.9521, 1.085, 1.304" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02409, 0.03201, 0.05958, 0.1353, 0.3119, 0.6086", \
            "0.02441, 0.03234, 0.05986, 0.1355, 0.3121, 0.6086", \
            "0.02588, 0.0336, 0.0606, 0.1358, 0.312, 0.6085", \
            "0.03856, 0.04555, 0.0691, 0.1394, 0.3131, 0.6087", \
            "0.05367, 0.06148, 0.08353, 0.148, 0.316, 0.6096" \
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
            "0.1697, 0.1808, 0.2118, 0.2864, 0.4522, 0.7283", \
            "0.2188, 0.23, 0.2611, 0.3359, 0.5028, 0.7782", \
            "0.3351, 0.3467, 0.3781, 0.4528, 0.6186, 0.894", \
            "0.6366, 0.6514, 0.6864, 0.761, 0.9259, 1.201", \
            "0.8812, 0.9003, 0.9435, 1.021, 1.185, 1.459" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02358, 0.03253, 0.06857, 0.173, 0.4124, 0.8121", \
            "0.02396, 0.03291, 0.06876, 0.1731, 0.4125, 0.8121", \
            "0.02601, 0.03463, 0.0696, 0.1734, 0.4127, 0.8121", \
            "0.0388, 0.04696, 0.0768, 0.1753, 0.413, 0.812", \
            "0.05589, 0.06569, 0.0932, 0.1815, 0.4143, 0.8126" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1706, 0.1817, 0.2105, 0.2723, 0.405, 0.6261", \
            "0.2087, 0.2197, 0.2486, 0.3108, 0.4458, 0.6651", \
            "0.284, 0.295, 0.3239, 0.3859, 0.5196, 0.739", \
            "0.4718, 0.4829, 0.5118, 0.5738, 0.7066, 0.9259", \
            "0.6644, 0.6757, 0.7048, 0.7669, 0.8998, 1.119" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02398, 0.03189, 0.0595, 0.1352, 0.3119, 0.6086", \
            "0.02397, 0.03192, 0.05952, 0.1355, 0.3122, 0.6086", \
            "0.02396, 0.03186, 0.05948, 0.1355, 0.3121, 0.6086", \
            "0.02454, 0.03245, 0.05984, 0.1354, 0.3123, 0.6086", \
            "0.02537, 0.03319, 0.06036, 0.1358, 0.3123, 0.6087" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.04443, 0.04475, 0.04544, 0.0462, 0.04644, 0.04616", \
            "0.04261, 0.0429, 0.04359, 0.04432, 0.04476, 0.04487", \
            "0.04389, 0.04415, 0.04477, 0.04537, 0.04572, 0.04583", \
            "0.05952, 0.0599, 0.06119, 0.06279, 0.06347, 0.06367", \
            "0.08931, 0.08939, 0.09017, 0.09184, 0.09344, 0.09383" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03969, 0.04009, 0.04091, 0.04162, 0.04178, 0.04147", \
            "0.03784, 0.03822, 0.03906, 0.03978, 0.04021, 0.04025", \
            "0.03952, 0.03983, 0.04054, 0.04115, 0.04166, 0.04149", \
            "0.05632, 0.05663, 0.05778, 0.05906, 0.05954, 0.05979", \
            "0.08644, 0.08646, 0.08716, 0.08854, 0.08964, 0.08986" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006112;
      rise_capacitance : 0.006178;
      rise_capacitance_range (0.005509, 0.006848);
      fall_capacitance : 0.006046;
      fall_capacitance_range (0.00537, 0.006722);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0753, 0.04727, 0.1088", \
            "0.1955, 0.1334, 0.09094", \
            "0.403, 0.2772, 0.1989" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.134, 0.2227, 0.3547", \
            "0.2512, 0.3175, 0.4273", \
            "0.4619, 0.5088, 0.5973" \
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
            "-0.01726, 0.02182, 0.1016", \
            "-0.08421, -0.04936, 0.04074", \
            "-0.1615, -0.1283, -0.04497" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.07255, -0.1519, -0.2268", \
            "-0.1579, -0.2298, -0.2937", \
            "-0.2784, -0.3867, -0.4246" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00612;
      rise_capacitance : 0.006193;
      rise_capacitance_range (0.005537, 0.00685);
      fall_capacitance : 0.006046;
      fall_capacitance_range (0.005371, 0.006722);
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1018, 0.1924, 0.3281", \
            "0.2285, 0.2961, 0.4075", \
            "0.4492, 0.5021, 0.5849" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1025, 0.06492, 0.1064", \
            "0.2136, 0.1424, 0.105", \
            "0.4159, 0.2735, 0.1913" \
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
            "-0.05252, -0.138, -0.2121", \
            "-0.1449, -0.2238, -0.2815", \
            "-0.2703, -0.3963, -0.4253" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.03036, -0.000295, 0.04225", \
            "-0.1013, -0.07104, -0.03084", \
            "-0.1812, -0.1515, -0.1085" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.03881;
      rise_capacitance : 0.0388;
      rise_capacitance_range (0.03612, 0.04148);
      fall_capacitance : 0.03882;
      fall_capacitance_range (0.03626, 0.04139);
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
