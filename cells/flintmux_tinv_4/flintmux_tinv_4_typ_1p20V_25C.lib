/* flintmux_tinv_4_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_4_typ_1p20V_25C) {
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
  operating_conditions (flintmux_tinv_4_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_tinv_4_typ_1p20V_25C;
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
  cell (flintmux_tinv_4) {
    area : 19.9584;
    cell_footprint : "tinv";
    cell_leakage_power : 232.7;
    leakage_power () {
      value : 343.7;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 118.3;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 374.4;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 94.31;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.004;
      three_state : "TE_B";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03726, 0.06938, 0.1785, 0.4648, 1.108, 2.179", \
            "0.06027, 0.1, 0.2139, 0.5019, 1.145, 2.217", \
            "0.08968, 0.1541, 0.3053, 0.6078, 1.253, 2.325", \
            "0.1418, 0.2527, 0.5126, 0.95, 1.672, 2.759", \
            "0.1787, 0.3256, 0.6696, 1.249, 2.134, 3.312" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02796, 0.06773, 0.2175, 0.6169, 1.515, 3.013", \
            "0.04598, 0.08195, 0.2234, 0.6208, 1.519, 3.016", \
            "0.07958, 0.1285, 0.2646, 0.6343, 1.52, 3.017", \
            "0.1652, 0.2467, 0.4454, 0.8195, 1.622, 3.05", \
            "0.2547, 0.3622, 0.6204, 1.073, 1.879, 3.222" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03064, 0.05124, 0.1208, 0.3046, 0.7175, 1.405", \
            "0.05276, 0.08404, 0.1637, 0.3495, 0.7626, 1.45", \
            "0.07855, 0.132, 0.2515, 0.4675, 0.8888, 1.577", \
            "0.12, 0.2184, 0.4369, 0.7872, 1.328, 2.071", \
            "0.1427, 0.2768, 0.576, 1.054, 1.753, 2.626" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01856, 0.04239, 0.1339, 0.3783, 0.928, 1.844", \
            "0.03638, 0.06043, 0.1456, 0.3846, 0.9331, 1.849", \
            "0.06732, 0.1025, 0.1946, 0.4167, 0.942, 1.85", \
            "0.151, 0.216, 0.3613, 0.6192, 1.116, 1.954", \
            "0.2385, 0.3292, 0.5269, 0.852, 1.393, 2.215" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03906, 0.06812, 0.1753, 0.4615, 1.103, 2.172", \
            "0.0669, 0.1024, 0.2139, 0.4987, 1.14, 2.21", \
            "0.09234, 0.1492, 0.2883, 0.5853, 1.228, 2.298", \
            "0.06229, 0.1925, 0.4529, 0.8599, 1.562, 2.645", \
            "-0.07421, 0.1363, 0.5373, 1.098, 1.93, 3.081" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0271, 0.06659, 0.2159, 0.6153, 1.514, 3.012", \
            "0.03762, 0.07577, 0.2193, 0.6158, 1.514, 3.012", \
            "0.06675, 0.1099, 0.2474, 0.6251, 1.515, 3.012", \
            "0.1663, 0.2347, 0.3974, 0.7558, 1.583, 3.034", \
            "0.2807, 0.3763, 0.5813, 0.9625, 1.763, 3.148" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.07139, 0.09173, 0.1611, 0.3448, 0.7595, 1.447", \
            "0.1071, 0.1283, 0.1983, 0.3822, 0.7944, 1.481", \
            "0.161, 0.1853, 0.2571, 0.4412, 0.8536, 1.541", \
            "0.2568, 0.2914, 0.3719, 0.5572, 0.9701, 1.658", \
            "0.3214, 0.3664, 0.4594, 0.6489, 1.063, 1.75" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01908, 0.04209, 0.1318, 0.3759, 0.9255, 1.842", \
            "0.02053, 0.04321, 0.1324, 0.3761, 0.9256, 1.842", \
            "0.02584, 0.04733, 0.1337, 0.3767, 0.9257, 1.842", \
            "0.0419, 0.06256, 0.1409, 0.378, 0.9266, 1.842", \
            "0.05762, 0.07924, 0.1534, 0.3819, 0.9275, 1.843" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.05042, 0.05042, 0.05042, 0.05042, 0.05042, 0.05042", \
            "0.07915, 0.07915, 0.07915, 0.07915, 0.07915, 0.07915", \
            "0.1214, 0.1214, 0.1214, 0.1214, 0.1214, 0.1214", \
            "0.2009, 0.2009, 0.2009, 0.2009, 0.2009, 0.2009", \
            "0.2558, 0.2558, 0.2558, 0.2558, 0.2558, 0.2558" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02868, 0.02868, 0.02868, 0.02868, 0.02868, 0.02868", \
            "0.04506, 0.04506, 0.04506, 0.04506, 0.04506, 0.04506", \
            "0.08265, 0.08265, 0.08265, 0.08265, 0.08265, 0.08265", \
            "0.1924, 0.1924, 0.1924, 0.1924, 0.1924, 0.1924", \
            "0.3054, 0.3054, 0.3054, 0.3054, 0.3054, 0.3054" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02766, 0.02766, 0.02766, 0.02766, 0.02766, 0.02766", \
            "0.0271, 0.0271, 0.0271, 0.0271, 0.0271, 0.0271", \
            "0.03543, 0.03543, 0.03543, 0.03543, 0.03543, 0.03543", \
            "0.07537, 0.07537, 0.07537, 0.07537, 0.07537, 0.07537", \
            "0.1288, 0.1288, 0.1288, 0.1288, 0.1288, 0.1288" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.02905, 0.02905, 0.02905, 0.02905, 0.02905, 0.02905", \
            "0.07748, 0.07748, 0.07748, 0.07748, 0.07748, 0.07748", \
            "0.2351, 0.2351, 0.2351, 0.2351, 0.2351, 0.2351", \
            "0.8703, 0.8703, 0.8703, 0.8703, 0.8703, 0.8703", \
            "1.717, 1.717, 1.717, 1.717, 1.717, 1.717" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.01551, 0.01684, 0.01755, 0.01743, 0.01783, 0.01801", \
            "0.01499, 0.01542, 0.01649, 0.01715, 0.01746, 0.01759", \
            "0.01688, 0.01625, 0.0161, 0.01663, 0.01719, 0.01748", \
            "0.0274, 0.02477, 0.02135, 0.01896, 0.0179, 0.01767", \
            "0.04255, 0.03845, 0.03189, 0.02602, 0.02195, 0.01994" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "-0.003983, -0.002776, -0.002218, -0.001974, -0.00204, -0.002023", \
            "-0.004836, -0.004153, -0.002955, -0.002296, -0.002062, -0.001978", \
            "-0.003164, -0.003705, -0.003502, -0.002808, -0.002348, -0.002145", \
            "0.007028, 0.004418, 0.001023, -0.0009431, -0.001652, -0.001823", \
            "0.02172, 0.01781, 0.01105, 0.005381, 0.001899, 0.0002595" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.03357, 0.03358, 0.03357, 0.03307, 0.03329, 0.03328", \
            "0.03321, 0.03324, 0.03376, 0.03306, 0.03305, 0.03304", \
            "0.03379, 0.03378, 0.03388, 0.03379, 0.03379, 0.03379", \
            "0.03747, 0.03745, 0.03744, 0.03742, 0.03742, 0.03742", \
            "0.04302, 0.04299, 0.04293, 0.04292, 0.04293, 0.04293" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6, 1.2");
          values ( \
            "0.0246, 0.02459, 0.02456, 0.02423, 0.02406, 0.02406", \
            "0.02424, 0.02424, 0.02429, 0.02412, 0.02412, 0.02412", \
            "0.02479, 0.02479, 0.0248, 0.02487, 0.02487, 0.02487", \
            "0.02838, 0.02838, 0.02838, 0.02839, 0.0284, 0.0284", \
            "0.03382, 0.03383, 0.03384, 0.03384, 0.03384, 0.03385" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.009487;
      rise_capacitance : 0.009509;
      rise_capacitance_range (0.00541, 0.01361);
      fall_capacitance : 0.009465;
      fall_capacitance_range (0.005387, 0.01354);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001938");
        }
        fall_power (scalar) {
          values ("0.001944");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01072;
      rise_capacitance : 0.01072;
      rise_capacitance_range (0.01063, 0.01081);
      fall_capacitance : 0.01072;
      fall_capacitance_range (0.01063, 0.0108);
    }
  }
}
