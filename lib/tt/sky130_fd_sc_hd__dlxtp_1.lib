library ("jetskew__tt__dlxtp_1") {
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
  comment : "Written by jetskew library or jetskew views from the nominal decks of data/tt/nominal/sky130_fd_sc_hd__dlxtp_1.csv and the samples of data/tt/reference/sky130_fd_sc_hd__dlxtp_1.csv.gz, 200 samples, seeds 1 to 200, 0 failed";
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
  cell ("sky130_fd_sc_hd__dlxtp_1") {
    area : 15.014400;
    cell_footprint : "sky130_fd_sc_hd__dlxtp";
    latch ("IQ", "IQ_N") {
      data_in : "D";
      enable : "GATE";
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
    pin ("D") {
      direction : "input";
      capacitance : 0.002046;
      rise_capacitance : 0.002046;
      fall_capacitance : 0.002045;
      clock : "false";
      max_transition : 1.500000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("GATE") {
      direction : "input";
      capacitance : 0.001984;
      rise_capacitance : 0.001984;
      fall_capacitance : 0.001983;
      clock : "true";
      max_transition : 1.500000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.160227;
      max_transition : 1.500000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "GATE";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("del_1_7_7") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0013080, 0.0034216, 0.0089506, 0.0234143, 0.0612504, 0.1602270" \
          );
          values ( \
            "0.284056, 0.291308, 0.308375, 0.350408, 0.458177, 0.737462, 1.466176", \
            "0.288698, 0.295946, 0.313011, 0.355043, 0.462808, 0.742095, 1.470811", \
            "0.299237, 0.306487, 0.323546, 0.365537, 0.473301, 0.752581, 1.481296", \
            "0.321990, 0.329242, 0.346309, 0.388322, 0.495559, 0.774838, 1.503546", \
            "0.358117, 0.365369, 0.382433, 0.424444, 0.531471, 0.811910, 1.540595", \
            "0.404817, 0.412080, 0.429145, 0.471155, 0.578145, 0.858569, 1.587194", \
            "0.453381, 0.460666, 0.477748, 0.519753, 0.626720, 0.907055, 1.635688" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0013080, 0.0034216, 0.0089506, 0.0234143, 0.0612504, 0.1602270" \
          );
          values ( \
            "0.259307, 0.264522, 0.275459, 0.297761, 0.346857, 0.468827, 0.786695", \
            "0.263941, 0.269152, 0.280090, 0.302394, 0.351490, 0.473458, 0.791327", \
            "0.274712, 0.279927, 0.290874, 0.313212, 0.362307, 0.484270, 0.802138", \
            "0.298046, 0.303263, 0.314217, 0.336587, 0.385935, 0.507872, 0.825731", \
            "0.333609, 0.338825, 0.349776, 0.372163, 0.421688, 0.544295, 0.862132", \
            "0.378089, 0.383303, 0.394261, 0.416635, 0.466100, 0.588932, 0.906764", \
            "0.418793, 0.424011, 0.434958, 0.457332, 0.506727, 0.629233, 0.947057" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0013080, 0.0034216, 0.0089506, 0.0234143, 0.0612504, 0.1602270" \
          );
          values ( \
            "0.025715, 0.033170, 0.053587, 0.110093, 0.261199, 0.657698, 1.695704", \
            "0.025722, 0.033186, 0.053599, 0.110103, 0.261219, 0.657705, 1.695703", \
            "0.025713, 0.033186, 0.053620, 0.110108, 0.261227, 0.657699, 1.695702", \
            "0.025726, 0.033195, 0.053618, 0.110151, 0.261308, 0.657726, 1.695704", \
            "0.025715, 0.033191, 0.053626, 0.110124, 0.261334, 0.657811, 1.695729", \
            "0.025737, 0.033213, 0.053635, 0.110147, 0.261297, 0.657795, 1.695729", \
            "0.025775, 0.033237, 0.053632, 0.110161, 0.261321, 0.657778, 1.695730" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0013080, 0.0034216, 0.0089506, 0.0234143, 0.0612504, 0.1602270" \
          );
          values ( \
            "0.017830, 0.021466, 0.030190, 0.051792, 0.109192, 0.266461, 0.684177", \
            "0.017842, 0.021494, 0.030218, 0.051816, 0.109200, 0.266462, 0.684170", \
            "0.017836, 0.021486, 0.030252, 0.051894, 0.109242, 0.266467, 0.684174", \
            "0.017833, 0.021498, 0.030257, 0.051987, 0.109362, 0.266530, 0.684199", \
            "0.017840, 0.021482, 0.030256, 0.051928, 0.109479, 0.266609, 0.684226", \
            "0.017837, 0.021492, 0.030255, 0.051984, 0.109615, 0.266622, 0.684231", \
            "0.017855, 0.021494, 0.030265, 0.052015, 0.109469, 0.266826, 0.684319" \
          );
        }
        ocv_sigma_cell_rise ("lvf_slice_4x4") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0089506, 0.0612504, 0.1602270" \
          );
          values ( \
            "0.006707, 0.006964, 0.012157, 0.026920", \
            "0.009758, 0.009946, 0.013827, 0.027471", \
            "0.036125, 0.036208, 0.037547, 0.043862", \
            "0.075372, 0.075431, 0.076236, 0.079650" \
          );
        }
        ocv_sigma_cell_rise ("lvf_slice_4x4") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0089506, 0.0612504, 0.1602270" \
          );
          values ( \
            "0.009096, 0.009583, 0.015195, 0.030530", \
            "0.011292, 0.011680, 0.016967, 0.031814", \
            "0.035831, 0.035982, 0.038007, 0.047567", \
            "0.076274, 0.076368, 0.077336, 0.082728" \
          );
        }
        ocv_std_dev_cell_rise ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0089506, 0.0612504, 0.1602270" \
          );
          values ( \
            "0.007895, 0.008266, 0.013669, 0.028721", \
            "0.010523, 0.010811, 0.015390, 0.029636", \
            "0.035978, 0.036095, 0.037777, 0.045710", \
            "0.075824, 0.075900, 0.076786, 0.081188" \
          );
        }
        ocv_mean_shift_cell_rise ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0089506, 0.0612504, 0.1602270" \
          );
          values ( \
            "0.001009, 0.001047, 0.001204, 0.001499", \
            "0.000745, 0.000766, 0.001102, 0.001400", \
            "0.000299, 0.000322, 0.000195, 0.000486", \
            "0.000048, 0.000073, -0.000029, 0.000261" \
          );
        }
        ocv_skewness_cell_rise ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0089506, 0.0612504, 0.1602270" \
          );
          values ( \
            "0.245020, 0.262057, 0.184225, 0.102310", \
            "0.110955, 0.127454, 0.176039, 0.129516", \
            "-0.015441, -0.013722, 0.009862, 0.083231", \
            "0.012912, 0.013178, 0.016411, 0.040255" \
          );
        }
        ocv_sigma_cell_fall ("lvf_slice_4x4") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0089506, 0.0612504, 0.1602270" \
          );
          values ( \
            "0.004507, 0.004785, 0.008863, 0.019079", \
            "0.008106, 0.008194, 0.011069, 0.020419", \
            "0.034950, 0.034931, 0.035914, 0.040567", \
            "0.073709, 0.073678, 0.074229, 0.076993" \
          );
        }
        ocv_sigma_cell_fall ("lvf_slice_4x4") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0089506, 0.0612504, 0.1602270" \
          );
          values ( \
            "0.005636, 0.006208, 0.012287, 0.027017", \
            "0.008524, 0.008968, 0.013949, 0.027738", \
            "0.034751, 0.034925, 0.036624, 0.043452", \
            "0.075021, 0.075138, 0.076132, 0.079731" \
          );
        }
        ocv_std_dev_cell_fall ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0089506, 0.0612504, 0.1602270" \
          );
          values ( \
            "0.005069, 0.005493, 0.010560, 0.023007", \
            "0.008315, 0.008580, 0.012500, 0.024045", \
            "0.034851, 0.034928, 0.036269, 0.042007", \
            "0.074365, 0.074408, 0.075181, 0.078361" \
          );
        }
        ocv_mean_shift_cell_fall ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0089506, 0.0612504, 0.1602270" \
          );
          values ( \
            "0.000398, 0.000461, 0.000704, 0.001155", \
            "0.000143, 0.000207, 0.000434, 0.000886", \
            "-0.000245, -0.000182, -0.000123, 0.000329", \
            "-0.000354, -0.000292, -0.000019, 0.000445" \
          );
        }
        ocv_skewness_cell_fall ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0089506, 0.0612504, 0.1602270" \
          );
          values ( \
            "0.192147, 0.229000, 0.315929, 0.351976", \
            "0.043625, 0.083477, 0.233595, 0.315850", \
            "-0.001138, 0.003706, 0.024556, 0.071405", \
            "0.023430, 0.025015, 0.028664, 0.035041" \
          );
        }
        ocv_sigma_rise_transition ("lvf_slice_4x4") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0089506, 0.0612504, 0.1602270" \
          );
          values ( \
            "0.000292, 0.002198, 0.013650, 0.035277", \
            "0.000294, 0.002208, 0.013649, 0.035277", \
            "0.000288, 0.002200, 0.013646, 0.035276", \
            "0.000286, 0.002204, 0.013643, 0.035277" \
          );
        }
        ocv_sigma_rise_transition ("lvf_slice_4x4") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0089506, 0.0612504, 0.1602270" \
          );
          values ( \
            "0.000383, 0.002352, 0.014487, 0.037431", \
            "0.000382, 0.002340, 0.014485, 0.037430", \
            "0.000384, 0.002351, 0.014482, 0.037430", \
            "0.000380, 0.002343, 0.014490, 0.037426" \
          );
        }
        ocv_std_dev_rise_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0089506, 0.0612504, 0.1602270" \
          );
          values ( \
            "0.000338, 0.002275, 0.014068, 0.036353", \
            "0.000338, 0.002274, 0.014067, 0.036353", \
            "0.000336, 0.002275, 0.014064, 0.036352", \
            "0.000333, 0.002274, 0.014067, 0.036350" \
          );
        }
        ocv_mean_shift_rise_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0089506, 0.0612504, 0.1602270" \
          );
          values ( \
            "0.000041, 0.000054, 0.000267, 0.000682", \
            "0.000037, 0.000038, 0.000264, 0.000680", \
            "0.000047, 0.000043, 0.000274, 0.000671", \
            "0.000040, 0.000038, 0.000281, 0.000670" \
          );
        }
        ocv_skewness_rise_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0089506, 0.0612504, 0.1602270" \
          );
          values ( \
            "0.214720, 0.058695, 0.052750, 0.052620", \
            "0.212257, 0.052959, 0.052771, 0.052613", \
            "0.214372, 0.060396, 0.052253, 0.052820", \
            "0.227934, 0.056473, 0.052784, 0.052690" \
          );
        }
        ocv_sigma_fall_transition ("lvf_slice_4x4") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0089506, 0.0612504, 0.1602270" \
          );
          values ( \
            "0.000231, 0.001308, 0.008914, 0.023088", \
            "0.000230, 0.001308, 0.008904, 0.023085", \
            "0.000230, 0.001310, 0.008856, 0.023062", \
            "0.000231, 0.001314, 0.008936, 0.023090" \
          );
        }
        ocv_sigma_fall_transition ("lvf_slice_4x4") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0089506, 0.0612504, 0.1602270" \
          );
          values ( \
            "0.000261, 0.001822, 0.013006, 0.033672", \
            "0.000263, 0.001799, 0.013000, 0.033671", \
            "0.000261, 0.001797, 0.013046, 0.033693", \
            "0.000259, 0.001792, 0.012970, 0.033657" \
          );
        }
        ocv_std_dev_fall_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0089506, 0.0612504, 0.1602270" \
          );
          values ( \
            "0.000246, 0.001563, 0.010935, 0.028316", \
            "0.000246, 0.001551, 0.010927, 0.028314", \
            "0.000246, 0.001551, 0.010926, 0.028313", \
            "0.000245, 0.001551, 0.010928, 0.028309" \
          );
        }
        ocv_mean_shift_fall_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0089506, 0.0612504, 0.1602270" \
          );
          values ( \
            "0.000049, 0.000077, 0.000394, 0.001006", \
            "0.000056, 0.000055, 0.000398, 0.001007", \
            "0.000054, 0.000054, 0.000514, 0.001071", \
            "0.000044, 0.000026, 0.000312, 0.000975" \
          );
        }
        ocv_skewness_fall_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0089506, 0.0612504, 0.1602270" \
          );
          values ( \
            "-0.012280, 0.334405, 0.396094, 0.395972", \
            "-0.016593, 0.330765, 0.396557, 0.396042", \
            "-0.021912, 0.328337, 0.398252, 0.396143", \
            "-0.006056, 0.334896, 0.395977, 0.396195" \
          );
        }
      }
    }
  }
}
