/* flintmux_tinv_16_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_16_slow_1p08V_125C) {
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
  operating_conditions (flintmux_tinv_16_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_tinv_16_slow_1p08V_125C;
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
    cell_leakage_power : 2841;
    leakage_power () {
      value : 2599;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 3246;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 3346;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 2172;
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
            "0.07399, 0.1208, 0.2835, 0.7139, 1.683, 3.296", \
            "0.1057, 0.1518, 0.3137, 0.7442, 1.713, 3.326", \
            "0.1908, 0.2557, 0.4203, 0.8511, 1.82, 3.433", \
            "0.3552, 0.4972, 0.8085, 1.28, 2.247, 3.861", \
            "0.4706, 0.6763, 1.145, 1.828, 2.819, 4.431" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03366, 0.09222, 0.3223, 0.9385, 2.325, 4.636", \
            "0.03448, 0.09236, 0.3226, 0.9387, 2.325, 4.636", \
            "0.06731, 0.1146, 0.3232, 0.9387, 2.325, 4.636", \
            "0.1971, 0.2822, 0.4896, 0.9724, 2.325, 4.636", \
            "0.3461, 0.4609, 0.76, 1.202, 2.36, 4.636" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06539, 0.1045, 0.2308, 0.562, 1.308, 2.55", \
            "0.1004, 0.1395, 0.2656, 0.597, 1.342, 2.584", \
            "0.1867, 0.2448, 0.3767, 0.7082, 1.454, 2.696", \
            "0.3539, 0.4836, 0.7552, 1.149, 1.892, 3.133", \
            "0.4714, 0.6648, 1.079, 1.678, 2.479, 3.718" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03029, 0.07243, 0.2367, 0.6807, 1.68, 3.346", \
            "0.0321, 0.073, 0.237, 0.6807, 1.68, 3.346", \
            "0.0694, 0.1015, 0.2403, 0.6809, 1.68, 3.346", \
            "0.21, 0.2699, 0.424, 0.738, 1.68, 3.346", \
            "0.3662, 0.4547, 0.6795, 1.005, 1.756, 3.346" \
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
            "0.1143, 0.1572, 0.3113, 0.7231, 1.648, 3.189", \
            "0.1489, 0.192, 0.3467, 0.7581, 1.683, 3.225", \
            "0.2255, 0.2689, 0.4248, 0.8357, 1.76, 3.302", \
            "0.3616, 0.4064, 0.5612, 0.9717, 1.896, 3.438", \
            "0.457, 0.5044, 0.659, 1.069, 1.994, 3.535" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03337, 0.09216, 0.3224, 0.9387, 2.325, 4.637", \
            "0.03347, 0.09229, 0.3226, 0.9387, 2.325, 4.637", \
            "0.03446, 0.09255, 0.3229, 0.9388, 2.325, 4.637", \
            "0.04001, 0.09476, 0.3229, 0.9385, 2.325, 4.637", \
            "0.04764, 0.09854, 0.3236, 0.9385, 2.325, 4.637" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.07852, 0.1163, 0.2403, 0.5671, 1.304, 2.531", \
            "0.113, 0.1509, 0.2747, 0.6018, 1.338, 2.565", \
            "0.1869, 0.2291, 0.3544, 0.6815, 1.418, 2.644", \
            "0.304, 0.365, 0.4976, 0.824, 1.559, 2.785", \
            "0.3596, 0.4407, 0.589, 0.9146, 1.649, 2.874" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02987, 0.0724, 0.2367, 0.6807, 1.68, 3.346", \
            "0.03009, 0.07263, 0.2369, 0.6807, 1.68, 3.346", \
            "0.04176, 0.07974, 0.2384, 0.6809, 1.68, 3.346", \
            "0.08283, 0.1143, 0.2524, 0.686, 1.682, 3.346", \
            "0.1237, 0.1554, 0.2751, 0.6931, 1.686, 3.348" \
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
            "0.05884, 0.05884, 0.05884, 0.05884, 0.05884, 0.05884", \
            "0.09258, 0.09258, 0.09258, 0.09258, 0.09258, 0.09258", \
            "0.1702, 0.1702, 0.1702, 0.1702, 0.1702, 0.1702", \
            "0.331, 0.331, 0.331, 0.331, 0.331, 0.331", \
            "0.4667, 0.4667, 0.4667, 0.4667, 0.4667, 0.4667" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03255, 0.03255, 0.03255, 0.03255, 0.03255, 0.03255", \
            "0.047, 0.047, 0.047, 0.047, 0.047, 0.047", \
            "0.1171, 0.1171, 0.1171, 0.1171, 0.1171, 0.1171", \
            "0.313, 0.313, 0.313, 0.313, 0.313, 0.313", \
            "0.5143, 0.5143, 0.5143, 0.5143, 0.5143, 0.5143" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.1193, 0.1193, 0.1193, 0.1193, 0.1193, 0.1193", \
            "0.1516, 0.1516, 0.1516, 0.1516, 0.1516, 0.1516", \
            "0.2204, 0.2204, 0.2204, 0.2204, 0.2204, 0.2204", \
            "0.3574, 0.3574, 0.3574, 0.3574, 0.3574, 0.3574", \
            "0.4596, 0.4596, 0.4596, 0.4596, 0.4596, 0.4596" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0559, 0.0559, 0.0559, 0.0559, 0.0559, 0.0559", \
            "0.05627, 0.05627, 0.05627, 0.05627, 0.05627, 0.05627", \
            "0.06241, 0.06241, 0.06241, 0.06241, 0.06241, 0.06241", \
            "0.0962, 0.0962, 0.0962, 0.0962, 0.0962, 0.0962", \
            "0.1335, 0.1335, 0.1335, 0.1335, 0.1335, 0.1335" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03124, 0.03262, 0.0336, 0.03343, 0.03331, 0.03371", \
            "0.03078, 0.0316, 0.03274, 0.03334, 0.03357, 0.03367", \
            "0.03217, 0.03159, 0.03221, 0.03319, 0.03372, 0.03399", \
            "0.04324, 0.03786, 0.03445, 0.0334, 0.03351, 0.03377", \
            "0.0591, 0.04966, 0.0413, 0.03665, 0.03477, 0.03429" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "-0.01488, -0.01371, -0.01288, -0.01253, -0.01239, -0.01237", \
            "-0.01574, -0.01493, -0.01342, -0.0127, -0.01249, -0.01241", \
            "-0.01298, -0.01456, -0.0141, -0.01328, -0.01286, -0.0127", \
            "0.00113, -0.005943, -0.01092, -0.01249, -0.01269, -0.01265", \
            "0.01828, 0.007986, -0.00272, -0.008533, -0.01095, -0.01176" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.04025, 0.0402, 0.04018, 0.04055, 0.04054, 0.04055", \
            "0.03986, 0.0398, 0.03963, 0.03942, 0.03888, 0.03888", \
            "0.04042, 0.0404, 0.04097, 0.041, 0.04101, 0.04101", \
            "0.04437, 0.04436, 0.04444, 0.04443, 0.04444, 0.04443", \
            "0.05041, 0.0504, 0.05037, 0.05038, 0.05037, 0.05038" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01517, 0.01516, 0.01515, 0.0147, 0.01482, 0.01483", \
            "0.01452, 0.01454, 0.01455, 0.01444, 0.01444, 0.01445", \
            "0.01453, 0.01459, 0.01469, 0.0146, 0.0146, 0.0146", \
            "0.01711, 0.01716, 0.01718, 0.01718, 0.01718, 0.01719", \
            "0.02174, 0.02171, 0.0217, 0.0217, 0.0217, 0.0217" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.02292;
      rise_capacitance : 0.02292;
      rise_capacitance_range (0.005654, 0.04019);
      fall_capacitance : 0.02292;
      fall_capacitance_range (0.005654, 0.04019);
      internal_power () {
        rise_power (scalar) {
          values ("-0.00159");
        }
        fall_power (scalar) {
          values ("0.00159");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01667;
      rise_capacitance : 0.01667;
      rise_capacitance_range (0.01466, 0.01867);
      fall_capacitance : 0.01667;
      fall_capacitance_range (0.01467, 0.01867);
    }
  }
}
