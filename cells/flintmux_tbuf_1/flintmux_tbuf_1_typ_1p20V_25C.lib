/* flintmux_tbuf_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tbuf_1_typ_1p20V_25C) {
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
  operating_conditions (flintmux_tbuf_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_tbuf_1_typ_1p20V_25C;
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
    cell_leakage_power : 172.1;
    leakage_power () {
      value : 232.8;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 117.1;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 203.7;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 135;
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
            "0.06179, 0.08672, 0.1698, 0.3849, 0.8688, 1.672", \
            "0.09652, 0.1207, 0.2043, 0.4209, 0.9035, 1.707", \
            "0.1675, 0.1959, 0.2792, 0.4954, 0.9784, 1.782", \
            "0.3378, 0.3856, 0.5016, 0.724, 1.207, 2.01", \
            "0.4534, 0.515, 0.6716, 0.9366, 1.426, 2.229" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02726, 0.05705, 0.1694, 0.4689, 1.143, 2.266", \
            "0.03, 0.05822, 0.1698, 0.4692, 1.143, 2.266", \
            "0.04533, 0.06874, 0.1721, 0.4696, 1.143, 2.266", \
            "0.09026, 0.124, 0.2165, 0.4817, 1.145, 2.266", \
            "0.1343, 0.1773, 0.2921, 0.5355, 1.158, 2.268" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06057, 0.07763, 0.1313, 0.2696, 0.5807, 1.097", \
            "0.09479, 0.1124, 0.167, 0.3065, 0.6163, 1.132", \
            "0.1648, 0.1873, 0.2454, 0.384, 0.6935, 1.209", \
            "0.3351, 0.3751, 0.4686, 0.628, 0.9405, 1.455", \
            "0.4316, 0.4857, 0.616, 0.825, 1.162, 1.68" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01922, 0.03686, 0.105, 0.2881, 0.7005, 1.387", \
            "0.02275, 0.03934, 0.106, 0.2888, 0.7005, 1.387", \
            "0.03725, 0.05227, 0.1117, 0.2909, 0.701, 1.387", \
            "0.08349, 0.1067, 0.1667, 0.3173, 0.7079, 1.389", \
            "0.1293, 0.1612, 0.2404, 0.3903, 0.7429, 1.4" \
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
            "0.0391, 0.06119, 0.142, 0.3571, 0.8391, 1.642", \
            "0.07075, 0.101, 0.1878, 0.4034, 0.8854, 1.689", \
            "0.1063, 0.1697, 0.3042, 0.5363, 1.021, 1.824", \
            "0.009172, 0.1629, 0.5373, 0.9418, 1.502, 2.325", \
            "-0.4365, -0.1743, 0.4677, 1.227, 1.968, 2.875" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02814, 0.05746, 0.1696, 0.4694, 1.144, 2.268", \
            "0.0421, 0.07121, 0.1748, 0.4701, 1.144, 2.268", \
            "0.09402, 0.138, 0.2236, 0.485, 1.146, 2.268", \
            "0.2253, 0.3431, 0.5373, 0.6843, 1.239, 2.302", \
            "0.3321, 0.4813, 0.9018, 1.116, 1.491, 2.45" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05716, 0.07247, 0.1249, 0.2632, 0.5766, 1.093", \
            "0.0912, 0.1072, 0.1602, 0.3001, 0.6093, 1.125", \
            "0.1509, 0.17, 0.2258, 0.3647, 0.6743, 1.19", \
            "0.2722, 0.3075, 0.3873, 0.5382, 0.8505, 1.367", \
            "0.3095, 0.3653, 0.4826, 0.6678, 0.9954, 1.515" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01881, 0.03693, 0.105, 0.2883, 0.7007, 1.388", \
            "0.02004, 0.03805, 0.1057, 0.2886, 0.7008, 1.388", \
            "0.02587, 0.04304, 0.1079, 0.2899, 0.7011, 1.388", \
            "0.05251, 0.07321, 0.1346, 0.3013, 0.704, 1.389", \
            "0.08664, 0.1145, 0.1839, 0.3405, 0.7205, 1.394" \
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
            "0.04172, 0.04172, 0.04172, 0.04172, 0.04172, 0.04172", \
            "0.06773, 0.06773, 0.06773, 0.06773, 0.06773, 0.06773", \
            "0.1063, 0.1063, 0.1063, 0.1063, 0.1063, 0.1063", \
            "0.2044, 0.2044, 0.2044, 0.2044, 0.2044, 0.2044", \
            "0.2656, 0.2656, 0.2656, 0.2656, 0.2656, 0.2656" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02239, 0.02239, 0.02239, 0.02239, 0.02239, 0.02239", \
            "0.04029, 0.04029, 0.04029, 0.04029, 0.04029, 0.04029", \
            "0.08062, 0.08062, 0.08062, 0.08062, 0.08062, 0.08062", \
            "0.2429, 0.2429, 0.2429, 0.2429, 0.2429, 0.2429", \
            "0.4558, 0.4558, 0.4558, 0.4558, 0.4558, 0.4558" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02365, 0.02365, 0.02365, 0.02365, 0.02365, 0.02365", \
            "0.02534, 0.02534, 0.02534, 0.02534, 0.02534, 0.02534", \
            "0.03704, 0.03704, 0.03704, 0.03704, 0.03704, 0.03704", \
            "0.1884, 0.1884, 0.1884, 0.1884, 0.1884, 0.1884", \
            "0.4933, 0.4933, 0.4933, 0.4933, 0.4933, 0.4933" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02443, 0.02443, 0.02443, 0.02443, 0.02443, 0.02443", \
            "0.07045, 0.07045, 0.07045, 0.07045, 0.07045, 0.07045", \
            "0.2249, 0.2249, 0.2249, 0.2249, 0.2249, 0.2249", \
            "0.9824, 0.9824, 0.9824, 0.9824, 0.9824, 0.9824", \
            "2.158, 2.158, 2.158, 2.158, 2.158, 2.158" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0046, 0.005021, 0.005364, 0.00557, 0.005393, 0.005286", \
            "0.004076, 0.004346, 0.00479, 0.005238, 0.005242, 0.005257", \
            "0.004945, 0.005071, 0.005411, 0.00573, 0.005923, 0.00599", \
            "0.01374, 0.01349, 0.01353, 0.01384, 0.01412, 0.01429", \
            "0.02748, 0.02686, 0.02629, 0.02628, 0.02646, 0.02662" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01119, 0.0116, 0.01188, 0.01195, 0.01123, 0.01207", \
            "0.01074, 0.01107, 0.01148, 0.01184, 0.01192, 0.01196", \
            "0.01151, 0.01166, 0.01206, 0.01239, 0.01253, 0.01256", \
            "0.02046, 0.02014, 0.02015, 0.02058, 0.02091, 0.02107", \
            "0.03464, 0.03403, 0.03336, 0.03334, 0.03366, 0.03386" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01572, 0.01572, 0.01567, 0.01536, 0.01567, 0.01566", \
            "0.01553, 0.01553, 0.01559, 0.01565, 0.01565, 0.01564", \
            "0.01692, 0.01683, 0.01681, 0.01685, 0.01685, 0.01685", \
            "0.0265, 0.02633, 0.02534, 0.02519, 0.02517, 0.02516", \
            "0.03958, 0.03973, 0.03851, 0.03719, 0.03708, 0.03706" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01566, 0.01566, 0.01564, 0.01546, 0.0151, 0.01516", \
            "0.01546, 0.01546, 0.01551, 0.01582, 0.01586, 0.01586", \
            "0.01653, 0.01654, 0.01655, 0.01658, 0.01664, 0.01664", \
            "0.0244, 0.02442, 0.02445, 0.02446, 0.0245, 0.0245", \
            "0.03597, 0.03598, 0.03601, 0.03607, 0.03611, 0.03612" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00459;
      rise_capacitance : 0.004592;
      rise_capacitance_range (0.00458, 0.004603);
      fall_capacitance : 0.004588;
      fall_capacitance_range (0.004587, 0.004588);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0004776");
        }
        fall_power (scalar) {
          values ("0.007432");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00717;
      rise_capacitance : 0.007161;
      rise_capacitance_range (0.007133, 0.007188);
      fall_capacitance : 0.007179;
      fall_capacitance_range (0.007148, 0.00721);
    }
  }
}
