/* flintmux_tbuf_1_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_1_slow_1p08V_125C) {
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
  operating_conditions (flintmux_tbuf_1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_tbuf_1_slow_1p08V_125C;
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
  cell (flintmux_tbuf_1) {
    area : 16.3296;
    cell_footprint : "tbuf";
    cell_leakage_power : 755.9;
    leakage_power () {
      value : 717.1;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 679.3;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 713.7;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 913.5;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      three_state : "TE_B";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09809, 0.1423, 0.2912, 0.6803, 1.554, 3.01", \
            "0.1388, 0.1822, 0.3321, 0.7227, 1.597, 3.052", \
            "0.2309, 0.2757, 0.4253, 0.8154, 1.69, 3.146", \
            "0.4646, 0.5366, 0.7064, 1.096, 1.969, 3.425", \
            "0.6748, 0.772, 0.9968, 1.405, 2.278, 3.733" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04511, 0.09846, 0.2988, 0.8329, 2.035, 4.037", \
            "0.04719, 0.09927, 0.2991, 0.8329, 2.035, 4.037", \
            "0.0613, 0.1059, 0.3006, 0.8333, 2.034, 4.037", \
            "0.1207, 0.1681, 0.3267, 0.8376, 2.035, 4.037", \
            "0.1789, 0.2417, 0.4033, 0.8616, 2.039, 4.038" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09562, 0.1276, 0.2314, 0.5023, 1.11, 2.122", \
            "0.1347, 0.167, 0.2718, 0.5432, 1.151, 2.163", \
            "0.2261, 0.2619, 0.3687, 0.6398, 1.247, 2.259", \
            "0.4552, 0.515, 0.6502, 0.9257, 1.533, 2.544", \
            "0.6498, 0.7328, 0.9198, 1.231, 1.842, 2.853" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0335, 0.06821, 0.2015, 0.5584, 1.361, 2.699", \
            "0.03627, 0.06986, 0.2021, 0.5586, 1.361, 2.699", \
            "0.05074, 0.08008, 0.2059, 0.5593, 1.361, 2.699", \
            "0.1091, 0.1425, 0.2452, 0.5704, 1.364, 2.7", \
            "0.1689, 0.2155, 0.329, 0.6148, 1.374, 2.703" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05812, 0.09717, 0.2419, 0.6283, 1.494, 2.937", \
            "0.09684, 0.1425, 0.2901, 0.6751, 1.541, 2.984", \
            "0.1733, 0.2546, 0.437, 0.8286, 1.695, 3.138", \
            "0.2008, 0.4159, 0.8393, 1.348, 2.249, 3.696", \
            "0.0287, 0.3657, 1.134, 1.884, 2.909, 4.394" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04566, 0.09856, 0.2992, 0.8342, 2.037, 4.042", \
            "0.05725, 0.1083, 0.3017, 0.8343, 2.037, 4.042", \
            "0.1116, 0.1694, 0.3326, 0.8393, 2.038, 4.043", \
            "0.3047, 0.4581, 0.5978, 0.9646, 2.077, 4.051", \
            "0.4698, 0.7265, 1.046, 1.257, 2.236, 4.118" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08995, 0.1189, 0.2211, 0.4913, 1.099, 2.109", \
            "0.131, 0.1605, 0.2632, 0.5337, 1.14, 2.15", \
            "0.2154, 0.2476, 0.3521, 0.6225, 1.229, 2.239", \
            "0.3978, 0.4473, 0.5696, 0.8441, 1.452, 2.463", \
            "0.5255, 0.5994, 0.7603, 1.057, 1.669, 2.681" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03322, 0.06847, 0.2017, 0.5588, 1.362, 2.701", \
            "0.03421, 0.06934, 0.2021, 0.5589, 1.362, 2.701", \
            "0.03938, 0.07312, 0.2038, 0.5594, 1.362, 2.701", \
            "0.06798, 0.1019, 0.2198, 0.5636, 1.364, 2.702", \
            "0.1065, 0.1474, 0.2639, 0.5832, 1.368, 2.704" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06372, 0.06372, 0.06372, 0.06372, 0.06372, 0.06372", \
            "0.09701, 0.09701, 0.09701, 0.09701, 0.09701, 0.09701", \
            "0.1458, 0.1458, 0.1458, 0.1458, 0.1458, 0.1458", \
            "0.276, 0.276, 0.276, 0.276, 0.276, 0.276", \
            "0.389, 0.389, 0.389, 0.389, 0.389, 0.389" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03534, 0.03534, 0.03534, 0.03534, 0.03534, 0.03534", \
            "0.05557, 0.05557, 0.05557, 0.05557, 0.05557, 0.05557", \
            "0.09717, 0.09717, 0.09717, 0.09717, 0.09717, 0.09717", \
            "0.2686, 0.2686, 0.2686, 0.2686, 0.2686, 0.2686", \
            "0.4855, 0.4855, 0.4855, 0.4855, 0.4855, 0.4855" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03495, 0.03495, 0.03495, 0.03495, 0.03495, 0.03495", \
            "0.03747, 0.03747, 0.03747, 0.03747, 0.03747, 0.03747", \
            "0.03636, 0.03636, 0.03636, 0.03636, 0.03636, 0.03636", \
            "0.04976, 0.04976, 0.04976, 0.04976, 0.04976, 0.04976", \
            "0.085, 0.085, 0.085, 0.085, 0.085, 0.085" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03256, 0.03256, 0.03256, 0.03256, 0.03256, 0.03256", \
            "0.07896, 0.07896, 0.07896, 0.07896, 0.07896, 0.07896", \
            "0.2227, 0.2227, 0.2227, 0.2227, 0.2227, 0.2227", \
            "0.8457, 0.8457, 0.8457, 0.8457, 0.8457, 0.8457", \
            "1.73, 1.73, 1.73, 1.73, 1.73, 1.73" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.003568, 0.003869, 0.004101, 0.004237, 0.003861, 0.00386", \
            "0.003136, 0.003374, 0.003693, 0.003883, 0.003913, 0.003924", \
            "0.003119, 0.003246, 0.003512, 0.003717, 0.003792, 0.003819", \
            "0.005524, 0.005469, 0.005583, 0.005814, 0.005977, 0.006053", \
            "0.009948, 0.009713, 0.009661, 0.009835, 0.01003, 0.01014" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.00805, 0.008345, 0.008492, 0.008526, 0.008283, 0.008344", \
            "0.007673, 0.007935, 0.008167, 0.008299, 0.008284, 0.008255", \
            "0.007606, 0.007785, 0.008076, 0.008239, 0.008277, 0.008249", \
            "0.009484, 0.009624, 0.009978, 0.01026, 0.0104, 0.01043", \
            "0.014, 0.0139, 0.01402, 0.01435, 0.01457, 0.01465" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01098, 0.01096, 0.01106, 0.0109, 0.0109, 0.01089", \
            "0.01071, 0.01071, 0.0107, 0.0107, 0.0107, 0.0107", \
            "0.0108, 0.01087, 0.01087, 0.01087, 0.01087, 0.01087", \
            "0.0128, 0.01308, 0.01329, 0.01331, 0.01331, 0.01331", \
            "0.0174, 0.01783, 0.01736, 0.01734, 0.01732, 0.01732" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.011, 0.011, 0.01099, 0.01101, 0.01088, 0.01088", \
            "0.01073, 0.01073, 0.01082, 0.01059, 0.01058, 0.01058", \
            "0.01076, 0.01084, 0.01087, 0.01086, 0.01086, 0.01086", \
            "0.0119, 0.01232, 0.01292, 0.01304, 0.01304, 0.01304", \
            "0.01548, 0.01579, 0.01641, 0.01685, 0.0169, 0.0169" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003849;
      rise_capacitance : 0.003851;
      rise_capacitance_range (0.003847, 0.003854);
      fall_capacitance : 0.003848;
      fall_capacitance_range (0.003847, 0.003849);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0001067");
        }
        fall_power (scalar) {
          values ("0.005197");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006037;
      rise_capacitance : 0.006037;
      rise_capacitance_range (0.006011, 0.006064);
      fall_capacitance : 0.006036;
      fall_capacitance_range (0.00601, 0.006063);
    }
  }
}
