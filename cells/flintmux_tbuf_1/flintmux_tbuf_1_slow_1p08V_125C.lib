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
    cell_leakage_power : 883.9;
    leakage_power () {
      value : 845.3;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 796.3;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 840.9;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 1053;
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
            "0.09331, 0.1322, 0.2623, 0.6007, 1.36, 2.626", \
            "0.1293, 0.1673, 0.2985, 0.6384, 1.398, 2.663", \
            "0.1943, 0.2315, 0.3624, 0.703, 1.463, 2.729", \
            "0.3207, 0.3646, 0.4936, 0.8332, 1.594, 2.86", \
            "0.4098, 0.4641, 0.5988, 0.9367, 1.697, 2.963" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04224, 0.08865, 0.2629, 0.7274, 1.773, 3.514", \
            "0.04332, 0.08911, 0.2632, 0.7277, 1.773, 3.514", \
            "0.04878, 0.09127, 0.264, 0.7279, 1.773, 3.514", \
            "0.07632, 0.1096, 0.2682, 0.7298, 1.774, 3.515", \
            "0.1033, 0.1381, 0.2788, 0.7332, 1.775, 3.516" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.09131, 0.1188, 0.207, 0.4359, 0.9485, 1.802", \
            "0.1281, 0.1557, 0.2446, 0.4745, 0.9871, 1.841", \
            "0.1977, 0.2263, 0.3165, 0.5464, 1.059, 1.913", \
            "0.3262, 0.3628, 0.4563, 0.6856, 1.199, 2.053", \
            "0.4157, 0.4611, 0.5648, 0.7939, 1.307, 2.161" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03081, 0.05997, 0.1722, 0.4732, 1.15, 2.278", \
            "0.03249, 0.06103, 0.1727, 0.4733, 1.15, 2.279", \
            "0.04028, 0.06594, 0.1747, 0.4742, 1.15, 2.279", \
            "0.06892, 0.09048, 0.1841, 0.4776, 1.153, 2.28", \
            "0.09659, 0.1199, 0.2022, 0.4831, 1.156, 2.282" \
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
            "0.05601, 0.08992, 0.2157, 0.5511, 1.302, 2.555", \
            "0.09042, 0.1287, 0.257, 0.5912, 1.343, 2.595", \
            "0.1405, 0.1962, 0.3475, 0.6891, 1.441, 2.693", \
            "0.1793, 0.3021, 0.5708, 1.015, 1.813, 3.073", \
            "0.1142, 0.313, 0.7252, 1.325, 2.248, 3.563" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04285, 0.08874, 0.2633, 0.7285, 1.775, 3.518", \
            "0.05103, 0.09562, 0.2652, 0.7286, 1.775, 3.518", \
            "0.08018, 0.1284, 0.2888, 0.7344, 1.775, 3.518", \
            "0.1922, 0.263, 0.4424, 0.8545, 1.827, 3.532", \
            "0.3265, 0.4224, 0.6421, 1.069, 1.995, 3.623" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08643, 0.1112, 0.1975, 0.4256, 0.9379, 1.79", \
            "0.1239, 0.149, 0.2362, 0.4654, 0.9769, 1.829", \
            "0.1856, 0.2122, 0.3001, 0.5288, 1.04, 1.892", \
            "0.2951, 0.3284, 0.4213, 0.6507, 1.163, 2.016", \
            "0.3699, 0.4116, 0.5139, 0.7458, 1.259, 2.112" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03046, 0.06023, 0.1723, 0.4735, 1.151, 2.28", \
            "0.03118, 0.0609, 0.1728, 0.4738, 1.151, 2.28", \
            "0.03412, 0.06295, 0.1738, 0.4741, 1.151, 2.28", \
            "0.04684, 0.07386, 0.1776, 0.4755, 1.152, 2.281", \
            "0.06175, 0.08913, 0.1868, 0.4778, 1.153, 2.282" \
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
            "0.06177, 0.06177, 0.06177, 0.06177, 0.06177, 0.06177", \
            "0.09431, 0.09431, 0.09431, 0.09431, 0.09431, 0.09431", \
            "0.1355, 0.1355, 0.1355, 0.1355, 0.1355, 0.1355", \
            "0.2091, 0.2091, 0.2091, 0.2091, 0.2091, 0.2091", \
            "0.2595, 0.2595, 0.2595, 0.2595, 0.2595, 0.2595" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03406, 0.03406, 0.03406, 0.03406, 0.03406, 0.03406", \
            "0.05344, 0.05344, 0.05344, 0.05344, 0.05344, 0.05344", \
            "0.09046, 0.09046, 0.09046, 0.09046, 0.09046, 0.09046", \
            "0.2015, 0.2015, 0.2015, 0.2015, 0.2015, 0.2015", \
            "0.3188, 0.3188, 0.3188, 0.3188, 0.3188, 0.3188" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03519, 0.03519, 0.03519, 0.03519, 0.03519, 0.03519", \
            "0.03814, 0.03814, 0.03814, 0.03814, 0.03814, 0.03814", \
            "0.03682, 0.03682, 0.03682, 0.03682, 0.03682, 0.03682", \
            "0.0467, 0.0467, 0.0467, 0.0467, 0.0467, 0.0467", \
            "0.06058, 0.06058, 0.06058, 0.06058, 0.06058, 0.06058" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03273, 0.03273, 0.03273, 0.03273, 0.03273, 0.03273", \
            "0.08293, 0.08293, 0.08293, 0.08293, 0.08293, 0.08293", \
            "0.2377, 0.2377, 0.2377, 0.2377, 0.2377, 0.2377", \
            "0.8731, 0.8731, 0.8731, 0.8731, 0.8731, 0.8731", \
            "1.718, 1.718, 1.718, 1.718, 1.718, 1.718" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.003942, 0.004269, 0.00453, 0.00461, 0.004273, 0.004274", \
            "0.003451, 0.003699, 0.004014, 0.004286, 0.004323, 0.004336", \
            "0.003422, 0.003579, 0.003867, 0.004109, 0.004196, 0.004228", \
            "0.004739, 0.004793, 0.004977, 0.005194, 0.005345, 0.005417", \
            "0.006979, 0.006957, 0.00706, 0.007255, 0.007423, 0.007518" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.009006, 0.009327, 0.009502, 0.009539, 0.009431, 0.009439", \
            "0.008577, 0.008851, 0.009133, 0.009205, 0.009241, 0.009255", \
            "0.008551, 0.008749, 0.009065, 0.009237, 0.009303, 0.009335", \
            "0.009856, 0.009903, 0.01013, 0.01038, 0.01051, 0.01058", \
            "0.01211, 0.01207, 0.0122, 0.01243, 0.0126, 0.01267" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01242, 0.0124, 0.01247, 0.01206, 0.01232, 0.01231", \
            "0.01211, 0.01211, 0.01213, 0.01217, 0.01217, 0.01217", \
            "0.01225, 0.01225, 0.01223, 0.0123, 0.0123, 0.01231", \
            "0.01367, 0.01366, 0.01366, 0.01367, 0.01367, 0.01367", \
            "0.01594, 0.01592, 0.01592, 0.01592, 0.01592, 0.01592" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01242, 0.01242, 0.01241, 0.01217, 0.01226, 0.01226", \
            "0.01211, 0.01211, 0.01207, 0.01194, 0.01194, 0.01193", \
            "0.01225, 0.01225, 0.01224, 0.01232, 0.01232, 0.01232", \
            "0.01365, 0.01365, 0.01366, 0.01364, 0.01364, 0.01364", \
            "0.01588, 0.01588, 0.01589, 0.01587, 0.01589, 0.01589" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004361;
      rise_capacitance : 0.004364;
      rise_capacitance_range (0.00436, 0.004368);
      fall_capacitance : 0.004358;
      fall_capacitance_range (0.004358, 0.004359);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0001525");
        }
        fall_power (scalar) {
          values ("0.00582");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006851;
      rise_capacitance : 0.006853;
      rise_capacitance_range (0.006824, 0.006883);
      fall_capacitance : 0.006848;
      fall_capacitance_range (0.006818, 0.006878);
    }
  }
}
