/* flintmux_dly8_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dly8_1_fast_1p32V_m40C) {
  comment : "flintmux fast_1p32V_m40C: post-layout, own ngspice characterization";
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (flintmux_dly8_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_dly8_1_fast_1p32V_m40C;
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
  cell (flintmux_dly8_1) {
    area : 32.6592;
    cell_leakage_power : 1480;
    leakage_power () {
      value : 1562;
      when : "!A";
    }
    leakage_power () {
      value : 1398;
      when : "A";
    }
    pin (X) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      max_capacitance : 0.15;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.6915, 0.7042, 0.7375, 0.8111, 0.9698", \
            "0.7132, 0.726, 0.7595, 0.8337, 0.9949", \
            "0.7568, 0.7696, 0.8031, 0.8775, 1.039", \
            "0.7969, 0.8097, 0.8432, 0.9175, 1.078", \
            "0.7782, 0.791, 0.8245, 0.8987, 1.059" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0248, 0.0347, 0.06986, 0.1682, 0.3965", \
            "0.02481, 0.03481, 0.06999, 0.1685, 0.397", \
            "0.02483, 0.03479, 0.07013, 0.1684, 0.397", \
            "0.02481, 0.03478, 0.07006, 0.1685, 0.3967", \
            "0.02484, 0.03479, 0.07005, 0.1685, 0.3967" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.7375, 0.7517, 0.7871, 0.8554, 0.991", \
            "0.7626, 0.7768, 0.8124, 0.8813, 1.018", \
            "0.85, 0.8642, 0.8998, 0.9688, 1.107", \
            "1.082, 1.096, 1.132, 1.201, 1.339", \
            "1.32, 1.335, 1.37, 1.439, 1.576" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0305, 0.04032, 0.07061, 0.1467, 0.3239", \
            "0.0305, 0.04036, 0.07081, 0.1472, 0.3243", \
            "0.0305, 0.04038, 0.07075, 0.1468, 0.3242", \
            "0.0305, 0.04036, 0.07077, 0.1469, 0.3239", \
            "0.0305, 0.04037, 0.07083, 0.1468, 0.3244" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.05038, 0.04994, 0.05051, 0.05059, 0.05529", \
            "0.0497, 0.04967, 0.04998, 0.05159, 0.05055", \
            "0.04998, 0.04997, 0.05075, 0.05046, 0.05201", \
            "0.05472, 0.05471, 0.05495, 0.05532, 0.05553", \
            "0.06201, 0.06199, 0.06222, 0.06256, 0.0627" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.06069, 0.0605, 0.06074, 0.06003, 0.06852", \
            "0.06, 0.05988, 0.06031, 0.05759, 0.06291", \
            "0.06043, 0.06027, 0.06015, 0.0595, 0.0643", \
            "0.06507, 0.06488, 0.06501, 0.06522, 0.06634", \
            "0.07226, 0.07208, 0.07229, 0.07262, 0.07285" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005758;
      rise_capacitance : 0.005757;
      rise_capacitance_range (0.005757, 0.005757);
      fall_capacitance : 0.005759;
      fall_capacitance_range (0.005759, 0.005759);
    }
  }
}
