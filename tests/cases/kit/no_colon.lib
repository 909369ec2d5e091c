library (no_colon) {
  time_unit : "1ns";
  input_threshold_pct_rise 50;
  input_threshold_pct_fall : 50;
}
