/* flintmux_mux2ti_2_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_2_typ_1p20V_25C) {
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
  operating_conditions (flintmux_mux2ti_2_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_mux2ti_2_typ_1p20V_25C;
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
  cell (flintmux_mux2ti_2) {
    area : 18.144;
    cell_leakage_power : 234;
    leakage_power () {
      value : 258.4;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 270.7;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 254.3;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 225.7;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 234.4;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 266.5;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 185.3;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 176.5;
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
            "0.1119, 0.1307, 0.1794, 0.2917, 0.5391", \
            "0.1398, 0.1587, 0.2074, 0.3202, 0.5691", \
            "0.213, 0.2331, 0.283, 0.396, 0.6447", \
            "0.374, 0.4022, 0.4629, 0.5787, 0.8269", \
            "0.4991, 0.5334, 0.6074, 0.7301, 0.9781" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02967, 0.04455, 0.09954, 0.2555, 0.6145", \
            "0.02976, 0.04464, 0.09966, 0.2558, 0.6146", \
            "0.03471, 0.04896, 0.1018, 0.2563, 0.6146", \
            "0.05996, 0.07524, 0.1212, 0.2637, 0.6171", \
            "0.08438, 0.102, 0.1477, 0.2771, 0.6214" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1477, 0.169, 0.2176, 0.3139, 0.513", \
            "0.1739, 0.1948, 0.2436, 0.3404, 0.5405", \
            "0.2427, 0.2643, 0.314, 0.4112, 0.6114", \
            "0.4, 0.4277, 0.4876, 0.5916, 0.7933", \
            "0.5227, 0.5555, 0.6263, 0.739, 0.9433" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03696, 0.05049, 0.09278, 0.2045, 0.4669", \
            "0.03699, 0.05056, 0.09293, 0.2049, 0.4671", \
            "0.04063, 0.0537, 0.0948, 0.2057, 0.4672", \
            "0.06438, 0.07812, 0.1166, 0.2191, 0.4731", \
            "0.08806, 0.1032, 0.1418, 0.2368, 0.4813" \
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
            "0.1093, 0.1279, 0.1764, 0.2885, 0.5359", \
            "0.1383, 0.1569, 0.2055, 0.3182, 0.567", \
            "0.2126, 0.2327, 0.2824, 0.3953, 0.644", \
            "0.3742, 0.4024, 0.463, 0.5788, 0.8271", \
            "0.4993, 0.5336, 0.6077, 0.7303, 0.9784" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02917, 0.04408, 0.09922, 0.2555, 0.6144", \
            "0.02922, 0.04413, 0.09936, 0.2557, 0.6145", \
            "0.03445, 0.04865, 0.1016, 0.2562, 0.6146", \
            "0.05997, 0.07524, 0.1211, 0.2636, 0.6173", \
            "0.08441, 0.102, 0.1477, 0.277, 0.6215" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1512, 0.1726, 0.2212, 0.3176, 0.5166", \
            "0.1765, 0.1974, 0.2464, 0.3432, 0.5432", \
            "0.2445, 0.2661, 0.3159, 0.4132, 0.6133", \
            "0.401, 0.4287, 0.4886, 0.5927, 0.7946", \
            "0.5236, 0.5563, 0.6271, 0.7398, 0.9442" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03701, 0.05059, 0.09291, 0.2046, 0.4669", \
            "0.03705, 0.05064, 0.09319, 0.2048, 0.4672", \
            "0.04071, 0.05388, 0.09487, 0.2057, 0.4673", \
            "0.06428, 0.0781, 0.1167, 0.2192, 0.4734", \
            "0.08796, 0.1031, 0.1418, 0.2369, 0.4816" \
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
            "0.08982, 0.1085, 0.1572, 0.2694, 0.5171", \
            "0.1195, 0.1381, 0.1866, 0.2992, 0.5474", \
            "0.1923, 0.214, 0.2647, 0.3775, 0.626", \
            "0.328, 0.3604, 0.4277, 0.5437, 0.7912", \
            "0.4264, 0.4653, 0.5503, 0.6779, 0.9244" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0289, 0.0438, 0.0991, 0.2555, 0.6145", \
            "0.02888, 0.04395, 0.09922, 0.2557, 0.6145", \
            "0.04095, 0.05373, 0.1038, 0.2565, 0.6146", \
            "0.07685, 0.09289, 0.1338, 0.2674, 0.6185", \
            "0.108, 0.1273, 0.1727, 0.2878, 0.6239" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1177, 0.1386, 0.1871, 0.2832, 0.482", \
            "0.1456, 0.1661, 0.2144, 0.3104, 0.5098", \
            "0.2209, 0.2434, 0.2938, 0.3907, 0.5903", \
            "0.3659, 0.3973, 0.4625, 0.5671, 0.7681", \
            "0.4757, 0.5129, 0.593, 0.7099, 0.9126" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03591, 0.04952, 0.09221, 0.2043, 0.4669", \
            "0.03573, 0.0494, 0.09217, 0.2041, 0.4666", \
            "0.04517, 0.05744, 0.09669, 0.2056, 0.4668", \
            "0.08094, 0.09509, 0.1292, 0.224, 0.4757", \
            "0.1114, 0.128, 0.1654, 0.249, 0.4848" \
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
            "0.1369, 0.1568, 0.2054, 0.3176, 0.5653", \
            "0.1717, 0.1905, 0.2393, 0.3514, 0.5999", \
            "0.2343, 0.253, 0.3017, 0.4148, 0.6638", \
            "0.3478, 0.3672, 0.4164, 0.5292, 0.7777", \
            "0.4314, 0.4522, 0.5025, 0.6158, 0.8647" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02972, 0.04458, 0.09958, 0.2556, 0.6144", \
            "0.02972, 0.04471, 0.0998, 0.2558, 0.6147", \
            "0.02975, 0.04453, 0.09973, 0.256, 0.6146", \
            "0.0323, 0.04669, 0.1006, 0.2556, 0.6137", \
            "0.03704, 0.05087, 0.1029, 0.2567, 0.6146" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1694, 0.1903, 0.239, 0.3353, 0.5336", \
            "0.2009, 0.2218, 0.2706, 0.3668, 0.567", \
            "0.2566, 0.2772, 0.326, 0.4229, 0.623", \
            "0.3698, 0.3907, 0.4394, 0.5361, 0.7356", \
            "0.4595, 0.4809, 0.5304, 0.6278, 0.8283" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03702, 0.0506, 0.09291, 0.2046, 0.4669", \
            "0.03704, 0.05066, 0.09298, 0.2049, 0.4671", \
            "0.03632, 0.05003, 0.09285, 0.2048, 0.467", \
            "0.03739, 0.05097, 0.09318, 0.2043, 0.4657", \
            "0.04036, 0.05355, 0.09493, 0.206, 0.4675" \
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
            "0.1369, 0.1568, 0.2054, 0.3176, 0.5653", \
            "0.1717, 0.1905, 0.2393, 0.3514, 0.5999", \
            "0.2343, 0.253, 0.3017, 0.4148, 0.6638", \
            "0.3478, 0.3672, 0.4277, 0.5437, 0.7912", \
            "0.4314, 0.4653, 0.5503, 0.6779, 0.9244" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02972, 0.04458, 0.09958, 0.2556, 0.6145", \
            "0.02972, 0.04471, 0.0998, 0.2558, 0.6147", \
            "0.04095, 0.05373, 0.1038, 0.2565, 0.6146", \
            "0.07685, 0.09289, 0.1338, 0.2674, 0.6185", \
            "0.108, 0.1273, 0.1727, 0.2878, 0.6239" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.1694, 0.1903, 0.239, 0.3353, 0.5336", \
            "0.2009, 0.2218, 0.2706, 0.3668, 0.567", \
            "0.2566, 0.2772, 0.326, 0.4229, 0.623", \
            "0.3698, 0.3973, 0.4625, 0.5671, 0.7681", \
            "0.4757, 0.5129, 0.593, 0.7099, 0.9126" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03702, 0.0506, 0.09291, 0.2046, 0.4669", \
            "0.03704, 0.05066, 0.09298, 0.2049, 0.4671", \
            "0.04517, 0.05744, 0.09669, 0.2056, 0.467", \
            "0.08094, 0.09509, 0.1292, 0.224, 0.4757", \
            "0.1114, 0.128, 0.1654, 0.249, 0.4848" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01106, 0.01132, 0.01178, 0.01218, 0.01235", \
            "0.01098, 0.01116, 0.01157, 0.01204, 0.01193", \
            "0.01107, 0.0111, 0.0114, 0.01183, 0.01212", \
            "0.01328, 0.01281, 0.01265, 0.01282, 0.01308", \
            "0.01733, 0.0163, 0.01567, 0.01557, 0.01572" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01505, 0.0159, 0.01638, 0.01675, 0.01666", \
            "0.01559, 0.01571, 0.0162, 0.01665, 0.0168", \
            "0.01576, 0.01571, 0.01604, 0.01652, 0.01677", \
            "0.01824, 0.0176, 0.0174, 0.01765, 0.01796", \
            "0.02242, 0.02121, 0.02047, 0.02043, 0.02065" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.009031, 0.009286, 0.009788, 0.01015, 0.01033", \
            "0.008909, 0.009094, 0.009477, 0.009961, 0.009818", \
            "0.008954, 0.008986, 0.009286, 0.009707, 0.009996", \
            "0.01115, 0.01068, 0.01052, 0.01069, 0.01095", \
            "0.0152, 0.01417, 0.01354, 0.01344, 0.01359" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01693, 0.01804, 0.01842, 0.01885, 0.01863", \
            "0.01764, 0.01773, 0.01827, 0.01871, 0.01893", \
            "0.01779, 0.01772, 0.01807, 0.01855, 0.01879", \
            "0.02025, 0.01959, 0.01941, 0.01967, 0.01999", \
            "0.0244, 0.02319, 0.02247, 0.02244, 0.02267" \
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
            "0.008432, 0.008784, 0.009422, 0.009682, 0.009715", \
            "0.007866, 0.008093, 0.008536, 0.008986, 0.008959", \
            "0.008574, 0.008524, 0.008774, 0.00915, 0.009477", \
            "0.01464, 0.01383, 0.0135, 0.01361, 0.01385", \
            "0.02383, 0.02231, 0.02132, 0.02111, 0.02122" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.02018, 0.02067, 0.02121, 0.02152, 0.0208", \
            "0.01998, 0.02015, 0.02075, 0.02105, 0.0209", \
            "0.02089, 0.02075, 0.02102, 0.02149, 0.02162", \
            "0.02723, 0.02623, 0.02582, 0.02597, 0.02623", \
            "0.03641, 0.03479, 0.03361, 0.03345, 0.0336" \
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
            "0.0207, 0.02187, 0.02241, 0.02262, 0.02249", \
            "0.02158, 0.02179, 0.02218, 0.02254, 0.02194", \
            "0.02199, 0.02217, 0.02266, 0.02303, 0.02324", \
            "0.02461, 0.0247, 0.02507, 0.0255, 0.02572", \
            "0.02862, 0.02863, 0.02894, 0.02935, 0.02964" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01305, 0.01465, 0.01499, 0.0155, 0.0156", \
            "0.01403, 0.01414, 0.01464, 0.01501, 0.0152", \
            "0.01408, 0.01418, 0.01469, 0.01514, 0.01529", \
            "0.01645, 0.01649, 0.01692, 0.01739, 0.01767", \
            "0.0207, 0.02064, 0.02095, 0.0214, 0.02172" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01457, 0.01533, 0.01592, 0.01615, 0.0161", \
            "0.01472, 0.01494, 0.01536, 0.01576, 0.01545", \
            "0.01528, 0.01535, 0.01572, 0.01609, 0.01636", \
            "0.01962, 0.01927, 0.01928, 0.01955, 0.01978", \
            "0.02623, 0.02547, 0.02513, 0.02523, 0.02543" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.002, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01662, 0.01766, 0.0181, 0.01851, 0.0182", \
            "0.01701, 0.01715, 0.01769, 0.01803, 0.01805", \
            "0.01748, 0.01746, 0.01786, 0.01832, 0.01845", \
            "0.02184, 0.02136, 0.02137, 0.02168, 0.02195", \
            "0.02855, 0.02771, 0.02728, 0.02742, 0.02766" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00337;
      rise_capacitance : 0.003405;
      rise_capacitance_range (0.003075, 0.003729);
      fall_capacitance : 0.003334;
      fall_capacitance_range (0.003005, 0.003662);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001711");
        }
        fall_power (scalar) {
          values ("0.001736");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003244;
      rise_capacitance : 0.00328;
      rise_capacitance_range (0.002902, 0.003653);
      fall_capacitance : 0.003209;
      fall_capacitance_range (0.002832, 0.003585);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002271");
        }
        fall_power (scalar) {
          values ("0.002286");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.007027;
      rise_capacitance : 0.006994;
      rise_capacitance_range (0.005616, 0.008363);
      fall_capacitance : 0.00706;
      fall_capacitance_range (0.005794, 0.008364);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001062");
        }
        fall_power (scalar) {
          values ("0.008817");
        }
      }
    }
  }
}
