library (cases_unclosed) {
  time_unit : "1ns";
  cell (cases_open) {
    area : 1;
    pin (A) {
      direction : input;
  }
}
