library ("jetskew__tt__dfrtp_1") {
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
  comment : "Written by jetskew library or jetskew views from the nominal decks of data/tt/nominal/sky130_fd_sc_hd__dfrtp_1.csv and the samples of data/tt/reference/sky130_fd_sc_hd__dfrtp_1.csv.gz, 200 samples, seeds 1 to 200, 0 failed";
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
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    area : 25.024000;
    cell_footprint : "sky130_fd_sc_hd__dfrtp";
    ff ("IQ", "IQ_N") {
      clear : "!RESET_B";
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
      capacitance : 0.002071;
      rise_capacitance : 0.002071;
      fall_capacitance : 0.002071;
      clock : "true";
      max_transition : 1.500000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.002152;
      rise_capacitance : 0.002152;
      fall_capacitance : 0.002148;
      clock : "false";
      max_transition : 1.500000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.174876;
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
            "0.0005000, 0.0013272, 0.0035228, 0.0093508, 0.0248204, 0.0658824, 0.1748760" \
          );
          values ( \
            "0.299947, 0.309220, 0.329947, 0.376921, 0.493037, 0.796379, 1.599001", \
            "0.304720, 0.313989, 0.334710, 0.381676, 0.497780, 0.801118, 1.603738", \
            "0.315823, 0.325087, 0.345804, 0.392763, 0.508850, 0.812174, 1.614790", \
            "0.341259, 0.350518, 0.371223, 0.418171, 0.534242, 0.837534, 1.640124", \
            "0.387674, 0.396929, 0.417625, 0.464570, 0.580772, 0.884402, 1.686957", \
            "0.450969, 0.460231, 0.480932, 0.527857, 0.644031, 0.947599, 1.750143", \
            "0.523775, 0.533063, 0.553770, 0.600707, 0.716838, 1.020329, 1.822888" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0013272, 0.0035228, 0.0093508, 0.0248204, 0.0658824, 0.1748760" \
          );
          values ( \
            "0.347082, 0.355355, 0.372014, 0.403236, 0.464242, 0.600946, 0.951358", \
            "0.351895, 0.360145, 0.376753, 0.407939, 0.468942, 0.605643, 0.956054", \
            "0.362935, 0.371138, 0.387676, 0.418852, 0.479817, 0.616521, 0.966928", \
            "0.387856, 0.396013, 0.412499, 0.443731, 0.504766, 0.641462, 0.991862", \
            "0.432735, 0.440909, 0.457420, 0.488635, 0.549848, 0.686939, 1.037331", \
            "0.493432, 0.501611, 0.518125, 0.549348, 0.610556, 0.747726, 1.098102", \
            "0.561819, 0.570008, 0.586523, 0.617744, 0.678951, 0.815913, 1.166294" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0013272, 0.0035228, 0.0093508, 0.0248204, 0.0658824, 0.1748760" \
          );
          values ( \
            "0.032408, 0.040729, 0.061905, 0.119041, 0.277854, 0.707504, 1.850558", \
            "0.032411, 0.040753, 0.061926, 0.119049, 0.277854, 0.707504, 1.850560", \
            "0.032420, 0.040755, 0.061944, 0.119059, 0.277867, 0.707506, 1.850563", \
            "0.032421, 0.040745, 0.061946, 0.119106, 0.277898, 0.707533, 1.850562", \
            "0.032433, 0.040770, 0.061943, 0.119112, 0.277957, 0.707586, 1.850550", \
            "0.032457, 0.040797, 0.061974, 0.119123, 0.277956, 0.707607, 1.850567", \
            "0.032516, 0.040856, 0.062037, 0.119147, 0.277961, 0.707539, 1.850598" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0013272, 0.0035228, 0.0093508, 0.0248204, 0.0658824, 0.1748760" \
          );
          values ( \
            "0.030074, 0.034977, 0.045596, 0.069735, 0.129256, 0.292892, 0.748652", \
            "0.030056, 0.034975, 0.045626, 0.069752, 0.129263, 0.292892, 0.748652", \
            "0.030028, 0.034969, 0.045742, 0.069804, 0.129316, 0.292914, 0.748654", \
            "0.030204, 0.035082, 0.045679, 0.069822, 0.129584, 0.293002, 0.748676", \
            "0.030104, 0.035031, 0.045667, 0.069879, 0.129470, 0.293217, 0.748787", \
            "0.030105, 0.035032, 0.045668, 0.069863, 0.129487, 0.293320, 0.748764", \
            "0.030108, 0.035028, 0.045671, 0.069875, 0.129712, 0.293297, 0.748769" \
          );
        }
        ocv_sigma_cell_rise ("lvf_slice_4x4") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0093508, 0.0658824, 0.1748760" \
          );
          values ( \
            "0.010669, 0.011121, 0.015350, 0.030632", \
            "0.012275, 0.012696, 0.016556, 0.031235", \
            "0.034891, 0.034941, 0.036170, 0.044413", \
            "0.073657, 0.073554, 0.073761, 0.077524" \
          );
        }
        ocv_sigma_cell_rise ("lvf_slice_4x4") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0093508, 0.0658824, 0.1748760" \
          );
          values ( \
            "0.013198, 0.014054, 0.018535, 0.034760", \
            "0.013984, 0.014762, 0.019123, 0.035153", \
            "0.031949, 0.032421, 0.035106, 0.046561", \
            "0.065729, 0.066121, 0.068018, 0.075418" \
          );
        }
        ocv_std_dev_cell_rise ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0093508, 0.0658824, 0.1748760" \
          );
          values ( \
            "0.011927, 0.012579, 0.016935, 0.032689", \
            "0.013126, 0.013725, 0.017834, 0.033187", \
            "0.033419, 0.033680, 0.035638, 0.045482", \
            "0.069688, 0.069833, 0.070888, 0.076471" \
          );
        }
        ocv_mean_shift_cell_rise ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0093508, 0.0658824, 0.1748760" \
          );
          values ( \
            "0.000616, 0.000671, 0.000656, 0.000593", \
            "0.000238, 0.000295, 0.000303, 0.000242", \
            "-0.002021, -0.001967, -0.001980, -0.002038", \
            "-0.004835, -0.004790, -0.004772, -0.004850" \
          );
        }
        ocv_skewness_cell_rise ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0093508, 0.0658824, 0.1748760" \
          );
          values ( \
            "0.200065, 0.222692, 0.182726, 0.128527", \
            "0.133054, 0.153353, 0.149323, 0.127402", \
            "-0.053702, -0.040371, 0.008089, 0.086763", \
            "-0.075963, -0.068318, -0.040650, 0.016578" \
          );
        }
        ocv_sigma_cell_fall ("lvf_slice_4x4") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0093508, 0.0658824, 0.1748760" \
          );
          values ( \
            "0.008464, 0.009336, 0.014508, 0.026837", \
            "0.011262, 0.011989, 0.016659, 0.028411", \
            "0.037141, 0.037597, 0.040601, 0.048875", \
            "0.076568, 0.076940, 0.079330, 0.085908" \
          );
        }
        ocv_sigma_cell_fall ("lvf_slice_4x4") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0093508, 0.0658824, 0.1748760" \
          );
          values ( \
            "0.008160, 0.009015, 0.014770, 0.030934", \
            "0.010049, 0.010719, 0.015907, 0.031470", \
            "0.030862, 0.031233, 0.033358, 0.042492", \
            "0.064885, 0.065167, 0.066284, 0.070994" \
          );
        }
        ocv_std_dev_cell_fall ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0093508, 0.0658824, 0.1748760" \
          );
          values ( \
            "0.008312, 0.009175, 0.014639, 0.028874", \
            "0.010654, 0.011354, 0.016283, 0.029933", \
            "0.033992, 0.034406, 0.036966, 0.045676", \
            "0.070711, 0.071038, 0.072786, 0.078423" \
          );
        }
        ocv_mean_shift_cell_fall ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0093508, 0.0658824, 0.1748760" \
          );
          values ( \
            "-0.000312, -0.000487, -0.000450, -0.000324", \
            "-0.000681, -0.000870, -0.000808, -0.000682", \
            "-0.002864, -0.003059, -0.002927, -0.002811", \
            "-0.005595, -0.005782, -0.005481, -0.005378" \
          );
        }
        ocv_skewness_cell_fall ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0093508, 0.0658824, 0.1748760" \
          );
          values ( \
            "-0.013039, 0.000491, 0.043243, 0.168223", \
            "-0.080154, -0.068365, -0.014781, 0.132153", \
            "-0.144744, -0.141514, -0.161183, -0.111117", \
            "-0.126607, -0.125459, -0.145267, -0.162655" \
          );
        }
        ocv_sigma_rise_transition ("lvf_slice_4x4") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0093508, 0.0658824, 0.1748760" \
          );
          values ( \
            "0.000631, 0.002313, 0.015046, 0.039463", \
            "0.000631, 0.002312, 0.015048, 0.039463", \
            "0.000629, 0.002316, 0.015050, 0.039456", \
            "0.000622, 0.002313, 0.015025, 0.039465" \
          );
        }
        ocv_sigma_rise_transition ("lvf_slice_4x4") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0093508, 0.0658824, 0.1748760" \
          );
          values ( \
            "0.001045, 0.002506, 0.016353, 0.042908", \
            "0.001044, 0.002501, 0.016351, 0.042906", \
            "0.001042, 0.002496, 0.016344, 0.042916", \
            "0.001036, 0.002501, 0.016369, 0.042905" \
          );
        }
        ocv_std_dev_rise_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0093508, 0.0658824, 0.1748760" \
          );
          values ( \
            "0.000835, 0.002409, 0.015698, 0.041181", \
            "0.000834, 0.002406, 0.015698, 0.041180", \
            "0.000832, 0.002406, 0.015695, 0.041181", \
            "0.000826, 0.002407, 0.015695, 0.041180" \
          );
        }
        ocv_mean_shift_rise_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0093508, 0.0658824, 0.1748760" \
          );
          values ( \
            "0.000068, 0.000051, -0.000041, -0.000119", \
            "0.000070, 0.000042, -0.000048, -0.000120", \
            "0.000067, 0.000040, -0.000056, -0.000092", \
            "0.000068, 0.000054, 0.000012, -0.000123" \
          );
        }
        ocv_skewness_rise_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0093508, 0.0658824, 0.1748760" \
          );
          values ( \
            "0.501640, 0.074263, 0.095662, 0.096304", \
            "0.498090, 0.075322, 0.095678, 0.096286", \
            "0.501557, 0.071863, 0.095422, 0.096205", \
            "0.506820, 0.071397, 0.095791, 0.096267" \
          );
        }
        ocv_sigma_fall_transition ("lvf_slice_4x4") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0093508, 0.0658824, 0.1748760" \
          );
          values ( \
            "0.000775, 0.001609, 0.010706, 0.029028", \
            "0.000807, 0.001583, 0.010708, 0.029028", \
            "0.000756, 0.001603, 0.010697, 0.029026", \
            "0.000753, 0.001599, 0.010711, 0.029032" \
          );
        }
        ocv_sigma_fall_transition ("lvf_slice_4x4") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0093508, 0.0658824, 0.1748760" \
          );
          values ( \
            "0.000684, 0.001792, 0.014114, 0.038176", \
            "0.000659, 0.001781, 0.014100, 0.038173", \
            "0.000682, 0.001786, 0.014079, 0.038161", \
            "0.000685, 0.001785, 0.014048, 0.038166" \
          );
        }
        ocv_std_dev_fall_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0093508, 0.0658824, 0.1748760" \
          );
          values ( \
            "0.000729, 0.001700, 0.012394, 0.033559", \
            "0.000733, 0.001681, 0.012387, 0.033557", \
            "0.000719, 0.001694, 0.012371, 0.033550", \
            "0.000718, 0.001691, 0.012363, 0.033555" \
          );
        }
        ocv_mean_shift_fall_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0093508, 0.0658824, 0.1748760" \
          );
          values ( \
            "-0.000367, -0.000116, 0.000073, 0.000224", \
            "-0.000388, -0.000107, 0.000050, 0.000224", \
            "-0.000339, -0.000119, -0.000023, 0.000211", \
            "-0.000327, -0.000121, -0.000009, 0.000212" \
          );
        }
        ocv_skewness_fall_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0093508, 0.0658824, 0.1748760" \
          );
          values ( \
            "0.238040, 0.171771, 0.305980, 0.302600", \
            "0.170384, 0.180509, 0.306066, 0.302526", \
            "0.237818, 0.174044, 0.309997, 0.302530", \
            "0.235934, 0.177748, 0.305110, 0.302419" \
          );
        }
      }
    }
    pin ("RESET_B") {
      direction : "input";
      capacitance : 0.003791;
      rise_capacitance : 0.003791;
      fall_capacitance : 0.003766;
      clock : "false";
      max_transition : 1.500000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
  }
}
