library (cases_stray) {
  time_unit : "1ns";
  cell (cases_stray) {
    area : 1;
    @
  }
}
