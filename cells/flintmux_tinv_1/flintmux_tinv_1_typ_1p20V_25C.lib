/* flintmux_tinv_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_1_typ_1p20V_25C) {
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
  operating_conditions (flintmux_tinv_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_tinv_1_typ_1p20V_25C;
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
    cell_leakage_power : 83.92;
    leakage_power () {
      value : 103.8;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 61.63;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 115;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 55.27;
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
            "0.04575, 0.07762, 0.1861, 0.4709, 1.111, 2.176", \
            "0.06899, 0.1065, 0.2196, 0.5061, 1.146, 2.211", \
            "0.1036, 0.1637, 0.3115, 0.6122, 1.254, 2.32", \
            "0.1638, 0.2682, 0.5232, 0.9569, 1.676, 2.757", \
            "0.2053, 0.3438, 0.6825, 1.259, 2.14, 3.312" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03474, 0.07423, 0.2228, 0.619, 1.51, 2.996", \
            "0.04927, 0.08453, 0.2252, 0.6193, 1.51, 2.996", \
            "0.08649, 0.1321, 0.2661, 0.6329, 1.512, 2.996", \
            "0.1787, 0.2559, 0.4491, 0.8182, 1.614, 3.03", \
            "0.2732, 0.375, 0.6277, 1.074, 1.871, 3.203" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0373, 0.05856, 0.131, 0.322, 0.7509, 1.465", \
            "0.05954, 0.08945, 0.171, 0.3639, 0.7929, 1.507", \
            "0.09246, 0.1425, 0.2616, 0.4833, 0.9199, 1.635", \
            "0.1488, 0.2409, 0.4571, 0.8113, 1.364, 2.132", \
            "0.185, 0.3106, 0.6065, 1.089, 1.8, 2.696" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02351, 0.04854, 0.1437, 0.3978, 0.9694, 1.922", \
            "0.03754, 0.06195, 0.1505, 0.3989, 0.9693, 1.922", \
            "0.07181, 0.1058, 0.1995, 0.4306, 0.978, 1.923", \
            "0.162, 0.2237, 0.3693, 0.6336, 1.149, 2.023", \
            "0.2543, 0.3405, 0.538, 0.8692, 1.427, 2.281" \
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
            "0.04248, 0.07129, 0.1778, 0.4629, 1.102, 2.167", \
            "0.06913, 0.1026, 0.2122, 0.4962, 1.135, 2.2", \
            "0.1012, 0.1538, 0.289, 0.5837, 1.224, 2.289", \
            "0.09032, 0.2096, 0.4612, 0.8632, 1.561, 2.64", \
            "-0.02465, 0.167, 0.5536, 1.106, 1.933, 3.079" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03384, 0.07303, 0.2213, 0.618, 1.51, 2.997", \
            "0.04313, 0.08055, 0.2237, 0.6182, 1.51, 2.997", \
            "0.07441, 0.1153, 0.2511, 0.6269, 1.511, 2.997", \
            "0.1816, 0.2442, 0.4016, 0.7565, 1.578, 3.019", \
            "0.3035, 0.3895, 0.5865, 0.9627, 1.757, 3.132" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05941, 0.07883, 0.1503, 0.3422, 0.7737, 1.488", \
            "0.08847, 0.1084, 0.1806, 0.3732, 0.8019, 1.516", \
            "0.1298, 0.1511, 0.2238, 0.4156, 0.8443, 1.559", \
            "0.1997, 0.2273, 0.3041, 0.496, 0.9253, 1.64", \
            "0.2441, 0.279, 0.3642, 0.5593, 0.9897, 1.705" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0217, 0.04643, 0.1414, 0.3956, 0.9674, 1.921", \
            "0.02271, 0.04712, 0.1418, 0.3962, 0.9676, 1.921", \
            "0.02608, 0.04928, 0.1424, 0.3964, 0.9676, 1.921", \
            "0.03801, 0.05936, 0.1461, 0.3971, 0.9685, 1.921", \
            "0.05088, 0.07264, 0.1545, 0.4005, 0.9698, 1.922" \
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
            "0.04087, 0.04087, 0.04087, 0.04087, 0.04087, 0.04087", \
            "0.06647, 0.06647, 0.06647, 0.06647, 0.06647, 0.06647", \
            "0.09388, 0.09388, 0.09388, 0.09388, 0.09388, 0.09388", \
            "0.1482, 0.1482, 0.1482, 0.1482, 0.1482, 0.1482", \
            "0.1853, 0.1853, 0.1853, 0.1853, 0.1853, 0.1853" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02181, 0.02181, 0.02181, 0.02181, 0.02181, 0.02181", \
            "0.03932, 0.03932, 0.03932, 0.03932, 0.03932, 0.03932", \
            "0.06812, 0.06812, 0.06812, 0.06812, 0.06812, 0.06812", \
            "0.1591, 0.1591, 0.1591, 0.1591, 0.1591, 0.1591", \
            "0.2552, 0.2552, 0.2552, 0.2552, 0.2552, 0.2552" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0229, 0.0229, 0.0229, 0.0229, 0.0229, 0.0229", \
            "0.02346, 0.02346, 0.02346, 0.02346, 0.02346, 0.02346", \
            "0.03141, 0.03141, 0.03141, 0.03141, 0.03141, 0.03141", \
            "0.06735, 0.06735, 0.06735, 0.06735, 0.06735, 0.06735", \
            "0.1154, 0.1154, 0.1154, 0.1154, 0.1154, 0.1154" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0239, 0.0239, 0.0239, 0.0239, 0.0239, 0.0239", \
            "0.07358, 0.07358, 0.07358, 0.07358, 0.07358, 0.07358", \
            "0.2312, 0.2312, 0.2312, 0.2312, 0.2312, 0.2312", \
            "0.865, 0.865, 0.865, 0.865, 0.865, 0.865", \
            "1.708, 1.708, 1.708, 1.708, 1.708, 1.708" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.005279, 0.005607, 0.005801, 0.005775, 0.005871, 0.005949", \
            "0.005013, 0.005163, 0.005482, 0.005668, 0.00576, 0.005794", \
            "0.005355, 0.005277, 0.005309, 0.005499, 0.005672, 0.00576", \
            "0.007671, 0.007172, 0.006459, 0.005956, 0.005764, 0.005751", \
            "0.01117, 0.01032, 0.008898, 0.007572, 0.006664, 0.006235" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.001004, -0.0007129, -0.0005639, -0.0004775, -0.0005017, -0.0004963", \
            "-0.001355, -0.001139, -0.0007932, -0.0005968, -0.0005278, -0.0005027", \
            "-0.001088, -0.001131, -0.001004, -0.0007742, -0.0006273, -0.0005624", \
            "0.001155, 0.0006512, -0.00003536, -0.0004275, -0.0005328, -0.0005329", \
            "0.004563, 0.003743, 0.002274, 0.001017, 0.0002545, -0.00008524" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01219, 0.01219, 0.01229, 0.01174, 0.01174, 0.01174", \
            "0.01204, 0.01205, 0.01201, 0.01238, 0.01238, 0.01238", \
            "0.01253, 0.01252, 0.01253, 0.01243, 0.01243, 0.01243", \
            "0.01531, 0.01529, 0.0153, 0.01532, 0.01532, 0.01532", \
            "0.01938, 0.01937, 0.01936, 0.01936, 0.01936, 0.01936" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.009555, 0.009555, 0.009559, 0.009471, 0.009052, 0.00905", \
            "0.009405, 0.009405, 0.00939, 0.009775, 0.009778, 0.009779", \
            "0.009882, 0.009885, 0.009886, 0.009813, 0.009812, 0.009812", \
            "0.01264, 0.01264, 0.01264, 0.01266, 0.01266, 0.01266", \
            "0.01668, 0.01668, 0.01668, 0.01669, 0.01669, 0.01669" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003062;
      rise_capacitance : 0.003069;
      rise_capacitance_range (0.001863, 0.004275);
      fall_capacitance : 0.003054;
      fall_capacitance_range (0.001844, 0.004264);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0007607");
        }
        fall_power (scalar) {
          values ("0.0007547");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005249;
      rise_capacitance : 0.005245;
      rise_capacitance_range (0.005219, 0.005271);
      fall_capacitance : 0.005252;
      fall_capacitance_range (0.005223, 0.005282);
    }
  }
}
