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
            "0.3373, 0.3652, 0.436, 0.5997, 0.961, 1.561", \
            "0.3748, 0.4003, 0.4714, 0.6363, 0.9966, 1.596", \
            "0.4674, 0.493, 0.5641, 0.7292, 1.09, 1.69", \
            "0.6722, 0.6978, 0.769, 0.9338, 1.295, 1.895", \
            "0.8321, 0.8578, 0.9291, 1.094, 1.455, 2.055" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0571, 0.07765, 0.1554, 0.3772, 0.8897, 1.747", \
            "0.05722, 0.07778, 0.1557, 0.3774, 0.89, 1.747", \
            "0.05727, 0.07784, 0.1557, 0.3776, 0.8901, 1.747", \
            "0.05767, 0.0782, 0.1559, 0.3778, 0.8901, 1.747", \
            "0.0582, 0.0787, 0.1563, 0.3778, 0.8902, 1.747" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.3373, 0.3606, 0.4187, 0.5312, 0.7572, 1.126", \
            "0.3723, 0.3958, 0.4542, 0.568, 0.793, 1.161", \
            "0.4655, 0.4889, 0.5473, 0.6611, 0.8867, 1.254", \
            "0.67, 0.6934, 0.7518, 0.8654, 1.091, 1.459", \
            "0.8275, 0.851, 0.9093, 1.023, 1.249, 1.616" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05852, 0.07348, 0.1215, 0.2444, 0.5312, 1.02", \
            "0.05866, 0.07356, 0.1217, 0.2449, 0.5312, 1.02", \
            "0.05863, 0.07362, 0.1217, 0.245, 0.5313, 1.02", \
            "0.05869, 0.07366, 0.1218, 0.2449, 0.5314, 1.02", \
            "0.05871, 0.07357, 0.1218, 0.2449, 0.5312, 1.021" \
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
            "0.338, 0.3625, 0.4323, 0.596, 0.9577, 1.56", \
            "0.3719, 0.3967, 0.4668, 0.6314, 0.9937, 1.594", \
            "0.4642, 0.4891, 0.5592, 0.724, 1.086, 1.686", \
            "0.6587, 0.6836, 0.7537, 0.9184, 1.28, 1.881", \
            "0.7993, 0.8242, 0.8944, 1.059, 1.42, 2.021" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.05454, 0.07526, 0.154, 0.377, 0.89, 1.747", \
            "0.0546, 0.07538, 0.1541, 0.3773, 0.8902, 1.747", \
            "0.05459, 0.07532, 0.1541, 0.3773, 0.8902, 1.748", \
            "0.05459, 0.07543, 0.1541, 0.3773, 0.8902, 1.747", \
            "0.05473, 0.0754, 0.1543, 0.3774, 0.8902, 1.747" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.3503, 0.3741, 0.4323, 0.5443, 0.7693, 1.138", \
            "0.3846, 0.4083, 0.4667, 0.5799, 0.8053, 1.173", \
            "0.4766, 0.5004, 0.5589, 0.6723, 0.8973, 1.265", \
            "0.671, 0.6947, 0.7533, 0.8666, 1.092, 1.459", \
            "0.8127, 0.8365, 0.8951, 1.008, 1.233, 1.601" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.06091, 0.07565, 0.1234, 0.2459, 0.5324, 1.022", \
            "0.06101, 0.07576, 0.1236, 0.2462, 0.5326, 1.022", \
            "0.06105, 0.07585, 0.1236, 0.2461, 0.5325, 1.022", \
            "0.06137, 0.07617, 0.1239, 0.2462, 0.5327, 1.022", \
            "0.06168, 0.07648, 0.1242, 0.2466, 0.5327, 1.022" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.09936, 0.1193, 0.1198, 0.1203, 0.1198, 0.1213", \
            "0.1169, 0.1171, 0.1177, 0.1186, 0.119, 0.1191", \
            "0.1154, 0.1157, 0.1162, 0.1163, 0.1167, 0.1165", \
            "0.1215, 0.1217, 0.1222, 0.1226, 0.1231, 0.1231", \
            "0.134, 0.1342, 0.1347, 0.1353, 0.1354, 0.1358" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1043, 0.122, 0.1226, 0.123, 0.1224, 0.1237", \
            "0.1195, 0.1199, 0.1205, 0.1212, 0.1214, 0.1213", \
            "0.1181, 0.1184, 0.119, 0.119, 0.1193, 0.119", \
            "0.1242, 0.1244, 0.125, 0.1253, 0.1258, 0.1256", \
            "0.1368, 0.137, 0.1375, 0.1379, 0.1379, 0.1382" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005695;
      rise_capacitance : 0.005695;
      rise_capacitance_range (0.005695, 0.005695);
      fall_capacitance : 0.005695;
      fall_capacitance_range (0.005695, 0.005695);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.2023, 0.07321, -0.1026", \
            "0.3375, 0.2069, 0.03105", \
            "0.5605, 0.4318, 0.2542" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1346, -0.002414, -0.2113", \
            "0.2683, 0.1298, -0.07806", \
            "0.4859, 0.3462, 0.1364" \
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
            "-0.08714, 0.02275, 0.1787", \
            "-0.2203, -0.1117, 0.04419", \
            "-0.4411, -0.3305, -0.1746" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.00856, 0.11, 0.3062", \
            "-0.1421, -0.02155, 0.1721", \
            "-0.3447, -0.226, -0.03425" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005694;
      rise_capacitance : 0.005694;
      rise_capacitance_range (0.005694, 0.005694);
      fall_capacitance : 0.005694;
      fall_capacitance_range (0.005694, 0.005695);
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1414, 0.008437, -0.1873", \
            "0.2755, 0.1412, -0.05454", \
            "0.4951, 0.3598, 0.1629" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1538, 0.03216, -0.1287", \
            "0.2895, 0.1648, 0.003964", \
            "0.5069, 0.3809, 0.2187" \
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
            "-0.009079, 0.1075, 0.2874", \
            "-0.1437, -0.02407, 0.1559", \
            "-0.3558, -0.2375, -0.05904" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.07317, 0.03625, 0.187", \
            "-0.2079, -0.09473, 0.05465", \
            "-0.4173, -0.3042, -0.1525" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.02492;
      rise_capacitance : 0.02492;
      rise_capacitance_range (0.02492, 0.02492);
      fall_capacitance : 0.02492;
      fall_capacitance_range (0.02492, 0.02492);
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
