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
    area : 152.4096;
    cell_footprint : "sermux";
    cell_leakage_power : 10550;
    leakage_power () {
      value : 10630;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 9548;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 11290;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 10200;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 11280;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 10210;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 11180;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 10090;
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
            "0.3432, 0.3702, 0.4411, 0.6053, 0.9671, 1.567", \
            "0.3921, 0.4176, 0.4887, 0.6537, 1.015, 1.615", \
            "0.5047, 0.5303, 0.6015, 0.7662, 1.127, 1.727", \
            "0.8128, 0.8385, 0.9097, 1.075, 1.436, 2.035", \
            "1.109, 1.134, 1.206, 1.37, 1.732, 2.331" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05708, 0.07765, 0.1555, 0.3772, 0.8899, 1.747", \
            "0.05725, 0.07783, 0.1557, 0.3775, 0.8902, 1.747", \
            "0.05743, 0.07801, 0.1559, 0.3777, 0.89, 1.747", \
            "0.05825, 0.07872, 0.1562, 0.3778, 0.8903, 1.747", \
            "0.05902, 0.0793, 0.1565, 0.3778, 0.8903, 1.747" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.3423, 0.3656, 0.4238, 0.5369, 0.7634, 1.132", \
            "0.3899, 0.4133, 0.4716, 0.5857, 0.8119, 1.18", \
            "0.5029, 0.5264, 0.5847, 0.6983, 0.9241, 1.292", \
            "0.808, 0.8315, 0.8898, 1.003, 1.229, 1.597", \
            "1.097, 1.12, 1.179, 1.292, 1.518, 1.886" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05853, 0.07347, 0.1215, 0.2444, 0.5313, 1.02", \
            "0.05865, 0.0736, 0.1216, 0.245, 0.5314, 1.02", \
            "0.05862, 0.07358, 0.1216, 0.245, 0.5314, 1.021", \
            "0.0588, 0.07362, 0.1219, 0.2451, 0.5313, 1.02", \
            "0.05875, 0.07384, 0.1221, 0.2453, 0.5314, 1.021" \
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
            "0.3412, 0.3658, 0.4358, 0.6002, 0.9633, 1.564", \
            "0.3834, 0.4083, 0.4784, 0.6436, 1.006, 1.606", \
            "0.4935, 0.5183, 0.5885, 0.7531, 1.115, 1.715", \
            "0.7889, 0.8138, 0.8839, 1.049, 1.41, 2.011", \
            "1.058, 1.083, 1.153, 1.318, 1.679, 2.28" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05452, 0.07522, 0.154, 0.377, 0.89, 1.747", \
            "0.05454, 0.0754, 0.154, 0.3773, 0.8903, 1.747", \
            "0.0546, 0.07531, 0.1542, 0.3773, 0.8903, 1.747", \
            "0.05463, 0.07538, 0.1541, 0.3774, 0.8905, 1.747", \
            "0.05471, 0.07543, 0.1542, 0.3774, 0.8906, 1.747" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.3537, 0.3775, 0.4358, 0.5485, 0.7748, 1.143", \
            "0.3961, 0.4198, 0.4783, 0.5918, 0.8176, 1.185", \
            "0.5057, 0.5295, 0.588, 0.7012, 0.9265, 1.294", \
            "0.8023, 0.8261, 0.8847, 0.9979, 1.223, 1.591", \
            "1.075, 1.099, 1.157, 1.271, 1.496, 1.863" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.06091, 0.07572, 0.1234, 0.2459, 0.5325, 1.022", \
            "0.06104, 0.07579, 0.1235, 0.2461, 0.5325, 1.022", \
            "0.06117, 0.07596, 0.1238, 0.2462, 0.5326, 1.022", \
            "0.06163, 0.07642, 0.1241, 0.2464, 0.5327, 1.022", \
            "0.06214, 0.07691, 0.1246, 0.2465, 0.5328, 1.022" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1196, 0.1199, 0.1204, 0.1209, 0.1211, 0.1215", \
            "0.1166, 0.1168, 0.1174, 0.1182, 0.1185, 0.1187", \
            "0.1151, 0.1153, 0.1158, 0.1164, 0.1173, 0.1178", \
            "0.1264, 0.1267, 0.1271, 0.1277, 0.1279, 0.128", \
            "0.1545, 0.1547, 0.1552, 0.1557, 0.156, 0.1561" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1223, 0.1227, 0.1233, 0.1236, 0.1237, 0.1239", \
            "0.1193, 0.1196, 0.1202, 0.121, 0.1211, 0.1213", \
            "0.1179, 0.1181, 0.1187, 0.1192, 0.1199, 0.1203", \
            "0.1292, 0.1294, 0.1299, 0.1304, 0.1306, 0.1307", \
            "0.1572, 0.1574, 0.158, 0.1584, 0.1586, 0.1587" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00569;
      rise_capacitance : 0.005689;
      rise_capacitance_range (0.005688, 0.00569);
      fall_capacitance : 0.00569;
      fall_capacitance_range (0.00569, 0.005691);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.2035, 0.05374, -0.1978", \
            "0.3682, 0.2175, -0.03239", \
            "0.7106, 0.5585, 0.3018" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1329, -0.03521, -0.3427", \
            "0.2909, 0.1215, -0.1862", \
            "0.6255, 0.4516, 0.1408" \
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
            "-0.08817, 0.03722, 0.267", \
            "-0.2525, -0.1253, 0.1039", \
            "-0.5736, -0.4485, -0.2175" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.009038, 0.14, 0.4335", \
            "-0.1629, -0.01486, 0.2735", \
            "-0.4672, -0.3213, -0.0383" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005689;
      rise_capacitance : 0.005688;
      rise_capacitance_range (0.005686, 0.00569);
      fall_capacitance : 0.00569;
      fall_capacitance_range (0.005689, 0.00569);
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1436, -0.01363, -0.3078", \
            "0.3083, 0.1484, -0.1459", \
            "0.6454, 0.4848, 0.1875" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.156, 0.0191, -0.215", \
            "0.3151, 0.1757, -0.06141", \
            "0.6485, 0.5067, 0.2623" \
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
            "-0.01237, 0.1263, 0.4047", \
            "-0.1708, -0.03316, 0.2405", \
            "-0.4886, -0.352, -0.0839" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.07484, 0.04784, 0.2733", \
            "-0.2301, -0.1066, 0.1192", \
            "-0.5402, -0.4165, -0.1908" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.02488;
      rise_capacitance : 0.02488;
      rise_capacitance_range (0.02488, 0.02488);
      fall_capacitance : 0.02489;
      fall_capacitance_range (0.02489, 0.02489);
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
