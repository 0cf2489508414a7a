library (nokit_waveforms) {
  time_unit : "1ps";
  lu_table_template (waveform_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2");
    index_2 ("0, 1");
  }
  normalized_driver_waveform (waveform_template) {
    driver_waveform_name : "made_up:rise";
    index_1 ("1, 2");
    index_2 ("0, 1");
    values ("0, 1", "0, 2");
  }
  normalized_driver_waveform (waveform_template) {
    driver_waveform_name : "made_up:fall";
    index_1 ("1, 3");
    index_2 ("0, 1");
    values ("0, 1", "0, 3");
  }
  cell (NOKIT_INV) {
    area : 1;
  }
}
