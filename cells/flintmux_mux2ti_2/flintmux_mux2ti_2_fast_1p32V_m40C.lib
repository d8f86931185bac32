/* flintmux_mux2ti_2_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_2_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_mux2ti_2_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_mux2ti_2_fast_1p32V_m40C;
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
  cell (flintmux_mux2ti_2) {
    area : 16.3296;
    cell_footprint : "mux2ti";
    cell_leakage_power : 399.5;
    leakage_power () {
      value : 535.4;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 501.8;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 485.3;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 278.1;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 405.9;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 451.7;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 332.7;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 204.8;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.002;
      max_capacitance : 0.6;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.08295, 0.09589, 0.1286, 0.201, 0.3594, 0.6233", \
            "0.116, 0.1294, 0.1626, 0.2354, 0.3939, 0.6559", \
            "0.1761, 0.1921, 0.2292, 0.3032, 0.4612, 0.7233", \
            "0.3293, 0.3515, 0.4046, 0.4922, 0.6543, 0.9167", \
            "0.472, 0.4984, 0.5653, 0.6747, 0.8517, 1.122" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02135, 0.0314, 0.06649, 0.1654, 0.3949, 0.7791", \
            "0.02329, 0.03331, 0.06774, 0.166, 0.3951, 0.7791", \
            "0.03246, 0.04276, 0.07495, 0.169, 0.3963, 0.7795", \
            "0.06314, 0.07567, 0.1106, 0.1934, 0.407, 0.784", \
            "0.09523, 0.1091, 0.1513, 0.2356, 0.4372, 0.8031" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.09524, 0.1088, 0.1406, 0.2048, 0.3386, 0.5597", \
            "0.1241, 0.1378, 0.1704, 0.235, 0.3693, 0.589", \
            "0.1809, 0.1965, 0.2327, 0.2995, 0.4337, 0.6535", \
            "0.3154, 0.3366, 0.3868, 0.4686, 0.6104, 0.8318", \
            "0.4269, 0.4521, 0.5152, 0.618, 0.779, 1.013" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02376, 0.03287, 0.0617, 0.1384, 0.3184, 0.623", \
            "0.02524, 0.03438, 0.06292, 0.1391, 0.319, 0.6231", \
            "0.03387, 0.04312, 0.07067, 0.1439, 0.3208, 0.6237", \
            "0.06424, 0.07499, 0.1051, 0.1726, 0.3375, 0.6315", \
            "0.0965, 0.1087, 0.1447, 0.2163, 0.3762, 0.6604" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.08178, 0.09467, 0.1272, 0.1996, 0.3579, 0.6217", \
            "0.1163, 0.1298, 0.163, 0.2357, 0.3941, 0.6561", \
            "0.1799, 0.1962, 0.234, 0.3085, 0.4664, 0.7286", \
            "0.3455, 0.3686, 0.4246, 0.5163, 0.6807, 0.9435", \
            "0.5046, 0.5324, 0.6038, 0.7218, 0.9065, 1.18" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02121, 0.03121, 0.06634, 0.1653, 0.3948, 0.7791", \
            "0.0234, 0.03341, 0.06784, 0.1661, 0.3952, 0.7791", \
            "0.03349, 0.04397, 0.07611, 0.1696, 0.3965, 0.7796", \
            "0.0671, 0.08026, 0.117, 0.1996, 0.4104, 0.7853", \
            "0.1024, 0.1175, 0.163, 0.2509, 0.4495, 0.8097" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.09737, 0.111, 0.1429, 0.207, 0.341, 0.5619", \
            "0.1258, 0.1395, 0.1723, 0.2371, 0.3713, 0.5911", \
            "0.185, 0.2008, 0.2375, 0.3049, 0.4392, 0.6589", \
            "0.3312, 0.3532, 0.4059, 0.4915, 0.6362, 0.8585", \
            "0.4561, 0.4828, 0.5502, 0.6607, 0.8301, 1.069" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02382, 0.03297, 0.06181, 0.1385, 0.3185, 0.6231", \
            "0.02543, 0.03461, 0.06326, 0.1393, 0.3191, 0.6231", \
            "0.03469, 0.04405, 0.07163, 0.1447, 0.3213, 0.624", \
            "0.06811, 0.0794, 0.1109, 0.1789, 0.3422, 0.6338", \
            "0.1039, 0.1172, 0.1559, 0.2312, 0.3896, 0.67" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.06999, 0.08296, 0.1157, 0.188, 0.3459, 0.6086", \
            "0.116, 0.1301, 0.1639, 0.2367, 0.3949, 0.6569", \
            "0.2158, 0.2347, 0.2762, 0.3505, 0.5077, 0.7696", \
            "0.4618, 0.4899, 0.5612, 0.6694, 0.8347, 1.096", \
            "0.636, 0.6689, 0.7623, 0.9205, 1.133, 1.408" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02127, 0.03124, 0.06633, 0.1653, 0.3948, 0.7789", \
            "0.0272, 0.03651, 0.06928, 0.1664, 0.3952, 0.7791", \
            "0.04755, 0.05725, 0.08467, 0.1719, 0.397, 0.7798", \
            "0.1172, 0.1305, 0.1674, 0.2333, 0.4202, 0.7873", \
            "0.1956, 0.2108, 0.2629, 0.3516, 0.5083, 0.8315" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.07838, 0.09181, 0.1238, 0.1878, 0.3208, 0.5409", \
            "0.1202, 0.1343, 0.1673, 0.2319, 0.3655, 0.585", \
            "0.2167, 0.2347, 0.2743, 0.3419, 0.4749, 0.6945", \
            "0.4282, 0.4547, 0.5186, 0.6142, 0.7596, 0.9802", \
            "0.5342, 0.5655, 0.6492, 0.7835, 0.9653, 1.202" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02346, 0.03261, 0.06159, 0.1384, 0.3184, 0.623", \
            "0.02825, 0.03683, 0.06451, 0.1401, 0.3192, 0.6231", \
            "0.04777, 0.05611, 0.07965, 0.1477, 0.3224, 0.6243", \
            "0.1055, 0.1176, 0.1474, 0.2017, 0.3488, 0.635", \
            "0.1788, 0.193, 0.2324, 0.2968, 0.4229, 0.6806" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.09634, 0.1093, 0.1419, 0.2142, 0.3726, 0.6363", \
            "0.1295, 0.1424, 0.1751, 0.2475, 0.4064, 0.6685", \
            "0.1796, 0.1925, 0.225, 0.2975, 0.4561, 0.7182", \
            "0.259, 0.2722, 0.3049, 0.3772, 0.5348, 0.7967", \
            "0.2593, 0.2729, 0.3061, 0.3785, 0.5362, 0.7983" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02134, 0.03138, 0.06647, 0.1654, 0.3948, 0.779", \
            "0.02129, 0.03143, 0.06659, 0.1656, 0.3951, 0.779", \
            "0.02123, 0.03128, 0.06644, 0.1653, 0.3951, 0.779", \
            "0.02325, 0.03296, 0.06732, 0.1656, 0.3949, 0.7787", \
            "0.02534, 0.0348, 0.06829, 0.166, 0.3953, 0.7789" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1104, 0.1237, 0.1557, 0.2198, 0.3536, 0.5745", \
            "0.1397, 0.153, 0.185, 0.2493, 0.3831, 0.6026", \
            "0.1923, 0.2055, 0.2372, 0.301, 0.4346, 0.6543", \
            "0.3166, 0.3299, 0.3619, 0.4259, 0.5581, 0.7776", \
            "0.4076, 0.4212, 0.4537, 0.5179, 0.6509, 0.8706" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02381, 0.03294, 0.0618, 0.1384, 0.3184, 0.6228", \
            "0.02366, 0.03288, 0.06197, 0.1388, 0.3189, 0.6229", \
            "0.02333, 0.03257, 0.06161, 0.1384, 0.3188, 0.6231", \
            "0.02504, 0.03399, 0.06251, 0.1385, 0.3182, 0.6224", \
            "0.02732, 0.03597, 0.06369, 0.1396, 0.3188, 0.6227" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.09634, 0.1093, 0.1419, 0.2142, 0.3726, 0.6363", \
            "0.1295, 0.1424, 0.1751, 0.2475, 0.4064, 0.6685", \
            "0.2158, 0.2347, 0.2762, 0.3505, 0.5077, 0.7696", \
            "0.4618, 0.4899, 0.5612, 0.6694, 0.8347, 1.096", \
            "0.636, 0.6689, 0.7623, 0.9205, 1.133, 1.408" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02134, 0.03138, 0.06647, 0.1654, 0.3948, 0.779", \
            "0.0272, 0.03651, 0.06928, 0.1664, 0.3952, 0.7791", \
            "0.04755, 0.05725, 0.08467, 0.1719, 0.397, 0.7798", \
            "0.1172, 0.1305, 0.1674, 0.2333, 0.4202, 0.7873", \
            "0.1956, 0.2108, 0.2629, 0.3516, 0.5083, 0.8315" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1104, 0.1237, 0.1557, 0.2198, 0.3536, 0.5745", \
            "0.1397, 0.153, 0.185, 0.2493, 0.3831, 0.6026", \
            "0.2167, 0.2347, 0.2743, 0.3419, 0.4749, 0.6945", \
            "0.4282, 0.4547, 0.5186, 0.6142, 0.7596, 0.9802", \
            "0.5342, 0.5655, 0.6492, 0.7835, 0.9653, 1.202" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02381, 0.03294, 0.0618, 0.1384, 0.3184, 0.623", \
            "0.02825, 0.03683, 0.06451, 0.1401, 0.3192, 0.6231", \
            "0.04777, 0.05611, 0.07965, 0.1477, 0.3224, 0.6243", \
            "0.1055, 0.1176, 0.1474, 0.2017, 0.3488, 0.635", \
            "0.1788, 0.193, 0.2324, 0.2968, 0.4229, 0.6806" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01374, 0.01374, 0.01422, 0.01475, 0.01495, 0.0148", \
            "0.01379, 0.01361, 0.01391, 0.01443, 0.01469, 0.0148", \
            "0.01589, 0.01513, 0.01483, 0.01506, 0.01545, 0.01563", \
            "0.0304, 0.02804, 0.02581, 0.02492, 0.02474, 0.0248", \
            "0.0519, 0.04857, 0.04408, 0.04172, 0.04064, 0.04032" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02002, 0.01991, 0.02037, 0.02092, 0.02103, 0.02149", \
            "0.02011, 0.01977, 0.02012, 0.02067, 0.02101, 0.02116", \
            "0.02236, 0.02132, 0.02107, 0.02142, 0.02182, 0.02202", \
            "0.03701, 0.03442, 0.03197, 0.0312, 0.03128, 0.03144", \
            "0.05867, 0.05536, 0.0505, 0.04806, 0.04741, 0.04733" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01137, 0.01139, 0.01189, 0.01238, 0.01263, 0.0125", \
            "0.0114, 0.01122, 0.01151, 0.01202, 0.01234, 0.01245", \
            "0.01369, 0.01288, 0.01253, 0.01273, 0.01312, 0.01329", \
            "0.02986, 0.02741, 0.02492, 0.02389, 0.02365, 0.0237", \
            "0.05387, 0.05052, 0.04561, 0.04284, 0.04155, 0.04113" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02239, 0.02231, 0.02275, 0.02329, 0.02348, 0.02368", \
            "0.02244, 0.0221, 0.02244, 0.02301, 0.0234, 0.02356", \
            "0.02484, 0.02381, 0.02344, 0.02379, 0.0242, 0.0244", \
            "0.04109, 0.03842, 0.0357, 0.03477, 0.03482, 0.03499", \
            "0.06536, 0.06204, 0.05677, 0.05385, 0.05299, 0.05285" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01039, 0.01045, 0.01106, 0.01166, 0.01155, 0.01162", \
            "0.01106, 0.01063, 0.01071, 0.01126, 0.01145, 0.01156", \
            "0.02043, 0.01889, 0.01777, 0.01752, 0.01771, 0.01785", \
            "0.06986, 0.0663, 0.06093, 0.05791, 0.05643, 0.05589", \
            "0.1387, 0.1341, 0.1246, 0.1171, 0.1129, 0.1109" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02498, 0.02493, 0.02554, 0.02604, 0.0259, 0.02555", \
            "0.0256, 0.02506, 0.02528, 0.02585, 0.02612, 0.02627", \
            "0.0346, 0.03289, 0.03176, 0.03176, 0.03206, 0.03224", \
            "0.08186, 0.07845, 0.07341, 0.07068, 0.06986, 0.06964", \
            "0.149, 0.145, 0.1362, 0.129, 0.1257, 0.1242" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02618, 0.02616, 0.02655, 0.02696, 0.02714, 0.02718", \
            "0.02636, 0.02634, 0.02679, 0.02728, 0.02749, 0.02768", \
            "0.02899, 0.02895, 0.02933, 0.0298, 0.03002, 0.03012", \
            "0.03943, 0.03919, 0.03937, 0.03979, 0.03986, 0.03999", \
            "0.0518, 0.05142, 0.0515, 0.05186, 0.0523, 0.05235" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01783, 0.01772, 0.01814, 0.01872, 0.01896, 0.01906", \
            "0.01754, 0.01737, 0.01788, 0.01845, 0.0189, 0.01901", \
            "0.01938, 0.01919, 0.01964, 0.02017, 0.0205, 0.02062", \
            "0.02922, 0.0288, 0.02896, 0.02941, 0.02985, 0.02999", \
            "0.0418, 0.04118, 0.04115, 0.04146, 0.04185, 0.04199" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01828, 0.0183, 0.0188, 0.01931, 0.01934, 0.0194", \
            "0.01871, 0.01849, 0.01875, 0.01927, 0.01947, 0.01962", \
            "0.02471, 0.02392, 0.02355, 0.02366, 0.02386, 0.02399", \
            "0.05464, 0.05275, 0.05015, 0.04885, 0.04814, 0.04794", \
            "0.09524, 0.09278, 0.08804, 0.08449, 0.08261, 0.08162" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02141, 0.02132, 0.02184, 0.02238, 0.02243, 0.02231", \
            "0.02157, 0.02122, 0.02158, 0.02215, 0.02251, 0.02264", \
            "0.02699, 0.02604, 0.0257, 0.02597, 0.02628, 0.02643", \
            "0.05554, 0.05363, 0.05119, 0.05004, 0.04985, 0.04982", \
            "0.09542, 0.09309, 0.08868, 0.08525, 0.08375, 0.08312" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003221;
      rise_capacitance : 0.003254;
      rise_capacitance_range (0.002917, 0.003586);
      fall_capacitance : 0.003188;
      fall_capacitance_range (0.002852, 0.003523);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002242");
        }
        fall_power (scalar) {
          values ("0.002274");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003193;
      rise_capacitance : 0.003225;
      rise_capacitance_range (0.002834, 0.003611);
      fall_capacitance : 0.00316;
      fall_capacitance_range (0.002769, 0.003551);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002687");
        }
        fall_power (scalar) {
          values ("0.002711");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006613;
      rise_capacitance : 0.006576;
      rise_capacitance_range (0.005212, 0.007944);
      fall_capacitance : 0.00665;
      fall_capacitance_range (0.00539, 0.007939);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001224");
        }
        fall_power (scalar) {
          values ("0.0105");
        }
      }
    }
  }
}
