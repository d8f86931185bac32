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
            "0.2553, 0.2803, 0.3428, 0.4671, 0.7196, 1.133", \
            "0.2807, 0.3059, 0.3687, 0.4935, 0.7462, 1.16", \
            "0.3529, 0.3794, 0.4446, 0.5716, 0.8255, 1.24", \
            "0.4776, 0.5088, 0.5839, 0.7201, 0.9805, 1.4", \
            "0.5228, 0.5585, 0.6438, 0.7899, 1.055, 1.476" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04912, 0.06815, 0.1271, 0.2782, 0.6306, 1.228", \
            "0.04981, 0.06883, 0.1282, 0.2794, 0.6311, 1.228", \
            "0.05554, 0.07454, 0.1334, 0.2834, 0.6331, 1.229", \
            "0.08562, 0.1035, 0.1601, 0.3047, 0.6487, 1.241", \
            "0.1197, 0.1371, 0.191, 0.3289, 0.6633, 1.251" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.3691, 0.3991, 0.4709, 0.596, 0.8148, 1.15", \
            "0.3893, 0.4191, 0.4911, 0.6169, 0.8368, 1.172", \
            "0.4875, 0.5179, 0.591, 0.7178, 0.9387, 1.275", \
            "0.7876, 0.8206, 0.9022, 1.042, 1.277, 1.623", \
            "1.08, 1.115, 1.202, 1.35, 1.594, 1.947" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06862, 0.08792, 0.1408, 0.2559, 0.5066, 0.9377", \
            "0.06924, 0.08856, 0.1419, 0.2579, 0.508, 0.9385", \
            "0.07276, 0.09195, 0.1451, 0.2604, 0.5097, 0.9395", \
            "0.1033, 0.1209, 0.175, 0.2914, 0.5394, 0.9634", \
            "0.1368, 0.1522, 0.2027, 0.3178, 0.5634, 0.987" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.0004359, -0.0003411, 0.00004973, 0.0003114, 0.0004486, 0.0003645", \
            "-0.001146, -0.001132, -0.0008898, -0.0004794, -0.0001886, -0.0001851", \
            "-0.001847, -0.001906, -0.001773, -0.001505, -0.001176, -0.001104", \
            "-0.001107, -0.001501, -0.001682, -0.001614, -0.001467, -0.001355", \
            "0.0009962, 0.0002266, -0.0003132, -0.0004359, -0.0003818, -0.000298" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01933, 0.01912, 0.01909, 0.01933, 0.01985, 0.02071", \
            "0.01872, 0.0185, 0.01857, 0.01889, 0.01906, 0.01909", \
            "0.0183, 0.01804, 0.01802, 0.01827, 0.01844, 0.0185", \
            "0.01969, 0.01906, 0.01864, 0.01863, 0.01878, 0.01888", \
            "0.02213, 0.02118, 0.02032, 0.0201, 0.02013, 0.02022" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01174;
      rise_capacitance : 0.01174;
      rise_capacitance_range (0.01174, 0.01174);
      fall_capacitance : 0.01174;
      fall_capacitance_range (0.01174, 0.01174);
    }
  }
}
