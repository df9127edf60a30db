library ("jetskew__tt__dfxtp_4") {
  define ("def_sim_opt", "library", "string");
  define ("default_arc_mode", "library", "string");
  define ("default_constraint_arc_mode", "library", "string");
  define ("driver_model", "library", "string");
  define ("leakage_sim_opt", "library", "string");
  define ("min_pulse_width_mode", "library", "string");
  define ("simulator", "library", "string");
  define ("switching_power_split_model", "library", "string");
  define ("sim_opt", "timing", "string");
  define ("violation_delay_degrade_pct", "timing", "string");
  technology ( \
    "cmos" \
  );
  delay_model : "table_lookup";
  bus_naming_style : "%s[%d]";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit ( \
    1.0, \
    "pf" \
  );
  revision : 1.0;
  default_cell_leakage_power : 0.0;
  default_fanout_load : 1.0;
  default_inout_pin_cap : 0.0;
  default_input_pin_cap : 0.0;
  default_max_transition : 1.5;
  default_output_pin_cap : 0.0;
  default_arc_mode : "worst_edges";
  default_constraint_arc_mode : "worst";
  default_leakage_power_density : 0.0;
  default_operating_conditions : "tt_025C_1v80";
  default_wire_load : "Small";
  default_wire_load_mode : top;
  library_features ( \
    "report_delay_calculation" \
  );
  voltage_map ( \
    "VSS", \
    0.0 \
  );
  voltage_map ( \
    "KAPWR", \
    1.8 \
  );
  voltage_map ( \
    "LOWLVPWR", \
    1.8 \
  );
  voltage_map ( \
    "VGND", \
    0.0 \
  );
  voltage_map ( \
    "VNB", \
    0.0 \
  );
  voltage_map ( \
    "VPB", \
    1.8 \
  );
  voltage_map ( \
    "VPWR", \
    1.8 \
  );
  voltage_map ( \
    "VPWRIN", \
    1.8 \
  );
  driver_model : "ramp";
  in_place_swap_mode : "match_footprint";
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  min_pulse_width_mode : "max";
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  simulation : "true";
  slew_derate_from_library : 1.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_upper_threshold_pct_rise : 80.0;
  switching_power_split_model : "true";
  comment : "Written by jetskew library or jetskew views from the nominal decks of data/tt/nominal/sky130_fd_sc_hd__dfxtp_4.csv and the samples of data/tt/reference/sky130_fd_sc_hd__dfxtp_4.csv.gz, 200 samples, seeds 1 to 200, 0 failed";
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8;
    process : 1.0;
    temperature : 25.0;
    tree_type : "balanced_tree";
  }
  wire_load ("Small") {
    capacitance : 1.42e-05;
    resistance : 0.0745;
    slope : 8.3631;
    fanout_length (1, 23.2746);
    fanout_length (2, 32.1136);
    fanout_length (3, 48.4862);
    fanout_length (4, 64.0974);
    fanout_length (5, 86.2649);
    fanout_length (6, 84.2649);
  }
  wire_load ("Medium") {
    capacitance : 1.42e-05;
    resistance : 0.0745;
    slope : 8.3631;
    fanout_length (1, 23.2746);
    fanout_length (2, 32.1136);
    fanout_length (3, 48.4862);
    fanout_length (4, 64.0974);
    fanout_length (5, 86.2649);
    fanout_length (6, 84.2649);
  }
  wire_load ("Large") {
    capacitance : 1.42e-05;
    resistance : 0.0745;
    slope : 8.3631;
    fanout_length (1, 23.2746);
    fanout_length (2, 32.1136);
    fanout_length (3, 48.4862);
    fanout_length (4, 64.0974);
    fanout_length (5, 86.2649);
    fanout_length (6, 84.2649);
  }
  wire_load ("Huge") {
    capacitance : 1.42e-05;
    resistance : 0.0745;
    slope : 8.3631;
    fanout_length (1, 23.2746);
    fanout_length (2, 32.1136);
    fanout_length (3, 48.4862);
    fanout_length (4, 64.0974);
    fanout_length (5, 86.2649);
    fanout_length (6, 84.2649);
  }
  power_lut_template ("power_inputs_1") {
    variable_1 : "input_transition_time";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
  }
  power_lut_template ("power_outputs_1") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
  }
  lu_table_template ("constraint_3_0_1") {
    variable_1 : "related_pin_transition";
    index_1 ( \
      "1, 2, 3" \
    );
  }
  lu_table_template ("del_1_7_7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
  }
  lu_table_template ("driver_waveform_template") {
    variable_1 : "input_net_transition";
    variable_2 : "normalized_voltage";
    index_1 ( \
      "1, 2" \
    );
    index_2 ( \
      "1, 2" \
    );
  }
  lu_table_template ("vio_3_3_1") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ( \
      "1, 2, 3" \
    );
    index_2 ( \
      "1, 2, 3" \
    );
  }
  normalized_driver_waveform ("driver_waveform_template") {
    index_1 ( \
      "0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000, 0.6507428000, 1.5000000000" \
    );
    index_2 ( \
      "0.0000000000, 0.5000000000, 1.0000000000" \
    );
    driver_waveform_name : "ramp";
    values ( \
      "0.0000000000, 0.0083333333, 0.0166666670", \
      "0.0000000000, 0.0192088180, 0.0384176350", \
      "0.0000000000, 0.0442774400, 0.0885548810", \
      "0.0000000000, 0.1020620700, 0.2041241500", \
      "0.0000000000, 0.2352590100, 0.4705180100", \
      "0.0000000000, 0.4166666700, 0.8333333300", \
      "0.0000000000, 0.5422856800, 1.0845714000", \
      "0.0000000000, 1.2500000000, 2.5000000000" \
    );
  }
  lu_table_template ("lvf_slice_3x3") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3" \
    );
    index_2 ( \
      "1, 2, 3" \
    );
  }
  lu_table_template ("lvf_slice_4x4") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4" \
    );
    index_2 ( \
      "1, 2, 3, 4" \
    );
  }
  lu_table_template ("lvf_constraint_4x4") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ( \
      "1, 2, 3, 4" \
    );
    index_2 ( \
      "1, 2, 3, 4" \
    );
  }
  cell ("sky130_fd_sc_hd__dfxtp_4") {
    area : 23.772800;
    cell_footprint : "sky130_fd_sc_hd__dfxtp";
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : device_layer;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : device_layer;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.002037;
      rise_capacitance : 0.002037;
      fall_capacitance : 0.002037;
      clock : "true";
      max_transition : 1.500000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.001694;
      rise_capacitance : 0.001694;
      fall_capacitance : 0.001692;
      clock : "false";
      max_transition : 1.500000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        violation_delay_degrade_pct : 10.000000;
        rise_constraint ("vio_3_3_1") {
          index_1 ( \
            "0.0100000, 0.5000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.5000000, 1.5000000" \
          );
          values ( \
            "0.072716, 0.183584, 0.254481", \
            "0.000000, 0.098900, 0.156284", \
            "-0.005880, 0.087891, 0.138509" \
          );
        }
        fall_constraint ("vio_3_3_1") {
          index_1 ( \
            "0.0100000, 0.5000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.5000000, 1.5000000" \
          );
          values ( \
            "0.109738, 0.331000, 0.657060", \
            "0.008727, 0.223945, 0.544564", \
            "-0.053125, 0.159345, 0.474610" \
          );
        }
        ocv_sigma_rise_constraint ("lvf_constraint_4x4") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          values ( \
            "0.006230, 0.009492, 0.028534, 0.077474", \
            "0.009774, 0.011977, 0.029505, 0.077842", \
            "0.032958, 0.034129, 0.043244, 0.083600", \
            "0.091883, 0.092903, 0.098205, 0.120919" \
          );
        }
        ocv_sigma_rise_constraint ("lvf_constraint_4x4") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          values ( \
            "0.005135, 0.008636, 0.028021, 0.078788", \
            "0.007064, 0.009856, 0.028535, 0.078935", \
            "0.020387, 0.021444, 0.034201, 0.081226", \
            "0.055160, 0.055520, 0.061174, 0.096130" \
          );
        }
        ocv_std_dev_rise_constraint ("lvf_constraint_4x4") {
          index_1 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          values ( \
            "0.005680, 0.009064, 0.028277, 0.078132", \
            "0.008409, 0.010911, 0.029019, 0.078389", \
            "0.026593, 0.027705, 0.038694, 0.082412", \
            "0.073260, 0.073939, 0.079435, 0.108441" \
          );
        }
        ocv_mean_shift_rise_constraint ("lvf_constraint_4x4") {
          index_1 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          values ( \
            "-0.000267, -0.000325, 0.000509, 0.003665", \
            "-0.000853, -0.000519, 0.000249, 0.003242", \
            "-0.003005, -0.002563, -0.001627, 0.000952", \
            "-0.007601, -0.007433, -0.006530, -0.003453" \
          );
        }
        ocv_skewness_rise_constraint ("lvf_constraint_4x4") {
          index_1 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          values ( \
            "-0.181819, -0.079410, -0.033914, -0.016267", \
            "-0.287257, -0.183235, -0.044039, -0.015331", \
            "-0.450187, -0.448776, -0.231804, -0.041074", \
            "-0.490130, -0.497604, -0.466244, -0.233727" \
          );
        }
        ocv_sigma_fall_constraint ("lvf_constraint_4x4") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          values ( \
            "0.009415, 0.009829, 0.013129, 0.028240", \
            "0.011930, 0.012350, 0.015115, 0.028783", \
            "0.033498, 0.033456, 0.034646, 0.041194", \
            "0.091934, 0.092055, 0.092465, 0.094622" \
          );
        }
        ocv_sigma_fall_constraint ("lvf_constraint_4x4") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          values ( \
            "0.008816, 0.009063, 0.011561, 0.026144", \
            "0.009401, 0.009783, 0.012540, 0.026958", \
            "0.022129, 0.022241, 0.024560, 0.036200", \
            "0.056653, 0.056734, 0.058199, 0.066390" \
          );
        }
        ocv_std_dev_fall_constraint ("lvf_constraint_4x4") {
          index_1 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          values ( \
            "0.009115, 0.009446, 0.012343, 0.027191", \
            "0.010658, 0.011059, 0.013823, 0.027870", \
            "0.027750, 0.027787, 0.029560, 0.038692", \
            "0.074055, 0.074155, 0.075116, 0.080383" \
          );
        }
        ocv_mean_shift_fall_constraint ("lvf_constraint_4x4") {
          index_1 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          values ( \
            "-0.000288, -0.000353, -0.000607, -0.000956", \
            "-0.000612, -0.000618, -0.000992, -0.001130", \
            "-0.002364, -0.002480, -0.002528, -0.002635", \
            "-0.007142, -0.007091, -0.007294, -0.007401" \
          );
        }
        ocv_skewness_fall_constraint ("lvf_constraint_4x4") {
          index_1 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          values ( \
            "-0.050140, -0.063290, -0.106055, -0.060390", \
            "-0.224308, -0.219661, -0.155824, -0.043257", \
            "-0.399197, -0.389108, -0.320840, -0.094178", \
            "-0.467097, -0.467619, -0.443325, -0.327253" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        violation_delay_degrade_pct : 10.000000;
        rise_constraint ("vio_3_3_1") {
          index_1 ( \
            "0.0100000, 0.5000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.5000000, 1.5000000" \
          );
          values ( \
            "-0.030859, -0.128543, -0.169979", \
            "0.022954, -0.067683, -0.107488", \
            "0.023438, -0.065234, -0.105305" \
          );
        }
        fall_constraint ("vio_3_3_1") {
          index_1 ( \
            "0.0100000, 0.5000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.5000000, 1.5000000" \
          );
          values ( \
            "-0.035487, -0.236923, -0.492081", \
            "0.060198, -0.144534, -0.422620", \
            "0.114053, -0.088324, -0.368649" \
          );
        }
        ocv_sigma_rise_constraint ("lvf_constraint_4x4") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          values ( \
            "0.003592, 0.007727, 0.027774, 0.077890", \
            "0.006037, 0.009191, 0.028312, 0.078087", \
            "0.019294, 0.020420, 0.033414, 0.080485", \
            "0.051651, 0.051838, 0.057415, 0.092774" \
          );
        }
        ocv_sigma_rise_constraint ("lvf_constraint_4x4") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          values ( \
            "0.003352, 0.007706, 0.027513, 0.075615", \
            "0.008820, 0.011224, 0.028541, 0.076126", \
            "0.031717, 0.032895, 0.041789, 0.081415", \
            "0.088273, 0.089154, 0.093803, 0.115249" \
          );
        }
        ocv_std_dev_rise_constraint ("lvf_constraint_4x4") {
          index_1 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          values ( \
            "0.003472, 0.007717, 0.027643, 0.076753", \
            "0.007414, 0.010203, 0.028427, 0.077107", \
            "0.025420, 0.026572, 0.037576, 0.080950", \
            "0.069684, 0.070206, 0.075345, 0.103940" \
          );
        }
        ocv_mean_shift_rise_constraint ("lvf_constraint_4x4") {
          index_1 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          values ( \
            "0.000028, -0.000064, -0.001037, -0.003957", \
            "0.000524, 0.000502, -0.000634, -0.003450", \
            "0.002630, 0.002279, 0.001544, -0.001699", \
            "0.007389, 0.007366, 0.006204, 0.003010" \
          );
        }
        ocv_skewness_rise_constraint ("lvf_constraint_4x4") {
          index_1 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          values ( \
            "-0.083635, 0.003108, 0.017522, 0.005313", \
            "0.371151, 0.187513, 0.025814, 0.004942", \
            "0.475878, 0.467331, 0.220268, 0.028667", \
            "0.516418, 0.524196, 0.485469, 0.221917" \
          );
        }
        ocv_sigma_fall_constraint ("lvf_constraint_4x4") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          values ( \
            "0.004121, 0.004594, 0.009497, 0.024741", \
            "0.006325, 0.006597, 0.011066, 0.025850", \
            "0.019326, 0.019351, 0.021518, 0.033500", \
            "0.051339, 0.051336, 0.051667, 0.057648" \
          );
        }
        ocv_sigma_fall_constraint ("lvf_constraint_4x4") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          values ( \
            "0.005299, 0.005761, 0.010210, 0.026270", \
            "0.009020, 0.009315, 0.012349, 0.026608", \
            "0.030842, 0.030905, 0.031100, 0.036252", \
            "0.086802, 0.086891, 0.086261, 0.084602" \
          );
        }
        ocv_std_dev_fall_constraint ("lvf_constraint_4x4") {
          index_1 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          values ( \
            "0.004707, 0.005175, 0.009853, 0.025503", \
            "0.007659, 0.007945, 0.011707, 0.026229", \
            "0.025010, 0.025053, 0.026266, 0.034876", \
            "0.068806, 0.068850, 0.068718, 0.070996" \
          );
        }
        ocv_mean_shift_fall_constraint ("lvf_constraint_4x4") {
          index_1 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          values ( \
            "0.000446, 0.000417, 0.000398, -0.000899", \
            "0.000422, 0.000802, 0.000910, 0.000062", \
            "0.002353, 0.002439, 0.002692, 0.002258", \
            "0.007036, 0.007216, 0.007355, 0.006925" \
          );
        }
        ocv_skewness_fall_constraint ("lvf_constraint_4x4") {
          index_1 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          index_2 ( \
            "0.0100000, 0.1224745, 0.5000000, 1.5000000" \
          );
          values ( \
            "0.210974, 0.193635, 0.051152, 0.093910", \
            "0.356171, 0.310251, 0.065016, 0.030755", \
            "0.450612, 0.448891, 0.334794, 0.040226", \
            "0.507596, 0.506801, 0.490092, 0.355477" \
          );
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.546580;
      max_transition : 1.500000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("del_1_7_7") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800" \
          );
          values ( \
            "0.301870, 0.305595, 0.315626, 0.340999, 0.411006, 0.628381, 1.321516", \
            "0.306640, 0.310364, 0.320389, 0.345755, 0.415751, 0.633118, 1.326250", \
            "0.317662, 0.321382, 0.331405, 0.356766, 0.426742, 0.644087, 1.337211", \
            "0.342729, 0.346447, 0.356461, 0.381802, 0.451802, 0.669033, 1.362127", \
            "0.387194, 0.390910, 0.400916, 0.426245, 0.496252, 0.714092, 1.407112", \
            "0.447367, 0.451052, 0.461027, 0.486355, 0.556327, 0.774054, 1.467096", \
            "0.515478, 0.519197, 0.529188, 0.554513, 0.624464, 0.842115, 1.535146" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800" \
          );
          values ( \
            "0.324306, 0.327915, 0.337321, 0.358135, 0.401269, 0.503867, 0.807178", \
            "0.329111, 0.332708, 0.342077, 0.362815, 0.405949, 0.508544, 0.811852", \
            "0.340166, 0.343744, 0.353058, 0.373701, 0.416835, 0.519432, 0.822737", \
            "0.365009, 0.368579, 0.377873, 0.398537, 0.441743, 0.544357, 0.847649", \
            "0.408406, 0.411976, 0.421265, 0.441923, 0.485158, 0.588763, 0.892009", \
            "0.466138, 0.469711, 0.479010, 0.499682, 0.542942, 0.646510, 0.949739", \
            "0.529265, 0.532851, 0.542172, 0.562853, 0.606083, 0.709291, 1.012512" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800" \
          );
          values ( \
            "0.025109, 0.027803, 0.036049, 0.062560, 0.154158, 0.460265, 1.446766", \
            "0.025111, 0.027800, 0.036074, 0.062572, 0.154162, 0.460277, 1.446762", \
            "0.025115, 0.027804, 0.036059, 0.062587, 0.154189, 0.460273, 1.446763", \
            "0.025110, 0.027806, 0.036074, 0.062586, 0.154201, 0.460325, 1.446765", \
            "0.025113, 0.027809, 0.036066, 0.062601, 0.154254, 0.460436, 1.446802", \
            "0.025151, 0.027835, 0.036112, 0.062648, 0.154276, 0.460353, 1.446820", \
            "0.025222, 0.027919, 0.036182, 0.062661, 0.154277, 0.460361, 1.446822" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800" \
          );
          values ( \
            "0.026927, 0.028944, 0.034278, 0.047554, 0.083406, 0.197795, 0.588859", \
            "0.026888, 0.028915, 0.034292, 0.047576, 0.083418, 0.197796, 0.588860", \
            "0.026891, 0.028949, 0.034398, 0.047630, 0.083479, 0.197810, 0.588859", \
            "0.026994, 0.029023, 0.034385, 0.047572, 0.083746, 0.197919, 0.588899", \
            "0.026989, 0.029027, 0.034404, 0.047619, 0.083773, 0.198376, 0.588933", \
            "0.026997, 0.029034, 0.034403, 0.047608, 0.083747, 0.198212, 0.589027", \
            "0.027006, 0.029045, 0.034422, 0.047613, 0.083782, 0.198482, 0.589007" \
          );
        }
        ocv_sigma_cell_rise ("lvf_slice_3x3") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224740, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0165315, 0.5465800" \
          );
          values ( \
            "0.006969, 0.007347, 0.016144", \
            "0.008027, 0.008371, 0.016974", \
            "0.054046, 0.054079, 0.057884" \
          );
        }
        ocv_sigma_cell_rise ("lvf_slice_3x3") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224740, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0165315, 0.5465800" \
          );
          values ( \
            "0.009183, 0.009404, 0.015377", \
            "0.011604, 0.011733, 0.016815", \
            "0.092306, 0.092281, 0.092488" \
          );
        }
        ocv_std_dev_cell_rise ("lvf_slice_3x3") {
          index_1 ( \
            "0.0100000, 0.1224740, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0165315, 0.5465800" \
          );
          values ( \
            "0.008070, 0.008371, 0.015756", \
            "0.009800, 0.010040, 0.016892", \
            "0.072882, 0.072887, 0.074974" \
          );
        }
        ocv_mean_shift_cell_rise ("lvf_slice_3x3") {
          index_1 ( \
            "0.0100000, 0.1224740, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0165315, 0.5465800" \
          );
          values ( \
            "0.000937, 0.000967, 0.001887", \
            "0.001076, 0.001108, 0.002084", \
            "0.007411, 0.007434, 0.008336" \
          );
        }
        ocv_skewness_cell_rise ("lvf_slice_3x3") {
          index_1 ( \
            "0.0100000, 0.1224740, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0165315, 0.5465800" \
          );
          values ( \
            "0.221898, 0.189894, -0.144665", \
            "0.329529, 0.294889, -0.103136", \
            "0.519099, 0.517890, 0.438730" \
          );
        }
        ocv_sigma_cell_fall ("lvf_slice_3x3") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224740, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0165315, 0.5465800" \
          );
          values ( \
            "0.005503, 0.005842, 0.013444", \
            "0.007600, 0.007854, 0.015439", \
            "0.055900, 0.055958, 0.060464" \
          );
        }
        ocv_sigma_cell_fall ("lvf_slice_3x3") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224740, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0165315, 0.5465800" \
          );
          values ( \
            "0.007029, 0.007182, 0.013323", \
            "0.010065, 0.010118, 0.014235", \
            "0.091133, 0.091116, 0.088873" \
          );
        }
        ocv_std_dev_cell_fall ("lvf_slice_3x3") {
          index_1 ( \
            "0.0100000, 0.1224740, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0165315, 0.5465800" \
          );
          values ( \
            "0.006261, 0.006508, 0.013384", \
            "0.008823, 0.008978, 0.014836", \
            "0.073271, 0.073292, 0.074525" \
          );
        }
        ocv_mean_shift_cell_fall ("lvf_slice_3x3") {
          index_1 ( \
            "0.0100000, 0.1224740, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0165315, 0.5465800" \
          );
          values ( \
            "0.000204, 0.000170, -0.000295", \
            "0.000345, 0.000313, -0.000138", \
            "0.006728, 0.006705, 0.006387" \
          );
        }
        ocv_skewness_cell_fall ("lvf_slice_3x3") {
          index_1 ( \
            "0.0100000, 0.1224740, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0165315, 0.5465800" \
          );
          values ( \
            "0.250208, 0.212305, 0.006345", \
            "0.285759, 0.258104, -0.084358", \
            "0.475776, 0.474690, 0.366244" \
          );
        }
        ocv_sigma_rise_transition ("lvf_slice_3x3") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224740, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0165315, 0.5465800" \
          );
          values ( \
            "0.000455, 0.000682, 0.016237", \
            "0.000453, 0.000673, 0.016237", \
            "0.000444, 0.000672, 0.016242" \
          );
        }
        ocv_sigma_rise_transition ("lvf_slice_3x3") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224740, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0165315, 0.5465800" \
          );
          values ( \
            "0.000556, 0.000704, 0.017744", \
            "0.000556, 0.000713, 0.017743", \
            "0.000544, 0.000705, 0.017738" \
          );
        }
        ocv_std_dev_rise_transition ("lvf_slice_3x3") {
          index_1 ( \
            "0.0100000, 0.1224740, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0165315, 0.5465800" \
          );
          values ( \
            "0.000506, 0.000693, 0.016990", \
            "0.000505, 0.000693, 0.016990", \
            "0.000494, 0.000689, 0.016990" \
          );
        }
        ocv_mean_shift_rise_transition ("lvf_slice_3x3") {
          index_1 ( \
            "0.0100000, 0.1224740, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0165315, 0.5465800" \
          );
          values ( \
            "0.000029, 0.000063, 0.001327", \
            "0.000034, 0.000090, 0.001328", \
            "0.000029, 0.000083, 0.001309" \
          );
        }
        ocv_skewness_rise_transition ("lvf_slice_3x3") {
          index_1 ( \
            "0.0100000, 0.1224740, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0165315, 0.5465800" \
          );
          values ( \
            "0.181332, -0.032516, 0.041135", \
            "0.179997, -0.031175, 0.041050", \
            "0.184319, -0.036149, 0.041246" \
          );
        }
        ocv_sigma_fall_transition ("lvf_slice_3x3") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224740, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0165315, 0.5465800" \
          );
          values ( \
            "0.000487, 0.000610, 0.013173", \
            "0.000479, 0.000599, 0.013175", \
            "0.000481, 0.000609, 0.013184" \
          );
        }
        ocv_sigma_fall_transition ("lvf_slice_3x3") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224740, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0165315, 0.5465800" \
          );
          values ( \
            "0.000611, 0.000855, 0.014818", \
            "0.000609, 0.000865, 0.014814", \
            "0.000591, 0.000858, 0.014806" \
          );
        }
        ocv_std_dev_fall_transition ("lvf_slice_3x3") {
          index_1 ( \
            "0.0100000, 0.1224740, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0165315, 0.5465800" \
          );
          values ( \
            "0.000548, 0.000731, 0.013990", \
            "0.000543, 0.000730, 0.013989", \
            "0.000535, 0.000732, 0.013990" \
          );
        }
        ocv_mean_shift_fall_transition ("lvf_slice_3x3") {
          index_1 ( \
            "0.0100000, 0.1224740, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0165315, 0.5465800" \
          );
          values ( \
            "-0.000053, -0.000014, -0.000599", \
            "-0.000045, 0.000011, -0.000605", \
            "-0.000056, -0.000006, -0.000630" \
          );
        }
        ocv_skewness_fall_transition ("lvf_slice_3x3") {
          index_1 ( \
            "0.0100000, 0.1224740, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0165315, 0.5465800" \
          );
          values ( \
            "0.328079, 0.392941, 0.164625", \
            "0.332699, 0.399300, 0.164428", \
            "0.312278, 0.390045, 0.164362" \
          );
        }
      }
    }
  }
}
