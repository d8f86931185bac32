/* flintmux_dly2_1_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dly2_1_slow_1p08V_125C) {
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
  operating_conditions (flintmux_dly2_1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_dly2_1_slow_1p08V_125C;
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
  cell (flintmux_dly2_1) {
    area : 10.8864;
    cell_footprint : "dly2";
    cell_leakage_power : 807.8;
    leakage_power () {
      value : 1344;
      when : "!A";
    }
    leakage_power () {
      value : 271.8;
      when : "A";
    }
    pin (X) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.4452, 0.4876, 0.5915, 0.792, 1.191, 1.84", \
            "0.4688, 0.5118, 0.6164, 0.8176, 1.216, 1.866", \
            "0.5521, 0.5958, 0.7015, 0.9035, 1.303, 1.953", \
            "0.7704, 0.8209, 0.9402, 1.156, 1.565, 2.219", \
            "0.905, 0.9619, 1.095, 1.324, 1.741, 2.401" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08743, 0.1182, 0.211, 0.444, 0.9853, 1.907", \
            "0.08863, 0.1195, 0.2126, 0.4451, 0.9859, 1.907", \
            "0.09156, 0.1221, 0.2151, 0.4471, 0.9866, 1.907", \
            "0.1246, 0.1553, 0.2474, 0.4748, 1.006, 1.919", \
            "0.1666, 0.196, 0.2855, 0.5058, 1.029, 1.938" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.5713, 0.6193, 0.7334, 0.9344, 1.293, 1.851", \
            "0.5913, 0.6394, 0.7541, 0.9563, 1.316, 1.874", \
            "0.6861, 0.7343, 0.8492, 1.051, 1.411, 1.969", \
            "1.049, 1.102, 1.228, 1.444, 1.817, 2.381", \
            "1.396, 1.453, 1.589, 1.819, 2.208, 2.786" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1092, 0.1399, 0.2242, 0.4118, 0.8283, 1.548", \
            "0.1105, 0.1412, 0.2263, 0.4144, 0.8301, 1.549", \
            "0.1112, 0.1419, 0.2266, 0.4151, 0.8306, 1.549", \
            "0.142, 0.1725, 0.2579, 0.445, 0.8544, 1.563", \
            "0.1836, 0.2117, 0.2963, 0.4842, 0.8929, 1.598" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.00006902, 0.0002218, 0.0002936, 0.000214, 0.0005719, 0.0005686", \
            "-0.0004752, -0.0004528, -0.0002493, 0.0001216, 0.000306, 0.0003102", \
            "-0.0011, -0.001098, -0.0009565, -0.0007148, -0.0005414, -0.0005015", \
            "-0.001225, -0.001358, -0.001362, -0.001239, -0.001097, -0.001009", \
            "-0.0004546, -0.0007656, -0.0009252, -0.0008915, -0.0007953, -0.0007089" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01498, 0.01484, 0.01483, 0.01566, 0.01547, 0.01542", \
            "0.01467, 0.01459, 0.0147, 0.01493, 0.0151, 0.0151", \
            "0.01421, 0.01413, 0.01422, 0.01446, 0.0146, 0.01463", \
            "0.01443, 0.01421, 0.01412, 0.01422, 0.01436, 0.01444", \
            "0.0154, 0.015, 0.01472, 0.0147, 0.01481, 0.0149" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01104;
      rise_capacitance : 0.01105;
      rise_capacitance_range (0.01105, 0.01105);
      fall_capacitance : 0.01104;
      fall_capacitance_range (0.01104, 0.01104);
    }
  }
}
