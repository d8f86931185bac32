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
  cell (flintmux_mux2tg_1) {
    area : 25.4016;
    cell_leakage_power : 1369;
    leakage_power () {
      value : 716.1;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 986.4;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 1468;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 1654;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 1387;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 1738;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 1370;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 1636;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0) | (S&A1)";
      min_capacitance : 0.001;
      max_capacitance : 0.15;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.2081, 0.2413, 0.3337, 0.551, 1.032", \
            "0.242, 0.2757, 0.3676, 0.5849, 1.066", \
            "0.3392, 0.3728, 0.4654, 0.6828, 1.165", \
            "0.6009, 0.643, 0.7452, 0.9655, 1.447", \
            "0.8103, 0.8641, 0.9836, 1.21, 1.692" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0556, 0.08403, 0.1895, 0.4881, 1.174", \
            "0.05593, 0.08464, 0.1906, 0.488, 1.174", \
            "0.05648, 0.08502, 0.1902, 0.4882, 1.174", \
            "0.08073, 0.1081, 0.2053, 0.493, 1.175", \
            "0.1118, 0.1419, 0.2325, 0.5033, 1.178" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.2283, 0.2671, 0.3559, 0.5398, 0.929", \
            "0.2658, 0.3013, 0.3895, 0.5735, 0.9629", \
            "0.3651, 0.4005, 0.4898, 0.6743, 1.064", \
            "0.6244, 0.6673, 0.7674, 0.9587, 1.35", \
            "0.8224, 0.8749, 0.991, 1.193, 1.587" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0619, 0.08696, 0.1685, 0.3868, 0.8998", \
            "0.06214, 0.0873, 0.1699, 0.3869, 0.8997", \
            "0.06268, 0.0877, 0.1696, 0.3871, 0.8997", \
            "0.08636, 0.1116, 0.1892, 0.3973, 0.9023", \
            "0.1158, 0.1433, 0.2186, 0.4147, 0.9106" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1971, 0.2296, 0.321, 0.538, 1.019", \
            "0.2316, 0.2645, 0.3556, 0.5724, 1.054", \
            "0.3327, 0.3655, 0.4569, 0.6742, 1.156", \
            "0.5981, 0.6401, 0.742, 0.9621, 1.444", \
            "0.8077, 0.8617, 0.9811, 1.207, 1.69" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05317, 0.08183, 0.1882, 0.4877, 1.174", \
            "0.05375, 0.08198, 0.1885, 0.4876, 1.174", \
            "0.05409, 0.08289, 0.1892, 0.4878, 1.174", \
            "0.08069, 0.1079, 0.2054, 0.4928, 1.175", \
            "0.1123, 0.1425, 0.2321, 0.5029, 1.178" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.239, 0.2768, 0.3656, 0.5485, 0.9385", \
            "0.2749, 0.3105, 0.3987, 0.5827, 0.972", \
            "0.3715, 0.4071, 0.4966, 0.6809, 1.071", \
            "0.6273, 0.6702, 0.7702, 0.9615, 1.353", \
            "0.8241, 0.8765, 0.9924, 1.194, 1.589" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.06228, 0.08729, 0.1685, 0.3867, 0.8997", \
            "0.06266, 0.08764, 0.1694, 0.3867, 0.8997", \
            "0.06305, 0.08826, 0.1703, 0.3866, 0.8997", \
            "0.08593, 0.1111, 0.1887, 0.3973, 0.9023", \
            "0.1151, 0.1421, 0.2182, 0.4145, 0.9107" \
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
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.1548, 0.1875, 0.2789, 0.4955, 0.9763", \
            "0.1826, 0.215, 0.3062, 0.5229, 1.004", \
            "0.2717, 0.3047, 0.3963, 0.6135, 1.095", \
            "0.4637, 0.5067, 0.6107, 0.8331, 1.317", \
            "0.6054, 0.6596, 0.7802, 1.008, 1.492" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.04929, 0.07909, 0.1872, 0.4874, 1.174", \
            "0.0488, 0.07904, 0.1881, 0.4877, 1.174", \
            "0.05366, 0.08219, 0.189, 0.4878, 1.174", \
            "0.08441, 0.1129, 0.2105, 0.499, 1.179", \
            "0.1168, 0.1471, 0.2395, 0.5098, 1.186" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.191, 0.2271, 0.3152, 0.4986, 0.8878", \
            "0.2147, 0.2491, 0.3363, 0.5196, 0.9088", \
            "0.3026, 0.3362, 0.4235, 0.6074, 0.9969", \
            "0.494, 0.5372, 0.6385, 0.833, 1.23", \
            "0.6318, 0.6841, 0.8005, 1.004, 1.401" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05605, 0.08234, 0.1662, 0.3864, 0.8996", \
            "0.05506, 0.0817, 0.1668, 0.386, 0.8997", \
            "0.0573, 0.08255, 0.1665, 0.3864, 0.8996", \
            "0.08842, 0.1147, 0.1944, 0.407, 0.9097", \
            "0.1191, 0.1475, 0.2249, 0.423, 0.9219" \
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
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.2666, 0.2999, 0.3917, 0.6094, 1.091", \
            "0.2987, 0.3323, 0.4239, 0.641, 1.123", \
            "0.403, 0.4367, 0.5295, 0.7467, 1.228", \
            "0.6633, 0.6979, 0.7909, 1.006, 1.487", \
            "0.851, 0.8882, 0.984, 1.202, 1.68" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05635, 0.08474, 0.1899, 0.4881, 1.174", \
            "0.05697, 0.08529, 0.1907, 0.4882, 1.174", \
            "0.05678, 0.08519, 0.1908, 0.4882, 1.174", \
            "0.06093, 0.08805, 0.191, 0.4851, 1.173", \
            "0.06898, 0.0951, 0.196, 0.4874, 1.169" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.2734, 0.3086, 0.3973, 0.5819, 0.9717", \
            "0.3069, 0.3424, 0.4304, 0.6145, 1.004", \
            "0.4092, 0.4448, 0.5342, 0.7183, 1.108", \
            "0.6727, 0.7082, 0.7967, 0.9777, 1.364", \
            "0.8736, 0.9108, 1.002, 1.186, 1.572" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.06233, 0.08755, 0.169, 0.3868, 0.8997", \
            "0.0626, 0.08772, 0.1693, 0.3868, 0.8996", \
            "0.06267, 0.08805, 0.17, 0.387, 0.8997", \
            "0.0637, 0.08851, 0.1683, 0.3811, 0.8962", \
            "0.07002, 0.09412, 0.173, 0.3852, 0.8907" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.2666, 0.2999, 0.3917, 0.6094, 1.091", \
            "0.2987, 0.3323, 0.4239, 0.641, 1.123", \
            "0.403, 0.4367, 0.5295, 0.7467, 1.228", \
            "0.6633, 0.6979, 0.7909, 1.006, 1.487", \
            "0.851, 0.8882, 0.984, 1.202, 1.68" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05635, 0.08474, 0.1899, 0.4881, 1.174", \
            "0.05697, 0.08529, 0.1907, 0.4882, 1.174", \
            "0.05678, 0.08519, 0.1908, 0.4882, 1.174", \
            "0.08441, 0.1129, 0.2105, 0.499, 1.179", \
            "0.1168, 0.1471, 0.2395, 0.5098, 1.186" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.2734, 0.3086, 0.3973, 0.5819, 0.9717", \
            "0.3069, 0.3424, 0.4304, 0.6145, 1.004", \
            "0.4092, 0.4448, 0.5342, 0.7183, 1.108", \
            "0.6727, 0.7082, 0.7967, 0.9777, 1.364", \
            "0.8736, 0.9108, 1.002, 1.186, 1.572" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.06233, 0.08755, 0.169, 0.3868, 0.8997", \
            "0.0626, 0.08772, 0.1693, 0.3868, 0.8997", \
            "0.06267, 0.08805, 0.17, 0.387, 0.8997", \
            "0.08842, 0.1147, 0.1944, 0.407, 0.9097", \
            "0.1191, 0.1475, 0.2249, 0.423, 0.9219" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.007328, 0.009214, 0.00949, 0.009694, 0.009774", \
            "0.008866, 0.008986, 0.009214, 0.009379, 0.009455", \
            "0.008753, 0.008846, 0.009044, 0.009225, 0.009344", \
            "0.009371, 0.009382, 0.009479, 0.009649, 0.00981", \
            "0.01076, 0.0107, 0.0107, 0.01081, 0.01096" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.009963, 0.01472, 0.0149, 0.01494, 0.01498", \
            "0.01425, 0.01438, 0.01463, 0.01476, 0.01481", \
            "0.01419, 0.01429, 0.01454, 0.01472, 0.01482", \
            "0.01483, 0.01482, 0.01492, 0.01511, 0.01527", \
            "0.01618, 0.01609, 0.01608, 0.01621, 0.01637" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.004479, 0.005147, 0.00542, 0.005617, 0.005697", \
            "0.004787, 0.004929, 0.005177, 0.005342, 0.005413", \
            "0.004653, 0.004751, 0.004948, 0.00514, 0.005257", \
            "0.005255, 0.005267, 0.005367, 0.005537, 0.005697", \
            "0.00664, 0.006585, 0.006588, 0.006699, 0.006848" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01272, 0.01878, 0.019, 0.01847, 0.01908", \
            "0.01831, 0.01849, 0.01868, 0.01861, 0.01887", \
            "0.01825, 0.01836, 0.0186, 0.01878, 0.0189", \
            "0.01888, 0.01888, 0.01898, 0.01918, 0.01933", \
            "0.02024, 0.02015, 0.02014, 0.02027, 0.02042" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.004112, 0.00452, 0.004894, 0.005053, 0.005045", \
            "0.003241, 0.003413, 0.003585, 0.003715, 0.003733", \
            "0.002677, 0.002802, 0.003067, 0.003268, 0.003368", \
            "0.004021, 0.004052, 0.004187, 0.004377, 0.004528", \
            "0.006866, 0.006831, 0.006886, 0.007027, 0.007177" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01929, 0.0213, 0.02182, 0.02228, 0.02163", \
            "0.02012, 0.02033, 0.02052, 0.02039, 0.02059", \
            "0.01976, 0.0199, 0.02021, 0.02039, 0.02044", \
            "0.02111, 0.02114, 0.02129, 0.0215, 0.02164", \
            "0.02387, 0.0238, 0.02385, 0.02402, 0.02417" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.02458, 0.02511, 0.02491, 0.0256, 0.02536", \
            "0.02452, 0.02461, 0.02468, 0.02485, 0.02495", \
            "0.02492, 0.02503, 0.02518, 0.02538, 0.02548", \
            "0.02646, 0.02654, 0.02672, 0.0269, 0.02702", \
            "0.0288, 0.02885, 0.029, 0.02918, 0.02929" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01421, 0.01464, 0.01486, 0.01515, 0.01528", \
            "0.01433, 0.01447, 0.01459, 0.01475, 0.01486", \
            "0.01446, 0.01459, 0.01481, 0.01499, 0.01509", \
            "0.01598, 0.01607, 0.01627, 0.01646, 0.01658", \
            "0.01847, 0.01852, 0.0187, 0.0189, 0.01903" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01435, 0.01482, 0.0149, 0.01532, 0.0152", \
            "0.01388, 0.01401, 0.01413, 0.01428, 0.01434", \
            "0.0138, 0.01391, 0.01412, 0.01432, 0.01442", \
            "0.01524, 0.0153, 0.01545, 0.01564, 0.01577", \
            "0.01783, 0.01784, 0.01794, 0.0181, 0.01823" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01675, 0.01797, 0.01834, 0.01872, 0.01845", \
            "0.01723, 0.0174, 0.01756, 0.01757, 0.01773", \
            "0.01711, 0.01724, 0.01751, 0.01769, 0.01776", \
            "0.01855, 0.0186, 0.01878, 0.01898, 0.01911", \
            "0.02117, 0.02116, 0.02128, 0.02146, 0.0216" \
          );
        }
      }
    }
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005033;
      rise_capacitance : 0.005033;
      rise_capacitance_range (0.005032, 0.005033);
      fall_capacitance : 0.005034;
      fall_capacitance_range (0.005033, 0.005034);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001063");
        }
        fall_power (scalar) {
          values ("0.006145");
        }
      }
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005055;
      rise_capacitance : 0.005054;
      rise_capacitance_range (0.004971, 0.005054);
      fall_capacitance : 0.005055;
      fall_capacitance_range (0.004972, 0.005055);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0003266");
        }
        fall_power (scalar) {
          values ("0.005386");
        }
      }
    }
    pin (S) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01463;
      rise_capacitance : 0.01463;
      rise_capacitance_range (0.009565, 0.01463);
      fall_capacitance : 0.01463;
      fall_capacitance_range (0.009566, 0.01463);
      internal_power () {
        rise_power (scalar) {
          values ("-0.001163");
        }
        fall_power (scalar) {
          values ("0.01274");
        }
      }
    }
  }
}
