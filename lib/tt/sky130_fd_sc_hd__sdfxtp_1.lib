library ("jetskew__tt__sdfxtp_1") {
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
  comment : "Written by jetskew library or jetskew views from the nominal decks of data/tt/nominal/sky130_fd_sc_hd__sdfxtp_1.csv and the samples of data/tt/reference/sky130_fd_sc_hd__sdfxtp_1.csv.gz, 200 samples, seeds 1 to 200, 0 failed";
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
  cell ("sky130_fd_sc_hd__sdfxtp_1") {
    area : 26.275200;
    cell_footprint : "sky130_fd_sc_hd__sdfxtp";
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "(D&!SCE) | (SCD&SCE)";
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
      capacitance : 0.001798;
      rise_capacitance : 0.001798;
      fall_capacitance : 0.001770;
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
            "0.135500, 0.271500, 0.388500", \
            "0.055500, 0.183000, 0.286500", \
            "0.053000, 0.176000, 0.272000" \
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
            "0.207500, 0.407000, 0.732500", \
            "0.099500, 0.299500, 0.623000", \
            "0.032000, 0.231500, 0.552000" \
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
            "0.009600, 0.009721, 0.011133, 0.024078", \
            "0.011113, 0.011421, 0.012386, 0.023683", \
            "0.028172, 0.028252, 0.028434, 0.031809", \
            "0.076401, 0.076321, 0.075864, 0.074981" \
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
            "0.012098, 0.012254, 0.012926, 0.022090", \
            "0.014071, 0.014073, 0.014830, 0.023808", \
            "0.033380, 0.033495, 0.034095, 0.040755", \
            "0.082045, 0.082006, 0.082853, 0.087986" \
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
            "0.010846, 0.010986, 0.012029, 0.023072", \
            "0.012589, 0.012745, 0.013607, 0.023742", \
            "0.030772, 0.030870, 0.031259, 0.036268", \
            "0.079224, 0.079164, 0.079359, 0.081473" \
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
            "0.001860, 0.002040, 0.002337, 0.003058", \
            "0.002455, 0.002158, 0.002227, 0.003297", \
            "0.004077, 0.004210, 0.003860, 0.005318", \
            "0.007290, 0.007575, 0.007807, 0.008842" \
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
            "0.130609, 0.120202, 0.021876, -0.196589", \
            "0.118153, 0.107251, 0.079228, -0.098241", \
            "0.091042, 0.088809, 0.111192, 0.167721", \
            "0.011141, 0.009026, 0.025287, 0.098202" \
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
            "-0.077000, -0.203000, -0.286000", \
            "-0.027000, -0.148000, -0.235000", \
            "-0.029500, -0.148500, -0.234500" \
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
            "-0.091500, -0.278500, -0.508500", \
            "-0.007000, -0.201500, -0.484000", \
            "0.051500, -0.146500, -0.437500" \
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
            "0.004726, 0.005078, 0.007586, 0.023336", \
            "0.008912, 0.009194, 0.011215, 0.023211", \
            "0.026803, 0.026858, 0.028067, 0.034997", \
            "0.069792, 0.069565, 0.069632, 0.072402" \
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
            "0.003702, 0.003929, 0.007121, 0.022549", \
            "0.006681, 0.006876, 0.008252, 0.021992", \
            "0.024074, 0.024134, 0.023811, 0.026247", \
            "0.070578, 0.070882, 0.069942, 0.066097" \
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
            "0.004213, 0.004502, 0.007353, 0.022941", \
            "0.007792, 0.008030, 0.009726, 0.022601", \
            "0.025438, 0.025495, 0.025935, 0.030600", \
            "0.070181, 0.070218, 0.069784, 0.069249" \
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
            "-0.000655, -0.000882, -0.000985, -0.003298", \
            "-0.001258, -0.001300, -0.001440, -0.003180", \
            "-0.002600, -0.002657, -0.002760, -0.003875", \
            "-0.005375, -0.005140, -0.005367, -0.006445" \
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
            "-0.156865, -0.140089, 0.029389, 0.069210", \
            "-0.201253, -0.203713, -0.232004, 0.044846", \
            "-0.044012, -0.042005, -0.104845, -0.227127", \
            "0.070063, 0.076004, 0.062695, -0.032628" \
          );
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.162974;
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
            "0.0005000, 0.0013117, 0.0034410, 0.0090270, 0.0236811, 0.0621241, 0.1629740" \
          );
          values ( \
            "0.270582, 0.277829, 0.295051, 0.337663, 0.446995, 0.730841, 1.473399", \
            "0.275359, 0.282603, 0.299817, 0.342419, 0.451741, 0.735583, 1.478139", \
            "0.286415, 0.293656, 0.310867, 0.353464, 0.462759, 0.746587, 1.489138", \
            "0.311685, 0.318918, 0.336110, 0.378689, 0.487996, 0.771774, 1.514304", \
            "0.357600, 0.364826, 0.382008, 0.424581, 0.534089, 0.818311, 1.560783", \
            "0.420307, 0.427535, 0.444713, 0.487268, 0.596678, 0.880775, 1.623247", \
            "0.492379, 0.499615, 0.516794, 0.559321, 0.668677, 0.952751, 1.695224" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0013117, 0.0034410, 0.0090270, 0.0236811, 0.0621241, 0.1629740" \
          );
          values ( \
            "0.285231, 0.290671, 0.302024, 0.324929, 0.374841, 0.498768, 0.822653", \
            "0.290076, 0.295488, 0.306791, 0.329646, 0.379535, 0.503461, 0.827345", \
            "0.301191, 0.306563, 0.317800, 0.340591, 0.390438, 0.514357, 0.838240", \
            "0.326348, 0.331683, 0.342839, 0.365555, 0.415471, 0.539361, 0.863233", \
            "0.371167, 0.376476, 0.387594, 0.410264, 0.460406, 0.584855, 0.908709", \
            "0.431307, 0.436629, 0.447761, 0.470451, 0.520612, 0.645157, 0.968997", \
            "0.498650, 0.503981, 0.515126, 0.537817, 0.587950, 0.712330, 1.036171" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0013117, 0.0034410, 0.0090270, 0.0236811, 0.0621241, 0.1629740" \
          );
          values ( \
            "0.025264, 0.032868, 0.053626, 0.110893, 0.264073, 0.666965, 1.724632", \
            "0.025280, 0.032884, 0.053629, 0.110899, 0.264073, 0.666967, 1.724629", \
            "0.025274, 0.032887, 0.053650, 0.110934, 0.264089, 0.666963, 1.724629", \
            "0.025281, 0.032887, 0.053664, 0.110913, 0.264119, 0.666973, 1.724625", \
            "0.025287, 0.032889, 0.053668, 0.110932, 0.264107, 0.667102, 1.724646", \
            "0.025324, 0.032927, 0.053675, 0.110923, 0.264195, 0.667071, 1.724636", \
            "0.025417, 0.033004, 0.053724, 0.110971, 0.264193, 0.667110, 1.724655" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0013117, 0.0034410, 0.0090270, 0.0236811, 0.0621241, 0.1629740" \
          );
          values ( \
            "0.018178, 0.021862, 0.030640, 0.052406, 0.110483, 0.270250, 0.695887", \
            "0.018172, 0.021879, 0.030675, 0.052428, 0.110489, 0.270253, 0.695889", \
            "0.018173, 0.021891, 0.030724, 0.052555, 0.110532, 0.270264, 0.695894", \
            "0.018174, 0.021885, 0.030699, 0.052615, 0.110644, 0.270346, 0.695923", \
            "0.018163, 0.021885, 0.030682, 0.052604, 0.110775, 0.270437, 0.696034", \
            "0.018169, 0.021893, 0.030727, 0.052590, 0.110826, 0.270481, 0.696034", \
            "0.018174, 0.021892, 0.030736, 0.052531, 0.110774, 0.270494, 0.696029" \
          );
        }
        ocv_sigma_cell_rise ("lvf_slice_4x4") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0090270, 0.0621241, 0.1629740" \
          );
          values ( \
            "0.006316, 0.006807, 0.013901, 0.031774", \
            "0.009190, 0.009652, 0.015468, 0.032009", \
            "0.036449, 0.036958, 0.040795, 0.049781", \
            "0.077015, 0.077525, 0.081135, 0.089160" \
          );
        }
        ocv_sigma_cell_rise ("lvf_slice_4x4") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0090270, 0.0621241, 0.1629740" \
          );
          values ( \
            "0.009785, 0.009892, 0.015097, 0.032063", \
            "0.011876, 0.011801, 0.016206, 0.032785", \
            "0.036614, 0.036015, 0.034543, 0.042470", \
            "0.077732, 0.077027, 0.073528, 0.072708" \
          );
        }
        ocv_std_dev_cell_rise ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0090270, 0.0621241, 0.1629740" \
          );
          values ( \
            "0.008024, 0.008331, 0.014499, 0.031916", \
            "0.010519, 0.010719, 0.015838, 0.032396", \
            "0.036530, 0.036487, 0.037655, 0.046101", \
            "0.077370, 0.077274, 0.077326, 0.080883" \
          );
        }
        ocv_mean_shift_cell_rise ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0090270, 0.0621241, 0.1629740" \
          );
          values ( \
            "0.000189, 0.000373, 0.001517, 0.003677", \
            "-0.000227, -0.000029, 0.001158, 0.003316", \
            "-0.002505, -0.002325, -0.001098, 0.001077", \
            "-0.005252, -0.005069, -0.003856, -0.001681" \
          );
        }
        ocv_skewness_cell_rise ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0090270, 0.0621241, 0.1629740" \
          );
          values ( \
            "0.472216, 0.384998, 0.014315, -0.076258", \
            "0.304379, 0.227887, -0.002391, -0.049813", \
            "0.056493, 0.018716, -0.165093, -0.196191", \
            "0.061342, 0.041954, -0.073281, -0.213566" \
          );
        }
        ocv_sigma_cell_fall ("lvf_slice_4x4") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0090270, 0.0621241, 0.1629740" \
          );
          values ( \
            "0.006469, 0.006992, 0.011445, 0.022902", \
            "0.009586, 0.009956, 0.013609, 0.024132", \
            "0.036908, 0.037072, 0.038792, 0.044415", \
            "0.077138, 0.077255, 0.078434, 0.082237" \
          );
        }
        ocv_sigma_cell_fall ("lvf_slice_4x4") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0090270, 0.0621241, 0.1629740" \
          );
          values ( \
            "0.007266, 0.007637, 0.013152, 0.027076", \
            "0.009718, 0.009998, 0.014686, 0.027997", \
            "0.035217, 0.035314, 0.036976, 0.044226", \
            "0.076014, 0.076071, 0.076948, 0.080731" \
          );
        }
        ocv_std_dev_cell_fall ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0090270, 0.0621241, 0.1629740" \
          );
          values ( \
            "0.006863, 0.007310, 0.012291, 0.024971", \
            "0.009650, 0.009976, 0.014142, 0.026048", \
            "0.036063, 0.036193, 0.037884, 0.044319", \
            "0.076574, 0.076662, 0.077690, 0.081483" \
          );
        }
        ocv_mean_shift_cell_fall ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0090270, 0.0621241, 0.1629740" \
          );
          values ( \
            "-0.000828, -0.000901, -0.001043, -0.001351", \
            "-0.001222, -0.001289, -0.001391, -0.001696", \
            "-0.003464, -0.003531, -0.003633, -0.003934", \
            "-0.006224, -0.006287, -0.006283, -0.006588" \
          );
        }
        ocv_skewness_cell_fall ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0090270, 0.0621241, 0.1629740" \
          );
          values ( \
            "0.221383, 0.191915, 0.220269, 0.229054", \
            "0.110346, 0.101666, 0.159564, 0.216094", \
            "0.019287, 0.018540, 0.018006, 0.061772", \
            "0.044456, 0.044145, 0.039131, 0.039848" \
          );
        }
        ocv_sigma_rise_transition ("lvf_slice_4x4") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0090270, 0.0621241, 0.1629740" \
          );
          values ( \
            "0.000387, 0.002626, 0.016285, 0.042198", \
            "0.000390, 0.002617, 0.016279, 0.042195", \
            "0.000387, 0.002616, 0.016289, 0.042197", \
            "0.000378, 0.002626, 0.016302, 0.042203" \
          );
        }
        ocv_sigma_rise_transition ("lvf_slice_4x4") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0090270, 0.0621241, 0.1629740" \
          );
          values ( \
            "0.000414, 0.002543, 0.015774, 0.040873", \
            "0.000411, 0.002548, 0.015776, 0.040875", \
            "0.000408, 0.002550, 0.015770, 0.040871", \
            "0.000403, 0.002538, 0.015758, 0.040867" \
          );
        }
        ocv_std_dev_rise_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0090270, 0.0621241, 0.1629740" \
          );
          values ( \
            "0.000400, 0.002584, 0.016026, 0.041527", \
            "0.000401, 0.002582, 0.016024, 0.041526", \
            "0.000398, 0.002582, 0.016026, 0.041526", \
            "0.000391, 0.002582, 0.016026, 0.041527" \
          );
        }
        ocv_mean_shift_rise_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0090270, 0.0621241, 0.1629740" \
          );
          values ( \
            "0.000068, 0.000303, 0.001848, 0.004786", \
            "0.000062, 0.000325, 0.001864, 0.004790", \
            "0.000063, 0.000322, 0.001846, 0.004794", \
            "0.000059, 0.000296, 0.001795, 0.004775" \
          );
        }
        ocv_skewness_rise_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0090270, 0.0621241, 0.1629740" \
          );
          values ( \
            "-0.051843, -0.123899, -0.122432, -0.122406", \
            "-0.057995, -0.124642, -0.122625, -0.122338", \
            "-0.059489, -0.122138, -0.122859, -0.122578", \
            "-0.041756, -0.124227, -0.122277, -0.122520" \
          );
        }
        ocv_sigma_fall_transition ("lvf_slice_4x4") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0090270, 0.0621241, 0.1629740" \
          );
          values ( \
            "0.000362, 0.001524, 0.010528, 0.027348", \
            "0.000356, 0.001524, 0.010528, 0.027350", \
            "0.000353, 0.001516, 0.010491, 0.027359", \
            "0.000351, 0.001501, 0.010512, 0.027350" \
          );
        }
        ocv_sigma_fall_transition ("lvf_slice_4x4") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0090270, 0.0621241, 0.1629740" \
          );
          values ( \
            "0.000321, 0.001804, 0.012211, 0.031661", \
            "0.000317, 0.001780, 0.012203, 0.031658", \
            "0.000319, 0.001787, 0.012226, 0.031638", \
            "0.000320, 0.001801, 0.012185, 0.031647" \
          );
        }
        ocv_std_dev_fall_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0090270, 0.0621241, 0.1629740" \
          );
          values ( \
            "0.000342, 0.001663, 0.011364, 0.029491", \
            "0.000337, 0.001651, 0.011360, 0.029491", \
            "0.000336, 0.001650, 0.011354, 0.029485", \
            "0.000335, 0.001650, 0.011344, 0.029485" \
          );
        }
        ocv_mean_shift_fall_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0090270, 0.0621241, 0.1629740" \
          );
          values ( \
            "-0.000109, -0.000053, -0.000249, -0.000658", \
            "-0.000105, -0.000093, -0.000272, -0.000664", \
            "-0.000093, -0.000070, -0.000193, -0.000689", \
            "-0.000086, -0.000005, -0.000213, -0.000683" \
          );
        }
        ocv_skewness_fall_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0090270, 0.0621241, 0.1629740" \
          );
          values ( \
            "0.105161, 0.213546, 0.183216, 0.181471", \
            "0.103504, 0.217257, 0.184054, 0.181430", \
            "0.094828, 0.216649, 0.184856, 0.180978", \
            "0.088239, 0.206962, 0.180154, 0.181517" \
          );
        }
      }
    }
    pin ("SCD") {
      direction : "input";
      capacitance : 0.001689;
      rise_capacitance : 0.001689;
      fall_capacitance : 0.001677;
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
            "0.163500, 0.288000, 0.417000", \
            "0.083000, 0.204500, 0.323000", \
            "0.079500, 0.201000, 0.316000" \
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
            "0.274000, 0.454500, 0.763000", \
            "0.166500, 0.347000, 0.656000", \
            "0.102000, 0.282500, 0.589000" \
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
            "0.011328, 0.011718, 0.013620, 0.024847", \
            "0.013004, 0.013317, 0.014899, 0.025040", \
            "0.030090, 0.030286, 0.030758, 0.036448", \
            "0.077937, 0.077899, 0.078086, 0.080278" \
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
            "0.013966, 0.014192, 0.015206, 0.023449", \
            "0.015325, 0.015496, 0.016573, 0.024751", \
            "0.033503, 0.033613, 0.034434, 0.039641", \
            "0.081524, 0.081552, 0.082507, 0.086226" \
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
            "0.012645, 0.012954, 0.014413, 0.024141", \
            "0.014164, 0.014406, 0.015736, 0.024891", \
            "0.031796, 0.031950, 0.032596, 0.038045", \
            "0.079731, 0.079726, 0.080297, 0.083252" \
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
            "0.002355, 0.002385, 0.002290, 0.002623", \
            "0.002518, 0.002582, 0.002603, 0.003373", \
            "0.004175, 0.004127, 0.004310, 0.004692", \
            "0.007623, 0.007340, 0.007475, 0.008448" \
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
            "0.095020, 0.076854, 0.004663, -0.146730", \
            "0.051011, 0.035721, -0.004360, -0.114720", \
            "0.022282, 0.020246, 0.027713, 0.001934", \
            "-0.021095, -0.017492, -0.007879, 0.004272" \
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
            "-0.098500, -0.213000, -0.312000", \
            "-0.050500, -0.166500, -0.270500", \
            "-0.053500, -0.170000, -0.276000" \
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
            "-0.126500, -0.297500, -0.530500", \
            "-0.057000, -0.232500, -0.503500", \
            "-0.009500, -0.187500, -0.469000" \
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
            "0.004594, 0.004980, 0.007743, 0.018658", \
            "0.008825, 0.008945, 0.010885, 0.019987", \
            "0.025834, 0.026065, 0.027231, 0.031753", \
            "0.068404, 0.068471, 0.068598, 0.069667" \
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
            "0.004673, 0.004875, 0.007883, 0.020888", \
            "0.007871, 0.008200, 0.009947, 0.021162", \
            "0.025029, 0.025007, 0.025663, 0.030607", \
            "0.071659, 0.071410, 0.071299, 0.072425" \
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
            "0.004632, 0.004927, 0.007812, 0.019761", \
            "0.008348, 0.008573, 0.010416, 0.020568", \
            "0.025431, 0.025536, 0.026447, 0.031180", \
            "0.070020, 0.069930, 0.069939, 0.071036" \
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
            "-0.000725, -0.000740, -0.000638, -0.002155", \
            "-0.001627, -0.001190, -0.001213, -0.002285", \
            "-0.002697, -0.002850, -0.002775, -0.003340", \
            "-0.005320, -0.005560, -0.005347, -0.005728" \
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
            "0.136661, 0.088713, 0.081462, 0.209074", \
            "0.017621, 0.006373, -0.013999, 0.147653", \
            "0.043944, 0.037117, 0.011977, 0.038975", \
            "0.109329, 0.106953, 0.100827, 0.104197" \
          );
        }
      }
    }
    pin ("SCE") {
      direction : "input";
      capacitance : 0.003774;
      rise_capacitance : 0.003739;
      fall_capacitance : 0.003774;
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
            "0.275500, 0.358000, 0.421000", \
            "0.168000, 0.251000, 0.320500", \
            "0.102000, 0.199500, 0.308500" \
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
            "0.218500, 0.398000, 0.681000", \
            "0.132000, 0.317000, 0.573500", \
            "0.128500, 0.312500, 0.533500" \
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
            "0.009525, 0.009278, 0.011795, 0.019178", \
            "0.011205, 0.011389, 0.012577, 0.020513", \
            "0.029580, 0.029459, 0.030725, 0.033611", \
            "0.078320, 0.078163, 0.079027, 0.082361" \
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
            "0.012353, 0.011896, 0.015924, 0.029044", \
            "0.014177, 0.014424, 0.016422, 0.029471", \
            "0.029123, 0.029222, 0.030114, 0.043197", \
            "0.075860, 0.075903, 0.075889, 0.079828" \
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
            "0.010935, 0.010580, 0.013843, 0.024077", \
            "0.012688, 0.012904, 0.014494, 0.024969", \
            "0.029349, 0.029338, 0.030416, 0.038392", \
            "0.077082, 0.077026, 0.077447, 0.081084" \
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
            "0.001963, 0.000883, 0.000783, 0.004787", \
            "0.002457, 0.002362, 0.002588, 0.004870", \
            "0.002592, 0.002985, 0.002590, 0.006467", \
            "0.005475, 0.005715, 0.005890, 0.007025" \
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
            "0.156414, 0.216097, 0.294012, 0.312881", \
            "0.118316, 0.127396, 0.164745, 0.257911", \
            "-0.083762, -0.085420, -0.086504, 0.154684", \
            "-0.089207, -0.088683, -0.102653, -0.100158" \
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
            "-0.086500, -0.217500, -0.261000", \
            "-0.038500, -0.156000, -0.182500", \
            "-0.018500, -0.103000, -0.130500" \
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
            "-0.099500, -0.266000, -0.484500", \
            "-0.013500, -0.185000, -0.440500", \
            "0.046000, -0.129500, -0.391000" \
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
            "0.004853, 0.005112, 0.008074, 0.022933", \
            "0.008974, 0.009371, 0.011733, 0.024546", \
            "0.026627, 0.026859, 0.028531, 0.036509", \
            "0.069025, 0.069021, 0.069299, 0.072732" \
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
            "0.003725, 0.004135, 0.007416, 0.019240", \
            "0.006784, 0.006988, 0.009131, 0.019374", \
            "0.023980, 0.023885, 0.024385, 0.028717", \
            "0.070504, 0.070609, 0.070224, 0.070347" \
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
            "0.004287, 0.004623, 0.007745, 0.021086", \
            "0.007875, 0.008175, 0.010428, 0.021956", \
            "0.025303, 0.025372, 0.026455, 0.032604", \
            "0.069759, 0.069809, 0.069757, 0.071538" \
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
            "-0.000732, -0.001002, -0.001350, -0.004640", \
            "-0.001285, -0.001400, -0.001598, -0.004582", \
            "-0.002618, -0.002845, -0.003227, -0.005470", \
            "-0.005263, -0.004995, -0.005505, -0.007695" \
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
            "-0.168116, -0.075230, 0.035275, -0.031982", \
            "-0.190741, -0.199759, -0.165954, -0.108546", \
            "-0.040134, -0.047761, -0.084815, -0.143147", \
            "0.080461, 0.079278, 0.074119, 0.043175" \
          );
        }
      }
    }
  }
}
