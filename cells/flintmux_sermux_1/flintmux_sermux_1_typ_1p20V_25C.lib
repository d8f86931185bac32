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
            "0.3111, 0.323, 0.3554, 0.4274, 0.5832, 0.84", \
            "0.4449, 0.4569, 0.4893, 0.5613, 0.717, 0.9742", \
            "0.5488, 0.5608, 0.5933, 0.6652, 0.8209, 1.078" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0287, 0.03771, 0.07101, 0.1656, 0.3864, 0.7573", \
            "0.02881, 0.03779, 0.07117, 0.1658, 0.3869, 0.7575", \
            "0.02886, 0.03789, 0.07125, 0.1659, 0.3868, 0.7575", \
            "0.02934, 0.0383, 0.07151, 0.1659, 0.3869, 0.7576", \
            "0.02973, 0.03868, 0.07173, 0.166, 0.387, 0.7576" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2011, 0.2124, 0.2407, 0.2941, 0.3972, 0.5639", \
            "0.2436, 0.2549, 0.2833, 0.337, 0.4421, 0.6081", \
            "0.312, 0.3233, 0.3517, 0.4054, 0.5093, 0.6756", \
            "0.4447, 0.456, 0.4844, 0.538, 0.6416, 0.8078", \
            "0.5461, 0.5575, 0.5859, 0.6396, 0.7432, 0.9094" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02926, 0.03644, 0.05901, 0.115, 0.2433, 0.4635", \
            "0.02929, 0.03649, 0.05915, 0.1152, 0.2438, 0.4637", \
            "0.02932, 0.0365, 0.05916, 0.1152, 0.2437, 0.4638", \
            "0.02935, 0.03651, 0.05914, 0.1151, 0.2437, 0.4637", \
            "0.02935, 0.0366, 0.05931, 0.1154, 0.2439, 0.4637" \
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
            "0.3083, 0.3198, 0.3514, 0.4228, 0.5788, 0.8369", \
            "0.4334, 0.4448, 0.4765, 0.5478, 0.7036, 0.9607", \
            "0.5202, 0.5317, 0.5633, 0.6346, 0.7904, 1.047" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02663, 0.03575, 0.06953, 0.1649, 0.3862, 0.7573", \
            "0.02668, 0.03583, 0.06961, 0.165, 0.3867, 0.7574", \
            "0.02663, 0.03583, 0.06963, 0.1651, 0.3867, 0.7574", \
            "0.02672, 0.03585, 0.06959, 0.1651, 0.3867, 0.7574", \
            "0.02675, 0.03583, 0.0696, 0.1651, 0.3867, 0.7574" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.2078, 0.2192, 0.2478, 0.3012, 0.4042, 0.5707", \
            "0.2468, 0.2583, 0.2869, 0.3405, 0.4449, 0.6123", \
            "0.3161, 0.3276, 0.3562, 0.4099, 0.5137, 0.6804", \
            "0.4417, 0.4532, 0.4819, 0.5356, 0.6393, 0.8052", \
            "0.5298, 0.5413, 0.57, 0.6238, 0.7273, 0.8932" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03025, 0.03735, 0.05962, 0.1152, 0.2435, 0.4636", \
            "0.03032, 0.03743, 0.05981, 0.1153, 0.2435, 0.4637", \
            "0.03038, 0.0375, 0.05978, 0.1154, 0.244, 0.4637", \
            "0.03064, 0.03776, 0.0601, 0.1156, 0.2437, 0.4639", \
            "0.03089, 0.038, 0.0603, 0.1158, 0.2441, 0.4637" \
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
            "0.1413, 0.1414, 0.1418, 0.1424, 0.1441, 0.1434", \
            "0.1616, 0.1617, 0.1621, 0.1627, 0.1629, 0.1626", \
            "0.1945, 0.1946, 0.195, 0.1955, 0.196, 0.1958" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1468, 0.1472, 0.1477, 0.1484, 0.148, 0.1481", \
            "0.1431, 0.1434, 0.1439, 0.1447, 0.1458, 0.1439", \
            "0.1443, 0.1445, 0.1451, 0.1456, 0.1467, 0.1464", \
            "0.1646, 0.1648, 0.1653, 0.1658, 0.1661, 0.1659", \
            "0.1975, 0.1976, 0.1981, 0.1986, 0.1991, 0.1988" \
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
            "0.1222, 0.01993, -0.0915", \
            "0.2317, 0.129, 0.01792", \
            "0.3783, 0.2756, 0.1631" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.08088, -0.03515, -0.1689", \
            "0.1909, 0.07353, -0.06101", \
            "0.3304, 0.2117, 0.07569" \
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
            "-0.0589, 0.02775, 0.1296", \
            "-0.1696, -0.08073, 0.02059", \
            "-0.31, -0.2227, -0.1195" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.01216, 0.09034, 0.2151", \
            "-0.12, -0.01577, 0.1091", \
            "-0.2482, -0.1467, -0.01991" \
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
            "0.08742, -0.02497, -0.1502", \
            "0.196, 0.08243, -0.04086", \
            "0.3397, 0.2249, 0.09972" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.09158, -0.004696, -0.1052", \
            "0.2016, 0.1038, 0.00311", \
            "0.3401, 0.2406, 0.1385" \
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
            "-0.01395, 0.085, 0.2017", \
            "-0.1216, -0.02184, 0.09345", \
            "-0.2598, -0.1607, -0.0454" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.04982, 0.03853, 0.1333", \
            "-0.1581, -0.06744, 0.02755", \
            "-0.2883, -0.199, -0.1031" \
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
