library ("jetskew__tt__edfxtp_1") {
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
  comment : "Written by jetskew library or jetskew views from the nominal decks of data/tt/nominal/sky130_fd_sc_hd__edfxtp_1.csv and the samples of data/tt/reference/sky130_fd_sc_hd__edfxtp_1.csv.gz, 200 samples, seeds 1 to 200, 0 failed";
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
  cell ("sky130_fd_sc_hd__edfxtp_1") {
    area : 30.028800;
    cell_footprint : "sky130_fd_sc_hd__edfxtp";
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "(D&DE) | (IQ&!DE)";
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
      rise_capacitance : 0.002036;
      fall_capacitance : 0.002037;
      clock : "true";
      max_transition : 1.500000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.001989;
      rise_capacitance : 0.001989;
      fall_capacitance : 0.001926;
      clock : "false";
      max_transition : 1.500000;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("DE") {
      direction : "input";
      capacitance : 0.003601;
      rise_capacitance : 0.003601;
      fall_capacitance : 0.003587;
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
            "0.348500, 0.427500, 0.447500", \
            "0.230500, 0.309500, 0.329500", \
            "0.157500, 0.236500, 0.293500" \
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
            "0.229000, 0.410500, 0.714500", \
            "0.125000, 0.304000, 0.611500", \
            "0.118500, 0.297000, 0.540000" \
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
            "-0.115500, -0.236500, -0.353500", \
            "-0.062500, -0.181500, -0.266500", \
            "-0.061000, -0.174500, -0.194000" \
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
            "-0.175500, -0.354000, -0.564000", \
            "-0.114000, -0.296000, -0.508500", \
            "-0.042000, -0.225500, -0.503000" \
          );
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.171214;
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
            "0.0005000, 0.0013225, 0.0034980, 0.0092524, 0.0244727, 0.0647307, 0.1712140" \
          );
          values ( \
            "0.303000, 0.312122, 0.332808, 0.380264, 0.496806, 0.794503, 1.578680", \
            "0.307877, 0.316960, 0.337588, 0.385002, 0.501535, 0.799230, 1.583406", \
            "0.319006, 0.328037, 0.348595, 0.395952, 0.512463, 0.810152, 1.594327", \
            "0.344184, 0.353177, 0.373672, 0.420999, 0.537540, 0.835214, 1.619378", \
            "0.391202, 0.400182, 0.420655, 0.467971, 0.584678, 0.882790, 1.666917", \
            "0.456474, 0.465453, 0.485935, 0.533238, 0.649896, 0.947923, 1.732051", \
            "0.532766, 0.541762, 0.562258, 0.609574, 0.726221, 1.024258, 1.808407" \
          );
        }
        cell_fall ("del_1_7_7") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0013225, 0.0034980, 0.0092524, 0.0244727, 0.0647307, 0.1712140" \
          );
          values ( \
            "0.327650, 0.340132, 0.365761, 0.413716, 0.502104, 0.660670, 1.012081", \
            "0.332056, 0.344545, 0.370210, 0.418262, 0.506794, 0.665359, 1.016772", \
            "0.342205, 0.354803, 0.380567, 0.429095, 0.517628, 0.676200, 1.027608", \
            "0.366277, 0.378831, 0.404770, 0.453642, 0.542022, 0.700635, 1.052047", \
            "0.411842, 0.424465, 0.450393, 0.499345, 0.587861, 0.746503, 1.097910", \
            "0.477252, 0.489908, 0.515918, 0.564978, 0.653576, 0.812097, 1.163511", \
            "0.556541, 0.569218, 0.595282, 0.644346, 0.732935, 0.891676, 1.243131" \
          );
        }
        rise_transition ("del_1_7_7") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0013225, 0.0034980, 0.0092524, 0.0244727, 0.0647307, 0.1712140" \
          );
          values ( \
            "0.032383, 0.040816, 0.062629, 0.121060, 0.277743, 0.696527, 1.812794", \
            "0.032389, 0.040825, 0.062646, 0.121068, 0.277743, 0.696527, 1.812795", \
            "0.032383, 0.040831, 0.062661, 0.121082, 0.277742, 0.696518, 1.812782", \
            "0.032387, 0.040834, 0.062646, 0.121115, 0.277817, 0.696553, 1.812804", \
            "0.032388, 0.040824, 0.062659, 0.121117, 0.277851, 0.696646, 1.812805", \
            "0.032417, 0.040865, 0.062691, 0.121105, 0.277811, 0.696650, 1.812780", \
            "0.032507, 0.040952, 0.062749, 0.121126, 0.277782, 0.696618, 1.812830" \
          );
        }
        fall_transition ("del_1_7_7") {
          index_1 ( \
            "0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0013225, 0.0034980, 0.0092524, 0.0244727, 0.0647307, 0.1712140" \
          );
          values ( \
            "0.055972, 0.063761, 0.080259, 0.114249, 0.178058, 0.324482, 0.746855", \
            "0.055975, 0.063732, 0.080071, 0.114137, 0.178059, 0.324482, 0.746855", \
            "0.055231, 0.063063, 0.079728, 0.113859, 0.178100, 0.324493, 0.746855", \
            "0.053898, 0.061919, 0.078774, 0.113056, 0.178276, 0.324585, 0.746879", \
            "0.053884, 0.061768, 0.078552, 0.113075, 0.178395, 0.324885, 0.746970", \
            "0.054017, 0.061906, 0.078708, 0.113247, 0.178428, 0.324893, 0.746991", \
            "0.054369, 0.062241, 0.079005, 0.113466, 0.178578, 0.325218, 0.747032" \
          );
        }
        ocv_sigma_cell_rise ("lvf_slice_4x4") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0092524, 0.0647307, 0.1712140" \
          );
          values ( \
            "0.007321, 0.007999, 0.014357, 0.031036", \
            "0.010166, 0.010662, 0.016081, 0.031916", \
            "0.036940, 0.037070, 0.039343, 0.048671", \
            "0.077651, 0.077693, 0.078962, 0.084641" \
          );
        }
        ocv_sigma_cell_rise ("lvf_slice_4x4") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0092524, 0.0647307, 0.1712140" \
          );
          values ( \
            "0.008328, 0.009089, 0.017069, 0.037193", \
            "0.010532, 0.011124, 0.018085, 0.037561", \
            "0.035371, 0.035534, 0.037617, 0.048888", \
            "0.076216, 0.076303, 0.076998, 0.082210" \
          );
        }
        ocv_std_dev_cell_rise ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0092524, 0.0647307, 0.1712140" \
          );
          values ( \
            "0.007823, 0.008542, 0.015705, 0.034096", \
            "0.010349, 0.010892, 0.017078, 0.034722", \
            "0.036155, 0.036302, 0.038480, 0.048777", \
            "0.076930, 0.076994, 0.077977, 0.083424" \
          );
        }
        ocv_mean_shift_cell_rise ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0092524, 0.0647307, 0.1712140" \
          );
          values ( \
            "0.000122, 0.000177, 0.000258, 0.000366", \
            "-0.000421, -0.000366, -0.000271, -0.000161", \
            "-0.004117, -0.004061, -0.003956, -0.003842", \
            "-0.009100, -0.009048, -0.008972, -0.008870" \
          );
        }
        ocv_skewness_cell_rise ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0092524, 0.0647307, 0.1712140" \
          );
          values ( \
            "0.133155, 0.128032, 0.182124, 0.195348", \
            "0.070386, 0.072872, 0.144013, 0.186612", \
            "0.036600, 0.036298, 0.026652, 0.064101", \
            "0.067748, 0.067843, 0.057981, 0.046965" \
          );
        }
        ocv_sigma_cell_fall ("lvf_slice_4x4") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0092524, 0.0647307, 0.1712140" \
          );
          values ( \
            "0.010791, 0.012044, 0.016226, 0.025905", \
            "0.012401, 0.013936, 0.017507, 0.026484", \
            "0.038375, 0.039022, 0.040099, 0.043586", \
            "0.079109, 0.079653, 0.080329, 0.081998" \
          );
        }
        ocv_sigma_cell_fall ("lvf_slice_4x4") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0092524, 0.0647307, 0.1712140" \
          );
          values ( \
            "0.015064, 0.018234, 0.023543, 0.039652", \
            "0.016038, 0.019082, 0.025009, 0.041101", \
            "0.037172, 0.038670, 0.042761, 0.056121", \
            "0.077100, 0.077854, 0.080446, 0.089462" \
          );
        }
        ocv_std_dev_cell_fall ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0092524, 0.0647307, 0.1712140" \
          );
          values ( \
            "0.012886, 0.015071, 0.019808, 0.032628", \
            "0.014186, 0.016459, 0.021178, 0.033622", \
            "0.037770, 0.038840, 0.041409, 0.049740", \
            "0.078098, 0.078747, 0.080374, 0.085677" \
          );
        }
        ocv_mean_shift_cell_fall ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0092524, 0.0647307, 0.1712140" \
          );
          values ( \
            "-0.001591, -0.001586, -0.002301, -0.003117", \
            "-0.002070, -0.002191, -0.002815, -0.003636", \
            "-0.005824, -0.006005, -0.006562, -0.007386", \
            "-0.011072, -0.011227, -0.011949, -0.012771" \
          );
        }
        ocv_skewness_cell_fall ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0092524, 0.0647307, 0.1712140" \
          );
          values ( \
            "0.469157, 0.546612, 0.507149, 0.551383", \
            "0.400024, 0.454837, 0.502495, 0.576736", \
            "0.079859, 0.105826, 0.191403, 0.397021", \
            "0.077409, 0.081247, 0.113191, 0.210110" \
          );
        }
        ocv_sigma_rise_transition ("lvf_slice_4x4") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0092524, 0.0647307, 0.1712140" \
          );
          values ( \
            "0.000576, 0.002457, 0.015030, 0.039395", \
            "0.000577, 0.002458, 0.015027, 0.039396", \
            "0.000574, 0.002450, 0.015037, 0.039376", \
            "0.000572, 0.002445, 0.015030, 0.039396" \
          );
        }
        ocv_sigma_rise_transition ("lvf_slice_4x4") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0092524, 0.0647307, 0.1712140" \
          );
          values ( \
            "0.000715, 0.002950, 0.017843, 0.046697", \
            "0.000716, 0.002943, 0.017844, 0.046695", \
            "0.000715, 0.002949, 0.017834, 0.046714", \
            "0.000709, 0.002952, 0.017841, 0.046693" \
          );
        }
        ocv_std_dev_rise_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0092524, 0.0647307, 0.1712140" \
          );
          values ( \
            "0.000645, 0.002702, 0.016428, 0.043025", \
            "0.000647, 0.002699, 0.016428, 0.043025", \
            "0.000644, 0.002698, 0.016427, 0.043024", \
            "0.000641, 0.002697, 0.016427, 0.043024" \
          );
        }
        ocv_mean_shift_rise_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0092524, 0.0647307, 0.1712140" \
          );
          values ( \
            "0.000056, 0.000065, 0.000109, 0.000259", \
            "0.000054, 0.000053, 0.000107, 0.000259", \
            "0.000056, 0.000073, 0.000081, 0.000303", \
            "0.000054, 0.000091, 0.000109, 0.000254" \
          );
        }
        ocv_skewness_rise_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0092524, 0.0647307, 0.1712140" \
          );
          values ( \
            "0.177587, 0.187627, 0.187887, 0.186626", \
            "0.179539, 0.187835, 0.188209, 0.186551", \
            "0.182434, 0.188258, 0.188064, 0.186798", \
            "0.177179, 0.186003, 0.187744, 0.186594" \
          );
        }
        ocv_sigma_fall_transition ("lvf_slice_4x4") {
          sigma_type : "early";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0092524, 0.0647307, 0.1712140" \
          );
          values ( \
            "0.002066, 0.003449, 0.008419, 0.025511", \
            "0.001720, 0.003074, 0.008405, 0.025505", \
            "0.001725, 0.003092, 0.008338, 0.025497", \
            "0.001648, 0.003014, 0.008425, 0.025487" \
          );
        }
        ocv_sigma_fall_transition ("lvf_slice_4x4") {
          sigma_type : "late";
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0092524, 0.0647307, 0.1712140" \
          );
          values ( \
            "0.001844, 0.003470, 0.012872, 0.037370", \
            "0.002725, 0.003835, 0.012871, 0.037369", \
            "0.002196, 0.003425, 0.012880, 0.037364", \
            "0.002141, 0.003381, 0.012756, 0.037355" \
          );
        }
        ocv_std_dev_fall_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0092524, 0.0647307, 0.1712140" \
          );
          values ( \
            "0.001955, 0.003459, 0.010604, 0.031336", \
            "0.002213, 0.003449, 0.010597, 0.031332", \
            "0.001958, 0.003256, 0.010568, 0.031325", \
            "0.001892, 0.003196, 0.010550, 0.031316" \
          );
        }
        ocv_mean_shift_fall_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0092524, 0.0647307, 0.1712140" \
          );
          values ( \
            "-0.000336, -0.000630, -0.000485, -0.001912", \
            "-0.000011, -0.000345, -0.000457, -0.001907", \
            "-0.000126, -0.000441, -0.000343, -0.001903", \
            "-0.000104, -0.000417, -0.000596, -0.001908" \
          );
        }
        ocv_skewness_fall_transition ("lvf_slice_4x4") {
          index_1 ( \
            "0.0100000, 0.1224740, 0.6507430, 1.5000000" \
          );
          index_2 ( \
            "0.0005000, 0.0092524, 0.0647307, 0.1712140" \
          );
          values ( \
            "0.001272, 0.143496, 0.511316, 0.475153", \
            "0.519373, 0.324368, 0.511113, 0.475290", \
            "0.320100, 0.216919, 0.512454, 0.475410", \
            "0.335643, 0.227377, 0.508694, 0.475696" \
          );
        }
      }
    }
  }
}
