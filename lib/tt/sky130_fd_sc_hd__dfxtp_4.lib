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
            "0.073000, 0.183500, 0.254500", \
            "0.000000, 0.099000, 0.156000", \
            "-0.005500, 0.088000, 0.138500" \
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
            "0.110000, 0.331000, 0.657500", \
            "0.009000, 0.224000, 0.545000", \
            "-0.053000, 0.159500, 0.475000" \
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
            "0.006293, 0.009400, 0.028456, 0.077445", \
            "0.009759, 0.012023, 0.029531, 0.077742", \
            "0.032927, 0.034268, 0.043220, 0.083472", \
            "0.092000, 0.092948, 0.098163, 0.120873" \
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
            "0.005136, 0.008721, 0.028080, 0.078840", \
            "0.007096, 0.009812, 0.028498, 0.079041", \
            "0.020442, 0.021321, 0.034235, 0.081353", \
            "0.055045, 0.055451, 0.061151, 0.096130" \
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
            "0.005711, 0.009060, 0.028268, 0.078143", \
            "0.008417, 0.010913, 0.029014, 0.078392", \
            "0.026605, 0.027711, 0.038699, 0.082411", \
            "0.073260, 0.073927, 0.079403, 0.108419" \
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
            "-0.000317, -0.000147, 0.000762, 0.003787", \
            "-0.000735, -0.000700, 0.000105, 0.003532", \
            "-0.002890, -0.002880, -0.001590, 0.001332", \
            "-0.007888, -0.007615, -0.006560, -0.003360" \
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
            "-0.186435, -0.072157, -0.035184, -0.016269", \
            "-0.291176, -0.180045, -0.042774, -0.015155", \
            "-0.449512, -0.450781, -0.230805, -0.041058", \
            "-0.490777, -0.497562, -0.465871, -0.233929" \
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
            "0.009464, 0.009848, 0.013071, 0.028326", \
            "0.011959, 0.012337, 0.015156, 0.028742", \
            "0.033537, 0.033413, 0.034612, 0.041311", \
            "0.091907, 0.091996, 0.092441, 0.094710" \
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
            "0.008811, 0.009028, 0.011602, 0.026080", \
            "0.009423, 0.009792, 0.012471, 0.026978", \
            "0.022100, 0.022269, 0.024587, 0.036071", \
            "0.056620, 0.056764, 0.058224, 0.066291" \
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
            "0.009137, 0.009437, 0.012334, 0.027202", \
            "0.010684, 0.011057, 0.013809, 0.027859", \
            "0.027755, 0.027781, 0.029556, 0.038686", \
            "0.074024, 0.074141, 0.075116, 0.080378" \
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
            "-0.000407, -0.000553, -0.000453, -0.001250", \
            "-0.000668, -0.000560, -0.001080, -0.000995", \
            "-0.002480, -0.002505, -0.002408, -0.002927", \
            "-0.007122, -0.006978, -0.007277, -0.007625" \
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
            "-0.046966, -0.053845, -0.106477, -0.058415", \
            "-0.220514, -0.221337, -0.160197, -0.044460", \
            "-0.398724, -0.385602, -0.321609, -0.095653", \
            "-0.467600, -0.467505, -0.442752, -0.327812" \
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
            "-0.032000, -0.128500, -0.170000", \
            "0.023000, -0.067500, -0.107500", \
            "0.023500, -0.065500, -0.105500" \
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
            "-0.035500, -0.237000, -0.493000", \
            "0.060000, -0.144500, -0.422500", \
            "0.114000, -0.088000, -0.369000" \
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
            "0.003652, 0.007715, 0.027842, 0.077871", \
            "0.006046, 0.009188, 0.028218, 0.078144", \
            "0.019295, 0.020415, 0.033451, 0.080385", \
            "0.051616, 0.051983, 0.057258, 0.092724" \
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
            "0.003438, 0.007720, 0.027471, 0.075633", \
            "0.008942, 0.011203, 0.028607, 0.076077", \
            "0.031714, 0.032918, 0.041721, 0.081477", \
            "0.088233, 0.089067, 0.093983, 0.115295" \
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
            "0.003545, 0.007718, 0.027657, 0.076752", \
            "0.007479, 0.010190, 0.028412, 0.077111", \
            "0.025419, 0.026581, 0.037560, 0.080931", \
            "0.069646, 0.070236, 0.075356, 0.103939" \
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
            "0.000000, -0.000020, -0.001078, -0.003830", \
            "0.000677, 0.000513, -0.000460, -0.003527", \
            "0.002630, 0.002363, 0.001305, -0.001550", \
            "0.007405, 0.007050, 0.006563, 0.003310" \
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
            "-0.067843, 0.002699, 0.014120, 0.004634", \
            "0.369401, 0.184903, 0.027549, 0.004161", \
            "0.475664, 0.465986, 0.222027, 0.029542", \
            "0.516441, 0.523607, 0.486897, 0.220782" \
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
            "0.004130, 0.004650, 0.009495, 0.024520", \
            "0.006204, 0.006665, 0.011040, 0.025779", \
            "0.019248, 0.019285, 0.021501, 0.033572", \
            "0.051294, 0.051331, 0.051702, 0.057485" \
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
            "0.005317, 0.005694, 0.010217, 0.026470", \
            "0.009133, 0.009225, 0.012379, 0.026682", \
            "0.030920, 0.030944, 0.031084, 0.036208", \
            "0.086858, 0.086927, 0.086188, 0.084774" \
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
            "0.004721, 0.005169, 0.009856, 0.025492", \
            "0.007655, 0.007935, 0.011709, 0.026231", \
            "0.025010, 0.025041, 0.026251, 0.034889", \
            "0.068811, 0.068866, 0.068699, 0.071000" \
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
            "0.000528, 0.000268, 0.000435, -0.000348", \
            "0.000790, 0.000687, 0.000853, 0.000435", \
            "0.002638, 0.002630, 0.002750, 0.002138", \
            "0.007200, 0.007328, 0.007137, 0.007345" \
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
            "0.199328, 0.188672, 0.049329, 0.096289", \
            "0.354467, 0.298957, 0.074097, 0.026305", \
            "0.449016, 0.448106, 0.333416, 0.039048", \
            "0.507413, 0.506115, 0.490839, 0.356344" \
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
