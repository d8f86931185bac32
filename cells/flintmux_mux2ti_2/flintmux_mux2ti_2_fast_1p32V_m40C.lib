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
            "0.07982, 0.09274, 0.1254, 0.1976, 0.3554, 0.6178", \
            "0.1038, 0.1167, 0.1494, 0.2219, 0.3797, 0.6418", \
            "0.158, 0.1726, 0.2073, 0.2804, 0.4386, 0.7008", \
            "0.2718, 0.2911, 0.3353, 0.413, 0.5714, 0.8332", \
            "0.3644, 0.3867, 0.44, 0.5264, 0.688, 0.9511" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02127, 0.03133, 0.06641, 0.1654, 0.3949, 0.779", \
            "0.02139, 0.03144, 0.06665, 0.1656, 0.395, 0.7791", \
            "0.02786, 0.03776, 0.07073, 0.167, 0.3954, 0.779", \
            "0.04879, 0.05978, 0.0907, 0.1772, 0.3991, 0.7808", \
            "0.06886, 0.08057, 0.1142, 0.1942, 0.4085, 0.7862" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.09278, 0.1063, 0.1381, 0.2021, 0.3352, 0.5549", \
            "0.1148, 0.1281, 0.1601, 0.2243, 0.3577, 0.5774", \
            "0.1642, 0.1788, 0.2129, 0.2784, 0.4122, 0.6319", \
            "0.2627, 0.2812, 0.3235, 0.3954, 0.531, 0.7507", \
            "0.3348, 0.3559, 0.406, 0.4866, 0.6273, 0.8493" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02368, 0.03281, 0.06164, 0.1383, 0.3184, 0.623", \
            "0.02371, 0.03291, 0.06179, 0.1386, 0.3188, 0.623", \
            "0.02991, 0.03889, 0.06651, 0.1411, 0.3191, 0.623", \
            "0.04993, 0.05937, 0.08629, 0.1544, 0.3259, 0.6262", \
            "0.06935, 0.07933, 0.1081, 0.1729, 0.3382, 0.6335" \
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
            "0.07841, 0.09125, 0.1238, 0.196, 0.3537, 0.6161", \
            "0.1032, 0.116, 0.1486, 0.221, 0.3788, 0.6409", \
            "0.1579, 0.1724, 0.2071, 0.2802, 0.4384, 0.7006", \
            "0.2718, 0.2911, 0.3354, 0.413, 0.5715, 0.8334", \
            "0.3645, 0.3868, 0.4401, 0.5265, 0.688, 0.9512" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02107, 0.03108, 0.06623, 0.1653, 0.3949, 0.779", \
            "0.02116, 0.03121, 0.06647, 0.1655, 0.395, 0.7791", \
            "0.02782, 0.0377, 0.07066, 0.167, 0.3954, 0.779", \
            "0.04885, 0.05983, 0.09071, 0.1771, 0.3992, 0.781", \
            "0.06892, 0.08064, 0.1142, 0.1942, 0.4085, 0.7864" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.09495, 0.1085, 0.1404, 0.2044, 0.3376, 0.5573", \
            "0.1162, 0.1296, 0.1616, 0.2258, 0.3593, 0.579", \
            "0.165, 0.1797, 0.2138, 0.2794, 0.4133, 0.633", \
            "0.2632, 0.2816, 0.324, 0.3958, 0.5315, 0.7513", \
            "0.3351, 0.3562, 0.4063, 0.4869, 0.6276, 0.8496" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02371, 0.03288, 0.06173, 0.1384, 0.3184, 0.623", \
            "0.02376, 0.033, 0.06195, 0.1387, 0.3188, 0.6231", \
            "0.02993, 0.03893, 0.06667, 0.1412, 0.3191, 0.623", \
            "0.0499, 0.05937, 0.08617, 0.1545, 0.3261, 0.6264", \
            "0.06931, 0.07929, 0.108, 0.173, 0.3383, 0.6337" \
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
            "0.06396, 0.07688, 0.1095, 0.1817, 0.3393, 0.6018", \
            "0.09187, 0.1046, 0.1371, 0.2094, 0.3668, 0.6289", \
            "0.1458, 0.1617, 0.1976, 0.2707, 0.4288, 0.6907", \
            "0.2481, 0.2696, 0.3191, 0.3986, 0.556, 0.8176", \
            "0.3273, 0.3517, 0.4121, 0.5052, 0.6667, 0.9297" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0209, 0.03089, 0.06614, 0.1653, 0.3949, 0.7789", \
            "0.02157, 0.03142, 0.06649, 0.1655, 0.3952, 0.779", \
            "0.03407, 0.04327, 0.07352, 0.1678, 0.3954, 0.7791", \
            "0.06275, 0.07397, 0.1035, 0.1822, 0.4004, 0.7817", \
            "0.08874, 0.1011, 0.1362, 0.2081, 0.4137, 0.7886" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.07384, 0.08726, 0.1192, 0.183, 0.3156, 0.5358", \
            "0.09992, 0.113, 0.1447, 0.2087, 0.3417, 0.5613", \
            "0.1515, 0.167, 0.2021, 0.268, 0.4018, 0.6212", \
            "0.2443, 0.2649, 0.3116, 0.3849, 0.5196, 0.7391", \
            "0.3136, 0.3372, 0.3938, 0.4797, 0.6203, 0.8416" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02322, 0.03236, 0.0614, 0.1383, 0.3184, 0.623", \
            "0.0231, 0.0324, 0.06143, 0.1384, 0.3184, 0.6228", \
            "0.03538, 0.04366, 0.06948, 0.1424, 0.3199, 0.6231", \
            "0.06299, 0.07274, 0.09791, 0.1594, 0.3272, 0.6277", \
            "0.08795, 0.09917, 0.1283, 0.1862, 0.3431, 0.6357" \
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
            "0.09302, 0.106, 0.1385, 0.2108, 0.3684, 0.6314", \
            "0.1201, 0.133, 0.1657, 0.2384, 0.3961, 0.6582", \
            "0.1581, 0.171, 0.2035, 0.2757, 0.4348, 0.697", \
            "0.2233, 0.2367, 0.2698, 0.3427, 0.5014, 0.7633", \
            "0.2653, 0.2798, 0.3141, 0.3877, 0.5471, 0.809" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0213, 0.03135, 0.06645, 0.1654, 0.3949, 0.7791", \
            "0.02128, 0.03141, 0.06659, 0.1655, 0.3951, 0.779", \
            "0.02115, 0.0312, 0.06636, 0.1653, 0.3953, 0.7791", \
            "0.02365, 0.03346, 0.06765, 0.1661, 0.395, 0.7786", \
            "0.02773, 0.0374, 0.07025, 0.168, 0.396, 0.7788" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1071, 0.1204, 0.1523, 0.2163, 0.3492, 0.5689", \
            "0.1325, 0.1459, 0.1779, 0.2422, 0.3747, 0.5943", \
            "0.1723, 0.1855, 0.2172, 0.281, 0.4151, 0.6348", \
            "0.255, 0.2684, 0.3006, 0.3651, 0.4993, 0.7187", \
            "0.3227, 0.3368, 0.3701, 0.4356, 0.5716, 0.7922" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02371, 0.03288, 0.06176, 0.1384, 0.3184, 0.623", \
            "0.02372, 0.03293, 0.06192, 0.1387, 0.3187, 0.6229", \
            "0.02332, 0.03253, 0.06132, 0.1382, 0.3185, 0.6231", \
            "0.02503, 0.03416, 0.06268, 0.1392, 0.3187, 0.6221", \
            "0.02878, 0.0376, 0.06525, 0.1415, 0.3223, 0.6244" \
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
            "0.09302, 0.106, 0.1385, 0.2108, 0.3684, 0.6314", \
            "0.1201, 0.133, 0.1657, 0.2384, 0.3961, 0.6582", \
            "0.1581, 0.171, 0.2035, 0.2757, 0.4348, 0.697", \
            "0.2481, 0.2696, 0.3191, 0.3986, 0.556, 0.8176", \
            "0.3273, 0.3517, 0.4121, 0.5052, 0.6667, 0.9297" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0213, 0.03135, 0.06645, 0.1654, 0.3949, 0.7791", \
            "0.02157, 0.03142, 0.06659, 0.1655, 0.3952, 0.779", \
            "0.03407, 0.04327, 0.07352, 0.1678, 0.3954, 0.7791", \
            "0.06275, 0.07397, 0.1035, 0.1822, 0.4004, 0.7817", \
            "0.08874, 0.1011, 0.1362, 0.2081, 0.4137, 0.7886" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1071, 0.1204, 0.1523, 0.2163, 0.3492, 0.5689", \
            "0.1325, 0.1459, 0.1779, 0.2422, 0.3747, 0.5943", \
            "0.1723, 0.1855, 0.2172, 0.281, 0.4151, 0.6348", \
            "0.255, 0.2684, 0.3116, 0.3849, 0.5196, 0.7391", \
            "0.3227, 0.3372, 0.3938, 0.4797, 0.6203, 0.8416" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02371, 0.03288, 0.06176, 0.1384, 0.3184, 0.623", \
            "0.02372, 0.03293, 0.06192, 0.1387, 0.3187, 0.6229", \
            "0.03538, 0.04366, 0.06948, 0.1424, 0.3199, 0.6231", \
            "0.06299, 0.07274, 0.09791, 0.1594, 0.3272, 0.6277", \
            "0.08795, 0.09917, 0.1283, 0.1862, 0.3431, 0.6357" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01369, 0.01371, 0.01419, 0.0146, 0.0149, 0.01487", \
            "0.01357, 0.01351, 0.0139, 0.01432, 0.0144, 0.01447", \
            "0.0149, 0.01441, 0.01436, 0.0147, 0.01512, 0.01528", \
            "0.02413, 0.02235, 0.02103, 0.02063, 0.02069, 0.02083", \
            "0.03725, 0.03448, 0.03178, 0.03057, 0.0302, 0.03016" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01993, 0.01987, 0.02034, 0.02081, 0.02097, 0.02076", \
            "0.01986, 0.01964, 0.02009, 0.02062, 0.0207, 0.02054", \
            "0.02141, 0.0207, 0.02066, 0.02109, 0.02147, 0.02144", \
            "0.03084, 0.02886, 0.02742, 0.02718, 0.02738, 0.02751", \
            "0.04387, 0.04101, 0.03804, 0.03702, 0.03686, 0.03693" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01132, 0.01134, 0.01184, 0.01227, 0.01255, 0.01255", \
            "0.01115, 0.01111, 0.0115, 0.01193, 0.01199, 0.01207", \
            "0.01248, 0.01199, 0.01194, 0.01228, 0.01265, 0.01281", \
            "0.02172, 0.01994, 0.01862, 0.01821, 0.01827, 0.01841", \
            "0.03484, 0.03208, 0.02937, 0.02815, 0.02778, 0.02774" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02227, 0.02225, 0.0227, 0.0232, 0.02335, 0.02311", \
            "0.02216, 0.02195, 0.02241, 0.02294, 0.02293, 0.02282", \
            "0.02369, 0.02298, 0.02295, 0.0234, 0.02379, 0.02377", \
            "0.03309, 0.03111, 0.02968, 0.02946, 0.02968, 0.02982", \
            "0.04611, 0.04326, 0.0403, 0.03929, 0.03916, 0.03924" \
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
            "0.01021, 0.01035, 0.01098, 0.01131, 0.01174, 0.01174", \
            "0.01016, 0.01009, 0.0105, 0.01106, 0.01119, 0.01128", \
            "0.01422, 0.0134, 0.01316, 0.01343, 0.01396, 0.01412", \
            "0.03416, 0.03172, 0.0297, 0.02906, 0.02904, 0.02914", \
            "0.06142, 0.05802, 0.05404, 0.05235, 0.05175, 0.05163" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02479, 0.0248, 0.02543, 0.02582, 0.02572, 0.02547", \
            "0.02488, 0.02471, 0.0252, 0.02586, 0.02581, 0.02569", \
            "0.02933, 0.02829, 0.02809, 0.02846, 0.02901, 0.02897", \
            "0.0495, 0.04693, 0.0447, 0.04425, 0.04435, 0.04444", \
            "0.07661, 0.07329, 0.06898, 0.06745, 0.06709, 0.06707" \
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
            "0.02598, 0.02604, 0.02642, 0.02683, 0.02702, 0.02721", \
            "0.02632, 0.02632, 0.02676, 0.02719, 0.02713, 0.02722", \
            "0.02813, 0.02812, 0.02855, 0.02904, 0.02931, 0.02945", \
            "0.03702, 0.03682, 0.0371, 0.03759, 0.03805, 0.03791", \
            "0.0495, 0.04903, 0.04903, 0.04944, 0.04988, 0.05" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.0177, 0.01765, 0.01807, 0.0185, 0.01881, 0.01905", \
            "0.01755, 0.01738, 0.01788, 0.01834, 0.01812, 0.01823", \
            "0.01887, 0.01871, 0.0192, 0.01972, 0.02018, 0.02027", \
            "0.02777, 0.02741, 0.02767, 0.02819, 0.0286, 0.02877", \
            "0.04154, 0.04091, 0.04095, 0.0414, 0.04185, 0.04201" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01809, 0.01819, 0.0187, 0.01907, 0.01938, 0.01947", \
            "0.01824, 0.0182, 0.01863, 0.01913, 0.01916, 0.01925", \
            "0.02118, 0.02076, 0.02086, 0.02124, 0.02164, 0.02179", \
            "0.03559, 0.03427, 0.0334, 0.03332, 0.03354, 0.03353", \
            "0.05546, 0.05353, 0.05154, 0.05089, 0.05082, 0.05081" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02124, 0.02123, 0.02175, 0.02216, 0.02227, 0.02226", \
            "0.02122, 0.02105, 0.02154, 0.0221, 0.02196, 0.02196", \
            "0.0241, 0.0235, 0.02364, 0.02409, 0.0246, 0.02462", \
            "0.03863, 0.03717, 0.03618, 0.03622, 0.03647, 0.0366", \
            "0.05907, 0.0571, 0.05497, 0.05443, 0.05447, 0.05454" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003219;
      rise_capacitance : 0.003249;
      rise_capacitance_range (0.002918, 0.003577);
      fall_capacitance : 0.003188;
      fall_capacitance_range (0.002854, 0.003522);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002244");
        }
        fall_power (scalar) {
          values ("0.002272");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003191;
      rise_capacitance : 0.003222;
      rise_capacitance_range (0.002834, 0.003605);
      fall_capacitance : 0.00316;
      fall_capacitance_range (0.00277, 0.00355);
      internal_power () {
        rise_power (scalar) {
          values ("-0.00269");
        }
        fall_power (scalar) {
          values ("0.002709");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006622;
      rise_capacitance : 0.006589;
      rise_capacitance_range (0.005213, 0.007957);
      fall_capacitance : 0.006655;
      fall_capacitance_range (0.005388, 0.007957);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001221");
        }
        fall_power (scalar) {
          values ("0.01049");
        }
      }
    }
  }
}
