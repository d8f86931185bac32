/* flintmux_dly8_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dly8_1_typ_1p20V_25C) {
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
  operating_conditions (flintmux_dly8_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_dly8_1_typ_1p20V_25C;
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
  cell (flintmux_dly8_1) {
    area : 32.6592;
    cell_footprint : "dly8";
    cell_leakage_power : 603.7;
    leakage_power () {
      value : 614.3;
      when : "!A";
    }
    leakage_power () {
      value : 593;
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
            "0.9925, 1.012, 1.064, 1.179, 1.429, 1.843", \
            "1.037, 1.056, 1.108, 1.224, 1.475, 1.887", \
            "1.147, 1.167, 1.219, 1.334, 1.584, 1.997", \
            "1.492, 1.511, 1.563, 1.679, 1.929, 2.341", \
            "1.872, 1.892, 1.944, 2.059, 2.309, 2.722" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03753, 0.0528, 0.1078, 0.2617, 0.6186, 1.217", \
            "0.03762, 0.05291, 0.108, 0.262, 0.6187, 1.217", \
            "0.03754, 0.05294, 0.108, 0.2619, 0.6186, 1.217", \
            "0.03766, 0.05294, 0.108, 0.2618, 0.6188, 1.217", \
            "0.03766, 0.05289, 0.1081, 0.2621, 0.6187, 1.217" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.9791, 1, 1.052, 1.153, 1.356, 1.687", \
            "1.019, 1.04, 1.092, 1.194, 1.397, 1.726", \
            "1.114, 1.135, 1.188, 1.289, 1.491, 1.82", \
            "1.359, 1.381, 1.433, 1.534, 1.736, 2.066", \
            "1.502, 1.523, 1.575, 1.677, 1.879, 2.208" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04455, 0.05864, 0.1023, 0.2132, 0.4726, 0.9152", \
            "0.0446, 0.05872, 0.1023, 0.2138, 0.4727, 0.9153", \
            "0.04458, 0.05865, 0.1026, 0.2138, 0.4729, 0.9153", \
            "0.04459, 0.05865, 0.1023, 0.2133, 0.4728, 0.9153", \
            "0.0446, 0.05866, 0.1025, 0.2135, 0.4729, 0.9153" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04139, 0.04147, 0.04173, 0.042, 0.04221, 0.04209", \
            "0.04092, 0.04099, 0.04125, 0.04158, 0.04172, 0.04175", \
            "0.04069, 0.04077, 0.04101, 0.04133, 0.04147, 0.04149", \
            "0.04286, 0.04294, 0.04318, 0.04347, 0.04361, 0.04364", \
            "0.04767, 0.04775, 0.04799, 0.04828, 0.04843, 0.04846" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04557, 0.0456, 0.04586, 0.04612, 0.04629, 0.04633", \
            "0.04514, 0.04518, 0.04546, 0.04576, 0.04581, 0.04587", \
            "0.04485, 0.04488, 0.04517, 0.04546, 0.04567, 0.04564", \
            "0.04675, 0.04678, 0.04707, 0.04737, 0.04747, 0.04752", \
            "0.0516, 0.05164, 0.05192, 0.05222, 0.05232, 0.05236" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002973;
      rise_capacitance : 0.002969;
      rise_capacitance_range (0.002969, 0.002969);
      fall_capacitance : 0.002976;
      fall_capacitance_range (0.002976, 0.002976);
    }
  }
}
