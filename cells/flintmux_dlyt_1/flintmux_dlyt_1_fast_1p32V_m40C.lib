/* flintmux_dlyt_1: VBN, VBP held by flintmux_dlybias_1 at VCTRL = 0.70 x VDD (control point 'mid', the nominal one) */
/* flintmux_dlyt_1_fast_1p32V_m40C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_ff, 1.32 V, -40 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dlyt_1_fast_1p32V_m40C) {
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
  operating_conditions (flintmux_dlyt_1_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : flintmux_dlyt_1_fast_1p32V_m40C;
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
    cell_leakage_power : 252.1;
    leakage_power () {
      value : 298.2;
      when : "!A";
    }
    leakage_power () {
      value : 206;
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
            "0.4022, 0.4203, 0.4647, 0.5446, 0.7036, 0.9666", \
            "0.4117, 0.4299, 0.4742, 0.5547, 0.7152, 0.9771", \
            "0.4628, 0.481, 0.5253, 0.6055, 0.7655, 1.027", \
            "0.6768, 0.6949, 0.7393, 0.8195, 0.9792, 1.241", \
            "0.9254, 0.9435, 0.988, 1.068, 1.228, 1.49" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04653, 0.05853, 0.09312, 0.1818, 0.4031, 0.7851", \
            "0.04661, 0.05856, 0.0933, 0.1822, 0.4035, 0.7853", \
            "0.04659, 0.05856, 0.09314, 0.1821, 0.4033, 0.7852", \
            "0.04686, 0.05879, 0.09355, 0.1824, 0.4036, 0.7853", \
            "0.04735, 0.05926, 0.09378, 0.1824, 0.4037, 0.7854" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.3842, 0.4005, 0.4394, 0.5095, 0.6446, 0.865", \
            "0.3934, 0.4095, 0.4485, 0.5189, 0.6554, 0.8748", \
            "0.436, 0.4521, 0.4911, 0.5614, 0.6973, 0.9169", \
            "0.5932, 0.6093, 0.6485, 0.7187, 0.8538, 1.073", \
            "0.6633, 0.6795, 0.7186, 0.7891, 0.9247, 1.144" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04027, 0.05029, 0.07914, 0.1508, 0.3248, 0.6269", \
            "0.04036, 0.05032, 0.07936, 0.1511, 0.3253, 0.6269", \
            "0.04037, 0.0503, 0.07934, 0.1513, 0.3249, 0.6267", \
            "0.04085, 0.05086, 0.07984, 0.1516, 0.3254, 0.627", \
            "0.04134, 0.0512, 0.0802, 0.152, 0.3257, 0.627" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01766, 0.01703, 0.0167, 0.01683, 0.01691, 0.01694", \
            "0.01733, 0.01668, 0.01635, 0.01646, 0.0167, 0.01677", \
            "0.0177, 0.01705, 0.01672, 0.01682, 0.01701, 0.01709", \
            "0.02393, 0.02328, 0.02293, 0.02301, 0.02319, 0.02328", \
            "0.03431, 0.03366, 0.03328, 0.03332, 0.03349, 0.03358" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02259, 0.02207, 0.02192, 0.02208, 0.02229, 0.02239", \
            "0.02231, 0.02178, 0.02165, 0.02189, 0.02206, 0.02213", \
            "0.02267, 0.02215, 0.02201, 0.02224, 0.02244, 0.02251", \
            "0.02889, 0.02836, 0.0282, 0.02842, 0.02861, 0.02869", \
            "0.03934, 0.03873, 0.03854, 0.03875, 0.03897, 0.03904" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003096;
      rise_capacitance : 0.003096;
      rise_capacitance_range (0.003096, 0.003096);
      fall_capacitance : 0.003097;
      fall_capacitance_range (0.003097, 0.003097);
    }
    pin (VBN) {
      direction : "input";
    }
    pin (VBP) {
      direction : "input";
    }
  }
}
