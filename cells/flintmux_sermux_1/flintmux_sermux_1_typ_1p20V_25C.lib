/* flintmux_sermux_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_sermux_1_typ_1p20V_25C) {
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
  operating_conditions (flintmux_sermux_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_sermux_1_typ_1p20V_25C;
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
    area : 88.9056;
    cell_footprint : "sermux";
    cell_leakage_power : 734;
    leakage_power () {
      value : 790.6;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 778.7;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 734.9;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 758.1;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 809.3;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 754.8;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 632.6;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 613.1;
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
            "0.153, 0.1612, 0.1847, 0.2409, 0.3654, 0.5728", \
            "0.1862, 0.1945, 0.2179, 0.2745, 0.4004, 0.6077", \
            "0.2456, 0.2538, 0.2773, 0.3338, 0.4587, 0.6663", \
            "0.3662, 0.3746, 0.3982, 0.4546, 0.5792, 0.7863", \
            "0.4302, 0.4388, 0.4626, 0.5189, 0.6436, 0.8507" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01906, 0.0257, 0.05274, 0.131, 0.3104, 0.6102", \
            "0.01889, 0.02562, 0.05277, 0.131, 0.3106, 0.6102", \
            "0.01898, 0.02568, 0.05272, 0.131, 0.3107, 0.6101", \
            "0.0198, 0.0264, 0.05314, 0.1311, 0.3106, 0.6103", \
            "0.021, 0.02743, 0.05369, 0.1313, 0.3108, 0.6103" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1499, 0.158, 0.1797, 0.2262, 0.3256, 0.4908", \
            "0.2018, 0.2099, 0.2316, 0.2784, 0.3789, 0.5443", \
            "0.3135, 0.322, 0.3441, 0.391, 0.4907, 0.655", \
            "0.5811, 0.5923, 0.6188, 0.668, 0.7677, 0.9319", \
            "0.7941, 0.8079, 0.8402, 0.8936, 0.9942, 1.159" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0186, 0.02445, 0.04511, 0.1019, 0.2343, 0.4567", \
            "0.01899, 0.02483, 0.04537, 0.1021, 0.2345, 0.457", \
            "0.02096, 0.02657, 0.04661, 0.1026, 0.2348, 0.457", \
            "0.0342, 0.03961, 0.05685, 0.108, 0.2365, 0.4571", \
            "0.04733, 0.05367, 0.07075, 0.1168, 0.2405, 0.4589" \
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
            "0.1563, 0.1645, 0.1881, 0.2443, 0.3687, 0.5758", \
            "0.2052, 0.2136, 0.2372, 0.2936, 0.4187, 0.6258", \
            "0.3207, 0.3296, 0.3535, 0.4098, 0.5345, 0.7409", \
            "0.6149, 0.6269, 0.6553, 0.7121, 0.8361, 1.042", \
            "0.8505, 0.8661, 0.9024, 0.9632, 1.087, 1.292" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01916, 0.02582, 0.0528, 0.131, 0.3104, 0.6101", \
            "0.01959, 0.0262, 0.05305, 0.1311, 0.3107, 0.6102", \
            "0.02191, 0.02825, 0.0541, 0.1314, 0.3108, 0.6103", \
            "0.03494, 0.04133, 0.06286, 0.1342, 0.3112, 0.6103", \
            "0.0499, 0.05798, 0.0795, 0.1419, 0.3135, 0.6113" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1551, 0.1631, 0.1848, 0.2312, 0.3308, 0.4966", \
            "0.1932, 0.2012, 0.2229, 0.2696, 0.3706, 0.5367", \
            "0.2686, 0.2767, 0.2983, 0.3449, 0.4451, 0.6107", \
            "0.4563, 0.4644, 0.4862, 0.5329, 0.6328, 0.7974", \
            "0.6488, 0.6571, 0.6791, 0.7259, 0.8256, 0.9906" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01849, 0.02433, 0.04502, 0.1018, 0.2343, 0.4569", \
            "0.01848, 0.02435, 0.04511, 0.102, 0.2345, 0.457", \
            "0.01852, 0.02437, 0.04513, 0.102, 0.2343, 0.457", \
            "0.01919, 0.02501, 0.04551, 0.102, 0.2347, 0.457", \
            "0.02026, 0.02596, 0.04617, 0.1024, 0.2347, 0.4571" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03922, 0.03941, 0.03984, 0.04039, 0.04057, 0.04041", \
            "0.03738, 0.03758, 0.03804, 0.0385, 0.03893, 0.03879", \
            "0.03863, 0.03883, 0.03929, 0.03971, 0.04008, 0.04028", \
            "0.05415, 0.05446, 0.05549, 0.05703, 0.05794, 0.05803", \
            "0.08397, 0.08409, 0.0847, 0.08607, 0.08756, 0.08827" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03482, 0.03506, 0.03559, 0.0361, 0.03618, 0.03604", \
            "0.03294, 0.03321, 0.03378, 0.03426, 0.03469, 0.03481", \
            "0.03464, 0.03486, 0.03534, 0.03574, 0.03605, 0.03625", \
            "0.05127, 0.05154, 0.05243, 0.05367, 0.05416, 0.05436", \
            "0.08139, 0.08146, 0.08199, 0.0831, 0.08422, 0.08467" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006115;
      rise_capacitance : 0.006184;
      rise_capacitance_range (0.005509, 0.006848);
      fall_capacitance : 0.006046;
      fall_capacitance_range (0.005368, 0.006722);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.07791, 0.04628, 0.1089", \
            "0.1967, 0.1322, 0.09137", \
            "0.4034, 0.2758, 0.1996" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1352, 0.2213, 0.3571", \
            "0.2512, 0.3185, 0.4319", \
            "0.4634, 0.5097, 0.5988" \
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
            "-0.01764, 0.02236, 0.1059", \
            "-0.08501, -0.04776, 0.04532", \
            "-0.1587, -0.1263, -0.03801" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.06909, -0.1529, -0.2274", \
            "-0.1527, -0.2311, -0.2926", \
            "-0.2679, -0.3867, -0.4249" \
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
            "0.101, 0.191, 0.3285", \
            "0.2267, 0.2947, 0.4128", \
            "0.4454, 0.502, 0.5886" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1021, 0.06505, 0.108", \
            "0.2116, 0.1419, 0.1028", \
            "0.4133, 0.2731, 0.188" \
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
            "-0.05344, -0.1371, -0.211", \
            "-0.1439, -0.2213, -0.2798", \
            "-0.2688, -0.3936, -0.4221" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.03195, 0.001112, 0.0453", \
            "-0.1021, -0.06838, -0.02374", \
            "-0.1869, -0.1479, -0.09799" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.03871;
      rise_capacitance : 0.0387;
      rise_capacitance_range (0.03608, 0.04132);
      fall_capacitance : 0.03872;
      fall_capacitance_range (0.03621, 0.04123);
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
