/* flintmux_mux2ti_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_1_typ_1p20V_25C) {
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
  operating_conditions (flintmux_mux2ti_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_mux2ti_1_typ_1p20V_25C;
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
  cell (flintmux_mux2ti_1) {
    area : 18.144;
    cell_footprint : "mux2ti";
    cell_leakage_power : 187.1;
    leakage_power () {
      value : 202.6;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 195.1;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 196.1;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 187.7;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 195.8;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 188.6;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 169;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 161.5;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1098, 0.1266, 0.1741, 0.2863, 0.5341, 0.9479", \
            "0.139, 0.1558, 0.2031, 0.3157, 0.5644, 0.9775", \
            "0.2184, 0.2366, 0.2852, 0.3979, 0.6468, 1.06", \
            "0.3745, 0.4016, 0.4611, 0.5756, 0.8244, 1.238", \
            "0.4878, 0.5216, 0.5961, 0.7176, 0.9655, 1.379" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03285, 0.04681, 0.1014, 0.2574, 0.6166, 1.216", \
            "0.03295, 0.04692, 0.1016, 0.2576, 0.6167, 1.216", \
            "0.04328, 0.05513, 0.1055, 0.2583, 0.6166, 1.216", \
            "0.07868, 0.09208, 0.1318, 0.2678, 0.6204, 1.218", \
            "0.1091, 0.125, 0.1666, 0.2859, 0.6246, 1.221" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1442, 0.1624, 0.2085, 0.3047, 0.5037, 0.8339", \
            "0.1695, 0.1877, 0.2337, 0.3301, 0.5298, 0.8592", \
            "0.2495, 0.2686, 0.3157, 0.4121, 0.6123, 0.9418", \
            "0.4122, 0.4385, 0.4965, 0.5997, 0.8029, 1.134", \
            "0.5314, 0.5634, 0.6339, 0.7485, 0.954, 1.284" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03814, 0.05155, 0.0934, 0.2045, 0.4661, 0.9105", \
            "0.03838, 0.0515, 0.0937, 0.2045, 0.4661, 0.9104", \
            "0.04586, 0.05791, 0.09719, 0.2061, 0.4664, 0.9105", \
            "0.07976, 0.09252, 0.127, 0.2236, 0.4754, 0.9149", \
            "0.1088, 0.1234, 0.1601, 0.2464, 0.4834, 0.9192" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1096, 0.1263, 0.1737, 0.286, 0.5338, 0.9476", \
            "0.1387, 0.1554, 0.2027, 0.3153, 0.564, 0.9771", \
            "0.2183, 0.2365, 0.285, 0.3977, 0.6466, 1.06", \
            "0.3744, 0.4015, 0.461, 0.5755, 0.8242, 1.238", \
            "0.4878, 0.5215, 0.596, 0.7175, 0.9654, 1.378" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03278, 0.04675, 0.1014, 0.2574, 0.6166, 1.216", \
            "0.03289, 0.04687, 0.1016, 0.2576, 0.6166, 1.216", \
            "0.04327, 0.05514, 0.1055, 0.2583, 0.6166, 1.216", \
            "0.07869, 0.0921, 0.1318, 0.2678, 0.6204, 1.218", \
            "0.1091, 0.125, 0.1666, 0.2859, 0.6246, 1.221" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1441, 0.1624, 0.2086, 0.3046, 0.5035, 0.8338", \
            "0.1696, 0.1878, 0.2339, 0.3301, 0.5298, 0.8592", \
            "0.2496, 0.2687, 0.3158, 0.4122, 0.6124, 0.9418", \
            "0.4124, 0.4386, 0.4966, 0.5998, 0.8029, 1.134", \
            "0.5316, 0.5635, 0.634, 0.7486, 0.954, 1.284" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0382, 0.05158, 0.09342, 0.2045, 0.4661, 0.9105", \
            "0.03843, 0.05153, 0.09372, 0.2046, 0.4661, 0.9104", \
            "0.04587, 0.05794, 0.09717, 0.2061, 0.4664, 0.9105", \
            "0.07978, 0.09251, 0.127, 0.2234, 0.4754, 0.9149", \
            "0.1088, 0.1234, 0.16, 0.2462, 0.4833, 0.9192" \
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
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1113, 0.1281, 0.1754, 0.2875, 0.535, 0.949", \
            "0.1399, 0.1566, 0.204, 0.3166, 0.5655, 0.9785", \
            "0.2122, 0.2302, 0.2788, 0.3918, 0.6407, 1.054", \
            "0.3672, 0.3925, 0.4506, 0.566, 0.815, 1.229", \
            "0.4865, 0.518, 0.5887, 0.7103, 0.9593, 1.372" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02961, 0.04433, 0.1002, 0.2574, 0.6166, 1.216", \
            "0.02971, 0.0444, 0.1004, 0.2577, 0.6167, 1.216", \
            "0.03482, 0.04888, 0.1027, 0.2582, 0.6168, 1.216", \
            "0.05885, 0.07335, 0.1197, 0.2648, 0.6195, 1.218", \
            "0.08114, 0.09833, 0.144, 0.2765, 0.6233, 1.22" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1452, 0.1639, 0.2098, 0.3045, 0.5028, 0.8324", \
            "0.1704, 0.1886, 0.2348, 0.3299, 0.5294, 0.8589", \
            "0.2364, 0.2556, 0.3031, 0.399, 0.5987, 0.9282", \
            "0.3816, 0.4065, 0.4636, 0.566, 0.7678, 1.098", \
            "0.4928, 0.5229, 0.5905, 0.7014, 0.9057, 1.236" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03485, 0.0476, 0.0897, 0.2024, 0.4659, 0.9104", \
            "0.03489, 0.04765, 0.08994, 0.2024, 0.4659, 0.9102", \
            "0.03909, 0.05163, 0.09253, 0.2033, 0.4662, 0.9104", \
            "0.06087, 0.07407, 0.1125, 0.2163, 0.4727, 0.9138", \
            "0.08227, 0.09722, 0.1359, 0.2324, 0.4797, 0.9178" \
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
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1643, 0.1822, 0.2293, 0.3416, 0.5895, 1.005", \
            "0.1971, 0.214, 0.2616, 0.3747, 0.6232, 1.036", \
            "0.268, 0.2848, 0.3324, 0.4454, 0.6947, 1.108", \
            "0.3968, 0.4141, 0.4618, 0.5748, 0.8237, 1.237", \
            "0.4894, 0.5074, 0.5559, 0.669, 0.918, 1.331" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02988, 0.04454, 0.1004, 0.2574, 0.6166, 1.216", \
            "0.02996, 0.04459, 0.1005, 0.2576, 0.6168, 1.216", \
            "0.03017, 0.04477, 0.1006, 0.2576, 0.6168, 1.216", \
            "0.03189, 0.04626, 0.1012, 0.2575, 0.6164, 1.216", \
            "0.03479, 0.04878, 0.1027, 0.2581, 0.6167, 1.215" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1871, 0.2054, 0.2514, 0.346, 0.5453, 0.8771", \
            "0.2201, 0.2383, 0.2845, 0.3791, 0.5776, 0.9069", \
            "0.2876, 0.3059, 0.352, 0.4473, 0.6467, 0.9761", \
            "0.4202, 0.4385, 0.4847, 0.5798, 0.7791, 1.108", \
            "0.5216, 0.5403, 0.5872, 0.6828, 0.8823, 1.211" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03493, 0.04768, 0.08981, 0.2024, 0.4658, 0.9103", \
            "0.03498, 0.04777, 0.09005, 0.2029, 0.4662, 0.9103", \
            "0.03492, 0.04777, 0.09005, 0.2029, 0.4661, 0.9105", \
            "0.03566, 0.04839, 0.09036, 0.2027, 0.4652, 0.9097", \
            "0.03775, 0.05035, 0.09168, 0.2035, 0.4659, 0.9096" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1643, 0.1822, 0.2293, 0.3416, 0.5895, 1.005", \
            "0.1971, 0.214, 0.2616, 0.3747, 0.6232, 1.036", \
            "0.268, 0.2848, 0.3324, 0.4454, 0.6947, 1.108", \
            "0.3968, 0.4141, 0.4618, 0.5748, 0.8237, 1.237", \
            "0.4894, 0.518, 0.5887, 0.7103, 0.9593, 1.372" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02988, 0.04454, 0.1004, 0.2574, 0.6166, 1.216", \
            "0.02996, 0.04459, 0.1005, 0.2577, 0.6168, 1.216", \
            "0.03482, 0.04888, 0.1027, 0.2582, 0.6168, 1.216", \
            "0.05885, 0.07335, 0.1197, 0.2648, 0.6195, 1.218", \
            "0.08114, 0.09833, 0.144, 0.2765, 0.6233, 1.22" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1871, 0.2054, 0.2514, 0.346, 0.5453, 0.8771", \
            "0.2201, 0.2383, 0.2845, 0.3791, 0.5776, 0.9069", \
            "0.2876, 0.3059, 0.352, 0.4473, 0.6467, 0.9761", \
            "0.4202, 0.4385, 0.4847, 0.5798, 0.7791, 1.108", \
            "0.5216, 0.5403, 0.5905, 0.7014, 0.9057, 1.236" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03493, 0.04768, 0.08981, 0.2024, 0.4659, 0.9104", \
            "0.03498, 0.04777, 0.09005, 0.2029, 0.4662, 0.9103", \
            "0.03909, 0.05163, 0.09253, 0.2033, 0.4662, 0.9105", \
            "0.06087, 0.07407, 0.1125, 0.2163, 0.4727, 0.9138", \
            "0.08227, 0.09722, 0.1359, 0.2324, 0.4797, 0.9178" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.006813, 0.007058, 0.007454, 0.007747, 0.007855, 0.007893", \
            "0.006463, 0.00664, 0.006991, 0.007281, 0.007304, 0.007348", \
            "0.006474, 0.006534, 0.00676, 0.007102, 0.007295, 0.007399", \
            "0.008774, 0.008598, 0.008549, 0.008696, 0.008917, 0.009068", \
            "0.01266, 0.01224, 0.01195, 0.01193, 0.01206, 0.0122" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01488, 0.01576, 0.01616, 0.01644, 0.01646, 0.01638", \
            "0.01512, 0.0153, 0.01571, 0.01599, 0.01604, 0.01602", \
            "0.01528, 0.01533, 0.0156, 0.01594, 0.01611, 0.01614", \
            "0.01776, 0.01752, 0.01746, 0.01765, 0.01789, 0.018", \
            "0.02169, 0.02119, 0.02084, 0.02085, 0.02103, 0.02117" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.006505, 0.006727, 0.007133, 0.007416, 0.007489, 0.007548", \
            "0.006141, 0.006315, 0.006664, 0.006941, 0.006971, 0.007011", \
            "0.006148, 0.006207, 0.006429, 0.006761, 0.006958, 0.007056", \
            "0.008441, 0.008264, 0.008213, 0.008357, 0.008571, 0.008716", \
            "0.01232, 0.0119, 0.01161, 0.01158, 0.01171, 0.01185" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01517, 0.01611, 0.0165, 0.01678, 0.01678, 0.01672", \
            "0.01546, 0.01565, 0.01605, 0.01634, 0.0164, 0.01636", \
            "0.01563, 0.01568, 0.01594, 0.01629, 0.01647, 0.01649", \
            "0.01812, 0.01788, 0.01782, 0.01801, 0.01825, 0.01836", \
            "0.02205, 0.02155, 0.0212, 0.02121, 0.02139, 0.02153" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.007262, 0.007491, 0.007866, 0.008194, 0.008152, 0.008181", \
            "0.006358, 0.00653, 0.006875, 0.007157, 0.007073, 0.007114", \
            "0.006335, 0.00643, 0.006697, 0.007044, 0.007245, 0.007332", \
            "0.01028, 0.01019, 0.01023, 0.01043, 0.01063, 0.01078", \
            "0.01748, 0.01721, 0.01705, 0.01711, 0.01728, 0.01743" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02795, 0.02879, 0.02914, 0.02938, 0.02942, 0.02934", \
            "0.02766, 0.02786, 0.02827, 0.02847, 0.02846, 0.02845", \
            "0.02784, 0.02793, 0.02827, 0.02866, 0.02897, 0.029", \
            "0.03202, 0.0319, 0.03198, 0.03226, 0.03253, 0.03265", \
            "0.03932, 0.039, 0.03885, 0.039, 0.03924, 0.0394" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02222, 0.02372, 0.02401, 0.02435, 0.0241, 0.02407", \
            "0.02283, 0.02303, 0.02344, 0.02363, 0.02389, 0.02398", \
            "0.02295, 0.02312, 0.02351, 0.0238, 0.0241, 0.02418", \
            "0.02531, 0.02544, 0.02575, 0.02607, 0.02628, 0.02638", \
            "0.02929, 0.02939, 0.02965, 0.02996, 0.03015, 0.03026" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01242, 0.01413, 0.01449, 0.01481, 0.01494, 0.01494", \
            "0.01308, 0.01326, 0.01367, 0.01396, 0.01412, 0.01417", \
            "0.013, 0.01317, 0.0136, 0.01393, 0.01414, 0.01421", \
            "0.01523, 0.01537, 0.01573, 0.01605, 0.01622, 0.0163", \
            "0.01915, 0.01924, 0.01956, 0.01989, 0.02011, 0.0202" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01474, 0.0156, 0.01594, 0.01627, 0.01613, 0.01613", \
            "0.01459, 0.01478, 0.01516, 0.01539, 0.01548, 0.01555", \
            "0.01464, 0.01478, 0.0151, 0.01542, 0.01567, 0.01576", \
            "0.0178, 0.01782, 0.01799, 0.01825, 0.01845, 0.01858", \
            "0.02339, 0.0233, 0.02335, 0.02354, 0.02371, 0.02384" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02018, 0.02146, 0.02182, 0.0221, 0.02218, 0.02214", \
            "0.02037, 0.02056, 0.02097, 0.02122, 0.02129, 0.02131", \
            "0.02042, 0.02055, 0.02093, 0.02129, 0.02156, 0.02161", \
            "0.02363, 0.02363, 0.02385, 0.02415, 0.02437, 0.02448", \
            "0.02924, 0.02912, 0.02921, 0.02945, 0.02967, 0.0298" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00365;
      rise_capacitance : 0.003647;
      rise_capacitance_range (0.002769, 0.004501);
      fall_capacitance : 0.003652;
      fall_capacitance_range (0.002746, 0.004501);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001507");
        }
        fall_power (scalar) {
          values ("0.001675");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003651;
      rise_capacitance : 0.003648;
      rise_capacitance_range (0.002769, 0.004504);
      fall_capacitance : 0.003654;
      fall_capacitance_range (0.002745, 0.004504);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002161");
        }
        fall_power (scalar) {
          values ("0.002323");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01084;
      rise_capacitance : 0.01086;
      rise_capacitance_range (0.01027, 0.01174);
      fall_capacitance : 0.01081;
      fall_capacitance_range (0.0102, 0.01167);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001936");
        }
        fall_power (scalar) {
          values ("0.0134");
        }
      }
    }
  }
}
