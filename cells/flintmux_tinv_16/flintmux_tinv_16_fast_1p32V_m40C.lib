/* flintmux_tinv_16_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_16_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_tinv_16_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_tinv_16_fast_1p32V_m40C;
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
  cell (flintmux_tinv_16) {
    area : 56.2464;
    cell_footprint : "tinv";
    cell_leakage_power : 1214;
    leakage_power () {
      value : 1890;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 1096;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 1763;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 108;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.016;
      three_state : "TE_B";
      max_capacitance : 4.8;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03106, 0.05283, 0.1288, 0.3279, 0.7761, 1.522", \
            "0.04514, 0.07066, 0.1478, 0.3477, 0.7957, 1.542", \
            "0.06413, 0.1007, 0.1973, 0.4018, 0.8497, 1.596", \
            "0.1011, 0.1626, 0.3133, 0.5878, 1.071, 1.815", \
            "0.1261, 0.208, 0.407, 0.7528, 1.323, 2.112" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02242, 0.05059, 0.157, 0.4418, 1.083, 2.151", \
            "0.03119, 0.05649, 0.1574, 0.4422, 1.083, 2.151", \
            "0.05613, 0.08564, 0.1819, 0.4463, 1.083, 2.151", \
            "0.122, 0.17, 0.2946, 0.5598, 1.13, 2.156", \
            "0.1887, 0.2544, 0.4138, 0.7136, 1.29, 2.244" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03346, 0.05001, 0.1051, 0.2481, 0.5699, 1.106", \
            "0.04483, 0.06501, 0.1227, 0.2663, 0.5881, 1.124", \
            "0.0635, 0.09611, 0.1752, 0.329, 0.6513, 1.187", \
            "0.1013, 0.1592, 0.2965, 0.5274, 0.9034, 1.444", \
            "0.1292, 0.207, 0.3928, 0.7006, 1.169, 1.779" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01911, 0.03899, 0.1125, 0.3089, 0.7508, 1.487", \
            "0.02415, 0.044, 0.1137, 0.3096, 0.7508, 1.487", \
            "0.04785, 0.07136, 0.1398, 0.3169, 0.7508, 1.487", \
            "0.1199, 0.1621, 0.2567, 0.4391, 0.8166, 1.502", \
            "0.193, 0.2535, 0.3848, 0.6004, 0.9917, 1.618" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01842, 0.03786, 0.1127, 0.3113, 0.7578, 1.501", \
            "0.03069, 0.06395, 0.1407, 0.3389, 0.7852, 1.529", \
            "0.02139, 0.09032, 0.2187, 0.4235, 0.8697, 1.613", \
            "-0.137, 0.02931, 0.3206, 0.7037, 1.207, 1.95", \
            "-0.4359, -0.1644, 0.289, 0.8712, 1.598, 2.399" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01386, 0.04509, 0.1559, 0.4419, 1.083, 2.151", \
            "0.03057, 0.05827, 0.1563, 0.4423, 1.083, 2.151", \
            "0.0669, 0.1135, 0.2022, 0.4464, 1.083, 2.151", \
            "0.184, 0.2632, 0.4226, 0.6613, 1.149, 2.151", \
            "0.3126, 0.4294, 0.6529, 0.9759, 1.44, 2.279" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04189, 0.05941, 0.1145, 0.2574, 0.5785, 1.114", \
            "0.069, 0.08742, 0.1425, 0.2857, 0.6067, 1.142", \
            "0.1067, 0.1301, 0.187, 0.3301, 0.6509, 1.186", \
            "0.1638, 0.2016, 0.27, 0.4144, 0.735, 1.269", \
            "0.1956, 0.2472, 0.3322, 0.4835, 0.808, 1.343" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04255, 0.04156, 0.1126, 0.3089, 0.7509, 1.487", \
            "0.02966, 0.0426, 0.1131, 0.3091, 0.7509, 1.487", \
            "0.03789, 0.04932, 0.1144, 0.3088, 0.7508, 1.487", \
            "0.06718, 0.07721, 0.1294, 0.313, 0.7512, 1.486", \
            "0.09657, 0.1069, 0.1548, 0.3279, 0.7584, 1.488" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02737, 0.02737, 0.02737, 0.02737, 0.02737, 0.02737", \
            "0.0499, 0.0499, 0.0499, 0.0499, 0.0499, 0.0499", \
            "0.08303, 0.08303, 0.08303, 0.08303, 0.08303, 0.08303", \
            "0.14, 0.14, 0.14, 0.14, 0.14, 0.14", \
            "0.1789, 0.1789, 0.1789, 0.1789, 0.1789, 0.1789" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01591, 0.01591, 0.01591, 0.01591, 0.01591, 0.01591", \
            "0.03666, 0.03666, 0.03666, 0.03666, 0.03666, 0.03666", \
            "0.08672, 0.08672, 0.08672, 0.08672, 0.08672, 0.08672", \
            "0.2346, 0.2346, 0.2346, 0.2346, 0.2346, 0.2346", \
            "0.4008, 0.4008, 0.4008, 0.4008, 0.4008, 0.4008" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.005767, 0.005767, 0.005767, 0.005767, 0.005767, 0.005767", \
            "0.006955, 0.006955, 0.006955, 0.006955, 0.006955, 0.006955", \
            "0.01496, 0.01496, 0.01496, 0.01496, 0.01496, 0.01496", \
            "0.05863, 0.05863, 0.05863, 0.05863, 0.05863, 0.05863", \
            "0.1198, 0.1198, 0.1198, 0.1198, 0.1198, 0.1198" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01617, 0.01617, 0.01617, 0.01617, 0.01617, 0.01617", \
            "0.07482, 0.07482, 0.07482, 0.07482, 0.07482, 0.07482", \
            "0.2547, 0.2547, 0.2547, 0.2547, 0.2547, 0.2547", \
            "0.9876, 0.9876, 0.9876, 0.9876, 0.9876, 0.9876", \
            "1.967, 1.967, 1.967, 1.967, 1.967, 1.967" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1059, 0.1088, 0.1104, 0.1114, 0.1106, 0.1099", \
            "0.1046, 0.1056, 0.1076, 0.1112, 0.1126, 0.1121", \
            "0.1272, 0.1219, 0.1159, 0.1128, 0.1122, 0.1126", \
            "0.2609, 0.2464, 0.2135, 0.1763, 0.1493, 0.1349", \
            "0.4479, 0.429, 0.3806, 0.3095, 0.2413, 0.1973" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "-0.001475, 0.0003815, 0.00144, 0.00183, 0.002715, 0.00287", \
            "-0.003955, -0.002929, -0.0006493, 0.0003374, 0.0009781, 0.001277", \
            "0.014, 0.009631, 0.004969, 0.003437, 0.002713, 0.002452", \
            "0.1453, 0.1289, 0.09373, 0.05776, 0.0338, 0.0213", \
            "0.3318, 0.31, 0.2556, 0.1808, 0.115, 0.07541" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.07004, 0.07067, 0.07094, 0.07119, 0.07148, 0.07157", \
            "0.07027, 0.07078, 0.071, 0.07179, 0.07213, 0.07315", \
            "0.07714, 0.0763, 0.07616, 0.07571, 0.07588, 0.07609", \
            "0.1065, 0.1032, 0.101, 0.1006, 0.1006, 0.1008", \
            "0.1426, 0.1402, 0.1367, 0.1351, 0.1344, 0.1343" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05875, 0.05937, 0.05899, 0.05915, 0.05955, 0.05967", \
            "0.05883, 0.05924, 0.05983, 0.05914, 0.05941, 0.05954", \
            "0.06327, 0.06376, 0.06418, 0.0645, 0.06475, 0.06488", \
            "0.08632, 0.08697, 0.08763, 0.08804, 0.08829, 0.08841", \
            "0.1197, 0.1204, 0.1212, 0.1218, 0.1221, 0.1223" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.05409;
      rise_capacitance : 0.05474;
      rise_capacitance_range (0.048, 0.06149);
      fall_capacitance : 0.05343;
      fall_capacitance_range (0.04658, 0.06028);
      internal_power () {
        rise_power (scalar) {
          values ("-0.04159");
        }
        fall_power (scalar) {
          values ("0.04222");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.02405;
      rise_capacitance : 0.02405;
      rise_capacitance_range (0.02072, 0.02737);
      fall_capacitance : 0.02405;
      fall_capacitance_range (0.02073, 0.02737);
    }
  }
}
