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
  cell (flintmux_dly2_1) {
    area : 10.8864;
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
      max_capacitance : 0.15;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.2507, 0.2757, 0.3382, 0.4624, 0.7147", \
            "0.2651, 0.2901, 0.3526, 0.4769, 0.7291", \
            "0.3332, 0.3582, 0.4205, 0.5445, 0.797", \
            "0.4749, 0.506, 0.5809, 0.7173, 0.9798", \
            "0.5191, 0.555, 0.6415, 0.7884, 1.055" \
          );
        }
        rise_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.04892, 0.06796, 0.1268, 0.2781, 0.6304", \
            "0.049, 0.06806, 0.1271, 0.2782, 0.6303", \
            "0.04922, 0.06827, 0.1273, 0.2784, 0.6306", \
            "0.08543, 0.1032, 0.1595, 0.3049, 0.6496", \
            "0.1236, 0.1408, 0.1946, 0.3314, 0.6657" \
          );
        }
        cell_fall (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.365, 0.3952, 0.467, 0.592, 0.8108", \
            "0.3778, 0.4076, 0.4794, 0.6044, 0.8234", \
            "0.4575, 0.4874, 0.5591, 0.6838, 0.9028", \
            "0.7808, 0.8139, 0.8959, 1.038, 1.268", \
            "1.082, 1.117, 1.204, 1.352, 1.596" \
          );
        }
        fall_transition (flintmux_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.06836, 0.08767, 0.1405, 0.2554, 0.5062", \
            "0.0684, 0.08772, 0.1407, 0.2557, 0.5064", \
            "0.06845, 0.08768, 0.1408, 0.2565, 0.5066", \
            "0.09894, 0.1176, 0.1734, 0.2898, 0.5254", \
            "0.133, 0.1485, 0.1997, 0.316, 0.5654" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "-0.0006454, -0.0004642, -0.0001328, -0.001431, 0.002232", \
            "-0.001183, -0.001227, 0.0002998, 0.004569, 0.008398", \
            "-0.001941, -0.001947, -0.001789, -0.001435, -0.001122", \
            "-0.00101, -0.001405, -0.001583, -0.001539, -0.001379", \
            "0.00142, 0.0006159, 0.00002763, -0.0001359, -0.00009787" \
          );
        }
        fall_power (flintmux_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.01618, 0.01944, 0.01948, 0.01712, 0.02329", \
            "0.01817, 0.01811, 0.01999, 0.01542, 0.02647", \
            "0.01792, 0.01784, 0.01798, 0.01832, 0.01849", \
            "0.01956, 0.01902, 0.01862, 0.01866, 0.01877", \
            "0.02205, 0.02111, 0.02031, 0.02012, 0.02016" \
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
