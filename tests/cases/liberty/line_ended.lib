/* Simple attributes ended by their line, as in the kit's io and sram libraries */
library (cases_line_ended) {
  time_unit : "1ns";
  cell (cases_corner) {
    area : 320.5 
    is_filler_cell : true;
  }
  cell (cases_macro) {
    area : 12
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        when : "(WEN | REN) & MEN"
        sdf_cond : "ACCESS"
        timing_type : rising_edge
        ;
      }
    }
  }
}
