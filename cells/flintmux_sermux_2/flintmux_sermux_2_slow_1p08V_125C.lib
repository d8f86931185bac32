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
            "0.4872, 0.5127, 0.5839, 0.749, 1.11, 1.71", \
            "0.6824, 0.708, 0.7792, 0.9443, 1.305, 1.905", \
            "0.8347, 0.8604, 0.9316, 1.097, 1.458, 2.058" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05708, 0.07765, 0.1555, 0.3772, 0.8899, 1.747", \
            "0.05725, 0.07783, 0.1557, 0.3775, 0.8902, 1.747", \
            "0.05739, 0.07791, 0.1558, 0.3775, 0.8898, 1.747", \
            "0.05777, 0.07827, 0.156, 0.3778, 0.8902, 1.747", \
            "0.05823, 0.07865, 0.1564, 0.3779, 0.8903, 1.747" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.3423, 0.3656, 0.4238, 0.5369, 0.7634, 1.132", \
            "0.3899, 0.4133, 0.4716, 0.5857, 0.8119, 1.18", \
            "0.4853, 0.5088, 0.5671, 0.681, 0.9066, 1.275", \
            "0.6799, 0.7033, 0.7616, 0.8753, 1.101, 1.469", \
            "0.8297, 0.8532, 0.9115, 1.025, 1.251, 1.619" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05853, 0.07347, 0.1215, 0.2444, 0.5313, 1.02", \
            "0.05865, 0.0736, 0.1216, 0.245, 0.5314, 1.02", \
            "0.05862, 0.07359, 0.1216, 0.2447, 0.5312, 1.021", \
            "0.05865, 0.07366, 0.1219, 0.2446, 0.5313, 1.021", \
            "0.05876, 0.07375, 0.1218, 0.2446, 0.5313, 1.021" \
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
            "0.4797, 0.5046, 0.5747, 0.7396, 1.102, 1.701", \
            "0.6694, 0.6943, 0.7644, 0.9291, 1.291, 1.892", \
            "0.8063, 0.8312, 0.9013, 1.066, 1.428, 2.028" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05452, 0.07522, 0.154, 0.377, 0.89, 1.747", \
            "0.05454, 0.0754, 0.154, 0.3773, 0.8903, 1.747", \
            "0.05461, 0.07531, 0.1541, 0.3773, 0.8902, 1.747", \
            "0.0546, 0.07533, 0.1542, 0.3773, 0.8904, 1.747", \
            "0.05465, 0.07547, 0.1542, 0.3774, 0.8906, 1.747" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.3537, 0.3775, 0.4358, 0.5485, 0.7748, 1.143", \
            "0.3961, 0.4198, 0.4783, 0.5918, 0.8176, 1.185", \
            "0.492, 0.5158, 0.5743, 0.6877, 0.9131, 1.28", \
            "0.6817, 0.7055, 0.7641, 0.8774, 1.103, 1.47", \
            "0.8198, 0.8436, 0.9022, 1.016, 1.241, 1.608" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.06091, 0.07572, 0.1234, 0.2459, 0.5325, 1.022", \
            "0.06104, 0.07579, 0.1235, 0.2461, 0.5325, 1.022", \
            "0.06114, 0.0759, 0.1236, 0.2462, 0.5325, 1.022", \
            "0.0614, 0.07617, 0.124, 0.2464, 0.5327, 1.022", \
            "0.06167, 0.07648, 0.1241, 0.2466, 0.5327, 1.022" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1196, 0.1199, 0.1204, 0.1208, 0.1211, 0.1215", \
            "0.1166, 0.1168, 0.1174, 0.1182, 0.1185, 0.1187", \
            "0.1152, 0.1154, 0.1159, 0.1169, 0.1175, 0.118", \
            "0.1212, 0.1215, 0.122, 0.1225, 0.123, 0.123", \
            "0.1335, 0.1337, 0.1342, 0.1347, 0.135, 0.1352" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1223, 0.1227, 0.1233, 0.1235, 0.1237, 0.1239", \
            "0.1193, 0.1196, 0.1202, 0.121, 0.1211, 0.1213", \
            "0.1179, 0.1182, 0.1188, 0.1196, 0.12, 0.1204", \
            "0.1241, 0.1243, 0.1248, 0.1252, 0.1255, 0.1255", \
            "0.1362, 0.1364, 0.137, 0.1374, 0.1376, 0.1376" \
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
            "0.2035, 0.06637, -0.1009", \
            "0.3428, 0.2063, 0.03866", \
            "0.5557, 0.4177, 0.2502" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1329, -0.01794, -0.2145", \
            "0.2733, 0.12, -0.07663", \
            "0.4834, 0.3284, 0.1292" \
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
            "-0.08818, 0.02806, 0.1768", \
            "-0.2284, -0.1129, 0.03619", \
            "-0.4368, -0.3209, -0.1698" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.009043, 0.1236, 0.3092", \
            "-0.1471, -0.01205, 0.1704", \
            "-0.3414, -0.2102, -0.02778" \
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
            "0.1436, -0.000917, -0.1913", \
            "0.2831, 0.1375, -0.05301", \
            "0.4908, 0.3452, 0.1535" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.156, 0.02735, -0.1285", \
            "0.2962, 0.1656, 0.00887", \
            "0.5041, 0.3735, 0.215" \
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
            "-0.01237, 0.1141, 0.2898", \
            "-0.1482, -0.02191, 0.1525", \
            "-0.3503, -0.2251, -0.05076" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.07485, 0.03968, 0.187", \
            "-0.2142, -0.09633, 0.05115", \
            "-0.4133, -0.2968, -0.1474" \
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
