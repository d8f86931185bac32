/* flintmux_tinv_16_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_16_typ_1p20V_25C) {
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
  operating_conditions (flintmux_tinv_16_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_tinv_16_typ_1p20V_25C;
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
  cell (flintmux_tinv_16) {
    area : 30.8448;
    cell_footprint : "tinv";
    cell_leakage_power : 397.7;
    leakage_power () {
      value : 519.6;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 369;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 435.9;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 266.4;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.016;
      three_state : "TE_B";
      max_capacitance : 4.8;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05782, 0.09068, 0.1957, 0.4702, 1.088, 2.117", \
            "0.1103, 0.1605, 0.2811, 0.559, 1.177, 2.206", \
            "0.2001, 0.2823, 0.4645, 0.7813, 1.409, 2.439", \
            "0.3883, 0.5285, 0.8687, 1.402, 2.19, 3.282", \
            "0.5261, 0.7432, 1.212, 1.963, 3.009, 4.28" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02596, 0.06371, 0.2104, 0.6087, 1.505, 3", \
            "0.05435, 0.0966, 0.2326, 0.6214, 1.517, 3.011", \
            "0.1391, 0.1926, 0.3372, 0.6923, 1.558, 3.045", \
            "0.4812, 0.5342, 0.7402, 1.129, 1.906, 3.282", \
            "0.9382, 0.9799, 1.205, 1.686, 2.498, 3.792" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0533, 0.08073, 0.16, 0.3589, 0.8058, 1.55", \
            "0.1007, 0.1437, 0.2466, 0.4562, 0.905, 1.65", \
            "0.1867, 0.2589, 0.4212, 0.6886, 1.166, 1.918", \
            "0.3761, 0.5108, 0.8196, 1.293, 1.971, 2.846", \
            "0.524, 0.7289, 1.167, 1.842, 2.765, 3.848" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02401, 0.05049, 0.1479, 0.4146, 1.019, 2.025", \
            "0.05276, 0.08561, 0.1836, 0.4376, 1.035, 2.041", \
            "0.1365, 0.1785, 0.2969, 0.5434, 1.109, 2.095", \
            "0.4677, 0.5136, 0.6822, 0.9936, 1.556, 2.473", \
            "0.907, 0.9473, 1.136, 1.526, 2.161, 3.088" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.07756, 0.1061, 0.2089, 0.4836, 1.098, 2.123", \
            "0.1101, 0.1389, 0.2427, 0.5183, 1.133, 2.157", \
            "0.1701, 0.1993, 0.3023, 0.5751, 1.19, 2.214", \
            "0.2974, 0.3289, 0.4314, 0.7038, 1.318, 2.342", \
            "0.3779, 0.4129, 0.5155, 0.7878, 1.402, 2.426" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02148, 0.05942, 0.2083, 0.6069, 1.504, 2.998", \
            "0.02175, 0.05963, 0.2084, 0.6069, 1.504, 2.998", \
            "0.0232, 0.06003, 0.2085, 0.6069, 1.504, 2.998", \
            "0.03003, 0.06293, 0.2089, 0.607, 1.504, 2.998", \
            "0.03771, 0.06712, 0.2098, 0.6072, 1.504, 2.998" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0564, 0.08015, 0.1558, 0.3545, 0.8004, 1.543", \
            "0.09726, 0.1238, 0.2001, 0.3985, 0.8442, 1.587", \
            "0.169, 0.2082, 0.2905, 0.4877, 0.9327, 1.675", \
            "0.2205, 0.3018, 0.4353, 0.65, 1.094, 1.834", \
            "0.1141, 0.1945, 0.359, 0.6142, 1.075, 1.814" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01929, 0.04488, 0.1436, 0.4119, 1.016, 2.023", \
            "0.02547, 0.04921, 0.145, 0.4122, 1.016, 2.023", \
            "0.04788, 0.06977, 0.1532, 0.4144, 1.016, 2.023", \
            "0.1131, 0.1469, 0.2228, 0.4419, 1.023, 2.025", \
            "0.1769, 0.2237, 0.3161, 0.5209, 1.061, 2.036" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04605, 0.04605, 0.04605, 0.04605, 0.04605, 0.04605", \
            "0.08889, 0.08889, 0.08889, 0.08889, 0.08889, 0.08889", \
            "0.1819, 0.1819, 0.1819, 0.1819, 0.1819, 0.1819", \
            "0.4693, 0.4693, 0.4693, 0.4693, 0.4693, 0.4693", \
            "0.7788, 0.7788, 0.7788, 0.7788, 0.7788, 0.7788" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02509, 0.02509, 0.02509, 0.02509, 0.02509, 0.02509", \
            "0.0571, 0.0571, 0.0571, 0.0571, 0.0571, 0.0571", \
            "0.1501, 0.1501, 0.1501, 0.1501, 0.1501, 0.1501", \
            "0.4997, 0.4997, 0.4997, 0.4997, 0.4997, 0.4997", \
            "0.9463, 0.9463, 0.9463, 0.9463, 0.9463, 0.9463" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.08471, 0.08471, 0.08471, 0.08471, 0.08471, 0.08471", \
            "0.1147, 0.1147, 0.1147, 0.1147, 0.1147, 0.1147", \
            "0.1743, 0.1743, 0.1743, 0.1743, 0.1743, 0.1743", \
            "0.3194, 0.3194, 0.3194, 0.3194, 0.3194, 0.3194", \
            "0.4365, 0.4365, 0.4365, 0.4365, 0.4365, 0.4365" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03836, 0.03836, 0.03836, 0.03836, 0.03836, 0.03836", \
            "0.04023, 0.04023, 0.04023, 0.04023, 0.04023, 0.04023", \
            "0.0521, 0.0521, 0.0521, 0.0521, 0.0521, 0.0521", \
            "0.101, 0.101, 0.101, 0.101, 0.101, 0.101", \
            "0.1484, 0.1484, 0.1484, 0.1484, 0.1484, 0.1484" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03969, 0.04122, 0.04278, 0.04337, 0.04291, 0.04313", \
            "0.04174, 0.04036, 0.04154, 0.04266, 0.04312, 0.0433", \
            "0.05769, 0.0463, 0.04238, 0.04231, 0.04281, 0.04313", \
            "0.1375, 0.1084, 0.06821, 0.05294, 0.04719, 0.04518", \
            "0.2496, 0.2126, 0.1347, 0.08297, 0.06254, 0.05382" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "-0.0188, -0.01793, -0.01669, -0.01624, -0.01622, -0.01618", \
            "-0.01458, -0.01827, -0.01753, -0.01654, -0.01625, -0.01614", \
            "0.003218, -0.009715, -0.0161, -0.01665, -0.0165, -0.01639", \
            "0.0803, 0.05454, 0.01286, -0.005725, -0.01178, -0.01394", \
            "0.1877, 0.156, 0.08355, 0.02591, 0.003277, -0.005479" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05151, 0.05146, 0.05144, 0.05238, 0.05154, 0.05151", \
            "0.05118, 0.05115, 0.05143, 0.05165, 0.05166, 0.05166", \
            "0.05303, 0.05303, 0.05236, 0.05279, 0.05278, 0.05169", \
            "0.06588, 0.06587, 0.06564, 0.06619, 0.06617, 0.06617", \
            "0.08533, 0.08533, 0.08521, 0.08539, 0.08535, 0.08533" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01877, 0.0188, 0.01879, 0.0188, 0.01876, 0.01876", \
            "0.01804, 0.01811, 0.01814, 0.01851, 0.01852, 0.01853", \
            "0.02005, 0.02022, 0.02032, 0.02037, 0.02038, 0.02039", \
            "0.04027, 0.03974, 0.0396, 0.03985, 0.03999, 0.04005", \
            "0.07055, 0.06968, 0.06853, 0.06796, 0.06804, 0.06809" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.02353;
      rise_capacitance : 0.02353;
      rise_capacitance_range (0.005497, 0.04157);
      fall_capacitance : 0.02352;
      fall_capacitance_range (0.005496, 0.04155);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001789");
        }
        fall_power (scalar) {
          values ("0.001787");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01741;
      rise_capacitance : 0.0174;
      rise_capacitance_range (0.01529, 0.01951);
      fall_capacitance : 0.01742;
      fall_capacitance_range (0.01526, 0.01957);
    }
  }
}
