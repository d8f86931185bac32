/* flintmux_mux2tg_1_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_mux2tg_1_slow_1p08V_125C) {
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
  operating_conditions (flintmux_mux2tg_1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_mux2tg_1_slow_1p08V_125C;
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
  cell (flintmux_mux2tg_1) {
    area : 18.144;
    cell_footprint : "mux2tg";
    cell_leakage_power : 1037;
    leakage_power () {
      value : 1101;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 1358;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 1005;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1071;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 808.9;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 1264;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 713.6;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 975.6;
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
            "0.1373, 0.1572, 0.2238, 0.3964, 0.7838, 1.431", \
            "0.2088, 0.2301, 0.2973, 0.4708, 0.859, 1.506", \
            "0.346, 0.3741, 0.4449, 0.6182, 1.006, 1.653", \
            "0.6405, 0.6918, 0.7999, 0.9847, 1.373, 2.019", \
            "0.8866, 0.9572, 1.112, 1.342, 1.743, 2.392" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02796, 0.05058, 0.1415, 0.3882, 0.9441, 1.871", \
            "0.03366, 0.05435, 0.1429, 0.3889, 0.9442, 1.87", \
            "0.05247, 0.07063, 0.1492, 0.3909, 0.9452, 1.871", \
            "0.1095, 0.1365, 0.2043, 0.411, 0.9514, 1.874", \
            "0.1657, 0.2042, 0.2901, 0.4731, 0.9753, 1.883" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1412, 0.1601, 0.2181, 0.3649, 0.6954, 1.245", \
            "0.2075, 0.2277, 0.2871, 0.4354, 0.7653, 1.315", \
            "0.3453, 0.3709, 0.4351, 0.5842, 0.9146, 1.464", \
            "0.6249, 0.6711, 0.7687, 0.9326, 1.265, 1.814", \
            "0.8428, 0.9077, 1.049, 1.257, 1.608, 2.161" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02608, 0.04445, 0.1157, 0.3118, 0.7549, 1.493", \
            "0.03054, 0.04811, 0.1177, 0.3125, 0.7548, 1.493", \
            "0.04756, 0.06342, 0.1261, 0.3165, 0.7566, 1.494", \
            "0.1038, 0.126, 0.1814, 0.3423, 0.7662, 1.499", \
            "0.1615, 0.1941, 0.2645, 0.4103, 0.7997, 1.513" \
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
            "0.1455, 0.1655, 0.2321, 0.4047, 0.7928, 1.44", \
            "0.2144, 0.2358, 0.3032, 0.4766, 0.8647, 1.512", \
            "0.3534, 0.3823, 0.4541, 0.6276, 1.016, 1.663", \
            "0.6652, 0.7192, 0.8339, 1.024, 1.413, 2.059", \
            "0.9358, 1.01, 1.177, 1.421, 1.829, 2.478" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02802, 0.05065, 0.1415, 0.3881, 0.944, 1.871", \
            "0.0341, 0.05481, 0.1432, 0.389, 0.9442, 1.87", \
            "0.0543, 0.07273, 0.1505, 0.3915, 0.9454, 1.871", \
            "0.116, 0.1448, 0.2146, 0.4166, 0.953, 1.874", \
            "0.1771, 0.2184, 0.3106, 0.4926, 0.9833, 1.886" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1313, 0.1502, 0.2082, 0.355, 0.6854, 1.235", \
            "0.2034, 0.2237, 0.2833, 0.4315, 0.7614, 1.311", \
            "0.3461, 0.3724, 0.4374, 0.5872, 0.9178, 1.467", \
            "0.6463, 0.6952, 0.7986, 0.9677, 1.301, 1.851", \
            "0.8891, 0.9581, 1.11, 1.332, 1.69, 2.245" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02603, 0.04441, 0.1157, 0.3118, 0.7549, 1.493", \
            "0.03082, 0.04839, 0.1181, 0.3127, 0.7549, 1.493", \
            "0.04924, 0.06519, 0.1275, 0.3173, 0.7569, 1.494", \
            "0.1104, 0.1341, 0.1912, 0.3492, 0.7687, 1.5", \
            "0.173, 0.2081, 0.2839, 0.4302, 0.8102, 1.517" \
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
            "0.1868, 0.2067, 0.2732, 0.4463, 0.8371, 1.484", \
            "0.2311, 0.251, 0.3178, 0.4933, 0.8814, 1.528", \
            "0.3273, 0.3472, 0.414, 0.5885, 0.9767, 1.624", \
            "0.5578, 0.5776, 0.6444, 0.8184, 1.207, 1.854", \
            "0.7539, 0.7738, 0.8406, 1.014, 1.403, 2.05" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0275, 0.05031, 0.1414, 0.3881, 0.9442, 1.87", \
            "0.02751, 0.05037, 0.1415, 0.3883, 0.9441, 1.871", \
            "0.02754, 0.05034, 0.1414, 0.3885, 0.9441, 1.871", \
            "0.02798, 0.0506, 0.1416, 0.3886, 0.9441, 1.87", \
            "0.02866, 0.05098, 0.1417, 0.3885, 0.9441, 1.87" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.195, 0.2137, 0.2716, 0.419, 0.7511, 1.301", \
            "0.2351, 0.2539, 0.312, 0.4618, 0.7917, 1.341", \
            "0.3318, 0.3505, 0.4087, 0.5578, 0.8877, 1.437", \
            "0.5577, 0.5765, 0.6346, 0.7827, 1.113, 1.662", \
            "0.7433, 0.7622, 0.8204, 0.9682, 1.298, 1.848" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02578, 0.04418, 0.1156, 0.3118, 0.7548, 1.493", \
            "0.02581, 0.04424, 0.1158, 0.3123, 0.7549, 1.493", \
            "0.02586, 0.04426, 0.1158, 0.3122, 0.7549, 1.493", \
            "0.02623, 0.04453, 0.1159, 0.3121, 0.7549, 1.493", \
            "0.02676, 0.04489, 0.116, 0.3121, 0.7549, 1.493" \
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
            "0.1458, 0.1657, 0.2323, 0.4053, 0.7955, 1.442", \
            "0.1965, 0.2164, 0.2832, 0.4573, 0.8455, 1.492", \
            "0.3233, 0.3438, 0.4106, 0.5838, 0.9721, 1.619", \
            "0.6616, 0.6888, 0.7588, 0.9324, 1.32, 1.967", \
            "0.94, 0.9757, 1.054, 1.228, 1.616, 2.263" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02731, 0.0502, 0.1414, 0.3881, 0.9441, 1.87", \
            "0.02787, 0.05055, 0.1416, 0.3883, 0.9441, 1.871", \
            "0.03138, 0.05266, 0.1421, 0.3886, 0.9441, 1.871", \
            "0.05106, 0.06867, 0.1479, 0.3902, 0.9443, 1.87", \
            "0.07176, 0.09062, 0.1597, 0.3929, 0.9456, 1.871" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1377, 0.1565, 0.2143, 0.3614, 0.6915, 1.241", \
            "0.1927, 0.2115, 0.2695, 0.4174, 0.7473, 1.297", \
            "0.3199, 0.3395, 0.3983, 0.5457, 0.8757, 1.425", \
            "0.6566, 0.6821, 0.7459, 0.8951, 1.225, 1.774", \
            "0.9553, 0.9878, 1.06, 1.21, 1.541, 2.09" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02561, 0.04409, 0.1156, 0.3117, 0.7548, 1.493", \
            "0.02616, 0.04446, 0.1159, 0.312, 0.7549, 1.493", \
            "0.0296, 0.04712, 0.1168, 0.3122, 0.7549, 1.493", \
            "0.04773, 0.06311, 0.1256, 0.3155, 0.7553, 1.493", \
            "0.0669, 0.08298, 0.1386, 0.3207, 0.758, 1.494" \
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
            "0.1868, 0.2067, 0.2732, 0.4463, 0.8371, 1.484", \
            "0.2311, 0.251, 0.3178, 0.4933, 0.8814, 1.528", \
            "0.3273, 0.3472, 0.414, 0.5885, 0.9767, 1.624", \
            "0.6616, 0.6888, 0.7588, 0.9324, 1.32, 1.967", \
            "0.94, 0.9757, 1.054, 1.228, 1.616, 2.263" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0275, 0.05031, 0.1414, 0.3881, 0.9442, 1.87", \
            "0.02787, 0.05055, 0.1416, 0.3883, 0.9441, 1.871", \
            "0.03138, 0.05266, 0.1421, 0.3886, 0.9441, 1.871", \
            "0.05106, 0.06867, 0.1479, 0.3902, 0.9443, 1.87", \
            "0.07176, 0.09062, 0.1597, 0.3929, 0.9456, 1.871" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.195, 0.2137, 0.2716, 0.419, 0.7511, 1.301", \
            "0.2351, 0.2539, 0.312, 0.4618, 0.7917, 1.341", \
            "0.3318, 0.3505, 0.4087, 0.5578, 0.8877, 1.437", \
            "0.6566, 0.6821, 0.7459, 0.8951, 1.225, 1.774", \
            "0.9553, 0.9878, 1.06, 1.21, 1.541, 2.09" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02578, 0.04418, 0.1156, 0.3118, 0.7548, 1.493", \
            "0.02616, 0.04446, 0.1159, 0.3123, 0.7549, 1.493", \
            "0.0296, 0.04712, 0.1168, 0.3122, 0.7549, 1.493", \
            "0.04773, 0.06311, 0.1256, 0.3155, 0.7553, 1.493", \
            "0.0669, 0.08298, 0.1386, 0.3207, 0.758, 1.494" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.00004321, 0.0001981, 0.0004063, 0.0004907, 0.0004207, 0.0004217", \
            "-0.0001893, -0.00007675, 0.0001166, 0.0002188, 0.0002596, 0.0002719", \
            "0.0001283, 0.0001816, 0.0003238, 0.0004629, 0.0005488, 0.0005843", \
            "0.003334, 0.003253, 0.003284, 0.003416, 0.003544, 0.003619", \
            "0.008706, 0.008443, 0.008298, 0.008347, 0.008483, 0.008587" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01189, 0.01207, 0.01224, 0.01229, 0.01236, 0.01238", \
            "0.01168, 0.01183, 0.01203, 0.01206, 0.0121, 0.01211", \
            "0.01192, 0.01199, 0.01217, 0.01233, 0.01241, 0.01244", \
            "0.015, 0.01491, 0.01495, 0.01511, 0.01526, 0.01534", \
            "0.02046, 0.0202, 0.02001, 0.0201, 0.02027, 0.02038" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.001935, 0.002089, 0.002303, 0.002382, 0.002471, 0.00247", \
            "0.001767, 0.001882, 0.002077, 0.002167, 0.002207, 0.002216", \
            "0.002118, 0.002173, 0.002314, 0.002457, 0.002544, 0.002578", \
            "0.005623, 0.005535, 0.005546, 0.005683, 0.005818, 0.005896", \
            "0.01154, 0.01123, 0.01101, 0.01107, 0.01122, 0.0113" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.009814, 0.01001, 0.01017, 0.01021, 0.01017, 0.0102", \
            "0.00961, 0.009754, 0.009965, 0.01001, 0.01005, 0.01006", \
            "0.009878, 0.009942, 0.01013, 0.01029, 0.01037, 0.0104", \
            "0.01325, 0.01313, 0.01318, 0.01335, 0.0135, 0.01358", \
            "0.01922, 0.01895, 0.01874, 0.01876, 0.01892, 0.01909" \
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
            "0.002297, 0.002453, 0.002654, 0.00272, 0.002814, 0.002817", \
            "0.001931, 0.002085, 0.002273, 0.002292, 0.002311, 0.002315", \
            "0.001819, 0.00197, 0.002151, 0.002311, 0.002329, 0.002332", \
            "0.002662, 0.002799, 0.002979, 0.003245, 0.00325, 0.003269", \
            "0.004305, 0.004433, 0.004617, 0.004714, 0.004746, 0.004756" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01811, 0.01829, 0.01846, 0.01856, 0.01842, 0.01845", \
            "0.01778, 0.01796, 0.01813, 0.0182, 0.01821, 0.01821", \
            "0.01771, 0.01788, 0.01806, 0.01823, 0.01824, 0.01818", \
            "0.01849, 0.01866, 0.01884, 0.019, 0.01903, 0.01905", \
            "0.02009, 0.02025, 0.02043, 0.02044, 0.02047, 0.02066" \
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
            "0.009367, 0.009526, 0.009706, 0.009733, 0.009599, 0.009864", \
            "0.00888, 0.009029, 0.009225, 0.009363, 0.009386, 0.009393", \
            "0.008778, 0.008891, 0.009077, 0.00915, 0.009189, 0.009383", \
            "0.01138, 0.01143, 0.01157, 0.01171, 0.01181, 0.01183", \
            "0.01654, 0.01654, 0.01662, 0.01677, 0.01688, 0.01693" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.008702, 0.008898, 0.00908, 0.009163, 0.009112, 0.00912", \
            "0.008158, 0.008334, 0.008525, 0.008699, 0.008721, 0.008728", \
            "0.008068, 0.00821, 0.00842, 0.00857, 0.008609, 0.008622", \
            "0.01071, 0.01077, 0.01094, 0.0111, 0.01118, 0.01121", \
            "0.01567, 0.01567, 0.0158, 0.01596, 0.01606, 0.01611" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.005832, 0.005989, 0.00618, 0.006227, 0.006206, 0.006341", \
            "0.005405, 0.005557, 0.005749, 0.005828, 0.005849, 0.005854", \
            "0.005299, 0.00543, 0.005614, 0.005731, 0.005759, 0.005857", \
            "0.007023, 0.007116, 0.007273, 0.007476, 0.007529, 0.007551", \
            "0.01042, 0.01049, 0.01062, 0.01074, 0.01081, 0.01084" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01341, 0.01359, 0.01377, 0.01386, 0.01377, 0.01378", \
            "0.01297, 0.01314, 0.01333, 0.01345, 0.01347, 0.01347", \
            "0.01289, 0.01305, 0.01324, 0.0134, 0.01343, 0.0134", \
            "0.0146, 0.01472, 0.01489, 0.01505, 0.0151, 0.01513", \
            "0.01788, 0.01796, 0.01811, 0.0182, 0.01827, 0.01838" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006056;
      rise_capacitance : 0.006058;
      rise_capacitance_range (0.002316, 0.0098);
      fall_capacitance : 0.006054;
      fall_capacitance_range (0.002316, 0.009791);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0006048");
        }
        fall_power (scalar) {
          values ("0.0006037");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006304;
      rise_capacitance : 0.006305;
      rise_capacitance_range (0.002426, 0.01018);
      fall_capacitance : 0.006302;
      fall_capacitance_range (0.002426, 0.01018);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0015");
        }
        fall_power (scalar) {
          values ("0.001499");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00634;
      rise_capacitance : 0.006337;
      rise_capacitance_range (0.005279, 0.007391);
      fall_capacitance : 0.006343;
      fall_capacitance_range (0.005287, 0.007394);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0008964");
        }
        fall_power (scalar) {
          values ("0.007391");
        }
      }
    }
  }
}
