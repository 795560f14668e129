/* Small library with a clock gate, a latch and a buffer for the scale tests */
library (cases_clock_gate) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.1");
  }
  cell (cases_clock_gate) {
    area : 28;
    clock_gating_integrated_cell : "latch_posedge";
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    pin (int_GATE) {
      direction : internal;
      internal_node : "int_GATE";
    }
    pin (CLK) {
      direction : input;
      clock_gate_clock_pin : true;
      capacitance : 0.002;
    }
    pin (GATE) {
      direction : input;
      clock_gate_enable_pin : true;
      capacitance : 0.0015;
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      state_function : "CLK * int_GATE";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.08, 0.4", "0.12, 0.46");
        }
        rise_transition (delay_2x2) {
          values ("0.02, 0.38", "0.05, 0.4");
        }
        cell_fall (delay_2x2) {
          values ("0.07, 0.3", "0.1, 0.35");
        }
        fall_transition (delay_2x2) {
          values ("0.015, 0.28", "0.04, 0.3");
        }
      }
    }
  }
  cell (cases_latch) {
    area : 30;
    latch (IQ, IQN) {
      data_in : "D";
      enable : "GATE";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0016;
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.0017;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.1, 0.45", "0.15, 0.5");
        }
        cell_fall (delay_2x2) {
          values ("0.09, 0.36", "0.13, 0.41");
        }
      }
    }
  }
  cell (cases_buf) {
    area : 7;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.05, 0.3", "0.09, 0.35");
        }
        cell_fall (delay_2x2) {
          values ("0.04, 0.25", "0.08, 0.3");
        }
      }
    }
  }
}
