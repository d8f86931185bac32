/* flintmux_mux2tg_2_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_2_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_mux2tg_2_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_mux2tg_2_fast_1p32V_m40C;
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
  cell (flintmux_mux2tg_2) {
    area : 23.5872;
    cell_footprint : "mux2tg";
    cell_leakage_power : 429.7;
    leakage_power () {
      value : 546.4;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 512.4;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 542.1;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 296.6;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 433.5;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 505.6;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 370.2;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 230.7;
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
            "0.08563, 0.09932, 0.1337, 0.2069, 0.3644, 0.6266", \
            "0.1156, 0.1292, 0.1636, 0.2373, 0.3957, 0.6579", \
            "0.1799, 0.195, 0.2313, 0.3058, 0.4643, 0.7264", \
            "0.3078, 0.3278, 0.3747, 0.4557, 0.6146, 0.8765", \
            "0.4041, 0.4277, 0.4852, 0.5779, 0.7407, 1.003" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02408, 0.03451, 0.06977, 0.1676, 0.3963, 0.7803", \
            "0.02409, 0.03468, 0.06997, 0.1676, 0.3966, 0.7803", \
            "0.03004, 0.0405, 0.07424, 0.1694, 0.3965, 0.7803", \
            "0.05247, 0.06418, 0.09702, 0.182, 0.4012, 0.7822", \
            "0.07584, 0.08855, 0.1248, 0.2038, 0.4112, 0.7866" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.09895, 0.1134, 0.1483, 0.2149, 0.3486, 0.5677", \
            "0.1287, 0.1431, 0.178, 0.245, 0.3795, 0.5993", \
            "0.1936, 0.2091, 0.246, 0.3144, 0.4493, 0.6691", \
            "0.3146, 0.3342, 0.38, 0.4567, 0.5948, 0.8149", \
            "0.4009, 0.4237, 0.4786, 0.5663, 0.7106, 0.932" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02815, 0.03792, 0.06773, 0.1438, 0.3218, 0.6255", \
            "0.02819, 0.03802, 0.06796, 0.1441, 0.3223, 0.6256", \
            "0.0341, 0.04374, 0.07264, 0.1462, 0.3228, 0.6256", \
            "0.05652, 0.06663, 0.09525, 0.1631, 0.3313, 0.6294", \
            "0.07986, 0.09066, 0.1212, 0.1861, 0.3449, 0.6361" \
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
            "0.08294, 0.09648, 0.1306, 0.2038, 0.3613, 0.6234", \
            "0.1136, 0.1271, 0.1613, 0.2349, 0.3932, 0.6554", \
            "0.179, 0.194, 0.2303, 0.3048, 0.4632, 0.7253", \
            "0.307, 0.3271, 0.3741, 0.455, 0.6139, 0.8759", \
            "0.4033, 0.4269, 0.4845, 0.5772, 0.7399, 1.002" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02353, 0.03399, 0.06938, 0.1675, 0.3963, 0.7803", \
            "0.02364, 0.03415, 0.0696, 0.1676, 0.3966, 0.7802", \
            "0.02998, 0.04039, 0.07411, 0.1693, 0.3965, 0.7803", \
            "0.05265, 0.06435, 0.09711, 0.182, 0.4012, 0.7823", \
            "0.07602, 0.08871, 0.125, 0.2038, 0.4112, 0.7867" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.102, 0.1165, 0.1513, 0.2181, 0.3518, 0.5708", \
            "0.1311, 0.1456, 0.1804, 0.2475, 0.3821, 0.6018", \
            "0.1949, 0.2104, 0.2473, 0.3158, 0.4507, 0.6705", \
            "0.315, 0.3346, 0.3804, 0.4571, 0.5952, 0.8154", \
            "0.4011, 0.4239, 0.4786, 0.5663, 0.7106, 0.9321" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02824, 0.03801, 0.06784, 0.1438, 0.3218, 0.6255", \
            "0.02828, 0.03812, 0.06809, 0.1442, 0.3223, 0.6256", \
            "0.03404, 0.04373, 0.07271, 0.1464, 0.3228, 0.6256", \
            "0.05624, 0.06637, 0.09513, 0.163, 0.3314, 0.6296", \
            "0.07961, 0.09041, 0.1211, 0.1859, 0.345, 0.6362" \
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
            "0.06979, 0.0834, 0.1177, 0.1909, 0.3485, 0.611", \
            "0.09819, 0.1116, 0.1457, 0.2191, 0.3768, 0.6389", \
            "0.1538, 0.17, 0.2075, 0.2825, 0.4407, 0.7028", \
            "0.2557, 0.2769, 0.3278, 0.4103, 0.5687, 0.8306", \
            "0.3323, 0.3558, 0.4166, 0.5137, 0.6766, 0.9395" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02283, 0.0334, 0.06911, 0.1674, 0.3963, 0.7803", \
            "0.02291, 0.03361, 0.06942, 0.1676, 0.3963, 0.7804", \
            "0.03453, 0.0449, 0.07691, 0.1707, 0.397, 0.7802", \
            "0.06094, 0.07386, 0.1075, 0.1871, 0.4032, 0.7838", \
            "0.08633, 0.0997, 0.1393, 0.2151, 0.4172, 0.7905" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.08868, 0.1032, 0.1381, 0.205, 0.3389, 0.5588", \
            "0.1143, 0.1286, 0.1634, 0.2303, 0.3645, 0.5843", \
            "0.1729, 0.189, 0.2267, 0.2961, 0.4311, 0.6507", \
            "0.2801, 0.3008, 0.3499, 0.4275, 0.5649, 0.7852", \
            "0.363, 0.3864, 0.4448, 0.5359, 0.6798, 0.9011" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02733, 0.03721, 0.06732, 0.1436, 0.3219, 0.6256", \
            "0.027, 0.03711, 0.06746, 0.1439, 0.322, 0.6255", \
            "0.0383, 0.04758, 0.07544, 0.1482, 0.3234, 0.6257", \
            "0.06652, 0.07735, 0.1055, 0.1682, 0.3338, 0.6322", \
            "0.09285, 0.1047, 0.1371, 0.1974, 0.3504, 0.6398" \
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
            "0.09801, 0.1117, 0.1459, 0.2192, 0.3774, 0.6394", \
            "0.1292, 0.1429, 0.1772, 0.2509, 0.4098, 0.672", \
            "0.1881, 0.2017, 0.2357, 0.3087, 0.4678, 0.7301", \
            "0.2818, 0.2963, 0.3315, 0.4054, 0.5638, 0.825", \
            "0.3453, 0.3611, 0.398, 0.4731, 0.6335, 0.8967" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02438, 0.03478, 0.06997, 0.1677, 0.3962, 0.7803", \
            "0.02443, 0.0349, 0.07009, 0.1677, 0.3966, 0.7804", \
            "0.02473, 0.03503, 0.06957, 0.1672, 0.3966, 0.7804", \
            "0.02863, 0.03867, 0.07241, 0.1683, 0.3955, 0.7785", \
            "0.03367, 0.04372, 0.07606, 0.1716, 0.3995, 0.7816" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1048, 0.1193, 0.1541, 0.2209, 0.3549, 0.5739", \
            "0.1362, 0.1507, 0.1856, 0.2527, 0.388, 0.6077", \
            "0.1977, 0.2119, 0.2462, 0.3125, 0.4476, 0.6674", \
            "0.3026, 0.3172, 0.3524, 0.4197, 0.5544, 0.7732", \
            "0.3804, 0.3958, 0.4323, 0.5008, 0.6383, 0.8607" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02825, 0.03808, 0.06792, 0.1438, 0.3219, 0.6254", \
            "0.02826, 0.03806, 0.06794, 0.1441, 0.3222, 0.6255", \
            "0.02782, 0.03749, 0.06683, 0.1431, 0.322, 0.6256", \
            "0.03059, 0.04015, 0.06941, 0.1445, 0.3209, 0.6225", \
            "0.03519, 0.04444, 0.07283, 0.1477, 0.3268, 0.6288" \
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
            "0.09801, 0.1117, 0.1459, 0.2192, 0.3774, 0.6394", \
            "0.1292, 0.1429, 0.1772, 0.2509, 0.4098, 0.672", \
            "0.1881, 0.2017, 0.2357, 0.3087, 0.4678, 0.7301", \
            "0.2818, 0.2963, 0.3315, 0.4103, 0.5687, 0.8306", \
            "0.3453, 0.3611, 0.4166, 0.5137, 0.6766, 0.9395" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02438, 0.03478, 0.06997, 0.1677, 0.3963, 0.7803", \
            "0.02443, 0.0349, 0.07009, 0.1677, 0.3966, 0.7804", \
            "0.03453, 0.0449, 0.07691, 0.1707, 0.397, 0.7804", \
            "0.06094, 0.07386, 0.1075, 0.1871, 0.4032, 0.7838", \
            "0.08633, 0.0997, 0.1393, 0.2151, 0.4172, 0.7905" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.1048, 0.1193, 0.1541, 0.2209, 0.3549, 0.5739", \
            "0.1362, 0.1507, 0.1856, 0.2527, 0.388, 0.6077", \
            "0.1977, 0.2119, 0.2462, 0.3125, 0.4476, 0.6674", \
            "0.3026, 0.3172, 0.3524, 0.4275, 0.5649, 0.7852", \
            "0.3804, 0.3958, 0.4448, 0.5359, 0.6798, 0.9011" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02825, 0.03808, 0.06792, 0.1438, 0.3219, 0.6256", \
            "0.02826, 0.03806, 0.06794, 0.1441, 0.3222, 0.6255", \
            "0.0383, 0.04758, 0.07544, 0.1482, 0.3234, 0.6257", \
            "0.06652, 0.07735, 0.1055, 0.1682, 0.3338, 0.6322", \
            "0.09285, 0.1047, 0.1371, 0.1974, 0.3504, 0.6398" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01809, 0.01808, 0.01866, 0.01919, 0.01955, 0.01955", \
            "0.01797, 0.01791, 0.01833, 0.01889, 0.01894, 0.01906", \
            "0.0198, 0.01931, 0.01921, 0.01959, 0.02021, 0.02042", \
            "0.03087, 0.0291, 0.0276, 0.02704, 0.02711, 0.02726", \
            "0.04691, 0.04414, 0.04108, 0.03951, 0.03894, 0.03886" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02722, 0.02714, 0.02765, 0.02819, 0.02819, 0.02794", \
            "0.02731, 0.02697, 0.02736, 0.02795, 0.02794, 0.02782", \
            "0.0295, 0.02863, 0.02841, 0.02883, 0.02925, 0.02923", \
            "0.04113, 0.039, 0.0371, 0.03659, 0.03672, 0.03685", \
            "0.05734, 0.05435, 0.0507, 0.04913, 0.04871, 0.04869" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.01363, 0.01367, 0.01428, 0.01483, 0.01519, 0.01523", \
            "0.01349, 0.01345, 0.0139, 0.01447, 0.01463, 0.01475", \
            "0.01532, 0.01483, 0.01474, 0.01512, 0.01573, 0.01594", \
            "0.02639, 0.02462, 0.02311, 0.02255, 0.02262, 0.02278", \
            "0.04242, 0.03965, 0.03658, 0.03502, 0.03445, 0.03437" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03164, 0.03163, 0.03213, 0.03264, 0.03273, 0.03234", \
            "0.03176, 0.03142, 0.0318, 0.0324, 0.0323, 0.03221", \
            "0.03391, 0.03304, 0.03282, 0.03324, 0.03366, 0.03365", \
            "0.04551, 0.0434, 0.04151, 0.041, 0.04113, 0.04127", \
            "0.06174, 0.05875, 0.0551, 0.05354, 0.05312, 0.0531" \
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
            "0.01182, 0.01204, 0.01285, 0.01333, 0.01355, 0.01373", \
            "0.01091, 0.01094, 0.01151, 0.01214, 0.01224, 0.01233", \
            "0.01421, 0.01353, 0.01344, 0.01386, 0.01432, 0.01453", \
            "0.03353, 0.03128, 0.02942, 0.02894, 0.029, 0.02917", \
            "0.06097, 0.05775, 0.05393, 0.0524, 0.05194, 0.05191" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.03555, 0.03559, 0.03629, 0.03686, 0.03684, 0.03599", \
            "0.03492, 0.03471, 0.03527, 0.03592, 0.03573, 0.03556", \
            "0.03897, 0.0379, 0.03765, 0.03809, 0.03843, 0.03842", \
            "0.05908, 0.05652, 0.05408, 0.05359, 0.05375, 0.05388", \
            "0.08673, 0.08341, 0.07877, 0.07709, 0.07674, 0.07675" \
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
            "0.03851, 0.0387, 0.039, 0.03938, 0.04001, 0.03969", \
            "0.03917, 0.03911, 0.03946, 0.03999, 0.04001, 0.04017", \
            "0.0422, 0.04206, 0.04235, 0.0428, 0.04343, 0.0436", \
            "0.05619, 0.05578, 0.05575, 0.05614, 0.05654, 0.05678", \
            "0.07702, 0.07629, 0.07586, 0.07603, 0.07649, 0.07695" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02209, 0.02207, 0.0224, 0.02295, 0.02348, 0.02359", \
            "0.02261, 0.0223, 0.02268, 0.02325, 0.02319, 0.02334", \
            "0.02527, 0.0249, 0.02522, 0.02577, 0.02627, 0.02644", \
            "0.03884, 0.03822, 0.03824, 0.0387, 0.03917, 0.0394", \
            "0.05952, 0.05856, 0.0581, 0.05824, 0.05873, 0.05918" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02516, 0.02537, 0.02593, 0.02636, 0.02678, 0.02671", \
            "0.02504, 0.02503, 0.02549, 0.02607, 0.02613, 0.02625", \
            "0.02821, 0.02779, 0.02789, 0.02833, 0.02887, 0.02906", \
            "0.04486, 0.04353, 0.04259, 0.04254, 0.04277, 0.04297", \
            "0.06899, 0.06702, 0.06489, 0.06421, 0.06421, 0.06443" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3, 0.6");
          values ( \
            "0.02882, 0.02883, 0.02934, 0.0299, 0.03016, 0.02979", \
            "0.02877, 0.02851, 0.02897, 0.02958, 0.02946, 0.02945", \
            "0.03212, 0.0314, 0.03143, 0.03193, 0.03235, 0.03243", \
            "0.04896, 0.04737, 0.04616, 0.04615, 0.04646, 0.04664", \
            "0.07312, 0.07098, 0.06844, 0.06767, 0.06774, 0.06796" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005401;
      rise_capacitance : 0.005401;
      rise_capacitance_range (0.0054, 0.005401);
      fall_capacitance : 0.005401;
      fall_capacitance_range (0.005401, 0.005401);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001839");
        }
        fall_power (scalar) {
          values ("0.009747");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005479;
      rise_capacitance : 0.005478;
      rise_capacitance_range (0.005415, 0.005541);
      fall_capacitance : 0.005479;
      fall_capacitance_range (0.005416, 0.005542);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0008116");
        }
        fall_power (scalar) {
          values ("0.008687");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01172;
      rise_capacitance : 0.01172;
      rise_capacitance_range (0.009874, 0.01357);
      fall_capacitance : 0.01172;
      fall_capacitance_range (0.009874, 0.01357);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002912");
        }
        fall_power (scalar) {
          values ("0.01761");
        }
      }
    }
  }
}
