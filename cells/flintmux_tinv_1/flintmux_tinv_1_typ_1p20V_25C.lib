/* flintmux_tinv_1_typ_1p20V_25C: flintmux transmit cells, IHP SG13G2.
   Characterized by flintmux.char from Magic-extracted (C) layout netlists with
   ngspice and the kit models (mos_tt, 1.2 V, 25 C). Post-layout figures.
   Generated file: edit flintmux/char.py or flintmux/liberty.py, not this. */
library (flintmux_tinv_1_typ_1p20V_25C) {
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
  operating_conditions (flintmux_tinv_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flintmux_tinv_1_typ_1p20V_25C;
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
  cell (flintmux_tinv_1) {
    area : 9.072;
    cell_footprint : "tinv";
    cell_leakage_power : 83.92;
    leakage_power () {
      value : 103.8;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 61.63;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 115;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 55.27;
      when : "A&TE_B";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.001;
      three_state : "TE_B";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04578, 0.07765, 0.1862, 0.4709, 1.111, 2.176", \
            "0.07556, 0.1128, 0.2253, 0.5119, 1.152, 2.217", \
            "0.138, 0.1953, 0.3391, 0.6352, 1.276, 2.342", \
            "0.3047, 0.4207, 0.6591, 1.078, 1.776, 2.848", \
            "0.3687, 0.6368, 0.9764, 1.522, 2.371, 3.51" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03478, 0.07428, 0.2228, 0.619, 1.51, 2.996", \
            "0.05997, 0.09431, 0.2356, 0.6303, 1.521, 3.007", \
            "0.149, 0.1824, 0.3073, 0.6732, 1.555, 3.039", \
            "0.5318, 0.5504, 0.6671, 0.9971, 1.775, 3.196", \
            "1.047, 1.059, 1.148, 1.481, 2.216, 3.524" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03735, 0.0586, 0.131, 0.3221, 0.751, 1.465", \
            "0.06957, 0.09921, 0.1798, 0.3728, 0.8021, 1.517", \
            "0.1312, 0.1815, 0.2991, 0.5174, 0.9539, 1.67", \
            "0.2728, 0.3925, 0.6118, 0.9621, 1.504, 2.264", \
            "0.2869, 0.5737, 0.9137, 1.395, 2.095, 2.971" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02357, 0.0486, 0.1437, 0.3978, 0.9694, 1.922", \
            "0.05193, 0.07527, 0.1643, 0.4141, 0.9846, 1.937", \
            "0.1411, 0.1657, 0.2529, 0.4839, 1.036, 1.983", \
            "0.5075, 0.5259, 0.6165, 0.8527, 1.358, 2.24", \
            "0.9981, 1.013, 1.092, 1.339, 1.856, 2.698" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04248, 0.07129, 0.1778, 0.4629, 1.102, 2.167", \
            "0.07685, 0.1137, 0.2239, 0.5092, 1.148, 2.213", \
            "0.1185, 0.1939, 0.345, 0.6407, 1.281, 2.346", \
            "0.05158, 0.235, 0.638, 1.076, 1.773, 2.848", \
            "-0.3994, 0.00395, 0.6836, 1.423, 2.272, 3.411" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.03384, 0.07303, 0.2213, 0.618, 1.51, 2.997", \
            "0.04922, 0.08571, 0.2247, 0.6183, 1.51, 2.997", \
            "0.1071, 0.1529, 0.2631, 0.6279, 1.511, 2.998", \
            "0.2581, 0.4016, 0.5586, 0.7884, 1.577, 3.017", \
            "0.3729, 0.5673, 0.9733, 1.142, 1.783, 3.126" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.05941, 0.07883, 0.1503, 0.3422, 0.7737, 1.488", \
            "0.09427, 0.1144, 0.1868, 0.3785, 0.8071, 1.522", \
            "0.154, 0.1772, 0.2508, 0.4423, 0.8711, 1.585", \
            "0.2744, 0.315, 0.4103, 0.6084, 1.039, 1.754", \
            "0.3078, 0.371, 0.5048, 0.7315, 1.17, 1.886" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02169, 0.04643, 0.1414, 0.3956, 0.9674, 1.921", \
            "0.02326, 0.04756, 0.142, 0.3958, 0.9674, 1.921", \
            "0.02978, 0.05224, 0.1434, 0.3965, 0.9677, 1.92", \
            "0.05857, 0.0836, 0.1654, 0.4033, 0.9693, 1.921", \
            "0.09479, 0.1272, 0.2131, 0.433, 0.9783, 1.923" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.04087, 0.04087, 0.04087, 0.04087, 0.04087, 0.04087", \
            "0.06639, 0.06639, 0.06639, 0.06639, 0.06639, 0.06639", \
            "0.1061, 0.1061, 0.1061, 0.1061, 0.1061, 0.1061", \
            "0.208, 0.208, 0.208, 0.208, 0.208, 0.208", \
            "0.2855, 0.2855, 0.2855, 0.2855, 0.2855, 0.2855" \
          );
        }
        rise_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.02181, 0.02181, 0.02181, 0.02181, 0.02181, 0.02181", \
            "0.03922, 0.03922, 0.03922, 0.03922, 0.03922, 0.03922", \
            "0.0798, 0.0798, 0.0798, 0.0798, 0.0798, 0.0798", \
            "0.238, 0.238, 0.238, 0.238, 0.238, 0.238", \
            "0.4441, 0.4441, 0.4441, 0.4441, 0.4441, 0.4441" \
          );
        }
        cell_fall (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0229, 0.0229, 0.0229, 0.0229, 0.0229, 0.0229", \
            "0.02311, 0.02311, 0.02311, 0.02311, 0.02311, 0.02311", \
            "0.03355, 0.03355, 0.03355, 0.03355, 0.03355, 0.03355", \
            "0.1503, 0.1503, 0.1503, 0.1503, 0.1503, 0.1503", \
            "0.429, 0.429, 0.429, 0.429, 0.429, 0.429" \
          );
        }
        fall_transition (flintmux_delay_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.0239, 0.0239, 0.0239, 0.0239, 0.0239, 0.0239", \
            "0.0694, 0.0694, 0.0694, 0.0694, 0.0694, 0.0694", \
            "0.2236, 0.2236, 0.2236, 0.2236, 0.2236, 0.2236", \
            "0.9448, 0.9448, 0.9448, 0.9448, 0.9448, 0.9448", \
            "2.078, 2.078, 2.078, 2.078, 2.078, 2.078" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.005279, 0.005611, 0.005801, 0.005746, 0.005871, 0.005887", \
            "0.005019, 0.005164, 0.005482, 0.005673, 0.005762, 0.005798", \
            "0.006069, 0.005436, 0.005323, 0.0055, 0.005672, 0.00576", \
            "0.01408, 0.01183, 0.007589, 0.006106, 0.005791, 0.005756", \
            "0.0253, 0.02268, 0.01535, 0.008704, 0.006878, 0.00629" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "-0.001004, -0.0007129, -0.0005639, -0.0004773, -0.000502, -0.0004966", \
            "-0.001328, -0.001137, -0.0007929, -0.0005999, -0.000531, -0.000506", \
            "-0.000159, -0.0008049, -0.0009701, -0.0007713, -0.0006277, -0.0005631", \
            "0.007564, 0.005727, 0.001883, -0.0001164, -0.0004702, -0.0005158", \
            "0.01831, 0.01616, 0.01011, 0.003237, 0.0006922, 0.00004729" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.01219, 0.01219, 0.01229, 0.01174, 0.01174, 0.01174", \
            "0.01205, 0.01206, 0.01198, 0.01216, 0.01216, 0.01216", \
            "0.01298, 0.01294, 0.01294, 0.01298, 0.01298, 0.01298", \
            "0.01969, 0.01937, 0.01879, 0.01875, 0.01874, 0.01874", \
            "0.02897, 0.02901, 0.0276, 0.02713, 0.02709, 0.02708" \
          );
        }
        fall_power (flintmux_power_5x6) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15, 0.3");
          values ( \
            "0.009555, 0.009555, 0.009559, 0.009471, 0.009052, 0.009051", \
            "0.009407, 0.009408, 0.00945, 0.009599, 0.0096, 0.009601", \
            "0.01015, 0.01016, 0.01016, 0.01017, 0.01017, 0.01017", \
            "0.01565, 0.01566, 0.01569, 0.01571, 0.01571, 0.01571", \
            "0.02377, 0.02378, 0.0238, 0.02383, 0.02386, 0.02386" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003062;
      rise_capacitance : 0.003069;
      rise_capacitance_range (0.001863, 0.004275);
      fall_capacitance : 0.003054;
      fall_capacitance_range (0.001844, 0.004264);
      internal_power () {
        rise_power (scalar) {
          values ("-0.0007607");
        }
        fall_power (scalar) {
          values ("0.0007547");
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005249;
      rise_capacitance : 0.005245;
      rise_capacitance_range (0.005219, 0.005271);
      fall_capacitance : 0.005252;
      fall_capacitance_range (0.005223, 0.005282);
    }
  }
}
