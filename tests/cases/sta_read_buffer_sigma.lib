library (sta_read_buffer) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.0");
    index_2 ("0.001, 0.1");
  }
  cell (buffer) {
    area : 1.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("1.0, 1.0", "1.0, 1.0");
        }
        cell_fall (delay_2x2) {
          values ("1.0, 1.0", "1.0, 1.0");
        }
        rise_transition (delay_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        fall_transition (delay_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        ocv_sigma_cell_rise (delay_2x2) {
          sigma_type : early;
          values ("0.02, 0.02", "0.02, 0.02");
        }
        ocv_sigma_cell_rise (delay_2x2) {
          sigma_type : late;
          values ("0.08, 0.08", "0.08, 0.08");
        }
        ocv_sigma_cell_fall (delay_2x2) {
          sigma_type : early;
          values ("0.02, 0.02", "0.02, 0.02");
        }
        ocv_sigma_cell_fall (delay_2x2) {
          sigma_type : late;
          values ("0.08, 0.08", "0.08, 0.08");
        }
      }
    }
  }
}
