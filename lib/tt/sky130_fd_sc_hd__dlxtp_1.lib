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
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("lvf_slice_4x4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3, 4");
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
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                index_2 ("0.0005000, 0.0013080, 0.0034216, 0.0089506, 0.0234143, 0.0612504, 0.1602270");
                values ("0.283552, 0.290821, 0.307929, 0.350053, 0.457954, 0.737366, 1.466163", \
                        "0.288219, 0.295483, 0.312586, 0.354701, 0.462592, 0.742000, 1.470797", \
                        "0.298818, 0.306080, 0.323170, 0.365226, 0.473100, 0.752490, 1.481281", \
                        "0.321675, 0.328934, 0.346017, 0.388078, 0.495367, 0.774735, 1.503508", \
                        "0.357903, 0.365157, 0.382227, 0.424265, 0.531310, 0.811840, 1.540577", \
                        "0.404694, 0.411957, 0.429022, 0.471041, 0.578028, 0.856977, 1.587178", \
                        "0.453333, 0.460615, 0.477696, 0.519700, 0.626648, 0.906216, 1.635682");
            }
            cell_fall ("del_1_7_7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                index_2 ("0.0005000, 0.0013080, 0.0034216, 0.0089506, 0.0234143, 0.0612504, 0.1602270");
                values ("0.259213, 0.264435, 0.275390, 0.297716, 0.346833, 0.468818, 0.786698", \
                        "0.263862, 0.269078, 0.280031, 0.302354, 0.351468, 0.473450, 0.791330", \
                        "0.274661, 0.279877, 0.290830, 0.313180, 0.362288, 0.484264, 0.802141", \
                        "0.298030, 0.303244, 0.314198, 0.336571, 0.385925, 0.507870, 0.825735", \
                        "0.333620, 0.338833, 0.349779, 0.372163, 0.421687, 0.544294, 0.862134", \
                        "0.378108, 0.383320, 0.394272, 0.416643, 0.466106, 0.588936, 0.906767", \
                        "0.418803, 0.424019, 0.434963, 0.457334, 0.506729, 0.629234, 0.947057");
            }
            rise_transition ("del_1_7_7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                index_2 ("0.0005000, 0.0013080, 0.0034216, 0.0089506, 0.0234143, 0.0612504, 0.1602270");
                values ("0.025712, 0.033168, 0.053576, 0.110090, 0.261203, 0.657698, 1.695704", \
                        "0.025729, 0.033182, 0.053595, 0.110099, 0.261219, 0.657704, 1.695701", \
                        "0.025729, 0.033182, 0.053597, 0.110101, 0.261228, 0.657698, 1.695702", \
                        "0.025727, 0.033183, 0.053607, 0.110148, 0.261308, 0.657727, 1.695704", \
                        "0.025727, 0.033177, 0.053616, 0.110126, 0.261334, 0.657812, 1.695729", \
                        "0.025745, 0.033208, 0.053625, 0.110146, 0.261299, 0.657813, 1.695729", \
                        "0.025779, 0.033236, 0.053629, 0.110160, 0.261322, 0.657785, 1.695730");
            }
            fall_transition ("del_1_7_7") {
                index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                index_2 ("0.0005000, 0.0013080, 0.0034216, 0.0089506, 0.0234143, 0.0612504, 0.1602270");
                values ("0.017804, 0.021442, 0.030175, 0.051786, 0.109191, 0.266461, 0.684177", \
                        "0.017812, 0.021472, 0.030204, 0.051809, 0.109198, 0.266462, 0.684170", \
                        "0.017811, 0.021466, 0.030240, 0.051886, 0.109240, 0.266467, 0.684173", \
                        "0.017808, 0.021476, 0.030244, 0.051982, 0.109360, 0.266530, 0.684199", \
                        "0.017817, 0.021463, 0.030245, 0.051922, 0.109477, 0.266609, 0.684226", \
                        "0.017820, 0.021476, 0.030246, 0.051980, 0.109614, 0.266621, 0.684231", \
                        "0.017845, 0.021485, 0.030259, 0.052013, 0.109468, 0.266826, 0.684319");
            }
            ocv_sigma_cell_rise ("lvf_slice_4x4") {
                sigma_type : "early";
                index_1 ("0.0100000, 0.1224740, 0.6507430, 1.5000000");
                index_2 ("0.0005000, 0.0089506, 0.0612504, 0.1602270");
                values ("0.006696, 0.006955, 0.012158, 0.026923", \
                        "0.009746, 0.009937, 0.013824, 0.027470", \
                        "0.036114, 0.036198, 0.037337, 0.043861", \
                        "0.075360, 0.075420, 0.076185, 0.079646");
            }
            ocv_sigma_cell_rise ("lvf_slice_4x4") {
                sigma_type : "late";
                index_1 ("0.0100000, 0.1224740, 0.6507430, 1.5000000");
                index_2 ("0.0005000, 0.0089506, 0.0612504, 0.1602270");
                values ("0.009104, 0.009590, 0.015196, 0.030531", \
                        "0.011298, 0.011683, 0.016973, 0.031818", \
                        "0.035843, 0.035992, 0.038474, 0.047562", \
                        "0.076286, 0.076378, 0.077499, 0.082725");
            }
            ocv_std_dev_cell_rise ("lvf_slice_4x4") {
                index_1 ("0.0100000, 0.1224740, 0.6507430, 1.5000000");
                index_2 ("0.0005000, 0.0089506, 0.0612504, 0.1602270");
                values ("0.007893, 0.008265, 0.013670, 0.028723", \
                        "0.010520, 0.010808, 0.015392, 0.029638", \
                        "0.035979, 0.036095, 0.037906, 0.045707", \
                        "0.075824, 0.075900, 0.076842, 0.081184");
            }
            ocv_mean_shift_cell_rise ("lvf_slice_4x4") {
                index_1 ("0.0100000, 0.1224740, 0.6507430, 1.5000000");
                index_2 ("0.0005000, 0.0089506, 0.0612504, 0.1602270");
                values ("0.001035, 0.001073, 0.001225, 0.001516", \
                        "0.000766, 0.000782, 0.001118, 0.001416", \
                        "0.000319, 0.000338, 0.000934, 0.000485", \
                        "0.000068, 0.000089, 0.000205, 0.000258");
            }
            ocv_skewness_cell_rise ("lvf_slice_4x4") {
                index_1 ("0.0100000, 0.1224740, 0.6507430, 1.5000000");
                index_2 ("0.0005000, 0.0089506, 0.0612504, 0.1602270");
                values ("0.245415, 0.261925, 0.183019, 0.101745", \
                        "0.111487, 0.127516, 0.175874, 0.129304", \
                        "-0.015114, -0.013456, 0.015245, 0.083143", \
                        "0.013073, 0.013328, 0.017253, 0.040290");
            }
            ocv_sigma_cell_fall ("lvf_slice_4x4") {
                sigma_type : "early";
                index_1 ("0.0100000, 0.1224740, 0.6507430, 1.5000000");
                index_2 ("0.0005000, 0.0089506, 0.0612504, 0.1602270");
                values ("0.004491, 0.004773, 0.008856, 0.019076", \
                        "0.008101, 0.008187, 0.011065, 0.020417", \
                        "0.034954, 0.034932, 0.035914, 0.040567", \
                        "0.073713, 0.073680, 0.074231, 0.076994");
            }
            ocv_sigma_cell_fall ("lvf_slice_4x4") {
                sigma_type : "late";
                index_1 ("0.0100000, 0.1224740, 0.6507430, 1.5000000");
                index_2 ("0.0005000, 0.0089506, 0.0612504, 0.1602270");
                values ("0.005654, 0.006222, 0.012294, 0.027020", \
                        "0.008530, 0.008975, 0.013954, 0.027741", \
                        "0.034749, 0.034925, 0.036625, 0.043453", \
                        "0.075019, 0.075138, 0.076133, 0.079731");
            }
            ocv_std_dev_cell_fall ("lvf_slice_4x4") {
                index_1 ("0.0100000, 0.1224740, 0.6507430, 1.5000000");
                index_2 ("0.0005000, 0.0089506, 0.0612504, 0.1602270");
                values ("0.005070, 0.005493, 0.010560, 0.023007", \
                        "0.008315, 0.008580, 0.012500, 0.024045", \
                        "0.034852, 0.034929, 0.036270, 0.042007", \
                        "0.074366, 0.074409, 0.075181, 0.078362");
            }
            ocv_mean_shift_cell_fall ("lvf_slice_4x4") {
                index_1 ("0.0100000, 0.1224740, 0.6507430, 1.5000000");
                index_2 ("0.0005000, 0.0089506, 0.0612504, 0.1602270");
                values ("0.000451, 0.000495, 0.000718, 0.001161", \
                        "0.000161, 0.000225, 0.000444, 0.000891", \
                        "-0.000251, -0.000182, -0.000122, 0.000330", \
                        "-0.000360, -0.000292, -0.000018, 0.000446");
            }
            ocv_skewness_cell_fall ("lvf_slice_4x4") {
                index_1 ("0.0100000, 0.1224740, 0.6507430, 1.5000000");
                index_2 ("0.0005000, 0.0089506, 0.0612504, 0.1602270");
                values ("0.191690, 0.229404, 0.316309, 0.352067", \
                        "0.043613, 0.083712, 0.233895, 0.315945", \
                        "-0.001201, 0.003681, 0.024562, 0.071424", \
                        "0.023391, 0.024990, 0.028648, 0.035034");
            }
            ocv_sigma_rise_transition ("lvf_slice_4x4") {
                sigma_type : "early";
                index_1 ("0.0100000, 0.1224740, 0.6507430, 1.5000000");
                index_2 ("0.0005000, 0.0089506, 0.0612504, 0.1602270");
                values ("0.000289, 0.002198, 0.013650, 0.035277", \
                        "0.000291, 0.002209, 0.013649, 0.035277", \
                        "0.000290, 0.002200, 0.013651, 0.035276", \
                        "0.000286, 0.002204, 0.013646, 0.035277");
            }
            ocv_sigma_rise_transition ("lvf_slice_4x4") {
                sigma_type : "late";
                index_1 ("0.0100000, 0.1224740, 0.6507430, 1.5000000");
                index_2 ("0.0005000, 0.0089506, 0.0612504, 0.1602270");
                values ("0.000385, 0.002352, 0.014487, 0.037431", \
                        "0.000382, 0.002342, 0.014485, 0.037430", \
                        "0.000382, 0.002350, 0.014478, 0.037430", \
                        "0.000380, 0.002344, 0.014491, 0.037426");
            }
            ocv_std_dev_rise_transition ("lvf_slice_4x4") {
                index_1 ("0.0100000, 0.1224740, 0.6507430, 1.5000000");
                index_2 ("0.0005000, 0.0089506, 0.0612504, 0.1602270");
                values ("0.000337, 0.002275, 0.014068, 0.036353", \
                        "0.000336, 0.002275, 0.014067, 0.036353", \
                        "0.000336, 0.002275, 0.014064, 0.036352", \
                        "0.000333, 0.002274, 0.014068, 0.036350");
            }
            ocv_mean_shift_rise_transition ("lvf_slice_4x4") {
                index_1 ("0.0100000, 0.1224740, 0.6507430, 1.5000000");
                index_2 ("0.0005000, 0.0089506, 0.0612504, 0.1602270");
                values ("0.000047, 0.000053, 0.000267, 0.000682", \
                        "0.000039, 0.000037, 0.000263, 0.000680", \
                        "0.000042, 0.000042, 0.000258, 0.000671", \
                        "0.000039, 0.000038, 0.000274, 0.000670");
            }
            ocv_skewness_rise_transition ("lvf_slice_4x4") {
                index_1 ("0.0100000, 0.1224740, 0.6507430, 1.5000000");
                index_2 ("0.0005000, 0.0089506, 0.0612504, 0.1602270");
                values ("0.217335, 0.058733, 0.052729, 0.052620", \
                        "0.216511, 0.053755, 0.052792, 0.052612", \
                        "0.214377, 0.060512, 0.052380, 0.052819", \
                        "0.228946, 0.056674, 0.052975, 0.052691");
            }
            ocv_sigma_fall_transition ("lvf_slice_4x4") {
                sigma_type : "early";
                index_1 ("0.0100000, 0.1224740, 0.6507430, 1.5000000");
                index_2 ("0.0005000, 0.0089506, 0.0612504, 0.1602270");
                values ("0.000230, 0.001308, 0.008914, 0.023088", \
                        "0.000228, 0.001308, 0.008904, 0.023085", \
                        "0.000229, 0.001310, 0.008856, 0.023062", \
                        "0.000231, 0.001314, 0.008936, 0.023090");
            }
            ocv_sigma_fall_transition ("lvf_slice_4x4") {
                sigma_type : "late";
                index_1 ("0.0100000, 0.1224740, 0.6507430, 1.5000000");
                index_2 ("0.0005000, 0.0089506, 0.0612504, 0.1602270");
                values ("0.000265, 0.001824, 0.013006, 0.033672", \
                        "0.000267, 0.001800, 0.013000, 0.033671", \
                        "0.000264, 0.001798, 0.013046, 0.033693", \
                        "0.000260, 0.001792, 0.012970, 0.033657");
            }
            ocv_std_dev_fall_transition ("lvf_slice_4x4") {
                index_1 ("0.0100000, 0.1224740, 0.6507430, 1.5000000");
                index_2 ("0.0005000, 0.0089506, 0.0612504, 0.1602270");
                values ("0.000248, 0.001563, 0.010935, 0.028316", \
                        "0.000248, 0.001551, 0.010927, 0.028314", \
                        "0.000247, 0.001551, 0.010926, 0.028313", \
                        "0.000246, 0.001551, 0.010928, 0.028309");
            }
            ocv_mean_shift_fall_transition ("lvf_slice_4x4") {
                index_1 ("0.0100000, 0.1224740, 0.6507430, 1.5000000");
                index_2 ("0.0005000, 0.0089506, 0.0612504, 0.1602270");
                values ("0.000064, 0.000080, 0.000394, 0.001006", \
                        "0.000071, 0.000058, 0.000398, 0.001007", \
                        "0.000064, 0.000056, 0.000514, 0.001071", \
                        "0.000050, 0.000028, 0.000312, 0.000975");
            }
            ocv_skewness_fall_transition ("lvf_slice_4x4") {
                index_1 ("0.0100000, 0.1224740, 0.6507430, 1.5000000");
                index_2 ("0.0005000, 0.0089506, 0.0612504, 0.1602270");
                values ("-0.037548, 0.333975, 0.396077, 0.395973", \
                        "-0.037650, 0.330403, 0.396552, 0.396040", \
                        "-0.036227, 0.328038, 0.398251, 0.396142", \
                        "-0.016489, 0.334670, 0.395978, 0.396192");
            }
        }
        }
    }
}
