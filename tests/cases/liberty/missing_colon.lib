library (cases_colon) {
  time_unit : "1ns";
  cell (cases_no_colon) {
    area 1;
  }
}
