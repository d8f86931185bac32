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
    area : 146.9664;
    cell_footprint : "sermux";
    cell_leakage_power : 1945;
    leakage_power () {
      value : 2020;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 1777;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 2088;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 1862;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 2105;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 1846;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 2052;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 1809;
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
            "0.2008, 0.2126, 0.2448, 0.3165, 0.4715, 0.7289", \
            "0.2429, 0.2547, 0.2871, 0.3591, 0.516, 0.7728", \
            "0.3354, 0.3473, 0.3796, 0.4516, 0.6072, 0.8642", \
            "0.5761, 0.5881, 0.6206, 0.6925, 0.8478, 1.105", \
            "0.803, 0.8152, 0.8478, 0.9196, 1.075, 1.331" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0287, 0.03771, 0.07101, 0.1656, 0.3864, 0.7573", \
            "0.02881, 0.03779, 0.07117, 0.1658, 0.3869, 0.7575", \
            "0.02894, 0.03796, 0.07131, 0.1659, 0.387, 0.7575", \
            "0.02981, 0.03867, 0.07171, 0.1661, 0.3868, 0.7575", \
            "0.03083, 0.03955, 0.07215, 0.1661, 0.3868, 0.7576" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2011, 0.2124, 0.2407, 0.2941, 0.3972, 0.5639", \
            "0.2436, 0.2549, 0.2833, 0.337, 0.4421, 0.6081", \
            "0.3361, 0.3474, 0.3758, 0.4293, 0.5331, 0.6995", \
            "0.573, 0.5843, 0.6127, 0.6663, 0.7696, 0.9351", \
            "0.7935, 0.8047, 0.833, 0.8866, 0.9902, 1.156" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02926, 0.03644, 0.05901, 0.115, 0.2433, 0.4635", \
            "0.02929, 0.03649, 0.05915, 0.1152, 0.2438, 0.4637", \
            "0.0293, 0.03651, 0.05918, 0.1152, 0.2438, 0.4639", \
            "0.02935, 0.03659, 0.05924, 0.1155, 0.2438, 0.4639", \
            "0.02904, 0.03632, 0.05904, 0.1154, 0.2442, 0.4642" \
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
            "0.1997, 0.2111, 0.2427, 0.3138, 0.4689, 0.7261", \
            "0.2389, 0.2503, 0.282, 0.3533, 0.5099, 0.7686", \
            "0.3283, 0.3397, 0.3713, 0.4426, 0.5985, 0.8547", \
            "0.5532, 0.5646, 0.5963, 0.6675, 0.8233, 1.08", \
            "0.7207, 0.7321, 0.7637, 0.835, 0.9904, 1.247" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02663, 0.03575, 0.06953, 0.1649, 0.3862, 0.7573", \
            "0.02668, 0.03583, 0.06961, 0.165, 0.3867, 0.7574", \
            "0.02667, 0.03582, 0.06957, 0.1651, 0.3867, 0.7575", \
            "0.02675, 0.03585, 0.06968, 0.1651, 0.3867, 0.7574", \
            "0.0268, 0.03594, 0.06975, 0.1651, 0.3867, 0.7575" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2078, 0.2192, 0.2478, 0.3012, 0.4042, 0.5707", \
            "0.2468, 0.2583, 0.2869, 0.3405, 0.4449, 0.6122", \
            "0.336, 0.3475, 0.3762, 0.4298, 0.5335, 0.6987", \
            "0.5629, 0.5745, 0.6032, 0.6568, 0.7604, 0.9261", \
            "0.7341, 0.7456, 0.7744, 0.8282, 0.9316, 1.097" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03025, 0.03735, 0.05962, 0.1152, 0.2435, 0.4636", \
            "0.03032, 0.03743, 0.05981, 0.1153, 0.2435, 0.4637", \
            "0.03043, 0.03755, 0.05991, 0.1155, 0.244, 0.4639", \
            "0.03087, 0.03799, 0.06029, 0.1157, 0.2441, 0.4639", \
            "0.03145, 0.03851, 0.06061, 0.116, 0.2442, 0.464" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1441, 0.1441, 0.1445, 0.1452, 0.1448, 0.1449", \
            "0.1402, 0.1403, 0.1407, 0.1415, 0.1431, 0.1406", \
            "0.1419, 0.142, 0.1425, 0.1431, 0.1442, 0.1459", \
            "0.186, 0.1861, 0.1865, 0.1871, 0.1878, 0.1875", \
            "0.2663, 0.2664, 0.2668, 0.2673, 0.2675, 0.2678" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1468, 0.1472, 0.1477, 0.1484, 0.148, 0.1481", \
            "0.1431, 0.1434, 0.1439, 0.1447, 0.1458, 0.1439", \
            "0.1449, 0.1451, 0.1457, 0.1462, 0.1471, 0.1482", \
            "0.189, 0.1892, 0.1897, 0.1902, 0.1908, 0.1907", \
            "0.2692, 0.2694, 0.2698, 0.2703, 0.2705, 0.2708" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005883;
      rise_capacitance : 0.005882;
      rise_capacitance_range (0.005877, 0.005886);
      fall_capacitance : 0.005885;
      fall_capacitance_range (0.005882, 0.005888);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1222, 0.001153, -0.1939", \
            "0.2632, 0.1416, -0.05537", \
            "0.5343, 0.4109, 0.2089" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.08087, -0.05957, -0.2993", \
            "0.2172, 0.07433, -0.1652", \
            "0.4797, 0.3332, 0.08962" \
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
            "-0.0589, 0.04305, 0.2268", \
            "-0.1973, -0.09348, 0.0895", \
            "-0.4481, -0.3481, -0.1632" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.01213, 0.1135, 0.3433", \
            "-0.1424, -0.01727, 0.209", \
            "-0.3769, -0.2566, -0.03166" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005882;
      rise_capacitance : 0.005881;
      rise_capacitance_range (0.005877, 0.005885);
      fall_capacitance : 0.005883;
      fall_capacitance_range (0.005881, 0.005885);
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.08742, -0.04449, -0.2693", \
            "0.2252, 0.09206, -0.1308", \
            "0.4957, 0.361, 0.1352" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.09158, -0.01953, -0.1987", \
            "0.2258, 0.1132, -0.06778", \
            "0.4879, 0.3704, 0.1821" \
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
            "-0.01395, 0.103, 0.3146", \
            "-0.1478, -0.03232, 0.1773", \
            "-0.4, -0.286, -0.08021" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.04982, 0.05271, 0.2258", \
            "-0.1806, -0.07824, 0.097", \
            "-0.4201, -0.3176, -0.1423" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.02604;
      rise_capacitance : 0.02605;
      rise_capacitance_range (0.02604, 0.02605);
      fall_capacitance : 0.02604;
      fall_capacitance_range (0.02603, 0.02604);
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
