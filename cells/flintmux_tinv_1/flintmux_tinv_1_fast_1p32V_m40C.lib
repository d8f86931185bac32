/* flintmux_tinv_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_1_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_tinv_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_tinv_1_fast_1p32V_m40C;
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
  cell (flintmux_tinv_1) {
    area : 9.072;
    cell_footprint : "tinv";
    cell_leakage_power : 145.2;
    leakage_power () {
      value : 274.9;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 36.76;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 239.1;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 29.82;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.001;
      three_state : "TE_B";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03138, 0.05178, 0.1205, 0.2993, 0.7009, 1.369", \
            "0.05496, 0.08269, 0.1584, 0.3394, 0.7412, 1.41", \
            "0.106, 0.1466, 0.253, 0.4566, 0.8632, 1.532", \
            "0.2009, 0.3239, 0.5023, 0.8096, 1.313, 2.018", \
            "0.2273, 0.4406, 0.759, 1.153, 1.784, 2.601" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02371, 0.0484, 0.1428, 0.3948, 0.9621, 1.907", \
            "0.0505, 0.0731, 0.1593, 0.4067, 0.9733, 1.918", \
            "0.1411, 0.1592, 0.2416, 0.4657, 1.012, 1.952", \
            "0.5221, 0.5312, 0.5926, 0.8074, 1.298, 2.162", \
            "1.033, 1.039, 1.083, 1.272, 1.762, 2.579" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02784, 0.04305, 0.09307, 0.2237, 0.5167, 1.004", \
            "0.05284, 0.07646, 0.1369, 0.2712, 0.5647, 1.053", \
            "0.1011, 0.1404, 0.2334, 0.399, 0.7061, 1.197", \
            "0.1703, 0.2993, 0.4785, 0.7546, 1.178, 1.736", \
            "0.1569, 0.3804, 0.7143, 1.095, 1.649, 2.333" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01815, 0.03527, 0.1013, 0.2785, 0.6773, 1.342", \
            "0.04616, 0.06277, 0.1236, 0.2947, 0.6916, 1.356", \
            "0.1355, 0.1504, 0.2117, 0.3714, 0.747, 1.401", \
            "0.503, 0.5132, 0.5666, 0.7283, 1.086, 1.686", \
            "0.9957, 1.004, 1.049, 1.202, 1.566, 2.159" \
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
            "0.02982, 0.04834, 0.1153, 0.2938, 0.6957, 1.364", \
            "0.05198, 0.08071, 0.1555, 0.3346, 0.7354, 1.403", \
            "0.05251, 0.1139, 0.2436, 0.4453, 0.8506, 1.519", \
            "-0.2228, -0.05108, 0.3012, 0.7189, 1.224, 1.926", \
            "-0.6552, -0.4889, 0.0755, 0.8216, 1.556, 2.368" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02253, 0.04701, 0.1408, 0.3931, 0.9606, 1.907", \
            "0.03988, 0.06423, 0.1478, 0.3942, 0.9609, 1.907", \
            "0.08634, 0.1326, 0.206, 0.4167, 0.9655, 1.908", \
            "0.1854, 0.2731, 0.5054, 0.6669, 1.093, 1.964", \
            "0.2978, 0.3843, 0.7256, 1.115, 1.415, 2.165" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04172, 0.05503, 0.1039, 0.2347, 0.5311, 1.018", \
            "0.06725, 0.0813, 0.1306, 0.2625, 0.5546, 1.042", \
            "0.1075, 0.1251, 0.177, 0.3071, 0.5992, 1.087", \
            "0.1562, 0.1911, 0.2689, 0.4142, 0.7112, 1.2", \
            "0.1616, 0.2178, 0.3329, 0.5118, 0.826, 1.319" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01522, 0.03242, 0.0986, 0.276, 0.6751, 1.34", \
            "0.01689, 0.03362, 0.09913, 0.2765, 0.6753, 1.34", \
            "0.02375, 0.03942, 0.1014, 0.277, 0.6755, 1.34", \
            "0.05173, 0.07163, 0.1306, 0.2917, 0.6793, 1.341", \
            "0.08651, 0.1135, 0.1797, 0.3319, 0.6997, 1.348" \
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
            "0.03042, 0.03042, 0.03042, 0.03042, 0.03042, 0.03042", \
            "0.04971, 0.04971, 0.04971, 0.04971, 0.04971, 0.04971", \
            "0.08314, 0.08314, 0.08314, 0.08314, 0.08314, 0.08314", \
            "0.1662, 0.1662, 0.1662, 0.1662, 0.1662, 0.1662", \
            "0.2231, 0.2231, 0.2231, 0.2231, 0.2231, 0.2231" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01612, 0.01612, 0.01612, 0.01612, 0.01612, 0.01612", \
            "0.03168, 0.03168, 0.03168, 0.03168, 0.03168, 0.03168", \
            "0.07241, 0.07241, 0.07241, 0.07241, 0.07241, 0.07241", \
            "0.2331, 0.2331, 0.2331, 0.2331, 0.2331, 0.2331", \
            "0.4479, 0.4479, 0.4479, 0.4479, 0.4479, 0.4479" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01571, 0.01571, 0.01571, 0.01571, 0.01571, 0.01571", \
            "0.0216, 0.0216, 0.0216, 0.0216, 0.0216, 0.0216", \
            "0.07266, 0.07266, 0.07266, 0.07266, 0.07266, 0.07266", \
            "0.3891, 0.3891, 0.3891, 0.3891, 0.3891, 0.3891", \
            "0.6962, 0.6962, 0.6962, 0.6962, 0.6962, 0.6962" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01888, 0.01888, 0.01888, 0.01888, 0.01888, 0.01888", \
            "0.07028, 0.07028, 0.07028, 0.07028, 0.07028, 0.07028", \
            "0.2637, 0.2637, 0.2637, 0.2637, 0.2637, 0.2637", \
            "1.189, 1.189, 1.189, 1.189, 1.189, 1.189", \
            "2.361, 2.361, 2.361, 2.361, 2.361, 2.361" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.006392, 0.006799, 0.007139, 0.007252, 0.007318, 0.00731", \
            "0.006636, 0.006497, 0.006741, 0.007002, 0.00714, 0.007198", \
            "0.01121, 0.009244, 0.007339, 0.007065, 0.007119, 0.00719", \
            "0.03293, 0.0298, 0.02083, 0.01193, 0.009192, 0.008246", \
            "0.06219, 0.05885, 0.04776, 0.02848, 0.01579, 0.01196" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.001565, -0.00116, -0.0008608, -0.0007292, -0.0007207, -0.0007313", \
            "-0.00131, -0.001501, -0.001204, -0.0009187, -0.0007893, -0.0007416", \
            "0.003298, 0.001585, -0.000603, -0.0009068, -0.0008445, -0.0007877", \
            "0.02436, 0.02174, 0.01416, 0.004735, 0.001139, 0.0002091", \
            "0.0528, 0.04999, 0.04072, 0.02376, 0.008662, 0.003831" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01519, 0.01518, 0.01526, 0.01486, 0.01516, 0.01516", \
            "0.0156, 0.0156, 0.01557, 0.01561, 0.0156, 0.0156", \
            "0.0196, 0.01926, 0.01914, 0.01915, 0.01915, 0.01915", \
            "0.03855, 0.03866, 0.03701, 0.03615, 0.03608, 0.03606", \
            "0.06267, 0.06405, 0.06386, 0.05999, 0.05929, 0.05921" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01184, 0.01183, 0.01183, 0.01184, 0.01171, 0.0117", \
            "0.01216, 0.01216, 0.01217, 0.01227, 0.01219, 0.01219", \
            "0.01543, 0.01545, 0.01546, 0.01547, 0.01548, 0.01548", \
            "0.03189, 0.03191, 0.03195, 0.032, 0.03202, 0.03202", \
            "0.05452, 0.05455, 0.05453, 0.05457, 0.05467, 0.05469" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003159;
      rise_capacitance : 0.003163;
      rise_capacitance_range (0.001883, 0.004442);
      fall_capacitance : 0.003156;
      fall_capacitance_range (0.001863, 0.004449);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0009027");
        }
        fall_power (scalar) {
          values ("0.000897");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005499;
      rise_capacitance : 0.005503;
      rise_capacitance_range (0.005471, 0.005535);
      fall_capacitance : 0.005496;
      fall_capacitance_range (0.005471, 0.005521);
    }
  }
}
