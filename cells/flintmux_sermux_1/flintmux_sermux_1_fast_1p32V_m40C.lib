/* flintmux_sermux_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_sermux_1_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_sermux_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_sermux_1_fast_1p32V_m40C;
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
    area : 107.0496;
    cell_footprint : "sermux";
    cell_leakage_power : 1768;
    leakage_power () {
      value : 2208;
      when : "!D0&!D1&!CK";
    }
    leakage_power () {
      value : 1522;
      when : "!D0&!D1&CK";
    }
    leakage_power () {
      value : 2096;
      when : "!D0&D1&!CK";
    }
    leakage_power () {
      value : 1621;
      when : "!D0&D1&CK";
    }
    leakage_power () {
      value : 2108;
      when : "D0&!D1&!CK";
    }
    leakage_power () {
      value : 1307;
      when : "D0&!D1&CK";
    }
    leakage_power () {
      value : 1937;
      when : "D0&D1&!CK";
    }
    leakage_power () {
      value : 1346;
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
            "0.07042, 0.07822, 0.09953, 0.1456, 0.2436, 0.4057", \
            "0.1017, 0.1095, 0.1308, 0.1769, 0.2754, 0.438", \
            "0.1613, 0.1716, 0.1968, 0.2445, 0.3434, 0.5064", \
            "0.2653, 0.2797, 0.3171, 0.3767, 0.477, 0.6393", \
            "0.3424, 0.3589, 0.4041, 0.4783, 0.5875, 0.7516" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01838, 0.02451, 0.04625, 0.1068, 0.248, 0.4854", \
            "0.0191, 0.02521, 0.04683, 0.1071, 0.2482, 0.4858", \
            "0.0314, 0.03751, 0.05607, 0.1115, 0.2496, 0.486", \
            "0.0585, 0.06679, 0.08922, 0.1343, 0.2584, 0.4901", \
            "0.08146, 0.09103, 0.1187, 0.1667, 0.2779, 0.4999" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.07993, 0.0873, 0.106, 0.1414, 0.2097, 0.3191", \
            "0.1096, 0.117, 0.1358, 0.1715, 0.2408, 0.3518", \
            "0.1557, 0.163, 0.1815, 0.2167, 0.2843, 0.3957", \
            "0.2299, 0.2375, 0.2569, 0.2929, 0.3622, 0.4735", \
            "0.2771, 0.2854, 0.3061, 0.3434, 0.4141, 0.528" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01923, 0.0241, 0.03944, 0.07759, 0.1657, 0.3167", \
            "0.01924, 0.02419, 0.03965, 0.07782, 0.166, 0.3171", \
            "0.01925, 0.02407, 0.03914, 0.0766, 0.1643, 0.3162", \
            "0.02227, 0.02696, 0.04166, 0.07899, 0.1666, 0.3167", \
            "0.02679, 0.03137, 0.04555, 0.08198, 0.1705, 0.3234" \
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
            "0.08214, 0.08985, 0.1108, 0.1566, 0.2547, 0.417", \
            "0.1129, 0.1206, 0.1417, 0.1878, 0.2866, 0.4503", \
            "0.1636, 0.1714, 0.1924, 0.2378, 0.3358, 0.4996", \
            "0.2512, 0.2597, 0.2816, 0.3279, 0.4265, 0.5894", \
            "0.3173, 0.3266, 0.35, 0.3971, 0.4969, 0.6614" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01852, 0.02462, 0.04628, 0.1067, 0.2479, 0.4855", \
            "0.01864, 0.02481, 0.04651, 0.107, 0.2483, 0.4858", \
            "0.01918, 0.02521, 0.04642, 0.106, 0.2475, 0.4859", \
            "0.02272, 0.02867, 0.049, 0.1079, 0.2483, 0.4848", \
            "0.02699, 0.03305, 0.05249, 0.1102, 0.2512, 0.4883" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.07696, 0.08434, 0.1031, 0.1385, 0.2067, 0.3166", \
            "0.1074, 0.1147, 0.1334, 0.1689, 0.2375, 0.3479", \
            "0.1671, 0.1762, 0.1985, 0.2369, 0.3072, 0.4179", \
            "0.2685, 0.2809, 0.3125, 0.3625, 0.4381, 0.5497", \
            "0.3415, 0.3554, 0.393, 0.4546, 0.5411, 0.6568" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.019, 0.02386, 0.03919, 0.07745, 0.1656, 0.3167", \
            "0.01922, 0.02419, 0.03952, 0.07782, 0.166, 0.3171", \
            "0.03075, 0.03552, 0.04935, 0.08433, 0.1689, 0.3177", \
            "0.05649, 0.06274, 0.07947, 0.1104, 0.1839, 0.3261", \
            "0.07966, 0.08644, 0.1064, 0.141, 0.2086, 0.3414" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04849, 0.04856, 0.04911, 0.0498, 0.04955, 0.05019", \
            "0.04793, 0.04798, 0.04841, 0.0491, 0.05042, 0.04918", \
            "0.06174, 0.06157, 0.06163, 0.06205, 0.0624, 0.06372", \
            "0.1334, 0.1327, 0.1319, 0.1318, 0.132, 0.1322", \
            "0.2358, 0.2348, 0.2332, 0.2325, 0.2324, 0.2325" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05811, 0.05819, 0.05876, 0.0594, 0.059, 0.05929", \
            "0.05753, 0.05756, 0.05808, 0.05875, 0.06011, 0.05857", \
            "0.07131, 0.07104, 0.07112, 0.07158, 0.07194, 0.07311", \
            "0.1427, 0.142, 0.141, 0.1409, 0.1411, 0.1415", \
            "0.2451, 0.244, 0.2422, 0.2413, 0.2412, 0.2414" \
          );
        }
      }
    }
    pin (D0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006088;
      rise_capacitance : 0.006088;
      rise_capacitance_range (0.006088, 0.006088);
      fall_capacitance : 0.006089;
      fall_capacitance_range (0.006088, 0.006089);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1278, 0.2142, 0.306", \
            "0.2112, 0.296, 0.386", \
            "0.3181, 0.3962, 0.482" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1066, 0.06977, 0.06125", \
            "0.1864, 0.1469, 0.1405", \
            "0.2756, 0.2268, 0.2204" \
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
            "-0.07871, -0.1682, -0.2142", \
            "-0.1585, -0.2496, -0.2934", \
            "-0.2575, -0.3466, -0.3893" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.05645, -0.03336, -0.002005", \
            "-0.1376, -0.1111, -0.08266", \
            "-0.2172, -0.1823, -0.1614" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006087;
      rise_capacitance : 0.006087;
      rise_capacitance_range (0.006087, 0.006087);
      fall_capacitance : 0.006087;
      fall_capacitance_range (0.006087, 0.006087);
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1098, 0.07929, 0.07253", \
            "0.1947, 0.1602, 0.1592", \
            "0.3027, 0.2601, 0.2611" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1163, 0.2, 0.3039", \
            "0.1985, 0.2797, 0.3814", \
            "0.2873, 0.3634, 0.4609" \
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
            "-0.06153, -0.0466, -0.03213", \
            "-0.148, -0.13, -0.1225", \
            "-0.2487, -0.2238, -0.2232" \
          );
        }
        fall_constraint (flintmux_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.07971, -0.1607, -0.1957", \
            "-0.1577, -0.2407, -0.2721", \
            "-0.2402, -0.3204, -0.3489" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.07467;
      rise_capacitance : 0.07474;
      rise_capacitance_range (0.0712, 0.07782);
      fall_capacitance : 0.0746;
      fall_capacitance_range (0.0714, 0.07778);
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
