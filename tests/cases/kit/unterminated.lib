library (unterminated) {
  time_unit : "1ns";
  operating_conditions (typical) {
    process : 1;
    temperature : 25;
  cell (one) {
    area : 1;
  }
}
