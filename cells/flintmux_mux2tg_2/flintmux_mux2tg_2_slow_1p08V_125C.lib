/* flintmux_mux2tg_2_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_2_slow_1p08V_125C) {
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
  operating_conditions (flintmux_mux2tg_2_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_mux2tg_2_slow_1p08V_125C;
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
  cell (flintmux_mux2tg_2) {
    area : 27.216;
    cell_leakage_power : 1615;
    leakage_power () {
      value : 1099;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 1369;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 1851;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1763;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1496;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 2121;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 1478;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1744;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.002;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2233, 0.2618, 0.3592, 0.5783, 1.06", \
            "0.2574, 0.2963, 0.3932, 0.6122, 1.094", \
            "0.3556, 0.3945, 0.4924, 0.7114, 1.193", \
            "0.6326, 0.6807, 0.7887, 1.011, 1.492", \
            "0.8592, 0.9198, 1.047, 1.277, 1.758" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.06032, 0.08961, 0.1934, 0.4888, 1.174", \
            "0.06052, 0.08969, 0.1944, 0.4886, 1.174", \
            "0.06103, 0.09046, 0.1946, 0.4889, 1.174", \
            "0.08629, 0.1151, 0.2116, 0.494, 1.174", \
            "0.1199, 0.1517, 0.2422, 0.508, 1.179" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2419, 0.2955, 0.3922, 0.5818, 0.973", \
            "0.2881, 0.3298, 0.4258, 0.6157, 1.007", \
            "0.3878, 0.4296, 0.5268, 0.7169, 1.108", \
            "0.6643, 0.7134, 0.821, 1.018, 1.41", \
            "0.8811, 0.9402, 1.065, 1.273, 1.67" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.07061, 0.09762, 0.1803, 0.3968, 0.9059", \
            "0.07097, 0.09817, 0.1808, 0.3967, 0.906", \
            "0.07082, 0.09842, 0.1814, 0.3966, 0.906", \
            "0.09519, 0.1222, 0.2012, 0.4068, 0.9084", \
            "0.1274, 0.1566, 0.2337, 0.4288, 0.9187" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2124, 0.2499, 0.3462, 0.5648, 1.046", \
            "0.2469, 0.2848, 0.3808, 0.5993, 1.081", \
            "0.3487, 0.3866, 0.4834, 0.702, 1.184", \
            "0.6297, 0.6776, 0.7852, 1.007, 1.489", \
            "0.8565, 0.9171, 1.044, 1.274, 1.756" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.05774, 0.08719, 0.1918, 0.4883, 1.174", \
            "0.05828, 0.08782, 0.1925, 0.4881, 1.174", \
            "0.05846, 0.08785, 0.1928, 0.4884, 1.174", \
            "0.08603, 0.1145, 0.2109, 0.4937, 1.174", \
            "0.1201, 0.1517, 0.2418, 0.5077, 1.179" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2638, 0.3055, 0.4023, 0.5919, 0.9831", \
            "0.2973, 0.3393, 0.4355, 0.6254, 1.017", \
            "0.3947, 0.4367, 0.5342, 0.7243, 1.116", \
            "0.6673, 0.7165, 0.8241, 1.021, 1.413", \
            "0.8828, 0.942, 1.066, 1.275, 1.671" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.07102, 0.09817, 0.1806, 0.3964, 0.9059", \
            "0.07131, 0.09863, 0.1817, 0.3967, 0.9058", \
            "0.07144, 0.09878, 0.1817, 0.3967, 0.9059", \
            "0.09494, 0.122, 0.2014, 0.4068, 0.9083", \
            "0.1268, 0.1561, 0.2334, 0.4286, 0.9188" \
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
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1729, 0.2108, 0.3074, 0.526, 1.007", \
            "0.2009, 0.2388, 0.335, 0.5536, 1.035", \
            "0.2935, 0.3313, 0.4278, 0.6465, 1.128", \
            "0.5078, 0.5612, 0.6757, 0.9001, 1.383", \
            "0.6692, 0.7342, 0.8721, 1.105, 1.588" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.05526, 0.08535, 0.1911, 0.4882, 1.174", \
            "0.05531, 0.08568, 0.1921, 0.4883, 1.174", \
            "0.05845, 0.08747, 0.1925, 0.4884, 1.174", \
            "0.09729, 0.1299, 0.2223, 0.5011, 1.177", \
            "0.1321, 0.171, 0.263, 0.5185, 1.186" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2146, 0.263, 0.36, 0.5496, 0.9407", \
            "0.2437, 0.2853, 0.3814, 0.571, 0.9622", \
            "0.3321, 0.3727, 0.469, 0.6588, 1.05", \
            "0.5524, 0.6061, 0.7196, 0.9207, 1.317", \
            "0.712, 0.7762, 0.9107, 1.124, 1.523" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.06665, 0.09501, 0.179, 0.3964, 0.9058", \
            "0.06668, 0.09483, 0.1803, 0.3963, 0.9059", \
            "0.06604, 0.09446, 0.1792, 0.3962, 0.9059", \
            "0.108, 0.1374, 0.2143, 0.4188, 0.9144", \
            "0.1441, 0.1791, 0.2572, 0.4434, 0.9311" \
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
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2769, 0.3162, 0.4131, 0.6326, 1.114", \
            "0.3098, 0.3487, 0.4453, 0.6642, 1.146", \
            "0.4145, 0.4535, 0.5514, 0.7701, 1.252", \
            "0.678, 0.7179, 0.8158, 1.032, 1.513", \
            "0.868, 0.9105, 1.011, 1.23, 1.709" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.06092, 0.09018, 0.1936, 0.4889, 1.173", \
            "0.06114, 0.09068, 0.1949, 0.4887, 1.174", \
            "0.06143, 0.09079, 0.1947, 0.4888, 1.174", \
            "0.06502, 0.09333, 0.1947, 0.4859, 1.173", \
            "0.07274, 0.09996, 0.1998, 0.4881, 1.168" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2911, 0.3327, 0.4296, 0.6202, 1.012", \
            "0.325, 0.3669, 0.463, 0.6529, 1.044", \
            "0.4279, 0.47, 0.5674, 0.7573, 1.149", \
            "0.6949, 0.7367, 0.8329, 1.019, 1.409", \
            "0.8981, 0.9413, 1.04, 1.229, 1.617" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.07104, 0.09837, 0.1807, 0.3965, 0.9058", \
            "0.07127, 0.09859, 0.182, 0.3966, 0.9059", \
            "0.07131, 0.09854, 0.1819, 0.3966, 0.9059", \
            "0.07159, 0.09835, 0.18, 0.3912, 0.9031", \
            "0.07673, 0.1034, 0.1838, 0.3947, 0.8968" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2769, 0.3162, 0.4131, 0.6326, 1.114", \
            "0.3098, 0.3487, 0.4453, 0.6642, 1.146", \
            "0.4145, 0.4535, 0.5514, 0.7701, 1.252", \
            "0.678, 0.7179, 0.8158, 1.032, 1.513", \
            "0.868, 0.9105, 1.011, 1.23, 1.709" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.06092, 0.09018, 0.1936, 0.4889, 1.174", \
            "0.06114, 0.09068, 0.1949, 0.4887, 1.174", \
            "0.06143, 0.09079, 0.1947, 0.4888, 1.174", \
            "0.09729, 0.1299, 0.2223, 0.5011, 1.177", \
            "0.1321, 0.171, 0.263, 0.5185, 1.186" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.2911, 0.3327, 0.4296, 0.6202, 1.012", \
            "0.325, 0.3669, 0.463, 0.6529, 1.044", \
            "0.4279, 0.47, 0.5674, 0.7573, 1.149", \
            "0.6949, 0.7367, 0.8329, 1.019, 1.409", \
            "0.8981, 0.9413, 1.04, 1.229, 1.617" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.07104, 0.09837, 0.1807, 0.3965, 0.9058", \
            "0.07127, 0.09859, 0.182, 0.3966, 0.9059", \
            "0.07131, 0.09854, 0.1819, 0.3966, 0.9059", \
            "0.108, 0.1374, 0.2143, 0.4188, 0.9144", \
            "0.1441, 0.1791, 0.2572, 0.4434, 0.9311" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.007546, 0.01201, 0.01243, 0.01278, 0.01291", \
            "0.01164, 0.01181, 0.01216, 0.01246, 0.0126", \
            "0.01154, 0.01167, 0.01197, 0.01229, 0.01249", \
            "0.01228, 0.01223, 0.01234, 0.01258, 0.01283", \
            "0.0139, 0.01366, 0.01356, 0.01368, 0.0139" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.007706, 0.01749, 0.01781, 0.01784, 0.01805", \
            "0.01691, 0.01715, 0.01752, 0.01785, 0.0179", \
            "0.01692, 0.01704, 0.0174, 0.01774, 0.01788", \
            "0.01777, 0.01763, 0.01772, 0.018, 0.01824", \
            "0.01941, 0.01905, 0.01889, 0.01903, 0.01925" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.007726, 0.007942, 0.008374, 0.008711, 0.008837", \
            "0.007554, 0.007745, 0.008132, 0.008428, 0.008556", \
            "0.00744, 0.007575, 0.007888, 0.008205, 0.008398", \
            "0.008167, 0.008114, 0.008223, 0.008466, 0.008718", \
            "0.009782, 0.009536, 0.009441, 0.009567, 0.009786" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02059, 0.02136, 0.02188, 0.02199, 0.02215", \
            "0.02098, 0.02122, 0.02155, 0.02165, 0.02196", \
            "0.021, 0.02112, 0.02147, 0.02181, 0.02195", \
            "0.02183, 0.02169, 0.02178, 0.02206, 0.0223", \
            "0.02345, 0.0231, 0.02294, 0.02309, 0.02332" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.006189, 0.007468, 0.008033, 0.00833, 0.008357", \
            "0.006097, 0.006406, 0.006754, 0.007005, 0.007057", \
            "0.00551, 0.005688, 0.006067, 0.006404, 0.006572", \
            "0.006919, 0.006862, 0.007021, 0.007298, 0.007542", \
            "0.009981, 0.009696, 0.009645, 0.009831, 0.01006" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0188, 0.02445, 0.02489, 0.02516, 0.02481", \
            "0.02284, 0.02322, 0.02359, 0.02382, 0.02377", \
            "0.02251, 0.02269, 0.02317, 0.02344, 0.02354", \
            "0.02408, 0.02393, 0.02407, 0.02437, 0.02459", \
            "0.02712, 0.0267, 0.02658, 0.02677, 0.02701" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02655, 0.02752, 0.02781, 0.02748, 0.02795", \
            "0.02702, 0.02725, 0.02747, 0.02751, 0.02785", \
            "0.02751, 0.02766, 0.02799, 0.02823, 0.02841", \
            "0.02915, 0.02923, 0.0295, 0.02977, 0.02997", \
            "0.03152, 0.03157, 0.03177, 0.03204, 0.03222" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01601, 0.01719, 0.01752, 0.01796, 0.01815", \
            "0.01678, 0.017, 0.01723, 0.01754, 0.01773", \
            "0.01704, 0.01719, 0.01753, 0.01783, 0.01801", \
            "0.01864, 0.01871, 0.01902, 0.01932, 0.01952", \
            "0.02117, 0.02119, 0.02143, 0.02173, 0.02195" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01637, 0.01749, 0.01792, 0.0179, 0.01815", \
            "0.01656, 0.01683, 0.01711, 0.01726, 0.01746", \
            "0.01651, 0.01668, 0.01703, 0.01732, 0.01749", \
            "0.01804, 0.01805, 0.01826, 0.01853, 0.01876", \
            "0.02075, 0.02064, 0.02071, 0.02094, 0.02114" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01741, 0.02082, 0.02121, 0.02156, 0.02148", \
            "0.01981, 0.02011, 0.02041, 0.02068, 0.02075", \
            "0.01977, 0.01994, 0.02035, 0.02064, 0.02077", \
            "0.02136, 0.02132, 0.02154, 0.02185, 0.02206", \
            "0.02415, 0.02394, 0.024, 0.02425, 0.02448" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005033;
      rise_capacitance : 0.005033;
      rise_capacitance_range (0.005032, 0.005033);
      fall_capacitance : 0.005034;
      fall_capacitance_range (0.005033, 0.005034);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001063");
        }
        fall_power (scalar) {
          values ("0.006145");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005055;
      rise_capacitance : 0.005054;
      rise_capacitance_range (0.004971, 0.005054);
      fall_capacitance : 0.005055;
      fall_capacitance_range (0.004972, 0.005055);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0003266");
        }
        fall_power (scalar) {
          values ("0.005386");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01463;
      rise_capacitance : 0.01463;
      rise_capacitance_range (0.009565, 0.01463);
      fall_capacitance : 0.01463;
      fall_capacitance_range (0.009566, 0.01463);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001137");
        }
        fall_power (scalar) {
          values ("0.01276");
        }
      }
    }
  }
}
