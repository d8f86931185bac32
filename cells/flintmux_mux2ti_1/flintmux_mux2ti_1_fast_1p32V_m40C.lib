/* flintmux_mux2ti_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_1_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_mux2ti_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_mux2ti_1_fast_1p32V_m40C;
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
  cell (flintmux_mux2ti_1) {
    area : 29.0304;
    cell_leakage_power : 493.4;
    leakage_power () {
      value : 646.8;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 509.9;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 595.4;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 372.7;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 511.5;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 458.5;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 494.8;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 357.8;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.001;
      max_capacitance : 0.15;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.08021, 0.09379, 0.1314, 0.2195, 0.4151", \
            "0.108, 0.1215, 0.1591, 0.2474, 0.4424", \
            "0.1686, 0.1844, 0.224, 0.3135, 0.509", \
            "0.2789, 0.3014, 0.3521, 0.4444, 0.64", \
            "0.3582, 0.3855, 0.4485, 0.5506, 0.7493" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02387, 0.03536, 0.07886, 0.2022, 0.4869", \
            "0.02409, 0.03588, 0.07927, 0.2026, 0.4869", \
            "0.03438, 0.04492, 0.0845, 0.2047, 0.4869", \
            "0.05832, 0.0715, 0.108, 0.2148, 0.4904", \
            "0.07848, 0.09456, 0.1364, 0.2346, 0.4993" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.09729, 0.1111, 0.1461, 0.2194, 0.3746", \
            "0.1222, 0.136, 0.171, 0.245, 0.3997", \
            "0.1837, 0.1993, 0.2367, 0.3122, 0.4674", \
            "0.2962, 0.3174, 0.3648, 0.4469, 0.6045", \
            "0.3799, 0.4053, 0.4633, 0.5574, 0.7209" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02562, 0.03612, 0.06965, 0.1591, 0.3691", \
            "0.02577, 0.03639, 0.07038, 0.1592, 0.3691", \
            "0.03487, 0.04474, 0.07652, 0.1629, 0.3699", \
            "0.0582, 0.06982, 0.1003, 0.1776, 0.3766", \
            "0.07877, 0.09283, 0.1276, 0.2006, 0.3887" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.08075, 0.09434, 0.132, 0.2201, 0.4158", \
            "0.1084, 0.1219, 0.1595, 0.2478, 0.4429", \
            "0.1689, 0.1846, 0.2243, 0.3138, 0.5093", \
            "0.2791, 0.3016, 0.3523, 0.4447, 0.6403", \
            "0.3584, 0.3858, 0.4488, 0.5509, 0.7496" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02393, 0.03544, 0.07889, 0.2022, 0.487", \
            "0.02429, 0.03594, 0.07934, 0.2027, 0.4869", \
            "0.03446, 0.04493, 0.08455, 0.2047, 0.4869", \
            "0.0583, 0.0715, 0.108, 0.2148, 0.4905", \
            "0.07845, 0.09456, 0.1365, 0.2346, 0.4993" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0976, 0.1115, 0.1465, 0.2198, 0.3749", \
            "0.1225, 0.1363, 0.1713, 0.2453, 0.4", \
            "0.184, 0.1995, 0.237, 0.3125, 0.4677", \
            "0.2964, 0.3176, 0.365, 0.4472, 0.6047", \
            "0.3801, 0.4056, 0.4635, 0.5577, 0.7212" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02566, 0.03617, 0.06967, 0.1591, 0.3691", \
            "0.02583, 0.03637, 0.07044, 0.1591, 0.3691", \
            "0.0349, 0.0448, 0.07655, 0.163, 0.3699", \
            "0.05821, 0.06998, 0.1003, 0.1776, 0.3766", \
            "0.07884, 0.09281, 0.1276, 0.2008, 0.3887" \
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
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1304, 0.144, 0.1817, 0.2704, 0.4684", \
            "0.1597, 0.1734, 0.2114, 0.2995, 0.4963", \
            "0.2085, 0.2222, 0.2604, 0.3508, 0.5471", \
            "0.2993, 0.313, 0.3513, 0.442, 0.6381", \
            "0.3672, 0.3811, 0.42, 0.5114, 0.71" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02213, 0.03386, 0.078, 0.2022, 0.4868", \
            "0.02205, 0.03416, 0.07802, 0.2026, 0.487", \
            "0.02215, 0.03414, 0.07835, 0.2026, 0.487", \
            "0.02255, 0.03448, 0.07882, 0.2035, 0.4876", \
            "0.02294, 0.03522, 0.08024, 0.2059, 0.4912" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1199, 0.1337, 0.1684, 0.2408, 0.3995", \
            "0.1498, 0.1635, 0.1982, 0.2703, 0.4238", \
            "0.2181, 0.2326, 0.2686, 0.3415, 0.4962", \
            "0.3567, 0.3744, 0.4162, 0.4943, 0.6501", \
            "0.4488, 0.4689, 0.5157, 0.5974, 0.7536" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02379, 0.03399, 0.06754, 0.1577, 0.3691", \
            "0.02385, 0.03423, 0.06795, 0.1577, 0.3691", \
            "0.02612, 0.03634, 0.06942, 0.159, 0.3693", \
            "0.03677, 0.04784, 0.08013, 0.1657, 0.3718", \
            "0.0455, 0.05751, 0.09007, 0.1724, 0.3746" \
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
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.09623, 0.1101, 0.1478, 0.2362, 0.4324", \
            "0.1194, 0.1332, 0.1714, 0.2621, 0.4569", \
            "0.1513, 0.1647, 0.2029, 0.2918, 0.489", \
            "0.2099, 0.2238, 0.2618, 0.3519, 0.5477", \
            "0.2507, 0.2654, 0.3045, 0.3948, 0.591" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02208, 0.03389, 0.07805, 0.2022, 0.487", \
            "0.02202, 0.034, 0.07809, 0.2024, 0.487", \
            "0.0215, 0.03374, 0.07877, 0.203, 0.4869", \
            "0.02354, 0.03535, 0.07926, 0.2032, 0.4873", \
            "0.02576, 0.03769, 0.08095, 0.2043, 0.4878" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1266, 0.1404, 0.1754, 0.2483, 0.4037", \
            "0.1558, 0.1697, 0.2049, 0.2776, 0.4327", \
            "0.2063, 0.2202, 0.2554, 0.3292, 0.4841", \
            "0.3061, 0.3204, 0.3561, 0.4297, 0.5844", \
            "0.381, 0.3963, 0.4334, 0.5079, 0.6627" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02381, 0.03395, 0.06738, 0.1577, 0.3691", \
            "0.02385, 0.03421, 0.06797, 0.1585, 0.369", \
            "0.02404, 0.03438, 0.06788, 0.1584, 0.369", \
            "0.02608, 0.03616, 0.06929, 0.1587, 0.3691", \
            "0.02992, 0.03988, 0.07191, 0.1605, 0.3697" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1304, 0.144, 0.1817, 0.2704, 0.4684", \
            "0.1597, 0.1734, 0.2114, 0.2995, 0.4963", \
            "0.2085, 0.2222, 0.2604, 0.3508, 0.5471", \
            "0.2993, 0.313, 0.3513, 0.442, 0.6381", \
            "0.3672, 0.3811, 0.42, 0.5114, 0.71" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02213, 0.03389, 0.07805, 0.2022, 0.487", \
            "0.02205, 0.03416, 0.07809, 0.2026, 0.487", \
            "0.02215, 0.03414, 0.07877, 0.203, 0.487", \
            "0.02354, 0.03535, 0.07926, 0.2035, 0.4876", \
            "0.02576, 0.03769, 0.08095, 0.2059, 0.4912" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1266, 0.1404, 0.1754, 0.2483, 0.4037", \
            "0.1558, 0.1697, 0.2049, 0.2776, 0.4327", \
            "0.2181, 0.2326, 0.2686, 0.3415, 0.4962", \
            "0.3567, 0.3744, 0.4162, 0.4943, 0.6501", \
            "0.4488, 0.4689, 0.5157, 0.5974, 0.7536" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02381, 0.03399, 0.06754, 0.1577, 0.3691", \
            "0.02385, 0.03423, 0.06797, 0.1585, 0.3691", \
            "0.02612, 0.03634, 0.06942, 0.159, 0.3693", \
            "0.03677, 0.04784, 0.08013, 0.1657, 0.3718", \
            "0.0455, 0.05751, 0.09007, 0.1724, 0.3746" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.008249, 0.008463, 0.00885, 0.009209, 0.009293", \
            "0.007872, 0.007995, 0.008369, 0.008595, 0.008726", \
            "0.008943, 0.008863, 0.008968, 0.009241, 0.009583", \
            "0.0166, 0.01609, 0.01568, 0.01562, 0.01573", \
            "0.02813, 0.02724, 0.02633, 0.02589, 0.02579" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01953, 0.01977, 0.02013, 0.02044, 0.02033", \
            "0.0192, 0.01932, 0.01966, 0.0199, 0.01983", \
            "0.02054, 0.02042, 0.02055, 0.0209, 0.02116", \
            "0.02854, 0.02791, 0.02747, 0.02747, 0.02762", \
            "0.04016, 0.03916, 0.03813, 0.03777, 0.03775" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.008265, 0.008466, 0.008863, 0.009214, 0.009307", \
            "0.007874, 0.007969, 0.008359, 0.008584, 0.008711", \
            "0.008938, 0.008856, 0.008957, 0.009219, 0.009569", \
            "0.01659, 0.01607, 0.01566, 0.0156, 0.01571", \
            "0.02811, 0.02722, 0.02631, 0.02587, 0.02576" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01959, 0.01981, 0.02018, 0.02049, 0.02037", \
            "0.01924, 0.01936, 0.0197, 0.01993, 0.01986", \
            "0.02058, 0.02045, 0.02059, 0.02094, 0.02121", \
            "0.02858, 0.02795, 0.02751, 0.0275, 0.02767", \
            "0.04021, 0.0392, 0.03817, 0.03781, 0.0378" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01756, 0.01776, 0.019, 0.01845, 0.0187", \
            "0.01695, 0.01704, 0.01755, 0.01799, 0.01815", \
            "0.02011, 0.02028, 0.0207, 0.02127, 0.02117", \
            "0.03933, 0.03949, 0.03996, 0.04041, 0.04051", \
            "0.0688, 0.06895, 0.06937, 0.06976, 0.06996" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.04939, 0.04959, 0.04893, 0.05024, 0.04824", \
            "0.05087, 0.05077, 0.05122, 0.05126, 0.051", \
            "0.05655, 0.05656, 0.05699, 0.05745, 0.05747", \
            "0.08138, 0.0812, 0.0813, 0.08161, 0.08191", \
            "0.1153, 0.1148, 0.1147, 0.1148, 0.1151" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03803, 0.03867, 0.03844, 0.03911, 0.03913", \
            "0.03842, 0.0385, 0.03876, 0.03941, 0.03941", \
            "0.04275, 0.04282, 0.04327, 0.04369, 0.04399", \
            "0.06339, 0.06351, 0.06389, 0.06424, 0.06451", \
            "0.09203, 0.09212, 0.09236, 0.09281, 0.0931" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02411, 0.02432, 0.02492, 0.02527, 0.02526", \
            "0.02345, 0.0238, 0.02391, 0.02441, 0.02452", \
            "0.02658, 0.02673, 0.02723, 0.0281, 0.0272", \
            "0.04495, 0.04498, 0.0453, 0.04582, 0.04568", \
            "0.0716, 0.07151, 0.07169, 0.07219, 0.07217" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02779, 0.02821, 0.02872, 0.02878, 0.02891", \
            "0.02768, 0.02777, 0.02816, 0.0287, 0.02878", \
            "0.03143, 0.03155, 0.03198, 0.03248, 0.03258", \
            "0.05136, 0.0515, 0.05192, 0.05233, 0.05251", \
            "0.08041, 0.08053, 0.08087, 0.08129, 0.08153" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.03675, 0.03695, 0.03693, 0.03776, 0.03675", \
            "0.03716, 0.03729, 0.03756, 0.03784, 0.03776", \
            "0.04156, 0.04165, 0.04211, 0.04278, 0.04234", \
            "0.06317, 0.06309, 0.0633, 0.06371, 0.0638", \
            "0.09343, 0.09316, 0.09321, 0.09348, 0.09362" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004491;
      rise_capacitance : 0.004491;
      rise_capacitance_range (0.002671, 0.004491);
      fall_capacitance : 0.004492;
      fall_capacitance_range (0.002639, 0.004492);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002037");
        }
        fall_power (scalar) {
          values ("0.002235");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004522;
      rise_capacitance : 0.004522;
      rise_capacitance_range (0.002665, 0.004522);
      fall_capacitance : 0.004523;
      fall_capacitance_range (0.002634, 0.004523);
      internal_power () {
        rise_power (scalar) {
          values ("-0.00238");
        }
        fall_power (scalar) {
          values ("0.002572");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0125;
      rise_capacitance : 0.0125;
      rise_capacitance_range (0.01213, 0.0125);
      fall_capacitance : 0.0125;
      fall_capacitance_range (0.01214, 0.0125);
      internal_power () {
        rise_power (scalar) {
          values ("0.005582");
        }
        fall_power (scalar) {
          values ("0.02692");
        }
      }
    }
  }
}
