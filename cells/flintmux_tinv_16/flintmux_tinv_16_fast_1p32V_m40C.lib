/* flintmux_tinv_16_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_16_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_tinv_16_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_tinv_16_fast_1p32V_m40C;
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
    cell_leakage_power : 476.5;
    leakage_power () {
      value : 1139;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 232;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 346;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 189.5;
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
            "0.03394, 0.05323, 0.1194, 0.2938, 0.6847, 1.337", \
            "0.06043, 0.08362, 0.1495, 0.323, 0.7147, 1.367", \
            "0.09658, 0.1409, 0.2409, 0.418, 0.8093, 1.462", \
            "0.1502, 0.2358, 0.4352, 0.7534, 1.192, 1.844", \
            "0.1823, 0.2982, 0.5738, 1.024, 1.653, 2.356" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01479, 0.03874, 0.1338, 0.3893, 0.9642, 1.922", \
            "0.02445, 0.04391, 0.1341, 0.3893, 0.9642, 1.922", \
            "0.0599, 0.08962, 0.1673, 0.3919, 0.9642, 1.922", \
            "0.1579, 0.2147, 0.3557, 0.5808, 1.025, 1.923", \
            "0.257, 0.3374, 0.5327, 0.8505, 1.293, 2.046" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03059, 0.04676, 0.0978, 0.2306, 0.529, 1.027", \
            "0.05871, 0.07949, 0.1312, 0.2634, 0.562, 1.06", \
            "0.09755, 0.1388, 0.2248, 0.3646, 0.6629, 1.161", \
            "0.157, 0.2403, 0.422, 0.6983, 1.068, 1.564", \
            "0.1954, 0.3091, 0.568, 0.9696, 1.515, 2.104" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01324, 0.03052, 0.09843, 0.2828, 0.6981, 1.39", \
            "0.02491, 0.03767, 0.09913, 0.2833, 0.6981, 1.39", \
            "0.06331, 0.08386, 0.1381, 0.2898, 0.6982, 1.39", \
            "0.1652, 0.2131, 0.3183, 0.4875, 0.7823, 1.399", \
            "0.2672, 0.3393, 0.4963, 0.737, 1.07, 1.561" \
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
            "0.05131, 0.06994, 0.1353, 0.309, 0.6998, 1.351", \
            "0.07693, 0.09575, 0.1618, 0.3371, 0.7276, 1.379", \
            "0.1104, 0.1296, 0.1954, 0.3696, 0.7603, 1.412", \
            "0.1655, 0.1867, 0.2524, 0.4263, 0.8168, 1.468", \
            "0.2001, 0.2241, 0.2901, 0.4639, 0.8544, 1.506" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01455, 0.03864, 0.1338, 0.3893, 0.9642, 1.922", \
            "0.0148, 0.03878, 0.1341, 0.3897, 0.9642, 1.922", \
            "0.01608, 0.03929, 0.1338, 0.3894, 0.9643, 1.922", \
            "0.02101, 0.04182, 0.1345, 0.3896, 0.964, 1.922", \
            "0.02629, 0.04546, 0.1352, 0.3899, 0.9643, 1.922" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.03618, 0.052, 0.1027, 0.2353, 0.534, 1.031", \
            "0.05991, 0.07712, 0.1281, 0.2613, 0.5592, 1.057", \
            "0.08596, 0.1079, 0.1609, 0.2943, 0.5924, 1.09", \
            "0.09698, 0.1332, 0.1978, 0.3328, 0.6311, 1.128", \
            "0.0649, 0.1148, 0.1965, 0.3384, 0.6414, 1.139" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01263, 0.0304, 0.0984, 0.2828, 0.6981, 1.39", \
            "0.01592, 0.0324, 0.09873, 0.2833, 0.6981, 1.39", \
            "0.02619, 0.04061, 0.1023, 0.2844, 0.6983, 1.39", \
            "0.05298, 0.06788, 0.1186, 0.2911, 0.7015, 1.392", \
            "0.07895, 0.09625, 0.1438, 0.3059, 0.7109, 1.396" \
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
            "0.03113, 0.03113, 0.03113, 0.03113, 0.03113, 0.03113", \
            "0.05928, 0.05928, 0.05928, 0.05928, 0.05928, 0.05928", \
            "0.1055, 0.1055, 0.1055, 0.1055, 0.1055, 0.1055", \
            "0.2139, 0.2139, 0.2139, 0.2139, 0.2139, 0.2139", \
            "0.3212, 0.3212, 0.3212, 0.3212, 0.3212, 0.3212" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.01588, 0.01588, 0.01588, 0.01588, 0.01588, 0.01588", \
            "0.03941, 0.03941, 0.03941, 0.03941, 0.03941, 0.03941", \
            "0.09192, 0.09192, 0.09192, 0.09192, 0.09192, 0.09192", \
            "0.2447, 0.2447, 0.2447, 0.2447, 0.2447, 0.2447", \
            "0.416, 0.416, 0.416, 0.416, 0.416, 0.416" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.05865, 0.05865, 0.05865, 0.05865, 0.05865, 0.05865", \
            "0.08137, 0.08137, 0.08137, 0.08137, 0.08137, 0.08137", \
            "0.1165, 0.1165, 0.1165, 0.1165, 0.1165, 0.1165", \
            "0.1832, 0.1832, 0.1832, 0.1832, 0.1832, 0.1832", \
            "0.2323, 0.2323, 0.2323, 0.2323, 0.2323, 0.2323" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02687, 0.02687, 0.02687, 0.02687, 0.02687, 0.02687", \
            "0.02815, 0.02815, 0.02815, 0.02815, 0.02815, 0.02815", \
            "0.03584, 0.03584, 0.03584, 0.03584, 0.03584, 0.03584", \
            "0.06054, 0.06054, 0.06054, 0.06054, 0.06054, 0.06054", \
            "0.0837, 0.0837, 0.0837, 0.0837, 0.0837, 0.0837" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.0497, 0.05133, 0.05334, 0.05386, 0.05443, 0.05396", \
            "0.05325, 0.05141, 0.05209, 0.05314, 0.05364, 0.05391", \
            "0.07352, 0.06395, 0.05703, 0.05477, 0.05448, 0.05452", \
            "0.1544, 0.1355, 0.1067, 0.08384, 0.06962, 0.06292", \
            "0.2613, 0.2383, 0.1928, 0.1463, 0.1099, 0.0886" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "-0.0246, -0.02351, -0.02174, -0.02097, -0.0206, -0.02052", \
            "-0.0196, -0.02306, -0.02257, -0.02129, -0.02082, -0.02068", \
            "0.002911, -0.00894, -0.01752, -0.01994, -0.02048, -0.02063", \
            "0.08261, 0.06293, 0.02966, 0.005951, -0.007074, -0.01302", \
            "0.1877, 0.1635, 0.1127, 0.0622, 0.02762, 0.008822" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.06428, 0.06423, 0.06421, 0.06421, 0.06431, 0.06432", \
            "0.06558, 0.06558, 0.06534, 0.06463, 0.06471, 0.06472", \
            "0.07285, 0.07283, 0.07271, 0.07211, 0.07212, 0.07214", \
            "0.1058, 0.1057, 0.1059, 0.1057, 0.1056, 0.1056", \
            "0.1508, 0.1508, 0.1508, 0.1502, 0.1502, 0.1502" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.016, 0.08, 0.32, 0.96, 2.4, 4.8");
          values ( \
            "0.02282, 0.02287, 0.02283, 0.02268, 0.02289, 0.02294", \
            "0.02312, 0.02321, 0.02318, 0.02319, 0.02353, 0.02354", \
            "0.02824, 0.02828, 0.02832, 0.02886, 0.02884, 0.02884", \
            "0.05477, 0.05414, 0.05383, 0.05382, 0.05367, 0.05365", \
            "0.09224, 0.09096, 0.08997, 0.08961, 0.08947, 0.08942" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.02438;
      rise_capacitance : 0.02439;
      rise_capacitance_range (0.005384, 0.04339);
      fall_capacitance : 0.02438;
      fall_capacitance_range (0.005384, 0.04338);
      internal_power () {
        rise_power (scalar) {
          values ("-0.002007");
        }
        fall_power (scalar) {
          values ("0.002007");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01814;
      rise_capacitance : 0.01814;
      rise_capacitance_range (0.01584, 0.02044);
      fall_capacitance : 0.01814;
      fall_capacitance_range (0.01584, 0.02045);
    }
  }
}
