/* flintmux_mux2ti_4_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_4_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_mux2ti_4_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_mux2ti_4_fast_1p32V_m40C;
  lu_table_template (flintmux_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  power_lut_template (flintmux_power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  cell (flintmux_mux2ti_4) {
    area : 21.7728;
    cell_leakage_power : 629.1;
    leakage_power () {
      value : 839.8;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 806.8;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 791.3;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 427;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 562.9;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 758.3;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 491.2;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 355.3;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.004;
      max_capacitance : 0.6;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1047, 0.1201, 0.1572, 0.2323, 0.3909", \
            "0.1291, 0.1444, 0.1816, 0.257, 0.4159", \
            "0.1922, 0.2085, 0.2472, 0.3231, 0.482", \
            "0.3303, 0.3504, 0.3987, 0.4809, 0.64", \
            "0.4406, 0.463, 0.5199, 0.6122, 0.7744" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02989, 0.04081, 0.07587, 0.1723, 0.3997", \
            "0.02996, 0.04081, 0.07598, 0.1725, 0.4", \
            "0.03592, 0.04645, 0.07989, 0.1738, 0.4002", \
            "0.06272, 0.07312, 0.1051, 0.1885, 0.4057", \
            "0.08988, 0.09991, 0.1339, 0.2111, 0.4165" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1365, 0.1531, 0.1917, 0.2623, 0.3986", \
            "0.1588, 0.1751, 0.2138, 0.2847, 0.4213", \
            "0.2189, 0.2357, 0.2754, 0.3467, 0.4835", \
            "0.3565, 0.376, 0.4233, 0.5022, 0.642", \
            "0.4667, 0.4882, 0.5423, 0.6303, 0.7754" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03809, 0.04807, 0.07835, 0.1536, 0.3297", \
            "0.03811, 0.04815, 0.07857, 0.1537, 0.3299", \
            "0.04291, 0.05244, 0.0816, 0.1553, 0.3307", \
            "0.06839, 0.07739, 0.1058, 0.1735, 0.34", \
            "0.09415, 0.1029, 0.1319, 0.1966, 0.3549" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1032, 0.1185, 0.1554, 0.2305, 0.389", \
            "0.1283, 0.1436, 0.1806, 0.2559, 0.4148", \
            "0.192, 0.2083, 0.2468, 0.3227, 0.4816", \
            "0.3304, 0.3505, 0.3987, 0.4809, 0.64", \
            "0.4407, 0.463, 0.52, 0.6123, 0.7744" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02965, 0.0405, 0.07562, 0.1722, 0.3997", \
            "0.02971, 0.04052, 0.07569, 0.1723, 0.4", \
            "0.03586, 0.0463, 0.07982, 0.1737, 0.4002", \
            "0.06274, 0.07307, 0.1051, 0.1885, 0.4057", \
            "0.0899, 0.09993, 0.1339, 0.2111, 0.4165" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1388, 0.1555, 0.1941, 0.2648, 0.4011", \
            "0.1604, 0.1768, 0.2156, 0.2865, 0.4231", \
            "0.22, 0.2368, 0.2766, 0.348, 0.4848", \
            "0.3571, 0.3766, 0.424, 0.5029, 0.6427", \
            "0.4672, 0.4886, 0.5428, 0.6308, 0.7759" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03814, 0.04815, 0.07844, 0.1537, 0.3297", \
            "0.03818, 0.04815, 0.07863, 0.1539, 0.3298", \
            "0.04295, 0.05251, 0.08178, 0.1554, 0.3307", \
            "0.06836, 0.07735, 0.1059, 0.1736, 0.3402", \
            "0.09412, 0.1028, 0.1319, 0.1967, 0.3551" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.08968, 0.105, 0.142, 0.2171, 0.3754", \
            "0.1179, 0.1332, 0.1701, 0.2455, 0.404", \
            "0.1884, 0.2054, 0.2447, 0.3205, 0.479", \
            "0.3234, 0.345, 0.3978, 0.482, 0.6397", \
            "0.4248, 0.4486, 0.5116, 0.611, 0.7726" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02962, 0.0405, 0.07559, 0.1721, 0.3997", \
            "0.02961, 0.04063, 0.0759, 0.1725, 0.3996", \
            "0.04175, 0.05145, 0.08261, 0.1746, 0.4002", \
            "0.07981, 0.08979, 0.1202, 0.1952, 0.4071", \
            "0.1156, 0.1253, 0.1593, 0.2286, 0.4217" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1169, 0.1333, 0.1721, 0.2427, 0.379", \
            "0.1423, 0.1586, 0.1973, 0.2681, 0.4044", \
            "0.2148, 0.2318, 0.2719, 0.3431, 0.4797", \
            "0.3594, 0.3802, 0.4311, 0.5118, 0.6505", \
            "0.4723, 0.495, 0.5546, 0.6485, 0.7931" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.0381, 0.04804, 0.07829, 0.1536, 0.3297", \
            "0.03813, 0.04813, 0.07842, 0.1537, 0.3301", \
            "0.04824, 0.05689, 0.08437, 0.1563, 0.3308", \
            "0.0882, 0.0964, 0.122, 0.182, 0.3428", \
            "0.124, 0.1321, 0.1597, 0.2159, 0.3615" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1182, 0.1351, 0.1722, 0.2474, 0.406", \
            "0.1479, 0.1633, 0.2005, 0.2762, 0.4346", \
            "0.1895, 0.2048, 0.2418, 0.3173, 0.4767", \
            "0.2658, 0.2813, 0.3188, 0.3944, 0.5535", \
            "0.3225, 0.3387, 0.377, 0.4532, 0.6132" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02987, 0.04081, 0.07586, 0.1723, 0.3997", \
            "0.0299, 0.0409, 0.07611, 0.1726, 0.3999", \
            "0.02962, 0.04064, 0.07575, 0.1724, 0.3999", \
            "0.03148, 0.04229, 0.07702, 0.1727, 0.3998", \
            "0.03518, 0.04572, 0.07937, 0.1743, 0.4013" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1499, 0.1662, 0.2049, 0.2756, 0.4116", \
            "0.1761, 0.1924, 0.2313, 0.3023, 0.4376", \
            "0.2153, 0.2314, 0.2699, 0.3407, 0.4778", \
            "0.294, 0.3102, 0.349, 0.42, 0.5568", \
            "0.3579, 0.3743, 0.4136, 0.485, 0.6232" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03814, 0.04816, 0.07846, 0.1537, 0.3297", \
            "0.03817, 0.04822, 0.07863, 0.154, 0.3302", \
            "0.03746, 0.04748, 0.07791, 0.1537, 0.3302", \
            "0.03855, 0.04857, 0.07894, 0.154, 0.3296", \
            "0.04097, 0.0508, 0.08073, 0.1556, 0.3323" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1182, 0.1351, 0.1722, 0.2474, 0.406", \
            "0.1479, 0.1633, 0.2005, 0.2762, 0.4346", \
            "0.1895, 0.2054, 0.2447, 0.3205, 0.479", \
            "0.3234, 0.345, 0.3978, 0.482, 0.6397", \
            "0.4248, 0.4486, 0.5116, 0.611, 0.7726" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02987, 0.04081, 0.07586, 0.1723, 0.3997", \
            "0.0299, 0.0409, 0.07611, 0.1726, 0.3999", \
            "0.04175, 0.05145, 0.08261, 0.1746, 0.4002", \
            "0.07981, 0.08979, 0.1202, 0.1952, 0.4071", \
            "0.1156, 0.1253, 0.1593, 0.2286, 0.4217" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1499, 0.1662, 0.2049, 0.2756, 0.4116", \
            "0.1761, 0.1924, 0.2313, 0.3023, 0.4376", \
            "0.2153, 0.2318, 0.2719, 0.3431, 0.4797", \
            "0.3594, 0.3802, 0.4311, 0.5118, 0.6505", \
            "0.4723, 0.495, 0.5546, 0.6485, 0.7931" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03814, 0.04816, 0.07846, 0.1537, 0.3297", \
            "0.03817, 0.04822, 0.07863, 0.154, 0.3302", \
            "0.04824, 0.05689, 0.08437, 0.1563, 0.3308", \
            "0.0882, 0.0964, 0.122, 0.182, 0.3428", \
            "0.124, 0.1321, 0.1597, 0.2159, 0.3615" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.0273, 0.02629, 0.02652, 0.02727, 0.02789", \
            "0.02736, 0.02614, 0.02621, 0.02706, 0.0273", \
            "0.02979, 0.02766, 0.02683, 0.02722, 0.02799", \
            "0.04452, 0.03921, 0.03477, 0.0332, 0.03299", \
            "0.0639, 0.05652, 0.04797, 0.04423, 0.04279" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03335, 0.0327, 0.03199, 0.03274, 0.03302", \
            "0.03506, 0.03245, 0.03182, 0.03259, 0.03301", \
            "0.03742, 0.03409, 0.03246, 0.03279, 0.0334", \
            "0.05222, 0.04633, 0.04053, 0.03898, 0.03893", \
            "0.07109, 0.0636, 0.05357, 0.04972, 0.04864" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02464, 0.02363, 0.02387, 0.02469, 0.02526", \
            "0.02464, 0.02346, 0.0237, 0.02437, 0.0246", \
            "0.02707, 0.02494, 0.02413, 0.02452, 0.02526", \
            "0.0418, 0.0365, 0.03205, 0.03048, 0.03027", \
            "0.06119, 0.0538, 0.04525, 0.04151, 0.04007" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03575, 0.03544, 0.03466, 0.0354, 0.03563", \
            "0.03771, 0.03511, 0.03444, 0.03523, 0.0356", \
            "0.04004, 0.03671, 0.03507, 0.0354, 0.03604", \
            "0.05478, 0.04889, 0.0431, 0.04156, 0.04153", \
            "0.07364, 0.06615, 0.05613, 0.0523, 0.05122" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.02373, 0.02274, 0.02315, 0.02386, 0.02455", \
            "0.02361, 0.02241, 0.02251, 0.02358, 0.02379", \
            "0.03, 0.02711, 0.02556, 0.02564, 0.02639", \
            "0.05816, 0.05151, 0.04466, 0.042, 0.04128", \
            "0.09338, 0.0849, 0.07274, 0.06706, 0.06474" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03976, 0.03836, 0.03791, 0.03845, 0.03869", \
            "0.04073, 0.03818, 0.03758, 0.0385, 0.03875", \
            "0.0472, 0.04329, 0.04085, 0.04089, 0.04145", \
            "0.0767, 0.06952, 0.06062, 0.05761, 0.05695", \
            "0.1121, 0.1036, 0.0893, 0.08266, 0.08044" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.0382, 0.03909, 0.03934, 0.03997, 0.041", \
            "0.04055, 0.03938, 0.03963, 0.04042, 0.04088", \
            "0.04248, 0.04131, 0.04155, 0.04242, 0.04315", \
            "0.05168, 0.05056, 0.05044, 0.05116, 0.05172", \
            "0.06543, 0.06343, 0.0628, 0.0634, 0.06402" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03027, 0.03048, 0.02972, 0.03039, 0.031", \
            "0.03287, 0.03026, 0.02969, 0.03046, 0.03065", \
            "0.03414, 0.03157, 0.03103, 0.03185, 0.03253", \
            "0.04315, 0.0404, 0.03957, 0.04028, 0.04095", \
            "0.05746, 0.05434, 0.05294, 0.05332, 0.05408" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03097, 0.03091, 0.03124, 0.03192, 0.03277", \
            "0.03208, 0.03089, 0.03107, 0.032, 0.03233", \
            "0.03624, 0.03421, 0.03356, 0.03403, 0.03477", \
            "0.05492, 0.05103, 0.04755, 0.04658, 0.0465", \
            "0.0794, 0.07416, 0.06777, 0.06523, 0.06438" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03502, 0.03442, 0.03382, 0.03442, 0.03484", \
            "0.0368, 0.03422, 0.03364, 0.03448, 0.0347", \
            "0.04067, 0.03743, 0.03594, 0.03637, 0.03699", \
            "0.05992, 0.05496, 0.05009, 0.04894, 0.04895", \
            "0.0848, 0.07895, 0.07112, 0.06799, 0.06726" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003544;
      rise_capacitance : 0.003577;
      rise_capacitance_range (0.003238, 0.003911);
      fall_capacitance : 0.003512;
      fall_capacitance_range (0.00317, 0.003852);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002229");
        }
        fall_power (scalar) {
          values ("0.002258");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003419;
      rise_capacitance : 0.003452;
      rise_capacitance_range (0.003065, 0.003834);
      fall_capacitance : 0.003386;
      fall_capacitance_range (0.002997, 0.003775);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002898");
        }
        fall_power (scalar) {
          values ("0.002917");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007281;
      rise_capacitance : 0.007246;
      rise_capacitance_range (0.005782, 0.008702);
      fall_capacitance : 0.007315;
      fall_capacitance_range (0.005961, 0.008703);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001273");
        }
        fall_power (scalar) {
          values ("0.01122");
        }
      }
    }
  }
}
