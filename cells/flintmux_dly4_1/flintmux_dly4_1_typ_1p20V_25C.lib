/* flintmux_dly4_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dly4_1_typ_1p20V_25C) {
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
  operating_conditions (flintmux_dly4_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_dly4_1_typ_1p20V_25C;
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
  cell (flintmux_dly4_1) {
    area : 19.9584;
    cell_footprint : "dly4";
    cell_leakage_power : 391.2;
    leakage_power () {
      value : 401.9;
      when : "!A";
    }
    leakage_power () {
      value : 380.5;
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
            "0.7312, 0.7565, 0.8191, 0.9439, 1.199, 1.613", \
            "0.7715, 0.7969, 0.8596, 0.9847, 1.239, 1.653", \
            "0.8593, 0.8847, 0.9474, 1.073, 1.327, 1.741", \
            "1.069, 1.094, 1.157, 1.282, 1.537, 1.951", \
            "1.254, 1.279, 1.342, 1.468, 1.722, 2.136" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05494, 0.07266, 0.1296, 0.2799, 0.6308, 1.226", \
            "0.05507, 0.07266, 0.1299, 0.2805, 0.6308, 1.226", \
            "0.05514, 0.0727, 0.1299, 0.2802, 0.6308, 1.226", \
            "0.05516, 0.07282, 0.1301, 0.2808, 0.6309, 1.225", \
            "0.05531, 0.07296, 0.1299, 0.2806, 0.6309, 1.225" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.6476, 0.6774, 0.7453, 0.8664, 1.083, 1.418", \
            "0.6877, 0.716, 0.7842, 0.9055, 1.122, 1.456", \
            "0.7698, 0.7981, 0.8661, 0.9872, 1.204, 1.538", \
            "0.9404, 0.9686, 1.037, 1.158, 1.374, 1.708", \
            "1.063, 1.091, 1.159, 1.28, 1.497, 1.831" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0694, 0.0871, 0.1376, 0.2517, 0.5032, 0.9355", \
            "0.06949, 0.08719, 0.1378, 0.2519, 0.5031, 0.9355", \
            "0.06947, 0.08722, 0.1378, 0.2525, 0.5034, 0.9356", \
            "0.06955, 0.08728, 0.1379, 0.2524, 0.5032, 0.9356", \
            "0.06968, 0.08733, 0.138, 0.2525, 0.5032, 0.9356" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02276, 0.02273, 0.02286, 0.02301, 0.02328, 0.02318", \
            "0.02233, 0.02227, 0.02237, 0.02266, 0.0229, 0.02298", \
            "0.02205, 0.02198, 0.02208, 0.02233, 0.02256, 0.02264", \
            "0.02265, 0.02259, 0.02269, 0.02292, 0.02313, 0.02321", \
            "0.02422, 0.02415, 0.02424, 0.02448, 0.02467, 0.02475" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0271, 0.02686, 0.02689, 0.02712, 0.02737, 0.0274", \
            "0.02673, 0.0265, 0.02655, 0.02682, 0.02703, 0.02707", \
            "0.02644, 0.02621, 0.02626, 0.02656, 0.02675, 0.02681", \
            "0.02697, 0.02673, 0.02678, 0.02705, 0.02723, 0.02726", \
            "0.02845, 0.02822, 0.02827, 0.02855, 0.02874, 0.02878" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002967;
      rise_capacitance : 0.002967;
      rise_capacitance_range (0.002967, 0.002967);
      fall_capacitance : 0.002967;
      fall_capacitance_range (0.002967, 0.002967);
    }
  }
}
