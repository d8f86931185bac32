/* flintmux_tinv_4_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_4_typ_1p20V_25C) {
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
  operating_conditions (flintmux_tinv_4_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_tinv_4_typ_1p20V_25C;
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
  cell (flintmux_tinv_4) {
    area : 19.9584;
    cell_footprint : "tinv";
    cell_leakage_power : 232.7;
    leakage_power () {
      value : 343.7;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 118.3;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 374.4;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 94.31;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.004;
      three_state : "TE_B";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03434, 0.06584, 0.1749, 0.4608, 1.104, 2.175", \
            "0.05692, 0.09183, 0.2013, 0.4881, 1.132, 2.203", \
            "0.08733, 0.1503, 0.2868, 0.5732, 1.217, 2.289", \
            "0.1408, 0.2523, 0.5092, 0.9157, 1.564, 2.634", \
            "0.1787, 0.3272, 0.6717, 1.236, 2.034, 3.1" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0259, 0.06592, 0.2157, 0.6151, 1.514, 3.011", \
            "0.04103, 0.07054, 0.2158, 0.6154, 1.514, 3.011", \
            "0.07495, 0.1206, 0.2369, 0.6151, 1.514, 3.011", \
            "0.1627, 0.2439, 0.431, 0.7437, 1.527, 3.011", \
            "0.255, 0.3634, 0.6156, 1.025, 1.706, 3.038" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02594, 0.04596, 0.1157, 0.2988, 0.7113, 1.399", \
            "0.04803, 0.07537, 0.146, 0.3296, 0.7425, 1.43", \
            "0.07641, 0.1283, 0.236, 0.423, 0.836, 1.524", \
            "0.12, 0.2197, 0.4362, 0.7616, 1.213, 1.899", \
            "0.1433, 0.2803, 0.5829, 1.049, 1.681, 2.403" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01494, 0.03955, 0.1314, 0.3759, 0.9255, 1.841", \
            "0.02915, 0.04707, 0.1315, 0.3763, 0.9255, 1.841", \
            "0.06282, 0.09456, 0.1646, 0.3777, 0.9255, 1.841", \
            "0.152, 0.2166, 0.35, 0.5522, 0.9739, 1.841", \
            "0.2458, 0.3381, 0.5295, 0.8133, 1.218, 1.938" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03631, 0.06493, 0.1718, 0.4563, 1.098, 2.168", \
            "0.06166, 0.0929, 0.1998, 0.485, 1.127, 2.196", \
            "0.09019, 0.1445, 0.2733, 0.5592, 1.201, 2.27", \
            "0.05546, 0.1892, 0.448, 0.8372, 1.495, 2.566", \
            "-0.09814, 0.1221, 0.5326, 1.087, 1.875, 2.956" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02609, 0.06599, 0.2158, 0.6152, 1.514, 3.012", \
            "0.03306, 0.06851, 0.2162, 0.6155, 1.514, 3.012", \
            "0.06432, 0.1038, 0.2309, 0.6154, 1.514, 3.012", \
            "0.1727, 0.2385, 0.3898, 0.7128, 1.528, 3.012", \
            "0.2985, 0.3928, 0.5877, 0.9396, 1.665, 3.041" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.06762, 0.0879, 0.1572, 0.3402, 0.754, 1.441", \
            "0.09988, 0.1203, 0.1898, 0.3728, 0.7849, 1.472", \
            "0.1584, 0.1821, 0.2536, 0.4378, 0.8501, 1.537", \
            "0.2579, 0.2925, 0.3728, 0.558, 0.9711, 1.658", \
            "0.3241, 0.3695, 0.4629, 0.6524, 1.066, 1.754" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01899, 0.04203, 0.1318, 0.3759, 0.9255, 1.842", \
            "0.01923, 0.04224, 0.1321, 0.376, 0.9256, 1.842", \
            "0.02504, 0.04657, 0.1337, 0.3765, 0.9256, 1.842", \
            "0.04191, 0.06238, 0.1407, 0.3777, 0.9266, 1.842", \
            "0.0582, 0.07973, 0.1538, 0.3818, 0.9275, 1.843" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.04742, 0.04742, 0.04742, 0.04742, 0.04742, 0.04742", \
            "0.0787, 0.0787, 0.0787, 0.0787, 0.0787, 0.0787", \
            "0.1216, 0.1216, 0.1216, 0.1216, 0.1216, 0.1216", \
            "0.2045, 0.2045, 0.2045, 0.2045, 0.2045, 0.2045", \
            "0.2611, 0.2611, 0.2611, 0.2611, 0.2611, 0.2611" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02648, 0.02648, 0.02648, 0.02648, 0.02648, 0.02648", \
            "0.04445, 0.04445, 0.04445, 0.04445, 0.04445, 0.04445", \
            "0.08371, 0.08371, 0.08371, 0.08371, 0.08371, 0.08371", \
            "0.2021, 0.2021, 0.2021, 0.2021, 0.2021, 0.2021", \
            "0.3246, 0.3246, 0.3246, 0.3246, 0.3246, 0.3246" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02672, 0.02672, 0.02672, 0.02672, 0.02672, 0.02672", \
            "0.02758, 0.02758, 0.02758, 0.02758, 0.02758, 0.02758", \
            "0.03635, 0.03635, 0.03635, 0.03635, 0.03635, 0.03635", \
            "0.07938, 0.07938, 0.07938, 0.07938, 0.07938, 0.07938", \
            "0.137, 0.137, 0.137, 0.137, 0.137, 0.137" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03033, 0.03033, 0.03033, 0.03033, 0.03033, 0.03033", \
            "0.08229, 0.08229, 0.08229, 0.08229, 0.08229, 0.08229", \
            "0.2449, 0.2449, 0.2449, 0.2449, 0.2449, 0.2449", \
            "0.9052, 0.9052, 0.9052, 0.9052, 0.9052, 0.9052", \
            "1.786, 1.786, 1.786, 1.786, 1.786, 1.786" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01542, 0.0166, 0.01734, 0.01732, 0.01669, 0.01756", \
            "0.01498, 0.01538, 0.01646, 0.01711, 0.0176, 0.01771", \
            "0.01683, 0.01631, 0.0161, 0.01665, 0.01721, 0.01749", \
            "0.02756, 0.02516, 0.02182, 0.01927, 0.01808, 0.0178", \
            "0.04335, 0.03946, 0.033, 0.02695, 0.02255, 0.02032" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "-0.004145, -0.002967, -0.002314, -0.002114, -0.002042, -0.002024", \
            "-0.004903, -0.004209, -0.002994, -0.00236, -0.002124, -0.002039", \
            "-0.003228, -0.003667, -0.003493, -0.002795, -0.002338, -0.002138", \
            "0.007538, 0.005067, 0.001641, -0.0005766, -0.001447, -0.0017", \
            "0.02339, 0.01951, 0.0127, 0.00661, 0.002645, 0.0007193" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03344, 0.03342, 0.03329, 0.03311, 0.03334, 0.03345", \
            "0.03321, 0.03317, 0.03337, 0.03349, 0.0335, 0.03351", \
            "0.0338, 0.0338, 0.03369, 0.03382, 0.03382, 0.03383", \
            "0.03763, 0.03761, 0.03762, 0.03765, 0.03765, 0.03765", \
            "0.04345, 0.04343, 0.04341, 0.0434, 0.0434, 0.0434" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02449, 0.02449, 0.02451, 0.02457, 0.0246, 0.0246", \
            "0.02424, 0.02423, 0.02414, 0.02424, 0.02426, 0.02426", \
            "0.02483, 0.02483, 0.02484, 0.0249, 0.02489, 0.02489", \
            "0.0286, 0.0286, 0.02861, 0.02862, 0.02862, 0.02862", \
            "0.03432, 0.03434, 0.03435, 0.03436, 0.03436, 0.03436" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.009478;
      rise_capacitance : 0.009484;
      rise_capacitance_range (0.005414, 0.01355);
      fall_capacitance : 0.009473;
      fall_capacitance_range (0.005392, 0.01355);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001937");
        }
        fall_power (scalar) {
          values ("0.001947");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01072;
      rise_capacitance : 0.01072;
      rise_capacitance_range (0.01063, 0.0108);
      fall_capacitance : 0.01072;
      fall_capacitance_range (0.01064, 0.0108);
    }
  }
}
