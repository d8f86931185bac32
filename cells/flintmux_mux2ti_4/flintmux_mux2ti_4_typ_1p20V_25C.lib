/* flintmux_mux2ti_4_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2ti_4_typ_1p20V_25C) {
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
  operating_conditions (flintmux_mux2ti_4_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_mux2ti_4_typ_1p20V_25C;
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
  cell (flintmux_mux2ti_4) {
    area : 38.1024;
    cell_leakage_power : 424.3;
    leakage_power () {
      value : 488.2;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 479.8;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 481.7;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 376.6;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 385.7;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 473.3;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 358.8;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 350.4;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.004;
      max_capacitance : 0.6;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.163, 0.19, 0.2555, 0.3977, 0.7062", \
            "0.1928, 0.2199, 0.2856, 0.4274, 0.736", \
            "0.2845, 0.3118, 0.3774, 0.5193, 0.8279", \
            "0.5072, 0.5454, 0.6261, 0.7716, 1.079", \
            "0.6752, 0.7208, 0.82, 0.9753, 1.281" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04871, 0.06816, 0.1342, 0.3226, 0.7646", \
            "0.0491, 0.06862, 0.1349, 0.3227, 0.7647", \
            "0.05275, 0.07094, 0.1362, 0.3229, 0.7647", \
            "0.09649, 0.1155, 0.169, 0.3361, 0.7677", \
            "0.136, 0.157, 0.2128, 0.3591, 0.7745" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.2195, 0.2535, 0.3198, 0.4419, 0.6813", \
            "0.2499, 0.2795, 0.3458, 0.4683, 0.7069", \
            "0.3355, 0.365, 0.4314, 0.554, 0.793", \
            "0.574, 0.6109, 0.6895, 0.8184, 1.06", \
            "0.751, 0.7941, 0.8882, 1.029, 1.275" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.06175, 0.08068, 0.1324, 0.2611, 0.5613", \
            "0.06222, 0.08064, 0.1336, 0.2613, 0.5615", \
            "0.06277, 0.08126, 0.1333, 0.2619, 0.5613", \
            "0.1065, 0.1231, 0.1679, 0.2822, 0.5699", \
            "0.1476, 0.165, 0.2115, 0.3133, 0.5852" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1639, 0.1909, 0.2565, 0.3985, 0.7072", \
            "0.1936, 0.2208, 0.2864, 0.4283, 0.7369", \
            "0.285, 0.3123, 0.378, 0.52, 0.8285", \
            "0.5076, 0.5458, 0.6265, 0.7721, 1.08", \
            "0.6756, 0.7212, 0.8203, 0.9758, 1.282" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04882, 0.06827, 0.1343, 0.3226, 0.7646", \
            "0.04919, 0.06876, 0.135, 0.3228, 0.7647", \
            "0.05286, 0.071, 0.1363, 0.323, 0.7647", \
            "0.09647, 0.1155, 0.169, 0.3362, 0.7677", \
            "0.136, 0.157, 0.2129, 0.3591, 0.7746" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.2199, 0.2541, 0.3203, 0.4425, 0.6819", \
            "0.2504, 0.28, 0.3463, 0.4689, 0.7075", \
            "0.3359, 0.3654, 0.4318, 0.5544, 0.7935", \
            "0.5744, 0.6113, 0.6899, 0.8188, 1.061", \
            "0.7514, 0.7945, 0.8886, 1.03, 1.275" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.06181, 0.08074, 0.1324, 0.261, 0.5614", \
            "0.06232, 0.08067, 0.1337, 0.2613, 0.5615", \
            "0.06283, 0.0813, 0.134, 0.262, 0.5613", \
            "0.1065, 0.1231, 0.1678, 0.2822, 0.5699", \
            "0.1476, 0.165, 0.2117, 0.3134, 0.5853" \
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
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.2395, 0.2667, 0.3324, 0.4758, 0.7868", \
            "0.2727, 0.3003, 0.3668, 0.5103, 0.8187", \
            "0.345, 0.3724, 0.4399, 0.5835, 0.8921", \
            "0.4814, 0.5088, 0.5752, 0.7182, 1.027", \
            "0.5827, 0.6101, 0.6767, 0.8196, 1.129" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04612, 0.06584, 0.1327, 0.3223, 0.7646", \
            "0.04653, 0.06632, 0.1331, 0.3223, 0.7645", \
            "0.04657, 0.06627, 0.1337, 0.3224, 0.7646", \
            "0.04657, 0.06627, 0.1339, 0.3229, 0.7649", \
            "0.04691, 0.06671, 0.1344, 0.3231, 0.7655" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.2461, 0.2802, 0.3462, 0.4661, 0.7048", \
            "0.2827, 0.3124, 0.3791, 0.5017, 0.7401", \
            "0.37, 0.3997, 0.4658, 0.5867, 0.8243", \
            "0.6204, 0.6539, 0.7271, 0.8536, 1.092", \
            "0.8241, 0.8621, 0.9448, 1.08, 1.322" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.05955, 0.07739, 0.1292, 0.2584, 0.5602", \
            "0.05969, 0.07756, 0.1301, 0.2584, 0.5604", \
            "0.05978, 0.07765, 0.1301, 0.2589, 0.5602", \
            "0.0777, 0.09538, 0.1451, 0.2688, 0.5637", \
            "0.1007, 0.1189, 0.1684, 0.2862, 0.5738" \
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
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.1877, 0.2158, 0.2811, 0.4238, 0.7332", \
            "0.2189, 0.2462, 0.3129, 0.4549, 0.7634", \
            "0.2674, 0.295, 0.3616, 0.5044, 0.8131", \
            "0.3569, 0.384, 0.4506, 0.5937, 0.9025", \
            "0.4258, 0.4531, 0.5194, 0.6628, 0.9715" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04607, 0.06574, 0.1326, 0.3223, 0.7645", \
            "0.04633, 0.06624, 0.1337, 0.3222, 0.7646", \
            "0.04692, 0.06639, 0.1336, 0.3226, 0.7646", \
            "0.04578, 0.06594, 0.1338, 0.3233, 0.7647", \
            "0.04728, 0.06672, 0.1348, 0.324, 0.7651" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.2654, 0.2948, 0.3611, 0.4828, 0.7229", \
            "0.2992, 0.3289, 0.3954, 0.517, 0.7546", \
            "0.3718, 0.4015, 0.4684, 0.5905, 0.8281", \
            "0.5214, 0.5511, 0.6178, 0.7398, 0.9774", \
            "0.6425, 0.6723, 0.7391, 0.8612, 1.099" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.05955, 0.07755, 0.129, 0.2583, 0.5602", \
            "0.05974, 0.07786, 0.1296, 0.2588, 0.5604", \
            "0.0597, 0.07784, 0.1302, 0.2585, 0.5604", \
            "0.06007, 0.07796, 0.1297, 0.2588, 0.5603", \
            "0.0611, 0.079, 0.1307, 0.2591, 0.5605" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.2395, 0.2667, 0.3324, 0.4758, 0.7868", \
            "0.2727, 0.3003, 0.3668, 0.5103, 0.8187", \
            "0.345, 0.3724, 0.4399, 0.5835, 0.8921", \
            "0.4814, 0.5088, 0.5752, 0.7182, 1.027", \
            "0.5827, 0.6101, 0.6767, 0.8196, 1.129" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04612, 0.06584, 0.1327, 0.3223, 0.7646", \
            "0.04653, 0.06632, 0.1337, 0.3223, 0.7646", \
            "0.04692, 0.06639, 0.1337, 0.3226, 0.7646", \
            "0.04657, 0.06627, 0.1339, 0.3233, 0.7649", \
            "0.04728, 0.06672, 0.1348, 0.324, 0.7655" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.2654, 0.2948, 0.3611, 0.4828, 0.7229", \
            "0.2992, 0.3289, 0.3954, 0.517, 0.7546", \
            "0.3718, 0.4015, 0.4684, 0.5905, 0.8281", \
            "0.6204, 0.6539, 0.7271, 0.8536, 1.092", \
            "0.8241, 0.8621, 0.9448, 1.08, 1.322" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.05955, 0.07755, 0.1292, 0.2584, 0.5602", \
            "0.05974, 0.07786, 0.1301, 0.2588, 0.5604", \
            "0.05978, 0.07784, 0.1302, 0.2589, 0.5604", \
            "0.0777, 0.09538, 0.1451, 0.2688, 0.5637", \
            "0.1007, 0.1189, 0.1684, 0.2862, 0.5738" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01689, 0.01876, 0.01956, 0.0203, 0.02078", \
            "0.01845, 0.01851, 0.01924, 0.01992, 0.02031", \
            "0.01857, 0.01839, 0.01876, 0.01939, 0.01993", \
            "0.02295, 0.02125, 0.02044, 0.02051, 0.02092", \
            "0.02948, 0.02631, 0.0242, 0.02356, 0.02364" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01545, 0.0276, 0.02813, 0.02879, 0.02877", \
            "0.02748, 0.02715, 0.02776, 0.0286, 0.0286", \
            "0.02774, 0.02714, 0.02743, 0.02811, 0.02849", \
            "0.03301, 0.03063, 0.02935, 0.02941, 0.02982", \
            "0.03996, 0.03622, 0.03323, 0.03248, 0.0326" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01688, 0.01878, 0.01958, 0.02032, 0.02081", \
            "0.01848, 0.01853, 0.01926, 0.01994, 0.02032", \
            "0.01859, 0.0184, 0.01877, 0.0194, 0.01993", \
            "0.02295, 0.02126, 0.02044, 0.02051, 0.02091", \
            "0.02948, 0.02631, 0.0242, 0.02356, 0.02363" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01529, 0.02764, 0.02816, 0.02877, 0.02882", \
            "0.02749, 0.02717, 0.02781, 0.02862, 0.02867", \
            "0.02776, 0.02715, 0.02747, 0.02814, 0.02853", \
            "0.03303, 0.03065, 0.02938, 0.02943, 0.02984", \
            "0.03999, 0.03625, 0.03325, 0.03251, 0.03262" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.01732, 0.02657, 0.02737, 0.0281, 0.02859", \
            "0.02555, 0.02564, 0.02637, 0.02694, 0.02735", \
            "0.02595, 0.02601, 0.02671, 0.0277, 0.02808", \
            "0.03131, 0.03138, 0.03208, 0.03301, 0.0334", \
            "0.0402, 0.04027, 0.04096, 0.04172, 0.04211" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03148, 0.05043, 0.05148, 0.05198, 0.04536", \
            "0.05106, 0.05081, 0.05125, 0.05215, 0.05184", \
            "0.05334, 0.05288, 0.05339, 0.05411, 0.05442", \
            "0.06254, 0.06121, 0.06095, 0.06148, 0.06195", \
            "0.07557, 0.07326, 0.07215, 0.07243, 0.07277" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.04273, 0.04325, 0.04398, 0.04464, 0.03654", \
            "0.04206, 0.0421, 0.04316, 0.04343, 0.04478", \
            "0.04312, 0.04327, 0.04392, 0.04471, 0.04508", \
            "0.04927, 0.04936, 0.05001, 0.05076, 0.05133", \
            "0.05856, 0.05855, 0.05914, 0.05986, 0.06024" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.0313, 0.03157, 0.03221, 0.03316, 0.03328", \
            "0.03074, 0.03051, 0.03089, 0.03162, 0.03201", \
            "0.03144, 0.03098, 0.03169, 0.03278, 0.03319", \
            "0.03676, 0.03621, 0.03671, 0.03737, 0.03782", \
            "0.04531, 0.04467, 0.04498, 0.04574, 0.04623" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03002, 0.03491, 0.03568, 0.03637, 0.03257", \
            "0.03381, 0.03387, 0.03476, 0.03518, 0.03607", \
            "0.03453, 0.03464, 0.03531, 0.0362, 0.03658", \
            "0.04029, 0.04037, 0.04104, 0.04188, 0.04236", \
            "0.04938, 0.04941, 0.05005, 0.05079, 0.05117" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.004, 0.02, 0.08, 0.24, 0.6");
          values ( \
            "0.03139, 0.041, 0.04185, 0.04257, 0.03932", \
            "0.0409, 0.04066, 0.04107, 0.04189, 0.04192", \
            "0.04239, 0.04193, 0.04254, 0.04345, 0.0438", \
            "0.04965, 0.04871, 0.04883, 0.04943, 0.04988", \
            "0.06044, 0.05897, 0.05856, 0.05909, 0.0595" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00432;
      rise_capacitance : 0.00432;
      rise_capacitance_range (0.002585, 0.00432);
      fall_capacitance : 0.00432;
      fall_capacitance_range (0.002551, 0.00432);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001631");
        }
        fall_power (scalar) {
          values ("0.001776");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004351;
      rise_capacitance : 0.004351;
      rise_capacitance_range (0.002579, 0.004351);
      fall_capacitance : 0.004351;
      fall_capacitance_range (0.002545, 0.004351);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001913");
        }
        fall_power (scalar) {
          values ("0.002053");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01205;
      rise_capacitance : 0.01205;
      rise_capacitance_range (0.0117, 0.01205);
      fall_capacitance : 0.01205;
      fall_capacitance_range (0.0117, 0.01205);
      internal_power () {
        rise_power (scalar) {
          values ("0.004509");
        }
        fall_power (scalar) {
          values ("0.02134");
        }
      }
    }
  }
}
