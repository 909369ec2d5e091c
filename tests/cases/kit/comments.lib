/* small library with comments,
   continuations and skipped groups */
library (small) {
  delay_model : table_lookup ; /* trailing comment */
  time_unit : "1ps";
  voltage_unit : "1mV";
  current_unit : "1mA";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : \
    0.5;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (fast) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  wire_load ("small") {
    fanout_length (1, 0.01);
    slope : 1;
  }
  wire_load_selection (areas) {
    wire_load_from_area (0, 100, small);
  }
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, \
              1.0");
    index_2 ("0.001, 0.1");
  }
  cell (one) {
    area : 1;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          index_2 ("0.002, 0.2");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
}
