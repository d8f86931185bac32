/* flintmux_dlyt_1: VBN, VBP held by flintmux_dlybias_1 at VCTRL = 0.70 x VDD (control point 'mid', the nominal one) */
/* flintmux_dlyt_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_dlyt_1_typ_1p20V_25C) {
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
  operating_conditions (flintmux_dlyt_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_dlyt_1_typ_1p20V_25C;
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
    cell_leakage_power : 148.2;
    leakage_power () {
      value : 158.8;
      when : "!A";
    }
    leakage_power () {
      value : 137.5;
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
            "0.7105, 0.7419, 0.8148, 0.9414, 1.192, 1.605", \
            "0.7155, 0.747, 0.82, 0.9472, 1.198, 1.61", \
            "0.7621, 0.7935, 0.8665, 0.9936, 1.244, 1.657", \
            "0.9124, 0.9438, 1.017, 1.144, 1.394, 1.807", \
            "1.061, 1.092, 1.165, 1.292, 1.542, 1.955" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.08011, 0.09926, 0.1516, 0.2866, 0.6301, 1.226", \
            "0.08028, 0.09922, 0.1519, 0.2871, 0.6304, 1.226", \
            "0.08024, 0.09932, 0.152, 0.287, 0.6303, 1.226", \
            "0.08018, 0.09922, 0.1518, 0.2869, 0.6303, 1.226", \
            "0.08032, 0.09929, 0.152, 0.2871, 0.6304, 1.226" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.6742, 0.7013, 0.7635, 0.8709, 1.074, 1.404", \
            "0.6821, 0.7092, 0.7714, 0.8794, 1.083, 1.412", \
            "0.7241, 0.7512, 0.8135, 0.9214, 1.125, 1.454", \
            "0.8299, 0.857, 0.9192, 1.027, 1.23, 1.56", \
            "0.9145, 0.9416, 1.004, 1.112, 1.315, 1.644" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.06796, 0.08344, 0.1254, 0.2279, 0.4792, 0.9186", \
            "0.06811, 0.0836, 0.1257, 0.2286, 0.4794, 0.9186", \
            "0.06809, 0.08351, 0.1255, 0.2283, 0.4794, 0.9186", \
            "0.06811, 0.08351, 0.1256, 0.2286, 0.4791, 0.9185", \
            "0.06833, 0.08369, 0.1259, 0.2287, 0.4794, 0.9186" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01364, 0.01344, 0.01334, 0.01348, 0.01366, 0.01378", \
            "0.0135, 0.01318, 0.01309, 0.01323, 0.01339, 0.01348", \
            "0.01344, 0.01311, 0.01301, 0.01315, 0.01332, 0.01341", \
            "0.01424, 0.01392, 0.01381, 0.01395, 0.01413, 0.01422", \
            "0.01573, 0.0154, 0.0153, 0.01543, 0.01561, 0.0157" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01759, 0.01756, 0.01761, 0.01778, 0.01785, 0.01783", \
            "0.01757, 0.01735, 0.01738, 0.01759, 0.01774, 0.01771", \
            "0.01753, 0.0173, 0.01733, 0.01755, 0.01767, 0.01768", \
            "0.01836, 0.01812, 0.01815, 0.01837, 0.01853, 0.01857", \
            "0.01986, 0.01963, 0.01964, 0.01986, 0.02002, 0.02008" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002996;
      rise_capacitance : 0.002996;
      rise_capacitance_range (0.002996, 0.002996);
      fall_capacitance : 0.002995;
      fall_capacitance_range (0.002995, 0.002995);
    }
    pin (VBN) {
      direction : "input";
    }
    pin (VBP) {
      direction : "input";
    }
  }
}
