/* flintmux_dlyt_1: VBN, VBP held by flintmux_dlybias_1 at VCTRL = 0.70 x VDD (control point 'mid', the nominal one) */
/* flintmux_dlyt_1_slow_1p08V_125C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ss, 1.08 V, 125 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dlyt_1_slow_1p08V_125C) {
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
  operating_conditions (flintmux_dlyt_1_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flintmux_dlyt_1_slow_1p08V_125C;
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
  cell (flintmux_dlyt_1) {
    area : 21.7728;
    cell_footprint : "dlyt";
    cell_leakage_power : 742.5;
    leakage_power () {
      value : 808.6;
      when : "!A";
    }
    leakage_power () {
      value : 676.4;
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
            "1.377, 1.433, 1.56, 1.768, 2.163, 2.809", \
            "1.376, 1.432, 1.56, 1.769, 2.163, 2.809", \
            "1.418, 1.474, 1.602, 1.812, 2.205, 2.852", \
            "1.595, 1.652, 1.779, 1.989, 2.382, 3.029", \
            "1.786, 1.842, 1.97, 2.179, 2.573, 3.219" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1517, 0.1832, 0.2659, 0.4665, 0.9861, 1.903", \
            "0.1519, 0.1834, 0.2664, 0.4671, 0.9861, 1.903", \
            "0.1518, 0.1833, 0.2662, 0.467, 0.9861, 1.903", \
            "0.1518, 0.1834, 0.2664, 0.4668, 0.9861, 1.903", \
            "0.1519, 0.1833, 0.2664, 0.4669, 0.986, 1.903" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "1.294, 1.342, 1.451, 1.634, 1.975, 2.525", \
            "1.294, 1.342, 1.452, 1.636, 1.975, 2.525", \
            "1.332, 1.381, 1.49, 1.674, 2.014, 2.564", \
            "1.46, 1.509, 1.619, 1.802, 2.142, 2.692", \
            "1.576, 1.624, 1.734, 1.917, 2.257, 2.807" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.1282, 0.1547, 0.2236, 0.3884, 0.7996, 1.527", \
            "0.1285, 0.1549, 0.2238, 0.3887, 0.7995, 1.527", \
            "0.1285, 0.1549, 0.2236, 0.3885, 0.7995, 1.527", \
            "0.1285, 0.1549, 0.2236, 0.3889, 0.7995, 1.527", \
            "0.1285, 0.1546, 0.2235, 0.389, 0.7994, 1.527" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01108, 0.01086, 0.01077, 0.01085, 0.01099, 0.01106", \
            "0.01088, 0.01064, 0.01056, 0.01067, 0.0108, 0.01088", \
            "0.01072, 0.01048, 0.01039, 0.01049, 0.01062, 0.0107", \
            "0.01087, 0.01063, 0.01054, 0.01064, 0.01077, 0.01085", \
            "0.01134, 0.0111, 0.01101, 0.0111, 0.01123, 0.01131" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01428, 0.01405, 0.01407, 0.01424, 0.01437, 0.01442", \
            "0.01411, 0.01394, 0.01393, 0.01408, 0.01421, 0.01427", \
            "0.01397, 0.0138, 0.01379, 0.01395, 0.01408, 0.01414", \
            "0.01412, 0.01395, 0.01394, 0.01409, 0.01422, 0.01428", \
            "0.01456, 0.01439, 0.01438, 0.01454, 0.01467, 0.01473" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002887;
      rise_capacitance : 0.002892;
      rise_capacitance_range (0.002892, 0.002892);
      fall_capacitance : 0.002883;
      fall_capacitance_range (0.002883, 0.002883);
    }
    pin (VBN) {
      direction : "input";
    }
    pin (VBP) {
      direction : "input";
    }
  }
}
