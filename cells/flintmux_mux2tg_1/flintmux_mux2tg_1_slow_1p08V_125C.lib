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
            "0.1882, 0.2087, 0.2756, 0.4494, 0.8376, 1.485", \
            "0.2799, 0.3021, 0.3695, 0.543, 0.9314, 1.578", \
            "0.482, 0.5148, 0.5895, 0.7629, 1.151, 1.798", \
            "0.6319, 0.676, 0.7675, 0.943, 1.331, 1.977" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02796, 0.05058, 0.1415, 0.3882, 0.9441, 1.871", \
            "0.03066, 0.05236, 0.1422, 0.3884, 0.9441, 1.871", \
            "0.03727, 0.05686, 0.1435, 0.3891, 0.9443, 1.871", \
            "0.0657, 0.08338, 0.1547, 0.3921, 0.9462, 1.872", \
            "0.09446, 0.116, 0.1785, 0.3985, 0.9486, 1.873" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1412, 0.1601, 0.2181, 0.3649, 0.6954, 1.245", \
            "0.1849, 0.2044, 0.2631, 0.4115, 0.7414, 1.291", \
            "0.2733, 0.2942, 0.3542, 0.5029, 0.833, 1.383", \
            "0.4651, 0.4946, 0.5624, 0.7117, 1.042, 1.592", \
            "0.6009, 0.6403, 0.7229, 0.8761, 1.206, 1.756" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02608, 0.04445, 0.1157, 0.3118, 0.7549, 1.493", \
            "0.02812, 0.04613, 0.1167, 0.3124, 0.7549, 1.493", \
            "0.03364, 0.05057, 0.1188, 0.3135, 0.7553, 1.493", \
            "0.0596, 0.07479, 0.1323, 0.3182, 0.7584, 1.495", \
            "0.08807, 0.1056, 0.1564, 0.3269, 0.7615, 1.498" \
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
            "0.1933, 0.2139, 0.2809, 0.4547, 0.8429, 1.49", \
            "0.284, 0.3062, 0.3736, 0.5472, 0.9356, 1.583", \
            "0.4859, 0.5187, 0.5935, 0.767, 1.155, 1.802", \
            "0.6356, 0.6798, 0.7713, 0.9469, 1.335, 1.982" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02802, 0.05065, 0.1415, 0.3881, 0.944, 1.871", \
            "0.03089, 0.05251, 0.1423, 0.3886, 0.944, 1.871", \
            "0.03725, 0.05688, 0.1438, 0.3894, 0.9444, 1.87", \
            "0.06562, 0.08336, 0.1549, 0.3922, 0.9465, 1.872", \
            "0.09448, 0.116, 0.1786, 0.3988, 0.9489, 1.874" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1313, 0.1502, 0.2082, 0.355, 0.6854, 1.235", \
            "0.1813, 0.2008, 0.2597, 0.4081, 0.738, 1.288", \
            "0.2711, 0.2921, 0.3523, 0.5012, 0.8313, 1.381", \
            "0.4641, 0.4936, 0.5617, 0.7112, 1.042, 1.592", \
            "0.6006, 0.6401, 0.7228, 0.8762, 1.207, 1.757" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02603, 0.04441, 0.1157, 0.3118, 0.7549, 1.493", \
            "0.02833, 0.04633, 0.1167, 0.3123, 0.7549, 1.493", \
            "0.03397, 0.05082, 0.1193, 0.3138, 0.7554, 1.493", \
            "0.05983, 0.07505, 0.1326, 0.3186, 0.7589, 1.495", \
            "0.08812, 0.1057, 0.1564, 0.3273, 0.762, 1.498" \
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
            "0.2305, 0.2504, 0.3173, 0.4928, 0.8809, 1.528", \
            "0.3169, 0.3368, 0.4035, 0.5776, 0.9657, 1.613", \
            "0.4918, 0.5116, 0.5784, 0.753, 1.141, 1.788", \
            "0.6226, 0.6426, 0.7094, 0.8836, 1.272, 1.919" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0275, 0.05031, 0.1414, 0.3881, 0.9442, 1.87", \
            "0.02753, 0.05036, 0.1415, 0.3885, 0.944, 1.871", \
            "0.02753, 0.05037, 0.1414, 0.3884, 0.944, 1.871", \
            "0.02798, 0.05061, 0.1415, 0.3882, 0.9442, 1.87", \
            "0.02873, 0.05106, 0.1417, 0.3886, 0.944, 1.87" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.195, 0.2137, 0.2716, 0.419, 0.7511, 1.301", \
            "0.2356, 0.2544, 0.3126, 0.462, 0.7919, 1.342", \
            "0.3253, 0.3441, 0.4022, 0.5512, 0.8812, 1.431", \
            "0.499, 0.5179, 0.576, 0.7246, 1.055, 1.604", \
            "0.6229, 0.6419, 0.7002, 0.8486, 1.179, 1.728" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02578, 0.04418, 0.1156, 0.3118, 0.7548, 1.493", \
            "0.02579, 0.04423, 0.1157, 0.3121, 0.7549, 1.493", \
            "0.02586, 0.04428, 0.1158, 0.3122, 0.7549, 1.493", \
            "0.02625, 0.0446, 0.1159, 0.3121, 0.755, 1.493", \
            "0.02695, 0.04511, 0.1161, 0.3123, 0.7549, 1.493" \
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
            "0.1889, 0.2088, 0.2757, 0.4503, 0.8384, 1.485", \
            "0.2704, 0.2905, 0.3573, 0.5315, 0.9197, 1.567", \
            "0.4318, 0.4533, 0.5205, 0.6945, 1.083, 1.73", \
            "0.5475, 0.5713, 0.6395, 0.8133, 1.202, 1.848" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02731, 0.0502, 0.1414, 0.3881, 0.9441, 1.87", \
            "0.02764, 0.05042, 0.1415, 0.3883, 0.9441, 1.871", \
            "0.0288, 0.05113, 0.1417, 0.3885, 0.9441, 1.871", \
            "0.03475, 0.05497, 0.1428, 0.3886, 0.9441, 1.871", \
            "0.04187, 0.0605, 0.1448, 0.3892, 0.9441, 1.87" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1377, 0.1565, 0.2143, 0.3614, 0.6915, 1.241", \
            "0.1826, 0.2015, 0.2595, 0.4074, 0.7374, 1.287", \
            "0.2598, 0.2789, 0.3372, 0.4856, 0.8155, 1.365", \
            "0.4207, 0.4412, 0.501, 0.6492, 0.9791, 1.529", \
            "0.541, 0.5635, 0.6249, 0.7737, 1.104, 1.653" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02561, 0.04409, 0.1156, 0.3117, 0.7548, 1.493", \
            "0.02595, 0.04432, 0.1157, 0.3121, 0.7549, 1.493", \
            "0.02697, 0.04512, 0.116, 0.3121, 0.7549, 1.493", \
            "0.03229, 0.0494, 0.1181, 0.3123, 0.7548, 1.493", \
            "0.03867, 0.05488, 0.1213, 0.3137, 0.755, 1.493" \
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
            "0.2305, 0.2504, 0.3173, 0.4928, 0.8809, 1.528", \
            "0.3169, 0.3368, 0.4035, 0.5776, 0.9657, 1.613", \
            "0.4918, 0.5116, 0.5784, 0.753, 1.141, 1.788", \
            "0.6226, 0.6426, 0.7094, 0.8836, 1.272, 1.919" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0275, 0.05031, 0.1414, 0.3881, 0.9442, 1.87", \
            "0.02764, 0.05042, 0.1415, 0.3885, 0.9441, 1.871", \
            "0.0288, 0.05113, 0.1417, 0.3885, 0.9441, 1.871", \
            "0.03475, 0.05497, 0.1428, 0.3886, 0.9442, 1.871", \
            "0.04187, 0.0605, 0.1448, 0.3892, 0.9441, 1.87" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.195, 0.2137, 0.2716, 0.419, 0.7511, 1.301", \
            "0.2356, 0.2544, 0.3126, 0.462, 0.7919, 1.342", \
            "0.3253, 0.3441, 0.4022, 0.5512, 0.8812, 1.431", \
            "0.499, 0.5179, 0.576, 0.7246, 1.055, 1.604", \
            "0.6229, 0.6419, 0.7002, 0.8486, 1.179, 1.728" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02578, 0.04418, 0.1156, 0.3118, 0.7548, 1.493", \
            "0.02595, 0.04432, 0.1157, 0.3121, 0.7549, 1.493", \
            "0.02697, 0.04512, 0.116, 0.3122, 0.7549, 1.493", \
            "0.03229, 0.0494, 0.1181, 0.3123, 0.755, 1.493", \
            "0.03867, 0.05488, 0.1213, 0.3137, 0.755, 1.493" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0000432, 0.0001981, 0.0004063, 0.0004907, 0.0004207, 0.0004211", \
            "-0.0001833, -0.00005785, 0.00014, 0.0003256, 0.0003622, 0.0003712", \
            "-0.00006091, 0.0000266, 0.0001945, 0.0003508, 0.0004193, 0.0004445", \
            "0.001346, 0.001354, 0.001441, 0.001582, 0.001682, 0.001738", \
            "0.003508, 0.003447, 0.003463, 0.003561, 0.003668, 0.003736" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01189, 0.01207, 0.01224, 0.01229, 0.01236, 0.01238", \
            "0.01171, 0.01187, 0.01206, 0.01214, 0.01216, 0.01218", \
            "0.01179, 0.01191, 0.0121, 0.01222, 0.01227, 0.01236", \
            "0.01308, 0.0131, 0.01321, 0.01337, 0.01347, 0.01353", \
            "0.0152, 0.01514, 0.01517, 0.01529, 0.01541, 0.01548" \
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
            "0.001774, 0.0019, 0.002099, 0.002241, 0.002274, 0.002281", \
            "0.00192, 0.002008, 0.002177, 0.002333, 0.0024, 0.002425", \
            "0.003353, 0.00336, 0.00345, 0.003587, 0.003689, 0.003745", \
            "0.005528, 0.005465, 0.005478, 0.005593, 0.005683, 0.005752" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.009814, 0.01, 0.01017, 0.01021, 0.01017, 0.0102", \
            "0.009633, 0.009796, 0.009995, 0.01009, 0.01012, 0.01013", \
            "0.009735, 0.009852, 0.01005, 0.01017, 0.01023, 0.01031", \
            "0.01104, 0.01106, 0.01118, 0.01133, 0.01144, 0.0115", \
            "0.01317, 0.01311, 0.01314, 0.01324, 0.01339, 0.01346" \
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
            "0.001914, 0.002068, 0.00226, 0.002196, 0.002205, 0.002207", \
            "0.001827, 0.001977, 0.002169, 0.002265, 0.002288, 0.002292", \
            "0.002549, 0.002688, 0.002878, 0.003087, 0.003127, 0.003122", \
            "0.003908, 0.004036, 0.004231, 0.004266, 0.004306, 0.004313" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01811, 0.01829, 0.01846, 0.01856, 0.01842, 0.01845", \
            "0.01776, 0.01794, 0.01812, 0.01809, 0.0181, 0.0181", \
            "0.01772, 0.0179, 0.01808, 0.01805, 0.01806, 0.01814", \
            "0.01843, 0.0186, 0.01879, 0.01879, 0.01881, 0.01881", \
            "0.01975, 0.01991, 0.0201, 0.02013, 0.02033, 0.02015" \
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
            "0.009367, 0.009526, 0.009706, 0.009743, 0.009599, 0.009864", \
            "0.008894, 0.009048, 0.009242, 0.00941, 0.009429, 0.009437", \
            "0.008771, 0.00891, 0.009107, 0.009307, 0.009338, 0.009202", \
            "0.009606, 0.009706, 0.009883, 0.01007, 0.01008, 0.01015", \
            "0.01118, 0.01126, 0.01141, 0.01153, 0.01161, 0.01169" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.008702, 0.008898, 0.00908, 0.009162, 0.009112, 0.00912", \
            "0.008177, 0.008359, 0.008543, 0.008673, 0.008694, 0.008701", \
            "0.008043, 0.008203, 0.008396, 0.008625, 0.00865, 0.008658", \
            "0.008866, 0.00899, 0.009196, 0.009289, 0.009334, 0.009349", \
            "0.01043, 0.01053, 0.01073, 0.01087, 0.01092, 0.01095" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.005832, 0.005989, 0.00618, 0.006232, 0.006206, 0.006341", \
            "0.005404, 0.005558, 0.005751, 0.005803, 0.005817, 0.005822", \
            "0.005299, 0.005443, 0.005638, 0.005786, 0.005813, 0.005747", \
            "0.006078, 0.006197, 0.006381, 0.006576, 0.006603, 0.006635", \
            "0.007544, 0.007647, 0.007819, 0.007897, 0.00796, 0.008002" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01341, 0.01359, 0.01377, 0.01386, 0.01377, 0.01378", \
            "0.01297, 0.01315, 0.01333, 0.01338, 0.0134, 0.0134", \
            "0.01288, 0.01305, 0.01324, 0.01334, 0.01336, 0.0134", \
            "0.01365, 0.01379, 0.01399, 0.01404, 0.01407, 0.01408", \
            "0.01509, 0.01522, 0.01541, 0.0155, 0.01563, 0.01555" \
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
