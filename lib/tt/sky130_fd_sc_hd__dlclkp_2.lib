library ("jetskew__tt__dlclkp_2") {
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
  comment : "Written by jetskew library or jetskew views from the nominal decks of data/tt/nominal/sky130_fd_sc_hd__dlclkp_2.csv and the samples of data/tt/reference/sky130_fd_sc_hd__dlclkp_2.csv.gz, 200 samples, seeds 1 to 200, 0 failed";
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
  cell ("sky130_fd_sc_hd__dlclkp_2") {
    area : 18.768000;
    cell_footprint : "sky130_fd_sc_hd__dlclkp";
    clock_gating_integrated_cell : "latch_posedge";
    statetable ("CLK GATE", "M0") {
      table : "L L : - : L,L H : - : H,H - : - : N";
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
      clock_gate_clock_pin : "true";
      capacitance : 0.004646;
      rise_capacitance : 0.004646;
      fall_capacitance : 0.004628;
      clock : "true";
      max_transition : 1.500000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("GATE") {
      direction : "input";
      clock_gate_enable_pin : "true";
      capacitance : 0.001912;
      rise_capacitance : 0.001912;
      fall_capacitance : 0.001892;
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
            "0.146500, 0.252500, 0.330500", \
            "0.089000, 0.192000, 0.264000", \
            "0.175500, 0.274500, 0.343000" \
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
            "0.155000, 0.316000, 0.553500", \
            "0.063000, 0.225000, 0.465000", \
            "0.007000, 0.173000, 0.414500" \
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
            "-0.054500, -0.158000, -0.225000", \
            "-0.022000, -0.111000, -0.167000", \
            "-0.052000, -0.134500, -0.184500" \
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
            "-0.128500, -0.286000, -0.515500", \
            "-0.031500, -0.192000, -0.435000", \
            "0.017000, -0.147000, -0.385500" \
          );
        }
      }
    }
    pin ("GCLK") {
      direction : "output";
      clock_gate_out_pin : "true";
      state_function : "(CLK*M0)";
      max_capacitance : 0.295725;
      max_transition : 1.500000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "CLK";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250" \
          );
          values ( \
            "0.108721, 0.115065, 0.130189, 0.165263, 0.253747, 0.501123, 1.214278", \
            "0.112844, 0.119189, 0.134314, 0.169388, 0.257882, 0.505278, 1.218436", \
            "0.121283, 0.127629, 0.142756, 0.177825, 0.266288, 0.513700, 1.226868", \
            "0.140344, 0.146679, 0.161776, 0.196765, 0.285187, 0.532672, 1.245917", \
            "0.178024, 0.184749, 0.200518, 0.236267, 0.324921, 0.572550, 1.285948", \
            "0.233448, 0.241233, 0.258795, 0.296598, 0.386526, 0.634701, 1.348157", \
            "0.291078, 0.301253, 0.323498, 0.366872, 0.459742, 0.707608, 1.421685" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250" \
          );
          values ( \
            "0.117973, 0.122933, 0.134018, 0.156442, 0.202733, 0.313968, 0.623765", \
            "0.123435, 0.128390, 0.139471, 0.161903, 0.208205, 0.319462, 0.629308", \
            "0.136585, 0.141538, 0.152612, 0.175009, 0.221325, 0.332630, 0.642588", \
            "0.168039, 0.172983, 0.184029, 0.206404, 0.252713, 0.364103, 0.674315", \
            "0.241464, 0.246472, 0.257587, 0.280033, 0.326521, 0.438098, 0.748756", \
            "0.373629, 0.380179, 0.394429, 0.421402, 0.472013, 0.585825, 0.896890", \
            "0.584445, 0.593129, 0.612252, 0.648032, 0.709521, 0.829956, 1.142437" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250" \
          );
          values ( \
            "0.026405, 0.031622, 0.045567, 0.084455, 0.201218, 0.550190, 1.565686", \
            "0.026418, 0.031632, 0.045592, 0.084462, 0.201218, 0.550189, 1.565686", \
            "0.026432, 0.031637, 0.045607, 0.084520, 0.201226, 0.550191, 1.565683", \
            "0.026471, 0.031703, 0.045663, 0.084558, 0.201295, 0.550203, 1.565679", \
            "0.029105, 0.034302, 0.048066, 0.086333, 0.201854, 0.550319, 1.565690", \
            "0.036145, 0.041259, 0.054539, 0.091341, 0.204636, 0.551272, 1.565713", \
            "0.050819, 0.056786, 0.070340, 0.103961, 0.210412, 0.552773, 1.566868" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0014486, 0.0041970, 0.0121599, 0.0352302, 0.1020710, 0.2957250" \
          );
          values ( \
            "0.022805, 0.025689, 0.032595, 0.049399, 0.094293, 0.228397, 0.634431", \
            "0.022809, 0.025692, 0.032602, 0.049412, 0.094308, 0.228398, 0.634430", \
            "0.022809, 0.025701, 0.032630, 0.049502, 0.094353, 0.228410, 0.634431", \
            "0.022810, 0.025699, 0.032669, 0.049589, 0.094701, 0.228451, 0.634462", \
            "0.024160, 0.026903, 0.033590, 0.050163, 0.094977, 0.228902, 0.634473", \
            "0.035508, 0.038709, 0.045840, 0.061399, 0.102748, 0.231955, 0.634731", \
            "0.054372, 0.058513, 0.067599, 0.085229, 0.123704, 0.243174, 0.637936" \
          );
        }
        ocv_sigma_cell_rise ("lvf_slice_4x4") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0121599, 0.1020710, 0.2957250" \
          );
          values ( \
            "0.005163, 0.005784, 0.008498, 0.018666", \
            "0.007628, 0.008218, 0.010712, 0.020119", \
            "0.031174, 0.031492, 0.032781, 0.038311", \
            "0.065618, 0.066305, 0.067386, 0.070935" \
          );
        }
        ocv_sigma_cell_rise ("lvf_slice_4x4") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0121599, 0.1020710, 0.2957250" \
          );
          values ( \
            "0.005984, 0.006751, 0.009833, 0.021631", \
            "0.008694, 0.009471, 0.011679, 0.022264", \
            "0.034961, 0.035335, 0.035390, 0.038716", \
            "0.076405, 0.077082, 0.077078, 0.077498" \
          );
        }
        ocv_std_dev_cell_rise ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0121599, 0.1020710, 0.2957250" \
          );
          values ( \
            "0.005574, 0.006267, 0.009166, 0.020146", \
            "0.008161, 0.008845, 0.011196, 0.021191", \
            "0.033064, 0.033410, 0.034085, 0.038513", \
            "0.070995, 0.071677, 0.072220, 0.074214" \
          );
        }
        ocv_mean_shift_cell_rise ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0121599, 0.1020710, 0.2957250" \
          );
          values ( \
            "0.001171, 0.001324, 0.001466, 0.001642", \
            "0.001074, 0.001239, 0.001372, 0.001549", \
            "0.001695, 0.001815, 0.001928, 0.002094", \
            "0.003939, 0.003901, 0.004019, 0.004200" \
          );
        }
        ocv_skewness_cell_rise ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0121599, 0.1020710, 0.2957250" \
          );
          values ( \
            "0.008044, 0.015094, 0.043920, 0.104490", \
            "0.048278, 0.054343, 0.005291, 0.059062", \
            "0.090429, 0.088689, 0.043707, -0.028957", \
            "0.129401, 0.128388, 0.109290, 0.057044" \
          );
        }
        ocv_sigma_cell_fall ("lvf_slice_4x4") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0121599, 0.1020710, 0.2957250" \
          );
          values ( \
            "0.003502, 0.004133, 0.007399, 0.015700", \
            "0.003895, 0.004527, 0.007686, 0.015819", \
            "0.009892, 0.009958, 0.012357, 0.018974", \
            "0.020758, 0.020821, 0.022554, 0.028546" \
          );
        }
        ocv_sigma_cell_fall ("lvf_slice_4x4") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0121599, 0.1020710, 0.2957250" \
          );
          values ( \
            "0.003226, 0.003839, 0.007928, 0.018547", \
            "0.003634, 0.004235, 0.008151, 0.018726", \
            "0.008805, 0.008944, 0.010798, 0.020135", \
            "0.019870, 0.019757, 0.019917, 0.024923" \
          );
        }
        ocv_std_dev_cell_fall ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0121599, 0.1020710, 0.2957250" \
          );
          values ( \
            "0.003364, 0.003985, 0.007663, 0.017116", \
            "0.003764, 0.004380, 0.007918, 0.017265", \
            "0.009345, 0.009448, 0.011571, 0.019554", \
            "0.020310, 0.020285, 0.021222, 0.026718" \
          );
        }
        ocv_mean_shift_cell_fall ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0121599, 0.1020710, 0.2957250" \
          );
          values ( \
            "0.000053, 0.000129, 0.000228, 0.000333", \
            "0.000104, 0.000175, 0.000282, 0.000388", \
            "0.000490, 0.000560, 0.000667, 0.000788", \
            "0.001849, 0.001835, 0.001952, 0.002086" \
          );
        }
        ocv_skewness_cell_fall ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0121599, 0.1020710, 0.2957250" \
          );
          values ( \
            "-0.104273, -0.107288, 0.055428, 0.172716", \
            "-0.098880, -0.104941, 0.039332, 0.172758", \
            "-0.170330, -0.165334, -0.195120, 0.036590", \
            "-0.117480, -0.126937, -0.209045, -0.211389" \
          );
        }
        ocv_sigma_rise_transition ("lvf_slice_4x4") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0121599, 0.1020710, 0.2957250" \
          );
          values ( \
            "0.000702, 0.001202, 0.008634, 0.024763", \
            "0.000635, 0.001187, 0.008628, 0.024759", \
            "0.000291, 0.000991, 0.008617, 0.024756", \
            "0.000898, 0.001099, 0.008576, 0.024746" \
          );
        }
        ocv_sigma_rise_transition ("lvf_slice_4x4") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0121599, 0.1020710, 0.2957250" \
          );
          values ( \
            "0.000815, 0.001398, 0.009687, 0.027722", \
            "0.000814, 0.001387, 0.009691, 0.027724", \
            "0.000282, 0.001207, 0.009663, 0.027728", \
            "0.000778, 0.001032, 0.009675, 0.027715" \
          );
        }
        ocv_std_dev_rise_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0121599, 0.1020710, 0.2957250" \
          );
          values ( \
            "0.000758, 0.001300, 0.009159, 0.026238", \
            "0.000724, 0.001287, 0.009158, 0.026237", \
            "0.000286, 0.001099, 0.009138, 0.026238", \
            "0.000838, 0.001066, 0.009124, 0.026226" \
          );
        }
        ocv_mean_shift_rise_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0121599, 0.1020710, 0.2957250" \
          );
          values ( \
            "0.000185, 0.000183, 0.000174, 0.000423", \
            "0.000196, 0.000190, 0.000190, 0.000432", \
            "0.000031, 0.000163, 0.000135, 0.000438", \
            "-0.000087, 0.000065, 0.000232, 0.000421" \
          );
        }
        ocv_skewness_rise_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0121599, 0.1020710, 0.2957250" \
          );
          values ( \
            "-0.015486, 0.063781, 0.115136, 0.114810", \
            "0.074696, 0.064635, 0.115080, 0.114804", \
            "-0.116105, 0.109852, 0.117728, 0.114974", \
            "-0.083684, -0.116534, 0.116496, 0.115373" \
          );
        }
        ocv_sigma_fall_transition ("lvf_slice_4x4") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0121599, 0.1020710, 0.2957250" \
          );
          values ( \
            "0.000432, 0.000903, 0.006340, 0.018612", \
            "0.000432, 0.000903, 0.006318, 0.018611", \
            "0.000441, 0.000278, 0.006089, 0.018570", \
            "0.001343, 0.001505, 0.005459, 0.018426" \
          );
        }
        ocv_sigma_fall_transition ("lvf_slice_4x4") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0121599, 0.1020710, 0.2957250" \
          );
          values ( \
            "0.000539, 0.000982, 0.007714, 0.022306", \
            "0.000536, 0.000966, 0.007724, 0.022305", \
            "0.000438, 0.000333, 0.007423, 0.022288", \
            "0.000806, 0.001026, 0.006877, 0.022170" \
          );
        }
        ocv_std_dev_fall_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0121599, 0.1020710, 0.2957250" \
          );
          values ( \
            "0.000485, 0.000943, 0.007023, 0.020449", \
            "0.000484, 0.000934, 0.007016, 0.020447", \
            "0.000439, 0.000306, 0.006751, 0.020418", \
            "0.001070, 0.001262, 0.006162, 0.020287" \
          );
        }
        ocv_mean_shift_fall_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0121599, 0.1020710, 0.2957250" \
          );
          values ( \
            "0.000062, 0.000089, 0.000123, 0.000268", \
            "0.000059, 0.000074, 0.000162, 0.000266", \
            "0.000024, 0.000091, 0.000059, 0.000290", \
            "-0.000013, 0.000065, 0.000003, 0.000313" \
          );
        }
        ocv_skewness_fall_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0121599, 0.1020710, 0.2957250" \
          );
          values ( \
            "0.150464, 0.023311, 0.207208, 0.193649", \
            "0.150326, 0.016075, 0.208393, 0.193733", \
            "-0.046565, -0.022100, 0.216153, 0.194463", \
            "-0.561838, -0.468560, 0.259191, 0.196320" \
          );
        }
      }
    }
    pin ("M0") {
      direction : "internal";
      internal_node : "M0";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
  }
}
