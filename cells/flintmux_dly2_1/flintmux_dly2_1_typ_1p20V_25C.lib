/* flintmux_dly2_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dly2_1_typ_1p20V_25C) {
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
  operating_conditions (flintmux_dly2_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_dly2_1_typ_1p20V_25C;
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
    cell_leakage_power : 141.4;
    leakage_power () {
      value : 238.8;
      when : "!A";
    }
    leakage_power () {
      value : 44.1;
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
            "0.2507, 0.2757, 0.3382, 0.4624, 0.7147, 1.129", \
            "0.2651, 0.2901, 0.3526, 0.4769, 0.7291, 1.143", \
            "0.3332, 0.3582, 0.4205, 0.5445, 0.797, 1.211", \
            "0.4749, 0.506, 0.5809, 0.7173, 0.9798, 1.398", \
            "0.5191, 0.555, 0.6415, 0.7884, 1.055, 1.476" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04892, 0.06796, 0.1268, 0.2781, 0.6304, 1.228", \
            "0.049, 0.06806, 0.1271, 0.2782, 0.6303, 1.228", \
            "0.04922, 0.06827, 0.1273, 0.2784, 0.6306, 1.228", \
            "0.08543, 0.1032, 0.1595, 0.3049, 0.6496, 1.237", \
            "0.1236, 0.1408, 0.1946, 0.3314, 0.6657, 1.256" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.365, 0.3952, 0.467, 0.592, 0.8108, 1.146", \
            "0.3778, 0.4076, 0.4794, 0.6044, 0.8234, 1.159", \
            "0.4575, 0.4874, 0.5591, 0.6838, 0.9028, 1.238", \
            "0.7808, 0.8139, 0.8959, 1.038, 1.268, 1.605", \
            "1.082, 1.117, 1.204, 1.352, 1.596, 1.954" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06836, 0.08767, 0.1405, 0.2554, 0.5062, 0.9376", \
            "0.0684, 0.08772, 0.1407, 0.2557, 0.5064, 0.9378", \
            "0.06845, 0.08768, 0.1408, 0.2565, 0.5066, 0.9379", \
            "0.09894, 0.1176, 0.1734, 0.2898, 0.5254, 0.943", \
            "0.133, 0.1485, 0.1997, 0.316, 0.5654, 0.99" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.0005609, -0.0004781, -0.0001704, 0.0002574, 0.0005652, 0.0006425", \
            "-0.001187, -0.001157, -0.0009077, -0.0006202, -0.0003283, -0.000351", \
            "-0.001939, -0.001947, -0.001787, -0.001486, -0.001257, -0.001192", \
            "-0.001006, -0.001399, -0.001587, -0.001529, -0.001389, -0.001278", \
            "0.001421, 0.0006143, 0.00002626, -0.0001279, -0.00009359, -0.0000136" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01584, 0.01909, 0.01919, 0.01958, 0.01962, 0.01917", \
            "0.0181, 0.0182, 0.01851, 0.0191, 0.01911, 0.01896", \
            "0.01788, 0.01782, 0.01801, 0.01831, 0.01844, 0.01841", \
            "0.01955, 0.01899, 0.01863, 0.01865, 0.01878, 0.01885", \
            "0.02204, 0.02112, 0.02032, 0.02012, 0.02016, 0.02024" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01175;
      rise_capacitance : 0.01176;
      rise_capacitance_range (0.01176, 0.01176);
      fall_capacitance : 0.01175;
      fall_capacitance_range (0.01175, 0.01175);
    }
  }
}
